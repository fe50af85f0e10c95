# ==============================================================================
# receiver.py -- summer output and decisions of the half-rate DFE
# ==============================================================================

import math

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from model.inputs import HALVES, DLY_CODES, Measurements, ModelError, code

SLICER_NOISE_V = 1.0e-3
TRIM_CENTRE = 128
TRIM_MAX = 255
H1_MAX = 63
H2_MAX = 31
LEVEL_MAX = 63

# a pulse record that misses more of the DC swing than this share is refused
DC_MISMATCH_LIMIT = 0.2


def measurements(meas):
    return meas if isinstance(meas, Measurements) else Measurements(meas)


def slicer_threshold(slicer, trim):
    """Threshold referred to y at a trim code."""
    return slicer["offset"] + (trim - TRIM_CENTRE) * slicer["trim_step"]


class Pulse:
    """A sampled response with t = 0 at the driver's edge, zero outside its record."""

    def __init__(self, samples, dt):
        self.samples = np.asarray(samples, float)
        self.times = np.arange(self.samples.size) * dt
        self.end = self.times[-1]

    def __call__(self, t):
        return np.interp(t, self.times, self.samples, left=0.0, right=0.0)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

class FrontEnd:
    """Summer output with taps off, as a linear pulse followed by a bent level map.

    u[n] = sum_k q[k] b[n-k] + r s[n-K]             b in {0, 1}, u = 0 for all zeros
    y    = Z + S (u + c u (1 - u))                  Z = all-zeros level, S = ones - zeros

    The rise and fall pulses give q = (rise + fall) / 2S and fix c by least squares on
    rise - fall = 2 S c q (1 - q). An isolated one, an isolated zero and both DC levels then come
    out as measured when the front end bends as a square law, and a front end that compresses near
    the zero level (c > 0) is seen. With c = 0 and no tail this is y = mid + sum_k p[k] a[n-k],
    a = 2b - 1, p = S q / 2.

    The record ends before a lossy channel's pulse has died away. The share r of the DC swing that
    it misses is added back as an exponential tail starting at the record's last value, carried as
    r times s, an exponential average of the bits older than the record (K UI back).
    """

    def __init__(self, meas, channel):
        found = meas.frontend(channel)
        self.ui = meas.ui
        self.ctle_code = found["ctle_code"]
        self.zeros, self.ones = found["zeros"], found["ones"]
        self.swing = self.ones - self.zeros
        rise, fall = found["rise"], found["fall"]
        q = (rise + fall) / (2 * self.swing)
        bend = q * (1 - q)
        weight = float(np.dot(bend, bend))
        if weight == 0:
            raise ModelError(f"{channel} channel: the rise and fall pulses are empty")
        self.bend = float(np.dot(rise - fall, bend) / (2 * self.swing * weight))
        self.linear = Pulse(q, found["dt"])
        self.aggressors = [Pulse(pulse, found["dt"]) for pulse in found["aggressors"]]

        # tail beyond the record
        self.tail = 1 - float(np.sum(q)) * found["dt"] / self.ui
        if abs(self.tail) > DC_MISMATCH_LIMIT:
            raise ModelError(f"{channel} channel: the pulse record holds {1 - self.tail:.3f} of the DC swing; "
                             "it is too short or the levels do not belong to it")
        last = float(q[-1])
        # a tail that cannot continue the record smoothly is put on the first bit after it
        self.decay = 1 - last / self.tail if self.tail * last > 0 and abs(last) < abs(self.tail) else 0.0

    def memory(self):
        """Bits after which the tail's weight has fallen below 1e-9."""
        return 1 if self.decay == 0 else max(1, math.ceil(math.log(1e-9) / math.log(self.decay)))

    def smoothed(self, bits):
        """s[m] = (1 - a) sum_j a^j b[m-j], the bits before the sequence taken as zeros."""
        bits = np.asarray(bits, float)
        kernel = (1 - self.decay) * self.decay ** np.arange(min(bits.size, self.memory()))
        return np.convolve(bits, kernel)[:bits.size]

    def smoothed_periodic(self, pattern):
        """s over a pattern repeated without end, for one period."""
        pattern = np.asarray(pattern, float)
        repeats = math.ceil(self.memory() / pattern.size) + 1
        return self.smoothed(np.tile(pattern, repeats))[-pattern.size:]

    def level(self, u):
        return self.zeros + self.swing * (u + self.bend * u * (1 - u))

    def slope(self, u):
        """dy/du, which must stay positive over the u that the data reaches."""
        return self.swing * (1 + self.bend * (1 - 2 * u))


# ------------------------------------------------------------------------------
# Sampling phases
# ------------------------------------------------------------------------------

class Half:
    """One half of the slice at a delay code: its sampling phase, taps, trim and slicer.

    cursor is the bit, counted from the bit launched with the strobe edge, whose pulse the clock
    edge samples as its main cursor.
    """

    def __init__(self, name, sample_time, cursor, front_end, ui, taps, slicer):
        self.name = name
        self.ui = ui
        self.f1 = taps["f1"]
        self.h1_step = taps["h1_step"]
        self.h2_step = taps["h2_step"]
        self.slicer = slicer
        self.cursor = cursor
        self.phase = sample_time - cursor * ui
        self.parity = cursor % 2

        # k runs over the bits n-k that reach the sample, pre-cursors first, with a spare at each end for scans
        ends = [front_end.linear.end] + [pulse.end for pulse in front_end.aggressors]
        self.first_k = -math.ceil(self.phase / ui) - 1
        self.last_k = math.ceil((max(ends) - self.phase) / ui) + 1
        self.ks = np.arange(self.first_k, self.last_k + 1)
        self.tail_k = math.floor((front_end.linear.end - self.phase) / ui) + 1

    def times(self, delta=0.0):
        """Sample times of each k, in a row per entry of delta."""
        delta = np.asarray(delta, float)
        return self.phase + delta[..., None] + self.ks * self.ui

    def feedback(self, h1, h2):
        """Volts fed back per unit of d[n-1] and d[n-2] (d = +-1)."""
        return self.f1 * h1 * self.h1_step, h2 * self.h2_step


class Receiver:
    """The slice at a delay code: front end, both halves and the pulse form."""

    def __init__(self, meas, channel, dly, front_end=None):
        self.meas = measurements(meas)
        self.channel = self.meas.channel(channel)
        self.ui = self.meas.ui
        self.front_end = FrontEnd(self.meas, channel) if front_end is None else front_end
        self.dly = code(dly, "dly", DLY_CODES - 1)
        clock, taps, slicers = self.meas.clock(), self.meas.taps(), self.meas.slicers()
        times = {half: clock[half][self.dly] for half in HALVES}
        cursors = self._cursors(times)
        self.halves = {half: Half(half, times[half], cursors[half], self.front_end, self.ui, taps[half], slicers[half])
                       for half in HALVES}
        self.by_parity = {half.parity: half for half in self.halves.values()}
        self.error = slicers["error"]
        self._check_pulse()

    def _cursors(self, times):
        """The bit each half decides: the pair of opposite parity whose samples add up highest.

        Near the eye's edge both clock edges can sit closest to the same bit's peak, so each half in
        turn takes its own best bit and the other takes its best bit of the other parity.
        """
        record = self.front_end.linear
        candidates = {}
        for half, time in times.items():
            shifts = np.arange(math.floor((time - record.end) / self.ui), math.ceil(time / self.ui) + 1)
            candidates[half] = dict(zip(shifts.tolist(), record(time - shifts * self.ui).tolist()))
        options = []
        for lead, other in (("even", "odd"), ("odd", "even")):
            first = max(candidates[lead], key=candidates[lead].get)
            second = max((shift for shift in candidates[other] if (shift - first) % 2),
                         key=candidates[other].get)
            total = candidates[lead][first] + candidates[other][second]
            options.append((total, {lead: first, other: second}))
        return max(options, key=lambda option: option[0])[1]

    def _check_pulse(self):
        for half in self.halves.values():
            if self.worst_slope(half) <= 0:
                raise ModelError(f"{self.channel} channel: rise and fall differ too much for the level map")

    def worst_slope(self, half):
        samples = np.append(self.front_end.linear(half.times()), self.front_end.tail)
        low, high = np.minimum(samples, 0).sum(), np.maximum(samples, 0).sum()
        return min(self.front_end.slope(low), self.front_end.slope(high))

    # --------------------------------------------------------------------------
    # Summer output without feedback
    # --------------------------------------------------------------------------

    def feedforward(self, bits, aggressor_bits=(), delta=0.0):
        """y at the sampling instant of every bit, taps and noise left out.

        delta shifts the sampling instant, by one value for all bits or by one value per bit. Bits
        outside the sequence are taken as zeros, and bit 0 is launched on a strobe rising edge.
        """
        bits = np.asarray(bits, float)
        count = bits.size
        if len(aggressor_bits) != len(self.front_end.aggressors):
            raise ModelError(f"{self.channel} channel: {len(aggressor_bits)} aggressor patterns given, "
                             f"{len(self.front_end.aggressors)} aggressor pulses measured")
        aggressor_bits = [np.asarray(other, float) for other in aggressor_bits]
        if any(other.shape != bits.shape for other in aggressor_bits):
            raise ModelError("every aggressor pattern must be as long as the victim's")
        shared = np.ndim(delta) == 0
        if not shared and np.shape(delta) != (count,):
            raise ModelError("delta must be one value or one per bit")
        y = np.empty(count)
        smoothed = self.front_end.smoothed(bits)
        for half in self.halves.values():
            index = np.arange(half.parity, count, 2)
            times = half.times(delta if shared else np.asarray(delta)[index])
            u = _weigh(self.front_end.linear(times), _windows(bits, half, index))
            older = index - half.tail_k
            u[older >= 0] += self.front_end.tail * smoothed[older[older >= 0]]
            y[index] = self.front_end.level(u)
            for pulse, other in zip(self.front_end.aggressors, aggressor_bits):
                y[index] += _weigh(pulse(times), _windows(other, half, index))
        return y

    def complete(self, count):
        """Slice of the bits whose every contributing neighbour lies inside a sequence of count bits."""
        last = max(half.last_k for half in self.halves.values())
        first = min(half.first_k for half in self.halves.values())
        if count - 1 + first < last:
            raise ModelError(f"{count} bits are too few: a bit here reaches {last - first + 1} bits")
        return slice(last, count + first)

    # --------------------------------------------------------------------------
    # Decisions with feedback
    # --------------------------------------------------------------------------

    def decide(self, ff, thresholds, h1, h2, start=0, stop=None, decisions=None, y=None, slicer_noise=None):
        """Decide bits start..stop-1 in order, each fed back from the decisions just made.

        ff is the summer output without feedback (front-end noise already in it) and thresholds maps
        each half to its threshold. decisions and y are filled in place. The two bits before start
        must already be decided, and count as zeros at the start of a sequence.
        """
        stop = ff.size if stop is None else stop
        decisions = np.zeros(ff.size, dtype=np.int8) if decisions is None else decisions
        y = np.zeros(ff.size) if y is None else y
        constants = {}
        for parity, half in self.by_parity.items():
            tap1, tap2 = half.feedback(h1, h2)
            constants[parity] = (tap1, tap2, thresholds[half.name])
        previous = int(decisions[start - 1]) if start >= 1 else 0
        before = int(decisions[start - 2]) if start >= 2 else 0
        inputs = ff[start:stop].tolist()
        noise = [0.0] * len(inputs) if slicer_noise is None else slicer_noise[start:stop].tolist()
        values, decided_bits = [], []
        for offset, (value, extra) in enumerate(zip(inputs, noise)):
            tap1, tap2, threshold = constants[(start + offset) % 2]
            value -= tap1 * (2 * previous - 1) + tap2 * (2 * before - 1)
            decided = 1 if value + extra > threshold else 0
            values.append(value)
            decided_bits.append(decided)
            before, previous = previous, decided
        y[start:stop] = values
        decisions[start:stop] = decided_bits
        return decisions, y


def _weigh(samples, windows):
    if samples.ndim == 1:
        return windows @ samples
    return np.einsum("nk,nk->n", samples, windows)


def _windows(bits, half, index):
    """Rows of b[n-k] for each n in index, in the order of half.ks; zeros outside the sequence."""
    pad_front = max(half.last_k, 0)
    pad_back = max(-half.first_k, 0)
    padded = np.concatenate([np.zeros(pad_front), bits, np.zeros(pad_back)])
    windows = sliding_window_view(padded, half.ks.size)
    # window j starts at b[j - pad_front], so the row for n starts at b[n - last_k]
    rows = windows[index + pad_front - half.last_k]
    return rows[:, ::-1]
