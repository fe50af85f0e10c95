# ==============================================================================
# test_short_mode.py -- powered-down figures of the short-channel lane
# ==============================================================================

import unittest

import numpy as np

from benches import lane
from benches.measure import MeasurementError
from benches.netlist import NetlistError
from benches.spice import ROOT

SUMMER = """
.subckt summer outp outn tap_en vdd vss
Rleg1_1  tap1_leg1  vss  {55k*rscale}
Rleg1_0  tap1_leg0  vss  {110k*rscale}
Rleg2_0  tap2_leg0  0    {1.5meg*rscale}
Rload_p  vdd  outp  {850*rscale}
.ends summer
"""

TOP = """.subckt rx_slice dq vdd vddterm vss
xsum_e a b c d summer_even
xerr sum_e_p sum_e_n clk0 e_even err_en nbias vdd vss error_slicer_main
xdummy sum_o_p sum_o_n clk180 e_dummy err_en nbias vdd vss error_slicer_dummy
.ends rx_slice"""


# ------------------------------------------------------------------------------
# Tap legs
# ------------------------------------------------------------------------------

class LegResistors(unittest.TestCase):

    def test_known_values(self):
        found = lane.leg_resistors(SUMMER)
        self.assertEqual(found, {"tap1_leg1": 55e3, "tap1_leg0": 110e3, "tap2_leg0": 1.5e6})

    def test_summer_cell_has_every_leg(self):
        found = lane.leg_resistors((ROOT / "cells" / "summer.sp").read_text())
        self.assertEqual(len(found), 11)
        self.assertAlmostEqual(found["tap1_leg5"], 3437.5)
        self.assertAlmostEqual(found["tap2_leg0"], 110e3)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(NetlistError):
            lane.leg_resistors(SUMMER.replace("summer", "adder"))
        with self.assertRaises(NetlistError):
            lane.leg_resistors(SUMMER.replace("Rleg", "Rother"))
        with self.assertRaises(NetlistError):
            lane.leg_resistors(SUMMER.replace("{55k*rscale}", "{55k*cscale}"))
        with self.assertRaises(NetlistError):
            lane.leg_resistors(SUMMER.replace("tap1_leg1  vss", "tap1_leg1  vdd"))


class LegCurrent(unittest.TestCase):

    def test_known_answer(self):
        resistors = {"tap1_leg1": 55e3, "tap1_leg0": 110e3}
        current = lane.leg_current({"tap1_leg1": 0.11, "tap1_leg0": 0.11}, resistors, 1.0)
        self.assertAlmostEqual(current * 1e6, 2.0 + 1.0)
        self.assertAlmostEqual(lane.leg_current({"tap1_leg0": 0.11}, resistors, 0.85) * 1e6, 1.0 / 0.85)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            lane.leg_current({"tap1_leg2": 0.1}, {"tap1_leg1": 55e3}, 1.0)
        with self.assertRaises(MeasurementError):
            lane.leg_current({"tap1_leg1": float("nan")}, {"tap1_leg1": 55e3}, 1.0)
        with self.assertRaises(MeasurementError):
            lane.leg_current({}, {"tap1_leg1": 55e3}, 1.0)


class TapCurrent(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0.0, 10e-9, 101)
        self.resistors = {"tap1_leg1": 55e3, "tap1_leg0": 110e3}

    def test_known_answer(self):
        legs = {"tap1_leg1": np.full(101, 0.11), "tap1_leg0": np.full(101, 0.055)}
        current = lane.tap_current(self.time, legs, self.resistors, 1.0, 2e-9, 8e-9)
        self.assertAlmostEqual(current * 1e6, 2.0 + 0.5, places=9)

    def test_rscale_divides(self):
        legs = {"tap1_leg1": np.full(101, 0.11)}
        nominal = lane.tap_current(self.time, legs, self.resistors, 1.0, 2e-9, 8e-9)
        high = lane.tap_current(self.time, legs, self.resistors, 1.15, 2e-9, 8e-9)
        self.assertAlmostEqual(high, nominal / 1.15)

    def test_only_the_window_counts(self):
        # 0.11 V before 5 ns and none after: the late window sees no current
        wave = np.where(self.time < 5e-9, 0.11, 0.0)
        early = lane.tap_current(self.time, {"tap1_leg1": wave}, self.resistors, 1.0, 1e-9, 4e-9)
        late = lane.tap_current(self.time, {"tap1_leg1": wave}, self.resistors, 1.0, 6e-9, 9e-9)
        self.assertAlmostEqual(early * 1e6, 2.0)
        self.assertAlmostEqual(late, 0.0)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {}, self.resistors, 1.0, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {"tap2_leg0": np.zeros(101)}, self.resistors, 1.0, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {"tap1_leg1": np.full(101, np.nan)}, self.resistors, 1.0, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {"tap1_leg1": np.zeros(50)}, self.resistors, 1.0, 2e-9, 8e-9)
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {"tap1_leg1": np.zeros(101)}, self.resistors, 1.0, 8e-9, 12e-9)
        with self.assertRaises(MeasurementError):
            lane.tap_current(self.time, {"tap1_leg1": np.zeros(101)}, self.resistors, 0.0, 2e-9, 8e-9)


# ------------------------------------------------------------------------------
# Error slicers' supply
# ------------------------------------------------------------------------------

class WindowMean(unittest.TestCase):

    def test_ramp_mean(self):
        time = np.array([0.0, 1.0, 2.0])
        self.assertAlmostEqual(lane.window_mean(time, [0.0, 1.0, 2.0], 0.5, 1.5), 1.0)
        self.assertAlmostEqual(lane.window_mean(time, [0.0, 1.0, 2.0], 0.0, 1.0), 0.5)

    def test_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            lane.window_mean([1.0, 0.0], [0.0, 1.0], 0.2, 0.8)
        with self.assertRaises(MeasurementError):
            lane.window_mean([0.0, 1.0], [0.0, 1.0], 0.8, 0.2)
        with self.assertRaises(MeasurementError):
            lane.window_mean([], [], 0.0, 1.0)


class SupplyShare(unittest.TestCase):

    def test_known_share(self):
        self.assertAlmostEqual(lane.supply_share(5e-6, 2e-3), 0.25)
        self.assertAlmostEqual(lane.supply_share(2e-3, 4e-3), 50.0)

    def test_impossible_supply_fails(self):
        with self.assertRaises(MeasurementError):
            lane.supply_share(5e-6, 0.0)
        with self.assertRaises(MeasurementError):
            lane.supply_share(3e-3, 2e-3)
        with self.assertRaises(MeasurementError):
            lane.supply_share(-5e-6, 2e-3)
        with self.assertRaises(MeasurementError):
            lane.supply_share(float("nan"), 2e-3)


class StrobeCopy(unittest.TestCase):

    def test_each_channel(self):
        from benches import blocks
        self.assertEqual(blocks.strobe_copy("short"), "channel_short")
        self.assertEqual(blocks.strobe_copy("long"), "channel_long_single")

    def test_unknown_channel_fails(self):
        from benches import blocks
        from benches.spice import SimulationError
        with self.assertRaises(SimulationError):
            blocks.strobe_copy("medium")


class MeteredTop(unittest.TestCase):

    def test_error_slicers_on_their_own_supply(self):
        text = lane.metered_top(TOP)
        lines = text.split("\n")
        self.assertEqual(lines[0], ".subckt rx_slice dq vdd vddterm vss vdd_err")
        self.assertTrue(lines[2].endswith("nbias vdd_err vss error_slicer_main"))
        self.assertTrue(lines[3].endswith("nbias vdd_err vss error_slicer_dummy"))
        self.assertEqual(lines[1], "xsum_e a b c d summer_even")

    def test_slice_top_is_metered(self):
        from benches import netlist
        text = lane.metered_top(netlist.slice_top())
        self.assertEqual(text.count(" vdd_err "), 2)

    def test_missing_instance_or_supply_fails(self):
        with self.assertRaises(NetlistError):
            lane.metered_top(TOP.replace("xdummy", "xspare"))
        with self.assertRaises(NetlistError):
            lane.metered_top(TOP.replace("nbias vdd vss error_slicer_main", "vdd nbias vss error_slicer_main"))
        with self.assertRaises(NetlistError):
            lane.metered_top(TOP.replace(".subckt rx_slice", ".subckt other"))


if __name__ == "__main__":
    unittest.main()
