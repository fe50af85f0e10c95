# ==============================================================================
# eout.py -- error slicer threshold at the lane's codes
# ==============================================================================

import math

from benches import blocks, decks, measure
from benches.decks import UI

# the pad is searched from this far below vref up to VDD, the highest level it reaches in the lane
PAD_BELOW = 0.10
# halvings of that range, about 1.1 mV of pad and under 1 mV of y at the last
HALVINGS = 8
# eout is checked only where y lies this far from the threshold, beyond its measurement error and
# the kick that the slicers' decisions leave on the summer
DEAD_BAND = 10e-3
# bench clock periods on the delay line's input, and the rising clk0 edge whose decision is read
CLOCK_CYCLES = 4
READ_EDGE = 2


class Threshold:
    """The error slicer's threshold on y, or a bound on it.

    bound None: the decision turns from 0 to 1 at value. "above": it decided 0 at every pad level
    searched, up to y = value. "below": it decided 1 at every pad level searched, down to y = value.
    """

    def __init__(self, value, bound=None, spread=0.0):
        if bound not in (None, "above", "below"):
            raise measure.MeasurementError(f"no threshold bound {bound!r}")
        if not math.isfinite(value) or not math.isfinite(spread) or spread < 0:
            raise measure.MeasurementError(f"threshold {value} V with spread {spread} V is not a measurement")
        self.value, self.bound, self.spread = value, bound, spread

    def expected(self, y, band=DEAD_BAND):
        """The decision that y must give, or None where y lies too near the threshold or beyond a bound."""
        if not math.isfinite(y):
            raise measure.MeasurementError(f"y of {y} V at an error bit")
        if self.bound == "above":
            return 0 if y < self.value - band else None
        if self.bound == "below":
            return 1 if y > self.value + band else None
        return None if abs(y - self.value) < band else int(y > self.value)

    def __str__(self):
        if self.bound == "above":
            return f"above {self.value * 1e3:.1f} mV (decided 0 at every pad level up to VDD)"
        if self.bound == "below":
            return f"below {self.value * 1e3:.1f} mV (decided 1 at every pad level searched)"
        return f"{self.value * 1e3:.1f} mV +- {self.spread * 1e3:.1f} mV"


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _checked(answer, pad):
    """A decide() answer as (decision, y), refusing anything else."""
    try:
        decision, y = answer
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"pad search: answer {answer!r} at {pad:.4f} V is not (decision, y)") from None
    if isinstance(decision, bool) or decision not in (0, 1):
        raise measure.MeasurementError(f"pad search: decision {decision!r} at {pad:.4f} V is not 0 or 1")
    if isinstance(y, bool) or not isinstance(y, (int, float)) or not math.isfinite(y):
        raise measure.MeasurementError(f"pad search: y {y!r} at {pad:.4f} V is not a number")
    return int(decision), float(y)


def search(decide, low, high, halvings=HALVINGS):
    """The Threshold from decide(pad, name) -> (decision, y), between pad levels low and high.

    Both ends are decided first. Where both give the same decision the threshold lies beyond the
    range and a bound is returned. Otherwise the pad is halved until the bracket is halvings deep,
    and the threshold is the middle of y at the bracket's two ends.
    """
    if not low < high or halvings < 1:
        raise measure.MeasurementError(f"pad search from {low} to {high} V in {halvings} halvings")
    bottom = _checked(decide(low, "low"), low)
    top = _checked(decide(high, "high"), high)
    if not top[1] > bottom[1]:
        raise measure.MeasurementError(f"pad search: y is {bottom[1] * 1e3:.1f} mV at {low:.3f} V and "
                                       f"{top[1] * 1e3:.1f} mV at {high:.3f} V, so it does not rise with the pad")
    if (bottom[0], top[0]) == (1, 0):
        raise measure.MeasurementError(f"pad search: the error slicer decided 1 at {low:.3f} V and 0 at {high:.3f} V")
    if bottom[0] == top[0] == 0:
        return Threshold(top[1], "above")
    if bottom[0] == top[0] == 1:
        return Threshold(bottom[1], "below")

    for step in range(halvings):
        middle = (low + high) / 2
        decision, y = _checked(decide(middle, str(step)), middle)
        if decision:
            high, top = middle, (decision, y)
        else:
            low, bottom = middle, (decision, y)
    return Threshold((bottom[1] + top[1]) / 2, spread=abs(top[1] - bottom[1]) / 2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def lane_clocks(codes, vdd, cycles=CLOCK_CYCLES):
    """clk0 and clk180 from the slice's own delay line at the lane's dly code (see blocks.slice_clocks)."""
    if "dly" not in codes:
        raise measure.MeasurementError("the error slicer's search needs the lane's dly code")
    return blocks.slice_clocks(codes["dly"], vdd, cycles)


def decision(runner, name, codes, vdd, pad):
    """The error slicer's decision at the second rising clk0 edge with the pad held at pad, read at
    that edge's falling half, and y at the rising 50 % crossing, where the lane reads it.

    The first edge is left out, as in the trim searches: no kick has yet moved the summer outputs
    to where every later one finds them.
    """
    stop = decks.CLOCK_START + (2 * CLOCK_CYCLES + 0.5) * UI
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd), lane_clocks(codes, vdd),
             f"Vsrc src 0 {pad:.6f}", "Rsrc src pad 50", f".tran 2p {stop:.4e}", ".control", "run",
             "let y = v(sum_e_p)-v(sum_e_n)",
             f"meas tran y_edge find y when v(clk0)={vdd / 2:.6g} rise={READ_EDGE}",
             f"meas tran q_error find v(e_even) when v(clk0)={vdd / 2:.6g} fall={READ_EDGE}", ".endc"]
    _, found = runner.run_quick(name, "\n".join(lines), ["y_edge", "q_error"])
    return int(measure.logic_levels([found["q_error"]], vdd)[0]), found["y_edge"]


def threshold(runner, codes, vdd, vref_volts):
    """The error slicer's Threshold on y at the lane's trim and level codes.

    The termination is off and the pad is driven from 50 ohm, taps off, as in the block runs'
    trim searches, but the clocks come from the delay line as in the lane.
    """
    driven = codes | {"odt": 31, "cal_short": 0, "tap_en": 0}
    return search(lambda pad, name: decision(runner, f"error_level_{name}", driven, vdd, pad),
                  vref_volts - PAD_BELOW, vdd)


def check(pairs, threshold, band=DEAD_BAND):
    """(checked, mismatches) of (eout, y) pairs against the threshold; pairs too near it are left out.

    A pair whose eout is not 0 or 1 fails, and so does a run in which no pair could be checked.
    """
    checked = mismatches = 0
    for eout, y in pairs:
        if isinstance(eout, bool) or eout not in (0, 1):
            raise measure.MeasurementError(f"eout {eout!r} is not 0 or 1")
        wanted = threshold.expected(y, band)
        if wanted is None:
            continue
        checked += 1
        mismatches += int(eout != wanted)
    if not checked:
        raise measure.MeasurementError(f"no eout could be checked against the error slicer's threshold, {threshold}")
    return checked, mismatches
