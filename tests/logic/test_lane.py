# ==============================================================================
# test_lane.py -- cocotb cases of the lane's RTL around the model
# ==============================================================================

import copy
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import model.receiver  # noqa: E402
from benches.closed_loop import (CONTROL, LOOK_FS, SHORT_MODE, SLICES, SliceScene,  # noqa: E402
                                 run_lane)
from model.choose import choose_dly  # noqa: E402

MEASUREMENTS = ROOT / "tests" / "cases" / "logic_measurements.json"
PHASE_SEED = 2026
WORD_PERIOD_FS = 666667
HALF_WORD_FS = 333333
TIME_LIMIT_US = 40.0
# the RTL and the reference draw their noise differently, so codes near a threshold may differ
TRIM_TOLERANCE = 1
TAP_TOLERANCE = 1
# a second post-cursor of about -3.9 mV at the short channel's sampling phases
NEGATIVE_POST_CURSOR_V = 0.016
REFUSED_TRIM = 77
MISSION_VREF = 45
RETRAIN_CYCLE_LIMIT = 80000


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

class Verdicts:
    """Named cases of one cocotb test, written to the file the bench reads as they are decided.

    Every case is written as failed before the run, so that a crash leaves it failed.
    """

    def __init__(self, names):
        self.path = Path(os.environ.get("HAVRIX_VERDICTS", ROOT / "build" / "logic_verdicts.json"))
        self.found = json.loads(self.path.read_text()) if self.path.exists() else {}
        for name in names:
            self.found[name] = {"passed": False, "message": "not run to the end"}
        self.names = names
        self._write()

    def _write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps(self.found, indent=1))

    def judge(self, name, problems):
        self.found[name] = {"passed": not problems, "message": "; ".join(problems) or None}
        self._write()

    def failed(self):
        return [f"{name}: {self.found[name]['message']}" for name in self.names if not self.found[name]["passed"]]


def measurements():
    return json.loads(MEASUREMENTS.read_text())


def negative_post_cursor(meas, channel, volts):
    """A copy of meas whose front-end pulses dip by volts at the second post-cursor of both halves."""
    m = model.receiver.measurements(meas)
    receiver = model.receiver.Receiver(m, channel, choose_dly(m, channel))
    found = copy.deepcopy(meas)
    front = found["frontend"][channel]
    times = np.arange(len(front["rise"])) * front["dt_s"]
    for half in receiver.halves.values():
        bump = np.clip(1 - np.abs(times - (half.phase + 2 * m.ui)) / (m.ui / 2), 0, None)
        for name in ("rise", "fall"):
            front[name] = (np.asarray(front[name]) - volts / 2 * bump).tolist()
    return found


def word_delays(count):
    """Random phases of the word clocks, clear of the instants the testbench looks at the lane."""
    generator = np.random.default_rng(PHASE_SEED)
    delays = []
    while len(delays) < count:
        delay = int(generator.integers(0, WORD_PERIOD_FS))
        edge = (delay + HALF_WORD_FS) % WORD_PERIOD_FS
        if abs(edge - LOOK_FS) > 5000:
            delays.append(delay)
    return delays


def trained(result, problems, label):
    if result["flags"]["cal_timeout"] or result["flags"]["adapt_timeout"]:
        problems.append(f"{label}: time-out flags {result['flags']}")
    elif not result["flags"]["adapt_done"] or result["time_us"] is None:
        problems.append(f"{label}: training did not finish ({result['reason']})")
    elif result["time_us"] > TIME_LIMIT_US:
        problems.append(f"{label}: {result['time_us']:.2f} us")


def timed_out(result, flag, problems, label):
    if not result["flags"][flag]:
        problems.append(f"{label}: {flag} not raised, flags {result['flags']}")
    if result["time_us"] is not None:
        problems.append(f"{label}: a training time of {result['time_us']:.2f} us was given")
    if result["flags"]["adapt_done"]:
        problems.append(f"{label}: adapt_done raised")


def against_reference(result, meas, scene, problems, label, ready_after=0, prbs_after=0):
    reference = model.train(meas, scene.channel, scene.seed, ready_after=ready_after, prbs_after=prbs_after)
    for name in ("trim_even", "trim_odd", "trim_err", "h1", "h2", "level"):
        tolerance = TRIM_TOLERANCE if name.startswith("trim") else TAP_TOLERANCE
        if abs(result["codes"][name] - reference["codes"][name]) > tolerance:
            problems.append(f"{label}: {name} {result['codes'][name]} against the reference's "
                            f"{reference['codes'][name]}")
    return reference


def log_results(dut, outcome):
    for result in outcome["slices"]:
        if result is not None:
            dut._log.info(f"slice {result['slice']} ({result['channel']}, seed {result['seed']}): {result['flags']}, "
                          f"codes {result['codes']}, cycles {result['train_cycles']}, time {result['time_us']}, "
                          f"prbs errors {result['prbs_errors']} ({result['flipped']} flipped)")
    dut._log.info(f"{outcome['cycles']} controller cycles")


# ------------------------------------------------------------------------------
# Training on both channels, time-outs and strobes
# ------------------------------------------------------------------------------

@cocotb.test()
async def training(dut):
    verdicts = Verdicts(["channels_trained", "line_at_vdd", "noise_seeds", "reference_codes", "pattern_late",
                         "h2_held_at_zero", "timeout_offset_beyond_range", "strobe_stopped", "random_word_phases"])
    meas = measurements()
    beyond = copy.deepcopy(meas)
    beyond["slicers"]["even"]["offset_v"] = 0.250
    # An even slicer just above the centre code's threshold: charge dumped from a line at VDD pushes
    # the first search step the wrong way, and the search then ends on a pair it must refuse.
    near_centre = copy.deepcopy(meas)
    near_centre["slicers"]["even"]["offset_v"] = 1.0e-3
    dipped = negative_post_cursor(meas, "short", NEGATIVE_POST_CURSOR_V)
    delays = word_delays(SLICES)
    scenes = [
        SliceScene(near_centre, "long", 11, line_at_vdd=True, delay_fs=delays[0]),
        SliceScene(near_centre, "short", 12, line_at_vdd=True, delay_fs=delays[1]),
        SliceScene(meas, "long", 13, noise=False, delay_fs=delays[2]),
        SliceScene(meas, "long", 14, delay_fs=delays[3], pattern_after=600, ready_after=1200),
        SliceScene(dipped, "short", 15, delay_fs=delays[4]),
        SliceScene(beyond, "long", 16, delay_fs=delays[5]),
        SliceScene(meas, "long", 17, delay_fs=delays[6], strobe=False),
        SliceScene(meas, "short", 18, delay_fs=delays[7], stop_in=("adapt", 200)),
    ]
    outcome = await run_lane(dut, scenes, log=dut._log.info)
    log_results(dut, outcome)
    results = outcome["slices"]

    problems = []
    trained(results[0], problems, "long")
    trained(results[1], problems, "short")
    verdicts.judge("channels_trained", problems)

    # a line that sat at VDD settles within the 1 us wait, so the trims match the reference's
    problems = []
    for index in (0, 1):
        trained(results[index], problems, f"slice {index}")
        against_reference(results[index], near_centre, scenes[index], problems, f"slice {index}")
    verdicts.judge("line_at_vdd", problems)

    problems = []
    for index in (0, 1, 2, 3):
        trained(results[index], problems, f"slice {index} seed {scenes[index].seed}")
    verdicts.judge("noise_seeds", problems)

    problems = []
    for index in (0, 1, 2):
        against_reference(results[index], scenes[index].meas, scenes[index], problems, f"slice {index}")
    verdicts.judge("reference_codes", problems)

    # the lane's pattern wait holds until the late slice is ready
    problems = []
    result = results[3]
    trained(result, problems, "late pattern")
    began = result["phase_seen"].get("adapt")
    if began is None or result["cal_seen"] is None or began - result["cal_seen"] < scenes[3].ready_after:
        problems.append(f"late pattern: adaptation began at cycle {began}, cal_done seen at {result['cal_seen']}")
    verdicts.judge("pattern_late", problems)

    # h2 held at 0 against a negative post-cursor counts as kept, so adaptation converges
    problems = []
    result = results[4]
    trained(result, problems, "negative post-cursor")
    if result["codes"]["h2"] != 0:
        problems.append(f"negative post-cursor: h2 {result['codes']['h2']}, not held at 0")
    against_reference(result, dipped, scenes[4], problems, "negative post-cursor")
    verdicts.judge("h2_held_at_zero", problems)

    problems = []
    timed_out(results[5], "cal_timeout", problems, "offset beyond range")
    if results[5]["flags"]["cal_done"]:
        problems.append("offset beyond range: cal_done raised")
    if "adapt" in results[5]["phase_seen"]:
        problems.append("offset beyond range: adaptation ran")
    verdicts.judge("timeout_offset_beyond_range", problems)

    problems = []
    timed_out(results[6], "cal_timeout", problems, "strobe never running")
    timed_out(results[7], "adapt_timeout", problems, "strobe stopped in adaptation")
    if outcome["hung"]:
        problems.append("the lane hung")
    verdicts.judge("strobe_stopped", problems)

    problems = []
    if len(set(delays)) != SLICES:
        problems.append("the word clocks did not get their own phases")
    for index in (0, 1, 2, 3):
        trained(results[index], problems, f"slice {index} at {delays[index]} fs")
    verdicts.judge("random_word_phases", problems)

    assert not verdicts.failed(), verdicts.failed()


# ------------------------------------------------------------------------------
# Writes during training, short-channel mode and PRBS
# ------------------------------------------------------------------------------

@cocotb.test()
async def mission(dut):
    verdicts = Verdicts(["writes_during_training", "short_mode_keeps_codes", "prbs_injected_errors",
                         "prbs_generator_loopback", "timeout_trim_polarity", "noise_more_seeds", "code_write_refused",
                         "timeout_one_slice_of_eight"])
    meas = measurements()
    flipped = copy.deepcopy(meas)
    flipped["slicers"]["odd"]["trim_step_v"] *= -1
    delays = word_delays(SLICES)
    scenes = [
        SliceScene(meas, "long", 21, delay_fs=delays[0],
                   writes=[("calibrate", 100, CONTROL, SHORT_MODE), ("calibrate", 300, 9, 20), ("adapt", 64, 7, 9)]),
        SliceScene(meas, "long", 22, delay_fs=delays[1], writes=[("mission", 64, CONTROL, SHORT_MODE)]),
        SliceScene(meas, "long", 23, noise=False, delay_fs=delays[2], flips=5, mission_cycles=400),
        SliceScene(meas, "long", 24, noise=False, delay_fs=delays[3], loopback_injects=3, mission_cycles=400),
        SliceScene(flipped, "long", 25, delay_fs=delays[4]),
        SliceScene(meas, "long", 26, delay_fs=delays[5], writes=[("calibrate", 200, 4, REFUSED_TRIM),
                                                                  ("mission", 32, 1, MISSION_VREF)]),
        SliceScene(meas, "short", 27, delay_fs=delays[6]),
        SliceScene(meas, "short", 28, delay_fs=delays[7], line_at_vdd=True),
    ]
    outcome = await run_lane(dut, scenes, log=dut._log.info)
    log_results(dut, outcome)
    results = outcome["slices"]

    # code writes in training are refused, so neither loop is opened; short_mode waits for mission
    problems = []
    result = results[0]
    trained(result, problems, "writes in training")
    if not result["flags"]["write_refused"]:
        problems.append("the refused writes left no status bit")
    for name in ("h1", "level"):
        if result["codes"][name] != result["ports"][name]:
            problems.append(f"{name} register {result['codes'][name]} against its port {result['ports'][name]}")
    against_reference(result, meas, scenes[0], problems, "writes in training")
    if (result["ports"]["ctle_code"], result["ports"]["tap_en"], result["ports"]["err_en"]) != (0, 0, 0):
        problems.append(f"short mode not in force in mission: {result['ports']}")
    verdicts.judge("writes_during_training", problems)

    # short-channel mode: CTLE code 0, taps and error slicer off, every trained code kept
    problems = []
    result = results[1]
    trained(result, problems, "short mode")
    if (result["ports"]["ctle_code"], result["ports"]["tap_en"], result["ports"]["err_en"]) != (0, 0, 0):
        problems.append(f"ports in short mode: {result['ports']}")
    for name in ("odt", "vref_code", "dly", "trim_even", "trim_odd", "trim_err", "h1", "h2", "level"):
        if result["ports"][name] != result["codes"][name]:
            problems.append(f"{name} port {result['ports'][name]} against its register {result['codes'][name]}")
    if result["codes"]["ctle_code"] != scenes[1].codes["ctle_code"]:
        problems.append(f"the CTLE register lost its code: {result['codes']['ctle_code']}")
    against_reference(result, meas, scenes[1], problems, "short mode")
    verdicts.judge("short_mode_keeps_codes", problems)

    problems = []
    result = results[2]
    trained(result, problems, "injected errors")
    if not result["flags"]["prbs_lock"]:
        problems.append("the checker did not lock")
    if result["flipped"] != 5 or result["prbs_errors"] != result["flipped"]:
        problems.append(f"{result['prbs_errors']} errors counted for {result['flipped']} flipped bits")
    verdicts.judge("prbs_injected_errors", problems)

    problems = []
    result = results[3]
    trained(result, problems, "loopback")
    if not result["flags"]["prbs_lock"] or result["prbs_errors"] != 3:
        problems.append(f"lock {result['flags']['prbs_lock']}, {result['prbs_errors']} errors for 3 injected")
    verdicts.judge("prbs_generator_loopback", problems)

    problems = []
    timed_out(results[4], "cal_timeout", problems, "odd trim of the wrong polarity")
    verdicts.judge("timeout_trim_polarity", problems)

    # three more seeds with the model's noise, where a strict acceptance rule would time out by chance
    problems = []
    for index in (5, 6, 7):
        trained(results[index], problems, f"slice {index} seed {scenes[index].seed}")
        against_reference(results[index], meas, scenes[index], problems, f"slice {index}")
    verdicts.judge("noise_more_seeds", problems)

    # a trim written in calibration is refused and flagged; a code written in mission is taken
    problems = []
    result = results[5]
    trained(result, problems, "refused write")
    if not result["flags"]["write_refused"]:
        problems.append("the refused trim write left no status bit")
    if result["codes"]["trim_even"] == REFUSED_TRIM or result["ports"]["trim_even"] != result["codes"]["trim_even"]:
        problems.append(f"trim_even register {result['codes']['trim_even']}, port {result['ports']['trim_even']} "
                        f"after the refused write of {REFUSED_TRIM}")
    if result["codes"]["vref_code"] != MISSION_VREF or result["ports"]["vref_code"] != MISSION_VREF:
        problems.append(f"vref_code register {result['codes']['vref_code']}, port {result['ports']['vref_code']} "
                        f"after the write of {MISSION_VREF} in mission")
    for index in (1, 2, 3, 6, 7):
        if results[index]["flags"]["write_refused"]:
            problems.append(f"slice {index} flags a refused write that it never had")
    verdicts.judge("code_write_refused", problems)

    # the slice whose calibration cannot succeed holds none of the other seven
    problems = []
    timed_out(results[4], "cal_timeout", problems, "odd trim of the wrong polarity")
    for index in (0, 1, 2, 3, 5, 6, 7):
        trained(results[index], problems, f"slice {index}")
    verdicts.judge("timeout_one_slice_of_eight", problems)

    assert not verdicts.failed(), verdicts.failed()


# ------------------------------------------------------------------------------
# Retraining from short-channel mode, a strobe stopped in calibration, no pattern
# ------------------------------------------------------------------------------

@cocotb.test()
async def retrain(dut):
    verdicts = Verdicts(["retrain_from_short_mode", "strobe_stopped_in_calibration", "pattern_never"])
    meas = measurements()
    delays = word_delays(SLICES)
    scenes = [
        SliceScene(meas, "short", 31, delay_fs=delays[0], writes=[("mission", 16, CONTROL, SHORT_MODE)]),
        SliceScene(meas, "long", 32, delay_fs=delays[1], stop_in=("calibrate", 3000)),
        SliceScene(meas, "long", 33, delay_fs=delays[2], ready_after=None),
        SliceScene(meas, "long", 34, delay_fs=delays[3]),
    ] + [None] * (SLICES - 4)
    outcome = await run_lane(dut, scenes, cycle_limit=RETRAIN_CYCLE_LIMIT, log=dut._log.info, restart=True)
    log_results(dut, outcome)
    results = outcome["slices"]

    # short_mode stays stored through the second training and acts again in mission
    problems = []
    result = results[0]
    if outcome["restarted"] is None:
        problems.append("start was not written again")
    trained(result, problems, "retrained from short mode")
    if not result["taps_after_restart"]:
        problems.append("the taps stayed off in the second training")
    if (result["ports"]["ctle_code"], result["ports"]["tap_en"], result["ports"]["err_en"]) != (0, 0, 0):
        problems.append(f"short mode not in force after the second training: {result['ports']}")
    if result["codes"]["ctle_code"] != scenes[0].codes["ctle_code"]:
        problems.append(f"the CTLE register lost its code: {result['codes']['ctle_code']}")
    against_reference(result, meas, scenes[0], problems, "retrained from short mode")
    verdicts.judge("retrain_from_short_mode", problems)

    problems = []
    timed_out(results[1], "cal_timeout", problems, "strobe stopped in calibration")
    for index in (0, 3):
        trained(results[index], problems, f"slice {index}")
    if outcome["hung"]:
        problems.append("the lane hung")
    verdicts.judge("strobe_stopped_in_calibration", problems)

    problems = []
    timed_out(results[2], "adapt_timeout", problems, "pattern never ready")
    if not results[2]["flags"]["cal_done"]:
        problems.append("pattern never ready: calibration did not finish")
    verdicts.judge("pattern_never", problems)

    assert not verdicts.failed(), verdicts.failed()


# ------------------------------------------------------------------------------
# Trim searches on scripted counts
# ------------------------------------------------------------------------------

WINDOWS = {"even": 2048, "odd": 2048, "error": 512}
TRIM_PORTS = {"even": "trim_even", "odd": "trim_odd", "error": "trim_err"}
# the schedule with no walk, and one search step
CALIBRATION_CYCLES = 9690
STEP_CYCLES = 330
# status is polled once every 20 cycles a slice here, so each phase edge is seen up to that late
PHASE_SEEN_CYCLES = 48


def ramp(crossing, step, samples):
    """Counts that fall by step a code and cross half at crossing."""
    return lambda code: int(np.clip(round(samples / 2 + step * (crossing - code)), 0, samples))


class CountScript:
    """Words whose ones at each trim code follow a script, whatever window a step counts.

    scripts maps a slicer to (counts, revisits): counts(code) is the count of a step at that code,
    and revisits maps a code to its counts at the first, second and later visits (the last one
    repeats). Each slicer's bits are a periodic sequence with exactly that many ones in every run of
    a step's length, so the count does not depend on where the window falls. A visit is a run of
    words at one code. Outside calibration the line idles at ones.
    """

    def __init__(self, scripts):
        self.scripts = scripts
        self.position = dict.fromkeys(WINDOWS, 0)
        self.code = dict.fromkeys(WINDOWS)
        self.visits = {slicer: {} for slicer in WINDOWS}

    def count(self, slicer, code, visit):
        counts, revisits = self.scripts[slicer]
        if code in revisits:
            return revisits[code][min(visit, len(revisits[code])) - 1]
        return counts(code)

    def start_pattern(self, *arguments):
        pass

    def words(self, count, codes):
        words = np.ones((count, 9), np.int8)
        if not codes["cal_short"]:
            return words
        for slicer, window in WINDOWS.items():
            code = codes[TRIM_PORTS[slicer]]
            if code != self.code[slicer]:
                self.code[slicer] = code
                self.visits[slicer][code] = self.visits[slicer].get(code, 0) + 1
            ones = self.count(slicer, code, self.visits[slicer][code])
            size = count if slicer == "error" else 4 * count
            index = self.position[slicer] + np.arange(size + 1)
            bits = np.diff(index * ones // window).astype(np.int8)
            self.position[slicer] += size
            if slicer == "error":
                words[:, 8] = bits
            else:
                words[:, 0 if slicer == "even" else 1:8:2] = bits.reshape(count, 4)
        return words


def scripted_search(script, slicer):
    """The model's search on a slicer's scripted counts, visits counted as the lane makes them."""
    visits = {}
    previous = [None]

    def count(code):
        if code != previous[0]:
            visits[code] = visits.get(code, 0) + 1
            previous[0] = code
        return script.count(slicer, code, visits[code])

    return model.training.search(count, WINDOWS[slicer])


def flat(low, high, above, below, middle=None):
    """Counts of above for codes up to low, below from high on, and middle (a dict) between."""
    middle = middle or {}
    return lambda code: above if code <= low else below if code >= high else middle[code]


def trim_scripts():
    """Counts of the five slices of the scripted lane, each slicer's as (counts, revisits)."""
    return [
        # the recorded error slicer: code 44 counted 254 then 291, and 435 at code 43
        {"even": (ramp(140.6, 200, 2048), {}), "odd": (ramp(90.3, 200, 2048), {}),
         "error": (lambda code: min(512, 435 + 40 * (43 - code)) if code <= 43 else max(0, 150 - 60 * (code - 45)),
                   {44: [254, 291]})},
        # an error slicer whose pair straddles at once, and would walk if it took a later step
        {"even": (ramp(170.4, 200, 2048), {}), "odd": (ramp(60.5, 200, 2048), {}),
         "error": (flat(99, 101, 400, 200, {100: 300}), {})},
        # an even slicer whose second count at 58 falls below half, so its pair walks down
        {"even": (flat(57, 60, 1300, 900, {59: 950}), {58: [1200, 950]}), "odd": (ramp(200.5, 150, 2048), {}),
         "error": (ramp(30.2, 60, 512), {})},
        # an odd slicer misled at code 100 that needs two codes up
        {"even": (ramp(75.5, 300, 2048), {}),
         "odd": (flat(98, 102, 1500, 600, {99: 1400, 101: 1200}), {100: [900, 1300]}),
         "error": (ramp(180.7, 50, 512), {})},
        # an odd slicer of the wrong polarity, misled at 192 so that its search ends mid-range
        {"even": (ramp(110.5, 200, 2048), {}), "odd": (lambda code: 2048 - ramp(100.5, 300, 2048)(code), {192: [0, 2048]}),
         "error": (ramp(70.5, 60, 512), {})},
    ]


@cocotb.test()
async def recorded(dut):
    verdicts = Verdicts(["trim_recorded_one_sided", "trim_walk_kept_codes", "timeout_trim_walk_bound"])
    meas = measurements()
    scripts = trim_scripts()
    sources = [CountScript(script) for script in scripts]
    expected = [{slicer: scripted_search(CountScript(script), slicer) for slicer in WINDOWS} for script in scripts]
    delays = word_delays(SLICES)
    scenes = [SliceScene(meas, "long", 40 + index, delay_fs=delays[index], source=source)
              for index, source in enumerate(sources)] + [None] * (SLICES - len(sources))
    outcome = await run_lane(dut, scenes, log=dut._log.info)
    log_results(dut, outcome)
    results = outcome["slices"]

    def codes_as_model(index, problems):
        for slicer, found in expected[index].items():
            code = results[index]["codes"][TRIM_PORTS[slicer]]
            if found["accepted"] and code != found["trim"]:
                problems.append(f"slice {index}: {TRIM_PORTS[slicer]} {code} against the model's {found['trim']}")

    def calibrated(index, problems):
        flags = results[index]["flags"]
        if flags["cal_timeout"] or not flags["cal_done"]:
            problems.append(f"slice {index}: calibration flags {flags}")

    # the recorded pair is one-sided, so it moves to 45 and is accepted there with 44 kept
    problems = []
    calibrated(0, problems)
    codes_as_model(0, problems)
    if results[0]["codes"]["trim_err"] != 44:
        problems.append(f"slice 0: trim_err {results[0]['codes']['trim_err']}, not 44")
    if expected[0]["error"]["moves"] != 1 or expected[0]["error"]["trim"] != 44:
        problems.append(f"the model's search of the recorded counts: {expected[0]['error']}")
    verdicts.judge("trim_recorded_one_sided", problems)

    # slices whose pairs straddle keep their codes while others walk; one walk down, one of two codes
    problems = []
    for index in (1, 2, 3):
        calibrated(index, problems)
        codes_as_model(index, problems)
    walks = {(index, slicer): found["moves"] for index, found_slices in enumerate(expected)
             for slicer, found in found_slices.items() if found["moves"]}
    if walks != {(0, "error"): 1, (2, "even"): 1, (3, "odd"): 2, (4, "odd"): 3}:
        problems.append(f"the scripts walk {walks}")
    phases = results[0]["phase_seen"]
    if "calibrate" not in phases or "pattern" not in phases:
        problems.append(f"slice 0 phases seen: {phases}")
    else:
        # one extra step in the even and error searches, three in the odd one
        lasted = phases["pattern"] - phases["calibrate"]
        if abs(lasted - (CALIBRATION_CYCLES + 5 * STEP_CYCLES)) > PHASE_SEEN_CYCLES:
            problems.append(f"calibration lasted about {lasted} cycles, not {CALIBRATION_CYCLES + 5 * STEP_CYCLES}")
    verdicts.judge("trim_walk_kept_codes", problems)

    # a pair still one-sided after three codes is refused, mid-range
    problems = []
    timed_out(results[4], "cal_timeout", problems, "wrong polarity misled mid-range")
    if results[4]["flags"]["cal_done"]:
        problems.append("wrong polarity misled mid-range: cal_done raised")
    if expected[4]["odd"]["accepted"]:
        problems.append(f"the model's search accepted the wrong polarity: {expected[4]['odd']}")
    verdicts.judge("timeout_trim_walk_bound", problems)

    if outcome["hung"]:
        verdicts.judge("trim_walk_kept_codes", ["the lane hung"])
    assert not verdicts.failed(), verdicts.failed()
