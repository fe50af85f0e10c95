# ==============================================================================
# blocks.py -- block measurements that the model reads
# ==============================================================================

import numpy as np

from benches import decks, measure, sizing, stimulus
from benches.decks import TRIM_BITS, UI, bus, nodes
from benches.spice import SimulationError
from model.receiver import TRIM_CENTRE, TRIM_MAX

TERMINATION_CODES = 32
VREF_CODES = 64
CTLE_CODES = 8
DLY_CODES = 64
# delay codes whose phase is simulated; the codes between are interpolated
DLY_PROBES = (0, 32, 63)
PULSE_WINDOW = 20
CROSSTALK_WINDOW = 12
LEVEL_PROBE = 8
# pad offset from vref for the trim step where the received swing is not measured, inside it at
# every corner and, at the front end's gain of about 0.5, inside the trim range at y
SHIFT = 0.06
LONGEST_FLIGHT = 2.0e-9
# largest time step of the summer-output pulse decks. With no clock running most of their steps
# sit at the limit; 3 ps moved the records by at most 0.8 mV against 2 ps, 4 ps by 1.7 mV.
PULSE_STEP = "3p"
# y this long before a clock edge is taken as free of that edge's kickback
KICK_LEAD = 20e-12


# ------------------------------------------------------------------------------
# Termination and reference
# ------------------------------------------------------------------------------

def termination(runner, vdd):
    """Resistance of the termination per odt code, at the pad's mean level."""
    pad = 0.722 * vdd
    lines = [f"xterm pad vddterm 0 {nodes('odt', 5)} termination", decks.supplies(vdd), f"Vpad pad 0 {pad}",
             bus("odt", 5, 0, vdd), ".control"]
    for code in range(TERMINATION_CODES):
        lines += [f"alter Vodt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["op", f"let g_{code} = i(Vpad)/{vdd - pad}", f"print g_{code}"]
    lines.append(".endc")
    _, found = runner.run("termination", "\n".join(lines), [f"g_{code}" for code in range(TERMINATION_CODES)])
    conductance = np.array([found[f"g_{code}"] for code in range(TERMINATION_CODES)])
    return [float(1 / value) if value > 1e-6 else float("inf") for value in conductance]


def reference(runner, vdd):
    """vref per code, loaded by the CTLE's reference input."""
    lines = [f"xvref vrefn vdd 0 {nodes('vref_code', 6)} vref", decks.supplies(vdd), bus("vref_code", 6, 0, vdd),
             "Cw vrefn 0 {cwire}", ".control"]
    for code in range(VREF_CODES):
        lines += [f"alter Vvref_code{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f"let v_{code} = v(vrefn)", f"print v_{code}"]
    lines.append(".endc")
    _, found = runner.run("vref", "\n".join(lines), [f"v_{code}" for code in range(VREF_CODES)])
    return [found[f"v_{code}"] for code in range(VREF_CODES)]


# ------------------------------------------------------------------------------
# Patterns of the pulse decks
# ------------------------------------------------------------------------------

def pulse_patterns(channel):
    """Victim and neighbour bits of the two pulse decks, and where each pulse is launched (in bits).

    The first deck starts settled at zero: an isolated one, then, on the long channel, an isolated
    one on each neighbour while the victim stays at zero. The second starts settled at one and
    holds an isolated zero. Launches are a window apart, so each response has died away before
    the next one arrives.
    """
    window, short = PULSE_WINDOW, CROSSTALK_WINDOW
    rise = {"victim": [0] * 4 + [1] + [0] * (window - 1), "aggressors": [[], []], "marks": {"rise": 4}}
    rise["aggressors"] = [[0] * len(rise["victim"]), [0] * len(rise["victim"])]
    if channel == "long":
        for index in range(2):
            rise["marks"][f"aggressor{index}"] = len(rise["victim"])
            rise["victim"] += [0] * short
            for other in range(2):
                rise["aggressors"][other] += [1 if other == index else 0] + [0] * (short - 1)
    fall = {"victim": [1] * 4 + [0] + [1] * (window - 1), "marks": {"fall": 4}}
    fall["aggressors"] = [[0] * len(fall["victim"]), [0] * len(fall["victim"])]
    return {"rise": rise, "fall": fall}


# ------------------------------------------------------------------------------
# Pad and front end
# ------------------------------------------------------------------------------

def _driven(channel, victim, aggressors, vdd, start):
    lines = [stimulus.pwl_source("Vdq", "dq_level", stimulus.nrz(victim, vdd, 0.0, start)),
             "xdrv dq_level dq_line 0 dram_driver", decks.channel_line(channel, "dq_line", "pad")]
    if channel == "long":
        for index, bits in enumerate(aggressors):
            lines.append(stimulus.pwl_source(f"Va{index + 1}", f"agg{index + 1}_level", stimulus.nrz(bits, vdd, 0.0, start)))
    return lines


def pad_pulse(runner, channel, codes, vdd):
    """The pad's DC levels and its responses to an isolated one, with the termination and CTLE on it.

    rise is the victim's own pulse; on the long channel aggressors holds each neighbour's far-end
    pulse at the victim's pad. lead_s is the time from launch to a few UI before the pulse
    arrives; the front-end records start there, since nothing reaches the pad earlier.
    """
    pattern = pulse_patterns(channel)["rise"]
    start = 100e-12
    length = LONGEST_FLIGHT + PULSE_WINDOW * UI
    stop = start + len(pattern["victim"]) * UI + LONGEST_FLIGHT
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd, ctle_only=True),
             *_driven(channel, pattern["victim"], pattern["aggressors"], vdd, start),
             f".tran 2p {stop:.4e}", ".control", "run", f"wrdata pad_{channel}.dat v(pad)", ".endc"]
    runner.run_klu(f"pad_{channel}", "\n".join(lines))
    time, (pad,) = decks.wave(runner.table(f"pad_{channel}.dat", 1), 1)
    zero = pad[0]
    one = _dc_level(runner, channel, codes, vdd)
    grid = np.arange(0, length, 1e-12)
    rise = measure.sample(time, pad, start + pattern["marks"]["rise"] * UI + grid) - zero
    if rise.max() < 0.05 * (one - zero):
        raise SimulationError(f"pad pulse on the {channel} channel: no pulse arrived within {length * 1e9:.1f} ns")
    arrival = grid[np.argmax(rise > 0.02 * rise.max())]
    lead = max(0.0, np.floor(arrival / UI - 3)) * UI
    if arrival + PULSE_WINDOW * UI / 2 > length:
        raise SimulationError(f"pad pulse on the {channel} channel arrives too late for its record")
    found = {"dt_s": 1e-12, "zero_v": float(zero), "one_v": float(one), "rise": rise.tolist(), "lead_s": float(lead),
             "aggressors": []}
    for index in range(2 if channel == "long" else 0):
        window = lead + np.arange(0, CROSSTALK_WINDOW * UI - 1e-12 / 2, 1e-12)
        pulse = np.zeros(rise.size)
        part = measure.sample(time, pad, start + pattern["marks"][f"aggressor{index}"] * UI + window) - zero
        pulse[int(round(lead / 1e-12)):int(round(lead / 1e-12)) + part.size] = part
        found["aggressors"].append(pulse.tolist())
    return found


def _dc_level(runner, channel, codes, vdd):
    """The pad with the DRAM holding a one (its source at VDD)."""
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd, ctle_only=True), f"Vdq dq_level 0 {vdd}",
             "xdrv dq_level dq_line 0 dram_driver", decks.channel_line(channel, "dq_line", "pad"),
             *(["Va1 agg1_level 0 0", "Va2 agg2_level 0 0"] if channel == "long" else []),
             ".control", "op", "let pad_one = v(pad)", "print pad_one", ".endc"]
    _, found = runner.run_quick(f"pad_one_{channel}", "\n".join(lines), ["pad_one"])
    return found["pad_one"]


def ctle_response(runner, codes, vdd, pad_level, frequencies):
    """Small-signal y / v(pad) of CTLE and even summer per CTLE code, with the real loads."""
    lines = [decks.supplies(vdd), decks.front_end(codes | {"ctle_code": 0}, vdd), decks.slicers(codes, vdd),
             f"Vpad pad 0 dc {pad_level} ac 1", "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", ".control"]
    for code in range(CTLE_CODES):
        lines += [f"alter Vctle_code{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"ac lin {len(frequencies)} {frequencies[0]:.6e} {frequencies[-1]:.6e}",
                  f"let yr = real(v(sum_e_p)-v(sum_e_n))", f"let yi = imag(v(sum_e_p)-v(sum_e_n))",
                  f"wrdata ctle_ac_{code}.dat yr yi"]
    lines.append(".endc")
    runner.run("ctle_ac", "\n".join(lines))
    gains = {}
    for code in range(CTLE_CODES):
        freq, (real, imag) = decks.wave(runner.table(f"ctle_ac_{code}.dat", 2), 2)
        gains[str(code)] = np.column_stack([real, imag]).tolist()
    return {"freq_hz": freq.tolist(), "gain": gains}


def front_end_pulse(runner, channel, codes, vdd, lead):
    """Summer-output pulses of both polarities and of each neighbour, taps off, at the codes given.

    Each record starts at its launch; its first lead seconds, before anything arrives, are zero.
    """
    records = {}
    for name, pattern in pulse_patterns(channel).items():
        start = 100e-12
        stop = start + len(pattern["victim"]) * UI + lead
        # slicers held in reset load the summer; their kickback is measured on the clock path's decks
        lines = [decks.supplies(vdd), decks.front_end(codes | {"tap_en": 0}, vdd),
                 decks.slicers(codes, vdd, halves=("even",)), "Vclk0 clk0 0 0", "Vclk180 clk180 0 0",
                 *_driven(channel, pattern["victim"], pattern["aggressors"], vdd, start),
                 f".tran 2p {stop:.4e} 0 {PULSE_STEP}", ".control", "run", "let y = v(sum_e_p)-v(sum_e_n)",
                 f"wrdata {name}_{channel}.dat y", ".endc"]
        runner.run_klu(f"{name}_{channel}", "\n".join(lines))
        time, (y,) = decks.wave(runner.table(f"{name}_{channel}.dat", 1), 1)
        for mark, launch in pattern["marks"].items():
            length = PULSE_WINDOW if mark in ("rise", "fall") else CROSSTALK_WINDOW
            grid = lead + np.arange(0, length * UI - 1e-12 / 2, 1e-12)
            records[mark] = (float(y[0]), measure.sample(time, y, start + launch * UI + grid))
    before = np.zeros(int(round(lead / 1e-12)))
    zeros, ones = records["rise"][0], records["fall"][0]
    found = {"ctle_code": codes["ctle_code"], "dt_s": 1e-12, "zeros_v": zeros, "ones_v": ones,
             "rise": np.concatenate([before, records["rise"][1] - zeros]).tolist(),
             "fall": np.concatenate([before, ones - records["fall"][1]]).tolist(), "aggressors": []}
    if channel == "long":
        padding = np.zeros(int(round((PULSE_WINDOW - CROSSTALK_WINDOW) * UI / 1e-12)))
        found["aggressors"] = [np.concatenate([before, records[f"aggressor{index}"][1] - zeros, padding]).tolist()
                               for index in range(2)]
    return found


def kickback(time, y, clock, vdd, first, last):
    """Mean change of y from KICK_LEAD before each rising clock crossing to the crossing, in a window.

    With the input steady this is the slicer's own kickback at its clock's 50 % point.
    """
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    edges = edges[(edges - KICK_LEAD > first) & (edges < last)]
    if edges.size < 2:
        raise SimulationError("kickback: fewer than two clock edges before the pulse arrives")
    return float(np.mean(measure.sample(time, y, edges) - measure.sample(time, y, edges - KICK_LEAD)))


# ------------------------------------------------------------------------------
# Clock path
# ------------------------------------------------------------------------------

# drawn copies of the clock path, as the lane carries them
STROBE_RX = "strobe_rx_drawn"
DELAY_LINE = "delay_line_drawn"
# strobe periods from its start to its arrival at the pads, and to steady clocks
FLIGHT_CYCLES = {"long": 8, "short": 2}
SETTLE_CYCLES = 3
# lead periods added by channel and process. At ss the strobe receiver's tail bias comes up late
# (clocks running from 0.79 ns at ss_hot and 1.41 ns at ss_cold), so the short channel's deck with
# the plain lead ran a second time at both slow corners.
LATE_START_CYCLES = {("short", "ss"): 4}
# a clock runs once its periods are this close to two UI; a late start runs the deck again, at most
# this many times in all
PERIOD_TOLERANCE = 0.1
START_RUNS = 3
# strobe periods at each probed delay code. Only the last is measured, because an edge that was
# inside the line when the code changed comes out between the two codes' phases, and at the
# highest codes the line holds about two periods.
SEGMENT = 3
# the delay code and the supply step change this long before each segment starts
CHANGE_LEAD = 20e-12
# the logic's input pin and wire on each deserialiser output
LOGIC_LOAD = 10e-15
SUPPLY_STEP = 0.010
# the supply segment runs on this channel only, whose clock phases the margin estimate reads
SUPPLY_CHANNEL = "long"
# wck_en rises this long after the start, before the strobe reaches the pads
ENABLE_RISE = 50e-12
# idle strobe: driver noise at the pads, and its record
IDLE_NOISE = 0.010
IDLE_NOISE_STEP = 20e-12
IDLE_STOP = 0.3e-9
IDLE_SETTLE = 0.1e-9
IDLE_SEED = 13
# strobe starts: wck_en rises with the strobe running at the pads, falls, and rises again at the
# same strobe phase, a whole number of word periods (WORD_CYCLES strobe periods) later. Lengths
# are in strobe periods.
START_LEAD = 3
START_RUN = 9
START_GAP = 3
WORD_CYCLES = 4
# the word phase is read on the word clock's edges from this long after wck_en rises to its fall,
# a window longer than one word period
WORD_SETTLE = 0.7e-9


def strobe(channel, vdd, cycles, start):
    """The complementary strobe from two DRAM drivers through copies of the data channel to the pads.

    Both drivers idle near half the supply before start. Idling at opposite levels leaves a
    difference at the pads that the long channel's tail takes nanoseconds to lose, and until then
    the crossings are not half a period apart (about 14 ps short 2 ns after the start at tt). The
    two idle 4 % of the supply apart, so that an enabled receiver holds a level until the strobe
    arrives.
    """
    copy = strobe_copy(channel)
    true, complement = [1, 0] * cycles, [0, 1] * cycles
    return "\n".join([
        stimulus.pwl_source("Vwp", "wp_level", stimulus.nrz(true, vdd, 0.0, start, idle=0.48 * vdd)),
        stimulus.pwl_source("Vwn", "wn_level", stimulus.nrz(complement, vdd, 0.0, start, idle=0.52 * vdd)),
        "xdp wp_level wp_line 0 dram_driver", "xdn wn_level wn_line 0 dram_driver",
        f"xcp wp_line wckp {copy}", f"xcn wn_line wckn {copy}", "Cpp wckp 0 250f", "Cpn wckn 0 250f"])


def strobe_copy(channel):
    """The subcircuit that carries one strobe line: a copy of the data channel with no neighbours."""
    if channel not in ("long", "short"):
        raise SimulationError(f"no channel {channel!r}")
    return f"channel_{channel}{'_single' if channel == 'long' else ''}"


def enable(vdd, rise=ENABLE_RISE):
    """wck_en from the logic, low at the operating point and raised at rise.

    The operating point is found with the clock path parked. Enabled with the pads near their
    crossing, the receiver and the delay line sit at their trip points, and ngspice can fail to
    find a solution there.
    """
    return f"Vwck_en wck_en 0 PWL(0 0 {rise:.4e} 0 {rise + 20e-12:.4e} {vdd})"


def clock_path(supply="vdd"):
    """Strobe receiver, delay line, divider and deserialiser on one supply, with the logic's loads.

    The slicers of the deck take d_e, d_o and e_even from clk0 and clk180.
    """
    return "\n".join([
        f"xwck wckp wckn wck_en clk_in vddterm nbias {supply} 0 {STROBE_RX}",
        f"xdly clk_in clk0 clk180 {nodes('dly', 6)} {supply} 0 {DELAY_LINE}",
        f"xdiv clk0 wck_en clk_3g clk_1g5 {supply} 0 divider",
        f"xdes d_e d_o e_even clk0 clk180 clk_3g clk_1g5 {nodes('dout', 8)} eout clk_word {supply} 0 deserialiser",
        *(f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_in", "clk0", "clk180", "clk_3g", "clk_1g5")),
        *(f"Cload_{net} {net} 0 {LOGIC_LOAD:g}" for net in [*nodes("dout", 8).split(), "eout", "clk_word"])])


def clock_phases(runner, channel, codes, vdd, vref_volts, pad_shift, process=""):
    """Per delay code, the time from a strobe rising edge at the DRAM to clk0 (clk180) rising at the slicers.

    Codes between the probed ones are interpolated, and times are modulo two UI. The slicers sit
    on the real summers with the pad held pad_shift from vref, trimmed by codes, so that their
    decisions are steady; the change of each summer's y over KICK_LEAD up to each clock crossing
    is its slicer's kickback for that decision, returned as kick_v (towards zero, positive) with the
    decision it belongs to. On SUPPLY_CHANNEL a last segment at the highest code runs with the
    supply SUPPLY_STEP lower, and the clk0 edge's move gives supply_s_per_v.
    """
    start = 100e-12
    lead = FLIGHT_CYCLES[channel] + SETTLE_CYCLES + LATE_START_CYCLES.get((channel, process), 0)
    for attempt in range(START_RUNS):
        segment_start, stop, waves = _clock_deck(runner, channel, codes, vdd, vref_volts, pad_shift, start, lead)
        time, (clk0, clk180, ye, yo, q_even, q_odd) = waves

        # the code stays at its first probe until segment 1, so the clocks' start is read up to there
        steady = segment_start[1] - CHANGE_LEAD
        running = max(clock_start(time, clock, vdd, start, steady, stop) for clock in (clk0, clk180))
        # the first period measured is the last of segment 0
        measured = segment_start[0] + (SEGMENT - 1) * 2 * UI
        if running + SETTLE_CYCLES * 2 * UI <= measured + 1e-15:
            break
        if attempt == START_RUNS - 1:
            raise SimulationError(f"clock path: the clocks run from {running * 1e9:.2f} ns, too late for the deck's "
                                  f"first segment, in {START_RUNS} runs")
        # a late start on this draw: the segments move behind the clocks' own start
        lead = max(lead, int(np.ceil((running - start) / (2 * UI))) + SETTLE_CYCLES - (SEGMENT - 1))
        print(f"# clock_{channel}: clocks run from {running * 1e9:.2f} ns, deck run again with {lead} lead cycles", flush=True)

    even = [segment_phase(time, clk0, vdd, segment_start, index, start) for index in range(len(segment_start))]
    odd = [segment_phase(time, clk180, vdd, segment_start, index, start) for index in range(len(segment_start))]
    found = {}
    if channel == SUPPLY_CHANNEL:
        found["supply_s_per_v"] = phase_shift(even[-2], even[-1]) / SUPPLY_STEP

    # kicks up to the end of the highest code's segment
    kicks = {}
    settled = max(segment_start[0], running + SETTLE_CYCLES * 2 * UI)
    last = segment_start[len(DLY_PROBES) - 1] + (SEGMENT - 1) * 2 * UI - CHANGE_LEAD
    for half, clock, y, decision in (("even", clk0, ye, q_even), ("odd", clk180, yo, q_odd)):
        change = kickback(time, y, clock, vdd, settled, last)
        edges = measure.crossings(time, clock, vdd / 2, rising=True)
        edges = edges[(edges - KICK_LEAD > settled) & (edges < last)]
        decided = measure.logic_levels(measure.sample(time, decision, edges + 0.9 * UI), vdd)
        if decided.min() != decided.max():
            raise SimulationError(f"clock path: the {half} slicer's decision was not steady with the pad held")
        kicks[half] = {"decision": int(decided[0]), "change_v": change}
    probes = np.arange(DLY_CODES)
    return found | {"sample_even_s": _unwrapped_interp(probes, DLY_PROBES, even[:len(DLY_PROBES)]),
                    "sample_odd_s": _unwrapped_interp(probes, DLY_PROBES, odd[:len(DLY_PROBES)]), "kicks": kicks}


def _clock_deck(runner, channel, codes, vdd, vref_volts, pad_shift, start, lead):
    """The clock deck with lead strobe periods before its first segment: segment starts, stop and waves."""
    segments = len(DLY_PROBES) + (channel == SUPPLY_CHANNEL)
    cycles = lead + SEGMENT * segments + 1
    segment_start = [start + (lead + index * SEGMENT) * 2 * UI for index in range(segments)]
    # the last period read ends CHANGE_LEAD before the segment does
    stop = segment_start[-1] + SEGMENT * 2 * UI
    lowered = segment_start[-1] - CHANGE_LEAD
    supply = (f"Vdd vdd 0 PWL(0 {vdd} {lowered:.6e} {vdd} {lowered + 10e-12:.6e} {vdd - SUPPLY_STEP})"
              if channel == SUPPLY_CHANNEL else f"Vdd vdd 0 {vdd}")
    lines = [supply, f"Vddterm vddterm 0 {vdd}",
             decks.front_end(codes | {"odt": 31, "cal_short": 0, "tap_en": 0}, vdd),
             f"Vsrc src 0 {vref_volts + pad_shift}", "Rsrc src pad 50", strobe(channel, vdd, cycles, start),
             clock_path(), enable(vdd), decks.slicers(codes, vdd)]

    # code bits step between segments; the supply segment keeps the last code
    for bit in range(6):
        points, level = [(0.0, 0.0)], 0.0
        for index, code in enumerate(DLY_PROBES):
            target = vdd if code >> bit & 1 else 0.0
            edge = segment_start[index] - CHANGE_LEAD
            if target != level:
                points += [(max(edge, 1e-12), level), (max(edge, 1e-12) + 10e-12, target)]
                level = target
        lines.append(stimulus.pwl_source(f"Vdly{bit}", f"dly{bit}", points))
    lines += [f".tran 2p {stop:.4e}", ".control", "run", "let ye = v(sum_e_p)-v(sum_e_n)", "let yo = v(sum_o_p)-v(sum_o_n)",
              f"wrdata clock_{channel}.dat v(clk0) v(clk180) ye yo v(d_e) v(d_o)", ".endc"]
    runner.run_klu(f"clock_{channel}", "\n".join(lines))
    return segment_start, stop, decks.wave(runner.table(f"clock_{channel}.dat", 6), 6)


def segment_phase(time, wave, vdd, segment_start, index, start):
    """Phase after start, modulo two UI, of a clock's rising edges in the last period of a segment.

    The period ends where the next code change begins, since an edge still inside the line at
    the change can come out within CHANGE_LEAD of it, earlier than its code's phase.
    """
    last = segment_start[index] + SEGMENT * 2 * UI - CHANGE_LEAD
    edges = rising_edges(time, wave, vdd, last - 2 * UI, last)
    if not edges.size:
        raise SimulationError(f"clock path: no rising clock edge in segment {index}")
    return mean_phase(edges - start)


def clock_running(time, wave, vdd, first, last):
    """The first rising edge after first from which the clock runs at its period up to last.

    The strobe period is two UI; a rising edge counts as running when this edge and every later one
    up to last is within PERIOD_TOLERANCE of it from the next, and at least SETTLE_CYCLES periods follow.
    """
    edges = rising_edges(time, wave, vdd, first, last)
    period = 2 * UI
    if edges.size < SETTLE_CYCLES + 1:
        raise SimulationError(f"clock path: {edges.size} rising clock edges from {first * 1e9:.2f} to "
                              f"{last * 1e9:.2f} ns, fewer than {SETTLE_CYCLES + 1}")
    good = np.abs(np.diff(edges) - period) <= PERIOD_TOLERANCE * period
    bad = np.flatnonzero(~good)
    begin = int(bad[-1]) + 1 if bad.size else 0
    if edges.size - 1 - begin < SETTLE_CYCLES:
        raise SimulationError(f"clock path: the clock does not run at its period for {SETTLE_CYCLES} periods "
                              f"before {last * 1e9:.2f} ns")
    return float(edges[begin])


def clock_start(time, wave, vdd, first, last, stop):
    """When a clock runs at its period up to last, or else its first rising edge up to stop.

    A clock that is not yet running by last gives its first edge or last, whichever is later, from
    which a longer deck starts.
    """
    try:
        return clock_running(time, wave, vdd, first, last)
    except SimulationError:
        edges = rising_edges(time, wave, vdd, first, stop)
        if not edges.size:
            raise SimulationError(f"clock path: no rising clock edge after wck_en, up to {stop * 1e9:.2f} ns") from None
        return float(max(edges[0], last))


def mean_phase(times):
    """Circular mean of times modulo two UI."""
    phases = np.mod(np.asarray(times), 2 * UI)
    return float(np.angle(np.mean(np.exp(2j * np.pi * phases / (2 * UI)))) % (2 * np.pi) / (2 * np.pi) * 2 * UI)


def phase_shift(before, after):
    """after - before modulo two UI, taken in -UI .. UI."""
    return float((after - before + UI) % (2 * UI) - UI)


def idle_strobe(runner, codes, vdd):
    """Clock edges and clock-path supply current with wck_en low and both pads held at VDD by idle drivers.

    The drivers carry IDLE_NOISE rms of seeded noise, which an enabled receiver would amplify; the
    edges are counted from IDLE_SETTLE on. The current is the operating point's, at the record's
    start, because the noise moves charge through the receiver's gates and a short average of it
    is not its DC current.
    """
    generator = np.random.default_rng(IDLE_SEED)
    steps = np.arange(0.0, IDLE_STOP + IDLE_NOISE_STEP, IDLE_NOISE_STEP)
    noise = {side: vdd + generator.normal(0.0, IDLE_NOISE, steps.size) for side in ("p", "n")}
    clocks = ("clk_in", "clk0", "clk180", "clk_3g", "clk_1g5", "clk_word")
    lines = [decks.supplies(vdd), f"Vclk vdd_clk 0 {vdd}",
             decks.front_end(codes | {"odt": 31, "cal_short": 0, "tap_en": 0}, vdd),
             f"Vsrc src 0 {vdd}", "Rsrc src pad 50",
             *(stimulus.pwl_source(f"Vw{side}", f"w{side}_level", list(zip(steps, noise[side]))) for side in ("p", "n")),
             "xdp wp_level wp_line 0 dram_driver", "xdn wn_level wn_line 0 dram_driver",
             "xcp wp_line wckp channel_short", "xcn wn_line wckn channel_short", "Cpp wckp 0 250f", "Cpn wckn 0 250f",
             clock_path("vdd_clk"), "Vwck_en wck_en 0 0", bus("dly", 6, codes.get("dly", 0), vdd),
             decks.slicers(codes, vdd), f".tran 2p {IDLE_STOP:.4e}", ".control", "run", "let supply = -i(Vclk)",
             "wrdata idle.dat supply " + " ".join(f"v({net})" for net in clocks), ".endc"]
    runner.run_klu("idle", "\n".join(lines))
    time, (supply, *waves) = decks.wave(runner.table("idle.dat", 1 + len(clocks)), 1 + len(clocks))
    if time[0] != 0.0:
        raise SimulationError("idle strobe: the record does not start at the operating point")
    keep = time >= IDLE_SETTLE
    return {"edges": edge_count(time[keep], [wave[keep] for wave in waves], vdd), "supply_a": float(supply[0])}


def strobe_starts(runner, codes, vdd):
    """Two starts of the clock path with the strobe running at the pads, on the short channel's copy.

    Returns each start's clock start (from wck_en at half the supply to the first clk0 edge) and
    word phase.
    """
    period = 2 * UI
    strobe_start = 100e-12
    first = strobe_start + START_LEAD * period
    second = first + (START_RUN + START_GAP) * period
    stop = second + START_RUN * period
    cycles = int(np.ceil((stop - strobe_start) / period)) + 1
    edge = 20e-12
    enable_points = [(0.0, 0.0), (first, 0.0), (first + edge, vdd), (first + START_RUN * period, vdd),
                     (first + START_RUN * period + edge, 0.0), (second, 0.0), (second + edge, vdd)]
    lines = [decks.supplies(vdd), decks.front_end(codes | {"odt": 31, "cal_short": 0, "tap_en": 0}, vdd),
             f"Vsrc src 0 {vdd}", "Rsrc src pad 50", strobe("short", vdd, cycles, strobe_start), clock_path(),
             stimulus.pwl_source("Vwck_en", "wck_en", enable_points), bus("dly", 6, codes.get("dly", 0), vdd),
             decks.slicers(codes, vdd), f".tran 2p {stop:.4e}", ".control", "run",
             "wrdata starts.dat v(wck_en) v(clk0) v(clk_word)", ".endc"]
    runner.run_klu("starts", "\n".join(lines))
    time, (enable_wave, clk0, clk_word) = decks.wave(runner.table("starts.dat", 3), 3)
    return start_records(time, enable_wave, clk0, clk_word, vdd)


def start_records(time, enable_wave, clk0, clk_word, vdd):
    """Clock start and word phase of every rise of wck_en, each start running until wck_en falls.

    The clock start is the first clk0 rising edge after wck_en. The enable is not timed to the
    strobe, so the first period may be short, but clk0 must run at the strobe period from the next
    edge on, or the first edge was a stray one. clk0 must stop while wck_en is low, or the next rise
    is no new start.
    """
    rises = measure.crossings(time, enable_wave, vdd / 2, rising=True)
    falls = measure.crossings(time, enable_wave, vdd / 2, rising=False)
    if rises.size < 2:
        raise SimulationError(f"strobe starts: wck_en rose {rises.size} times, not twice or more")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        end = float(later[0]) if later.size else float(time[-1])
        edges = rising_edges(time, clk0, vdd, rise, end)
        running = clock_running(time, clk0, vdd, rise, end)
        if running - edges[0] > (1 + PERIOD_TOLERANCE) * 2 * UI:
            raise SimulationError(f"strobe starts: clk0 rose {(edges[0] - rise) * 1e9:.2f} ns after wck_en but runs "
                                  f"at its period only from {(running - rise) * 1e9:.2f} ns")
        found.append({"start_s": edges[0] - rise, "phase": word_phase(time, clk0, clk_word, vdd, rise, rise + WORD_SETTLE, end)})
    for fall in falls:
        after = rises[rises > fall]
        if after.size and rising_edges(time, clk0, vdd, (fall + after[0]) / 2, after[0]).size:
            raise SimulationError(f"strobe starts: clk0 still runs {(after[0] - fall) * 1e9:.2f} ns after wck_en fell")
    return found


def word_phase(time, clk0, clk_word, vdd, rise, first, last):
    """The word phase of a start: clk0 rising edges from rise to each clk_word rising edge in (first,
    last], modulo WORD_CYCLES. Every such word clock edge must give the same phase."""
    words = rising_edges(time, clk_word, vdd, first, last)
    if not words.size:
        raise SimulationError(f"word phase: no word clock edge from {first * 1e9:.2f} to {last * 1e9:.2f} ns")
    clocks = rising_edges(time, clk0, vdd, rise, last)
    phases = {int(np.count_nonzero(clocks < word)) % WORD_CYCLES for word in words}
    if len(phases) != 1:
        raise SimulationError(f"word phase: the word clock moves within a start (phases {sorted(phases)})")
    return phases.pop()


def start_figures(starts):
    """The latest clock start over the starts, and how many starts' word phase differs from the first's."""
    if len(starts) < 2:
        raise SimulationError("strobe starts: a word phase needs two starts to compare")
    return {"clock_start_ns": max(start["start_s"] for start in starts) * 1e9,
            "word_phase_changes": sum(start["phase"] != starts[0]["phase"] for start in starts[1:])}


def rising_edges(time, wave, vdd, first, last):
    """Rising crossings of half the supply inside (first, last]."""
    edges = measure.crossings(time, wave, vdd / 2, rising=True)
    return edges[(edges > first) & (edges <= last)]


def clock_spacing(time, clk0, clk180, vdd, first, last):
    """Mean time from each clk0 rising edge to the next clk180 rising edge, and the mean clk0 period.

    Only clk0 edges inside (first, last] with a clk180 edge after them within one period count.
    """
    early = rising_edges(time, clk0, vdd, first, last)
    late = rising_edges(time, clk180, vdd, first, time[-1])
    if early.size < 2:
        raise SimulationError("clock spacing: fewer than two clk0 edges in the window")
    period = float(np.mean(np.diff(early)))
    gaps = []
    for edge in early:
        after = late[late > edge]
        if after.size and after[0] - edge < period:
            gaps.append(after[0] - edge)
    if len(gaps) < 2:
        raise SimulationError("clock spacing: clk180 does not follow clk0 within a period")
    return float(np.mean(gaps)), period


def edge_count(time, waves, vdd):
    """Crossings of half the supply, both ways, summed over the waves."""
    return int(sum(measure.crossings(time, wave, vdd / 2, rising=True).size +
                   measure.crossings(time, wave, vdd / 2, rising=False).size for wave in waves))


def clock_figures(found):
    """The clock path's printed figures: supply sensitivity, the idle strobe, and the strobe starts
    where they were run."""
    figures = {"clock_ps_per_mv": found["clocks"]["long"]["supply_s_per_v"] * 1e12 * 1e-3,
               "idle_clock_edges": found["idle"]["edges"], "idle_clock_supply_ua": found["idle"]["supply_a"] * 1e6}
    if "starts" in found:
        figures |= start_figures(found["starts"])
    return figures


def _unwrapped_interp(codes, probes, phases):
    """Phases at every code, modulo two UI, from the phases at the probes.

    A higher code never gives an earlier edge, so each probe's phase is unwrapped to lie from an
    eighth of a period before the one below it to seven eighths after. The probes are 31 or 32
    codes apart, which is up to 116 ps of the 167 ps period at ss_cold.
    """
    period = 2 * UI
    steps = (np.diff(phases) + period / 8) % period - period / 8
    unwrapped = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])
    return (np.interp(codes, probes, unwrapped) % period).tolist()


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap_steps(runner, codes, vdd):
    """Change of y per h1 and h2 code on each summer, from operating points at full scale."""
    taps = f"{nodes('h1_', 6)} {nodes('h2_', 5)} tap_en nbias vdd 0"
    lines = [decks.supplies(vdd), decks.front_end(codes | {"cal_short": 1, "odt": 31}, vdd, ctle_only=True),
             "Cidle pad 0 1f",
             f"xsum_e ctle_p ctle_n sum_e_p sum_e_n t1 t1b t2 t2b {taps} summer_even",
             f"xsum_o ctle_p ctle_n sum_o_p sum_o_n t1 t1b t2 t2b {taps} summer_odd",
             decks.slicers(codes, vdd), "Vclk0 clk0 0 0", "Vclk180 clk180 0 0",
             bus("h1_", 6, 0, vdd), bus("h2_", 5, 0, vdd), f"Vtap_en tap_en 0 {vdd}",
             "Vt1 t1 0 0", f"Vt1b t1b 0 {vdd}", "Vt2 t2 0 0", f"Vt2b t2b 0 {vdd}", ".control"]
    cases = {"h1": (63, 0, "Vt1", "Vt1b"), "h2": (0, 31, "Vt2", "Vt2b")}
    for name, (h1, h2, high, low) in cases.items():
        lines += [f"alter Vh1_{bit} dc = {vdd if h1 >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter Vh2_{bit} dc = {vdd if h2 >> bit & 1 else 0}" for bit in range(5)]
        for level, tag in ((vdd, "one"), (0, "zero")):
            lines += [f"alter {high} dc = {level}", f"alter {low} dc = {vdd - level}", "op",
                      f"let {name}_{tag}_e = v(sum_e_p)-v(sum_e_n)", f"let {name}_{tag}_o = v(sum_o_p)-v(sum_o_n)",
                      f"print {name}_{tag}_e {name}_{tag}_o"]
        lines += [f"alter {high} dc = 0", f"alter {low} dc = {vdd}"]
    lines.append(".endc")
    wanted = [f"{name}_{tag}_{half}" for name in cases for tag in ("one", "zero") for half in "eo"]
    _, found = runner.run_quick("taps", "\n".join(lines), wanted)
    steps = {}
    for name, (h1, h2, _, _) in cases.items():
        full = h1 or h2
        steps[f"{name}_step_v"] = {half: (found[f"{name}_zero_{tag}"] - found[f"{name}_one_{tag}"]) / (2 * full)
                                   for half, tag in (("even", "e"), ("odd", "o"))}
    for name, halves in steps.items():
        if min(halves.values()) <= 0:
            raise SimulationError(f"{name}: a tap with its decision high must lower y; got {halves}")
    return steps


# ------------------------------------------------------------------------------
# Slicer thresholds
# ------------------------------------------------------------------------------

# trim searches: bench clock periods into the delay line, the rising edge read, how long after it
# the decision is read, and the delay code, which moves the edges but not their shape
SEARCH_CYCLES = 4
SEARCH_EDGE = 2
READ_AFTER = 1.8
SEARCH_DLY = 32


def slice_clocks(dly, vdd, cycles):
    """clk0 and clk180 from the slice's own delay line at code dly, loaded by the divider and the
    deserialiser as in the lane, with a bench clock in place of the strobe receiver.

    A slicer's threshold moves with its clock edge. The bench clock buffer's clk0 rose in 37 ps from
    20 to 80 % at ss_cold against 16.6 ps from the line; the even slicer trimmed on it left 16
    short-channel errors on draw 1, and at ff the error slicer never decided 1 on draw 4.
    """
    return "\n".join([
        stimulus.pwl_source("Vpclk_in", "pclk_in", stimulus.clock(cycles, vdd, 0.0, decks.CLOCK_START)),
        "xck_in pclk_in clk_in vdd 0 clock_driver",
        f"xdly clk_in clk0 clk180 {nodes('dly', 6)} vdd 0 {DELAY_LINE}",
        "xdiv clk0 wck_en clk_3g clk_1g5 vdd 0 divider",
        f"xdes d_e d_o e_even clk0 clk180 clk_3g clk_1g5 {nodes('dout', 8)} eout clk_word vdd 0 deserialiser",
        *(f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_in", "clk0", "clk180", "clk_3g", "clk_1g5")),
        *(f"Cload_{net} {net} 0 {LOGIC_LOAD:g}" for net in [*nodes("dout", 8).split(), "eout", "clk_word"]),
        bus("dly", 6, dly, vdd), enable(vdd)])


def _decisions(runner, name, codes, vdd, pad_source):
    """One evaluation of each slicer at the trim and level codes given, clocked through the slice's
    own delay line, for the block runs' trim searches. Returns {slicer: 0 or 1}.

    Each slicer's decision of its second rising edge is read just before its next edge. The first
    edge is left out, as its kick has not yet moved the summer outputs to where every later one
    finds them.
    """
    stop = decks.CLOCK_START + (2 * SEARCH_CYCLES + 0.5) * UI
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd),
             slice_clocks(SEARCH_DLY, vdd, SEARCH_CYCLES), pad_source, f".tran 2p {stop:.4e}", ".control", "run",
             f"meas tran t_even when v(clk0)={vdd / 2:.6g} rise={SEARCH_EDGE}",
             f"meas tran t_odd when v(clk180)={vdd / 2:.6g} rise={SEARCH_EDGE}",
             f"let at = t_even + {READ_AFTER * UI:.4e}", "meas tran q_even find v(d_e) at=$&at",
             "meas tran q_error find v(e_even) at=$&at",
             f"let at = t_odd + {READ_AFTER * UI:.4e}", "meas tran q_odd find v(d_o) at=$&at", ".endc"]
    _, found = runner.run_quick(name, "\n".join(lines), ["q_even", "q_odd", "q_error"])
    return {slicer: int(measure.logic_levels([found[f"q_{slicer}"]], vdd)[0]) for slicer in ("even", "odd", "error")}


def trim_search(runner, name, codes, vdd, pad_source, slicers=("even", "odd", "error")):
    """Successive approximation of each slicer's trim: the highest code whose decision is still one."""
    keys = {"even": "trim_even", "odd": "trim_odd", "error": "trim_err"}
    found = {slicer: 0 for slicer in slicers}
    for bit in reversed(range(TRIM_BITS)):
        trial = {slicer: found[slicer] | 1 << bit for slicer in slicers}
        decided = _decisions(runner, f"{name}_b{bit}", codes | {keys[slicer]: trial[slicer] for slicer in slicers}, vdd, pad_source)
        for slicer in slicers:
            if decided[slicer]:
                found[slicer] = trial[slicer]
    return found


def inside(codes, what):
    """Codes of a trim search, none of which may have ended at either end of the range."""
    for slicer, code in codes.items():
        if code in (0, TRIM_MAX):
            raise SimulationError(f"trim search of the {slicer} slicer {what} ended at code {code}: beyond the trim range")
    return codes


def dc_gain(runner, codes, vdd, pad_level, delta):
    """y per volt at the pad around pad_level, through the real input path."""
    lines = [decks.supplies(vdd), decks.front_end(codes, vdd), decks.slicers(codes, vdd),
             "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", f"Vsrc src 0 {pad_level}", "Rsrc src pad 50", ".control"]
    for tag, level in (("low", pad_level - delta), ("high", pad_level + delta)):
        lines += [f"alter Vsrc dc = {level}", "op", f"let y_{tag} = v(sum_e_p)-v(sum_e_n)", f"let pad_{tag} = v(pad)",
                  f"print y_{tag} pad_{tag}"]
    lines.append(".endc")
    _, found = runner.run_quick("dc_gain", "\n".join(lines), ["y_low", "y_high", "pad_low", "pad_high"])
    return (found["y_high"] - found["y_low"]) / (found["pad_high"] - found["pad_low"])


def slicer_offsets(runner, codes, vdd, vref_volts, room=SHIFT, searches=None):
    """Offset and trim step of each slicer referred to y, and the error slicer's level step.

    The offset comes from a search under calibration conditions (termination off, driver idle, pad
    tied to vref inside the CTLE). The step comes from two searches with the pad driven from 50 ohm
    room above and below vref, through the real input path, and the level step from a third with
    the pad above vref and the error slicer at a level code of LEVEL_PROBE. room is the largest pad
    shift inside the received swing; it is halved while a slicer's searches on both sides end at a
    range end. searches, when given, receives each search's codes by pad shift.
    """
    off = codes | {"odt": 31, "cal_short": 1, "tap_en": 0, "level": 0}
    at_zero = inside(trim_search(runner, "cal", off, vdd, "Cidle pad 0 1f"), "under calibration")
    gain = dc_gain(runner, off | {"cal_short": 0}, vdd, vref_volts, room)
    driven = off | {"cal_short": 0}

    # step searches, halved while a slicer rails on both sides
    shift = room
    for halving in range(sizing.SHIFT_HALVINGS + 1):
        points = {0.0: at_zero}
        for sign, name in ((1, "above"), (-1, "below")):
            points[sign * shift] = trim_search(runner, name + (f"_{halving}" if halving else ""), driven, vdd,
                                               f"Vsrc src 0 {vref_volts + sign * shift}\nRsrc src pad 50")
        if not sizing.railed(points, TRIM_MAX) or halving == sizing.SHIFT_HALVINGS:
            break
        shift /= 2

    # the level lowers the code, so the pad is raised with it if the error slicer's code allows
    level_shift = shift if 0 < points[shift]["error"] < TRIM_MAX else 0.0
    level = inside(trim_search(runner, "level", (driven if level_shift else off) | {"level": LEVEL_PROBE}, vdd,
                               f"Vsrc src 0 {vref_volts + level_shift}\nRsrc src pad 50" if level_shift else "Cidle pad 0 1f",
                               slicers=("error",)), "with the level on")
    found = offsets_from_searches(points, gain, level["error"], level_shift)
    if searches is not None:
        searches.update(points)
    return found, gain


def summer_levels(runner, codes, vdd):
    """Each summer's y under calibration conditions, the level that the offsets of a search are referred to.

    The slicers are held in reset, so their kick is left out.
    """
    off = codes | {"odt": 31, "cal_short": 1, "tap_en": 0}
    lines = [decks.supplies(vdd), decks.front_end(off, vdd), decks.slicers(off, vdd), "Cidle pad 0 1f",
             "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", ".control", "op",
             "let y_even = v(sum_e_p)-v(sum_e_n)", "let y_odd = v(sum_o_p)-v(sum_o_n)", "print y_even y_odd", ".endc"]
    _, found = runner.run_quick("summer_levels", "\n".join(lines), ["y_even", "y_odd"])
    return {"even": found["y_even"], "odd": found["y_odd"]}


def offsets_from_searches(points, gain, level_code, level_shift):
    """Offsets, trim steps and the level step from trim searches at known pad shifts.

    points maps a pad shift from vref (V, 0 for calibration) to each slicer's code; a code is the
    highest trim whose decision is still one. gain is y per volt at the pad. level_code is the error
    slicer's code at LEVEL_PROBE with the pad at level_shift. Offsets are referred to y at the centre code.
    """
    if 0.0 not in points or level_shift not in points:
        raise SimulationError("trim searches: the calibration point or the level's pad shift is missing")
    if not gain > 0:
        raise SimulationError(f"trim searches: the front end's gain is {gain}, not positive")
    found = {}
    for slicer in ("even", "odd", "error"):
        # the widest pair of pad levels whose searches stayed inside the range
        usable = sorted(shift for shift, codes in points.items() if 0 < codes[slicer] < TRIM_MAX)
        if 0.0 not in usable:
            raise SimulationError(f"trim search of the {slicer} slicer under calibration ended at a range end")
        low, high = usable[0], usable[-1]
        moved = points[high][slicer] - points[low][slicer]
        if high == low or moved <= 0:
            raise SimulationError(f"the {slicer} slicer's trim does not raise its threshold with the pad "
                                  f"({', '.join(f'{shift:+.2f} V: {codes[slicer]}' for shift, codes in sorted(points.items()))})")
        step = gain * (high - low) / moved
        found[slicer] = {"offset_v": -(points[0.0][slicer] + 0.5 - TRIM_CENTRE) * step, "trim_step_v": step}
    levelled = points[level_shift]["error"] - level_code
    if levelled <= 0:
        raise SimulationError("the error slicer's level does not raise its threshold")
    found["error"]["level_step_v"] = levelled * found["error"]["trim_step_v"] / LEVEL_PROBE
    return found


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise(runner, codes, vdd, pad_level):
    """rms noise of y over 0.1 to 40 GHz, front end and summer, taps off."""
    lines = [decks.supplies(vdd), decks.front_end(codes | {"tap_en": 0}, vdd), decks.slicers(codes, vdd),
             "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", f"Vsrc src 0 dc {pad_level} ac 1", "Rsrc src pad 40",
             ".noise v(sum_e_p, sum_e_n) Vsrc dec 20 1e8 4e10", ".control", "run", "setplot noise2",
             "let noise_rms = onoise_total", "print noise_rms", ".endc"]
    _, found = runner.run_quick("noise", "\n".join(lines), ["noise_rms"])
    return found["noise_rms"]
