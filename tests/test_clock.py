# ==============================================================================
# test_clock.py -- clock spacing, edge count and supply sensitivity
# ==============================================================================

import unittest

import numpy as np

from benches import blocks, netlist
from benches.spice import SimulationError

PERIOD = 2 / 12e9
VDD = 0.7


def square(time, rise, high, period=PERIOD, vdd=VDD):
    """A clock whose rising edges reach half of vdd at rise + k*period, high for high seconds."""
    ramp = 4e-12
    phase = np.mod(time - rise + ramp / 2, period)
    wave = np.where(phase < high, vdd, 0.0)
    wave = np.where(phase < ramp, vdd * phase / ramp, wave)
    falling = (phase >= high) & (phase < high + ramp)
    return np.where(falling, vdd * (1 - (phase - high) / ramp), wave)


TIME = np.arange(0, 2e-9, 0.1e-12)


class Spacing(unittest.TestCase):

    def test_known_spacing(self):
        clk0 = square(TIME, 10e-12, PERIOD / 2)
        clk180 = square(TIME, 10e-12 + 90e-12, PERIOD / 2)
        spacing, period = blocks.clock_spacing(TIME, clk0, clk180, VDD, 0.2e-9, 1.6e-9)
        self.assertAlmostEqual(spacing * 1e12, 90.0, delta=0.05)
        self.assertAlmostEqual(period * 1e12, PERIOD * 1e12, delta=0.05)

    def test_swapped_clocks_give_the_other_gap(self):
        clk0 = square(TIME, 10e-12, PERIOD / 2)
        clk180 = square(TIME, 10e-12 + 70e-12, PERIOD / 2)
        forward, _ = blocks.clock_spacing(TIME, clk0, clk180, VDD, 0.2e-9, 1.6e-9)
        backward, _ = blocks.clock_spacing(TIME, clk180, clk0, VDD, 0.2e-9, 1.6e-9)
        self.assertAlmostEqual(forward * 1e12, 70.0, delta=0.05)
        self.assertAlmostEqual(backward * 1e12, PERIOD * 1e12 - 70.0, delta=0.05)

    def test_stopped_clock_fails(self):
        clk0 = square(TIME, 10e-12, PERIOD / 2)
        with self.assertRaises(SimulationError):
            blocks.clock_spacing(TIME, clk0, np.zeros_like(TIME), VDD, 0.2e-9, 1.6e-9)
        with self.assertRaises(SimulationError):
            blocks.clock_spacing(TIME, np.full_like(TIME, VDD), clk0, VDD, 0.2e-9, 1.6e-9)

    def test_garbled_wave_fails(self):
        clk0 = square(TIME, 10e-12, PERIOD / 2)
        clk0[100] = np.nan
        with self.assertRaises(ValueError):
            blocks.clock_spacing(TIME, clk0, clk0, VDD, 0.2e-9, 1.6e-9)


class Edges(unittest.TestCase):

    def test_counts_both_directions(self):
        clk = square(TIME, 10e-12, PERIOD / 2)
        # 12 whole periods in 2 ns, each with one rising and one falling crossing
        self.assertEqual(blocks.edge_count(TIME, [clk], VDD), 24)
        self.assertEqual(blocks.edge_count(TIME, [clk, clk], VDD), 48)

    def test_parked_clock_has_no_edges(self):
        self.assertEqual(blocks.edge_count(TIME, [np.zeros_like(TIME), np.full_like(TIME, VDD)], VDD), 0)

    def test_ripple_below_half_supply_is_no_edge(self):
        ripple = 0.3 * VDD + 0.1 * VDD * np.sin(2 * np.pi * TIME / PERIOD)
        self.assertEqual(blocks.edge_count(TIME, [ripple], VDD), 0)


class Phase(unittest.TestCase):

    def test_mean_phase_of_steady_edges(self):
        edges = 30e-12 + np.arange(6) * PERIOD
        self.assertAlmostEqual(blocks.mean_phase(edges) * 1e12, 30.0, delta=1e-6)

    def test_mean_phase_across_the_wrap(self):
        edges = np.array([PERIOD - 1e-12, PERIOD + 1e-12, 3 * PERIOD - 1e-12, 3 * PERIOD + 1e-12])
        phase = blocks.mean_phase(edges)
        self.assertAlmostEqual(min(phase, PERIOD - phase) * 1e12, 0.0, delta=1e-6)

    def test_shift_sign_both_ways(self):
        self.assertAlmostEqual(blocks.phase_shift(30e-12, 32.6e-12) * 1e12, 2.6, delta=1e-6)
        self.assertAlmostEqual(blocks.phase_shift(32.6e-12, 30e-12) * 1e12, -2.6, delta=1e-6)

    def test_shift_across_the_wrap(self):
        self.assertAlmostEqual(blocks.phase_shift(PERIOD - 1e-12, 1.6e-12) * 1e12, 2.6, delta=1e-3)
        self.assertAlmostEqual(blocks.phase_shift(1.6e-12, PERIOD - 1e-12) * 1e12, -2.6, delta=1e-3)


class Segment(unittest.TestCase):

    SEGMENTS = [0.2e-9 + index * blocks.SEGMENT * PERIOD for index in range(3)]

    def phase(self, clk, index):
        return blocks.segment_phase(TIME, clk, VDD, self.SEGMENTS, index, 0.1e-9)

    def test_known_phase_of_each_code(self):
        # 30 ps at the first code, 70 ps from the second segment on
        clk = np.where(TIME < self.SEGMENTS[1] - blocks.CHANGE_LEAD, square(TIME, 30e-12, PERIOD / 2),
                       square(TIME, 70e-12, PERIOD / 2))
        self.assertAlmostEqual(self.phase(clk, 0) * 1e12, 30.0 - 100.0 + PERIOD * 1e12, delta=0.5)
        self.assertAlmostEqual(self.phase(clk, 1) * 1e12, 70.0 - 100.0 + PERIOD * 1e12, delta=0.5)

    def test_early_edge_after_the_change_is_left_out(self):
        # the code change lets an edge out just after it, earlier than the new code's phase
        steady = square(TIME, 30e-12, PERIOD / 2)
        change = self.SEGMENTS[1] - blocks.CHANGE_LEAD
        glitch = np.where((TIME >= change + 12e-12) & (TIME < change + 18e-12), VDD, steady)
        self.assertAlmostEqual(self.phase(glitch, 0), self.phase(steady, 0), delta=0.1e-12)
        self.assertEqual(blocks.rising_edges(TIME, glitch, VDD, change, self.SEGMENTS[1]).size, 1)

    def test_parked_clock_fails(self):
        with self.assertRaises(SimulationError):
            self.phase(np.zeros_like(TIME), 1)


def late(rise, stop_glitches=()):
    """A clock parked low until rise, with single short pulses at the glitch times before it."""
    clk = np.where(TIME >= rise - 2e-12, square(TIME, rise, PERIOD / 2), 0.0)
    for glitch in stop_glitches:
        clk = np.where((TIME >= glitch) & (TIME < glitch + 20e-12), VDD, clk)
    return clk


class Start(unittest.TestCase):

    def test_known_start(self):
        running = blocks.clock_running(TIME, late(0.71e-9), VDD, 0.1e-9, 1.9e-9)
        self.assertAlmostEqual(running * 1e12, 710.0, delta=0.5)

    def test_ragged_start_counts_from_the_steady_edges(self):
        clk = late(0.71e-9, stop_glitches=(0.40e-9, 0.62e-9))
        self.assertAlmostEqual(blocks.clock_running(TIME, clk, VDD, 0.1e-9, 1.9e-9) * 1e12, 710.0, delta=0.5)
        self.assertAlmostEqual(blocks.clock_start(TIME, clk, VDD, 0.1e-9, 1.9e-9, TIME[-1]) * 1e12, 710.0, delta=0.5)

    def test_start_after_the_window_moves_the_deck(self):
        clk = late(1.50e-9)
        # not running within the window: the later of the first edge and the window's end
        self.assertAlmostEqual(blocks.clock_start(TIME, clk, VDD, 0.1e-9, 1.2e-9, TIME[-1]) * 1e12, 1500.0, delta=0.5)
        self.assertAlmostEqual(blocks.clock_start(TIME, clk, VDD, 0.1e-9, 1.6e-9, TIME[-1]) * 1e12, 1600.0, delta=0.5)
        with self.assertRaises(SimulationError):
            blocks.clock_running(TIME, clk, VDD, 0.1e-9, 1.6e-9)

    def test_half_rate_clock_is_not_running(self):
        clk = square(TIME, 10e-12, PERIOD, period=2 * PERIOD)
        with self.assertRaises(SimulationError):
            blocks.clock_running(TIME, clk, VDD, 0.1e-9, 1.9e-9)

    def test_parked_clock_fails(self):
        with self.assertRaises(SimulationError):
            blocks.clock_start(TIME, np.zeros_like(TIME), VDD, 0.1e-9, 1.2e-9, TIME[-1])

    def test_garbled_wave_fails(self):
        clk = late(0.71e-9)
        clk[5000] = np.nan
        with self.assertRaises((ValueError, SimulationError)):
            blocks.clock_running(TIME, clk, VDD, 0.1e-9, 1.9e-9)


def pulses(time, rises, high, vdd=VDD):
    """Pulses whose rising edges reach half of vdd at the given times, each high for high seconds."""
    ramp = 4e-12
    wave = np.zeros_like(time)
    for rise in rises:
        start = rise - ramp / 2
        wave = np.where((time >= start) & (time < start + ramp), vdd * (time - start) / ramp, wave)
        wave = np.where((time >= start + ramp) & (time < start + high), vdd, wave)
        wave = np.where((time >= start + high) & (time < start + high + ramp), vdd * (1 - (time - start - high) / ramp), wave)
    return wave


STARTS_TIME = np.arange(0, 4.2e-9, 0.2e-12)
# wck_en reaches half the supply at 0.61 ns and 2.61 ns and falls at 2.11 ns
ENABLE = np.interp(STARTS_TIME, [0, 0.6e-9, 0.62e-9, 2.1e-9, 2.12e-9, 2.6e-9, 2.62e-9, 5e-9],
                   [0, 0, VDD, VDD, 0, 0, VDD, VDD])


def clk0_from(first, count):
    return first + np.arange(count) * PERIOD


class StrobeStarts(unittest.TestCase):

    def word_clock(self, clocks, after):
        """A word clock rising 40 ps after every fourth clk0 edge, from the edge of index after on."""
        return pulses(STARTS_TIME, clocks[after::4] + 40e-12, 2 * PERIOD)

    def starts(self, first_delay=0.25e-9, second_delay=0.40e-9, first_word=2, second_word=2, glitch=None, early=None):
        first = clk0_from(0.61e-9 + first_delay, 8)
        second = clk0_from(2.61e-9 + second_delay, 8)
        rises = np.concatenate([first, second] + ([[glitch]] if glitch else []) + ([[early]] if early else []))
        clk0 = pulses(STARTS_TIME, np.sort(rises), PERIOD / 2)
        words = np.maximum(self.word_clock(first, first_word), self.word_clock(second, second_word))
        return blocks.start_records(STARTS_TIME, ENABLE, clk0, words, VDD)

    def test_known_starts_and_phases(self):
        found = self.starts()
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0]["start_s"] * 1e12, 250.0, delta=0.5)
        self.assertAlmostEqual(found[1]["start_s"] * 1e12, 400.0, delta=0.5)
        # a word edge after the edges of index 2, 6, ...: three clk0 edges before it
        self.assertEqual(found[0]["phase"], 3)
        self.assertEqual(found[1]["phase"], 3)

    def test_short_first_period_counts_from_the_first_edge(self):
        # an edge 60 ps before the steady clock, as an enable between strobe edges gives
        found = self.starts(early=0.61e-9 + 0.19e-9)
        self.assertAlmostEqual(found[0]["start_s"] * 1e12, 190.0, delta=0.5)
        self.assertAlmostEqual(found[1]["start_s"] * 1e12, 400.0, delta=0.5)

    def test_stray_edge_long_before_the_clock_fails(self):
        with self.assertRaises(SimulationError):
            self.starts(early=0.61e-9 + 0.02e-9)

    def test_phase_moves_with_the_word_clock(self):
        found = self.starts(first_word=2, second_word=3)
        self.assertEqual([start["phase"] for start in found], [3, 0])

    def test_clock_still_running_in_the_gap_fails(self):
        with self.assertRaises(SimulationError):
            self.starts(glitch=2.5e-9)

    def test_one_start_fails(self):
        clk0 = pulses(STARTS_TIME, clk0_from(0.86e-9, 8), PERIOD / 2)
        with self.assertRaises(SimulationError):
            blocks.start_records(STARTS_TIME, np.minimum(ENABLE, np.where(STARTS_TIME < 2.3e-9, VDD, 0.0)), clk0,
                                 self.word_clock(clk0_from(0.86e-9, 8), 2), VDD)

    def test_word_clock_missing_or_moving_fails(self):
        clocks = clk0_from(0.2e-9, 12)
        clk0 = pulses(STARTS_TIME, clocks, PERIOD / 2)
        with self.assertRaises(SimulationError):
            blocks.word_phase(STARTS_TIME, clk0, np.zeros_like(STARTS_TIME), VDD, 0.1e-9, 0.5e-9, 2.1e-9)
        moving = pulses(STARTS_TIME, clocks[[2, 7]] + 40e-12, 2 * PERIOD)
        with self.assertRaises(SimulationError):
            blocks.word_phase(STARTS_TIME, clk0, moving, VDD, 0.1e-9, 0.5e-9, 2.1e-9)

    def test_garbled_wave_fails(self):
        enable = ENABLE.copy()
        enable[100] = np.nan
        with self.assertRaises(ValueError):
            blocks.start_records(STARTS_TIME, enable, np.zeros_like(STARTS_TIME), np.zeros_like(STARTS_TIME), VDD)

    def test_figures_take_the_latest_start_in_either_order(self):
        early, late_start = {"start_s": 0.2e-9, "phase": 1}, {"start_s": 0.5e-9, "phase": 1}
        for order in ([early, late_start], [late_start, early]):
            self.assertAlmostEqual(blocks.start_figures(order)["clock_start_ns"], 0.5, delta=1e-9)

    def test_figures_count_phases_unlike_the_first(self):
        def phases(*values):
            return blocks.start_figures([{"start_s": 0.1e-9, "phase": value} for value in values])["word_phase_changes"]
        self.assertEqual(phases(2, 2), 0)
        self.assertEqual(phases(2, 1), 1)
        self.assertEqual(phases(1, 2), 1)
        self.assertEqual(phases(2, 1, 1), 2)
        with self.assertRaises(SimulationError):
            blocks.start_figures([{"start_s": 0.1e-9, "phase": 2}])


CELLS = """
.subckt ctle a vss
N1 a a vss vss nmos_lvt l=20n nfin=4
.ends ctle
.subckt summer a vss
N1 a a vss vss nmos_lvt l=20n nfin=4
.ends summer
.subckt slicer a vss
N1 a a vss vss nmos_lvt l=20n nfin=4
.ends slicer
.subckt error_slicer a vss
N1 a a vss vss nmos_lvt l=20n nfin=4
.ends error_slicer
"""

CLOCK_CELLS = """
.subckt strobe_rx a vss
Nin a a vss vss nmos_slvt l=20n nfin=192
.ends strobe_rx
.subckt delay_line a vss
N1 a a vss vss nmos_slvt l=20n nfin=9
.ends delay_line
"""


class ClockDraw(unittest.TestCase):

    def test_clock_path_drawn_when_present(self):
        _, draws = netlist.drawn(CELLS + CLOCK_CELLS, 5)
        self.assertEqual(len(draws["strobe_rx_drawn"]), 1)
        self.assertAlmostEqual(draws["strobe_rx_drawn"][0][2], 0.040 / np.sqrt(192))

    def test_data_path_draw_unchanged_by_the_clock_path(self):
        _, alone = netlist.drawn(CELLS, 5)
        _, both = netlist.drawn(CELLS + CLOCK_CELLS, 5)
        for copy, devices in alone.items():
            self.assertEqual(devices, both[copy])

    def test_netlist_without_clock_path_draws_the_data_path(self):
        _, draws = netlist.drawn(CELLS, 5)
        self.assertNotIn("strobe_rx_drawn", draws)
        self.assertIn("slicer_even", draws)


if __name__ == "__main__":
    unittest.main()


class SupplyJitter(unittest.TestCase):

    def setUp(self):
        from tests.test_model import CENTRED, CURSORS, known_measurements
        self.codes = CENTRED
        self.meas = known_measurements(CURSORS, noise=4e-3, jitter=0.5e-12)

    def margin(self, sensitivity):
        import model
        self.meas["clock"]["supply_s_per_v"] = sensitivity
        return model.margin(self.meas, "long", self.codes, 1)

    def test_supply_term_added_in_quadrature(self):
        found = self.margin(0.26e-12 / 1e-3)
        self.assertAlmostEqual(found["supply_noise_v_rms"], 5e-3)
        self.assertAlmostEqual(found["supply_jitter_s_rms"] * 1e12, 1.3, delta=1e-9)
        self.assertAlmostEqual(found["jitter_s_rms"] * 1e12, np.hypot(0.5, 1.3), delta=1e-9)

    def test_either_sign_adds_jitter(self):
        later = self.margin(0.26e-9)
        earlier = self.margin(-0.26e-9)
        self.assertAlmostEqual(later["jitter_s_rms"], earlier["jitter_s_rms"])
        self.assertLessEqual(later["timing_margin_ui"], self.margin(0.0)["timing_margin_ui"])

    def test_missing_or_garbled_sensitivity_fails(self):
        import model
        for value in (None, "0.26", float("nan")):
            with self.subTest(value=value):
                if value is None:
                    del self.meas["clock"]["supply_s_per_v"]
                else:
                    self.meas["clock"]["supply_s_per_v"] = value
                with self.assertRaises(model.ModelError):
                    model.margin(self.meas, "long", self.codes, 1)


class ProbeInterpolation(unittest.TestCase):

    def test_steps_beyond_half_a_period_unwrap_forwards(self):
        phases = [86e-12, (86e-12 + 115e-12) % PERIOD, (86e-12 + 230e-12) % PERIOD]
        found = blocks._unwrapped_interp(np.arange(64), (0, 32, 63), phases)
        self.assertAlmostEqual(found[16], 86e-12 + 57.5e-12, delta=1e-15)
        self.assertAlmostEqual(found[63], (86e-12 + 230e-12) % PERIOD, delta=1e-15)

    def test_small_backward_step_stays_backward(self):
        found = blocks._unwrapped_interp(np.arange(64), (0, 32, 63), [100e-12, 98e-12, 150e-12])
        self.assertAlmostEqual(found[16], 99e-12, delta=1e-15)
        self.assertAlmostEqual(found[48], (98e-12 + 52e-12 * 16 / 31) % PERIOD, delta=1e-15)
