# ==============================================================================
# test_offsets.py -- slicer offset and trim step extraction
# ==============================================================================

import unittest

import numpy as np

from benches import blocks, offset
from benches.spice import SimulationError


def searches(step, offsets, gain, level_step, shift=blocks.SHIFT):
    """Codes that ideal slicers of the given offsets (at y) reach at pad shifts 0 and +-shift."""
    def code(offset_y, input_y):
        # highest code whose threshold offset + (code - 64) * step lies below the input
        return int(np.clip(np.floor((input_y - offset_y) / step + 64 - 1e-9), 0, 127))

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
        # with a step of 1 mV, an offset of -50 mV puts the search with the pad above vref at code 127
        offsets = {"even": 0.0, "odd": -0.050, "error": 0.0}
        points, level = searches(1.0e-3, offsets, 0.5, 3.0e-3)
        self.assertEqual(points[blocks.SHIFT]["odd"], 127)
        found = blocks.offsets_from_searches(points, 0.5, level, blocks.SHIFT)
        self.assertAlmostEqual(found["odd"]["trim_step_v"], 1.0e-3, delta=0.05e-3)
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
        railed[0.0]["even"] = 127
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
