# ==============================================================================
# training.py -- offset calibration and sign-sign LMS adaptation
# ==============================================================================

import math
import numbers

import numpy as np

from model.choose import choose_dly
from model.estimate import gaussian_tail
from model.inputs import HALVES, SLICERS, ModelError
from model.prbs import PERIOD, prbs7
from model.receiver import (H1_MAX, H2_MAX, LEVEL_MAX, SLICER_NOISE_V, TRIM_CENTRE, TRIM_MAX, Receiver,
                            measurements, slicer_threshold)

CONTROLLER_HZ = 750e6
BITS_PER_CYCLE = 16
WORD_BITS = 8
WORDS_PER_CYCLE = BITS_PER_CYCLE // WORD_BITS

# 1 us settling waits after the calibration switch closes and after the termination returns
SETTLE_WAIT_CYCLES = 750

# calibration: a search step a trim bit, and one more for the other code of the final pair
TRIM_BITS = (TRIM_MAX + 1).bit_length() - 1
CAL_STEPS = TRIM_BITS + 1
CAL_STEP_CYCLES = 320
CAL_SETTLE_CYCLES = 64
CAL_SAMPLES_PER_CYCLE = {"even": 8, "odd": 8, "error": WORDS_PER_CYCLE}
CAL_BAND_SIGMAS = 3.0
# steps toward half that a one-sided final pair may take before the slicer is refused
CAL_WALK_STEPS = 3

# wait for the pattern, after its settling wait, in windows of 512 bits
WAIT_LIMIT_CYCLES = 2048
WINDOW_CYCLES = 32
ACTIVITY_LOW, ACTIVITY_HIGH = 0.375, 0.625
IDLE_STEP_LIMIT = 16

# adaptation
STEP_CYCLES = 32
SETTLE_CYCLES = 16
STEP_LIMIT = 3 * 64
VOTE_THRESHOLD = 16
STABLE_STEPS = 16
BAND = 2
CODE_LIMITS = {"level": LEVEL_MAX, "h1": H1_MAX, "h2": H2_MAX}
START_CODES = {"level": 0, "h1": 0, "h2": 0}


def microseconds(cycles):
    return cycles / CONTROLLER_HZ * 1e6


# ------------------------------------------------------------------------------
# Offset calibration
# ------------------------------------------------------------------------------

def search(count, samples):
    """Successive approximation of one trim on the counts of ones that count(trim) returns.

    TRIM_BITS steps find the highest code whose count is above half, and the next step counts the
    other code of the pair (that code and the next), or the top code again at the top of the range.
    A pair whose counts lie on one side of half moves one code toward half and counts again, up to
    CAL_WALK_STEPS times, and is refused when it is still one-sided at the last or at a range end.
    """
    half = samples / 2
    band = CAL_BAND_SIGMAS * math.sqrt(samples) / 2
    counts = []

    def counted(trim):
        found = int(count(trim))
        counts.append((trim, found))
        return found

    # successive approximation
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | 1 << bit
        if counted(trial) > half:
            trim = trial

    # other code of the pair
    pair = (trim, trim + 1)
    code = min(pair[1] if trim % 2 else pair[0], TRIM_MAX)
    counted(code)

    # A code on the threshold itself can fall on either side of half with noise, so a count within
    # three binomial sigmas of half passes as well as a straddling pair.
    moves = 0
    while True:
        candidates = [value for value in pair if value <= TRIM_MAX]
        last = {value: [found for tested, found in counts if tested == value][-1] for value in candidates}
        opposite = len(candidates) == 2 and last[pair[0]] > half >= last[pair[1]]
        near = any(abs(last[value] - half) <= band for value in candidates)
        accepted = opposite or near
        up = last[code] > half
        if accepted or moves == CAL_WALK_STEPS or code == (TRIM_MAX if up else 0):
            break
        code += 1 if up else -1
        pair = (code - 1, code) if up else (code, code + 1)
        counted(code)
        moves += 1

    chosen = min(candidates, key=lambda value: abs(last[value] - half))
    return {"trim": chosen, "accepted": accepted, "moves": moves, "counts": [list(entry) for entry in counts]}


def calibrate(slicer, sigma, samples, generator):
    """One slicer's trim searched on binomial counts of ones at zero input."""

    def count(trim):
        # the count of ones over the step is binomial in the chance that noise exceeds the threshold
        chance = float(gaussian_tail(slicer_threshold(slicer, trim) / sigma))
        return generator.binomial(samples, chance)

    found = search(count, samples)
    found["residual_v"] = slicer_threshold(slicer, found["trim"])
    return found


def calibrate_all(receiver, sigma, generator):
    results = {}
    for name in SLICERS:
        slicer = receiver.error if name == "error" else receiver.halves[name].slicer
        samples = CAL_SAMPLES_PER_CYCLE[name] * (CAL_STEP_CYCLES - CAL_SETTLE_CYCLES)
        results[name] = calibrate(slicer, sigma, samples, generator)
    steps = sum(CAL_STEPS + found["moves"] for found in results.values())
    return results, SETTLE_WAIT_CYCLES + steps * CAL_STEP_CYCLES


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

def line_bits(count, idle, start_state):
    """Ones while the line is idle (the driver off, the termination pulling up), then PRBS7."""
    bits = np.ones(count, np.int8)
    if idle is not None and idle < count:
        bits[max(idle, 0):] = prbs7(start_state, count - max(idle, 0))
    return bits


def active(bits):
    """True when both the share of ones and the share of transitions look like PRBS7."""
    ones = float(np.mean(bits))
    transitions = float(np.mean(bits[1:] != bits[:-1]))
    return ACTIVITY_LOW <= ones <= ACTIVITY_HIGH and ACTIVITY_LOW <= transitions <= ACTIVITY_HIGH


# ------------------------------------------------------------------------------
# Adaptation
# ------------------------------------------------------------------------------

def votes(words, errors):
    """Sign-sign LMS votes for level, h1 and h2 from words (a row each, dout0 first) and eout.

    dout6 is d[n], dout5 d[n-1], dout4 d[n-2], and only words with d[n] = 1 vote.
    """
    counted = words[:, 6] == 1
    sign = 2 * errors[counted].astype(int) - 1
    return {"level": int(sign.sum()),
            "h1": int((sign * (2 * words[counted, 5].astype(int) - 1)).sum()),
            "h2": int((sign * (2 * words[counted, 4].astype(int) - 1)).sum())}


def kept_steps(places, kept, before, after):
    """Steps for which every code has stayed within a band of three codes (2 LSB).

    places holds each code's place in its band, 0 at the bottom. A code that leaves its band gets a
    new band centred on it, and the count starts again at 1; a code held at a range end stays in
    its band.
    """
    left = False
    for name in CODE_LIMITS:
        place = places[name] + after[name] - before[name]
        if not 0 <= place <= BAND:
            left = True
            place = BAND // 2
        places[name] = place
    return 1 if left else min(kept + 1, STABLE_STEPS)


def adapt(receiver, limits, generator, start_state, idle, trace, first_cycle):
    """Adapt level, h1 and h2 together until every code has kept within its band, or a limit is hit.

    idle is the number of bits before PRBS7 starts, or None for a line that stays idle.
    """
    step_bits = STEP_CYCLES * BITS_PER_CYCLE
    settle_bits = SETTLE_CYCLES * BITS_PER_CYCLE
    count = STEP_LIMIT * (step_bits + settle_bits) + 2 * WORD_BITS
    start = receiver.halves["even"].parity

    # line and noise
    sigma = receiver.meas.frontend_noise()
    victim = line_bits(count, idle, start_state)
    aggressors = [prbs7((start_state + 42 * (index + 1)) % PERIOD + 1, count)
                  for index in range(len(receiver.front_end.aggressors))]
    ff = receiver.feedforward(victim, aggressors) + generator.normal(0.0, sigma, count)
    data_noise = generator.normal(0.0, SLICER_NOISE_V, count)
    error_noise = generator.normal(0.0, SLICER_NOISE_V, count)
    error_slicer = receiver.error

    codes = dict(START_CODES)
    accumulators = {name: 0 for name in CODE_LIMITS}
    decisions = np.zeros(count, np.int8)
    y = np.zeros(count)
    places, kept = {name: BAND // 2 for name in CODE_LIMITS}, 0
    flags = {"adapt_timeout": False, "no_activity": False}
    cycles, idle_steps = 0, 0

    # words start on a bit of the even slicer
    receiver.decide(ff, limits, codes["h1"], codes["h2"], 0, start, decisions, y, data_noise)
    position = start

    for step in range(STEP_LIMIT):
        stop = position + step_bits
        receiver.decide(ff, limits, codes["h1"], codes["h2"], position, stop, decisions, y, data_noise)
        words = decisions[position:stop].reshape(-1, WORD_BITS)
        dout6 = np.arange(position + 6, stop, WORD_BITS)
        level = codes["level"] * error_slicer["level_step"] + limits["error"]
        errors = y[dout6] + error_noise[dout6] > level
        position, cycles = stop, cycles + STEP_CYCLES

        # votes of a step that looks like PRBS7
        is_active = active(decisions[stop - step_bits:stop])
        changed = False
        before = dict(codes)
        if is_active:
            idle_steps = 0
            for name, vote in votes(words, errors).items():
                accumulators[name] += vote
                if abs(accumulators[name]) >= VOTE_THRESHOLD:
                    moved = min(max(codes[name] + (1 if accumulators[name] > 0 else -1), 0), CODE_LIMITS[name])
                    changed |= moved != codes[name]
                    codes[name] = moved
                    accumulators[name] = 0
            kept = kept_steps(places, kept, before, codes)
        else:
            idle_steps += 1
            kept = 0
            accumulators = {name: 0 for name in CODE_LIMITS}
        # settling, words unused
        if changed:
            stop = position + settle_bits
            receiver.decide(ff, limits, codes["h1"], codes["h2"], position, stop, decisions, y, data_noise)
            position, cycles = stop, cycles + SETTLE_CYCLES
        trace.append({"step": step, "cycle": first_cycle + cycles, "active": is_active, **codes})

        if kept >= STABLE_STEPS:
            return codes, cycles, flags
        if idle_steps >= IDLE_STEP_LIMIT:
            flags["no_activity"] = True
            return codes, cycles, flags
    flags["adapt_timeout"] = True
    return codes, cycles, flags


# ------------------------------------------------------------------------------
# Whole sequence
# ------------------------------------------------------------------------------

def pattern_wait(ready_after, prbs_after):
    """Cycles from the end of calibration to the first window that ends with pattern-ready set and
    lies wholly on PRBS7, or None past the limit."""
    if ready_after is None or prbs_after is None:
        return None
    end = SETTLE_WAIT_CYCLES + WINDOW_CYCLES
    while end - SETTLE_WAIT_CYCLES <= WAIT_LIMIT_CYCLES:
        if end >= ready_after and end - WINDOW_CYCLES >= prbs_after:
            return end
        end += WINDOW_CYCLES
    return None


def train(meas, channel, seed, trim=True, ready_after=0, prbs_after=0):
    """Calibration, the wait for pattern-ready and adaptation, as the sequencer runs them.

    ready_after and prbs_after count controller cycles after calibration until pattern-ready is
    asserted and until the DRAM starts PRBS7 (None for never). With trim False calibration is left
    out and the trims stay at the centre code.
    """
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ModelError(f"seed {seed!r} must be a count")
    for name, value in (("ready_after", ready_after), ("prbs_after", prbs_after)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0):
            raise ModelError(f"{name} = {value!r} must be a count of cycles or None")
    m = measurements(meas)
    dly = choose_dly(m, channel)
    receiver = Receiver(m, channel, dly)
    generator = np.random.default_rng(seed)
    sigma = math.hypot(m.frontend_noise(), SLICER_NOISE_V)
    flags = {"cal_timeout": False, "pattern_timeout": False, "no_activity": False, "adapt_timeout": False}
    cycles = {"calibration": 0, "wait": 0, "adaptation": 0}
    trace = []

    # offset calibration
    if trim:
        calibration, cycles["calibration"] = calibrate_all(receiver, sigma, generator)
        trims = {name: found["trim"] for name, found in calibration.items()}
        flags["cal_timeout"] = not all(found["accepted"] for found in calibration.values())
    else:
        calibration = None
        trims = {name: TRIM_CENTRE for name in SLICERS}
    codes = {"trim_even": trims["even"], "trim_odd": trims["odd"], "trim_err": trims["error"], **START_CODES}

    # wait for pattern-ready and PRBS7 on the line, checked at the end of each window
    if not flags["cal_timeout"]:
        cycles["wait"] = pattern_wait(ready_after, prbs_after)
        flags["pattern_timeout"] = cycles["wait"] is None
        if flags["pattern_timeout"]:
            cycles["wait"] = SETTLE_WAIT_CYCLES + WAIT_LIMIT_CYCLES

    # adaptation
    if not flags["cal_timeout"] and not flags["pattern_timeout"]:
        limits = {half: slicer_threshold(receiver.halves[half].slicer, trims[half]) for half in HALVES}
        limits["error"] = slicer_threshold(receiver.error, trims["error"])
        idle = max(prbs_after - cycles["wait"], 0) * BITS_PER_CYCLE
        start_state = seed % PERIOD + 1
        first = cycles["calibration"] + cycles["wait"]
        adapted, cycles["adaptation"], raised = adapt(receiver, limits, generator, start_state, idle, trace, first)
        codes.update(adapted)
        flags.update(raised)

    total = sum(cycles.values())
    failed = [name for name, value in flags.items() if value]
    saturated = [name for name, limit in CODE_LIMITS.items() if trace and codes[name] in (0, limit)]
    return {"codes": codes, "dly": dly, "flags": flags, "cycles": {**cycles, "total": total},
            "time_us": None if failed else microseconds(total),
            "reason": f"no training time: {', '.join(failed)}" if failed else None,
            "at_range_end": saturated, "calibration": calibration, "trace": trace}
