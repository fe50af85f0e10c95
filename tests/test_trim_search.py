# ==============================================================================
# test_trim_search.py -- block runs' trim searches on the delay line's clocks
# ==============================================================================

import re
import tempfile
import unittest

from benches import blocks, spice
from benches.decks import TRIM_BITS, UI
from benches.measure import MeasurementError

VDD = 0.7
CODES = {"odt": 31, "vref_code": 39, "ctle_code": 4, "cal_short": 1, "tap_en": 0, "level": 0}
NODES = {"even": "trim_even", "odd": "trim_odd", "error": "trim_error"}


def code_of(body, node):
    """The trim code that a deck's sources put on node, from its bits."""
    bits = dict(re.findall(rf"(?m)^V{node}(\d) {node}\d 0 (\S+)$", body))
    if len(bits) != TRIM_BITS:
        raise AssertionError(f"{node}: {len(bits)} bits in the deck")
    return sum(1 << int(bit) for bit, level in bits.items() if float(level) > VDD / 2)


class Searches(unittest.TestCase):
    """trim_search() through its decks, on a runner whose ngspice is three ideal slicers."""

    def runner(self, found, q_high=VDD):
        """Each slicer decides 1 while its trim code is at most found[slicer]."""
        runner = spice.Runner(tempfile.mkdtemp(prefix="havrix-test-"), "")
        runner.bodies = []

        def run_quick(name, body, expect=()):
            runner.bodies.append(body)
            text = "".join(f"q_{slicer} = {q_high if code_of(body, NODES[slicer]) <= found[slicer] else 0.0:.6e}\n"
                           for slicer in ("even", "odd", "error"))
            return text, spice.values(text)
        runner.run_quick = run_quick
        return runner

    def test_known_codes(self):
        found = {"even": 118, "odd": 141, "error": 94}
        runner = self.runner(found)
        self.assertEqual(blocks.trim_search(runner, "cal", CODES, VDD, "Cidle pad 0 1f"), found)
        self.assertEqual(len(runner.bodies), TRIM_BITS)

    def test_unequal_codes_in_both_orders(self):
        for found in ({"even": 12, "odd": 240, "error": 129}, {"even": 240, "odd": 12, "error": 127}):
            self.assertEqual(blocks.trim_search(self.runner(found), "cal", CODES, VDD, "Cidle pad 0 1f"), found)

    def test_clocks_come_from_the_delay_line(self):
        runner = self.runner({"even": 118, "odd": 141, "error": 94})
        blocks.trim_search(runner, "cal", CODES, VDD, "Cidle pad 0 1f")
        body = runner.bodies[0]
        # the search's delay code, 32, is 100000
        self.assertEqual(blocks.SEARCH_DLY, 32)
        self.assertEqual(re.findall(r"(?m)^Vdly(\d) dly\d 0 (\S+)$", body),
                         [("5", "0.7"), ("4", "0"), ("3", "0"), ("2", "0"), ("1", "0"), ("0", "0")])
        self.assertRegex(body, r"(?m)^xdly clk_in clk0 clk180 dly5 dly4 dly3 dly2 dly1 dly0 vdd 0 delay_line_drawn$")
        self.assertRegex(body, r"(?m)^xdes d_e d_o e_even clk0 clk180 ")
        self.assertRegex(body, r"(?m)^xdiv clk0 wck_en ")
        self.assertNotRegex(body, r"(?m)^x\S+ \S+ clk(0|180) vdd 0 clock_driver$")

    def test_each_half_read_after_its_own_second_edge(self):
        runner = self.runner({"even": 118, "odd": 141, "error": 94})
        blocks.trim_search(runner, "cal", CODES, VDD, "Cidle pad 0 1f")
        body = runner.bodies[0]
        self.assertIn("meas tran t_even when v(clk0)=0.35 rise=2", body)
        self.assertIn("meas tran t_odd when v(clk180)=0.35 rise=2", body)
        # 1.8 UI, short of the same clock's next rising edge
        self.assertIn(f"let at = t_even + {1.8 * UI:.4e}\nmeas tran q_even find v(d_e) at=$&at\n"
                      "meas tran q_error find v(e_even) at=$&at", body)
        self.assertIn(f"let at = t_odd + {1.8 * UI:.4e}\nmeas tran q_odd find v(d_o) at=$&at", body)
        stop = float(re.search(r"(?m)^\.tran 2p (\S+)$", body)[1])
        self.assertGreater(stop, blocks.decks.CLOCK_START + 2 * blocks.SEARCH_CYCLES * UI)

    def test_undecided_latch_fails(self):
        with self.assertRaises(MeasurementError):
            blocks.trim_search(self.runner({"even": 118, "odd": 141, "error": 94}, q_high=0.35), "cal", CODES, VDD,
                               "Cidle pad 0 1f")

    def test_missing_decision_fails(self):
        runner = spice.Runner(tempfile.mkdtemp(prefix="havrix-test-"), "")

        def run_quick(name, body, expect=()):
            text = "q_even = 0.7\nq_odd = 0.0\n"
            found = spice.values(text)
            if missing := [name for name in expect if name not in found]:
                raise spice.SimulationError(f"{name}: no {', '.join(missing)}")
            return text, found
        runner.run_quick = run_quick
        with self.assertRaises(spice.SimulationError):
            blocks.trim_search(runner, "cal", CODES, VDD, "Cidle pad 0 1f")


if __name__ == "__main__":
    unittest.main()
