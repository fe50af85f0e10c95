# ==============================================================================
# test_tap1.py -- tap-1 settling and kick figures
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import tap1
from benches.measure import MeasurementError

UI = tap1.UI
VDD = 0.7
H1 = 0.085
FIRST = 200e-12
DELAY = 20e-12
PAUSED = (2, 3, 9, 10)

# pad level by slot, before and after each change, as the deck's pattern
CHANGES = ((-1.5, "ne"), (2 + 10e-12 / UI, "xe"), (6.5, "no"), (9.0, "xo"), (13.5, "no"))
LEVELS = {"p": 0.0, "ne": -(H1 + 0.020), "xe": -(H1 - 0.020), "no": -(H1 + 0.020), "xo": -(H1 - 0.020)}


# ------------------------------------------------------------------------------
# Synthetic run of the deck's pattern
# ------------------------------------------------------------------------------

def edge(slot):
    return FIRST + slot * UI


def pattern(taus=(6e-12, 6e-12), kicks=(0.003, 0.005), flip=None, step=0.25e-12):
    """Waves of a measured run that follows the pattern: summers that step by 2*H1 a DELAY after
    each decision of the other half and settle with time constant taus (even, odd), and a kick
    bump of kicks (even, odd) peaking 2 ps before each own clock edge. flip names a slot whose
    decision comes out against the pattern."""
    time = np.arange(0.0, edge(17) + 20e-12, step)
    slots = [slot for slot in range(-2, 17) if slot not in PAUSED]

    clock = np.zeros_like(time)
    for slot in slots:
        level = 1.0 if slot % 2 == 0 else 0.0
        clock = np.where(time >= edge(slot) - 5e-12, np.clip((time - edge(slot) + 5e-12) / 10e-12, 0, 1)
                         if level else 1 - np.clip((time - edge(slot) + 5e-12) / 10e-12, 0, 1), clock)
    clk0, clk180 = VDD * clock, VDD * (1 - clock)

    source = np.full_like(time, LEVELS["p"])
    for at, name in CHANGES:
        source = np.where(time >= FIRST + at * UI, LEVELS[name], source)

    decided = {slot: tap1.DECISIONS.get(slot, 1 if slot % 2 == 0 else -1) for slot in slots}
    if flip is not None:
        decided[flip] = -decided[flip]
    waves = {"vdd": np.full_like(time, VDD), "src": source, "clk0": clk0, "clk180": clk180}
    for half, parity, tau, kick in (("e", 0, taus[0], kicks[0]), ("o", 1, taus[1], kicks[1])):
        own = [slot for slot in slots if slot % 2 == parity]
        other = [slot for slot in slots if slot % 2 != parity]
        # the other half's decision before the pattern, and the tap-1 term it sets, -H1 times it
        previous = -1 if half == "e" else 1
        tap = np.full_like(time, -H1 * previous)
        latch = np.full_like(time, VDD if half == "e" else 0.0)
        for slot in other:
            now = decided[slot]
            if now != previous:
                start = edge(slot) + DELAY
                settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
                tap = np.where(time > start, -H1 * previous - 2 * H1 * (now - previous) / 2 * settled, tap)
            previous = now
        for slot in own:
            latch = np.where(time > edge(slot) + 30e-12, VDD if decided[slot] > 0 else 0.0, latch)
        bump = np.zeros_like(time)
        integration = np.zeros_like(time)
        for slot in own:
            phase = (time - edge(slot) + 8e-12) / 12e-12
            bump += np.where((phase > 0) & (phase < 1), kick * np.sin(np.pi * phase) ** 2, 0.0)
            integration += np.where((time > edge(slot) - 6e-12) & (time < edge(slot) + 20e-12),
                                    0.08 * (time - edge(slot) + 6e-12) / 16e-12, 0.0)
        waves[f"y{half}"] = source + tap + bump
        waves[f"int_{half}"] = integration
        waves[f"out_{half}"] = np.zeros_like(time)
        waves[f"d_{half}"] = latch
    return time, waves


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

class Settling(unittest.TestCase):

    def wave(self, tau, sign=1.0):
        time = np.arange(0.0, 300e-12, 0.2e-12)
        launch = 50e-12
        y = 0.19 * sign + np.where(time > launch + DELAY, -0.17 * sign * (1 - np.exp(-(time - launch - DELAY) / tau)), 0.0)
        return time, y, launch

    def test_exponential_step_in_either_direction(self):
        for sign in (1.0, -1.0):
            time, y, launch = self.wave(6e-12, sign)
            taken, share, start, step = tap1.settling(time, y, launch, launch + UI - tap1.LEAD, launch + 2 * UI - tap1.LEAD)
            self.assertAlmostEqual(taken, DELAY + 6e-12 * np.log(10), delta=0.05e-12)
            self.assertAlmostEqual(share, 1 - np.exp(-(UI - tap1.LEAD - DELAY) / 6e-12), places=4)
            self.assertAlmostEqual(step, -0.17 * sign, places=4)

    def test_twice_the_time_constant_reads_later(self):
        time, y, launch = self.wave(12e-12)
        taken, _, _, _ = tap1.settling(time, y, launch, launch + UI - tap1.LEAD, launch + 2 * UI - tap1.LEAD)
        self.assertAlmostEqual(taken, DELAY + 12e-12 * np.log(10), delta=0.05e-12)

    def test_outside_the_band_at_the_read_fails(self):
        time, y, launch = self.wave(30e-12)
        with self.assertRaises(MeasurementError):
            tap1.settling(time, y, launch, launch + 40e-12, launch + 2 * UI - tap1.LEAD)

    def test_flat_summer_fails(self):
        time = np.arange(0.0, 300e-12, 1e-12)
        with self.assertRaises(MeasurementError):
            tap1.settling(time, np.full_like(time, 0.02), 50e-12, 50e-12 + UI, 50e-12 + 2 * UI)


class Kick(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0.0, 200e-12, 0.25e-12)
        self.edge = 100e-12

    def ramp(self, top, begin):
        return np.clip((self.time - self.edge - begin) / 20e-12, 0, 1) * top

    def test_integration_nodes_split_first(self):
        split = tap1.split_time(self.time, self.ramp(0.08, -5e-12), self.ramp(0.2, 5e-12), self.edge - tap1.LEAD, self.edge + 50e-12)
        self.assertAlmostEqual(split, self.edge - 5e-12 + 12.5e-12, delta=0.01e-12)

    def test_output_nodes_split_where_integration_nodes_stay_close(self):
        split = tap1.split_time(self.time, self.ramp(0.03, -5e-12), self.ramp(0.2, 0.0), self.edge - tap1.LEAD, self.edge + 50e-12)
        self.assertAlmostEqual(split, self.edge + 5e-12, delta=0.01e-12)

    def test_no_split_fails(self):
        with self.assertRaises(MeasurementError):
            tap1.split_time(self.time, self.ramp(0.03, 0.0), self.ramp(0.04, 0.0), self.edge - tap1.LEAD, self.edge + 50e-12)

    def test_bump_before_the_split_counts_and_after_it_does_not(self):
        source = np.zeros_like(self.time)
        integration = self.ramp(0.1, 0.0)
        for centre, wanted in ((-4e-12, 0.004), (25e-12, 0.0)):
            y = 0.02 + 0.004 * np.exp(-((self.time - self.edge - centre) / 2e-12) ** 2)
            moved = tap1.kick(self.time, y, integration, np.zeros_like(self.time), source, self.edge)
            self.assertAlmostEqual(moved, wanted, delta=0.0002)

    def test_moving_input_is_left_out(self):
        source = np.where(self.time > self.edge - 40e-12, 0.1, 0.0)
        self.assertIsNone(tap1.kick(self.time, np.zeros_like(self.time), self.ramp(0.1, 0.0), np.zeros_like(self.time),
                                    source, self.edge))


class Worst(unittest.TestCase):

    def test_both_orders(self):
        for values in ({0: 30e-12, 4: 40e-12}, {0: 40e-12, 4: 30e-12}):
            self.assertEqual(tap1.worst(values, max), 40e-12)
            self.assertEqual(tap1.worst(values, min), 30e-12)

    def test_empty_fails(self):
        with self.assertRaises(MeasurementError):
            tap1.worst({}, max)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_known_answer(self):
        found = tap1.figures(*pattern())
        self.assertAlmostEqual(found["settle_ps"], (DELAY + 6e-12 * np.log(10)) * 1e12, delta=0.1)
        self.assertAlmostEqual(found["vin_min_mv"], 20.0, delta=0.05)
        self.assertAlmostEqual(found["vin_max_mv"], 20.0, delta=0.05)
        self.assertAlmostEqual(found["step_min_mv"], 2 * H1 * 1e3, delta=0.5)
        self.assertAlmostEqual(found["kick_even_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(found["kick_odd_mv"], 5.0, delta=0.05)
        self.assertAlmostEqual(found["kick_mv"], 5.0, delta=0.05)
        self.assertAlmostEqual(found["f1_even"], 1.0, delta=0.001)

    def test_slower_half_in_both_orders(self):
        slow = (DELAY + 9e-12 * np.log(10)) * 1e12
        for taus, slower in (((6e-12, 9e-12), "odd"), ((9e-12, 6e-12), "even")):
            found = tap1.figures(*pattern(taus=taus))
            self.assertAlmostEqual(found[f"settle_to_{slower}_ps"], slow, delta=0.1)
            self.assertAlmostEqual(found["settle_ps"], slow, delta=0.1)

    def test_larger_kick_in_both_orders(self):
        for kicks in ((0.002, 0.007), (0.007, 0.002)):
            self.assertAlmostEqual(tap1.figures(*pattern(kicks=kicks))["kick_mv"], 7.0, delta=0.05)

    def test_decision_against_the_pattern_fails(self):
        for slot in (1, 13):
            with self.assertRaises(MeasurementError):
                tap1.figures(*pattern(flip=slot))

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tap1.dat"
            with self.assertRaises(MeasurementError):
                tap1.read_table(path)
            path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
            with self.assertRaises(MeasurementError):
                tap1.read_table(path)
            row = " ".join(["1e-12 nan"] * len(tap1.COLUMNS))
            path.write_text(row + "\n" + row.replace("1e-12", "2e-12") + "\n")
            with self.assertRaises(MeasurementError):
                tap1.read_table(path)

    def test_edge_off_the_grid_fails(self):
        time, waves = pattern()
        shifted = np.interp(time - 30e-12, time, waves["clk180"])
        waves["clk180"] = np.where(time > edge(5) - 10e-12, shifted, waves["clk180"])
        with self.assertRaises(MeasurementError):
            tap1.figures(time, waves)


if __name__ == "__main__":
    unittest.main()
