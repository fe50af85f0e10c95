# ==============================================================================
# test_benches.py -- stimulus, draws, ngspice logs and deck timing
# ==============================================================================

import os
import re
import tempfile
import unittest
from unittest import mock

import numpy as np

from benches import blocks, lane, netlist, spice, stimulus

UI = stimulus.UI


class Stimulus(unittest.TestCase):

    def test_edge_is_20_ps_between_20_and_80_percent(self):
        points = stimulus.nrz([0, 1], 0.7, 0.0, 100e-12)
        grid = np.linspace(0, 300e-12, 300001)
        wave = stimulus.levels(points, grid)
        rise_20 = grid[np.argmax(wave >= 0.14)]
        rise_80 = grid[np.argmax(wave >= 0.56)]
        self.assertAlmostEqual((rise_80 - rise_20) * 1e12, 20.0, delta=0.05)

    def test_bits_land_in_their_unit_interval(self):
        bits = [1, 0, 0, 1, 1, 0, 1]
        points = stimulus.nrz(bits, 0.7, 0.0, 100e-12)
        middle = 100e-12 + (np.arange(len(bits)) + 0.7) * UI
        self.assertEqual(list((stimulus.levels(points, middle) > 0.35).astype(int)), bits)

    def test_levels_are_the_driver_levels(self):
        points = stimulus.nrz([1, 0], 0.7, 0.0, 0.0)
        self.assertEqual({volts for _, volts in points}, {0.7, 0.0})

    def test_clock_rises_first_at_start(self):
        points = stimulus.clock(3, 0.7, 0.0, 50e-12)
        self.assertEqual(points[0][1], 0.0)
        rising = [time for (time, volts), (_, after) in zip(points, points[1:]) if after > volts]
        self.assertAlmostEqual(rising[0], 50e-12)
        self.assertAlmostEqual(rising[1] - rising[0], 2 * UI)

    def test_bad_bits_fail(self):
        with self.assertRaises(ValueError):
            stimulus.nrz([], 0.7, 0.0, 0.0)
        with self.assertRaises(ValueError):
            stimulus.nrz([0, 2], 0.7, 0.0, 0.0)


CELLS = """
.subckt summer a b vdd vss
Nin1 x a s vss nmos_slvt l=20n nfin=16   $ input pair
Nin2 y b s vss nmos_slvt l=20n
+ nfin=4
R1 vdd x {100*rscale}
.ends summer
.subckt slicer a vss
Nx a a vss vss nmos_lvt l=20n nfin=1 nf=4
.ends slicer
.subckt error_slicer a vss
Ny a a vss vss nmos_lvt l=20n nfin=2
.ends error_slicer
.subckt ctle a vss
Nz a a vss vss nmos_lvt l=20n nfin=8
.ends ctle
"""


# draw of seed 1 at xsum_e.nin1 for a sigma of 1, as keyed by SHA-256 of "1/xsum_e.nin1"
REFERENCE_DRAW = 1.2840667659924851


class Mismatch(unittest.TestCase):

    def test_sigma_follows_fins(self):
        self.assertAlmostEqual(netlist.device_sigma("N1 d g s b nmos_lvt l=20n nfin=16"), 0.010)
        self.assertAlmostEqual(netlist.device_sigma("N1 d g s b nmos_lvt l=20n nfin=1 nf=4"), 0.020)
        self.assertAlmostEqual(netlist.device_sigma("N1 d g s b nmos_lvt l=20n"), 0.040)

    def test_every_instance_gets_its_own_draw(self):
        text, draws = netlist.drawn(CELLS, 7)
        self.assertEqual(set(draws), {copy for instance, (copy, _) in netlist.INSTANCES.items()
                                      if instance not in netlist.CLOCK_PATH})
        self.assertNotEqual(draws["summer_even"], draws["summer_odd"])
        self.assertIn(".subckt slicer_even a vss", text)
        self.assertEqual(text.count("delvtrand="), sum(map(len, draws.values())))
        self.assertRegex(text, r"(?m)^Nin1 x a s vss nmos_slvt l=20n nfin=16 delvtrand=\S+$")

    def test_draws_are_seeded_and_of_the_stated_sigma(self):
        first = netlist.drawn(CELLS, 3)[1]
        self.assertEqual(first, netlist.drawn(CELLS, 3)[1])
        self.assertNotEqual(first, netlist.drawn(CELLS, 4)[1])
        for copy in ("summer_even", "slicer_even"):
            values = [value / sigma for seed in range(400)
                      for _, value, sigma in netlist.drawn(CELLS, seed)[1][copy][:1]]
            self.assertAlmostEqual(float(np.mean(values)), 0.0, delta=0.15)
            self.assertAlmostEqual(float(np.std(values)), 1.0, delta=0.1)

    def test_draw_scales_with_the_device_sigma(self):
        # Nx has nfin=1 nf=4, so 20 mV, and the draw of 1 fin keyed the same way is twice it
        (device, value, sigma), = netlist.drawn(CELLS, 11)[1]["slicer_even"]
        self.assertEqual(device, "Nx")
        self.assertAlmostEqual(sigma, 0.020)
        self.assertAlmostEqual(value, netlist.device_draw(11, "xslc_e.Nx", 0.040) / 2)

    def test_copies_of_one_cell_draw_apart(self):
        draws = netlist.drawn(CELLS, 5)[1]
        for first, second in (("summer_even", "summer_odd"), ("slicer_even", "slicer_odd"),
                              ("error_slicer_main", "error_slicer_dummy")):
            for (name, value, _), (other, other_value, _) in zip(draws[first], draws[second]):
                self.assertEqual(name, other)
                self.assertNotEqual(value, other_value)

    def test_added_device_moves_no_other_draw(self):
        before = netlist.drawn(CELLS, 9)[1]
        grown = CELLS.replace("R1 vdd x {100*rscale}", "Nadded x x vss vss nmos_lvt l=20n nfin=2\nR1 vdd x {100*rscale}")
        after = netlist.drawn(grown, 9)[1]
        for copy in ("summer_even", "summer_odd"):
            self.assertEqual([name for name, _, _ in after[copy]], ["Nin1", "Nin2", "Nadded"])
            self.assertEqual(after[copy][:2], before[copy])
        for copy, devices in before.items():
            if not copy.startswith("summer"):
                self.assertEqual(after[copy], devices)

    def test_reordered_devices_keep_their_draws(self):
        swapped = CELLS.replace("Nin1 x a s vss nmos_slvt l=20n nfin=16   $ input pair\n", "")
        swapped = swapped.replace("R1 vdd x", "Nin1 x a s vss nmos_slvt l=20n nfin=16\nR1 vdd x")
        before = dict((name, value) for name, value, _ in netlist.drawn(CELLS, 2)[1]["summer_odd"])
        after = dict((name, value) for name, value, _ in netlist.drawn(swapped, 2)[1]["summer_odd"])
        self.assertEqual(before, after)

    def test_key_is_stable_and_not_salted(self):
        self.assertAlmostEqual(netlist.device_draw(1, "xsum_e.Nin1", 1.0), REFERENCE_DRAW, places=12)
        self.assertEqual(netlist.device_draw(1, "xsum_e.Nin1", 1.0), netlist.device_draw(1, "XSUM_E.NIN1", 1.0))

    def test_no_seed_draws_nothing(self):
        text, draws = netlist.drawn(CELLS, None)
        self.assertNotIn("delvtrand", text)
        self.assertTrue(all(not found for found in draws.values()))

    def test_missing_cell_or_bad_netlist_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.drawn(CELLS.replace("ctle", "other"), 1)
        with self.assertRaises(netlist.NetlistError):
            netlist.drawn(".subckt summer a\nN1 a a 0 0 nmos_lvt nfin=2\n", 1)
        with self.assertRaises(netlist.NetlistError):
            netlist.device_sigma("N1 d g s b nmos_lvt nfin=0")

    def test_slice_top_uses_the_copies(self):
        top = netlist.slice_top()
        self.assertIn("summer_even", top)
        self.assertIn("error_slicer_dummy", top)
        self.assertNotRegex(top, r"(?m) summer$")


class Logs(unittest.TestCase):

    def test_clean_log_passes(self):
        spice.check_log("Doing analysis at TEMP = 25\nyh = 1.0e-3\n")

    def test_failures_that_exit_0_are_caught(self):
        for text in ("Error: unknown subckt: xfoo", "doAnalyses: TRAN:  Timestep too small",
                     "simulation(s) aborted", "meas tran q find v(a) at=1e-9 failed!",
                     "Error on line 3 : blah"):
            with self.assertRaises(spice.SimulationError):
                spice.check_log(text)

    def test_values_keeps_the_last(self):
        found = spice.values("a = 1.0\nb = 2e-3 at= 1\na = 3.5\n")
        self.assertEqual(found, {"a": 3.5, "b": 2e-3})


class FakeRuns(unittest.TestCase):
    """A runner whose ngspice is replaced by a list of answers, one per run."""

    def runner(self, answers):
        runner = spice.Runner(tempfile.mkdtemp(prefix="havrix-test-"), "")
        runner.bodies = []

        def run(name, body, expect=()):
            runner.bodies.append(body)
            answer = answers.pop(0)
            if isinstance(answer, Exception):
                raise answer
            return answer, spice.values(answer)
        runner.run = run
        return runner


class QuickOperatingPoint(FakeRuns):

    def test_clean_quick_run_is_kept(self):
        runner = self.runner(["Note: Source stepping completed\ny = 0.662\n"])
        _, found = runner.run_quick("pad", "body")
        self.assertEqual(found, {"y": 0.662})
        self.assertEqual(runner.bodies, [f"{spice.QUICK_OP}\nbody"])
        self.assertEqual(runner.retried, [])

    def test_failed_stepping_runs_again_with_the_defaults(self):
        runner = self.runner(["Warning: source stepping failed\nNote: Transient op finished successfully\ny = 0.624\n",
                              "y = 0.662\n"])
        _, found = runner.run_quick("pad", "body")
        self.assertEqual(found, {"y": 0.662})
        self.assertEqual(runner.bodies, [f"{spice.QUICK_OP}\nbody", "body"])
        self.assertEqual(runner.retried, ["pad (default operating point)"])

    def test_failed_quick_run_runs_again(self):
        runner = self.runner([spice.SimulationError("pad: no value for y"), "y = 0.662\n"])
        self.assertEqual(runner.run_quick("pad", "body")[1], {"y": 0.662})
        self.assertEqual(runner.retried, ["pad (default operating point)"])

    def test_failure_with_the_defaults_too_raises(self):
        runner = self.runner(["Warning: source stepping failed\n", spice.SimulationError("pad: timestep too small")])
        with self.assertRaises(spice.SimulationError):
            runner.run_quick("pad", "body")


class KluFallback(FakeRuns):

    def test_clean_run_stays_under_klu(self):
        runner = self.runner(["y = 1.0\n"])
        self.assertEqual(runner.run_klu("clock", "body")[1], {"y": 1.0})
        self.assertEqual(runner.bodies, [f"{spice.KLU}\nbody"])
        self.assertEqual(runner.retried, [])

    def test_failed_operating_point_runs_again_with_sparse(self):
        runner = self.runner([spice.SimulationError("clock_long: Error: Transient op failed, timestep too small"),
                              "y = 1.0\n"])
        self.assertEqual(runner.run_klu("clock_long", "body")[1], {"y": 1.0})
        self.assertEqual(runner.bodies, [f"{spice.KLU}\nbody", "body"])
        self.assertEqual(runner.retried, ["clock_long (Sparse 1.3)"])

    def test_first_step_failure_runs_again_with_sparse(self):
        text = 'lane: doAnalyses: TRAN:  Timestep too small; time = 6.34766e-16, timestep = 1.875e-24: trouble with node "x.tail"'
        runner = self.runner([spice.SimulationError(text), "y = 1.0\n"])
        self.assertEqual(runner.run_klu("lane", "body")[1], {"y": 1.0})
        self.assertEqual(runner.retried, ["lane (Sparse 1.3)"])

    def test_start_failures_told_from_later_ones(self):
        self.assertTrue(spice.failed_at_start("Error: Transient op failed, timestep too small"))
        self.assertTrue(spice.failed_at_start("Timestep too small; time = 0, timestep = 1e-20"))
        self.assertFalse(spice.failed_at_start("Timestep too small; time = 4.51e-09, timestep = 1e-20"))
        self.assertFalse(spice.failed_at_start("Timestep too small; time = garbled"))
        self.assertFalse(spice.failed_at_start("Timestep too small; time = e-, timestep = 1e-20"))
        self.assertFalse(spice.failed_at_start(""))

    def test_other_failure_is_not_run_again(self):
        runner = self.runner([spice.SimulationError("lane: doAnalyses: TRAN:  Timestep too small; time = 4.5e-09, "
                                                    "timestep = 1e-20"), "y = 1.0\n"])
        with self.assertRaises(spice.SimulationError):
            runner.run_klu("lane", "body")
        self.assertEqual(len(runner.bodies), 1)


if __name__ == "__main__":
    unittest.main()


class DeckTiming(FakeRuns):

    def test_deck_ends_with_the_last_segment(self):
        runner = self.runner([""])
        runner.run_klu = runner.run

        def table(name, columns):
            raise StopIteration(name)
        runner.table = table
        codes = {"odt": 11, "vref_code": 39, "ctle_code": 6, "h1": 0, "h2": 0, "level": 0}
        with self.assertRaises(StopIteration):
            blocks._clock_deck(runner, "short", codes, 0.7, 0.5, 0.09, 100e-12, 5)
        stop = float(re.search(r"^\.tran 2p (\S+)$", runner.bodies[0], re.M)[1])
        segments = len(blocks.DLY_PROBES)
        self.assertAlmostEqual(stop, 100e-12 + (5 + blocks.SEGMENT * segments) * 2 * UI, delta=1e-13)

    def test_pulse_decks_take_the_larger_step(self):
        runner = self.runner([""])
        runner.run_klu = runner.run

        def table(name, columns):
            raise StopIteration(name)
        runner.table = table
        codes = {"odt": 11, "vref_code": 39, "ctle_code": 6}
        with self.assertRaises(StopIteration):
            blocks.front_end_pulse(runner, "short", codes, 0.7, 1e-9)
        self.assertRegex(runner.bodies[0], r"(?m)^\.tran 2p \S+ 0 3p$")


class LaneSteps(unittest.TestCase):

    def steps(self, process):
        with mock.patch.dict(os.environ, {"SIGNOFF_PROCESS": process}):
            return lane.lane_steps(type("Corner", (), {"name": process})())

    def test_each_process_starts_at_its_own_step(self):
        self.assertEqual(self.steps("tt"), [3e-12, 2.5e-12, 2e-12, 1.5e-12])
        self.assertEqual(self.steps("ss"), [3e-12, 2.5e-12, 2e-12, 1.5e-12])
        self.assertEqual(self.steps("ff"), [2e-12, 1.5e-12])

    def test_unknown_process_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.steps("")
