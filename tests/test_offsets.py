# ==============================================================================
# test_offsets.py -- slicer offset and trim step extraction
# ==============================================================================

import unittest

import numpy as np

from benches import blocks, offset
from benches.spice import SimulationError
from model.receiver import TRIM_CENTRE, TRIM_MAX


def searches(step, offsets, gain, level_step, shift=blocks.SHIFT):
    """Codes that ideal slicers of the given offsets (at y) reach at pad shifts 0 and +-shift."""
    def code(offset_y, input_y):
        # highest code whose threshold offset + (code - centre) * step lies below the input
        return int(np.clip(np.floor((input_y - offset_y) / step + TRIM_CENTRE - 1e-9), 0, TRIM_MAX))

    points = {pad: {slicer: code(offsets[slicer], gain * pad) for slicer in offsets} for pad in (0.0, shift, -shift)}
    level = code(offsets["error"] + blocks.LEVEL_PROBE * level_step, gain * shift)
    return points, level


class Searches(unittest.TestCase):

    def test_known_offsets_and_steps(self):
        offsets = {"even": 0.012, "odd": -0.020, "error": 0.031}
        points, level = searches(1.5e-3, offsets, 0.2, 3.0e-3)
        found = blocks.offsets_from_searches(points, 0.2, level, blocks.SHIFT)
        for slicer, value in offsets.items():
            self.assertAlmostEqual(found[slicer]["offset_v"], value, delta=0.9e-3)
            self.assertAlmostEqual(found[slicer]["trim_step_v"], 1.5e-3, delta=0.06e-3)
        self.assertAlmostEqual(found["error"]["level_step_v"], 3.0e-3, delta=0.3e-3)

    def test_offset_sign_follows_the_code(self):
        points, level = searches(1.5e-3, {"even": 0.03, "odd": -0.03, "error": 0.0}, 0.2, 3e-3)
        found = blocks.offsets_from_searches(points, 0.2, level, blocks.SHIFT)
        self.assertGreater(found["even"]["offset_v"], 0.025)
        self.assertLess(found["odd"]["offset_v"], -0.025)

    def test_a_railed_shift_is_left_out(self):
        # with a step of 0.5 mV, an offset of -50 mV puts the search with the pad above vref at the top code
        offsets = {"even": 0.0, "odd": -0.050, "error": 0.0}
        points, level = searches(0.5e-3, offsets, 0.5, 3.0e-3)
        self.assertEqual(points[blocks.SHIFT]["odd"], TRIM_MAX)
        found = blocks.offsets_from_searches(points, 0.5, level, blocks.SHIFT)
        self.assertAlmostEqual(found["odd"]["trim_step_v"], 0.5e-3, delta=0.025e-3)
        self.assertAlmostEqual(found["odd"]["offset_v"], -0.050, delta=0.6e-3)

    def test_wrong_polarity_or_missing_point_fails(self):
        points, level = searches(1.5e-3, {"even": 0.0, "odd": 0.0, "error": 0.0}, 0.2, 3e-3)
        flipped = {shift: dict(codes) for shift, codes in points.items()}
        flipped[blocks.SHIFT], flipped[-blocks.SHIFT] = flipped[-blocks.SHIFT], flipped[blocks.SHIFT]
        with self.assertRaises(SimulationError):
            blocks.offsets_from_searches(flipped, 0.2, level, blocks.SHIFT)
        with self.assertRaises(SimulationError):
            blocks.offsets_from_searches({blocks.SHIFT: points[blocks.SHIFT]}, 0.2, level, blocks.SHIFT)
        with self.assertRaises(SimulationError):
            blocks.offsets_from_searches(points, -0.2, level, blocks.SHIFT)
        railed = {shift: dict(codes) for shift, codes in points.items()}
        railed[0.0]["even"] = TRIM_MAX
        with self.assertRaises(SimulationError):
            blocks.offsets_from_searches(railed, 0.2, level, blocks.SHIFT)


class Ramp(unittest.TestCase):

    def setUp(self):
        self.levels = 0.5 + np.linspace(-0.02, 0.02, 13)

    def test_clean_step(self):
        decided = (self.levels > 0.5046).astype(int)
        value, flipped = offset.threshold_from_ramp(self.levels, decided, 0.5, 0.25, "test")
        self.assertTrue(flipped)
        self.assertAlmostEqual(value, 0.0046 * 0.25, delta=0.0034 * 0.25 / 2 + 1e-9)

    def test_dither_near_the_threshold(self):
        decided = (self.levels > 0.503).astype(int)
        decided[7], decided[8] = 1, 0
        value, flipped = offset.threshold_from_ramp(self.levels, decided, 0.5, 0.25, "test")
        self.assertTrue(flipped)
        self.assertAlmostEqual(value / 0.25, 0.003, delta=0.0034)

    def test_no_flip_gives_a_signed_bound(self):
        high, flipped = offset.threshold_from_ramp(self.levels, np.zeros(13, int), 0.5, 0.25, "test")
        self.assertFalse(flipped)
        self.assertAlmostEqual(high, 0.02 * 0.25)
        low, _ = offset.threshold_from_ramp(self.levels, np.ones(13, int), 0.5, 0.25, "test")
        self.assertAlmostEqual(low, -0.02 * 0.25)

    def test_backwards_or_garbled_fails(self):
        with self.assertRaises(SimulationError):
            offset.threshold_from_ramp(self.levels, (self.levels < 0.5).astype(int), 0.5, 0.25, "test")
        with self.assertRaises(SimulationError):
            offset.threshold_from_ramp(self.levels[::-1], np.ones(13, int), 0.5, 0.25, "test")
        with self.assertRaises(SimulationError):
            offset.threshold_from_ramp(self.levels, np.full(13, 2), 0.5, 0.25, "test")


class TrimSteps(unittest.TestCase):

    def test_known_steps(self):
        above = {"even": TRIM_CENTRE + 40, "odd": TRIM_CENTRE + 25, "error": TRIM_CENTRE + 10}
        below = {"even": TRIM_CENTRE - 40, "odd": TRIM_CENTRE - 55, "error": TRIM_CENTRE - 30}
        steps = offset.trim_steps(above, below, 0.1)
        self.assertAlmostEqual(steps["even"], 0.1 / 80)
        self.assertAlmostEqual(steps["odd"], 0.1 / 80)
        self.assertAlmostEqual(steps["error"], 0.1 / 40)

    def test_swapped_searches_fail(self):
        above = {"even": TRIM_CENTRE + 40, "odd": TRIM_CENTRE + 40, "error": TRIM_CENTRE + 40}
        below = {"even": TRIM_CENTRE - 40, "odd": TRIM_CENTRE - 40, "error": TRIM_CENTRE - 40}
        with self.assertRaises(SimulationError):
            offset.trim_steps(below, above, 0.1)
        with self.assertRaises(SimulationError):
            offset.trim_steps(above, below, -0.1)

    def test_range_end_or_missing_slicer_fails(self):
        above = {"even": TRIM_MAX, "odd": TRIM_CENTRE + 40, "error": TRIM_CENTRE + 40}
        below = {"even": TRIM_CENTRE - 40, "odd": 0, "error": TRIM_CENTRE - 40}
        with self.assertRaises(SimulationError):
            offset.trim_steps(above, {**below, "odd": TRIM_CENTRE - 40}, 0.1)
        with self.assertRaises(SimulationError):
            offset.trim_steps({**above, "even": TRIM_CENTRE + 40}, below, 0.1)
        with self.assertRaises(SimulationError):
            offset.trim_steps({"even": TRIM_CENTRE + 40}, {"even": TRIM_CENTRE - 40}, 0.1)


class Windows(unittest.TestCase):

    def setUp(self):
        self.start = {slicer: 0 for slicer in ("even", "odd", "error")}

    def test_bounds_on_either_side(self):
        found = {"even": (0.004, True), "odd": (0.0075, False), "error": (-0.0075, False)}
        targets, border = offset.window_moves(found, self.start, self.start, 0.0075)
        self.assertEqual((targets, border), ({"odd": 1, "error": -1}, {}))
        swapped = {"even": (-0.0075, False), "odd": (-0.0075, False), "error": (0.0075, False)}
        targets, _ = offset.window_moves(swapped, self.start, self.start, 0.0075)
        self.assertEqual(targets, {"even": -1, "odd": -1, "error": 1})

    def test_a_bound_that_points_back_gives_the_border(self):
        # one window up (centre 15 mV) and all ones: the threshold lies between the border at 7.5 mV
        # and the upper window's first evaluation, 1.5 mV above it
        targets, border = offset.window_moves({"error": (0.0076, False)}, {"error": 1}, {"error": 1}, 0.0075)
        self.assertEqual(targets, {})
        self.assertAlmostEqual(border["error"], 0.0075 + 0.0075 / offset.RAMP_CYCLES)
        # one window down and all zeros: above the border at -7.5 mV
        targets, border = offset.window_moves({"odd": (-0.0076, False)}, {"odd": -1}, {"odd": -1}, 0.0075)
        self.assertEqual(targets, {})
        self.assertAlmostEqual(border["odd"], -0.0075 + 0.0075 / offset.RAMP_CYCLES)
        # one window up and all zeros moves on
        targets, _ = offset.window_moves({"error": (0.0225, False)}, {"error": 1}, {"error": 1}, 0.0075)
        self.assertEqual(targets, {"error": 2})

    def test_bound_on_the_middle_fails(self):
        with self.assertRaises(SimulationError):
            offset.window_moves({"even": (0.0, False)}, self.start, self.start, 0.0075)


class StrongArmDecision(unittest.TestCase):

    def test_each_side_and_undecided(self):
        self.assertEqual(offset.strongarm_decision(0.02, 0.69, 0.7), 1)
        self.assertEqual(offset.strongarm_decision(0.69, 0.02, 0.7), 0)
        self.assertIsNone(offset.strongarm_decision(0.45, 0.30, 0.7))
        self.assertIsNone(offset.strongarm_decision(0.70, 0.70, 0.7))

    def test_outside_the_supply_fails(self):
        for values in ((float("nan"), 0.7), (0.02, 1.2), (-0.3, 0.7)):
            with self.subTest(values=values), self.assertRaises(SimulationError):
                offset.strongarm_decision(*values, 0.7)


class Kickback(unittest.TestCase):

    def test_known_kick_at_each_edge(self):
        ui = 1 / 12e9
        time = np.arange(0, 2e-9, 1e-12)
        clock = 0.35 * (1 + np.sign(np.sin(2 * np.pi * time / (2 * ui) - 1e-9)))
        y = np.full_like(time, 0.02)
        for edge in blocks.measure.crossings(time, clock, 0.35):
            y[(time >= edge - 3e-12) & (time < edge + 30e-12)] -= 0.006
        self.assertAlmostEqual(blocks.kickback(time, y, clock, 0.7, 0.1e-9, 1.9e-9), -0.006, delta=1e-4)

    def test_no_edge_fails(self):
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(SimulationError):
            blocks.kickback(time, np.zeros_like(time), np.zeros_like(time), 0.7, 0.0, 1e-9)


if __name__ == "__main__":
    unittest.main()


class GainThroughOffsetDecks(unittest.TestCase):
    """The block gain deck run by the offset bench takes the bench's own quick route."""

    class Runner:
        def __init__(self):
            self.bodies = []

        def run(self, name, body, expect=()):
            self.bodies.append(body)
            return "", {"y_low": -0.01, "y_high": 0.03, "pad_low": 0.48, "pad_high": 0.52}

    def test_known_gain_with_the_quick_operating_point(self):
        runner = self.Runner()
        gain = blocks.dc_gain(offset.Decks(runner), {"odt": 31, "vref_code": 0, "ctle_code": 4}, 0.7, 0.5, 0.02)
        self.assertAlmostEqual(gain, 1.0, places=9)
        self.assertEqual(len(runner.bodies), 1)
        self.assertTrue(runner.bodies[0].startswith(offset.QUICK_OP))

    def test_swapped_levels_give_the_same_sign(self):
        runner = self.Runner()
        runner.run = lambda name, body, expect=(): ("", {"y_low": 0.03, "y_high": -0.01, "pad_low": 0.52, "pad_high": 0.48})
        self.assertAlmostEqual(blocks.dc_gain(offset.Decks(runner), {"odt": 31, "vref_code": 0, "ctle_code": 4},
                                              0.7, 0.5, 0.02), 1.0, places=9)
