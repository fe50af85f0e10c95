# ==============================================================================
# words.py -- deserialiser words of one slice at the logic's codes
# ==============================================================================

import numpy as np

from model.choose import choose_dly
from model.inputs import ModelError
from model.prbs import PERIOD, prbs7
from model.receiver import SLICER_NOISE_V, TRIM_MAX, H1_MAX, H2_MAX, LEVEL_MAX, Receiver, measurements, slicer_threshold

WORD_BITS = 8

# Closing the calibration switch on a line that sat at VDD dumps the line's charge onto VREF, which
# jumps by about 167 mV and settles with a time constant near 72 ns (design review, finding DR16).
# The slicers see it as a differential input, taken here at the pad and scaled by the DC gain.
LINE_DUMP_V = 0.167
LINE_DUMP_TAU_S = 72e-9

# the periodic part of the feed-forward starts once this many bits of PRBS7 have been sent
MOST_SETTLING_BITS = 20000

# every termination leg is a PMOS switch, so the highest code turns them all off
ODT_OFF = 31

CODE_LIMITS = {"odt": ODT_OFF, "trim_even": TRIM_MAX, "trim_odd": TRIM_MAX, "trim_err": TRIM_MAX,
               "h1": H1_MAX, "h2": H2_MAX, "level": LEVEL_MAX}
SWITCHES = ("cal_short", "tap_en", "err_en")


class WordSource:
    """The words that one slice sends to the logic, bit by bit at the codes given for each block.

    The line is idle (every bit a one) until start_pattern, then PRBS7 on the victim and on the
    aggressors. With cal_short the pad is tied to VREF, so the summer sees only the dumped charge of
    a line that sat at VDD (when line_at_vdd) and the noise. Every draw of noise comes from one
    seeded generator, in the order the words are asked for.
    """

    def __init__(self, meas, channel, seed, noise=True, line_at_vdd=False, dly=None):
        m = measurements(meas)
        self.meas = m
        self.channel = m.channel(channel)
        self.receiver = Receiver(m, channel, choose_dly(m, channel) if dly is None else dly)
        self.generator = np.random.default_rng(seed)
        self.front_sigma = m.frontend_noise() if noise else 0.0
        self.slicer_sigma = SLICER_NOISE_V if noise else 0.0
        self.dump_v = LINE_DUMP_V * self._dc_gain() if line_at_vdd else 0.0
        self.ui = m.ui

        # words start on a bit of the even slicer
        self.first_bit = self.receiver.halves["even"].parity
        self.position = 0
        self.previous = (0, 0)
        self.short_from = None
        self.pattern_from = None
        self.pattern = None
        self.idle = self._idle_levels()

    def _dc_gain(self):
        front = self.meas.frontend(self.channel)
        if "pad" not in self.meas.tree or self.channel not in self.meas.tree["pad"]:
            return 1.0
        pad = self.meas.pad(self.channel)
        return (front["ones"] - front["zeros"]) / (pad["one"] - pad["zero"])

    def _idle_levels(self):
        count = self.receiver.front_end.memory() + 256
        ones = np.ones(count)
        ff = self.receiver.feedforward(ones, [ones] * len(self.receiver.front_end.aggressors))
        return {(count - 1) % 2: float(ff[count - 1]), (count - 2) % 2: float(ff[count - 2])}

    # --------------------------------------------------------------------------
    # Line
    # --------------------------------------------------------------------------

    def start_pattern(self, start_state, aggressor_states=(0x35, 0x5A)):
        """The DRAM starts PRBS7 from the next word on."""
        if self.pattern is not None:
            raise ModelError("the pattern has started already")
        settling = min(self.receiver.front_end.memory() + 512, MOST_SETTLING_BITS)
        settling += settling % 2
        self.pattern_from = self.first_bit + self.position
        # the ones before the pattern keep each bit on the half that decides it
        history = self.receiver.front_end.memory() + 256
        history += (history - self.pattern_from) % 2
        count = settling + 2 * PERIOD
        aggressors = self.receiver.front_end.aggressors
        victim = np.concatenate([np.ones(history), prbs7(start_state, count)])
        others = [np.concatenate([np.ones(history), prbs7(state, count)]) for state in aggressor_states[:len(aggressors)]]
        if len(others) != len(aggressors):
            raise ModelError(f"{len(aggressors)} aggressor start states are needed")
        ff = self.receiver.feedforward(victim, others)
        self.pattern = {"ff": ff[history:], "settling": settling}

    def _line(self, bits):
        """Summer output without feedback or noise for absolute bit indices, the line not shorted."""
        ff = np.where(bits % 2 == 0, self.idle[0], self.idle[1])
        if self.pattern is not None:
            since = bits - self.pattern_from
            sent = since >= 0
            settling = self.pattern["settling"]
            index = np.where(since < settling, since, settling + (since - settling) % (2 * PERIOD))
            ff = np.where(sent, self.pattern["ff"][np.clip(index, 0, None)], ff)
        return ff

    # --------------------------------------------------------------------------
    # Words
    # --------------------------------------------------------------------------

    def words(self, count, codes):
        """count words at the codes given, as rows of dout0..dout7 then eout."""
        for name, limit in CODE_LIMITS.items():
            value = codes.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= limit:
                raise ModelError(f"code {name} = {value!r} is not in 0..{limit}")
        for name in SWITCHES:
            if codes.get(name) not in (0, 1, True, False):
                raise ModelError(f"{name} = {codes.get(name)!r} must be 0 or 1")
        # The offsets are those of the front end shorted to vref with the termination off. A
        # termination left on pulls the pad towards vddterm against the short, which is not modelled.
        if codes["cal_short"] and codes["odt"] != ODT_OFF:
            raise ModelError(f"termination code {codes['odt']} is on against the calibration short "
                             f"(code {ODT_OFF} turns it off)")

        size = count * WORD_BITS
        bits = self.first_bit + self.position + np.arange(size)
        if codes["cal_short"]:
            if self.short_from is None:
                self.short_from = int(bits[0])
            ff = self.dump_v * np.exp(-(bits - self.short_from) * self.ui / LINE_DUMP_TAU_S)
        else:
            self.short_from = None
            ff = self._line(bits)
        ff = ff + self.generator.normal(0.0, 1.0, size) * self.front_sigma
        data_noise = self.generator.normal(0.0, 1.0, size) * self.slicer_sigma
        error_noise = self.generator.normal(0.0, 1.0, count) * self.slicer_sigma

        # thresholds and taps by parity of the bit
        thresholds, taps = np.zeros(2), np.zeros((2, 2))
        for half in self.receiver.halves.values():
            trim = codes["trim_even"] if half.name == "even" else codes["trim_odd"]
            thresholds[half.parity] = slicer_threshold(half.slicer, trim)
            if codes["tap_en"]:
                taps[half.parity] = half.feedback(codes["h1"], codes["h2"])
        parity = bits % 2

        if not taps.any():
            y = ff
            decisions = (y + data_noise > thresholds[parity]).astype(np.int8)
        else:
            y, decisions = self._decide(ff, data_noise, thresholds, taps, int(bits[0] % 2))
        if size:
            self.previous = (int(decisions[-1]), int(decisions[-2]) if size > 1 else self.previous[0])

        words = np.zeros((count, WORD_BITS + 1), np.int8)
        words[:, :WORD_BITS] = decisions.reshape(count, WORD_BITS)
        if codes["err_en"]:
            error = self.receiver.error
            level = codes["level"] * error["level_step"] + slicer_threshold(error, codes["trim_err"])
            even_bits = np.arange(6, size, WORD_BITS)
            words[:, WORD_BITS] = y[even_bits] + error_noise > level
        self.position += size
        return words

    def _decide(self, ff, noise, thresholds, taps, first_parity):
        """Decisions in order, each fed back through the taps of the half that decides the next bit."""
        previous, before = self.previous
        values, decided_bits = [], []
        thresholds = thresholds.tolist()
        taps = taps.tolist()
        parity = first_parity
        for value, extra in zip(ff.tolist(), noise.tolist()):
            tap1, tap2 = taps[parity]
            value -= tap1 * (2 * previous - 1) + tap2 * (2 * before - 1)
            decided = 1 if value + extra > thresholds[parity] else 0
            values.append(value)
            decided_bits.append(decided)
            before, previous = previous, decided
            parity ^= 1
        return np.array(values), np.array(decided_bits, np.int8)


def pack(words):
    """Each word as one number: dout0 in bit 0 up to dout7 in bit 7, eout in bit 8."""
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 2 or words.shape[1] != WORD_BITS + 1:
        raise ModelError("words must be rows of eight data bits and eout")
    return words @ (1 << np.arange(WORD_BITS + 1))

