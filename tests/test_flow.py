# ==============================================================================
# test_flow.py -- figures read from the logic flow's reports
# ==============================================================================

import unittest
from pathlib import Path

from benches import flow_report
from benches.flow_report import ReportError

CASES = Path(__file__).resolve().parent / "cases"

# report.tcl's figures on the globally routed layout of the flow's run (tests/cases/flow_report_*.log)
SETUP_SLOW = -0.0442891
HOLD_SLOW = 0.0311928
SETUP_FAST = 0.2593472
HOLD_FAST = 0.0181378
CELLS = 49364
CORE_AREA = 12884.1

# the floorplan step of the old logic (tests/cases/flow_floorplan.txt) and its synthesis step's time line
FLOORPLAN_CELLS = 51461
FLOORPLAN_FLIP_FLOPS = 6922
FLOORPLAN_TIE_CELLS = 5779
FLOORPLAN_CORE_AREA = 12816.724
FLOORPLAN_CPU = 15.39 + 2.46
FLOORPLAN_MEMORY_GB = 553392 * 1024 / 1e9
SYNTH_CPU = 72.25 + 3.19
SYNTH_MEMORY_GB = 447276 * 1024 / 1e9
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "havrix.limits.toml"

# the router's closing lines in the form it prints them; the flow's own run stopped before them
ROUTE_DONE = ("[INFO DRT-0195] Start 1st optimization iteration.\n"
              "[INFO DRT-0199]   Number of violations = 41.\n"
              "[INFO DRT-0195] Start 2nd optimization iteration.\n"
              "[INFO DRT-0199]   Number of violations = 0.\n"
              "[INFO DRT-0198] Complete detail routing.\n")


def case(name):
    return (CASES / name).read_text()


def reports():
    return {"slow": case("flow_report_slow.txt"), "fast": case("flow_report_fast.txt")}


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"{old!r} is not in the case exactly once")
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):

    def setUp(self):
        self.found = flow_report.figures(case("flow_final.sdc"), reports(), ROUTE_DONE)

    def test_constraints(self):
        self.assertAlmostEqual(self.found["period_ns"], 1.3333, places=4)
        self.assertAlmostEqual(self.found["word_period_ns"], 0.6667, places=4)
        self.assertAlmostEqual(self.found["derate_pct"], 5.0, places=6)

    def test_slack_by_corner_and_side(self):
        expected = {"setup_slack_slow_ns": SETUP_SLOW, "hold_slack_slow_ns": HOLD_SLOW,
                    "setup_slack_fast_ns": SETUP_FAST, "hold_slack_fast_ns": HOLD_FAST}
        for name, value in expected.items():
            self.assertAlmostEqual(self.found[name], value, places=6, msg=name)

    def test_layout(self):
        self.assertEqual(self.found["route_violations"], 0)
        self.assertEqual(self.found["cells"], CELLS)
        self.assertAlmostEqual(self.found["core_area_um2"], CORE_AREA, places=1)


class FloorplanAndCost(unittest.TestCase):

    def test_floorplan_counts(self):
        found = flow_report.floorplan(case("flow_floorplan.txt"))
        self.assertEqual(found["cells"], FLOORPLAN_CELLS)
        self.assertEqual(found["flip_flops"], FLOORPLAN_FLIP_FLOPS)
        self.assertEqual(found["tie_cells"], FLOORPLAN_TIE_CELLS)
        self.assertAlmostEqual(found["core_area_um2"], FLOORPLAN_CORE_AREA, places=3)
        self.assertEqual(found["time_unit_ns"], 1e-3)

    def test_floorplan_constraints(self):
        found = flow_report.constraints(case("flow_floorplan.sdc"), 1e-3)
        self.assertAlmostEqual(found["period_ns"], 1.3333, places=6)
        self.assertAlmostEqual(found["word_period_ns"], 0.6667, places=6)
        self.assertAlmostEqual(found["derate_pct"], 5.0, places=6)

    def test_step_costs(self):
        found = flow_report.step_costs({"1_2_yosys": case("flow_synth_tail.txt"),
                                        "2_1_floorplan": case("flow_floorplan.txt")})
        self.assertAlmostEqual(found["cpu_s"], SYNTH_CPU + FLOORPLAN_CPU, places=6)
        self.assertAlmostEqual(found["peak_memory_gb"], FLOORPLAN_MEMORY_GB, places=6)
        self.assertAlmostEqual(found["steps"]["1_2_yosys"], SYNTH_CPU, places=6)

    def test_row_limits(self):
        bounds = flow_report.constraint_limits(LIMITS.read_text())
        self.assertEqual(bounds["period_ns"], (None, 1.3334))
        self.assertEqual(bounds["word_period_ns"], (None, 0.6667))
        self.assertEqual(bounds["derate_pct"], (5, None))

    def test_loaded_constraints_hold(self):
        bounds = flow_report.constraint_limits(LIMITS.read_text())
        found = flow_report.constraints(case("flow_floorplan.sdc"), 1e-3)
        self.assertEqual(flow_report.broken_constraints(found, bounds), [])


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

class WorstPicks(unittest.TestCase):

    SDC = """create_clock -name clk -period 1333.3000 [get_ports {clk}]
create_clock -name word_clk0 -period 666.7000 [get_ports {word_clk[0]}]
create_clock -name word_clk1 -period 666.7000 [get_ports {word_clk[1]}]
create_clock -name word_clk2 -period 666.7000 [get_ports {word_clk[2]}]
create_clock -name word_clk3 -period 666.7000 [get_ports {word_clk[3]}]
create_clock -name word_clk4 -period 666.7000 [get_ports {word_clk[4]}]
create_clock -name word_clk5 -period 666.7000 [get_ports {word_clk[5]}]
create_clock -name word_clk6 -period 666.7000 [get_ports {word_clk[6]}]
create_clock -name word_clk7 -period {WORD7} [get_ports {word_clk[7]}]
set_timing_derate -cell_delay -early {EARLY_CELL}
set_timing_derate -cell_delay -late {LATE_CELL}
set_timing_derate -net_delay -early {EARLY_NET}
set_timing_derate -net_delay -late {LATE_NET}
"""
    PS = 1e-3

    def sdc(self, word7="666.7000", early_cell="0.9500", late_cell="1.0500", early_net="0.9500",
            late_net="1.0500"):
        return (self.SDC.replace("{WORD7}", word7).replace("{EARLY_CELL}", early_cell)
                .replace("{LATE_CELL}", late_cell).replace("{EARLY_NET}", early_net)
                .replace("{LATE_NET}", late_net))

    def test_longest_word_clock_either_order(self):
        self.assertAlmostEqual(flow_report.constraints(self.sdc(word7="700.0"), self.PS)["word_period_ns"], 0.7)
        self.assertAlmostEqual(flow_report.constraints(self.sdc(word7="600.0"), self.PS)["word_period_ns"], 0.6667)

    def test_least_derate_of_each_side(self):
        self.assertAlmostEqual(flow_report.constraints(self.sdc(early_cell="0.97"), self.PS)["derate_pct"], 3.0)
        self.assertAlmostEqual(flow_report.constraints(self.sdc(early_net="0.97"), self.PS)["derate_pct"], 3.0)
        self.assertAlmostEqual(flow_report.constraints(self.sdc(late_cell="1.02"), self.PS)["derate_pct"], 2.0)
        self.assertAlmostEqual(flow_report.constraints(self.sdc(late_net="1.02"), self.PS)["derate_pct"], 2.0)
        wide = flow_report.constraints(self.sdc(early_cell="0.90", late_cell="1.10"), self.PS)
        self.assertAlmostEqual(wide["derate_pct"], 5.0)

    def test_largest_memory_either_order(self):
        synth = case("flow_synth_tail.txt").replace("Peak memory: 447276KB", "Peak memory: 953392KB")
        for logs in ({"1_2_yosys": synth, "2_1_floorplan": case("flow_floorplan.txt")},
                     {"2_1_floorplan": case("flow_floorplan.txt"), "1_2_yosys": synth}):
            self.assertAlmostEqual(flow_report.step_costs(logs)["peak_memory_gb"], 953392 * 1024 / 1e9, places=6)
        for logs in ({"1_2_yosys": case("flow_synth_tail.txt"), "2_1_floorplan": case("flow_floorplan.txt")},
                     {"2_1_floorplan": case("flow_floorplan.txt"), "1_2_yosys": case("flow_synth_tail.txt")}):
            self.assertAlmostEqual(flow_report.step_costs(logs)["peak_memory_gb"], FLOORPLAN_MEMORY_GB, places=6)

    def test_looser_constraints_either_order(self):
        tight = {"period_ns": 1.3333, "word_period_ns": 0.6667, "derate_pct": 5.0}
        loose = {"period_ns": 1.4, "word_period_ns": 1.3333, "derate_pct": 2.0}
        self.assertEqual(flow_report.worse_constraints(tight, loose), loose)
        self.assertEqual(flow_report.worse_constraints(loose, tight), loose)
        mixed = {"period_ns": 1.2, "word_period_ns": 0.7, "derate_pct": 6.0}
        self.assertEqual(flow_report.worse_constraints(mixed, tight),
                         {"period_ns": 1.3333, "word_period_ns": 0.7, "derate_pct": 5.0})

    def test_each_broken_constraint_named(self):
        bounds = flow_report.constraint_limits(LIMITS.read_text())
        held = {"period_ns": 1.3333, "word_period_ns": 666.7 * 1e-3, "derate_pct": 100 * (1.05 - 1)}
        self.assertEqual(flow_report.broken_constraints(held, bounds), [])
        for name, value in (("period_ns", 1.3335), ("word_period_ns", 1.3333), ("word_period_ns", 0.6668),
                            ("derate_pct", 4.99), ("derate_pct", 0.0)):
            with self.subTest(name=name, value=value):
                broken = flow_report.broken_constraints(dict(held, **{name: value}), bounds)
                self.assertEqual(len(broken), 1)
                self.assertTrue(broken[0].startswith(name))

    def test_last_router_count_stands(self):
        log = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 3.\n"
               "[INFO DRT-0198] Complete detail routing.\n")
        self.assertEqual(flow_report.route_violations(log), 3)
        log = ("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 12.\n"
               "[INFO DRT-0198] Complete detail routing.\n")
        self.assertEqual(flow_report.route_violations(log), 12)


# ------------------------------------------------------------------------------
# Missing or garbled reports
# ------------------------------------------------------------------------------

class Refusals(unittest.TestCase):

    def figures(self, sdc=None, slow=None, fast=None, route=None):
        texts = reports()
        if slow is not None:
            texts["slow"] = slow
        if fast is not None:
            texts["fast"] = fast
        return flow_report.figures(case("flow_final.sdc") if sdc is None else sdc, texts,
                                   ROUTE_DONE if route is None else route)

    def test_missing_corner(self):
        texts = reports()
        del texts["fast"]
        with self.assertRaises(ReportError):
            flow_report.figures(case("flow_final.sdc"), texts, ROUTE_DONE)

    def test_swapped_corners(self):
        with self.assertRaises(ReportError):
            self.figures(slow=case("flow_report_fast.txt"), fast=case("flow_report_slow.txt"))

    def test_empty_reports(self):
        for name in ("sdc", "slow", "fast", "route"):
            with self.subTest(report=name), self.assertRaises(ReportError):
                self.figures(**{name: ""})

    def test_session_stopped(self):
        with self.assertRaises(ReportError):
            self.figures(slow=replace_once(case("flow_report_slow.txt"), "havrix_report end\n", ""))

    def test_slack_line_missing_or_garbled(self):
        text = case("flow_report_fast.txt")
        hold = [line for line in text.splitlines() if line.startswith("worst slack min")][0]
        for broken in ("", "worst slack min nan", "worst slack min -", "worst slack min 12.3.4"):
            with self.subTest(line=broken), self.assertRaises(ReportError):
                self.figures(fast=replace_once(text, hold, broken))

    def test_slack_line_twice(self):
        text = case("flow_report_slow.txt")
        setup = [line for line in text.splitlines() if line.startswith("worst slack max")][0]
        with self.assertRaises(ReportError):
            self.figures(slow=replace_once(text, setup, setup + "\n" + setup))

    def test_unit_missing_or_unknown(self):
        text = case("flow_report_slow.txt")
        unit = [line for line in text.splitlines() if line.strip().startswith("time ")][0]
        for broken in ("", unit.replace("ps", "us")):
            with self.subTest(line=broken), self.assertRaises(ReportError):
                self.figures(slow=replace_once(text, unit, broken))

    def test_unit_scales_slack_and_periods(self):
        texts = {}
        for corner in ("slow", "fast"):
            text = case(f"flow_report_{corner}.txt")
            unit = [line for line in text.splitlines() if line.strip().startswith("time ")][0]
            texts[corner] = replace_once(text, unit, unit.replace("ps", "ns"))
        found = self.figures(slow=texts["slow"], fast=texts["fast"])
        self.assertAlmostEqual(found["setup_slack_slow_ns"], SETUP_SLOW * 1000, places=3)
        self.assertAlmostEqual(found["period_ns"], 1333.3, places=3)
        with self.assertRaises(ReportError):
            self.figures(slow=texts["slow"])

    def test_corners_read_different_layouts(self):
        text = case("flow_report_fast.txt")
        cells = [line for line in text.splitlines() if line.startswith("havrix_cells ")][0]
        with self.assertRaises(ReportError):
            self.figures(fast=replace_once(text, cells, "havrix_cells 12"))

    def test_sdc_without_derate_side(self):
        sdc = case("flow_final.sdc")
        late = "\n".join(line for line in sdc.splitlines() if "-late" not in line)
        with self.assertRaises(ReportError):
            self.figures(sdc=late)

    def test_sdc_without_word_clock(self):
        sdc = "\n".join(line for line in case("flow_final.sdc").splitlines() if "word_clk3" not in line)
        with self.assertRaises(ReportError):
            self.figures(sdc=sdc)

    def test_router_unfinished_or_uncounted(self):
        with self.assertRaises(ReportError):
            self.figures(route=case("flow_route_stopped.txt"))
        with self.assertRaises(ReportError):
            self.figures(route=ROUTE_DONE.replace("Complete detail routing.", ""))
        with self.assertRaises(ReportError):
            self.figures(route="\n".join(line for line in ROUTE_DONE.splitlines() if "Number of violations" not in line))
        with self.assertRaises(ReportError):
            flow_report.route_violations("Number of violations = many.\nComplete detail routing.\n")

    def test_floorplan_report_missing_cut_or_garbled(self):
        text = case("flow_floorplan.txt")
        for broken in (replace_once(text, "Cell type report:", "Cell usage:"),
                       replace_once(text, "  Total                                 51461    6510.58\n", ""),
                       replace_once(text, "  Inverter                               6668     292.24\n", ""),
                       replace_once(text, "51461", "51462"),
                       replace_once(text, "6668     292.24", "6668     292.x4"),
                       replace_once(text, "Core area:                        12816.724", "Core area: nan"),
                       replace_once(text, "[INFO IFP-0102] Core area", "[INFO IFP-0102] Core size"),
                       replace_once(text, " time 1ps", " time 1us"),
                       text + "Cell type report:\n  Total 1 1.0\n",
                       ""):
            with self.subTest(text=broken[-300:]), self.assertRaises(ReportError):
                flow_report.floorplan(broken)

    def test_step_time_missing_twice_or_garbled(self):
        synth = case("flow_synth_tail.txt")
        line = synth.splitlines()[-1]
        for broken in (replace_once(synth, line, ""), synth + line + "\n",
                       replace_once(synth, "user 72.25", "user 72,25"), replace_once(synth, "447276KB", "nanKB"),
                       replace_once(synth, "447276KB", "0KB")):
            with self.subTest(text=broken[-200:]), self.assertRaises(ReportError):
                flow_report.step_costs({"1_2_yosys": broken, "2_1_floorplan": case("flow_floorplan.txt")})
        with self.assertRaises(ReportError):
            flow_report.step_costs({})

    def test_limits_missing_or_garbled(self):
        text = LIMITS.read_text()
        for broken in (text.replace('figure  = "flow.derate_pct"', 'figure  = "flow.derate"'),
                       text.replace('figure  = "flow.period_ns"\nmax     = 1.3334', 'figure  = "flow.period_ns"'),
                       text + '\n[[spec]]\nname = "again"\nfigure = "flow.word_period_ns"\nmax = 1\n',
                       text.replace("[[spec]]", "[[spec]", 1), ""):
            with self.subTest(text=broken[-200:]), self.assertRaises(ReportError):
                flow_report.constraint_limits(broken)
