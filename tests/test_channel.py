# ==============================================================================
# test_channel.py -- channel bench measurements
# ==============================================================================

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from channels import bench

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.arange(0, 4001) * 25e6


def flat(gain_db, count=GRID.size):
    return np.full(count, 10 ** (gain_db / 20), complex)


def ideal_channel(gain, delay):
    return gain * np.exp(-2j * np.pi * GRID * delay)

# ------------------------------------------------------------------------------
# Loss and crosstalk
# ------------------------------------------------------------------------------


class LossTest(unittest.TestCase):

    def test_attenuator(self):
        self.assertAlmostEqual(bench.loss_db(GRID, flat(-6.0)), 6.0, places=9)
        self.assertAlmostEqual(bench.gain_db(GRID, flat(-6.0), 6e9), -6.0, places=9)

    def test_rc_corner_between_points(self):
        corner = 6.01e9
        freq = np.linspace(0, 20e9, 2001)
        s21 = 1 / (1 + 1j * freq / corner)
        self.assertAlmostEqual(bench.loss_db(freq, s21, corner), 10 * np.log10(2), places=3)

    def test_outside_sweep(self):
        with self.assertRaises(bench.ChannelError):
            bench.loss_db(np.linspace(0, 5e9, 11), flat(-3.0, 11))

    def test_garbled_response(self):
        broken = flat(-3.0)
        broken[240] = np.nan
        for freq, s21 in ((GRID, broken), ([], []), (GRID, flat(-3.0)[:-1])):
            with self.assertRaises(bench.ChannelError):
                bench.loss_db(freq, s21)

    def test_zero_response(self):
        with self.assertRaises(bench.ChannelError):
            bench.loss_db(GRID, np.zeros(GRID.size, complex))


class PickTest(unittest.TestCase):

    def test_lower_neighbour_in_both_orders(self):
        self.assertEqual(bench.pick({"fext1": -24.0, "fext2": -27.0}, "low"), (-27.0, "fext2"))
        self.assertEqual(bench.pick({"fext1": -27.0, "fext2": -24.0}, "low"), (-27.0, "fext1"))

    def test_worse_channel_in_both_orders(self):
        self.assertEqual(bench.pick({"short": 0.5, "long": 2.0}, "high"), (2.0, "long"))
        self.assertEqual(bench.pick({"short": 2.0, "long": 0.5}, "high"), (2.0, "short"))

    def test_nothing_or_nan(self):
        for values in ({}, {"fext1": -24.0, "fext2": float("nan")}):
            with self.assertRaises(bench.ChannelError):
                bench.pick(values, "low")

# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------


class PulseTest(unittest.TestCase):

    def test_stimulus_edges_and_width(self):
        times = np.arange(0, 200e-12, 0.01e-12)
        pulse = bench.trapezoid(times)
        top = np.flatnonzero(pulse == 1)
        rising = {level: np.interp(level, pulse[:top[0] + 1], times[:top[0] + 1]) for level in (0.2, 0.5, 0.8)}
        falling = np.interp(0.5, pulse[top[-1]:][::-1], times[top[-1]:][::-1])
        self.assertAlmostEqual((rising[0.8] - rising[0.2]) * 1e12, 20.0, places=3)
        self.assertAlmostEqual((falling - rising[0.5]) * 1e12, 83.33, places=3)

    def test_delay_and_attenuation(self):
        delay = 300e-12
        times, volts = bench.pulse_from_s21(GRID, ideal_channel(0.6, delay))
        expected = 0.3 * bench.trapezoid(times - delay)
        self.assertLess(np.abs(volts - expected).max(), 0.01)

    def test_error_of_known_bump(self):
        times = np.arange(0, 2e-9, 1e-12)
        reference = 0.3 * bench.trapezoid(times - 300e-12)
        bumped = reference + 0.006 * np.exp(-((times - 1e-9) / 20e-12) ** 2)
        fine = np.arange(0, 1.5e-9, 0.25e-12)
        fine_bumped = np.interp(fine, times, bumped)
        self.assertAlmostEqual(bench.pulse_error_pct(fine, fine_bumped, times, reference), 2.0, places=2)
        self.assertAlmostEqual(bench.pulse_error_pct(times, reference, times, reference), 0.0, places=12)

    def test_bad_grids_and_waveforms(self):
        with self.assertRaises(bench.ChannelError):
            bench.pulse_from_s21(GRID[1:], flat(-3.0)[1:])
        uneven = GRID.copy()
        uneven[100] += 1e6
        with self.assertRaises(bench.ChannelError):
            bench.pulse_from_s21(uneven, flat(-3.0))
        times = np.linspace(0, 1e-9, 101)
        pulse = bench.trapezoid(times)
        with self.assertRaises(bench.ChannelError):
            bench.pulse_error_pct(times + 2e-9, pulse, times, pulse)
        with self.assertRaises(bench.ChannelError):
            bench.pulse_error_pct(times, np.where(times > 5e-10, np.nan, pulse), times, pulse)
        with self.assertRaises(bench.ChannelError):
            bench.pulse_error_pct(times, pulse, times, 0 * pulse)

# ------------------------------------------------------------------------------
# Figures from the tables
# ------------------------------------------------------------------------------


class FiguresTest(unittest.TestCase):
    """Each column of the AC table must land in its own figure."""

    def tables(self, fext1, fext2, bumped):
        s21 = {"short": ideal_channel(10 ** (-3.2 / 20), 400e-12),
               "long": ideal_channel(10 ** (-10.3 / 20), 1.3e-9),
               "fext1": ideal_channel(10 ** (fext1 / 20), 1.3e-9),
               "fext2": ideal_channel(10 ** (fext2 / 20), 1.3e-9)}
        responses = np.stack([s21[case] / 2 for case in bench.AC_CASES], axis=1)
        times = np.arange(0, 3.5e-9, 0.5e-12)
        waveforms = []
        for case in bench.TRAN_CASES:
            reference_times, reference_volts = bench.pulse_from_s21(GRID, s21[case])
            volts = np.interp(times, reference_times, reference_volts)
            if case == bumped:
                volts = volts + 0.01 * reference_volts.max() * np.exp(-((times - 2.5e-9) / 20e-12) ** 2)
            waveforms.append(volts)
        return responses, times, np.stack(waveforms, axis=1)

    def test_columns_and_worst(self):
        for fext1, fext2, bumped in ((-24.0, -27.0, "long"), (-27.0, -24.0, "short")):
            responses, times, waveforms = self.tables(fext1, fext2, bumped)
            found = bench.figures(GRID, responses, times, waveforms)
            self.assertAlmostEqual(found["short_loss_db"], 3.2, places=6)
            self.assertAlmostEqual(found["long_loss_db"], 10.3, places=6)
            self.assertAlmostEqual(found["long_fext_db"], -27.0, places=6)
            self.assertAlmostEqual(found["pulse_error_pct"], 1.0, delta=0.02)

# ------------------------------------------------------------------------------
# ngspice runs and tables
# ------------------------------------------------------------------------------


class RunTest(unittest.TestCase):

    def setUp(self):
        self.folder = bench.prepare(tempfile.mkdtemp(prefix="test-channel-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def deck(self, name):
        return Path(shutil.copy(CASES / name, self.folder))

    def test_known_run(self):
        bench.run([self.deck("channel_known.sp")])
        freq, values = bench.read_table(self.folder / "ac.txt", 2, complex_values=True)
        inner = 150.48 * 50 / 200.48
        expected = -20 * np.log10(inner / (37.35 + inner))
        self.assertAlmostEqual(expected, 6.0, delta=0.01)
        self.assertAlmostEqual(bench.loss_db(freq, 2 * values[:, 0]), expected, places=4)
        self.assertAlmostEqual(freq[1], 1e9)
        self.assertAlmostEqual(abs(values[1, 1] - (0.5 - 0.5j)), 0, places=6)

    def test_failed_runs_raise(self):
        for name in ("channel_broken.sp", "channel_novector.sp"):
            with self.assertRaises(bench.ChannelError):
                bench.run([self.deck(name)])

    def test_log_text(self):
        bench.check_log("Circuit: * ok\nNo. of Data Rows : 11\n")
        for text in ("", "Error: no such vector out\n", "doAnalyses: TRAN:  Timestep too small\n",
                     "  Simulation interrupted due to error!\n"):
            with self.assertRaises(bench.ChannelError):
                bench.check_log(text)

    def test_exit_code(self):
        class Stopped:
            def wait(self, timeout):
                return 1
        log = self.folder / "clean.log"
        log.write_text("Circuit: * ok\nNo. of Data Rows : 11\n")
        with self.assertRaises(bench.ChannelError):
            bench.finish(Stopped(), log)

    def test_bad_tables(self):
        for name in ("channel_empty.txt", "channel_garbled.txt", "channel_nan.txt", "channel_absent.txt"):
            with self.assertRaises(bench.ChannelError, msg=name):
                bench.read_table(CASES / name, 1, complex_values=True)


if __name__ == "__main__":
    unittest.main()
