# ==============================================================================
# test_measure.py -- eye, bit and energy measurements
# ==============================================================================

import unittest

import numpy as np

from benches import measure
from benches.measure import MeasurementError

UI = 1 / 12e9


class Crossings(unittest.TestCase):

    def test_ramp_crosses_once_each_way(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, 1.0, 0.0])
        self.assertAlmostEqual(measure.crossings(time, value, 0.25)[0], 0.25)
        self.assertAlmostEqual(measure.crossings(time, value, 0.25, rising=False)[0], 2.75)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(MeasurementError):
            measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
        with self.assertRaises(MeasurementError):
            measure.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
        with self.assertRaises(MeasurementError):
            measure.sample([0.0, 1.0], [0.0, 1.0], [2.0])


class EyeHeight(unittest.TestCase):

    def test_known_opening(self):
        halves = {"even": ([0.05, 0.08, -0.06, -0.04], [1, 1, 0, 0])}
        height, worst = measure.eye_height(halves)
        self.assertAlmostEqual(height, 0.05 - (-0.04))
        self.assertEqual(worst, "even")

    def test_worse_half_in_both_orders(self):
        wide = ([0.10, -0.10], [1, 0])
        narrow = ([0.03, -0.02], [1, 0])
        for order in (("even", "odd"), ("odd", "even")):
            halves = {order[0]: wide, order[1]: narrow}
            height, worst = measure.eye_height(halves)
            self.assertAlmostEqual(height, 0.05)
            self.assertEqual(worst, order[1])

    def test_swapped_bits_close_the_eye(self):
        height, _ = measure.eye_height({"even": ([0.05, -0.05], [0, 1])})
        self.assertLess(height, 0)

    def test_missing_or_garbled_input_fails(self):
        for halves in ({}, {"even": ([0.1], [1])}, {"even": ([0.1, 0.2], [1])},
                       {"even": ([0.1, float("nan")], [1, 0])}, {"even": ([0.1, -0.1], [1, 2])}):
            with self.assertRaises(MeasurementError):
                measure.eye_height(halves)


class EyeWidth(unittest.TestCase):

    def setUp(self):
        # a triangle wave of period 2 UI crossing zero at every bit boundary: open for the middle
        # half of each UI at a threshold of half the peak
        self.time = np.linspace(0, 20 * UI, 20001)
        phase = np.mod(self.time / UI, 2.0)
        self.value = np.where(phase < 1, 1 - np.abs(2 * phase - 1), -(1 - np.abs(2 * phase - 3)))
        self.instants = (np.arange(4, 16) + 0.5) * UI
        self.bits = np.array([1, 0] * 6)

    def test_known_width(self):
        width = measure.eye_width(self.time, self.value, self.instants, self.bits, 0.5, UI, UI / 100)
        self.assertAlmostEqual(width, 0.5, delta=0.02)

    def test_threshold_at_zero_opens_fully(self):
        width = measure.eye_width(self.time, self.value, self.instants, self.bits, 0.0, UI, UI / 100)
        self.assertGreater(width, 0.95)

    def test_swapped_bits_give_no_opening(self):
        width = measure.eye_width(self.time, self.value, self.instants, 1 - self.bits, 0.5, UI, UI / 100)
        self.assertEqual(width, 0.0)

    def test_bad_step_fails(self):
        with self.assertRaises(MeasurementError):
            measure.eye_width(self.time, self.value, self.instants, self.bits, 0.0, UI, 0.0)
        with self.assertRaises(MeasurementError):
            measure.eye_width(self.time, self.value, self.instants, self.bits[:-1], 0.0, UI, UI / 100)


class Bits(unittest.TestCase):

    def test_logic_levels(self):
        self.assertEqual(list(measure.logic_levels([0.01, 0.69], 0.7)), [0, 1])
        with self.assertRaises(MeasurementError):
            measure.logic_levels([0.35], 0.7)

    def test_compare_finds_latency_and_errors(self):
        rng = np.random.default_rng(5)
        sent = rng.integers(0, 2, 400)
        received = sent[7:].copy()
        received[50] ^= 1
        received[60] ^= 1
        errors, bits, latency = measure.compare(received, sent, 40, 256, range(0, 20))
        self.assertEqual((errors, bits, latency), (2, 256, 7))

    def test_error_in_preamble_is_not_counted(self):
        sent = np.random.default_rng(6).integers(0, 2, 400)
        received = sent[3:].copy()
        received[10] ^= 1
        errors, _, latency = measure.compare(received, sent, 40, 256, range(0, 10))
        self.assertEqual((errors, latency), (0, 3))

    def test_inverted_stream_counts_every_bit(self):
        sent = np.array([0, 1] * 200)
        received = 1 - sent
        errors, _, _ = measure.compare(received, sent, 40, 256, [0])
        self.assertEqual(errors, 256)

    def test_short_or_garbled_input_fails(self):
        sent = np.zeros(400, int)
        with self.assertRaises(MeasurementError):
            measure.compare(np.zeros(100, int), sent, 40, 256, range(0, 5))
        with self.assertRaises(MeasurementError):
            measure.compare(np.full(400, 2), sent, 40, 256, [0])
        with self.assertRaises(MeasurementError):
            measure.compare(np.zeros(400, int), sent, 40, 256, [])

    def test_serialise_order(self):
        words = np.array([[7, 6, 5, 4, 3, 2, 1, 0], [17, 16, 15, 14, 13, 12, 11, 10]])
        stream = measure.serialise(words, [7 - column for column in range(8)])
        self.assertEqual(list(stream), [0, 1, 2, 3, 4, 5, 6, 7, 10, 11, 12, 13, 14, 15, 16, 17])
        with self.assertRaises(MeasurementError):
            measure.serialise(words, [0] * 8)


class Energy(unittest.TestCase):

    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.full_like(time, 10e-3)
        energy = measure.energy_per_bit(time, current, 0.7, 2e-9, 8e-9, 12e9)
        self.assertAlmostEqual(energy * 1e12, 10e-3 * 0.7 / 12e9 * 1e12, places=6)

    def test_window_picks_the_right_part(self):
        time = np.array([0.0, 5e-9, 5e-9 + 1e-15, 10e-9])
        current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
        early = measure.energy_per_bit(time, current, 1.0, 1e-9, 4e-9, 1e9)
        late = measure.energy_per_bit(time, current, 1.0, 6e-9, 9e-9, 1e9)
        self.assertAlmostEqual(late / early, 3.0, places=3)

    def test_bad_window_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(MeasurementError):
            measure.energy_per_bit(time, np.ones(11), 0.7, 0.5e-9, 2e-9, 12e9)
        with self.assertRaises(MeasurementError):
            measure.energy_per_bit(time, np.ones(11), 0.7, 0.6e-9, 0.5e-9, 12e9)


if __name__ == "__main__":
    unittest.main()
