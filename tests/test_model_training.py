# ==============================================================================
# test_model_training.py -- offset calibration, LMS adaptation and sequence
# ==============================================================================

import copy
import time
import unittest
from unittest import mock

import numpy as np

import model
from model import receiver, training
from model.inputs import ModelError
from tests.logic.test_trim_sweep import scripted
from tests.test_model import CURSORS, known_measurements, synthetic

SIGMA = 1.64e-3
SAMPLES = 2048


def slicer(offset, step=1.45e-3):
    return {"offset": offset, "trim_step": step}


# ------------------------------------------------------------------------------
# Offset calibration
# ------------------------------------------------------------------------------

class Calibration(unittest.TestCase):

    def test_small_offset_accepted(self):
        for offset in (0.011, -0.006, 0.0, 0.090, -0.090):
            found = training.calibrate(slicer(offset), SIGMA, SAMPLES, np.random.default_rng(1))
            with self.subTest(offset=offset):
                self.assertTrue(found["accepted"])
                self.assertLessEqual(abs(found["residual_v"]), 1.45e-3)
                self.assertEqual(len(found["counts"]), training.CAL_STEPS)

    def test_accepted_without_noise(self):
        found = training.calibrate(slicer(0.0123), 1e-9, SAMPLES, np.random.default_rng(1))
        self.assertTrue(found["accepted"])
        self.assertLessEqual(abs(found["residual_v"]), 1.45e-3)
        self.assertTrue(all(count in (0, SAMPLES) for _, count in found["counts"]))

    def test_accepted_on_every_seed(self):
        # a count that lands on the wrong side of half at the threshold itself must not fail a good slicer
        offsets = np.random.default_rng(7).uniform(-0.09, 0.09, 300)
        for seed, offset in enumerate(offsets):
            found = training.calibrate(slicer(float(offset)), SIGMA, SAMPLES, np.random.default_rng(seed))
            self.assertTrue(found["accepted"], f"offset {offset * 1e3:.2f} mV, seed {seed}: {found['counts']}")
            self.assertLessEqual(abs(found["residual_v"]), 1.45e-3)

    def test_offset_beyond_range_refused(self):
        beyond = (receiver.TRIM_CENTRE + 10) * 1.45e-3
        for offset, end in ((beyond, 0), (-beyond, receiver.TRIM_MAX)):
            found = training.calibrate(slicer(offset), SIGMA, SAMPLES, np.random.default_rng(1))
            with self.subTest(offset=offset):
                self.assertFalse(found["accepted"])
                self.assertEqual(found["trim"], end)

    def test_flipped_trim_polarity_refused(self):
        for offset in (0.011, -0.006, 0.0):
            found = training.calibrate(slicer(offset, -1.45e-3), SIGMA, SAMPLES, np.random.default_rng(1))
            with self.subTest(offset=offset):
                self.assertFalse(found["accepted"])
                self.assertIn(found["trim"], (0, receiver.TRIM_MAX))


def recorded_error_counts(code):
    # 435 at code 43, falling to 150 at 45; code 44 is scripted by visit
    return min(512, 435 + 40 * (43 - code)) if code <= 43 else max(0, 150 - 60 * (code - 45))


class SearchRule(unittest.TestCase):

    def test_recorded_one_sided_pair_walks_up(self):
        # codes 43 and 44 counted 435 and 291 after an earlier 254 at 44 (half 256, band 33)
        found = training.search(scripted(recorded_error_counts, {44: [254, 291]}), 512)
        self.assertTrue(found["accepted"])
        self.assertEqual((found["trim"], found["moves"]), (44, 1))
        self.assertEqual(found["counts"][-3:], [[43, 435], [44, 291], [45, 150]])

    def test_recorded_pair_refused_without_walk(self):
        with mock.patch.object(training, "CAL_WALK_STEPS", 0):
            found = training.search(scripted(recorded_error_counts, {44: [254, 291]}), 512)
        self.assertFalse(found["accepted"])
        self.assertEqual((found["trim"], found["moves"]), (44, 0))

    def test_pair_below_half_walks_down(self):
        counts = {59: 950}
        found = training.search(scripted(lambda code: 1300 if code <= 57 else 900 if code >= 60 else counts[code],
                                         {58: [1200, 950]}), 2048)
        self.assertTrue(found["accepted"])
        self.assertEqual((found["trim"], found["moves"]), (58, 1))
        self.assertEqual(found["counts"][-1], [57, 1300])

    def test_two_codes_up(self):
        counts = {99: 1400, 101: 1200}
        found = training.search(scripted(lambda code: 1500 if code <= 98 else 600 if code >= 102 else counts[code],
                                         {100: [900, 1300]}), 2048)
        self.assertTrue(found["accepted"])
        self.assertEqual((found["trim"], found["moves"]), (101, 2))

    def test_walk_bound_refuses_mid_range(self):
        # a trim of the wrong polarity misled at 192 walks away from half and stops after three codes
        found = training.search(scripted(lambda code: min(2048, max(0, round(1024 + 300 * (code - 100.5)))),
                                         {192: [0, 2048]}), 2048)
        self.assertFalse(found["accepted"])
        self.assertEqual(found["moves"], training.CAL_WALK_STEPS)
        self.assertEqual([code for code, _ in found["counts"][-4:]], [192, 193, 194, 195])
        self.assertEqual(len(found["counts"]), training.CAL_STEPS + training.CAL_WALK_STEPS)

    def test_no_walk_past_a_range_end(self):
        for count, end in ((2048, receiver.TRIM_MAX), (0, 0)):
            found = training.search(lambda code: count, 2048)
            with self.subTest(end=end):
                self.assertFalse(found["accepted"])
                self.assertEqual((found["trim"], found["moves"]), (end, 0))

    def test_top_code_below_half_walks_down(self):
        # the top code counted above half by the search and far below it by the ninth step
        found = training.search(scripted(lambda code: 2048, {254: [1500, 1100], 255: [1100, 900]}), 2048)
        self.assertTrue(found["accepted"])
        self.assertEqual(found["counts"][-3:], [[255, 1100], [255, 900], [254, 1100]])
        self.assertEqual((found["trim"], found["moves"]), (254, 1))

    def test_cycles_count_the_walk(self):
        halves = {name: mock.Mock(slicer={}) for name in model.inputs.HALVES}
        fake = mock.Mock(error={}, halves=halves)
        moves = iter([0, 2, 1])
        with mock.patch.object(training, "calibrate", side_effect=lambda *args: {"moves": next(moves)}):
            _, cycles = training.calibrate_all(fake, SIGMA, np.random.default_rng(1))
        self.assertEqual(cycles, 750 + (3 * 9 + 3) * 320)


# ------------------------------------------------------------------------------
# Word format and votes
# ------------------------------------------------------------------------------

class Votes(unittest.TestCase):

    def test_word_columns(self):
        # dout0 oldest; dout6 = d[n], dout5 = d[n-1], dout4 = d[n-2]
        words = np.array([[0, 0, 0, 0, 0, 1, 1, 0],
                          [0, 0, 0, 0, 1, 0, 1, 0],
                          [1, 1, 1, 1, 1, 1, 0, 1]])
        self.assertEqual(training.votes(words, np.array([1, 1, 1])), {"level": 2, "h1": 0, "h2": 0})
        self.assertEqual(training.votes(words[:1], np.array([1])), {"level": 1, "h1": 1, "h2": -1})
        self.assertEqual(training.votes(words[:1], np.array([0])), {"level": -1, "h1": -1, "h2": 1})
        self.assertEqual(training.votes(words[1:2], np.array([1])), {"level": 1, "h1": -1, "h2": 1})

    def test_idle_line_would_push_every_code_up(self):
        words = np.ones((64, 8), dtype=int)
        self.assertEqual(training.votes(words, np.ones(64, dtype=int)), {"level": 64, "h1": 64, "h2": 64})
        self.assertFalse(training.active(words.reshape(-1)))

    def test_activity(self):
        self.assertTrue(training.active(np.array(model.prbs7(0x11, 512))))
        self.assertFalse(training.active(np.zeros(512, dtype=int)))
        self.assertFalse(training.active(np.tile([0, 1], 256)))
        self.assertFalse(training.active(np.tile([0, 0, 1, 1, 1, 1], 86)[:512]))


# ------------------------------------------------------------------------------
# Adaptation on a known pulse
# ------------------------------------------------------------------------------

class KnownTaps(unittest.TestCase):

    def test_taps_and_level(self):
        # taps cancel 40 and 16 mV of rise (20 and 8 mV of the +-1 form): h1 = 20, h2 = 16; ones at 50 mV
        meas = known_measurements(CURSORS)
        for seed in (1, 2):
            found = model.train(meas, "long", seed)
            with self.subTest(seed=seed):
                self.assertEqual([name for name, value in found["flags"].items() if value], [])
                self.assertAlmostEqual(found["codes"]["h1"], 20, delta=2)
                self.assertAlmostEqual(found["codes"]["h2"], 16, delta=2)
                self.assertAlmostEqual(found["codes"]["level"], 50 / 3, delta=2)

    def test_adapted_on_the_even_half(self):
        # with f1 = 0.5 on the odd half, adapting on the wrong half would double h1
        for shift in (0.0, 1 / 12e9):
            meas = known_measurements(CURSORS, f1=(1.0, 0.5))
            for half in ("even", "odd"):
                meas["clock"][f"sample_{half}_s"] = [(value + shift) % (2 / 12e9)
                                                     for value in meas["clock"][f"sample_{half}_s"]]
            found = model.train(meas, "long", 2)
            with self.subTest(shift=shift):
                self.assertAlmostEqual(found["codes"]["h1"], 20, delta=2)

    def test_level_absorbs_an_untrimmed_offset(self):
        meas = known_measurements(CURSORS, offsets=(2e-3, -3e-3, 30e-3))
        trimmed = model.train(meas, "long", 1, trim=True)
        untrimmed = model.train(meas, "long", 1, trim=False)
        self.assertAlmostEqual(trimmed["codes"]["level"], 50 / 3, delta=2)
        self.assertAlmostEqual(untrimmed["codes"]["level"], 20 / 3, delta=2)
        self.assertIsNone(untrimmed["calibration"])
        self.assertEqual(untrimmed["cycles"]["calibration"], 0)
        self.assertEqual([untrimmed["codes"][name] for name in ("trim_even", "trim_odd", "trim_err")],
                         [receiver.TRIM_CENTRE] * 3)


# ------------------------------------------------------------------------------
# Whole sequence
# ------------------------------------------------------------------------------

class Sequence(unittest.TestCase):

    def setUp(self):
        self.meas = synthetic()

    def assert_failed(self, found, flag):
        self.assertTrue(found["flags"][flag])
        self.assertIsNone(found["time_us"])
        self.assertIn(flag, found["reason"])

    def test_good_training(self):
        for channel in ("long", "short"):
            started = time.process_time()
            found = model.train(self.meas, channel, 3)
            spent = time.process_time() - started
            with self.subTest(channel=channel):
                self.assertFalse(any(found["flags"].values()))
                cycles = found["cycles"]
                self.assertEqual(cycles["calibration"], 750 + 3 * 9 * 320)
                self.assertEqual(cycles["total"], cycles["calibration"] + cycles["wait"] + cycles["adaptation"])
                self.assertAlmostEqual(found["time_us"], cycles["total"] / 750.0, places=9)
                self.assertLess(found["time_us"], 40)
                self.assertLess(spent, 10)
                for name, found_calibration in found["calibration"].items():
                    self.assertLessEqual(abs(found_calibration["residual_v"]), 1.6e-3, name)

    def test_same_seed_same_result(self):
        first, second = model.train(self.meas, "short", 5), model.train(self.meas, "short", 5)
        self.assertEqual(first["codes"], second["codes"])
        self.assertEqual(first["trace"], second["trace"])

    def test_cannot_succeed_calibration(self):
        meas = copy.deepcopy(self.meas)
        meas["slicers"]["odd"]["offset_v"] = 0.250
        found = model.train(meas, "long", 3)
        self.assert_failed(found, "cal_timeout")
        self.assertFalse(found["calibration"]["odd"]["accepted"])
        self.assertTrue(found["calibration"]["even"]["accepted"])
        self.assertEqual(found["trace"], [])

    def test_trim_polarity_fault(self):
        meas = copy.deepcopy(self.meas)
        meas["slicers"]["error"]["trim_step_v"] *= -1
        self.assert_failed(model.train(meas, "long", 3), "cal_timeout")

    def test_idle_line(self):
        # adaptation never starts on an idle line, whose votes would push every code up
        found = model.train(self.meas, "long", 3, prbs_after=None)
        self.assert_failed(found, "pattern_timeout")
        self.assertFalse(found["flags"]["adapt_timeout"])
        self.assertEqual(found["trace"], [])
        self.assertEqual({name: found["codes"][name] for name in ("level", "h1", "h2")}, training.START_CODES)

    def test_pattern_ready_late_within_the_limit(self):
        found = model.train(self.meas, "long", 3, ready_after=1500)
        self.assertFalse(any(found["flags"].values()))
        # the first window end at or after 1,500 cycles: 750 + 24 x 32
        self.assertEqual(found["cycles"]["wait"], 1518)
        self.assertAlmostEqual(found["time_us"], found["cycles"]["total"] / 750.0, places=9)

    def test_pattern_ready_too_late(self):
        for ready in (training.SETTLE_WAIT_CYCLES + training.WAIT_LIMIT_CYCLES + 1, None):
            found = model.train(self.meas, "long", 3, ready_after=ready)
            with self.subTest(ready=ready):
                self.assert_failed(found, "pattern_timeout")
                self.assertEqual(found["trace"], [])

    def test_prbs_a_few_steps_after_ready(self):
        # the wait ends with the first window wholly on PRBS7: 750 + 9 x 32 - 32 >= 1,000
        found = model.train(self.meas, "long", 3, ready_after=0, prbs_after=1000)
        self.assertFalse(any(found["flags"].values()))
        self.assertEqual(found["cycles"]["wait"], 1038)
        self.assertTrue(all(step["active"] for step in found["trace"]))

    def test_adaptation_time_out(self):
        with mock.patch.object(training, "STEP_LIMIT", 20):
            found = model.train(self.meas, "long", 3)
        self.assert_failed(found, "adapt_timeout")
        self.assertEqual(len(found["trace"]), 20)

    def test_bad_arguments(self):
        for arguments in ({"seed": -1}, {"seed": 1.5}, {"ready_after": -3}, {"prbs_after": "soon"}):
            settings = {"seed": 3} | arguments
            seed = settings.pop("seed")
            with self.subTest(arguments=arguments), self.assertRaises(ModelError):
                model.train(self.meas, "long", seed, **settings)


if __name__ == "__main__":
    unittest.main()
