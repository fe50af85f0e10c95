#!/usr/bin/env python3
# ==============================================================================
# lane.py -- block runs, model training and the transistor lane
# ==============================================================================

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model  # noqa: E402
from benches import blocks, closed_loop, decks, eout, measure, netlist, sizing, spice, stimulus, tap1  # noqa: E402
from benches.decks import TRIM_BITS, UI, bus  # noqa: E402
from benches.closed_loop import CODE_PORTS  # noqa: E402
from model.receiver import TRIM_CENTRE, TRIM_MAX  # noqa: E402

MISMATCH_SEED = 1
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x35, 0x5A)
PREAMBLE = 40
COMPARED = 256
TRAINING_SEED = 3
START = 100e-12
TAIL = 1.6e-9
MOST_LATENCY = 48
# largest time step of the lane transient by process. Most steps are at this limit. 3 ps and 2.5 ps
# each stopped on the pad node at ff after a slicer change, where 2 ps ran through, so ff starts at
# 2 ps; 4 ps stopped on the pad node at tt when the first bits arrived.
MAX_STEPS = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
# smaller steps, tried in turn only while ngspice still stops on a time step too small
FALLBACK_STEPS = (2.5e-12, 2e-12, 1.5e-12)
# short-channel mode: the two error slicers' supply on its own ammeter, and the tap legs probed
METERED_INSTANCES = ("xerr", "xdummy")
METERED_SUPPLY = "vdd_err"
SUMMERS = ("xsum_e", "xsum_o")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def measure_blocks(runner, corner, log, idle_strobe=True, starts=False):
    """Every figure that the model reads, from short decks at the corner, with the codes they imply.

    idle_strobe False leaves out the idle strobe's deck, and starts True adds the strobe starts' deck;
    only the clock path's figures read them.
    """
    vdd = corner.vdd
    found = {"corner": corner.name, "vdd": vdd, "ui_s": UI, "jitter_s_rms": 0.5e-12}

    found["termination"] = {"ohms": blocks.termination(runner, vdd)}
    odt = model.choose_odt(found)
    found["vref"] = {"volts": blocks.reference(runner, vdd)}
    log(f"termination code {odt}: {found['termination']['ohms'][odt]:.1f} ohm")

    codes = {"odt": odt, "vref_code": 0, "ctle_code": 0}
    found["pad"] = {}
    for channel in ("long", "short"):
        found["pad"][channel] = blocks.pad_pulse(runner, channel, codes | {"vref_code": 32}, vdd)
    vref_code = model.choose_vref(found, "long")
    codes["vref_code"] = vref_code
    vref_volts = found["vref"]["volts"][vref_code]
    log(f"vref code {vref_code}: {vref_volts * 1e3:.1f} mV")

    found["ctle"] = blocks.ctle_response(runner, codes, vdd, vref_volts, np.linspace(1e8, 48e9, 480))
    # the CTLE choice reads the DFE as built and each code's noise
    found["taps"] = blocks.tap_steps(runner, codes, vdd)
    found["taps"]["f1"] = tap1_fractions(runner, corner)
    found["noise"] = {"codes_v_rms": [blocks.noise(runner, codes | {"ctle_code": ctle_code}, vdd, vref_volts)
                                      for ctle_code in range(blocks.CTLE_CODES)]}
    found["frontend"] = {}
    for channel in ("long", "short"):
        ctle_code = model.choose_ctle(found, channel)
        found["frontend"][channel] = blocks.front_end_pulse(runner, channel, codes | {"ctle_code": ctle_code}, vdd,
                                                            found["pad"][channel]["lead_s"])
        log(f"{channel} channel: ctle code {ctle_code}")

    long_codes = codes | {"ctle_code": found["frontend"]["long"]["ctle_code"]}
    room = min(sizing.pad_room(vref_volts, found["pad"][channel]["zero_v"], found["pad"][channel]["one_v"])
               for channel in ("long", "short"))
    searches = {}
    found["slicers"], found["dc_gain"] = blocks.slicer_offsets(runner, long_codes, vdd, vref_volts, room, searches)
    log("trim searches: " + ", ".join(f"{shift * 1e3:+.0f} mV {found_codes}" for shift, found_codes in sorted(searches.items())))
    # offsets are referred to each summer's own level at vref, which the lane's thresholds need
    levels = blocks.summer_levels(runner, long_codes, vdd)
    for slicer, half in (("even", "even"), ("odd", "odd"), ("error", "even")):
        found["slicers"][slicer]["y_vref_v"] = levels[half]
    log("summer output at vref: " + ", ".join(f"{half} {value * 1e3:.1f} mV" for half, value in levels.items()))
    trimmed = long_codes | {key: int(round(TRIM_CENTRE - found["slicers"][slicer]["offset_v"] / found["slicers"][slicer]["trim_step_v"] - 0.5))
                            for key, slicer in (("trim_even", "even"), ("trim_odd", "odd"), ("trim_err", "error"))}

    # the two clock decks hold the pad on either side of vref, so each half's slicer kicks both ways
    kick_shift, cut = sizing.kick_shift(found["dc_gain"], room, found["slicers"], searches, TRIM_MAX)
    log(f"clock decks: pad held {kick_shift * 1e3:.0f} mV from vref" +
        (", all the received swing allows and less than the trims' measured error asks" if cut else ""))
    process = os.environ.get("SIGNOFF_PROCESS", "")
    found["clocks"] = {channel: blocks.clock_phases(runner, channel, trimmed, vdd, vref_volts, shift, process)
                       for channel, shift in (("long", kick_shift), ("short", -kick_shift))}
    for half in ("even", "odd"):
        changes = {found["clocks"][channel]["kicks"][half]["decision"]: found["clocks"][channel]["kicks"][half]["change_v"]
                   for channel in ("long", "short")}
        if set(changes) != {0, 1}:
            raise spice.SimulationError(f"the {half} slicer did not decide both ways on the clock decks")
        found["slicers"][half]["kick_v"] = (changes[0] - changes[1]) / 2
    log("kickback at the clock's 50 % point: " + ", ".join(f"{half} {found['slicers'][half]['kick_v'] * 1e3:.1f} mV"
                                                         for half in ("even", "odd")))
    if idle_strobe:
        found["idle"] = blocks.idle_strobe(runner, trimmed, vdd)
    if starts:
        found["starts"] = blocks.strobe_starts(runner, trimmed, vdd)
        log("strobe starts: " + ", ".join(f"first clk0 edge {start['start_s'] * 1e9:.3f} ns after wck_en, word phase "
                                          f"{start['phase']}" for start in found["starts"]))

    found["noise"]["frontend_v_rms"] = found["noise"]["codes_v_rms"][long_codes["ctle_code"]]
    found["codes"] = long_codes
    return found


def tap1_fractions(runner, corner):
    """Settled share of tap-1 per half at the receiving slicer's start of integration, where the
    tap1 bench reads it, from the tap1 deck and its figures."""
    deck = spice.ROOT / "benches" / "tap1.sp"
    lines = [line for line in deck.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    runner.run("tap1", "\n".join(lines))
    found = tap1.figures(*tap1.read_table(runner.folder / "tap1.dat"))
    return {"even": found["f1_even"], "odd": found["f1_odd"]}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def on(found, channel):
    """The measurements as the model reads them for one channel: that channel's clock phases."""
    return found | {"clock": found["clocks"][channel]}


def train_both(found, log):
    """Training by the logic's RTL around the model, with the model's own training as the reference."""
    results, cpu = {}, 0.0
    for channel in ("long", "short"):
        reference = model.train(on(found, channel), channel, TRAINING_SEED, trim=True)
        logic = closed_loop.train_rtl(on(found, channel), channel, TRAINING_SEED)
        cpu += logic["cpu_s"]
        for name, result in (("logic", logic), ("reference", reference)):
            flags = [flag for flag, value in result["flags"].items()
                     if value is True and flag not in ("cal_done", "adapt_done", "prbs_lock")]
            cycles = result["cycles"] if name == "logic" else result["cycles"]["total"]
            log(f"{channel} channel training, {name}: {', '.join(flags) or 'no time-out'}, {cycles} cycles, "
                f"codes {result['codes']}" + (f", {result['reason']}" if result["reason"] else ""))
        results[channel] = {"codes": logic["codes"], "dly": logic["dly"], "time_us": logic["time_us"],
                            "reason": logic["reason"], "reference": reference}
    log(f"closed loop of the logic in Icarus: {cpu:.1f} CPU s for both channels")
    untrimmed = model.train(on(found, "long"), "long", TRAINING_SEED, trim=False)
    for name, result in (("with trim", results["long"]), ("without trim", untrimmed)):
        taps = result["codes"]
        log(f"converged taps {name}: h1 {taps['h1']}, h2 {taps['h2']}, level {taps['level']}")
    return results, untrimmed


def model_figures(found, results):
    long_codes = found["codes"] | results["long"]["codes"] | {"dly": results["long"]["dly"]}
    short_codes = found["codes"] | results["short"]["codes"] | {"ctle_code": found["frontend"]["short"]["ctle_code"],
                                                                "dly": results["short"]["dly"]}
    victim = model.prbs7(VICTIM_SEED, 1016)
    short_eye = model.eye(on(found, "short"), "short", short_codes, victim, [], dfe=False)
    estimate = model.margin(on(found, "long"), "long", long_codes, TRAINING_SEED)
    figures = {"short_eye_width_ui": short_eye["eye_width_ui"]}
    # the logic's own cycle count, left out with its reason when a time-out flag is set
    for channel in ("long", "short"):
        if results[channel]["time_us"] is not None:
            figures[f"train_{channel}_us"] = results[channel]["time_us"]
        else:
            print(f"# train_{channel}_us left out: {results[channel]['reason']}", flush=True)
    figures |= {"timing_margin_ui": estimate["timing_margin_ui"], "noise_mv_rms": estimate["noise_v_rms"] * 1e3,
                "jitter_ps_rms": estimate["jitter_s_rms"] * 1e12,
                "supply_noise_mv_rms": estimate["supply_noise_v_rms"] * 1e3,
                "supply_jitter_ps_rms": estimate["supply_jitter_s_rms"] * 1e12}
    return figures, long_codes


def dfe_figures(found, codes, log):
    """The long channel's eye in the model with the DFE on and off, and each tap beside its post-cursor."""
    count = PREAMBLE + COMPARED + 8
    report = model.dfe_report(on(found, "long"), "long", codes, model.prbs7(VICTIM_SEED, count),
                              [model.prbs7(seed, count) for seed in AGGRESSOR_SEEDS])
    even = report["halves"]["even"]
    log(f"DFE in the model, long channel: eye {report['eye_on_v'] * 1e3:.1f} mV on, {report['eye_off_v'] * 1e3:.1f} mV off; "
        f"h1 {report['h1']} is {even['tap1_v'] * 1e3:.1f} mV against post-cursor 1 of {even['post1_v'] * 1e3:.1f} mV, "
        f"h2 {report['h2']} is {even['tap2_v'] * 1e3:.1f} mV against post-cursor 2 of {even['post2_v'] * 1e3:.1f} mV (even half)")
    return {"dfe_on_eye_mv": report["eye_on_v"] * 1e3, "dfe_off_eye_mv": report["eye_off_v"] * 1e3,
            "tap1_mv": even["tap1_v"] * 1e3, "post1_mv": even["post1_v"] * 1e3,
            "tap2_mv": even["tap2_v"] * 1e3, "post2_mv": even["post2_v"] * 1e3}


def train_short_mode(found, log):
    """The logic trained on the short channel around the model and put in short-channel mode in
    mission: the codes and enables that its output ports drive."""
    preset = {name: found["codes"][name] for name in ("odt", "vref_code")}
    result = closed_loop.train_rtl(on(found, "short"), "short", TRAINING_SEED, short_mode=True, codes=preset)
    if result["hung"] or result["time_us"] is None:
        raise closed_loop.LoopError(f"the short channel's training did not end in mission: "
                                    f"{result['reason'] or 'the lane hangs'}")
    ports = result["ports"]
    log(f"short channel training, logic: {result['cycles']} cycles, {result['time_us']:.2f} us, "
        f"closed loop {result['cpu_s']:.1f} CPU s; ports in short-channel mode " +
        ", ".join(f"{name} {value}" for name, value in ports.items()))
    expected = {"ctle_code": 0, "tap_en": 0, "err_en": 0, "cal_short": 0, "wck_en": 1}
    if wrong := [name for name, value in expected.items() if ports[name] != value]:
        raise closed_loop.LoopError(f"short-channel mode is not in force on the ports: {', '.join(wrong)}")
    if kept := [name for name in result["codes"] if ports[name] != result["codes"][name]]:
        raise closed_loop.LoopError(f"short-channel mode lost trained codes: {', '.join(kept)}")
    return {name: ports[name] for name in (*CODE_PORTS, "tap_en", "err_en")}


# ------------------------------------------------------------------------------
# Whole lane
# ------------------------------------------------------------------------------

def lane_steps(corner):
    """The lane transient's largest time steps for the corner's process, first choice first."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in MAX_STEPS:
        raise spice.SimulationError(f"lane: no time step is set for process {process!r} of corner {corner.name}")
    return [MAX_STEPS[process]] + [step for step in FALLBACK_STEPS if step < MAX_STEPS[process]]


def prbs15(seed, count):
    """count bits of PRBS15, x^15 + x^14 + 1, from the nonzero 15-bit start state seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed < 1 << 15:
        raise measure.MeasurementError(f"prbs15 seed {seed!r} must be a nonzero 15-bit state")
    state, bits = seed, []
    for _ in range(count):
        bit = (state >> 14 ^ state >> 13) & 1
        state = (state << 1 | bit) & 0x7FFF
        bits.append(bit)
    return bits


def victim_bits(pattern, count):
    if pattern == "prbs7":
        return model.prbs7(VICTIM_SEED, count)
    if pattern == "prbs15":
        return prbs15(VICTIM_SEED, count)
    raise measure.MeasurementError(f"no data pattern {pattern!r}")


def lane_deck(corner, codes, folder, max_step, pattern="prbs7", channel="long", legs=()):
    """The whole slice's deck. On the short channel the error slicers' supply has its own ammeter and
    the tap legs' resistor voltages are written out, for the powered-down figures."""
    vdd = corner.vdd
    short = channel == "short"
    count = PREAMBLE + COMPARED + int(TAIL / UI) + 8
    victim = victim_bits(pattern, count)
    aggressors = [] if short else [model.prbs7(seed, count) for seed in AGGRESSOR_SEEDS]
    stop = START + count * UI
    cycles = int(stop / (2 * UI)) + 2
    copy = blocks.strobe_copy(channel)
    (folder / "rx_slice.sp").write_text(metered_top(netlist.slice_top()) if short else netlist.slice_top())
    lines = [
        f".include {folder / 'rx_slice.sp'}", decks.supplies(vdd),
        stimulus.pwl_source("Vdq", "dq_level", stimulus.nrz(victim, vdd, 0.0, START)),
        "xdrv dq_level dq_line 0 dram_driver", decks.channel_line(channel, "dq_line", "dq"),
        *(stimulus.pwl_source(f"Va{index + 1}", f"agg{index + 1}_level", stimulus.nrz(bits, vdd, 0.0, START))
          for index, bits in enumerate(aggressors)),
        stimulus.pwl_source("Vwp", "wp_level", stimulus.clock(cycles, vdd, 0.0, START)),
        stimulus.pwl_source("Vwn", "wn_level", stimulus.clock(cycles, vdd, 0.0, START, rising_first=False)),
        "xdp wp_level wp_line 0 dram_driver", "xdn wn_level wn_line 0 dram_driver",
        f"xcp wp_line wckp {copy}", f"xcn wn_line wckn {copy}",
        bus("odt", 5, codes["odt"], vdd), bus("vref_code", 6, codes["vref_code"], vdd),
        bus("ctle_code", 3, codes["ctle_code"], vdd), "Vcal cal_short 0 0",
        bus("h1_", 6, codes["h1"], vdd), bus("h2_", 5, codes["h2"], vdd),
        f"Vtap_en tap_en 0 {vdd if codes.get('tap_en', 1) else 0}",
        decks.trims(codes, vdd),
        bus("level", 6, codes["level"], vdd), f"Verr_en err_en 0 {vdd if codes.get('err_en', 1) else 0}",
        blocks.enable(vdd), bus("dly", 6, codes["dly"], vdd),
        "xslice dq wckp wckn " + " ".join([
            decks.nodes("odt", 5), decks.nodes("vref_code", 6), decks.nodes("ctle_code", 3), "cal_short",
            decks.nodes("h1_", 6), decks.nodes("h2_", 5), "tap_en", decks.nodes("trim_even", TRIM_BITS),
            decks.nodes("trim_odd", TRIM_BITS), decks.nodes("trim_error", TRIM_BITS), decks.nodes("level", 6), "err_en wck_en",
            decks.nodes("dly", 6),
            decks.nodes("dout", 8), "eout clk_word vdd vddterm 0" + (f" {METERED_SUPPLY}" if short else "") + " rx_slice"]),
        *(f"Cload_{net} {net} 0 {blocks.LOGIC_LOAD:g}" for net in [*decks.nodes("dout", 8).split(), "eout", "clk_word"]),
        *([f"Vmeter_err vdd {METERED_SUPPLY} 0"] if short else []),
        f".tran 2p {stop:.9e} 0 {max_step * 1e12:g}p", ".control", "run",
        "let ye = v(xslice.sum_e_p)-v(xslice.sum_e_n)", "let yo = v(xslice.sum_o_p)-v(xslice.sum_o_n)",
        "let supply = -i(Vdd)",
        "wrdata lane_analog.dat ye yo v(xslice.clk0) v(xslice.clk180) supply",
        "wrdata lane_words.dat " + " ".join(f"v({net})" for net in [*decks.nodes("dout", 8).split(), "eout", "clk_word"]),
        *([f"wrdata lane_probes.dat i(Vmeter_err) " + " ".join(f"v(xslice.{summer}.{net})" for summer in SUMMERS
                                                                for net in legs)] if short else []),
        "rusage totalcputime", ".endc",
    ]
    return "\n".join(lines), victim, aggressors, stop


def metered_top(text):
    """A bench copy of the slice top whose error slicer and dummy take their supply from a port of their own."""
    lines, metered, opened = [], set(), False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "rx_slice":
            line, opened = f"{line} {METERED_SUPPLY}", True
        elif words and words[0].lower() in METERED_INSTANCES:
            if [word.lower() for word in words[-3:-1]] != ["vdd", "vss"]:
                raise netlist.NetlistError(f"{words[0]} in rx_slice.sp does not end on vdd vss")
            line = " ".join(words[:-3] + [METERED_SUPPLY] + words[-2:])
            metered.add(words[0].lower())
        lines.append(line)
    if not opened or metered != set(METERED_INSTANCES):
        raise netlist.NetlistError("rx_slice.sp: the error slicers' supply could not be metered")
    return "\n".join(lines)


def leg_resistors(text):
    """{leg net: ohms at rscale 1} of the summer's tap legs, from the cell's Rleg resistors."""
    cells = netlist.subcircuits(text)
    if "summer" not in cells:
        raise netlist.NetlistError("the netlist has no .subckt summer")
    found = {}
    for line in cells["summer"][1]:
        words = line.split()
        if not words or not words[0].lower().startswith("rleg"):
            continue
        match = re.fullmatch(r"\{([0-9.]+)([a-z]*)\*rscale\}", words[3].lower()) if len(words) == 4 else None
        scale = {"": 1.0, "k": 1e3, "meg": 1e6}.get(match[2]) if match else None
        if scale is None or words[2].lower() not in ("vss", "0"):
            raise netlist.NetlistError(f"can't read the tap leg resistor: {line.strip()}")
        found[words[1]] = float(match[1]) * scale
    if not found:
        raise netlist.NetlistError("the summer has no tap leg resistors")
    return found


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)) \
            or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("a waveform needs increasing times and finite values of the same length")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError("the averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def leg_current(voltages, resistors, rscale):
    """Current of the tap legs from the voltage across each leg's resistor; voltages is {leg: volts}."""
    if rscale <= 0:
        raise measure.MeasurementError(f"rscale {rscale} must be positive")
    if not voltages:
        raise measure.MeasurementError("no tap leg was probed")
    total = 0.0
    for name, volts in voltages.items():
        if name not in resistors or resistors[name] <= 0:
            raise measure.MeasurementError(f"no resistor for tap leg {name}")
        if not np.isfinite(volts):
            raise measure.MeasurementError(f"tap leg {name} has no voltage")
        total += volts / (resistors[name] * rscale)
    return total


def tap_current(time, legs, resistors, rscale, start, stop):
    """Mean current of every tap leg in the window; legs is {leg: waveform}."""
    return leg_current({name: window_mean(time, wave, start, stop) for name, wave in legs.items()}, resistors, rscale)


def tap_dac_currents(runner, codes, vdd, resistors, rscale):
    """Both summers' tap DAC current at full-scale h1 and h2, with tap_en low and high, at the operating point."""
    found = {}
    for enable in (0, 1):
        full = codes | {"h1": 63, "h2": 31, "tap_en": enable, "cal_short": 0}
        names = {f"leg_{summer}_{net}": (summer, net) for summer in SUMMERS for net in sorted(resistors)}
        lines = [decks.supplies(vdd), decks.front_end(full, vdd), decks.slicers(full, vdd),
                 "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", ".control", "op",
                 *(f"let {name} = v({summer}.{net})" for name, (summer, net) in names.items()),
                 "print " + " ".join(names), ".endc"]
        _, values = runner.run(f"tap_dac_{enable}", "\n".join(lines), list(names))
        found[enable] = leg_current({name: values[name.lower()] for name in names},
                                    {name: resistors[net] for name, (_, net) in names.items()}, rscale)
    return found[0], found[1]


def supply_share(part, whole):
    """part of a supply current as a percentage of the whole; both flow out of the supply."""
    if not (np.isfinite(part) and np.isfinite(whole)) or whole <= 0:
        raise measure.MeasurementError(f"supply current {whole} must be positive")
    if not 0 <= part <= whole:
        raise measure.MeasurementError(f"a block draws {part} A of a {whole} A supply")
    return part / whole * 100


def run_lane(runner, corner, codes, log, pattern="prbs7", channel="long", legs=()):
    """The whole slice's transient, run again with smaller steps while ngspice stops on its step."""
    steps = lane_steps(corner)
    for max_step in steps:
        deck, victim, aggressors, stop = lane_deck(corner, codes, runner.folder, max_step, pattern, channel, legs)
        try:
            runner.run("lane", deck)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == steps[-1]:
                raise
            # the log line leaves out ngspice's own words, which read as a failure wherever printed
            where = re.search(r"time = (\S+?),.*node \"([^\"]+)\"", str(error))
            log(f"lane: with steps of at most {max_step * 1e12:g} ps ngspice could not go on" +
                (f" at {float(where[1]) * 1e9:.3f} ns on node {where[2]}" if where else "") +
                "; run again with smaller steps")
    log(f"lane: transient with steps of at most {max_step * 1e12:g} ps")
    time, analog = decks.wave(runner.table("lane_analog.dat", 5), 5)
    word_time, words = decks.wave(runner.table("lane_words.dat", 10), 10)
    if min(time[-1], word_time[-1]) < stop * (1 - 1e-6):
        raise spice.SimulationError(f"lane: the transient stopped at {min(time[-1], word_time[-1]) * 1e9:.3f} ns of {stop * 1e9:.3f}")
    return victim, aggressors, time, analog, word_time, words


def received_bits(word_time, words, victim, vdd, log):
    """The deserialiser's words as bits, compared with what was sent after the preamble."""
    word_edges = measure.crossings(word_time, words[9], vdd / 2, rising=True)
    # the first word is latched while the divider starts, by latches that held no clocked data
    # before, and it carries only preamble bits
    word_edges = word_edges[word_edges > START + 4 * UI][1:]
    sampled = np.array([measure.logic_levels(measure.sample(word_time, words[column], word_edges), vdd) for column in range(9)])
    # columns are dout7..dout0: place in the word is 7 - column
    received = measure.serialise(sampled[:8].T, [7 - column for column in range(8)])
    first_bit = (word_edges[0] - START) / UI
    offsets = range(int(first_bit) - MOST_LATENCY, int(first_bit) + 1)
    errors, bits, latency = measure.compare(received, victim, PREAMBLE, COMPARED, offsets)
    log(f"lane: {errors} errors in {bits} bits, received bit j carries sent bit j {latency:+d}")
    return sampled, word_edges, errors, bits, latency


def summer_eye(time, ye, yo, clk0, clk180, found, codes, victim, vdd):
    """Each half's summer output at its slicer's clock crossings, with the bits sent there."""
    halves, instants, threshold = {}, {}, {}
    slicers = found["slicers"]
    for half, wave, clock, trim in (("even", ye, clk0, "trim_even"), ("odd", yo, clk180, "trim_odd")):
        edges = measure.crossings(time, clock, vdd / 2, rising=True)
        threshold[half] = slicer_threshold(slicers[half], codes[trim])
        instants[half] = edges
    sample_latency = _sample_latency(time, ye, yo, instants, threshold, victim)
    for half, wave in (("even", ye), ("odd", yo)):
        index = np.floor((instants[half] - START) / UI).astype(int) - sample_latency
        keep = (index >= PREAMBLE) & (index < PREAMBLE + COMPARED) & (instants[half] + UI < time[-1])
        instants[half], sent = instants[half][keep], np.asarray(victim)[index[keep]]
        halves[half] = (measure.sample(time, wave, instants[half]), sent)
    return halves, instants, threshold, sample_latency


def lane_figures(runner, corner, found, codes, log, pattern="prbs7"):
    """Run the whole slice on the long channel and compare it with what was sent."""
    vdd = corner.vdd
    victim, aggressors, time, (ye, yo, clk0, clk180, supply), word_time, words = run_lane(runner, corner, codes, log,
                                                                                          pattern)
    sampled, word_edges, errors, bits, latency = received_bits(word_time, words, victim, vdd, log)

    # eye at the summer outputs, at the slicers' clock crossings
    halves, instants, threshold, sample_latency = summer_eye(time, ye, yo, clk0, clk180, found, codes, victim, vdd)
    slicers = found["slicers"]
    height, worst = measure.eye_height(halves)
    widths = [measure.eye_width(time, wave, instants[half], halves[half][1], threshold[half], UI, 1e-12)
              for half, wave in (("even", ye), ("odd", yo))]

    # each eout against its own bit's summer output and the error slicer's threshold at the lane's codes
    before = sum(runner.cpu_seconds.values())
    level = eout.threshold(runner, codes, vdd, found["vref"]["volts"][codes["vref_code"]])
    search_seconds = sum(runner.cpu_seconds.values()) - before
    estimate = slicer_threshold(slicers["error"], codes["trim_err"]) + codes["level"] * slicers["error"]["level_step_v"]
    log(f"error slicer at trim {codes['trim_err']} and level {codes['level']}: threshold {level} on y, measured in "
        f"{search_seconds:.0f} CPU s; the block runs' offset and level step give {estimate * 1e3:.1f} mV")
    checked, mismatches = _check_eout(sampled, latency, instants["even"], halves["even"][0], sample_latency, level)

    start, stop = compared_window()
    energy = measure.energy_per_bit(time, supply, vdd, start, stop, 1 / UI)
    modelled = model.eye(on(found, "long"), "long", codes, victim, aggressors, dfe=True)
    gap = abs(modelled["eye_height_v"] - height) / abs(height) * 100 if height else float("inf")
    log(f"eye height {height * 1e3:.1f} mV (worse half {worst}), model {modelled['eye_height_v'] * 1e3:.1f} mV")
    return {"errors": errors, "bits": bits, "eye_height_mv": height * 1e3, "eye_width_ui": min(widths),
            "energy_pj_bit": energy * 1e12, "model_gap_pct": gap, "eout_checked": checked, "eout_mismatches": mismatches,
            "eout_threshold_mv": level.value * 1e3, "eout_cpu_s": search_seconds}


def compared_window():
    """The stretch of the run that carries the compared bits, for supply figures."""
    start = START + (PREAMBLE + 8) * UI
    return start, start + COMPARED * UI


def short_lane_figures(runner, corner, found, codes, log):
    """Run the whole slice on the short channel in short-channel mode: bits, energy and what the
    powered-down blocks still draw."""
    vdd = corner.vdd
    resistors = leg_resistors(corner.netlist.read_text())
    legs = sorted(resistors)
    victim, _, time, (ye, yo, clk0, clk180, supply), word_time, words = run_lane(runner, corner, codes, log,
                                                                                 channel="short", legs=legs)
    _, _, errors, bits, _ = received_bits(word_time, words, victim, vdd, log)
    halves, *_ = summer_eye(time, ye, yo, clk0, clk180, found, codes, victim, vdd)
    height, worst = measure.eye_height(halves)
    log(f"eye height {height * 1e3:.1f} mV (worse half {worst})")

    start, stop = compared_window()
    energy = measure.energy_per_bit(time, supply, vdd, start, stop, 1 / UI)
    probe_time, probes = decks.wave(runner.table("lane_probes.dat", 1 + len(SUMMERS) * len(legs)),
                                    1 + len(SUMMERS) * len(legs))
    # the ammeter's current runs from vdd into the error slicers, positive as drawn
    error_current = window_mean(probe_time, probes[0], start, stop)
    slice_current = window_mean(time, supply, start, stop)
    tap = {summer: tap_current(probe_time, dict(zip(legs, probes[1 + index * len(legs):1 + (index + 1) * len(legs)])),
                               resistors, corner.params["rscale"], start, stop)
           for index, summer in enumerate(SUMMERS)}
    log("short-channel mode: tap DAC current " + ", ".join(f"{summer} {current * 1e6:.4f} uA" for summer, current in tap.items()) +
        f"; error slicers {error_current * 1e6:.2f} uA of the slice's {slice_current * 1e6:.0f} uA")

    # the trained taps can be at code 0, so the enable is also shown at full-scale codes
    off, on_current = tap_dac_currents(runner, codes, vdd, resistors, corner.params["rscale"])
    log(f"tap DACs at full-scale codes, both summers: {off * 1e6:.4f} uA with tap_en low, {on_current * 1e6:.1f} uA with it high")
    return {"errors": errors, "bits": bits, "eye_height_mv": height * 1e3, "energy_pj_bit": energy * 1e12,
            "tap_current_ua": sum(tap.values()) * 1e6, "tap_full_scale_off_ua": off * 1e6,
            "tap_full_scale_on_ua": on_current * 1e6, "error_slicer_supply_ua": error_current * 1e6,
            "error_slicer_supply_pct": supply_share(error_current, slice_current)}


def slicer_threshold(slicer, trim):
    """A slicer's threshold on the summer output itself, at a trim code."""
    return slicer["y_vref_v"] + slicer["offset_v"] + (trim - TRIM_CENTRE) * slicer["trim_step_v"]


def _sample_latency(time, ye, yo, instants, threshold, victim):
    """The bit delay from the DRAM to the slicers' sampling instants that best explains their signs."""
    victim = np.asarray(victim)
    best, most = None, -1
    for latency in range(0, 40):
        agree = 0
        for half, wave in (("even", ye), ("odd", yo)):
            index = np.floor((instants[half] - START) / UI).astype(int) - latency
            keep = (index >= PREAMBLE) & (index < PREAMBLE + COMPARED) & (instants[half] < time[-1])
            decided = measure.sample(time, wave, instants[half][keep]) > threshold[half]
            agree += int(np.count_nonzero(decided == (victim[index[keep]] == 1)))
        if agree > most:
            best, most = latency, agree
    return best


def _check_eout(sampled, latency, even_instants, even_values, sample_latency, threshold):
    """Compare each eout with the error slicer's threshold at y of the even bit in dout6 of its word."""
    by_bit = {int(np.floor((instant - START) / UI)) - sample_latency: value
              for instant, value in zip(even_instants, even_values)}
    pairs = [(int(sampled[8, word]), by_bit[word * 8 + 6 + latency]) for word in range(sampled.shape[1])
             if word * 8 + 6 + latency in by_bit]
    return eout.check(pairs, threshold)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Havrix block runs, model and transistor lane")
    parser.add_argument("bench", choices=("blocks", "lane", "lane_short"))
    parser.add_argument("--draw", type=int, default=MISMATCH_SEED, help="seed of the fixed mismatch draw")
    parser.add_argument("--pattern", choices=("prbs7", "prbs15"), default="prbs7", help="data sent in the lane")
    arguments = parser.parse_args()
    corner = spice.Corner()
    notes = []

    def log(text):
        notes.append(text)
        print(f"# {text}", flush=True)

    text, draws = netlist.drawn(corner.netlist.read_text(), arguments.draw)
    cells = corner.folder / "cells_drawn.spice"
    cells.write_text(text)
    runner = spice.Runner(corner.folder, decks.includes(corner.header, cells), {"vdd": corner.vdd} | corner.params)
    log(f"mismatch draw {arguments.draw}: {sum(map(len, draws.values()))} devices drawn")

    found = measure_blocks(runner, corner, log, idle_strobe=arguments.bench != "lane_short",
                           starts=arguments.bench == "blocks")
    (corner.folder / "measurements.json").write_text(json.dumps(found, indent=1))
    if arguments.bench == "lane_short":
        # the long channel's training and the model's figures are no part of this run
        figures, codes = {}, train_short_mode(found, log)
    else:
        results, _ = train_both(found, log)
        figures, codes = model_figures(found, results)
        figures |= dfe_figures(found, codes, log)
    log("lane codes: " + ", ".join(f"{name} {value}" for name, value in codes.items()))
    if runner.retried:
        log(f"run again after a failed start: {', '.join(runner.retried)}")
    block_seconds = sum(runner.cpu_seconds.values())
    log(f"block runs: {block_seconds:.0f} CPU s in {len(runner.cpu_seconds)} decks; largest " +
        ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(runner.cpu_seconds.items(), key=lambda item: -item[1])[:6]))

    if arguments.bench != "blocks":
        if arguments.bench == "lane":
            # the model's figures stay beside the lane's, for the margin report
            figures |= lane_figures(runner, corner, found, codes, log, arguments.pattern)
        else:
            figures |= short_lane_figures(runner, corner, found, codes, log)
        seconds = runner.cpu_seconds["lane"]
        log(f"lane deck: {seconds:.0f} CPU s, {seconds / figures['bits']:.2f} CPU s per compared bit")
        figures |= {"lane_cpu_s": seconds, "lane_cpu_s_per_bit": seconds / figures["bits"]}
    if arguments.bench != "lane_short":
        figures |= blocks.clock_figures(found)
    figures["block_cpu_s"] = block_seconds
    own = resource.getrusage(resource.RUSAGE_SELF)
    python_seconds = own.ru_utime + own.ru_stime
    log(f"script: {python_seconds:.0f} CPU s in Python")
    if arguments.bench == "lane":
        figures["run_cpu_s"] = block_seconds + figures["lane_cpu_s"] + figures["eout_cpu_s"] + python_seconds
        log(f"lane run: {figures['run_cpu_s']:.0f} CPU s with its block runs, the error slicer's search and Python")
    elif arguments.bench == "lane_short":
        # every child counts here, the Icarus closed loop and its build too
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["run_cpu_s"] = python_seconds + children.ru_utime + children.ru_stime
        log(f"lane run: {figures['run_cpu_s']:.0f} CPU s with its block runs, the closed loop and Python")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError, model.ModelError, sizing.SizingError,
            closed_loop.LoopError, OSError) as error:
        print(f"lane.py failed: {error}", file=sys.stderr)
        sys.exit(1)
