# ==============================================================================
# test_trim_sweep.py -- the step unit's trim searches on binomial counts
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import training  # noqa: E402
from test_lane import Verdicts  # noqa: E402
from tests.trim_refusals import crossing_chance, refusal_count_tail, refusal_probability  # noqa: E402

OP_INIT, OP_SEARCH, OP_ACCEPT = 0, 1, 2
SLOTS = 8
TRIM_BITS = 8
LAST_TRIM_STEP = TRIM_BITS + 1
WALK_STEPS = 3
LAST_STEP = LAST_TRIM_STEP + WALK_STEPS

# sweep of the crossing across one code, for the data slicers' counts and the error slicer's
SAMPLES = (2048, 512)
SLOPES = (0.5, 1.0, 2.0, 4.0)
FRACTIONS = (0.0, 0.25, 0.5, 0.75)
BATCHES = 26
SWEEP_SEED = 41
# a healthy rule exceeds the bound with at most this probability
BOUND_RISK = 1e-6
TAIL_LIMIT = 64


def sweep_points():
    """Every point of the sweep, each with its own whole code below the crossing."""
    generator = np.random.default_rng(SWEEP_SEED)
    points = []
    for samples in SAMPLES:
        for slope in SLOPES:
            for fraction in FRACTIONS:
                base = int(generator.integers(16, 240))
                points.append({"samples": samples, "slope": slope, "crossing": base + fraction})
    return points


def refusal_bound(new, old, searches):
    """The fewest refusals that a healthy rule exceeds with at most BOUND_RISK, and the chance that
    the rule without the walk stays within it."""
    tail = refusal_count_tail(new, searches, TAIL_LIMIT)
    within = [count for count in range(TAIL_LIMIT) if 1.0 - tail[:count + 1].sum() <= BOUND_RISK]
    if not within:
        raise ValueError(f"no bound below {TAIL_LIMIT} refusals holds the rule's odds")
    return within[0], float(refusal_count_tail(old, searches, TAIL_LIMIT)[:within[0] + 1].sum())


class Slot:
    """One search of a batch, as the slice and the lane's schedule hold it."""

    def __init__(self):
        self.trim = 0
        self.last = 0
        self.settled = False
        self.refused = False
        self.taken = []


async def unit_turn(dut, op, step, samples, slot, count):
    """One slice's turn at the end of a step; returns whether its trim moved toward half."""
    dut.op.value = op
    dut.step.value = step
    dut.last_step.value = int(step == LAST_STEP)
    dut.error_slicer.value = int(samples == 512)
    dut.count.value = count
    dut.last.value = slot.last
    dut.trim.value = slot.trim
    dut.taking.value = int(not slot.refused)
    dut.fire.value = 1
    await ReadOnly()
    load = int(dut.trim_load.value)
    following = int(dut.trim_next.value)
    accepted = int(dut.trims_accepted.value)
    refused = int(dut.trim_refused.value)
    moved = int(dut.code_moved.value)
    await RisingEdge(dut.clk)

    problems = []
    if slot.refused:
        return False, problems
    if op != OP_INIT and not slot.settled:
        slot.taken.append((slot.trim, count))
    if slot.settled and op == OP_ACCEPT and (load or accepted or refused or moved):
        problems.append(f"a settled search at {slot.trim} took a result in step {step}")
    if op in (OP_SEARCH, OP_ACCEPT):
        slot.last = count
    if load:
        slot.trim = following
    if op == OP_INIT:
        slot.settled = False
    if accepted:
        slot.settled = True
    if refused:
        slot.refused = True
    return bool(moved), problems


async def batch(dut, samples, counters):
    """Eight searches through the unit's ring, on the lane's schedule: the search steps, then more
    steps while any slot's trim walked toward half, up to the last. counters gives each slot's
    count at a code."""
    slots = [Slot() for _ in range(SLOTS)]
    problems = []
    step = 0
    while True:
        op = OP_INIT if step == 0 else OP_SEARCH if step < LAST_TRIM_STEP else OP_ACCEPT
        counts = [int(counter(slot.trim)) if step else 0 for slot, counter in zip(slots, counters)]
        walked = False
        for slot, count in zip(slots, counts):
            moved, found = await unit_turn(dut, op, step, samples, slot, count)
            walked |= moved
            problems += found
        if step >= LAST_TRIM_STEP and (not walked or step == LAST_STEP):
            break
        step += 1
    for slot in slots:
        if not slot.settled and not slot.refused:
            problems.append(f"a search at {slot.trim} was left open after step {step}")
    return slots, step - LAST_TRIM_STEP, problems


def scripted(counts, revisits=None):
    """A count for each step at a code: counts(code), or revisits[code] by visit, the last repeated."""
    revisits = revisits or {}
    visits = {}

    def count(code):
        visits[code] = visits.get(code, 0) + 1
        if code in revisits:
            return revisits[code][min(visits[code], len(revisits[code])) - 1]
        return counts(code)
    return count


def rising(crossing, step, samples):
    return lambda code: int(np.clip(round(samples / 2 + step * (code - crossing)), 0, samples))


def falling(crossing, step, samples):
    return lambda code: int(np.clip(round(samples / 2 + step * (crossing - code)), 0, samples))


def edge_searches():
    """Searches at the range ends and past the walk's bound, each with the code and verdict that the
    rule gives, by decisions a count."""
    return {
        2048: [
            ("top counted below half by the ninth step", scripted(lambda code: 2048, {254: [1500, 1100],
                                                                                   255: [1100, 900]}), (254, True)),
            ("every count above half", lambda code: 2048, (255, False)),
            ("every count below half", lambda code: 0, (0, False)),
            ("pair below half at 58 and 59", scripted(lambda code: 1300 if code <= 57 else 900 if code >= 59 else 0,
                                                      {58: [1200, 950], 59: [950]}), (58, True)),
            ("two codes up from 99", scripted(lambda code: 1500 if code <= 98 else 600 if code >= 102 else
                                              {99: 1400, 101: 1200}[code], {100: [900, 1300]}), (101, True)),
            ("wrong polarity misled at 192", scripted(rising(100.5, 300, 2048), {192: [0, 2048]}), (194, False)),
            ("wrong polarity", rising(100.5, 300, 2048), (255, False)),
            ("crossing at 1.5", falling(1.5, 300, 2048), (1, True)),
        ],
        512: [
            ("recorded counts at 43 and 44", scripted(lambda code: min(512, 435 + 40 * (43 - code)) if code <= 43
                                                      else max(0, 150 - 60 * (code - 45)), {44: [254, 291]}),
             (44, True)),
            ("pair straddling at 100", lambda code: 400 if code <= 99 else 300 if code == 100 else 200, (100, True)),
            ("top code in the band", lambda code: 512 if code < 255 else 280, (255, True)),
            ("bottom code in the band", lambda code: 230, (0, True)),
            ("top code at 300, then 100", scripted(lambda code: 512 if code < 253 else 400, {255: [300, 100]}),
             (254, True)),
            ("wrong polarity", rising(30.5, 60, 512), (255, False)),
            ("crossing at 253.5", falling(253.5, 60, 512), (253, True)),
            ("crossing at 127.5", falling(127.5, 60, 512), (127, True)),
        ],
    }


def replayed(slot, samples):
    """The model's search on the counts that the RTL's search took, or why it went another way."""
    taken = list(slot.taken)

    def count(trim):
        if not taken:
            raise LookupError(f"the model asked for code {trim} after the RTL's search had ended")
        code, found = taken.pop(0)
        if code != trim:
            raise LookupError(f"the model counted code {trim} where the RTL counted {code}")
        return found

    try:
        found = training.search(count, samples)
    except LookupError as error:
        return str(error)
    if taken:
        return f"the RTL counted {len(taken)} more codes than the model"
    if (found["trim"], found["accepted"]) != (slot.trim, not slot.refused):
        return (f"the model kept {found['trim']} ({'accepted' if found['accepted'] else 'refused'}), "
                f"the RTL {slot.trim} ({'refused' if slot.refused else 'accepted'})")
    return None


@cocotb.test()
async def trim_search_sweep(dut):
    verdicts = Verdicts(["trim_search_sweep"])
    report_path = Path(os.environ.get("HAVRIX_SWEEP_REPORT", ROOT / "build" / "trim_sweep.json"))
    if report_path.exists():
        report_path.unlink()

    for name in ("op", "step", "last_step", "error_slicer", "count", "last", "trim", "fire", "taking", "clear",
                 "pattern_ready", "level_move", "h1_move", "h2_move", "level", "h1", "h2"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    for _ in range(2):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1

    generator = np.random.default_rng(SWEEP_SEED)
    points = sweep_points()
    problems = []
    for point in points:
        point.update(searches=0, refusals=0, walked=0, moves=0, mismatches=0)
        samples = point["samples"]
        chance = crossing_chance(point["crossing"], point["slope"], samples)
        for _ in range(BATCHES):
            counters = [lambda code: generator.binomial(samples, chance(code))] * SLOTS
            slots, extra, found = await batch(dut, samples, counters)
            problems += found
            point["moves"] = max(point["moves"], extra)
            for slot in slots:
                point["searches"] += 1
                point["refusals"] += int(slot.refused)
                point["walked"] += int(len(slot.taken) > LAST_TRIM_STEP)
                mismatch = replayed(slot, point["samples"])
                if mismatch:
                    point["mismatches"] += 1
                    problems.append(f"{point['samples']} decisions at crossing {point['crossing']}: {mismatch}")

    # searches scripted at the edges of the rule, each against the model's and its known result
    edges = []
    for samples, searches in edge_searches().items():
        slots, _, found = await batch(dut, samples, [counter for _, counter, _ in searches])
        problems += found
        for (name, _, known), slot in zip(searches, slots):
            mismatch = replayed(slot, samples)
            result = (slot.trim, not slot.refused)
            if mismatch:
                problems.append(f"{name}: {mismatch}")
            elif result != known:
                problems.append(f"{name}: {result} where the rule gives {known}")
            edges.append({"name": name, "samples": samples, "trim": slot.trim, "accepted": not slot.refused,
                          "counted": len(slot.taken), "problem": mismatch or result != known})

    # the bound comes from the rule's exact odds at each point, with and without the walk
    searches = [point["searches"] for point in points]
    new = [refusal_probability(crossing_chance(point["crossing"], point["slope"], point["samples"]),
                               point["samples"]) for point in points]
    old = [refusal_probability(crossing_chance(point["crossing"], point["slope"], point["samples"]),
                               point["samples"], walk_steps=0) for point in points]
    bound, old_within = refusal_bound(new, old, searches)
    refusals = sum(point["refusals"] for point in points)
    if refusals > bound:
        problems.insert(0, f"{refusals} of {sum(searches)} searches refused, above the bound of {bound}")

    report = {"searches": sum(searches), "refusals": refusals, "bound": bound,
              "expected": float(np.dot(new, searches)), "expected_without_walk": float(np.dot(old, searches)),
              "chance_without_walk_within_bound": old_within,
              "walked": sum(point["walked"] for point in points),
              "mismatches": sum(point["mismatches"] for point in points), "points": points, "edges": edges}
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1))
    dut._log.info(f"{refusals} of {sum(searches)} refused, bound {bound}, expected {report['expected']:.2e}, "
                  f"{report['expected_without_walk']:.1f} without the walk")
    verdicts.judge("trim_search_sweep", problems[:20])
    assert not verdicts.failed(), verdicts.failed()
