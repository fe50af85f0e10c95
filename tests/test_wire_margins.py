# ==============================================================================
# test_wire_margins.py -- wire-load record, report and bathtub opening
# ==============================================================================

import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import closed_loop
from reports import plot_bathtub, plot_training, wire_margins

CASES = Path(__file__).resolve().parent / "cases"
LANE_LOG = (CASES / "wire_lane_output.txt").read_text()


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

class Parse(unittest.TestCase):

    def test_lane_log_known_answer(self):
        figures, missing = wire_margins.parse_figures("lane", LANE_LOG)
        self.assertEqual(figures["errors"], 2)
        self.assertEqual(figures["bits"], 256)
        self.assertAlmostEqual(figures["eye_height_mv"], 61.5)
        self.assertAlmostEqual(figures["eye_width_ui"], 0.64)
        self.assertAlmostEqual(figures["model_eye_mv"], 70.2)
        self.assertAlmostEqual(figures["model_gap_pct"], 14.1463)
        self.assertAlmostEqual(figures["timing_margin_ui"], 0.121)
        self.assertAlmostEqual(figures["supply_jitter_ps_rms"], 1.96)
        self.assertAlmostEqual(figures["train_long_us"], 15.935)

    def test_figure_left_out_keeps_its_reason(self):
        figures, missing = wire_margins.parse_figures("lane", LANE_LOG)
        self.assertNotIn("train_short_us", figures)
        self.assertEqual(missing["train_short_us"], "no training time: adapt_timeout")

    def test_figure_not_printed_is_missing_not_zero(self):
        text = LANE_LOG.replace("timing_margin_ui = 0.121\n", "")
        figures, missing = wire_margins.parse_figures("lane", text)
        self.assertNotIn("timing_margin_ui", figures)
        self.assertEqual(missing["timing_margin_ui"], "not printed")

    def test_garbled_figure_fails(self):
        for bad in ("eye_height_mv = nan", "eye_height_mv = 61.5mV", "eye_height_mv = inf"):
            with self.subTest(bad=bad), self.assertRaises(wire_margins.RecordError):
                wire_margins.parse_figures("lane", LANE_LOG.replace("eye_height_mv = 61.5", bad))

    def test_empty_log_fails(self):
        with self.assertRaises(wire_margins.RecordError):
            wire_margins.parse_figures("tap1", "  \n")

    def test_disagreeing_repeats_fail(self):
        with self.assertRaises(wire_margins.RecordError):
            wire_margins.parse_figures("lane", LANE_LOG + "errors = 0\n")

    def test_ctle_boosts_fold_to_their_worst_in_both_orders(self):
        for order in ((6.5, 6.7, 6.6), (6.7, 6.6, 6.5)):
            lines = [f"boost_max_db = {value}" for value in order]
            lines += [f"boost_min_db = {value}" for value in (-0.3, -0.2, -0.25)[::1 if order[0] == 6.5 else -1]]
            figures, missing = wire_margins.parse_figures("ctle", "\n".join(lines))
            self.assertEqual(figures["boost_max_db"], 6.5)
            self.assertEqual(figures["boost_min_db"], -0.2)
            self.assertEqual(missing, {})

    def test_tap1_halves(self):
        text = ("settle_to_even_ps = 2.4558400000e+01\nsettle_to_odd_ps = 2.7829900000e+01\n"
                "odd5_final = 1.1e-02 from= 6.0e-10 to= 6.3e-10\nsettle_ps = 27.8299\nf1_even = 1.03793\nf1_odd = 0.998177\n")
        figures, missing = wire_margins.parse_figures("tap1", text)
        self.assertAlmostEqual(figures["settle_to_even_ps"], 24.5584)
        self.assertAlmostEqual(figures["settle_to_odd_ps"], 27.8299)
        self.assertAlmostEqual(figures["f1_odd"], 0.998177)
        self.assertEqual(missing, {})


# ------------------------------------------------------------------------------
# Runs read back
# ------------------------------------------------------------------------------

def lay_run(folder, bench, corner, factor, log=None, output="", status=0, subfolder=None):
    name = wire_margins.run_id(bench, corner, factor)
    (folder / f"{name}.json").write_text(json.dumps({"started": "2026-01-01 00:00", "tree": "abc1234",
                                                      "status": status}))
    (folder / f"{name}.txt").write_text(output)
    if subfolder is None:
        subfolder = corner if bench in wire_margins.NO_WIREFACTOR and factor == 1 else f"{corner}_wirefactor_{factor}.0"
    if log is not None:
        run = folder / name / "spec" / bench / subfolder
        run.mkdir(parents=True)
        (run / ("command.log" if bench in ("lane", "offset") else "run.log")).write_text(log)


class Collect(unittest.TestCase):

    def test_run_with_its_log_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            lay_run(folder, "lane", "tt", 2, LANE_LOG, "row prbs_long_wire2x, missed on the schematic: 2\n"
                    "Not a sign-off. Schematic of bias\n", status=1)
            entry = wire_margins.collect(folder, "lane", "tt", 2)
        self.assertEqual(entry["state"], "ran")
        self.assertEqual(entry["netlist"], "schematic")
        self.assertEqual(entry["figures"]["errors"], 2)
        self.assertEqual(entry["rows"], ["row prbs_long_wire2x, missed on the schematic: 2"])
        self.assertIn("--at wirefactor=2", entry["command"])

    def test_missing_log_is_a_stop(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            lay_run(folder, "offset", "ss_hot", 1, None, "offset.py failed: ngspice stopped\n", status=1)
            entry = wire_margins.collect(folder, "offset", "ss_hot", 1)
        self.assertEqual(entry["state"], "stopped")
        self.assertIn("ngspice stopped", entry["reason"])
        self.assertEqual(entry["figures"], {})

    def test_garbled_log_is_a_stop(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            lay_run(folder, "tap1", "ff", 1, "settle_ps = 2x\n", "row tap1_settle\n")
            entry = wire_margins.collect(folder, "tap1", "ff", 1)
        self.assertEqual(entry["state"], "stopped")
        self.assertIn("settle_ps", entry["reason"])

    def test_unmade_run_is_listed(self):
        with tempfile.TemporaryDirectory() as folder:
            entry = wire_margins.collect(Path(folder), "tap1", "tt", 2)
        self.assertEqual(entry["state"], "not run")
        self.assertIn("settle_ps", entry["missing"])

    def test_ctle_refusal_is_expected_and_others_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            refusal = "SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row or its corners set\n"
            lay_run(folder, "ctle", "tt", 2, None, refusal, status=2)
            lay_run(folder, "tap1", "tt", 2, None, "tap1: a check failed\n", status=1)
            entries = [wire_margins.collect(folder, "ctle", "tt", 2), wire_margins.collect(folder, "tap1", "tt", 2)]
        self.assertEqual(entries[0]["state"], "refused")
        self.assertIn("never uses {wirefactor}", entries[0]["reason"])
        found = wire_margins.failures({"runs": entries})
        self.assertEqual(len(found), 1)
        self.assertTrue(found[0].startswith("tap1_tt_w2"))

    def test_ctle_log_of_its_own_corner_beside_the_crossed_one(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            lay_run(folder, "ctle", "ff", 1, "boost_max_db = 6.3\nboost_min_db = -0.25\n", "row ctle_boost_max\n",
                    status=1)
            lay_run(folder, "ctle", "ff", 1, "boost_max_db = 5.6\nboost_min_db = -0.2\n", "row ctle_boost_max\n",
                    status=1, subfolder="ff_temp_105_vdd_0.665")
            entry = wire_margins.collect(folder, "ctle", "ff", 1)
        self.assertEqual(entry["state"], "ran")
        self.assertEqual(entry["figures"], {"boost_max_db": 6.3, "boost_min_db": -0.25})

    def test_ctle_runs_without_wirefactor_as_drawn(self):
        line, _ = wire_margins.command(Path("/tmp/x"), "ctle", "ff", 1)
        self.assertNotIn("--at", line)
        line, _ = wire_margins.command(Path("/tmp/x"), "ctle", "ff", 2)
        self.assertIn("wirefactor=2", line)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def entry(bench, corner, factor, figures, state="ran", missing=None, reason=None, rows=()):
    return {"run": wire_margins.run_id(bench, corner, factor), "bench": bench, "corner": corner,
            "wirefactor": factor, "started": "2026-01-01 00:00", "tree": "abc1234", "netlist": "schematic",
            "state": state, "reason": reason, "figures": figures, "missing": missing or {}, "rows": list(rows)}


class Report(unittest.TestCase):

    def setUp(self):
        self.data = {"folder": "build/wire_margins", "started": "2026-01-01 00:00", "finished": "2026-01-01 01:00",
                     "step": "run", "written": "2026-01-01 01:00",
                     "runs": [entry("lane", "ss_hot", 1, {"eye_height_mv": 80.0, "errors": 0}),
                              entry("lane", "ss_hot", 2, {"eye_height_mv": 72.5, "errors": 3},
                                    missing={"train_long_us": "no training time: cal_timeout"},
                                    rows=["row prbs_long_wire2x, missed on the schematic: 3 (at most 0)"]),
                              entry("offset", "tt", 2, {}, state="stopped", reason="offset.py failed: no trim")]}

    def test_known_row(self):
        text = wire_margins.report(self.data)
        rows = [line.split() for line in text.split("\n") if line.startswith("Eye height at the summer output")]
        ss_hot = [row for row in rows if "lane_ss_hot_w2" in row]
        self.assertEqual(len(ss_hot), 1)
        self.assertEqual(ss_hot[0][-5:], ["80.0", "72.5", "-7.5", "lane_ss_hot_w1,", "lane_ss_hot_w2"])
        moves = [row for row in rows if "schematic" in row]
        self.assertEqual(len(moves), 1)
        self.assertEqual(moves[0][6:], ["mV", "schematic", "-7.5", "ss_hot", "80.0", "to", "80.0", "72.5", "to", "72.5"])

    def test_largest_move_picks_the_corner_in_both_orders(self):
        for first, second in ((("tt", 5.0), ("ff", -9.0)), (("tt", -9.0), ("ff", 5.0))):
            data = dict(self.data)
            data["runs"] = [entry("lane", corner, factor, {"eye_height_mv": 100.0 + (change if factor == 2 else 0)})
                            for corner, change in (first, second) for factor in (1, 2)]
            text = wire_margins.report(data)
            line = next(line for line in text.split("\n") if line.startswith("Eye height") and "schematic" in line)
            self.assertEqual(line.split()[8:10], ["-9.0", "ff" if second[1] == -9.0 else "tt"])

    def test_failures_are_written(self):
        text = wire_margins.report(self.data)
        self.assertIn("no training time: cal_timeout", text)
        self.assertIn("stopped: offset.py failed: no trim", text)
        self.assertIn("prbs_long_wire2x, missed on the schematic", text)
        self.assertIn("not run", text)

    def test_record_without_runs_fails(self):
        with self.assertRaises(wire_margins.RecordError):
            wire_margins.report(self.data | {"runs": []})

    def test_record_without_its_dates_fails(self):
        for key in ("started", "step", "runs"):
            data = dict(self.data)
            del data[key]
            with self.subTest(key=key), self.assertRaises(wire_margins.RecordError):
                wire_margins.report(data)


# ------------------------------------------------------------------------------
# Bathtub opening and training trace
# ------------------------------------------------------------------------------

class Opening(unittest.TestCase):

    def vee(self, centre):
        offsets = np.linspace(-0.5, 0.5, 1001)
        return offsets, 10.0 ** (-20 + 40 * np.abs(offsets - centre))

    def test_known_opening_off_centre(self):
        # 1e-12 is reached 0.2 UI either side of the floor
        found = plot_bathtub.opening(*self.vee(0.05))
        self.assertAlmostEqual(found["left_ui"], -0.15, places=6)
        self.assertAlmostEqual(found["right_ui"], 0.25, places=6)
        self.assertAlmostEqual(found["width_ui"], 0.4, places=6)
        found = plot_bathtub.opening(*self.vee(-0.05))
        self.assertAlmostEqual(found["left_ui"], -0.25, places=6)
        self.assertAlmostEqual(found["right_ui"], 0.15, places=6)

    def test_closed_at_phase_zero(self):
        found = plot_bathtub.opening(*self.vee(0.35))
        self.assertEqual(found["width_ui"], 0.0)

    def test_gaussian_tail_edge(self):
        offsets = np.linspace(-0.5, 0.5, 2001)
        sigma = 0.02
        rates = np.asarray(plot_bathtub.estimate.gaussian_tail((0.4 - np.abs(offsets)) / sigma))
        # Q(7.0345) = 1e-12
        self.assertAlmostEqual(plot_bathtub.opening(offsets, rates)["width_ui"], 2 * (0.4 - 7.0345 * sigma), places=3)

    def test_bad_curves_fail(self):
        offsets, rates = self.vee(0.0)
        for bad_offsets, bad_rates in ((offsets, np.where(offsets > 0.1, np.nan, rates)),
                                       (offsets[:10], rates), (offsets[::-1], rates),
                                       (offsets[600:], rates[600:])):
            with self.assertRaises(plot_bathtub.BathtubError):
                plot_bathtub.opening(bad_offsets, bad_rates)

    def test_lane_codes_line(self):
        codes = plot_bathtub.lane_codes(LANE_LOG)
        self.assertEqual(codes["h1"], 6)
        self.assertEqual(codes["dly"], 21)
        self.assertEqual(codes["trim_odd"], 156)
        with self.assertRaises(plot_bathtub.BathtubError):
            plot_bathtub.lane_codes(LANE_LOG.replace("h1 6,", "h1 six,"))
        with self.assertRaises(plot_bathtub.BathtubError):
            plot_bathtub.lane_codes(LANE_LOG.replace("# lane codes", "# codes"))


class Trace(unittest.TestCase):

    def chunk(self, cycle, trim):
        codes = {name: [trim, 0] for name in ("trim_even", "trim_odd", "trim_err", "level", "h1", "h2")}
        return {"cycle": cycle, "codes": codes}

    def test_known_series(self):
        cycles, codes = plot_training.series([self.chunk(12, 128), self.chunk(16, 140)])
        self.assertEqual(cycles, [12, 16])
        self.assertEqual(codes["trim_even"], [128, 140])

    def test_bad_traces_fail(self):
        for trace in ([], None, [self.chunk(16, 1), self.chunk(12, 2)], [{"cycle": 1, "codes": {}}]):
            with self.assertRaises(closed_loop.LoopError):
                plot_training.series(trace)


if __name__ == "__main__":
    unittest.main()
