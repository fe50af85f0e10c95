# ==============================================================================
# test_logic_bench.py -- logic bench results, closed-loop decoding and word source
# ==============================================================================

import copy
import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import closed_loop, logic
from model.inputs import ModelError
from model.receiver import TRIM_CENTRE
from model.words import WordSource, pack
from tests.logic.test_crossing import (RECOVERED_SEEN_MOST, SLIP_ERROR_BOUND, drift_problems,
                                       recovery_problems, slip_problems)
from tests.logic.test_lane import CountScript, scripted_search, trim_scripts
from tests.logic.test_reset import unknown_bits
from tests.logic.test_trim_sweep import refusal_bound

CASES = Path(__file__).resolve().parent / "cases"
JUNIT = """<testsuites><testsuite name="x">
<testcase name="training" classname="test_lane"/>
<testcase name="mission" classname="test_lane"><failure message="slice 2 missed"/></testcase>
</testsuite></testsuites>"""


def measurements():
    return json.loads((CASES / "logic_measurements.json").read_text())


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_counts(self):
        verdicts = {"channels_trained": {"passed": True, "message": None},
                    "timeout_offset": {"passed": True, "message": None},
                    "timeout_polarity": {"passed": False, "message": "no flag"},
                    "pattern_never": {"passed": False, "message": "late"}}
        tests = [{"name": "training", "passed": False}]
        found = logic.count_cases(verdicts, tests)
        self.assertEqual((found["failures"], found["cases"], found["timeout_cases"]), (2, 4, 1))
        self.assertEqual(found["misses"], {"timeout_polarity": "no flag", "pattern_never": "late"})

    def test_counts_in_either_order(self):
        verdicts = {"a": {"passed": False, "message": "x"}, "timeout_b": {"passed": True, "message": None}}
        reversed_verdicts = dict(reversed(list(verdicts.items())))
        tests = [{"name": "one", "passed": True}, {"name": "two", "passed": False}]
        for order in (verdicts, reversed_verdicts):
            found = logic.count_cases(order, list(reversed(tests)))
            self.assertEqual((found["failures"], found["cases"], found["timeout_cases"]), (1, 2, 1))

    def test_crash_after_every_case_passed_counts(self):
        verdicts = {"a": {"passed": True, "message": None}}
        found = logic.count_cases(verdicts, [{"name": "training", "passed": False}])
        self.assertEqual(found["failures"], 1)

    def test_garbled_verdicts_fail(self):
        for verdicts in ({}, None, {"a": {"message": "x"}}, {"a": {"passed": "yes"}}, {"a": True}):
            with self.subTest(verdicts=verdicts), self.assertRaises(logic.BenchError):
                logic.count_cases(verdicts, [{"name": "t", "passed": True}])
        with self.assertRaises(logic.BenchError):
            logic.count_cases({"a": {"passed": True}}, [])

    def test_reset_report(self):
        report = {"unknown_outputs": 3, "by_level": {"0": [], "1": [], "X": ["h1[0]", "h1[1]", "rx_valid[2]"]}}
        self.assertEqual(logic.reset_unknowns(report), 3)
        for broken in ({"unknown_outputs": -1, "by_level": report["by_level"]},
                       {"unknown_outputs": 0, "by_level": {"0": [], "1": []}},
                       {"unknown_outputs": "0", "by_level": report["by_level"]}, {"by_level": {}}, []):
            with self.subTest(report=broken), self.assertRaises(logic.BenchError):
                logic.reset_unknowns(broken)

    def test_unknown_bits(self):
        class Port:
            def __init__(self, text):
                self.value = text

        class Lane:
            def __getattr__(self, name):
                return Port({"h1": "0x1100", "rx_valid": "z0000000"}.get(name, "0101"))

        self.assertEqual(unknown_bits(Lane()), {"h1[4]", "rx_valid[7]"})


# ------------------------------------------------------------------------------
# Results file and register decoding
# ------------------------------------------------------------------------------

def sweep_report(**changes):
    points = [{"samples": 2048, "slope": 0.5, "crossing": 100.25, "searches": 208, "refusals": 1, "walked": 2},
              {"samples": 512, "slope": 4.0, "crossing": 31.0, "searches": 208, "refusals": 0, "walked": 1}]
    report = {"searches": 416, "refusals": 1, "bound": 2, "walked": 3, "mismatches": 0, "expected": 1.5e-4,
              "expected_without_walk": 0.9, "points": points}
    report.update(changes)
    return report


class Sweep(unittest.TestCase):

    def test_report_read(self):
        found = logic.sweep_figures(sweep_report())
        self.assertEqual((found["refusals"], found["searches"], found["bound"]), (1, 416, 2))

    def test_garbled_report_fails(self):
        for changes in ({"points": []}, {"points": None}, {"refusals": "1"}, {"refusals": True}, {"searches": -1},
                        {"bound": None}, {"expected": float("nan")}, {"expected_without_walk": None},
                        {"searches": 417}, {"refusals": 2}, {"walked": 1.5}):
            with self.subTest(changes=changes), self.assertRaises(logic.BenchError):
                logic.sweep_figures(sweep_report(**changes))
        for report in (None, [], {}):
            with self.subTest(report=report), self.assertRaises(logic.BenchError):
                logic.sweep_figures(report)
        broken = sweep_report()
        del broken["points"][1]["refusals"]
        with self.assertRaises(logic.BenchError):
            logic.sweep_figures(broken)

    def test_more_refusals_than_searches_fail(self):
        points = [dict(sweep_report()["points"][0], searches=1, refusals=2)]
        with self.assertRaises(logic.BenchError):
            logic.sweep_figures(sweep_report(points=points, searches=1, refusals=2))

    def test_bound(self):
        # two searches at 1e-4: more than one refusal has a chance of 1e-8, and none of 2e-4
        bound, within = refusal_bound([1e-4], [0.5], [2])
        self.assertEqual(bound, 1)
        self.assertAlmostEqual(within, 0.75)

    def test_bound_in_both_orders(self):
        for new, old, searches in (([1e-4, 0.0], [0.5, 0.25], [2, 1]), ([0.0, 1e-4], [0.25, 0.5], [1, 2])):
            bound, within = refusal_bound(new, old, searches)
            self.assertEqual(bound, 1)
            # none of the two at 0.5 and any of the one at 0.25, or one of the two and none of the one
            self.assertAlmostEqual(within, 0.25 * 1.0 + 0.5 * 0.75)

    def test_no_bound_within_the_tail_fails(self):
        with self.assertRaises(ValueError):
            refusal_bound([0.9], [0.5], [200])

    def test_bound_grows_with_the_odds(self):
        bound, _ = refusal_bound([1e-2], [0.5], [100])
        self.assertGreater(bound, 5)


class Scripted(unittest.TestCase):

    def test_every_window_holds_the_count(self):
        source = CountScript(trim_scripts()[0])
        codes = {"cal_short": 1, "trim_even": 140, "trim_odd": 91, "trim_err": 43}
        pairs = np.concatenate([source.words(8, codes) for _ in range(160)]).reshape(-1, 2, 9)
        for start in (0, 1, 7, 300):
            window = pairs[start:start + 256]
            self.assertEqual((window[:, :, 0:8:2].sum(), window[:, :, 1:8:2].sum(), window[:, :, 8].sum()),
                             (1144, 884, 435))

    def test_visits_follow_code_changes(self):
        source = CountScript(trim_scripts()[0])
        found = []
        for code in (44, 44, 42, 44):
            codes = {"cal_short": 1, "trim_even": 128, "trim_odd": 128, "trim_err": code}
            found.append(int(np.concatenate([source.words(8, codes) for _ in range(64)])[:, 8].sum()))
        self.assertEqual(found, [254, 254, 475, 291])

    def test_idle_outside_calibration(self):
        words = CountScript(trim_scripts()[0]).words(8, {"cal_short": 0, "trim_even": 0, "trim_odd": 0,
                                                         "trim_err": 0})
        self.assertTrue((words == 1).all())

    def test_recorded_counts_accepted_after_one_code(self):
        found = scripted_search(CountScript(trim_scripts()[0]), "error")
        self.assertEqual((found["trim"], found["accepted"], found["moves"]), (44, True, 1))


class Decoding(unittest.TestCase):

    def test_results_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "results.xml"
            path.write_text(JUNIT)
            found = closed_loop.read_results(path)
            self.assertEqual([(case["name"], case["passed"]) for case in found], [("training", True), ("mission", False)])
            self.assertEqual(found[1]["message"], "slice 2 missed")
            for text in ("<testsuites>", "<testsuites></testsuites>", ""):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(closed_loop.LoopError):
                    closed_loop.read_results(path)
            with self.assertRaises(closed_loop.LoopError):
                closed_loop.read_results(Path(folder) / "missing.xml")

    def test_packed_fields(self):
        # slice 0 in the lowest bits: 5-bit fields 3 and 17
        self.assertEqual(closed_loop.split(3 | 17 << 5, 5, 2), [3, 17])
        self.assertEqual(closed_loop.split(17 | 3 << 5, 5, 2), [17, 3])

    def test_status(self):
        found = closed_loop.decode_status(0b101 << 8 | 0b10101)
        self.assertEqual(found["phase"], "mission")
        self.assertEqual([found[name] for name in closed_loop.FLAGS], [True, False, True, False, True])
        self.assertEqual(closed_loop.decode_status(0b10 | 0b110 << 8)["phase"], "stopped")
        self.assertTrue(closed_loop.decode_status(0b10)["cal_timeout"])

    def test_sticky_bits(self):
        # bit 6 the FIFO's overflow, bit 7 the checker's relock
        found = closed_loop.decode_status(1 << 6 | 0b101 << 8)
        self.assertEqual((found["fifo_overflow"], found["prbs_relock"], found["phase"]), (True, False, "mission"))
        found = closed_loop.decode_status(1 << 7)
        self.assertEqual((found["fifo_overflow"], found["prbs_relock"], found["write_refused"]), (False, True, False))


# ------------------------------------------------------------------------------
# Word source
# ------------------------------------------------------------------------------

CENTRED = {"odt": 31, "trim_even": TRIM_CENTRE, "trim_odd": TRIM_CENTRE, "trim_err": TRIM_CENTRE, "h1": 0, "h2": 0,
           "level": 0, "cal_short": 1, "tap_en": 0, "err_en": 1}


class Words(unittest.TestCase):

    def source(self, **offsets):
        meas = measurements()
        for slicer, offset in offsets.items():
            meas["slicers"][slicer]["offset_v"] = offset
        return WordSource(meas, "long", 1, noise=False)

    def test_pack(self):
        self.assertEqual(pack([[1, 0, 0, 0, 0, 0, 0, 0, 1]]).tolist(), [257])
        self.assertEqual(pack([[0, 0, 0, 0, 0, 0, 0, 1, 0], [0, 0, 0, 0, 0, 0, 1, 0, 0]]).tolist(), [128, 64])
        with self.assertRaises(ModelError):
            pack([[1, 0, 1]])

    def test_shorted_input_against_each_threshold(self):
        # zero input: a slicer decides one exactly when its threshold lies below zero
        words = self.source(even=-5e-3, odd=5e-3, error=-5e-3).words(4, CENTRED)
        self.assertTrue((words[:, 0:8:2] == 1).all())
        self.assertTrue((words[:, 1:8:2] == 0).all())
        self.assertTrue((words[:, 8] == 1).all())
        words = self.source(even=5e-3, odd=-5e-3, error=5e-3).words(4, CENTRED)
        self.assertTrue((words[:, 0:8:2] == 0).all())
        self.assertTrue((words[:, 1:8:2] == 1).all())
        self.assertTrue((words[:, 8] == 0).all())

    def test_trim_moves_the_threshold(self):
        # 5 mV at 1.45 mV a code: four codes down put the even threshold below zero
        source = self.source(even=5e-3)
        self.assertTrue((source.words(2, CENTRED)[:, 0:8:2] == 0).all())
        self.assertTrue((source.words(2, CENTRED | {"trim_even": TRIM_CENTRE - 4})[:, 0:8:2] == 1).all())
        self.assertTrue((source.words(2, CENTRED | {"trim_even": TRIM_CENTRE - 3})[:, 0:8:2] == 0).all())

    def test_error_slicer_off(self):
        words = self.source(error=-5e-3).words(2, CENTRED | {"err_en": 0})
        self.assertTrue((words[:, 8] == 0).all())

    def test_termination_on_against_the_short(self):
        # code 0 turns every leg on, code 30 only the smallest
        for odt in (0, 30):
            with self.assertRaises(ModelError):
                self.source().words(2, CENTRED | {"odt": odt})
        self.source().words(2, CENTRED | {"odt": 0, "cal_short": 0})

    def test_line_dump_decays(self):
        meas = measurements()
        source = WordSource(meas, "long", 1, noise=False, line_at_vdd=True)
        first = source.words(2, CENTRED | {"trim_even": TRIM_CENTRE})
        # after 1 us (6,000 words) the dump has died away and the even slicer sees its own offset
        source.words(6000, CENTRED)
        later = source.words(2, CENTRED)
        self.assertTrue((first[:, 0:8:2] == 1).all())
        self.assertTrue((later[:, 0:8:2] == 0).all())

    def test_pattern_is_prbs7(self):
        # taps off and a wide eye: the decisions are PRBS7, each seven predicting the next
        meas = measurements()
        for slicer in ("even", "odd", "error"):
            meas["slicers"][slicer]["offset_v"] = 0.0
        source = WordSource(meas, "short", 1, noise=False)
        source.start_pattern(0x2B)
        codes = CENTRED | {"cal_short": 0}
        bits = source.words(64, codes)[:, :8].reshape(-1)[64:]
        predicted = bits[:-7] ^ bits[1:-6]
        self.assertTrue((predicted == bits[7:]).all())
        self.assertEqual(int(bits[:127].sum()), 64)

    def test_bad_codes(self):
        source = self.source()
        for change in ({"trim_even": 256}, {"h2": 32}, {"level": -1}, {"cal_short": 2}, {"h1": 1.5}):
            with self.subTest(change=change), self.assertRaises(ModelError):
                source.words(1, CENTRED | change)
        broken = copy.deepcopy(CENTRED)
        del broken["tap_en"]
        with self.assertRaises(ModelError):
            source.words(1, broken)

    def test_same_seed_same_words(self):
        meas = measurements()
        first = WordSource(meas, "long", 7).words(16, CENTRED)
        second = WordSource(meas, "long", 7).words(16, CENTRED)
        other = WordSource(meas, "long", 8).words(16, CENTRED)
        self.assertTrue(np.array_equal(first, second))
        self.assertIsInstance(other, np.ndarray)


if __name__ == "__main__":
    unittest.main()


# ------------------------------------------------------------------------------
# Synthesis log
# ------------------------------------------------------------------------------

SYNTH_CLEAN = """-- Running command `read_slang a.sv; synth -top havrix_lane' --
Build succeeded: 0 errors, 0 warnings
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").

End of script. Logfile hash: 0, time: 1s
"""


class Synthesis(unittest.TestCase):

    def test_clean_log(self):
        self.assertEqual(logic.synth_warnings(SYNTH_CLEAN), 0)

    def test_warnings_of_both_front_end_and_yosys(self):
        text = SYNTH_CLEAN.replace("0 warnings", "2 warnings") + \
            "Warning: Replacing memory \\words with list of registers.\nWarning: wire x is used but has no driver.\n"
        self.assertEqual(logic.synth_warnings(text), 4)

    def test_abc_remark_not_counted(self):
        text = SYNTH_CLEAN + "ABC: Warning: another remark\n"
        self.assertEqual(logic.synth_warnings(text), 0)

    def test_stopped_run_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.synth_warnings(SYNTH_CLEAN.replace("End of script.", "ERROR: something"))

    def test_front_end_errors_fail(self):
        with self.assertRaises(logic.BenchError):
            logic.synth_warnings(SYNTH_CLEAN.replace("0 errors", "1 errors"))

    def test_garbled_summary_fails(self):
        for text in (SYNTH_CLEAN.replace("Build succeeded", "Build done"), ""):
            with self.subTest(text=text[:20]):
                with self.assertRaises(logic.BenchError):
                    logic.synth_warnings(text)


# ------------------------------------------------------------------------------
# Crossing cases: occupancy and the verdicts of a run
# ------------------------------------------------------------------------------

def drift_run(**changes):
    run = {"start_fs": 1000, "delay_fs": 150000, "drift_fs": 700000, "lock_cycles": 80, "errors": 0,
           "fifo_overflow": False, "prbs_relock": False, "prbs_lock": True, "dropped_pairs": 0, "gaps": 0,
           "seen_most": 5, "stored_least": 3}
    run.update(changes)
    return run


def recovery(**changes):
    run = {"dropped_pairs": 0, "seen_most": 5, "stored_least": 3, "gaps": 0, "gray_jumps": 0, "lock_cycles": 80}
    run.update(changes)
    return run


def recovered_flags(**changes):
    flags = {"fifo_overflow": False, "cal_timeout": False, "adapt_timeout": False, "prbs_lock": True,
             "prbs_relock": False, "count": 0}
    flags.update(changes)
    return flags


class Crossing(unittest.TestCase):

    def test_occupancy_takes_the_worst_of_each_side(self):
        runs = [drift_run(seen_most=5, stored_least=3), drift_run(seen_most=7, stored_least=4),
                drift_run(seen_most=6, stored_least=2)]
        for order in (runs, list(reversed(runs))):
            self.assertEqual(logic.crossing_occupancy({"runs": order}), (7, 2))

    def test_garbled_occupancy_fails(self):
        for report in (None, {}, {"runs": []}, {"runs": [7]}, {"runs": [{"seen_most": 5}]},
                       {"runs": [drift_run(seen_most=True)]}, {"runs": [drift_run(stored_least="2")]},
                       {"runs": [drift_run(seen_most=-1)]}, {"runs": [drift_run(stored_least=99)]}):
            with self.subTest(report=report), self.assertRaises(logic.BenchError):
                logic.crossing_occupancy(report)

    def test_missing_cases(self):
        verdicts = {"fifo_overflow_flagged": {"passed": True, "message": None}}
        self.assertEqual(logic.missing_cases(verdicts, ["fifo_overflow_flagged", "fifo_word_clock_drift"]),
                         ["fifo_word_clock_drift"])
        self.assertEqual(logic.missing_cases(verdicts, ["fifo_overflow_flagged"]), [])

    def test_clean_drift_run(self):
        self.assertEqual(drift_problems(drift_run()), [])

    def test_each_fault_of_a_drift_run(self):
        for change in ({"errors": 1}, {"dropped_pairs": 1}, {"gaps": 2}, {"fifo_overflow": True},
                       {"prbs_relock": True}, {"prbs_lock": False}, {"lock_cycles": None}):
            with self.subTest(change=change):
                self.assertEqual(len(drift_problems(drift_run(**change))), 1)

    def test_incomplete_drift_run_fails(self):
        broken = drift_run()
        del broken["gaps"]
        with self.assertRaises(KeyError):
            drift_problems(broken)

    def test_slip_within_its_bound(self):
        before = {"count": 100}
        after = {"count": 100 + SLIP_ERROR_BOUND, "prbs_relock": True, "prbs_lock": True}
        self.assertEqual(SLIP_ERROR_BOUND, 81)
        self.assertEqual(slip_problems("slip", before, after, dict(after)), [])
        self.assertEqual(slip_problems("slip", before, after | {"count": 101}, after | {"count": 101}), [])

    def test_slip_faults(self):
        before = {"count": 100}
        after = {"count": 165, "prbs_relock": True, "prbs_lock": True}
        for changed, settled in ((after | {"count": 100}, None), (after | {"count": 100 + SLIP_ERROR_BOUND + 1}, None),
                                 (after | {"count": 99}, None), (after | {"prbs_relock": False}, None),
                                 (after | {"prbs_lock": False}, None), (after, after | {"count": 166})):
            with self.subTest(after=changed, settled=settled):
                self.assertEqual(len(slip_problems("slip", before, changed, settled or dict(changed))), 1)

    def test_clean_recovery(self):
        self.assertEqual(recovery_problems("phase 2", recovery(), recovered_flags()), [])

    def test_recovery_occupancy_bound(self):
        self.assertEqual(RECOVERED_SEEN_MOST, 6)
        self.assertEqual(recovery_problems("phase 2", recovery(seen_most=6), recovered_flags()), [])
        self.assertEqual(len(recovery_problems("phase 2", recovery(seen_most=7), recovered_flags())), 1)
        self.assertEqual(len(recovery_problems("phase 2", recovery(seen_most=8), recovered_flags())), 1)

    def test_each_fault_of_a_recovery(self):
        for run, flags in ((recovery(dropped_pairs=1), recovered_flags()),
                           (recovery(), recovered_flags(fifo_overflow=True)),
                           (recovery(gaps=1), recovered_flags()),
                           (recovery(gray_jumps=1), recovered_flags()),
                           (recovery(), recovered_flags(cal_timeout=True)),
                           (recovery(), recovered_flags(adapt_timeout=True)),
                           (recovery(lock_cycles=None), recovered_flags(prbs_lock=False)),
                           (recovery(), recovered_flags(count=1)),
                           (recovery(), recovered_flags(prbs_relock=True)),
                           (recovery(), recovered_flags(prbs_lock=False))):
            with self.subTest(run=run, flags=flags):
                self.assertEqual(len(recovery_problems("phase 2", run, flags)), 1)

    def test_incomplete_recovery_fails(self):
        broken = recovery()
        del broken["gray_jumps"]
        with self.assertRaises(KeyError):
            recovery_problems("phase 2", broken, recovered_flags())
        flags = recovered_flags()
        del flags["count"]
        with self.assertRaises(KeyError):
            recovery_problems("phase 2", recovery(), flags)

    def test_slip_bound_from_prbs7(self):
        # a slip leaves a shifted PRBS7 as the error pattern: at least 3 ones in every 16 bits, which the
        # checker's rule needs, and at most 65 in 128, which with the slip's own cycle gives the bound
        bits = [1, 0, 1, 0, 1, 1, 0]
        while len(bits) < 127 * 3:
            bits.append(bits[-7] ^ bits[-6])
        windows = [sum(bits[start:start + 16]) for start in range(127)]
        cycles = [sum(bits[start:start + 128]) for start in range(127)]
        self.assertEqual((min(windows), max(windows)), (3, 11))
        self.assertEqual(16 + max(cycles), SLIP_ERROR_BOUND)
