# ==============================================================================
# test_sizing.py -- bench step sizing, pattern and lane threshold
# ==============================================================================

import unittest

from benches import sizing
from model.receiver import TRIM_CENTRE

TOP = 127


def slicer(step):
    return {"offset_v": 0.0, "trim_step_v": step}


class Room(unittest.TestCase):

    def test_known_room(self):
        # levels 0.308 and 0.665 V around 0.487 V, the upper side nearer
        self.assertAlmostEqual(sizing.pad_room(0.487, 0.308, 0.665, share=1.0), 0.178, places=9)
        self.assertAlmostEqual(sizing.pad_room(0.487, 0.308, 0.665), 0.9 * 0.178, places=9)

    def test_nearer_side_in_both_orders(self):
        self.assertAlmostEqual(sizing.pad_room(0.5, 0.3, 0.6, share=1.0), 0.1)
        self.assertAlmostEqual(sizing.pad_room(0.5, 0.4, 0.7, share=1.0), 0.1)

    def test_reference_outside_the_swing_or_garbled_fails(self):
        with self.assertRaises(sizing.SizingError):
            sizing.pad_room(0.7, 0.3, 0.665)
        with self.assertRaises(sizing.SizingError):
            sizing.pad_room(0.487, 0.665, 0.308)
        with self.assertRaises(sizing.SizingError):
            sizing.pad_room(float("nan"), 0.308, 0.665)
        with self.assertRaises(sizing.SizingError):
            sizing.pad_room("0.487", 0.308, 0.665)


class Railed(unittest.TestCase):

    def test_both_sides_at_an_end(self):
        points = {0.0: {"even": 64, "odd": 10}, 0.1: {"even": 80, "odd": 127}, -0.1: {"even": 48, "odd": 0}}
        self.assertEqual(sizing.railed(points, TOP), ["odd"])

    def test_one_side_inside_is_enough(self):
        points = {0.0: {"even": 5}, 0.1: {"even": 30}, -0.1: {"even": 0}}
        self.assertEqual(sizing.railed(points, TOP), [])

    def test_missing_point_or_bad_code_fails(self):
        with self.assertRaises(sizing.SizingError):
            sizing.railed({0.1: {"even": 30}}, TOP)
        with self.assertRaises(sizing.SizingError):
            sizing.railed({0.0: {"even": 64}}, TOP)
        with self.assertRaises(sizing.SizingError):
            sizing.railed({0.0: {"even": 64}, 0.1: {"even": 300}}, TOP)


class KickShift(unittest.TestCase):

    def test_known_answer_from_both_sides(self):
        # driven code at vref is 66 against 64 under calibration: error 2 + 1 codes
        points = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 78, "odd": 76}, -0.15: {"even": 54, "odd": 52}}
        shift, cut = sizing.kick_shift(0.2, 0.5, {"even": slicer(2e-3), "odd": slicer(2e-3)}, points, TOP)
        wanted = (2 * 3.0 + sizing.KICK_STEPS) * 2e-3 / 0.2
        self.assertAlmostEqual(shift, wanted, places=12)
        self.assertFalse(cut)

    def test_larger_gain_asks_less(self):
        points = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 76, "odd": 76}, -0.15: {"even": 52, "odd": 52}}
        low, _ = sizing.kick_shift(0.1, 0.5, {"even": slicer(2e-3), "odd": slicer(2e-3)}, points, TOP)
        high, _ = sizing.kick_shift(0.2, 0.5, {"even": slicer(2e-3), "odd": slicer(2e-3)}, points, TOP)
        self.assertAlmostEqual(low, 2 * high, places=12)

    def test_worse_half_wins_in_both_orders(self):
        points = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 76, "odd": 76}, -0.15: {"even": 52, "odd": 52}}
        first, _ = sizing.kick_shift(0.2, 0.5, {"even": slicer(2e-3), "odd": slicer(4e-3)}, points, TOP)
        second, _ = sizing.kick_shift(0.2, 0.5, {"even": slicer(4e-3), "odd": slicer(2e-3)}, points, TOP)
        self.assertAlmostEqual(first, second, places=12)
        self.assertAlmostEqual(first, (2 * 1.0 + sizing.KICK_STEPS) * 4e-3 / 0.2, places=12)

    def test_one_sided_search_counts_the_step_error(self):
        # the search below vref railed; 20 codes of offset over a span of 10 codes
        points = {0.0: {"even": 43, "odd": 64}, 0.15: {"even": 53, "odd": 76}, -0.15: {"even": 0, "odd": 52}}
        self.assertAlmostEqual(sizing.threshold_error_codes(points, "even", TOP), 20.5 / 10 + 3.0)

    def test_room_caps_the_shift(self):
        points = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 76, "odd": 76}, -0.15: {"even": 52, "odd": 52}}
        shift, cut = sizing.kick_shift(0.05, 0.12, {"even": slicer(2e-3), "odd": slicer(2e-3)}, points, TOP)
        self.assertEqual(shift, 0.12)
        self.assertTrue(cut)

    def test_wrong_sign_or_garbled_input_fails(self):
        points = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 76, "odd": 76}, -0.15: {"even": 52, "odd": 52}}
        good = {"even": slicer(2e-3), "odd": slicer(2e-3)}
        with self.assertRaises(sizing.SizingError):
            sizing.kick_shift(-0.2, 0.5, good, points, TOP)
        with self.assertRaises(sizing.SizingError):
            sizing.kick_shift(0.2, 0.5, {"even": slicer(-2e-3), "odd": slicer(2e-3)}, points, TOP)
        with self.assertRaises(sizing.SizingError):
            sizing.kick_shift(0.2, 0.5, {"even": slicer(float("nan")), "odd": slicer(2e-3)}, points, TOP)
        with self.assertRaises(KeyError):
            sizing.kick_shift(0.2, 0.5, {"even": slicer(2e-3)}, points, TOP)
        stuck = {0.0: {"even": 64, "odd": 64}, 0.15: {"even": 64, "odd": 76}}
        with self.assertRaises(sizing.SizingError):
            sizing.kick_shift(0.2, 0.5, good, stuck, TOP)



class SecondPattern(unittest.TestCase):

    def test_known_start_and_period(self):
        from benches import lane
        bits = lane.prbs15(0x7FFF, 2 * 32767)
        self.assertEqual(bits[:16], [0] * 14 + [1, 0])
        self.assertEqual(bits[:32767], bits[32767:])
        self.assertEqual(sum(bits[:32767]), 16384)
        self.assertNotEqual(bits[:127], bits[127:254])

    def test_zero_or_garbled_seed_fails(self):
        from benches import lane
        for seed in (0, 1 << 15, "7", 1.0, True):
            with self.assertRaises(lane.measure.MeasurementError):
                lane.prbs15(seed, 10)
        with self.assertRaises(lane.measure.MeasurementError):
            lane.victim_bits("prbs9", 10)



class Threshold(unittest.TestCase):

    def setUp(self):
        from benches import lane
        self.threshold = lane.slicer_threshold

    def test_known_answer_holds_the_summer_level(self):
        slicer = {"y_vref_v": 0.0159, "offset_v": 0.018, "trim_step_v": 0.0021}
        self.assertAlmostEqual(self.threshold(slicer, TRIM_CENTRE - 9), 0.0159 + 0.018 - 9 * 0.0021, places=12)

    def test_higher_code_raises_the_threshold(self):
        slicer = {"y_vref_v": -0.01, "offset_v": 0.0, "trim_step_v": 0.002}
        self.assertAlmostEqual(self.threshold(slicer, TRIM_CENTRE + 2) - self.threshold(slicer, TRIM_CENTRE), 0.004,
                               places=12)

    def test_missing_level_fails(self):
        with self.assertRaises(KeyError):
            self.threshold({"offset_v": 0.0, "trim_step_v": 0.002}, TRIM_CENTRE)


if __name__ == "__main__":
    unittest.main()
