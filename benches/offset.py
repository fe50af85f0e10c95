#!/usr/bin/env python3
# ==============================================================================
# offset.py -- slicer offset before and after trim, seed loop
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, decks, measure, netlist, spice, stimulus  # noqa: E402
from benches.decks import UI  # noqa: E402
from model.receiver import TRIM_CENTRE, TRIM_MAX  # noqa: E402

SEEDS = range(101, 121)
SLICERS = ("even", "odd", "error")
RAMP_CYCLES = 12
RAMP_STEPS = 2.5
# second ramp over most of the received swing, for a slicer that the first one missed
WIDE_SPAN = 0.25


def reference_codes(vdd):
    """Codes of a calibrated slice: the reference nearest 0.722 VDD, a middle CTLE code, no taps."""
    return {"odt": 31, "vref_code": 0, "ctle_code": 4, "cal_short": 1, "tap_en": 0, "level": 0}


def ramp_thresholds(runner, name, codes, vdd, centre, span, gain, slicers=SLICERS):
    """Each slicer's (threshold referred to y, flipped), from one ramp of the pad through 50 ohm.

    The pad ramps from centre - span to centre + span over RAMP_CYCLES clock cycles. The first
    evaluation after the clocks start is left out, as in the trim search: no kick has yet moved the
    summer's outputs to where every later evaluation finds them.
    """
    start = decks.CLOCK_START
    stop = start + 2 * UI * (RAMP_CYCLES + 0.5)
    ramp = [(0.0, centre - span), (start, centre - span), (start + 2 * UI * RAMP_CYCLES, centre + span), (stop, centre + span)]
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd),
             decks.clocks(vdd, RAMP_CYCLES + 1), stimulus.pwl_source("Vsrc", "src", ramp), "Rsrc src pad 50",
             f".tran 2p {stop:.4e}", ".control", "run", "wrdata ramp.dat v(pad) v(d_e) v(d_o) v(e_even) v(clk0) v(clk180)",
             ".endc"]
    runner.run(name, "\n".join(lines))
    time, (pad, even, odd, error, clk0, clk180) = decks.wave(runner.table("ramp.dat", 6), 6)
    found = {}
    for slicer, decision, clock in (("even", even, clk0), ("odd", odd, clk180), ("error", error, clk0)):
        if slicer not in slicers:
            continue
        edges = measure.crossings(time, clock, vdd / 2, rising=True)
        edges = edges[(edges > start) & (edges + UI < time[-1])][1:]
        levels = measure.sample(time, pad, edges)
        decided = measure.logic_levels(measure.sample(time, decision, edges + UI * 0.9), vdd)
        found[slicer] = threshold_from_ramp(levels, decided, centre, gain, f"{name}, {slicer} slicer")
    return found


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


def nominal(corner, vdd):
    """Reference code, its volts and each slicer's trim step, on the slice with no draw."""
    folder = corner.folder / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_drawn.spice"
    cells.write_text(netlist.drawn(corner.netlist.read_text(), None)[0])
    runner = spice.Runner(folder, decks.includes(corner.header, cells, channels=False), {"vdd": vdd} | corner.params)
    volts = blocks.reference(runner, vdd)
    vref_code = int(np.argmin(np.abs(np.array(volts) - 0.722 * vdd)))
    codes = reference_codes(vdd) | {"vref_code": vref_code}
    found, _ = blocks.slicer_offsets(runner, codes, vdd, volts[vref_code])
    return codes, volts[vref_code], {slicer: found[slicer]["trim_step_v"] for slicer in SLICERS}, runner


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    codes, vref_volts, step, runner = nominal(corner, vdd)
    cpu = dict(runner.cpu_seconds)
    raw, residual, draws, railed = [], [], [], 0
    for seed in SEEDS:
        text, drawn = netlist.drawn(corner.netlist.read_text(), seed)
        draws += [value / sigma for copy in drawn.values() for _, value, sigma in copy]
        folder = corner.folder / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells_drawn.spice"
        cells.write_text(text)
        runner = spice.Runner(folder, decks.includes(corner.header, cells, channels=False), {"vdd": vdd} | corner.params)

        # trim under calibration conditions; a search that ends at a rail leaves its slicer untrimmed
        # as far as the range allows, and the residual below shows what is left
        at_zero = blocks.trim_search(runner, "cal", codes, vdd, "Cidle pad 0 1f")
        gain = blocks.dc_gain(runner, codes | {"cal_short": 0}, vdd, vref_volts, 0.02)
        railed += sum(code in (0, TRIM_MAX) for code in at_zero.values())
        trimmed = codes | {"trim_even": at_zero["even"], "trim_odd": at_zero["odd"], "trim_err": at_zero["error"]}
        raw += [-(at_zero[slicer] + 0.5 - TRIM_CENTRE) * step[slicer] for slicer in SLICERS]

        # residual through the real input path: calibration switch open, pad from 50 ohm
        span = RAMP_STEPS * max(step.values()) / gain
        thresholds = ramp_thresholds(runner, "residual", trimmed | {"cal_short": 0}, vdd, vref_volts, span, gain)
        if missed := [slicer for slicer, (_, flipped) in thresholds.items() if not flipped]:
            wide = ramp_thresholds(runner, "residual_wide", trimmed | {"cal_short": 0}, vdd, vref_volts,
                                   WIDE_SPAN * vdd, gain, missed)
            thresholds = {slicer: wide[slicer] if not flipped else (value, flipped)
                          for slicer, (value, flipped) in thresholds.items()}
        residual += [value for value, _ in thresholds.values()]
        for name, seconds in runner.cpu_seconds.items():
            cpu[name] = cpu.get(name, 0.0) + seconds
        print(f"# seed {seed}: trims {at_zero}, residual mV " + ", ".join(
            f"{slicer} {value * 1e3:.2f}{'' if flipped else ' (no flip in the ramp: a bound)'}"
            for slicer, (value, flipped) in thresholds.items()), flush=True)

    raw, residual = np.array(raw), np.array(residual)
    print(f"residual_mv = {np.max(np.abs(residual)) * 1e3:.4g}")
    print(f"samples = {len(SEEDS)}")
    print(f"sigma_1fin_mv = {netlist.SIGMA_1FIN * 1e3:.4g}")
    print(f"sigma_1fin_drawn_mv = {np.std(draws) * netlist.SIGMA_1FIN * 1e3:.4g}")
    print(f"raw_sigma_mv = {np.std(raw) * 1e3:.4g}")
    print(f"raw_max_mv = {np.max(np.abs(raw)) * 1e3:.4g}")
    print(f"trim_step_mv = {max(step.values()) * 1e3:.4g}")
    # a trim at a rail gives its raw offset only as a bound, so the raw figures are then lower bounds
    print(f"trims_at_range_end = {railed}")
    print("# ngspice CPU s by deck: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(cpu.items(), key=lambda item: -item[1])))
    print(f"cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError, OSError) as error:
        print(f"offset.py failed: {error}", file=sys.stderr)
        sys.exit(1)
