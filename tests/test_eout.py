# ==============================================================================
# test_eout.py -- eout check and the error slicer's pad search
# ==============================================================================

import unittest

import numpy as np

from benches import lane
from benches.decks import UI
from benches.measure import MeasurementError


def words(eouts):
    """Deserialiser samples of len(eouts) words: data columns zero, eout in the last row."""
    sampled = np.zeros((9, len(eouts)), dtype=int)
    sampled[8] = eouts
    return sampled


def even_bits(values):
    """Even-bit sampling instants and y for bits 0, 2, 4 and so on, mid-bit."""
    bits = 2 * np.arange(len(values))
    return lane.START + (bits + 0.5) * UI, np.asarray(values, dtype=float)


def check(eouts, values, level):
    instants, ys = even_bits(values)
    return lane._check_eout(words(eouts), None, 0, instants, ys, [0] * 64, 0, level)


# eout of word w belongs to bit 8w + 6, which is even bit 4w + 3 of the list
VALUES = [0.0] * 3 + [0.080] + [0.0] * 3 + [0.030] + [0.0] * 3 + [-0.050] + [0.0] * 3 + [0.055]


class EoutCheck(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(check([1, 0, 0, 1], VALUES, 0.050), (3, 0))
        self.assertEqual(check([1, 1, 0, 1], VALUES, 0.050), (3, 1))

    def test_level_twice_as_high_is_caught(self):
        # at 100 mV the 80 mV bit lies below the level, so its eout of one is a mismatch
        self.assertEqual(check([1, 0, 0, 1], VALUES, 0.100), (4, 2))

    def test_both_sides_of_the_level(self):
        self.assertEqual(check([0, 1, 1, 0], VALUES, 0.050), (3, 3))
        self.assertEqual(check([1, 1, 1, 1], VALUES, -0.070), (4, 0))
        self.assertEqual(check([0, 0, 0, 0], VALUES, 0.150), (4, 0))

    def test_nothing_to_check_fails(self):
        with self.assertRaises(MeasurementError):
            check([1, 0, 0, 1], [0.0] * 16, 0.0)
        with self.assertRaises(MeasurementError):
            check([], [], 0.05)


def slicer(threshold, record=None):
    def decide(pad, name):
        if record is not None:
            record.append(name)
        return int(pad > threshold)
    return decide


class PadSearch(unittest.TestCase):

    def test_known_threshold(self):
        found = lane.pad_threshold(slicer(0.5123), 0.38, 0.665, 9)
        self.assertAlmostEqual(found, 0.5123, delta=(0.665 - 0.38) / 2 ** 9)

    def test_threshold_near_either_end(self):
        for threshold in (0.381, 0.664):
            self.assertAlmostEqual(lane.pad_threshold(slicer(threshold), 0.38, 0.665, 9), threshold,
                                   delta=(0.665 - 0.38) / 2 ** 9)

    def test_ends_decided_before_the_halvings(self):
        names = []
        lane.pad_threshold(slicer(0.5, names), 0.38, 0.665, 4)
        self.assertEqual(names, ["error_level_low", "error_level_high", *(f"error_level_{step}" for step in range(4))])

    def test_inverted_slicer_fails(self):
        with self.assertRaises(MeasurementError):
            lane.pad_threshold(lambda pad, name: int(pad < 0.5), 0.38, 0.665, 9)

    def test_threshold_beyond_the_range_fails(self):
        for threshold in (0.30, 0.70):
            with self.assertRaises(MeasurementError):
                lane.pad_threshold(slicer(threshold), 0.38, 0.665, 9)

    def test_garbled_decision_fails(self):
        for value in (None, 2, True, 0.5):
            with self.assertRaises(MeasurementError):
                lane.pad_threshold(lambda pad, name, value=value: value if pad > 0.5 else 0, 0.38, 0.665, 9)

    def test_empty_range_fails(self):
        with self.assertRaises(MeasurementError):
            lane.pad_threshold(slicer(0.5), 0.6, 0.6, 9)
        with self.assertRaises(MeasurementError):
            lane.pad_threshold(slicer(0.5), 0.4, 0.6, 0)


if __name__ == "__main__":
    unittest.main()
