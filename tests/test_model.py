# ==============================================================================
# test_model.py -- model inputs, PRBS7, eye and error-rate estimate
# ==============================================================================

import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

import model
from model import estimate, receiver
from model.inputs import ModelError

CASES = Path(__file__).resolve().parent / "cases"
UI = 1 / 12e9


def synthetic():
    return json.loads((CASES / "model_measurements.json").read_text())


def known_measurements(cursors, pre=(), bend=0.0, f1=(1.0, 1.0), noise=1e-3, jitter=0.5e-12,
                       offsets=(2e-3, -3e-3, 4e-3), trim_step=1.5e-3):
    """A front end whose pulse is piecewise linear through the given cursors (V of the rise pulse).

    The nodes sit one UI apart, and at dly 32 both clocks sample exactly on them. The level map
    bends by the given c, and the samples add up to the DC swing, so there is no tail.
    """
    dt = UI / 40
    start = 200e-12
    node_times = [start + k * UI for k in range(-len(pre) - 1, len(cursors) + 1)]
    swing = sum(pre) + sum(cursors)
    node_values = np.array([0.0, *pre, *cursors, 0.0]) / swing
    times = np.arange(int((node_times[-1] + 2 * UI) / dt) + 1) * dt
    q = np.interp(times, node_times, node_values, left=0.0, right=0.0)
    front_end = {"ctle_code": 3, "dt_s": dt, "zeros_v": -swing / 2, "ones_v": swing / 2,
                 "rise": (swing * (q + bend * q * (1 - q))).tolist(),
                 "fall": (swing * (q - bend * q * (1 - q))).tolist(), "aggressors": []}
    codes = np.arange(64)
    even = (start + (codes - 32) * 1.5e-12) % (2 * UI)
    return {"corner": "tt", "vdd": 0.7, "ui_s": UI, "jitter_s_rms": jitter,
            "frontend": {"long": front_end, "short": copy.deepcopy(front_end)},
            "clock": {"sample_even_s": even.tolist(), "sample_odd_s": ((even + UI) % (2 * UI)).tolist()},
            "taps": {"h1_step_v": {"even": 1e-3, "odd": 1e-3}, "h2_step_v": {"even": 0.5e-3, "odd": 0.5e-3},
                     "f1": {"even": f1[0], "odd": f1[1]}},
            "slicers": {"even": {"offset_v": offsets[0], "trim_step_v": trim_step},
                        "odd": {"offset_v": offsets[1], "trim_step_v": trim_step},
                        "error": {"offset_v": offsets[2], "trim_step_v": trim_step, "level_step_v": 3e-3}},
            "noise": {"frontend_v_rms": noise}}


CENTRED = {"dly": 32, "trim_even": receiver.TRIM_CENTRE, "trim_odd": receiver.TRIM_CENTRE, "h1": 20, "h2": 16}
CURSORS = (0.100, 0.040, 0.016)


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def solve_tail(target):
    """x with Q(x) = target, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if q_function(middle) > target else (low, middle)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

class Prbs7(unittest.TestCase):

    def test_first_bits_from_all_ones(self):
        # b[n] = b[n-6] xor b[n-7] worked by hand from seven ones
        self.assertEqual(model.prbs7(0x7F, 20), [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0])

    def test_period_127_with_64_ones(self):
        bits = model.prbs7(0x35, 127 * 3)
        self.assertEqual(bits[:127], bits[127:254])
        self.assertEqual(sum(bits[:127]), 64)
        states = {tuple(bits[index:index + 7]) for index in range(127)}
        self.assertEqual(len(states), 127)

    def test_seven_bits_seed_the_rest(self):
        bits = model.prbs7(0x5A, 40)
        state = int("".join(map(str, bits[:7])), 2)
        self.assertEqual(model.prbs7(state, 33), bits[7:])

    def test_bad_seed_raises(self):
        for seed in (0, 128, -1, True, 1.0):
            with self.subTest(seed=seed), self.assertRaises(ModelError):
                model.prbs7(seed, 10)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class GarbledInputs(unittest.TestCase):

    def setUp(self):
        self.good = synthetic()
        self.codes = {"dly": 30, "trim_even": receiver.TRIM_CENTRE, "trim_odd": receiver.TRIM_CENTRE, "h1": 10, "h2": 4}
        self.victim = model.prbs7(0x7F, 300)
        self.aggressors = [model.prbs7(0x35, 300), model.prbs7(0x5A, 300)]

    def assert_eye_refuses(self, meas):
        with self.assertRaises(ModelError):
            model.eye(meas, "long", self.codes, self.victim, self.aggressors)

    def test_good_set_passes(self):
        found = model.eye(self.good, "long", self.codes, self.victim, self.aggressors)
        self.assertGreater(found["eye_height_v"], 0)

    def test_missing_key(self):
        for path in (("taps", "f1"), ("frontend", "long", "fall"), ("clock", "sample_odd_s"), ("slicers", "even"),
                     ("vdd",)):
            meas = copy.deepcopy(self.good)
            node = meas
            for key in path[:-1]:
                node = node[key]
            del node[path[-1]]
            with self.subTest(path=path):
                self.assert_eye_refuses(meas)

    def test_not_a_number(self):
        for setter in (lambda m: m["frontend"]["long"]["rise"].__setitem__(100, float("nan")),
                       lambda m: m["clock"]["sample_even_s"].__setitem__(5, float("nan")),
                       lambda m: m["taps"]["f1"].__setitem__("odd", float("nan")),
                       lambda m: m["slicers"]["odd"].__setitem__("offset_v", "0.01"),
                       lambda m: m["frontend"]["long"]["aggressors"][0].__setitem__(3, float("inf"))):
            meas = copy.deepcopy(self.good)
            setter(meas)
            with self.subTest(setter=setter):
                self.assert_eye_refuses(meas)

    def test_wrong_length(self):
        for setter in (lambda m: m["clock"]["sample_even_s"].pop(),
                       lambda m: m["frontend"]["long"]["fall"].pop(),
                       lambda m: m["frontend"]["long"]["aggressors"][1].pop()):
            meas = copy.deepcopy(self.good)
            setter(meas)
            with self.subTest(setter=setter):
                self.assert_eye_refuses(meas)
        short = copy.deepcopy(self.good)
        short["termination"]["ohms"].pop()
        with self.assertRaises(ModelError):
            model.choose_odt(short)
        gains = copy.deepcopy(self.good)
        del gains["ctle"]["gain"]["7"]
        with self.assertRaises(ModelError):
            model.choose_ctle(gains, "long")

    def test_numbers_as_text_refused(self):
        meas = copy.deepcopy(self.good)
        meas["vref"]["volts"][3] = "0.45"
        with self.assertRaises(ModelError):
            model.choose_vref(meas, "long")

    def test_levels_that_do_not_fit_the_pulse(self):
        meas = copy.deepcopy(self.good)
        meas["frontend"]["long"]["ones_v"] *= 2
        self.assert_eye_refuses(meas)

    def test_bad_codes_and_bits(self):
        for codes in ({**self.codes, "h1": 64}, {**self.codes, "trim_odd": True}, {**self.codes, "dly": 64},
                      {key: value for key, value in self.codes.items() if key != "h2"},
                      {**self.codes, "ctle_code": 0}):
            with self.subTest(codes=codes), self.assertRaises(ModelError):
                model.eye(self.good, "long", codes, self.victim, self.aggressors)
        with self.assertRaises(ModelError):
            model.eye(self.good, "long", self.codes, [2] + self.victim[1:], self.aggressors)
        with self.assertRaises(ModelError):
            model.eye(self.good, "long", self.codes, self.victim, self.aggressors[:1])
        with self.assertRaises(ModelError):
            model.eye(self.good, "middle", self.codes, self.victim, self.aggressors)

    def test_load_refuses_nan(self):
        meas = copy.deepcopy(self.good)
        meas["noise"]["frontend_v_rms"] = float("nan")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "meas.json"
            path.write_text(json.dumps(meas))
            with self.assertRaises(ModelError):
                model.load(path)
            path.write_text(json.dumps(self.good))
            self.assertEqual(model.load(path)["corner"], "tt")


class SyntheticCase(unittest.TestCase):

    def test_file_matches_its_generator(self):
        import importlib.util
        spec = importlib.util.spec_from_file_location("model_synthetic", CASES / "model_synthetic.py")
        generator = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(generator)
        self.assertEqual(generator.build(), synthetic())


# ------------------------------------------------------------------------------
# Register choices
# ------------------------------------------------------------------------------

class Choices(unittest.TestCase):

    def test_termination_closest_to_50_ohm(self):
        meas = synthetic()
        meas["termination"]["ohms"] = [float("inf")] + [50 + abs(code - 20) * 3.0 for code in range(1, 32)]
        self.assertEqual(model.choose_odt(meas), 20)
        meas["termination"]["ohms"][20], meas["termination"]["ohms"][7] = 52.5, 49.0
        self.assertEqual(model.choose_odt(meas), 7)

    def test_vref_closest_to_the_middle_of_the_pad(self):
        meas = synthetic()
        meas["pad"]["long"]["zero_v"], meas["pad"]["long"]["one_v"] = 0.31, 0.70
        meas["vref"]["volts"] = [0.40 + 0.004 * code for code in range(64)]
        self.assertEqual(model.choose_vref(meas, "long"), 26)

    def test_ctle_pulse_scales_with_the_gain(self):
        meas = synthetic()
        for index in range(8):
            meas["ctle"]["gain"][str(index)] = [[2.0 if index == 5 else 1.0, 0.0]] * len(meas["ctle"]["freq_hz"])
        low, _ = model.choose.ctle_pulse(meas, "short", 0)
        high, _ = model.choose.ctle_pulse(meas, "short", 5)
        self.assertAlmostEqual(float(high.max() / low.max()), 2.0, places=6)
        self.assertEqual(model.choose_ctle(meas, "short"), 5)

    def test_crosstalk_counts_at_its_peak(self):
        ui = 1 / 12e9
        dt, step = ui / 100, 100
        victim = np.zeros(40 * step)
        victim[10 * step:11 * step] = 0.2
        victim[11 * step:12 * step] = 0.06
        neighbour = np.zeros_like(victim)
        neighbour[12 * step:13 * step] = 0.02
        neighbour[13 * step:14 * step] = -0.01
        alone = model.choose.ctle_eye(victim, dt, ui, 0)
        self.assertAlmostEqual(alone, 0.2 - 0.06, places=9)
        crossed = model.choose.ctle_eye(victim, dt, ui, 0, [neighbour])
        self.assertAlmostEqual(crossed, 0.2 - 0.06 - 0.03, places=9)
        self.assertAlmostEqual(model.choose.ctle_eye(victim, dt, ui, 1, [neighbour, -neighbour]),
                               0.2 - 0.06, places=9)

    def test_crosstalk_moves_the_ctle_choice(self):
        meas = synthetic()
        frequencies = np.array(meas["ctle"]["freq_hz"])
        for index in range(8):
            gain = 1.0 + 0.5 * index * (frequencies > 4e9)
            meas["ctle"]["gain"][str(index)] = np.column_stack([gain, 0 * gain]).tolist()
        rise = np.array(meas["pad"]["long"]["rise"])
        meas["pad"]["long"]["aggressors"] = []
        quiet = model.choose_ctle(meas, "long")
        meas["pad"]["long"]["aggressors"] = [(0.5 * np.gradient(rise) * 83).tolist()] * 2
        self.assertLess(model.choose_ctle(meas, "long"), quiet)

    def test_dly_centres_a_triangle(self):
        meas = known_measurements([0.2])
        self.assertEqual(model.choose_dly(meas, "short"), 32)
        meas["clock"]["sample_even_s"] = list(np.roll(meas["clock"]["sample_even_s"], 5))
        meas["clock"]["sample_odd_s"] = list(np.roll(meas["clock"]["sample_odd_s"], 5))
        self.assertEqual(model.choose_dly(meas, "short"), 37)


# ------------------------------------------------------------------------------
# Summer output and eye
# ------------------------------------------------------------------------------

class KnownPulse(unittest.TestCase):

    def setUp(self):
        self.meas = known_measurements(CURSORS)
        self.bits = model.prbs7(0x7F, 400)

    def test_height_without_dfe(self):
        found = model.eye(self.meas, "long", CENTRED, self.bits, [], dfe=False)
        self.assertAlmostEqual(found["eye_height_v"], 0.100 - 0.040 - 0.016, delta=1e-9)

    def test_height_with_exact_taps(self):
        found = model.eye(self.meas, "long", CENTRED, self.bits, [], dfe=True)
        self.assertAlmostEqual(found["eye_height_v"], 0.100, delta=1e-9)

    def test_height_with_half_of_tap1(self):
        found = model.eye(self.meas, "long", {**CENTRED, "h1": 10}, self.bits, [], dfe=True)
        self.assertAlmostEqual(found["eye_height_v"], 0.100 - 2 * 0.010, delta=1e-9)

    def test_kickback_closes_the_height_at_the_clock(self):
        meas = known_measurements(CURSORS)
        for half in ("even", "odd"):
            meas["slicers"][half]["kick_v"] = 0.004 if half == "even" else 0.009
        found = model.eye(meas, "long", CENTRED, self.bits, [], dfe=True)
        self.assertAlmostEqual(found["eye_height_v"], 0.100 - 2 * 0.009, delta=1e-9)
        self.assertEqual(found["worse_half_height"], "odd")
        meas["slicers"]["even"]["kick_v"], meas["slicers"]["odd"]["kick_v"] = 0.009, 0.004
        self.assertEqual(model.eye(meas, "long", CENTRED, self.bits, [], dfe=True)["worse_half_height"], "even")

    def test_width_of_a_triangle_at_a_quarter(self):
        # ones stay above a quarter of the swing out to 0.75 UI, zeros below it only to 0.25 UI
        meas = known_measurements([0.2], offsets=(-0.05, -0.05, 0.0), trim_step=1e-3)
        found = model.eye(meas, "short", {**CENTRED, "h1": 0, "h2": 0}, self.bits, [], dfe=False)
        self.assertAlmostEqual(found["eye_width_ui"], 0.5, delta=1 / 64)
        self.assertAlmostEqual(found["eye_height_v"], 0.2, delta=1e-9)

    def test_bent_level_map_gives_both_isolated_bits(self):
        meas = known_measurements(CURSORS, bend=0.08)
        front_end = receiver.FrontEnd(receiver.measurements(meas), "long")
        self.assertAlmostEqual(front_end.bend, 0.08, places=9)
        slice_ = receiver.Receiver(meas, "long", 32)
        zeros, ones = np.zeros(41), np.ones(41)
        zeros[20], ones[20] = 1, 0
        swing = sum(CURSORS)
        q0 = CURSORS[0] / swing
        rise = swing * (q0 + 0.08 * q0 * (1 - q0))
        fall = swing * (q0 - 0.08 * q0 * (1 - q0))
        self.assertAlmostEqual(slice_.feedforward(zeros)[20], -swing / 2 + rise, delta=1e-9)
        self.assertAlmostEqual(slice_.feedforward(ones)[20], swing / 2 - fall, delta=1e-9)

    def test_swapped_edges_flip_the_bend(self):
        meas = known_measurements(CURSORS, bend=0.08)
        front_end = meas["frontend"]["long"]
        front_end["rise"], front_end["fall"] = front_end["fall"], front_end["rise"]
        self.assertAlmostEqual(receiver.FrontEnd(receiver.measurements(meas), "long").bend, -0.08, places=9)

    def test_tail_brings_back_the_dc_level(self):
        meas = synthetic()
        slice_ = receiver.Receiver(meas, "long", 30)
        self.assertGreater(slice_.front_end.tail, 0.05)
        level = slice_.feedforward(np.ones(600), [np.zeros(600)] * 2)[-1]
        self.assertAlmostEqual(level, meas["frontend"]["long"]["ones_v"], delta=0.01 * slice_.front_end.swing)


class WorseHalf(unittest.TestCase):

    def test_helper_in_both_orders(self):
        self.assertEqual(estimate.worse({"even": 1.0, "odd": 2.0}), ("even", 1.0))
        self.assertEqual(estimate.worse({"even": 2.0, "odd": 1.0}), ("odd", 1.0))
        with self.assertRaises(ModelError):
            estimate.worse({})

    def test_eye_in_both_orders(self):
        bits = model.prbs7(0x7F, 400)
        # f1 = 0.5 leaves 10 mV of post-cursor 1 on that half, closing its eye by 20 mV
        for weak, f1 in (("even", (0.5, 1.0)), ("odd", (1.0, 0.5))):
            found = model.eye(known_measurements(CURSORS, f1=f1), "long", CENTRED, bits, [], dfe=True)
            with self.subTest(weak=weak):
                self.assertEqual(found["worse_half_height"], weak)
                self.assertAlmostEqual(found["eye_height_v"], 0.080, delta=1e-9)
                self.assertAlmostEqual(found["height_v"][weak], 0.080, delta=1e-9)

    def test_margin_in_both_orders(self):
        for weak, f1 in (("even", (0.6, 1.0)), ("odd", (1.0, 0.6))):
            meas = known_measurements(CURSORS, f1=f1, noise=4e-3, jitter=0.0)
            found = model.margin(meas, "long", CENTRED, 1)
            with self.subTest(weak=weak):
                self.assertEqual(found["worse_half"], weak)
                self.assertEqual(found["timing_margin_ui"], min(found["margin_ui"].values()))
                self.assertLess(found["margin_ui"][weak], found["margin_ui"]["odd" if weak == "even" else "even"])


# ------------------------------------------------------------------------------
# Error-rate estimate
# ------------------------------------------------------------------------------

class ErrorRate(unittest.TestCase):

    def test_gaussian_tail(self):
        for x in (-3.0, 0.0, 1.0, 4.0, 7.0, 9.0):
            with self.subTest(x=x):
                self.assertAlmostEqual(float(estimate.gaussian_tail(x)) / q_function(x), 1.0, delta=1e-6)

    def test_markov_chain_by_hand_one_half(self):
        # error probability set by the last decision only: p0 after a right one, p1 after a wrong one
        p0, p1 = 0.01, 0.2
        table = [p0, p1, p0, p1]
        found = estimate.markov_error_rate({"even": table, "odd": table})
        self.assertAlmostEqual(found["even"], p0 / (1 + p0 - p1), places=12)
        self.assertAlmostEqual(found["odd"], p0 / (1 + p0 - p1), places=12)

    def test_markov_chain_by_hand_two_halves(self):
        # x = P0e + y (P1e - P0e), y = P0o + x (P1o - P0o), solved by hand
        even, odd = [0.01, 0.3, 0.01, 0.3], [0.02, 0.1, 0.02, 0.1]
        found = estimate.markov_error_rate({"even": even, "odd": odd})
        x = (0.01 + 0.02 * 0.29) / (1 - 0.29 * 0.08)
        self.assertAlmostEqual(found["even"], x, places=12)
        self.assertAlmostEqual(found["odd"], 0.02 + x * 0.08, places=12)

    def test_markov_chain_uses_the_second_decision(self):
        # errors two bits back only: the chain over (e[n-1], e[n-2]) has period two for each half
        found = estimate.markov_error_rate({"even": [0.01, 0.01, 0.5, 0.5], "odd": [0.01, 0.01, 0.5, 0.5]})
        self.assertAlmostEqual(found["even"], 0.01 / (1 + 0.01 - 0.5), places=12)

    def test_crosstalk_levels(self):
        levels, mass = estimate.crosstalk_levels([0.002, -0.001], 0.001)
        self.assertEqual(list(np.round(levels * 1e3)), [-1, 0, 1, 2])
        self.assertEqual(list(mass), [0.25, 0.25, 0.25, 0.25])

    def test_bathtub_of_a_triangle(self):
        # y of a one = A(1 - |d|) - A/2 beside a zero: the 1e-12 edge is where (64/127) Q(m / sigma) = 1e-12
        amplitude = 0.2
        for jitter in (0.0, 0.5e-12):
            meas = known_measurements([amplitude], noise=0.0, jitter=jitter, offsets=(0.0, 0.0, 0.0))
            found = model.margin(meas, "short", {**CENTRED, "h1": 0, "h2": 0}, 1)
            slope = amplitude / UI
            sigma = math.hypot(1e-3, slope * jitter)
            distance = solve_tail(1e-12 * 127 / 64) * sigma
            with self.subTest(jitter=jitter):
                self.assertAlmostEqual(found["timing_margin_ui"], (amplitude / 2 - distance) / amplitude, delta=0.002)
                self.assertAlmostEqual(found["noise_v_rms"], 1e-3, places=12)
                self.assertEqual(found["jitter_s_rms"], jitter)

    def test_estimate_matches_a_counted_run(self):
        # high noise so that errors can be counted; the wrong decisions feed back through h1 and h2
        meas = known_measurements(CURSORS, noise=0.018, jitter=0.0)
        found = model.margin(meas, "long", CENTRED, 1)
        counted = found["errors_counted"] / found["bits_counted"]
        self.assertGreater(found["errors_counted"], 200)
        self.assertAlmostEqual(found["ber_estimate"] / counted, 1.0, delta=0.15)

    def test_wrong_decisions_raise_the_rate(self):
        meas = known_measurements(CURSORS, noise=0.018, jitter=0.0)
        slice_ = receiver.Receiver(meas, "long", 32)
        half = slice_.halves["even"]
        sigma = math.hypot(0.018, 1e-3)
        table = estimate._conditional_errors(slice_, half, 20, 16, 2e-3, sigma, np.zeros(1))[0]
        # with d[n-1] wrong, 40 mV of tap-1 lands on the wrong side for half of the patterns
        self.assertAlmostEqual(table[0], q_function(0.050 / sigma), delta=0.1 * table[0])
        self.assertGreater(table[1], 10 * table[0])
        rates = estimate.markov_error_rate({"even": table, "odd": table})
        self.assertGreater(rates["even"], 1.1 * table[0])

    def test_margin_closed_at_the_phase(self):
        meas = known_measurements(CURSORS, noise=0.03, jitter=0.0)
        found = model.margin(meas, "long", CENTRED, 1)
        self.assertEqual(found["timing_margin_ui"], 0.0)


if __name__ == "__main__":
    unittest.main()
