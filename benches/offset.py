#!/usr/bin/env python3
# ==============================================================================
# offset.py -- slicer offset before and after trim, seed loop
# ==============================================================================

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, decks, measure, netlist, spice, stimulus  # noqa: E402
from benches.decks import UI  # noqa: E402
from model.receiver import TRIM_CENTRE, TRIM_MAX  # noqa: E402

SEEDS         = range(101, 121)
SLICERS       = ("even", "odd", "error")
KEYS          = {"even": "trim_even", "odd": "trim_odd", "error": "trim_err"}
RAMP_CYCLES   = 7
# half-span of the residual ramp at y; a slicer that it misses is read on the windows beside it
RAMP_SPAN_Y   = 5e-3
MORE_WINDOWS  = 3
# first clock edge of the offset decks
START         = 20e-12
# y change between the two pad levels of the trim step, and the pad's largest excursion from vref
STEP_SPAN_Y   = 0.1
PAD_SHIFT_MAX = 0.17

# The operating point goes straight to source stepping, which takes about 90 iterations here
# against 600 for ngspice's default route through dynamic gmin stepping, and the transient takes
# steps of up to QUICK_STEP, not the 2 ps print step. A deck that fails that way runs again with
# ngspice's defaults. 4 ps stopped on a time step too small at the termination legs.
QUICK_OP   = ".option noopiter gminsteps=0"
QUICK_STEP = "2.5p"


def reference_codes(vdd):
    """Codes of a calibrated slice: the reference nearest 0.722 VDD, a middle CTLE code, no taps."""
    return {"odt": 31, "vref_code": 0, "ctle_code": 4, "cal_short": 1, "tap_en": 0, "level": 0}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class Decks:
    """Runs the offset decks of one slice, each first with the quick operating point and step."""

    def __init__(self, runner):
        self.runner = runner
        self.retried = []

    def run(self, name, body, expect=()):
        quick = re.sub(r"^(\.tran \S+ \S+)$", rf"\1 0 {QUICK_STEP}", body, flags=re.M)
        try:
            return self.runner.run(name, f"{QUICK_OP}\n{quick}", expect)
        except spice.SimulationError:
            self.retried.append(name)
            return self.runner.run(name, body, expect)

    # the block decks that ask for the quick operating point take this class's own route
    run_quick = run


def decisions(slice_decks, name, codes, vdd, pad_source):
    """One evaluation of each of the three slicers at the codes given. Returns {slicer: 0 or 1}.

    The first evaluation after the clocks start is left out, as in the calibration: no kick has yet
    moved the summer outputs to where every later one finds them. The even half's latches are read
    1.8 UI after their edge. The deck ends just before the odd half's clock falls, so the odd
    slicer's own StrongARM outputs give its decision. Near its threshold a StrongARM can still be
    resolving there, and the deck then runs again up to 1.8 UI after the odd edge, where the latch
    is read.
    """
    even_at, odd_at = START + 3.8 * UI, START + 3.97 * UI
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd), decks.clocks(vdd, 2, START),
             pad_source, f".tran 2p {START + 4.0 * UI:.4e}", ".control", "run",
             f"meas tran q_even find v(d_e) at={even_at:.4e}", f"meas tran q_error find v(e_even) at={even_at:.4e}",
             f"meas tran odd_p find v(xslc_o.out_p) at={odd_at:.4e}",
             f"meas tran odd_n find v(xslc_o.out_n) at={odd_at:.4e}", ".endc"]
    _, found = slice_decks.run(name, "\n".join(lines), ["q_even", "q_error", "odd_p", "odd_n"])
    decided = {slicer: int(measure.logic_levels([found[f"q_{slicer}"]], vdd)[0]) for slicer in ("even", "error")}
    odd = strongarm_decision(found["odd_p"], found["odd_n"], vdd)
    if odd is None:
        lines[5] = f".tran 2p {START + 4.85 * UI:.4e}"
        lines[-3:-1] = [f"meas tran q_odd find v(d_o) at={START + 4.8 * UI:.4e}"]
        _, found = slice_decks.run(f"{name}_late", "\n".join(lines), ["q_odd"])
        odd = int(measure.logic_levels([found["q_odd"]], vdd)[0])
    return decided | {"odd": odd}


def strongarm_decision(out_p, out_n, vdd):
    """1 when out_p has fallen, 0 when out_n has, None while the two lie within half the supply."""
    if not all(np.isfinite(value) and -0.1 * vdd < value < 1.1 * vdd for value in (out_p, out_n)):
        raise spice.SimulationError(f"StrongARM outputs {out_p} and {out_n} lie outside the supply")
    if abs(out_p - out_n) < 0.5 * vdd:
        return None
    return int(out_p < out_n)


# ------------------------------------------------------------------------------
# Trim searches
# ------------------------------------------------------------------------------

def search(slice_decks, name, codes, vdd, pad_source, lowest=0, bits=decks.TRIM_BITS):
    """Successive approximation of the three trims at once: each the highest code that still decides one.

    The search covers the codes lowest to lowest + 2**bits - 1.
    """
    found = {slicer: lowest for slicer in SLICERS}
    for bit in reversed(range(bits)):
        trial = {slicer: found[slicer] | 1 << bit for slicer in SLICERS}
        decided = decisions(slice_decks, f"{name}_b{bit}", codes | {KEYS[slicer]: trial[slicer] for slicer in SLICERS},
                            vdd, pad_source)
        for slicer in SLICERS:
            if decided[slicer]:
                found[slicer] = trial[slicer]
    return found


def trim_steps(above, below, y_span):
    """Each slicer's trim step (y per code) from searches with the pad above and below vref.

    y_span is the change of y from the lower pad level to the upper one. Both searches must end
    inside the range, and the upper one on the higher code.
    """
    if not y_span > 0:
        raise spice.SimulationError(f"trim step: the pad levels give a y span of {y_span}, not positive")
    steps = {}
    for slicer in SLICERS:
        if slicer not in above or slicer not in below:
            raise spice.SimulationError(f"trim step: no search result for the {slicer} slicer")
        if {above[slicer], below[slicer]} & {0, TRIM_MAX}:
            raise spice.SimulationError(f"trim step: a search of the {slicer} slicer ended at a range end "
                                        f"({below[slicer]} below vref, {above[slicer]} above)")
        if above[slicer] <= below[slicer]:
            raise spice.SimulationError(f"trim step: the {slicer} slicer's trim does not raise its threshold "
                                        f"({below[slicer]} below vref, {above[slicer]} above)")
        steps[slicer] = y_span / (above[slicer] - below[slicer])
    return steps


# ------------------------------------------------------------------------------
# Residual ramps
# ------------------------------------------------------------------------------

def ramp_thresholds(slice_decks, name, codes, vdd, centre, span, gain, slicers=SLICERS, reference=None):
    """Each slicer's (threshold referred to y, flipped), from one ramp of the pad through 50 ohm.

    The pad ramps from centre - span to centre + span over RAMP_CYCLES clock cycles, and thresholds
    are taken from the pad level reference (centre unless given). The first evaluation after the
    clocks start is left out, as in the trim search: no kick has yet moved the summer's outputs to
    where every later evaluation finds them.
    """
    start = START
    stop = start + 2 * UI * (RAMP_CYCLES + 0.5)
    ramp = [(0.0, centre - span), (start, centre - span), (start + 2 * UI * RAMP_CYCLES, centre + span), (stop, centre + span)]
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd),
             decks.clocks(vdd, RAMP_CYCLES + 1, START), stimulus.pwl_source("Vsrc", "src", ramp), "Rsrc src pad 50",
             f".tran 2p {stop:.4e}", ".control", "run", "wrdata ramp.dat v(pad) v(d_e) v(d_o) v(e_even) v(clk0) v(clk180)",
             ".endc"]
    slice_decks.run(name, "\n".join(lines))
    time, (pad, even, odd, error, clk0, clk180) = decks.wave(slice_decks.runner.table("ramp.dat", 6), 6)
    found = {}
    for slicer, decision, clock in (("even", even, clk0), ("odd", odd, clk180), ("error", error, clk0)):
        if slicer not in slicers:
            continue
        edges = measure.crossings(time, clock, vdd / 2, rising=True)
        edges = edges[(edges > start) & (edges + UI < time[-1])][1:]
        levels = measure.sample(time, pad, edges)
        decided = measure.logic_levels(measure.sample(time, decision, edges + UI * 0.9), vdd)
        found[slicer] = threshold_from_ramp(levels, decided, centre if reference is None else reference, gain,
                                            f"{name}, {slicer} slicer")
    return found


def residuals(slice_decks, codes, vdd, centre, gain):
    """Each trimmed slicer's (threshold referred to y, flipped) through the real input path.

    A slicer that does not flip on the first ramp is read on the windows beside it, one at a time
    in the direction of its bound, and is left as a bound after MORE_WINDOWS of them.
    """
    span = RAMP_SPAN_Y / gain
    found = ramp_thresholds(slice_decks, "residual", codes, vdd, centre, span, gain)
    windows = {slicer: 0 for slicer in SLICERS}
    moves = {slicer: 0 for slicer in SLICERS}
    for attempt in range(MORE_WINDOWS):
        targets, border = window_moves(found, windows, moves, RAMP_SPAN_Y)
        found |= {slicer: (value, True) for slicer, value in border.items()}
        for window in sorted(set(targets.values())):
            slicers = [slicer for slicer, target in targets.items() if target == window]
            found |= ramp_thresholds(slice_decks, f"residual_window{window:+d}", codes, vdd,
                                     centre + 2 * window * span, span, gain, slicers, centre)
        for slicer, window in targets.items():
            moves[slicer] = window - windows[slicer]
            windows[slicer] = window
        # A threshold found between two windows lies within one ramp step of its estimate, because
        # each ramp leaves out its first evaluation; one more ramp, half as wide, places it.
        for index, value in enumerate(sorted(set(border.values()))):
            slicers = [slicer for slicer, border_value in border.items() if border_value == value]
            fine = ramp_thresholds(slice_decks, f"residual_border{attempt}{index}", codes, vdd,
                                   centre + value / gain, span / 2, gain, slicers, centre)
            found |= {slicer: result for slicer, result in fine.items() if result[1]}
    return found


def window_moves(found, windows, moves, span_y):
    """Where each slicer that gave only a bound is read next, in windows 2 span_y wide at y.

    found maps a slicer to (threshold or bound referred to y, flipped), windows to the window it was
    read on (0 centred on vref, k centred 2 k span_y above) and moves to the step that brought it
    there. A slicer moves one window towards its bound. One whose bound points back to the window it
    came from has its threshold between the last evaluation of the lower window and the first of the
    upper one, whose middle lies half a ramp step above the border for either half, and is returned
    in the second dict instead.
    """
    targets, border = {}, {}
    for slicer, (value, flipped) in found.items():
        if flipped:
            continue
        middle = 2 * windows[slicer] * span_y
        if value == middle:
            raise spice.SimulationError(f"the {slicer} slicer's bound lies on the middle of its ramp")
        direction = 1 if value > middle else -1
        if moves[slicer] == -direction:
            border[slicer] = middle + direction * span_y + span_y / RAMP_CYCLES
        else:
            targets[slicer] = windows[slicer] + direction
    return targets, border


def threshold_from_ramp(levels, decided, centre, gain, what):
    """(threshold referred to y, flipped) from the pad levels of a rising ramp and the decisions there.

    Near its threshold a StrongARM can answer both ways, because its last decision moves it by a few
    mV, so the count of zeros places the flip where a clean step would put it. A slicer that never
    flips gets the ramp's end as a bound (flipped False). One that answers one at the bottom and zero
    at the top fails.
    """
    levels, decided = np.asarray(levels, float), np.asarray(decided)
    if levels.size < 2 or levels.shape != decided.shape or np.any(np.diff(levels) <= 0):
        raise spice.SimulationError(f"{what}: the ramp's levels must rise, one decision each")
    if not set(np.unique(decided)) <= {0, 1}:
        raise spice.SimulationError(f"{what}: decisions must be 0 or 1")
    if decided[0] == 1 and decided[-1] == 0:
        raise spice.SimulationError(f"{what}: decides against the ramp")
    if decided[0] == decided[-1]:
        # all ones means the threshold lies below the ramp
        return ((levels[0] if decided[0] else levels[-1]) - centre) * gain, False
    flip = int(np.count_nonzero(decided == 0))
    return ((levels[flip - 1] + levels[flip]) / 2 - centre) * gain, True


# ------------------------------------------------------------------------------
# Seed loop
# ------------------------------------------------------------------------------

def nominal(corner, vdd):
    """Codes, vref, front-end gain and each slicer's trim step (y per code) on the slice with no draw.

    The trim step comes from two searches with the pad driven from 50 ohm on either side of vref, far
    enough apart to move y by STEP_SPAN_Y at the measured gain.
    """
    folder = corner.folder / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_drawn.spice"
    cells.write_text(netlist.drawn(corner.netlist.read_text(), None)[0])
    runner = spice.Runner(folder, decks.includes(corner.header, cells, channels=False), {"vdd": vdd} | corner.params)
    slice_decks = Decks(runner)
    volts = blocks.reference(slice_decks, vdd)
    vref_code = int(np.argmin(np.abs(np.array(volts) - 0.722 * vdd)))
    vref_volts = volts[vref_code]
    codes = reference_codes(vdd) | {"vref_code": vref_code}
    driven = codes | {"cal_short": 0}

    gain = blocks.dc_gain(slice_decks, driven, vdd, vref_volts, 0.02)
    if not gain > 0:
        raise spice.SimulationError(f"nominal slice: the front end's gain is {gain}, not positive")
    shift = min(STEP_SPAN_Y / 2 / gain, PAD_SHIFT_MAX)

    # with no draw each pad level puts its code in its own half of the range, so each search takes
    # one step less; a code at the inner end of its half means that this did not hold
    half = decks.TRIM_BITS - 1
    above = search(slice_decks, "above", driven, vdd, f"Vsrc src 0 {vref_volts + shift}\nRsrc src pad 50",
                   TRIM_CENTRE, half)
    below = search(slice_decks, "below", driven, vdd, f"Vsrc src 0 {vref_volts - shift}\nRsrc src pad 50", 0, half)
    if inner := [slicer for slicer in SLICERS if above[slicer] == TRIM_CENTRE or below[slicer] == TRIM_CENTRE - 1]:
        raise spice.SimulationError(f"nominal slice: the trim step's searches of the {', '.join(inner)} slicer "
                                    f"ended at the centre ({below} below vref, {above} above)")
    step = trim_steps(above, below, 2 * shift * gain)
    return codes, vref_volts, gain, step, slice_decks


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    codes, vref_volts, nominal_gain, step, slice_decks = nominal(corner, vdd)
    print(f"# nominal slice: vref {vref_volts * 1e3:.1f} mV, gain {nominal_gain:.4f}, trim steps mV " +
          ", ".join(f"{slicer} {value * 1e3:.3f}" for slicer, value in step.items()), flush=True)
    cpu, retried = dict(slice_decks.runner.cpu_seconds), list(slice_decks.retried)
    raw, residual, draws, railed = [], [], [], 0
    for seed in SEEDS:
        text, drawn = netlist.drawn(corner.netlist.read_text(), seed)
        draws += [value / sigma for copy in drawn.values() for _, value, sigma in copy]
        folder = corner.folder / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells_drawn.spice"
        cells.write_text(text)
        runner = spice.Runner(folder, decks.includes(corner.header, cells, channels=False), {"vdd": vdd} | corner.params)
        seed_decks = Decks(runner)

        # trim under calibration conditions; a search that ends at a rail leaves its slicer untrimmed
        # as far as the range allows, and the residual below shows what is left
        at_zero = search(seed_decks, "cal", codes, vdd, "Cidle pad 0 1f")
        gain = blocks.dc_gain(seed_decks, codes | {"cal_short": 0}, vdd, vref_volts, 0.02)
        railed += sum(code in (0, TRIM_MAX) for code in at_zero.values())
        trimmed = codes | {KEYS[slicer]: at_zero[slicer] for slicer in SLICERS}
        raw += [-(at_zero[slicer] + 0.5 - TRIM_CENTRE) * step[slicer] for slicer in SLICERS]

        # residual through the real input path: calibration switch open, pad from 50 ohm
        thresholds = residuals(seed_decks, trimmed | {"cal_short": 0}, vdd, vref_volts, gain)
        residual += [value for value, _ in thresholds.values()]
        for name, seconds in runner.cpu_seconds.items():
            cpu[name] = cpu.get(name, 0.0) + seconds
        retried += [f"seed{seed}/{name}" for name in seed_decks.retried]
        print(f"# seed {seed}: trims {at_zero}, residual mV " + ", ".join(
            f"{slicer} {value * 1e3:.2f}{'' if flipped else ' (no flip in the ramp: a bound)'}"
            for slicer, (value, flipped) in thresholds.items()), flush=True)

    raw, residual = np.array(raw), np.array(residual)
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice = sum(cpu.values())
    print(f"residual_mv = {np.max(np.abs(residual)) * 1e3:.4g}")
    print(f"samples = {len(SEEDS)}")
    print(f"sigma_1fin_mv = {netlist.SIGMA_1FIN * 1e3:.4g}")
    print(f"sigma_1fin_drawn_mv = {np.std(draws) * netlist.SIGMA_1FIN * 1e3:.4g}")
    print(f"raw_sigma_mv = {np.std(raw) * 1e3:.4g}")
    print(f"raw_max_mv = {np.max(np.abs(raw)) * 1e3:.4g}")
    print(f"trim_step_mv = {max(step.values()) * 1e3:.4g}")
    print(f"trim_range_mv = {min(step.values()) * TRIM_CENTRE * 1e3:.4g}")
    print(f"trim_range_sigmas = {min(step.values()) * TRIM_CENTRE / np.std(raw):.4g}")
    # a trim at a range end gives its raw offset only as a bound, so the raw figures are then lower bounds
    print(f"trims_at_range_end = {railed}")
    if retried:
        print(f"# ran again with ngspice's defaults: {len(retried)} decks, {', '.join(retried)}")
    print("# ngspice CPU s by deck: " + ", ".join(f"{name} {seconds:.0f}"
                                                for name, seconds in sorted(cpu.items(), key=lambda item: -item[1])[:8]))
    print(f"cpu_s = {ngspice + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError, OSError) as error:
        print(f"offset.py failed: {error}", file=sys.stderr)
        sys.exit(1)
