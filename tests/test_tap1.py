# ==============================================================================
# test_tap1.py -- tap-1 settling, kick and clock spacing figures
# ==============================================================================

import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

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
# Synthetic clocks of the calibration run
# ------------------------------------------------------------------------------

CLOCK_EDGE = 12e-12
# rising edges of clk0 in the calibration run, by slot; the run ends 15 ps after slot 15
CLOCK0_SLOTS = (-2, 0, 4, 6, 8, 12, 14)
CLOCK_END = 15


def square(time, rises, falls):
    """A clock of VDD that rises at rises and falls at falls, each edge a ramp of CLOCK_EDGE centred
    on its instant."""
    level = np.zeros_like(time)
    for instant, up in sorted([(rise, True) for rise in rises] + [(fall, False) for fall in falls]):
        ramp = np.clip((time - instant + CLOCK_EDGE / 2) / CLOCK_EDGE, 0, 1)
        level = np.where(time > instant - CLOCK_EDGE / 2, ramp if up else 1 - ramp, level)
    return VDD * level


def clocks(spacing=UI, shifts=None, fault=False, step=0.5e-12):
    """clk0 and clk180 of the calibration run. clk180 rises spacing after each clk0 rise that the
    source follows with a falling edge, plus shifts[slot]; with fault, it rises 5 ps ahead of clk0
    and falls with it."""
    time = np.arange(0.0, edge(CLOCK_END) + 15e-12, step)
    rises0 = [edge(slot) for slot in CLOCK0_SLOTS]
    if fault:
        rises180 = [instant - 5e-12 for instant in rises0]
        falls180 = [instant + UI - 5e-12 for instant in rises0]
    else:
        after = {-2: -1, 0: 1, 4: 5, 6: 7, 8: 11, 12: 13, 14: 15}
        rises180 = [edge(after[slot] - 1) + spacing + (shifts or {}).get(slot, 0.0) for slot in CLOCK0_SLOTS]
        falls180 = [edge(slot) for slot in CLOCK0_SLOTS[1:]]
    falls0 = list(rises180) if not fault else [instant + UI for instant in rises0]
    waves = {"vdd": np.full_like(time, VDD), "clk0": square(time, rises0, falls0),
             "clk180": square(time, rises180, falls180)}
    return time, waves


def write_clocks(path, time, waves):
    columns = [column for name in tap1.CLOCK_COLUMNS for column in (time, waves[name])]
    np.savetxt(path, np.column_stack(columns))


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


class ClockSpacing(unittest.TestCase):

    def test_known_answer(self):
        spacing = tap1.clock_spacing(*clocks(78e-12))
        self.assertEqual(sorted(spacing), list(tap1.SPACING_SLOTS))
        for value in spacing.values():
            self.assertAlmostEqual(value, 78e-12, delta=0.02e-12)

    def test_swapped_clocks_read_the_rest_of_the_period(self):
        time, waves = clocks(78e-12)
        spacing = tap1.clock_spacing(time, waves | {"clk0": waves["clk180"], "clk180": waves["clk0"]})
        self.assertAlmostEqual(spacing[4], 2 * UI - 78e-12, delta=0.02e-12)

    def test_farthest_slot_either_way(self):
        for shifts, wanted in (({4: 2e-12, 12: -2.5e-12}, UI - 2.5e-12), ({4: -2e-12, 12: 2.5e-12}, UI + 2.5e-12)):
            found = tap1.farthest_from_ui(tap1.clock_spacing(*clocks(UI, shifts)))
            self.assertAlmostEqual(found, wanted, delta=0.02e-12)

    def test_farthest_in_both_orders(self):
        for spacing in ({0: UI + 2e-12, 4: UI - 3e-12}, {0: UI - 3e-12, 4: UI + 2e-12}):
            self.assertEqual(tap1.farthest_from_ui(spacing), UI - 3e-12)
        for spacing in ({0: UI + 3e-12, 4: UI - 2e-12}, {0: UI - 2e-12, 4: UI + 3e-12}):
            self.assertEqual(tap1.farthest_from_ui(spacing), UI + 3e-12)
        with self.assertRaises(MeasurementError):
            tap1.farthest_from_ui({})

    def test_clk180_rising_with_clk0(self):
        spacing = tap1.clock_spacing(*clocks(fault=True))
        self.assertAlmostEqual(spacing[0], 4 * UI - 5e-12, delta=0.02e-12)
        self.assertAlmostEqual(spacing[4], 2 * UI - 5e-12, delta=0.02e-12)
        self.assertAlmostEqual(tap1.farthest_from_ui(spacing), 4 * UI - 5e-12, delta=0.02e-12)

    def test_missing_edges_fail(self):
        time, waves = clocks()
        for name, wave in (("clk180", np.zeros_like(time)), ("clk0", np.where(time > edge(1), 0.0, waves["clk0"]))):
            with self.assertRaises(MeasurementError):
                tap1.clock_spacing(time, waves | {name: wave})
        no_slot4 = np.where((time > edge(3)) & (time < edge(5) - 10e-12), 0.0, waves["clk0"])
        with self.assertRaises(MeasurementError):
            tap1.clock_spacing(time, waves | {"clk0": no_slot4})
        late = np.where(time > edge(12) + 30e-12, 0.0, waves["clk180"])
        with self.assertRaises(MeasurementError):
            tap1.clock_spacing(time, waves | {"clk180": late})

    def test_clk0_off_the_grid_fails(self):
        time, waves = clocks()
        shifted = np.interp(time - 30e-12, time, waves["clk0"])
        with self.assertRaises(MeasurementError):
            tap1.clock_spacing(time, waves | {"clk0": np.where(time > edge(5), shifted, waves["clk0"])})

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tap1_clocks.dat"
            with self.assertRaises(MeasurementError):
                tap1.read_clocks(path)
            path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
            with self.assertRaises(MeasurementError):
                tap1.read_clocks(path)
            path.write_text("0 0.7 0 0 0 x\n1e-12 0.7 1e-12 0 1e-12 0\n")
            with self.assertRaises(MeasurementError):
                tap1.read_clocks(path)
            write_clocks(path, *clocks())
            time, waves = tap1.read_clocks(path)
            self.assertAlmostEqual(tap1.farthest_from_ui(tap1.clock_spacing(time, waves)), UI, delta=0.02e-12)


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


class Post(unittest.TestCase):

    def run_in(self, folder):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), contextlib.redirect_stdout(output):
            status = tap1.main()
        printed = [line for line in output.getvalue().split("\n") if line]
        values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if " = " in line}
        return status, printed, values

    def folder(self, fault=False, stopped=False, table=None):
        holder = tempfile.TemporaryDirectory()
        self.addCleanup(holder.cleanup)
        folder = Path(holder.name)
        write_clocks(folder / "tap1_clocks.dat", *clocks(fault=fault))
        if stopped:
            (folder / tap1.STOP_NOTE).write_text("calibration reads do not follow the pattern\n")
        if table is not None:
            (folder / "tap1.dat").write_text(table)
        return folder

    def measured_table(self):
        time, waves = pattern()
        return "\n".join(" ".join(f"{instant:.6e} {waves[name][index]:.6e}" for name in tap1.COLUMNS)
                         for index, instant in enumerate(time)) + "\n"

    def test_whole_run(self):
        status, _, values = self.run_in(self.folder(table=self.measured_table()))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["clock_spacing_ps"], UI * 1e12, delta=0.02)
        self.assertIn("settle_ps", values)
        self.assertIn("kick_mv", values)

    def test_stopped_deck_gives_the_spacing_alone(self):
        status, printed, values = self.run_in(self.folder(stopped=True))
        self.assertEqual(status, 0)
        self.assertEqual(list(values), ["clock_spacing_ps"])
        self.assertTrue(any(line.startswith("# tap1:") and "calibration reads" in line for line in printed))

    def test_fault_prints_a_spacing_out_of_bounds(self):
        status, _, values = self.run_in(self.folder(fault=True, stopped=True))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["clock_spacing_ps"], (4 * UI - 5e-12) * 1e12, delta=0.02)
        self.assertGreater(values["clock_spacing_ps"], UI * 1e12 + 3)

    def test_missing_clocks_fail(self):
        folder = self.folder(stopped=True)
        (folder / "tap1_clocks.dat").unlink()
        status, _, values = self.run_in(folder)
        self.assertEqual(status, 1)
        self.assertEqual(values, {})

    def test_missing_or_garbled_measured_table_fails(self):
        for table in (None, "", "0 1 0 2\n1e-12 1 1e-12 2\n"):
            status, _, _ = self.run_in(self.folder(table=table))
            self.assertEqual(status, 1)

    def test_stop_note_beside_a_table_fails(self):
        status, _, _ = self.run_in(self.folder(stopped=True, table=self.measured_table()))
        self.assertEqual(status, 1)

    def test_stop_reaches_the_block_runs_as_a_failure(self):
        folder = self.folder(stopped=True)
        with self.assertRaises(MeasurementError) as caught:
            tap1.read_table(folder / "tap1.dat")
        self.assertIsInstance(caught.exception, tap1.Stopped)
        self.assertIn("calibration reads", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
