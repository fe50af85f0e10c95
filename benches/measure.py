# ==============================================================================
# measure.py -- eye, bit and energy measurements on waveforms
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    """An input that can't give an honest figure."""


def _waveform(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a waveform holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform's time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    time, value = _waveform(time, value)
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample(time, value, instants):
    """The waveform at the given instants; every instant must lie inside the run."""
    time, value = _waveform(time, value)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def eye_height(halves):
    """Least y over bits sent as one minus greatest over bits sent as zero, for the worse half.

    halves maps a name to (y samples, sent bits). Returns (height, name of the worse half).
    """
    if not halves:
        raise MeasurementError("no half to measure")
    heights = {}
    for name, (values, bits) in halves.items():
        values, bits = np.asarray(values, float), np.asarray(bits)
        if values.shape != bits.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"half {name}: samples and bits differ in length or hold values that are not numbers")
        if not set(np.unique(bits)) <= {0, 1}:
            raise MeasurementError(f"half {name}: bits must be 0 or 1")
        if not (bits == 1).any() or not (bits == 0).any():
            raise MeasurementError(f"half {name} has no ones or no zeros")
        heights[name] = values[bits == 1].min() - values[bits == 0].max()
    worst = min(heights, key=heights.get)
    return heights[worst], worst


def eye_width(time, value, instants, bits, threshold, unit_interval, step):
    """Noise-free opening at the threshold, in UI, scanning the phase around each sampling instant.

    The opening is the longest run of phase offsets at which every bit sent as one lies above the
    threshold and every zero below it. Returns 0 for a closed eye.
    """
    bits = np.asarray(bits)
    instants = np.asarray(instants, float)
    if instants.shape != bits.shape or not instants.size:
        raise MeasurementError("instants and bits differ in length or are empty")
    if step <= 0 or unit_interval <= 0 or step > unit_interval / 4:
        raise MeasurementError("the phase step must be positive and well under a UI")
    offsets = np.arange(-unit_interval / 2, unit_interval / 2 + step / 2, step)
    is_open = []
    for offset in offsets:
        values = sample(time, value, instants + offset)
        is_open.append(bool(np.all(values[bits == 1] > threshold) and np.all(values[bits == 0] < threshold)))
    longest = run = 0
    for flag in is_open:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest * step / unit_interval


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def logic_levels(values, vdd):
    """CMOS samples as bits; a sample between 20 % and 80 % of the supply is not a bit."""
    values = np.asarray(values, float)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasurementError("a logic output was sampled between levels")
    return (values >= 0.5 * vdd).astype(int)


def compare(received, sent, skip, count, latencies):
    """Count errors over the sent bits skip .. skip+count-1, at the latency that fits best.

    received[j] is taken to carry sent[j + latency]. Latencies that put the compared bits outside the
    received stream are not tried. Returns (errors, bits, latency).
    """
    received, sent = np.asarray(received), np.asarray(sent)
    latencies = list(latencies)
    if not latencies or count <= 0 or sent.size < skip + count:
        raise MeasurementError("nothing to compare: no latency, no bits, or a sent pattern shorter than the window")
    if not set(np.unique(received)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise MeasurementError("bits must be 0 or 1")
    window = sent[skip:skip + count]
    found = {}
    for latency in latencies:
        first = skip - latency
        if 0 <= first and first + count <= received.size:
            found[latency] = int(np.count_nonzero(received[first:first + count] != window))
    if not found:
        raise MeasurementError(f"no latency tried keeps the compared bits inside the {received.size} received")
    best = min(found, key=found.get)
    return found[best], count, best


def serialise(words, order):
    """Words of parallel bits (a row per word, columns in port order) as one stream, oldest first.

    order lists, for each column, its place in the word (0 = oldest).
    """
    words = np.asarray(words)
    if words.ndim != 2 or sorted(order) != list(range(words.shape[1])):
        raise MeasurementError("the word order must name each column once")
    stream = np.empty_like(words)
    stream[:, order] = words
    return stream.reshape(-1)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_per_bit(time, current, volts, start, stop, bit_rate):
    """Mean supply power over [start, stop] divided by the bit rate. current flows out of the supply."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the energy window lies outside the run")
    if volts <= 0 or bit_rate <= 0:
        raise MeasurementError("supply and bit rate must be positive")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    return charge * volts / (stop - start) / bit_rate
