# ==============================================================================
# choose.py -- register codes picked from block measurements
# ==============================================================================

import numpy as np

from model.estimate import worse, worst_case
from model.inputs import CTLE_CODES, DLY_CODES, HALVES, ModelError, vector
from model.receiver import H1_MAX, H2_MAX, SLICER_NOISE_V, FrontEnd, Receiver, measurements

TERMINATION_OHMS = 50.0
PHASE_STEPS_PER_UI = 64


def choose_odt(meas):
    """The termination code closest to 50 ohm."""
    ohms = measurements(meas).termination_ohms()
    return int(np.argmin(np.abs(ohms - TERMINATION_OHMS)))


def choose_vref(meas, channel):
    """The reference code closest to the middle of the pad's DC levels."""
    m = measurements(meas)
    pad = m.pad(channel)
    return int(np.argmin(np.abs(m.vref_volts() - (pad["zero"] + pad["one"]) / 2)))


# ------------------------------------------------------------------------------
# CTLE
# ------------------------------------------------------------------------------

def ctle_pulse(meas, channel, ctle_code, pulse=None):
    """A pad pulse (the victim's own by default) through one code's small-signal CTLE response.

    The result is on the pad pulse's time grid. The response is interpolated in magnitude and
    unwrapped phase, held at its first value down to DC, and taken as zero above the highest
    frequency measured.
    """
    m = measurements(meas)
    pad = m.pad(channel)
    freq, gains = m.ctle()
    rise, dt = pad["rise"] if pulse is None else pulse, pad["dt"]
    size = 1 << int(np.ceil(np.log2(4 * rise.size)))
    grid = np.fft.rfftfreq(size, dt)
    gain = gains[ctle_code]
    magnitude = np.interp(grid, freq, np.abs(gain), left=np.abs(gain[0]), right=0.0)
    phase = np.interp(grid, freq, np.unwrap(np.angle(gain)), left=0.0, right=0.0)
    if freq[0] > 0:
        below = grid < freq[0]
        phase[below] = np.angle(gain[0]) * grid[below] / freq[0]
    response = np.fft.irfft(np.fft.rfft(rise, size) * magnitude * np.exp(1j * phase), size)
    return response[:2 * rise.size], dt


# 1e-12 lies this many sigma out on a Gaussian tail
Q_TARGET = 7.034


class Dfe:
    """The DFE as built: tap steps, ranges and settled tap-1 share per half.

    Both halves share one h1 and one h2 code, adapted on the even half where the error slicer sits,
    and each code can only subtract. A post-cursor is therefore cancelled to within half a step on
    the even half, not at all when it is negative, and only up to the code's range.
    """

    def __init__(self, taps):
        self.halves = {half: (taps[half]["f1"] * taps[half]["h1_step"], taps[half]["h2_step"]) for half in HALVES}

    @classmethod
    def from_measurements(cls, meas):
        return cls(measurements(meas).taps())

    def codes(self, post1, post2):
        """h1 and h2 that sign-sign LMS settles to on the even half."""
        tap1, tap2 = self.halves["even"]
        h1 = int(np.clip(np.rint(post1 / tap1), 0, H1_MAX))
        h2 = int(np.clip(np.rint(post2 / tap2), 0, H2_MAX))
        return h1, h2

    def residuals(self, post1, post2):
        """Post-cursors 1 and 2 left on each half after the taps."""
        h1, h2 = self.codes(post1, post2)
        return {half: (post1 - h1 * tap1, post2 - h2 * tap2) for half, (tap1, tap2) in self.halves.items()}


def ctle_eye(samples, dt, ui, dfe=None, crosstalk=(), noise=0.0):
    """Best peak-distortion eye height over the phase, for the worse half.

    samples is the response to an isolated one, so a cursor of the +-1 form is half a sample.
    Post-cursors 1 and 2 count as what the DFE leaves of them, or in full without one. Each
    neighbour's pulse in crosstalk adds the sum of its cursors' magnitudes at the same phase,
    since its bits are unrelated to the victim's. The eye closes by Q_TARGET times the rms noise
    on each side.
    """
    best = -np.inf
    count = int(samples.size * dt / ui)
    grid = np.arange(samples.size) * dt
    for phase in np.arange(PHASE_STEPS_PER_UI) * ui / PHASE_STEPS_PER_UI:
        times = phase + np.arange(count) * ui
        cursors = np.interp(times, grid, samples) / 2
        main = int(np.argmax(cursors))
        post = np.append(cursors[main + 1:main + 3], [0.0, 0.0])[:2]
        rest = np.abs(cursors).sum() - abs(cursors[main]) - np.abs(post).sum()
        rest += sum(np.abs(np.interp(times, grid, pulse) / 2).sum() for pulse in crosstalk)
        if dfe is None:
            left = [np.abs(post).sum()]
        else:
            left = [abs(first) + abs(second) for first, second in dfe.residuals(*post).values()]
        best = max(best, 2 * (cursors[main] - rest - max(left) - Q_TARGET * noise))
    return best


def code_noise(meas):
    """rms noise at y per CTLE code, the front end's from .noise runs with the slicer's added."""
    front = vector(measurements(meas).tree, "noise.codes_v_rms", CTLE_CODES)
    if (front < 0).any() or (front > 0.1).any():
        raise ModelError("measurements: noise.codes_v_rms must lie in 0..0.1 V")
    return np.hypot(front, SLICER_NOISE_V)


def choose_ctle(meas, channel):
    """The CTLE code with the best eye: after the DFE as built on the long channel, with it off on the short.

    On the long channel the taps are those that adaptation would reach (even half, subtract only,
    quantised and clipped to their ranges, tap-1 at its settled share), so boost is bought only
    where the DFE cannot cancel a post-cursor. Crosstalk from the neighbours counts at its peak,
    so that boost which lifts their far-end pulses more than the victim's is not chosen for free,
    and each code's own noise closes its eye by Q_TARGET sigma.
    """
    m = measurements(meas)
    m.channel(channel)
    dfe = Dfe.from_measurements(m) if channel == "long" else None
    noise = code_noise(m)
    heights = []
    for ctle_code in range(CTLE_CODES):
        samples, dt = ctle_pulse(m, channel, ctle_code)
        crosstalk = [ctle_pulse(m, channel, ctle_code, pulse)[0] for pulse in m.pad(channel)["aggressors"]]
        heights.append(ctle_eye(samples, dt, m.ui, dfe, crosstalk, noise[ctle_code]))
    return int(np.argmax(heights))


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------

def tap_codes(receiver):
    """h1 and h2 that cancel post-cursors 1 and 2 on the even half, the half that is adapted."""
    half = receiver.halves["even"]
    front_end = receiver.front_end
    samples = front_end.linear(half.times())
    cursor = -half.first_k
    main, post1, post2 = samples[cursor], samples[cursor + 1], samples[cursor + 2]
    middle = main + (samples.sum() - main - post1 - post2 + front_end.tail) / 2
    step1 = (front_end.level(middle + post1) - front_end.level(middle)) / 2
    step2 = (front_end.level(middle + post2) - front_end.level(middle)) / 2
    h1 = int(np.clip(np.rint(step1 / (half.f1 * half.h1_step)), 0, H1_MAX))
    h2 = int(np.clip(np.rint(step2 / half.h2_step), 0, H2_MAX))
    return h1, h2


def phase_score(receiver, dfe):
    """(open at the clock, smaller distance to the eye's edges in UI, height) for the worse half.

    The threshold is zero, where trimming puts it. Taps are those that cancel the even half's
    post-cursors, as adaptation would leave them.
    """
    h1, h2 = tap_codes(receiver) if dfe else (0, 0)
    offsets = np.arange(-PHASE_STEPS_PER_UI // 2, PHASE_STEPS_PER_UI // 2 + 1) * receiver.ui / PHASE_STEPS_PER_UI
    centre = PHASE_STEPS_PER_UI // 2
    distances, heights = {}, {}
    for half in receiver.halves.values():
        lowest_one, highest_zero = worst_case(receiver, half, h1, h2, offsets)
        opened = (lowest_one > 0) & (highest_zero < 0)
        heights[half.name] = float(lowest_one[centre] - highest_zero[centre])
        if opened[centre]:
            left = _open_run(opened[centre::-1])
            right = _open_run(opened[centre:])
            distances[half.name] = (min(left, right) - 1) / PHASE_STEPS_PER_UI
        else:
            distances[half.name] = -1.0
    _, distance = worse(distances)
    _, height = worse(heights)
    return distance >= 0, distance, height


def _open_run(flags):
    """Length of the run of True at the start of flags."""
    closed = np.flatnonzero(~flags)
    return int(closed[0]) if closed.size else flags.size


def choose_dly(meas, channel):
    """The delay code that centres the worse half's eye, with the DFE on the long channel only."""
    m = measurements(meas)
    front_end = FrontEnd(m, channel)
    scores = []
    for dly in range(DLY_CODES):
        receiver = Receiver(m, channel, dly, front_end)
        scores.append(phase_score(receiver, dfe=channel == "long"))
    return int(max(range(DLY_CODES), key=lambda dly: scores[dly]))
