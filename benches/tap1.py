#!/usr/bin/env python3
# ==============================================================================
# tap1.py -- tap-1 settling, kick and clock spacing of the tap1 deck
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

UI = 1 / 12e9
# the summer is read this long before its clock's 50 % crossing, where integration starts
LEAD = 10e-12
# the final value is the mean over this span, ending two slots after the launch at the read instant
FINAL_SPAN = 30e-12
BAND = 0.1
# the slicer has decided once its integration nodes, or its regenerating output nodes, are this
# far apart. For a 20 mV input the integration nodes of this slicer peak at 27 to 40 mV apart
# before regeneration pulls both down, so there the output nodes mark the split.
SPLIT = 0.050
# the input counts as held where the pad source moves less than this
HELD = 1e-4
VIN = 0.020
VIN_TOLERANCE = 0.002
STEP_LEAST = 0.050

COLUMNS = ("vdd", "src", "clk0", "clk180", "ye", "yo", "int_e", "int_o", "out_e", "out_o", "d_e", "d_o")
CLOCK_COLUMNS = ("vdd", "clk0", "clk180")
# the note that the deck leaves, with its reason, where it stopped before the measured run
STOP_NOTE = "tap1_stopped.txt"
# launch slot: the half that launches and its decision
LAUNCHES = {0: ("even", -1), 4: ("even", 1), 11: ("odd", 1), 15: ("odd", -1)}
# every decision of the pattern from slot 0; slots 2, 3, 9 and 10 have no clock edge
DECISIONS = {0: -1, 1: -1, 4: 1, 5: -1, 6: 1, 7: -1, 8: -1, 11: 1, 12: -1, 13: 1, 14: -1, 15: -1, 16: -1}
# kick is read on the edges from the first launch to the last receiving edge
KICK_SLOTS = (0, 16)
OTHER = {"even": "odd", "odd": "even"}
# clock spacing is read from these clk0 edges of the calibration run, each of which the source follows
# with a falling edge one UI later and the run with another clk0 edge
SPACING_SLOTS = (0, 4, 6, 12)


class Stopped(MeasurementError):
    """The deck stopped before its measured run and said why."""


# ------------------------------------------------------------------------------
# Table and slots
# ------------------------------------------------------------------------------

def load(path, columns):
    """A wrdata table of the deck as (time, {column: values})."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name} can't be read: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasurementError(f"{path.name}: expected {len(columns)} vectors, found {data.shape[1] / 2:g}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def read_table(path):
    """The measured run's table as (time, {column: values}). Raises Stopped where the deck left its
    stop note in place of the table."""
    path = Path(path)
    note = path.with_name(STOP_NOTE)
    if note.is_file():
        if path.exists():
            raise MeasurementError(f"both {path.name} and the deck's stop note {note.name} are there")
        reason = note.read_text(errors="replace").strip() or "no reason given"
        raise Stopped(f"the deck stopped before its measured run: {reason}")
    return load(path, COLUMNS)


def read_clocks(path):
    """The calibration run's clock table as (time, {column: values})."""
    return load(path, CLOCK_COLUMNS)


def slots(time, clk0, clk180, vdd):
    """{slot: time} of every rising 50 % crossing from slot 0, the second rising edge of clk0; slot k
    lies near slot 0 + k*UI, even slots on clk0. The pulse ahead of slot 0 is left out."""
    even = measure.crossings(time, clk0, vdd / 2)
    odd = measure.crossings(time, clk180, vdd / 2)
    if even.size < 2:
        raise MeasurementError("clk0 rises fewer than twice")
    first = even[1]
    found = {}
    for parity, edges in ((0, even), (1, odd)):
        for edge in edges[edges > first - UI / 2]:
            slot = int(round((edge - first) / UI))
            if slot % 2 != parity or abs(edge - first - slot * UI) > UI / 4 or slot in found:
                raise MeasurementError(f"a clock edge at {edge * 1e12:.1f} ps lies off the slot grid")
            found[slot] = float(edge)
    return dict(sorted(found.items()))


def half_of(slot):
    return "even" if slot % 2 == 0 else "odd"


# ------------------------------------------------------------------------------
# Clock spacing
# ------------------------------------------------------------------------------

def clock_spacing(time, waves):
    """Time from each clk0 rising 50 % crossing of SPACING_SLOTS to the next rising crossing of
    clk180, as {slot: spacing}. Slots count from the second rising edge of clk0."""
    vdd = float(np.median(waves["vdd"]))
    even = measure.crossings(time, waves["clk0"], vdd / 2)
    odd = measure.crossings(time, waves["clk180"], vdd / 2)
    if even.size < 2:
        raise MeasurementError("clk0 rises fewer than twice")
    first = even[1]
    spacing = {}
    for edge in even[1:]:
        slot = int(round((edge - first) / UI))
        if abs(edge - first - slot * UI) > UI / 4:
            raise MeasurementError(f"a clk0 edge at {edge * 1e12:.1f} ps lies off the slot grid")
        if slot in SPACING_SLOTS:
            later = odd[odd > edge]
            if not later.size:
                raise MeasurementError(f"clk180 never rises after the clk0 edge of slot {slot}")
            spacing[slot] = float(later[0] - edge)
    if missing := [slot for slot in SPACING_SLOTS if slot not in spacing]:
        raise MeasurementError(f"clk0 has no edge at slot {', '.join(map(str, missing))}")
    return spacing


def farthest_from_ui(spacing):
    """The spacing farthest from one UI, either way; refuses an empty set."""
    if not spacing:
        raise MeasurementError("no clock spacing to pick from")
    return max(spacing.values(), key=lambda value: abs(value - UI))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def mean_over(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("an averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settling(time, y, launch, read, final_end):
    """Tap-1 step of one summer: (settling time from launch, settled share at read, start, step).

    The start is y at launch - LEAD and the final value the mean over FINAL_SPAN up to final_end.
    The settling time runs to the last instant in [launch, read] at which y enters the band of
    BAND times the step around its final value; y must be inside the band at read.
    """
    start = float(measure.sample(time, y, [launch - LEAD])[0])
    final = mean_over(time, y, final_end - FINAL_SPAN, final_end)
    step = final - start
    if step == 0:
        raise MeasurementError("a tap-1 step of zero")
    window = (time > launch) & (time < read)
    grid = np.concatenate([[launch], time[window], [read]])
    error = np.abs(np.interp(grid, time, y) - final) / abs(step)
    if error[-1] > BAND:
        raise MeasurementError(f"the summer is {error[-1]:.2f} of its step from its final value at the read instant")
    outside = np.flatnonzero(error > BAND)
    if not outside.size:
        raise MeasurementError("the summer never left its band after the launch")
    last = outside[-1]
    before, after = error[last], error[last + 1]
    entered = grid[last] + (before - BAND) / (before - after) * (grid[last + 1] - grid[last])
    share = (float(measure.sample(time, y, [read])[0]) - start) / step
    return entered - launch, share, start, step


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

def first_apart(time, difference, start, stop):
    """First instant in [start, stop] at which |difference| reaches SPLIT, or None."""
    window = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[window], [stop]])
    apart = np.abs(np.interp(grid, time, difference))
    if apart[0] >= SPLIT:
        raise MeasurementError(f"the slicer's nodes are already {apart[0] * 1e3:.0f} mV apart at "
                               f"{start * 1e12:.1f} ps, before its clock edge")
    beyond = np.flatnonzero(apart >= SPLIT)
    if not beyond.size:
        return None
    index = beyond[0]
    below, above = apart[index - 1], apart[index]
    return float(grid[index - 1] + (SPLIT - below) / (above - below) * (grid[index] - grid[index - 1]))


def split_time(time, integration, output, start, stop):
    """The split: the first instant in [start, stop] at which the integration nodes or the output
    nodes are SPLIT apart."""
    found = [instant for instant in (first_apart(time, integration, start, stop), first_apart(time, output, start, stop))
             if instant is not None]
    if not found:
        raise MeasurementError(f"the slicer's nodes never split after {start * 1e12:.1f} ps")
    return min(found)


def kick(time, y, integration, output, source, edge):
    """Largest move of y from edge - LEAD to the split, or None where the input was not held
    from a UI before that instant to the split."""
    start = edge - LEAD
    split = split_time(time, integration, output, start, edge + UI / 2)
    window = (time > start - UI) & (time < split)
    held = np.interp(np.concatenate([[start - UI], time[window], [split]]), time, source)
    if held.max() - held.min() > HELD:
        return None
    inside = (time > start) & (time < split)
    moved = np.interp(np.concatenate([[start], time[inside], [split]]), time, y)
    return float(np.max(np.abs(moved - moved[0])))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values, pick):
    """The worst of a {name: value} by pick (max or min); refuses an empty set."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    return pick(values.values())


def decisions(time, waves, edges, vdd):
    """Check that every decision of the pattern came out as planned."""
    for slot, wanted in DECISIONS.items():
        if slot not in edges:
            raise MeasurementError(f"slot {slot} has no clock edge")
        wave = waves["d_e"] if slot % 2 == 0 else waves["d_o"]
        level = measure.logic_levels(measure.sample(time, wave, [edges[slot] + UI - LEAD]), vdd)[0]
        if 2 * level - 1 != wanted:
            raise MeasurementError(f"the decision at slot {slot} is {2 * level - 1:+d}, the pattern needs {wanted:+d}")


def figures(time, waves):
    """Every figure of the deck's measured run, from its table. Any failed check raises."""
    vdd = float(np.median(waves["vdd"]))
    edges = slots(time, waves["clk0"], waves["clk180"], vdd)
    decisions(time, waves, edges, vdd)
    summer = {"even": waves["ye"], "odd": waves["yo"]}

    inputs, steps, settle, share = [], [], {"even": {}, "odd": {}}, {"even": {}, "odd": {}}
    for slot, (half, sign) in LAUNCHES.items():
        launch = edges[slot]
        vin = float(measure.sample(time, summer[half], [launch - LEAD])[0])
        if np.sign(vin) != sign:
            raise MeasurementError(f"the launch at slot {slot} reads {vin * 1e3:+.1f} mV against a {sign:+d} decision")
        inputs.append(abs(vin))
        target = OTHER[half]
        if slot + 1 not in edges:
            raise MeasurementError(f"slot {slot + 1} has no clock edge")
        time_taken, settled, _, step = settling(time, summer[target], launch, edges[slot + 1] - LEAD,
                                                launch + 2 * UI - LEAD)
        # a launch to - lifts the other summer, since the tap subtracts h1 times the decision
        if np.sign(step) != -sign:
            raise MeasurementError(f"the tap-1 step launched at slot {slot} has the wrong sign")
        steps.append(abs(step))
        settle[target][slot] = time_taken
        share[target][slot] = settled

    kicks = {"even": {}, "odd": {}}
    for slot, edge in edges.items():
        if KICK_SLOTS[0] <= slot <= KICK_SLOTS[1]:
            half = half_of(slot)
            tag = "e" if half == "even" else "o"
            moved = kick(time, summer[half], waves[f"int_{tag}"], waves[f"out_{tag}"], waves["src"], edge)
            if moved is not None:
                kicks[half][slot] = moved

    found = {"vin_min_mv": min(inputs) * 1e3, "vin_max_mv": max(inputs) * 1e3, "step_min_mv": min(steps) * 1e3,
             "settle_to_even_ps": worst(settle["even"], max) * 1e12, "settle_to_odd_ps": worst(settle["odd"], max) * 1e12,
             "f1_even": worst(share["even"], min), "f1_odd": worst(share["odd"], min),
             "kick_even_mv": worst(kicks["even"], max) * 1e3, "kick_odd_mv": worst(kicks["odd"], max) * 1e3}
    found["settle_ps"] = max(found["settle_to_even_ps"], found["settle_to_odd_ps"])
    found["kick_mv"] = max(found["kick_even_mv"], found["kick_odd_mv"])
    every = [value for half in share.values() for value in half.values()]
    found["fraction_low"], found["fraction_high"] = min(every), max(every)

    if abs(found["vin_min_mv"] - VIN * 1e3) > VIN_TOLERANCE * 1e3 or abs(found["vin_max_mv"] - VIN * 1e3) > VIN_TOLERANCE * 1e3:
        raise MeasurementError(f"slicer input at the launches {found['vin_min_mv']:.1f} to {found['vin_max_mv']:.1f} mV, "
                               f"not within {VIN_TOLERANCE * 1e3:g} mV of {VIN * 1e3:g} mV")
    if found["step_min_mv"] < STEP_LEAST * 1e3:
        raise MeasurementError(f"a tap-1 step of {found['step_min_mv']:.1f} mV, under {STEP_LEAST * 1e3:g} mV")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spacing = farthest_from_ui(clock_spacing(*read_clocks(folder / "tap1_clocks.dat")))
    except MeasurementError as error:
        print(f"tap1: {error}, no figures", flush=True)
        return 1
    print(f"clock_spacing_ps = {spacing * 1e12:.6g}", flush=True)

    try:
        found = figures(*read_table(folder / "tap1.dat"))
    except Stopped as reason:
        print(f"# tap1: {reason}, so the settling and kick figures are left out", flush=True)
        return 0
    except MeasurementError as error:
        print(f"tap1: {error}, no settling or kick figures", flush=True)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
