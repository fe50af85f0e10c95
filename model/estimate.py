# ==============================================================================
# estimate.py -- eye, bathtub and error-rate estimate
# ==============================================================================

import math
import numbers

import numpy as np

from model.inputs import HALVES, ModelError, code, scalar
from model.prbs import PERIOD, prbs7
from model.receiver import (H1_MAX, H2_MAX, SLICER_NOISE_V, TRIM_MAX, Receiver, measurements,
                            slicer_threshold)

TARGET_BER = 1e-12
WIDTH_STEPS_PER_UI = 128
BATHTUB_STEPS_PER_UI = 256
CHECK_BITS = 1 << 17
CHECK_VICTIM_SEED = 0x7F

# supply noise on the clock path's VDD, rms, that the estimate assumes
SUPPLY_NOISE_V_RMS = 5e-3

# crosstalk levels are binned at this share of the noise sigma
CROSSTALK_BIN = 0.1
# probability mass below this is dropped from the crosstalk distribution
CROSSTALK_FLOOR = 1e-18


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def gaussian_tail(x):
    """Q(x) = P(N(0, 1) > x), elementwise.

    Chebyshev fit of erfc with a relative error below 1.2e-7 everywhere, which holds far into the
    tail where the 1e-12 contour lies.
    """
    x = np.asarray(x, float)
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + 0.5 * z)
    poly = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (
        0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    upper = 0.5 * t * np.exp(-z * z + poly)
    return np.where(x >= 0, upper, 1 - upper)


def worse(values):
    """The half with the smaller value, and that value."""
    if not values:
        raise ModelError("no half to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def longest_run(flags):
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


def trained_codes(codes, dfe=True):
    """dly, taps and trims from a codes dict, checked."""
    if not isinstance(codes, dict):
        raise ModelError("codes must be a dict")
    for name in ("dly", "trim_even", "trim_odd") + (("h1", "h2") if dfe else ()):
        if name not in codes:
            raise ModelError(f"codes: {name} is missing")
    checked = {"dly": codes["dly"],
               "trim_even": code(codes["trim_even"], "trim_even", TRIM_MAX),
               "trim_odd": code(codes["trim_odd"], "trim_odd", TRIM_MAX),
               "h1": code(codes["h1"], "h1", H1_MAX) if dfe else 0,
               "h2": code(codes["h2"], "h2", H2_MAX) if dfe else 0}
    if "ctle_code" in codes:
        checked["ctle_code"] = codes["ctle_code"]
    return checked


def thresholds(receiver, codes):
    return {half: slicer_threshold(receiver.halves[half].slicer, codes[f"trim_{half}"]) for half in HALVES}


def _bits(values, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of bits") from None
    if array.ndim != 1 or not np.isin(array, (0.0, 1.0)).all() or any(isinstance(v, bool) for v in values):
        raise ModelError(f"{name} must be a list of 0 and 1")
    return array.astype(np.int8)


def _receiver(meas, channel, codes):
    receiver = Receiver(meas, channel, codes["dly"])
    if "ctle_code" in codes and codes["ctle_code"] != receiver.front_end.ctle_code:
        raise ModelError(f"codes ask for ctle code {codes['ctle_code']} but the {channel} front end was measured "
                         f"at {receiver.front_end.ctle_code}")
    return receiver


# ------------------------------------------------------------------------------
# Eye on a given pattern
# ------------------------------------------------------------------------------

def eye(meas, channel, codes, bits_victim, bits_aggressors, dfe=True):
    """Noise-free eye height and width of the worse half on the bits given.

    During the width scan the taps keep the decisions made at the clock instant and tap-1 keeps its
    settled share. The height is taken at the clock instant, less each half's measured kickback of
    its slicer there. Bits before the sequence count as zeros.
    """
    codes = trained_codes(codes, dfe)
    receiver = _receiver(meas, channel, codes)
    victim = _bits(bits_victim, "bits_victim")
    aggressors = [_bits(bits, f"bits_aggressors[{index}]") for index, bits in enumerate(bits_aggressors)]
    limits = thresholds(receiver, codes)
    window = receiver.complete(victim.size)

    ff = receiver.feedforward(victim, aggressors)
    decisions, y = receiver.decide(ff, limits, codes["h1"], codes["h2"])
    feedback = y - ff

    step = receiver.ui / WIDTH_STEPS_PER_UI
    offsets = np.arange(-WIDTH_STEPS_PER_UI // 2, WIDTH_STEPS_PER_UI // 2 + 1) * step
    scans = [receiver.feedforward(victim, aggressors, offset) + feedback for offset in offsets]

    heights, widths = {}, {}
    for half in receiver.halves.values():
        index = np.arange(half.parity, victim.size, 2)
        index = index[(index >= window.start) & (index < window.stop)]
        ones, zeros = index[victim[index] == 1], index[victim[index] == 0]
        if not ones.size or not zeros.size:
            raise ModelError(f"the {half.name} half sees no ones or no zeros in the bits given")
        # by the clock's 50 % point the slicer's own kickback has pulled y back towards zero
        at_clock = y - half.slicer.get("kick", 0.0) * (2 * decisions.astype(float) - 1)
        heights[half.name] = float(at_clock[ones].min() - at_clock[zeros].max())
        threshold = limits[half.name]
        open_at = [bool((scan[ones] > threshold).all() and (scan[zeros] < threshold).all()) for scan in scans]
        widths[half.name] = longest_run(open_at) * step / receiver.ui

    worst_height, height = worse(heights)
    worst_width, width = worse(widths)
    return {"eye_height_v": height, "eye_width_ui": width, "worse_half_height": worst_height,
            "worse_half_width": worst_width, "height_v": heights, "width_ui": widths}


# ------------------------------------------------------------------------------
# Worst case over every pattern
# ------------------------------------------------------------------------------

def worst_case(receiver, half, h1, h2, offsets):
    """Least y of a one and greatest y of a zero over every pattern, at each phase offset.

    The bits at n-1 and n-2 are enumerated because the taps follow them; every other neighbour and
    aggressor takes its worse value. Decisions are taken as right.
    """
    offsets = np.atleast_1d(np.asarray(offsets, float))
    front_end = receiver.front_end
    times = half.times(offsets)
    samples = front_end.linear(times)
    cursor = -half.first_k
    main, post1, post2 = samples[:, cursor], samples[:, cursor + 1], samples[:, cursor + 2]
    rest = np.delete(samples, [cursor, cursor + 1, cursor + 2], axis=1)
    low = np.minimum(rest, 0).sum(axis=1) + min(front_end.tail, 0)
    high = np.maximum(rest, 0).sum(axis=1) + max(front_end.tail, 0)
    talk_low = np.zeros(offsets.size)
    talk_high = np.zeros(offsets.size)
    for pulse in front_end.aggressors:
        values = pulse(times)
        talk_low += np.minimum(values, 0).sum(axis=1)
        talk_high += np.maximum(values, 0).sum(axis=1)
    tap1, tap2 = half.feedback(h1, h2)
    ones, zeros = [], []
    for first in (0, 1):
        for second in (0, 1):
            fed = tap1 * (2 * first - 1) + tap2 * (2 * second - 1)
            known = post1 * first + post2 * second
            ones.append(front_end.level(main + known + low) - fed + talk_low)
            zeros.append(front_end.level(known + high) - fed + talk_high)
    return np.min(ones, axis=0), np.max(zeros, axis=0)


# ------------------------------------------------------------------------------
# Error rate with error propagation
# ------------------------------------------------------------------------------

STATES = ((0, 0), (1, 0), (0, 1), (1, 1))


def markov_error_rate(conditional):
    """Error rate of each half from its error probability given the errors at n-1 and n-2.

    conditional maps each half to four probabilities in the order of STATES. The halves alternate,
    so the stationary state before an even bit solves pi = pi T_even T_odd.
    """
    matrices = {}
    for half in HALVES:
        error = np.asarray(conditional[half], float)
        if error.shape != (4,) or not np.all((error >= 0) & (error <= 1)):
            raise ModelError(f"{half}: four error probabilities in 0..1 are needed")
        matrix = np.zeros((4, 4))
        for index, (last, _) in enumerate(STATES):
            for now, share in ((1, error[index]), (0, 1 - error[index])):
                matrix[index, STATES.index((now, last))] += share
        matrices[half] = matrix
    pair = matrices["even"] @ matrices["odd"]
    system = pair.T - np.eye(4)
    system[0] = 1.0
    before_even = np.linalg.solve(system, np.array([1.0, 0, 0, 0]))
    before_odd = before_even @ matrices["even"]
    rates = {"even": float(before_even @ conditional["even"]), "odd": float(before_odd @ conditional["odd"])}
    return {half: min(max(rate, 0.0), 1.0) for half, rate in rates.items()}


def crosstalk_levels(values, resolution):
    """Levels and probabilities of sum(b_i x_i) over independent fair bits b_i, on a grid."""
    steps = np.rint(np.ravel(values) / resolution).astype(int)
    steps = steps[steps != 0]
    low, high = int(steps[steps < 0].sum()), int(steps[steps > 0].sum())
    mass = np.zeros(high - low + 1)
    mass[-low] = 1.0
    for shift in steps:
        # the array spans every reachable level, so the roll never wraps mass around
        mass = 0.5 * mass + 0.5 * np.roll(mass, shift)
    keep = mass > CROSSTALK_FLOOR
    return np.arange(low, high + 1)[keep] * resolution, mass[keep]


def _conditional_errors(receiver, half, h1, h2, threshold, sigma, offsets):
    """P(error | errors at n-1, n-2) at each offset, over PRBS7 positions and random aggressors."""
    pattern = np.array(prbs7(CHECK_VICTIM_SEED, PERIOD), float)
    positions = np.arange(PERIOD)
    windows = pattern[(positions[:, None] - half.ks[None, :]) % PERIOD]
    front_end = receiver.front_end
    tail = front_end.tail * front_end.smoothed_periodic(pattern)[(positions - half.tail_k) % PERIOD]
    sent = pattern[positions]
    cursor = -half.first_k
    signs = 2 * sent - 1
    last, before = windows[:, cursor + 1] * 2 - 1, windows[:, cursor + 2] * 2 - 1
    tap1, tap2 = half.feedback(h1, h2)
    result = np.zeros((offsets.size, 4))
    for row, offset in enumerate(offsets):
        times = half.times(offset)
        y = front_end.level(windows @ front_end.linear(times) + tail)
        talk = [pulse(times) for pulse in receiver.front_end.aggressors]
        levels, mass = crosstalk_levels(talk, CROSSTALK_BIN * sigma) if talk else (np.zeros(1), np.ones(1))
        for column, (error1, error2) in enumerate(STATES):
            fed = tap1 * last * (1 - 2 * error1) + tap2 * before * (1 - 2 * error2)
            distance = ((y - fed - threshold)[:, None] + levels[None, :]) * signs[:, None] / sigma
            result[row, column] = float(np.mean(gaussian_tail(distance) @ mass))
    return result


def _jitter_weights(jitter, step):
    if jitter == 0:
        return np.ones(1)
    reach = max(1, math.ceil(5 * jitter / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step / jitter
    below = 1 - gaussian_tail(edges)
    weights = np.diff(below)
    return weights / weights.sum()


def _edge(offsets, rates, side):
    """Distance from offset 0 to where the rate first rises above the target, going to one side."""
    centre = int(np.argmin(np.abs(offsets)))
    if rates[centre] > TARGET_BER:
        return 0.0
    walk = range(centre, offsets.size) if side > 0 else range(centre, -1, -1)
    previous = centre
    for index in walk:
        if rates[index] > TARGET_BER:
            inside, outside = math.log10(max(rates[previous], 1e-300)), math.log10(rates[index])
            share = (math.log10(TARGET_BER) - inside) / (outside - inside)
            return float(abs(offsets[previous] + share * (offsets[index] - offsets[previous])))
        previous = index
    return float(abs(offsets[previous]))


def margin(meas, channel, codes, seed):
    """Estimated timing margin at 1e-12 for the worse half, with the noise and jitter it assumes.

    The jitter is the strobe path's random jitter and the clock path's supply sensitivity times
    SUPPLY_NOISE_V_RMS, added in quadrature.

    The margin is the smaller distance from the chosen phase to the 1e-12 contour of the half's
    bathtub, and zero when the chosen phase itself is above 1e-12. A seeded run of the same receiver
    counts errors beside the estimate, which checks it only where the rate is high enough to count.
    """
    codes = trained_codes(codes)
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ModelError(f"seed {seed!r} must be a count")
    m = measurements(meas)
    receiver = _receiver(m, channel, codes)
    limits = thresholds(receiver, codes)
    sigma = math.hypot(m.frontend_noise(), SLICER_NOISE_V)
    supply_jitter = abs(scalar(m.tree, "clock.supply_s_per_v", -1e-9, 1e-9)) * SUPPLY_NOISE_V_RMS
    jitter = math.hypot(m.jitter(), supply_jitter)

    step = receiver.ui / BATHTUB_STEPS_PER_UI
    weights = _jitter_weights(jitter, step)
    reach = weights.size // 2
    indices = np.arange(-BATHTUB_STEPS_PER_UI // 2 - reach, BATHTUB_STEPS_PER_UI // 2 + reach + 1)
    offsets = indices * step
    conditional = {}
    for half in receiver.halves.values():
        raw = _conditional_errors(receiver, half, codes["h1"], codes["h2"], limits[half.name], sigma, offsets)
        smooth = np.stack([np.convolve(raw[:, column], weights, mode="valid") for column in range(4)], axis=1)
        conditional[half.name] = smooth
    scan = offsets[reach:offsets.size - reach]

    rates = {half: np.zeros(scan.size) for half in HALVES}
    for row in range(scan.size):
        found = markov_error_rate({half: conditional[half][row] for half in HALVES})
        for half in HALVES:
            rates[half][row] = found[half]
    centre = int(np.argmin(np.abs(scan)))
    margins = {half: float(min(_edge(scan, rates[half], -1), _edge(scan, rates[half], +1)) / receiver.ui)
               for half in HALVES}
    worst_half, timing_margin = worse(margins)

    errors, bits = _counted_errors(receiver, limits, codes, sigma, jitter, seed)
    at_phase = {half: float(rates[half][centre]) for half in HALVES}
    return {"timing_margin_ui": timing_margin, "noise_v_rms": sigma, "jitter_s_rms": jitter,
            "supply_noise_v_rms": SUPPLY_NOISE_V_RMS, "supply_jitter_s_rms": supply_jitter,
            "worse_half": worst_half, "margin_ui": margins, "ber_at_phase": at_phase,
            "ber_estimate": (at_phase["even"] + at_phase["odd"]) / 2,
            "errors_counted": errors, "bits_counted": bits,
            "bathtub": {"offset_ui": (scan / receiver.ui).tolist(),
                        "ber": {half: rates[half].tolist() for half in HALVES}}}


def _counted_errors(receiver, limits, codes, sigma, jitter, seed):
    """Errors of a seeded run with noise, jitter and random aggressors, over the bits it can judge."""
    generator = np.random.default_rng(seed)
    victim = np.array(prbs7(CHECK_VICTIM_SEED, CHECK_BITS), np.int8)
    aggressors = [generator.integers(0, 2, CHECK_BITS) for _ in receiver.front_end.aggressors]
    shifts = generator.normal(0.0, jitter, CHECK_BITS) if jitter > 0 else 0.0
    noise = generator.normal(0.0, sigma, CHECK_BITS)
    ff = receiver.feedforward(victim, aggressors, shifts)
    decisions, _ = receiver.decide(ff, limits, codes["h1"], codes["h2"], slicer_noise=noise)
    window = receiver.complete(CHECK_BITS)
    return int(np.count_nonzero(decisions[window] != victim[window])), window.stop - window.start


# ------------------------------------------------------------------------------
# DFE on and off
# ------------------------------------------------------------------------------

def post_cursors(receiver, half):
    """Post-cursors 1 and 2 of a half in volts at y, in the +-1 form that a tap cancels.

    Each is taken through the level map around the middle of the eye, as adaptation sees it.
    """
    front_end = receiver.front_end
    samples = front_end.linear(half.times())
    cursor = -half.first_k
    main, post1, post2 = samples[cursor], samples[cursor + 1], samples[cursor + 2]
    middle = main + (samples.sum() - main - post1 - post2 + front_end.tail) / 2
    return tuple((front_end.level(middle + post) - front_end.level(middle)) / 2 for post in (post1, post2))


def dfe_report(meas, channel, codes, bits_victim, bits_aggressors):
    """Eye with the DFE on and off on the bits given, and each adapted tap beside its post-cursor.

    Both eyes are the noise-free height of the worse half at the trained codes and phase; with the
    DFE off h1 and h2 are zero and nothing else changes. Taps are in volts at y as each half feels
    them at its sampling instant (tap-1 at its settled share), post-cursors as post_cursors gives
    them, so that a tap equal to its post-cursor cancels it.
    """
    codes = trained_codes(codes)
    receiver = _receiver(meas, channel, codes)
    on = eye(meas, channel, codes, bits_victim, bits_aggressors, dfe=True)
    off = eye(meas, channel, codes, bits_victim, bits_aggressors, dfe=False)
    halves = {}
    for half in receiver.halves.values():
        tap1, tap2 = half.feedback(codes["h1"], codes["h2"])
        post1, post2 = post_cursors(receiver, half)
        halves[half.name] = {"tap1_v": tap1, "tap2_v": tap2, "post1_v": post1, "post2_v": post2}
    return {"eye_on_v": on["eye_height_v"], "eye_off_v": off["eye_height_v"], "h1": codes["h1"], "h2": codes["h2"],
            "halves": halves}
