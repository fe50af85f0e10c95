# ==============================================================================
# test_eout.py -- error slicer threshold search and the eout check
# ==============================================================================

import re
import tempfile
import unittest

import numpy as np

from benches import eout, lane, spice
from benches.decks import UI
from benches.measure import MeasurementError

VREF = 0.512
VDD = 0.7
GAIN = 0.6


def slicer(threshold, record=None, gain=GAIN):
    """A decide() of an ideal slicer behind a front end of the given gain: y is gain * (pad - vref)."""
    def decide(pad, name):
        if record is not None:
            record.append(name)
        y = gain * (pad - VREF)
        return int(y > threshold), y
    return decide


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Search(unittest.TestCase):

    def test_known_threshold(self):
        found = eout.search(slicer(0.0479), VREF - 0.1, VDD)
        self.assertIsNone(found.bound)
        self.assertAlmostEqual(found.value, 0.0479, delta=0.5e-3)
        self.assertLess(found.spread, 0.5e-3)

    def test_threshold_read_on_y_not_on_the_pad(self):
        # twice the gain halves the pad level of the threshold, but not the threshold on y
        for gain in (0.3, 0.6):
            self.assertAlmostEqual(eout.search(slicer(0.040, gain=gain), VREF - 0.1, VDD).value, 0.040, delta=0.5e-3)

    def test_threshold_near_either_end(self):
        for threshold in (GAIN * -0.099, GAIN * (VDD - VREF) - 1e-4):
            self.assertAlmostEqual(eout.search(slicer(threshold), VREF - 0.1, VDD).value, threshold, delta=0.5e-3)

    def test_ends_decided_before_the_halvings(self):
        names = []
        eout.search(slicer(0.05, names), VREF - 0.1, VDD, 4)
        self.assertEqual(names, ["low", "high", "0", "1", "2", "3"])

    def test_threshold_above_the_range_is_a_bound(self):
        found = eout.search(slicer(0.150), VREF - 0.1, VDD)
        self.assertEqual(found.bound, "above")
        self.assertAlmostEqual(found.value, GAIN * (VDD - VREF))

    def test_threshold_below_the_range_is_a_bound(self):
        found = eout.search(slicer(-0.080), VREF - 0.1, VDD)
        self.assertEqual(found.bound, "below")
        self.assertAlmostEqual(found.value, GAIN * -0.1)

    def test_inverted_slicer_fails(self):
        with self.assertRaises(MeasurementError):
            eout.search(lambda pad, name: (int(pad < 0.6), GAIN * (pad - VREF)), VREF - 0.1, VDD)

    def test_y_that_does_not_rise_fails(self):
        with self.assertRaises(MeasurementError):
            eout.search(lambda pad, name: (int(pad > 0.6), -GAIN * (pad - VREF)), VREF - 0.1, VDD)

    def test_garbled_answer_fails(self):
        for answer in (None, (None, 0.01), (2, 0.01), (True, 0.01), (0.5, 0.01), (1, float("nan")), (1, None),
                       (1, "0.01"), (1,), (1, 0.01, 0)):
            with self.subTest(answer=answer), self.assertRaises(MeasurementError):
                eout.search(lambda pad, name, answer=answer: answer if pad > 0.6 else (0, GAIN * (pad - VREF)),
                            VREF - 0.1, VDD)

    def test_empty_range_fails(self):
        with self.assertRaises(MeasurementError):
            eout.search(slicer(0.05), 0.6, 0.6)
        with self.assertRaises(MeasurementError):
            eout.search(slicer(0.05), VREF, VDD, 0)


class Decks(unittest.TestCase):
    """threshold() through its decks, on a runner whose ngspice is an ideal slicer behind a gain."""

    def runner(self, threshold, q_high=VDD):
        runner = spice.Runner(tempfile.mkdtemp(prefix="havrix-test-"), "")
        runner.bodies = []

        def run_quick(name, body, expect=()):
            runner.bodies.append(body)
            pad = float(re.search(r"^Vsrc src 0 (\S+)$", body, re.M)[1])
            y = GAIN * (pad - VREF)
            text = f"y_edge = {y:.9e}\nq_error = {q_high if y > threshold else 0.0:.6e}\n"
            return text, spice.values(text)
        runner.run_quick = run_quick
        return runner

    def test_known_threshold_through_the_decks(self):
        runner = self.runner(0.0612)
        codes = {"odt": 11, "vref_code": 39, "ctle_code": 7, "trim_err": 103, "level": 17, "h1": 6, "tap_en": 1}
        found = eout.threshold(runner, codes, VDD, VREF)
        self.assertAlmostEqual(found.value, 0.0612, delta=0.5e-3)
        self.assertEqual(len(runner.bodies), 2 + eout.HALVINGS)

    def test_decks_hold_the_lane_codes_with_termination_and_taps_off(self):
        runner = self.runner(0.05)
        eout.threshold(runner, {"odt": 11, "vref_code": 39, "ctle_code": 7, "trim_err": 103, "level": 17, "h1": 6,
                                "tap_en": 1}, VDD, VREF)
        body = runner.bodies[0]
        self.assertRegex(body, r"(?m)^Vodt0 odt0 0 0\.7$")
        self.assertRegex(body, r"(?m)^Vtap_en tap_en 0 0$")
        # level 17 is 010001 and trim 103 is 01100111
        self.assertEqual(re.findall(r"(?m)^Vlevel(\d) level\d 0 (\S+)$", body)[-1], ("0", "0.7"))
        self.assertRegex(body, r"(?m)^Vlevel4 level4 0 0\.7$")
        self.assertRegex(body, r"(?m)^Vtrim_error7 trim_error7 0 0$")
        self.assertRegex(body, r"(?m)^Vtrim_error6 trim_error6 0 0\.7$")
        self.assertIn("when v(clk0)=0.35 rise=2", body)

    def test_undecided_latch_fails(self):
        with self.assertRaises(MeasurementError):
            eout.threshold(self.runner(0.05, q_high=0.35), {"odt": 11, "vref_code": 39, "ctle_code": 7}, VDD, VREF)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

class Check(unittest.TestCase):

    def test_known_answer(self):
        level = eout.Threshold(0.050)
        pairs = [(1, 0.080), (0, 0.030), (0, -0.050), (1, 0.055), (1, 0.070)]
        # 0.055 lies inside the dead band and is left out
        self.assertEqual(eout.check(pairs, level), (4, 0))
        self.assertEqual(eout.check([(0, 0.080), *pairs[1:]], level), (4, 1))
        self.assertEqual(eout.check([(0, 0.080), (1, 0.030), *pairs[2:]], level), (4, 2))

    def test_level_twice_as_high_is_caught(self):
        pairs = [(1, 0.080), (0, 0.030), (1, 0.070), (0, -0.050)]
        self.assertEqual(eout.check(pairs, eout.Threshold(0.050)), (4, 0))
        self.assertEqual(eout.check(pairs, eout.Threshold(0.100)), (4, 2))

    def test_both_sides_of_the_level(self):
        self.assertEqual(eout.check([(0, 0.080), (1, 0.020)], eout.Threshold(0.050)), (2, 2))
        self.assertEqual(eout.check([(1, 0.080), (1, 0.020)], eout.Threshold(-0.070)), (2, 0))
        self.assertEqual(eout.check([(0, 0.080), (0, 0.020)], eout.Threshold(0.150)), (2, 0))

    def test_bounds_check_one_side_only(self):
        above = eout.Threshold(0.120, "above")
        self.assertEqual(eout.check([(0, 0.100), (0, 0.050), (1, 0.115), (1, 0.200)], above), (2, 0))
        self.assertEqual(eout.check([(1, 0.100), (0, 0.050)], above), (2, 1))
        below = eout.Threshold(-0.060, "below")
        self.assertEqual(eout.check([(1, 0.010), (0, -0.065), (0, -0.100)], below), (1, 0))
        self.assertEqual(eout.check([(0, 0.010), (1, -0.045)], below), (2, 1))

    def test_nothing_to_check_fails(self):
        with self.assertRaises(MeasurementError):
            eout.check([(1, 0.055), (0, 0.045)], eout.Threshold(0.050))
        with self.assertRaises(MeasurementError):
            eout.check([], eout.Threshold(0.050))
        with self.assertRaises(MeasurementError):
            eout.check([(0, 0.200)], eout.Threshold(0.120, "above"))

    def test_garbled_input_fails(self):
        for pair in ((2, 0.08), (None, 0.08), (True, 0.08), (1, float("nan"))):
            with self.subTest(pair=pair), self.assertRaises(MeasurementError):
                eout.check([(1, 0.080), pair], eout.Threshold(0.050))
        with self.assertRaises(MeasurementError):
            eout.Threshold(float("inf"))
        with self.assertRaises(MeasurementError):
            eout.Threshold(0.05, "beside")
        with self.assertRaises(MeasurementError):
            eout.Threshold(0.05, spread=-1e-3)
        with self.assertRaises(MeasurementError):
            eout.Threshold(0.05).expected(float("nan"))


# ------------------------------------------------------------------------------
# Error bits of the lane's words
# ------------------------------------------------------------------------------

def words(eouts):
    """Deserialiser samples of len(eouts) words: data columns zero, eout in the last row."""
    sampled = np.zeros((9, len(eouts)), dtype=int)
    sampled[8] = eouts
    return sampled


def lane_check(eouts, values, level, latency=0):
    """The lane's check on even bits 0, 2, 4 and so on, whose y are values, sampled mid-bit."""
    bits = 2 * np.arange(len(values))
    return lane._check_eout(words(eouts), latency, lane.START + (bits + 0.5) * UI, np.asarray(values, float), 0,
                            eout.Threshold(level))


# eout of word w belongs to bit 8w + 6, which is even bit 4w + 3 of the list
VALUES = [0.0] * 3 + [0.080] + [0.0] * 3 + [0.030] + [0.0] * 3 + [-0.050] + [0.0] * 3 + [0.055]


class LaneWords(unittest.TestCase):

    def test_each_eout_meets_the_even_bit_in_dout6(self):
        self.assertEqual(lane_check([1, 0, 0, 1], VALUES, 0.050), (3, 0))
        self.assertEqual(lane_check([1, 1, 0, 1], VALUES, 0.050), (3, 1))

    def test_word_shifted_by_one_bit_is_caught(self):
        # two bits on, each eout meets the even bit after its own, at 0 V, and the last word none
        self.assertEqual(lane_check([1, 0, 0, 1], VALUES, 0.050, latency=2), (3, 1))
        self.assertEqual(lane_check([1, 0, 0, 1], VALUES, -0.050, latency=2), (3, 2))

    def test_nothing_to_check_fails(self):
        with self.assertRaises(MeasurementError):
            lane_check([1, 0, 0, 1], [0.050] * 16, 0.050)


if __name__ == "__main__":
    unittest.main()
