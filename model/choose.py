# ==============================================================================
# choose.py -- register codes picked from block measurements
# ==============================================================================

import numpy as np

from model.estimate import worse, worst_case
from model.inputs import CTLE_CODES, DLY_CODES
from model.receiver import H1_MAX, H2_MAX, FrontEnd, Receiver, measurements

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


def ctle_eye(samples, dt, ui, taps, crosstalk=()):
    """Best peak-distortion eye height over the phase.

    The positive parts of the first taps post-cursors count as cancelled, since a tap code can only
    subtract. samples is the response to an isolated one, so a cursor of the +-1 form is half a
    sample. Each neighbour's pulse in crosstalk adds the sum of its cursors' magnitudes at the
    same phase, since its bits are unrelated to the victim's.
    """
    best = -np.inf
    count = int(samples.size * dt / ui)
    grid = np.arange(samples.size) * dt
    for phase in np.arange(PHASE_STEPS_PER_UI) * ui / PHASE_STEPS_PER_UI:
        times = phase + np.arange(count) * ui
        cursors = np.interp(times, grid, samples) / 2
        main = int(np.argmax(cursors))
        cancelled = np.maximum(cursors[main + 1:main + 1 + taps], 0).sum()
        spread = np.abs(cursors).sum() - abs(cursors[main]) - cancelled
        spread += sum(np.abs(np.interp(times, grid, pulse) / 2).sum() for pulse in crosstalk)
        best = max(best, 2 * (cursors[main] - spread))
    return best


def choose_ctle(meas, channel):
    """The CTLE code with the best eye: after the DFE on the long channel, with it off on the short.

    The DFE is taken as ideal here, cancelling the positive parts of post-cursors 1 and 2, because
    the tap steps are measured after this choice. Crosstalk from the neighbours counts at its peak,
    so that boost which lifts their far-end pulses more than the victim's is not chosen for free.
    """
    m = measurements(meas)
    m.channel(channel)
    taps = 2 if channel == "long" else 0
    heights = []
    for ctle_code in range(CTLE_CODES):
        samples, dt = ctle_pulse(m, channel, ctle_code)
        crosstalk = [ctle_pulse(m, channel, ctle_code, pulse)[0] for pulse in m.pad(channel)["aggressors"]]
        heights.append(ctle_eye(samples, dt, m.ui, taps, crosstalk))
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
