#!/usr/bin/env python3
# ==============================================================================
# closed_loop.py -- the lane's RTL trained in Icarus around the model
# ==============================================================================

import json
import os
import resource
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.choose import choose_dly  # noqa: E402
from model.receiver import measurements  # noqa: E402
from model.words import WORD_BITS, WordSource, pack  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "tests" / "logic" / "havrix_harness.sv"
LOGIC_TESTS = ROOT / "tests" / "logic"

SLICES = 8
CHUNK_WORDS = 8
CHUNK_CYCLES = CHUNK_WORDS // 2
WORD_WIDTH = WORD_BITS + 1
CYCLE_FS = 1333334
FIRST_EDGE_FS = 666667
# the testbench looks at the lane this long after each controller edge, clear of every word edge
LOOK_FS = 100
CONTROLLER_HZ = 750e6
CYCLE_LIMIT = 40000
PRBS_START = 0x2B
# the checker locks after 64 error-free cycles; injects wait a little longer
LOOPBACK_LOCK_CYCLES = 128

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CODE_NAMES = ("odt", "vref_code", "ctle_code", "dly", "trim_even", "trim_odd", "trim_err", "h1", "h2", "level")
CONTROL, STATUS, PRBS_ERRORS, TRAIN_CYCLES = 0xA, 0xB, 0xC, 0xD
BROADCAST = 0x80
START, PATTERN_READY, SHORT_MODE, LOOPBACK, INJECT = 1, 2, 4, 8, 16
PHASES = ("idle", "strobe", "calibrate", "pattern", "adapt", "mission", "stopped", "unknown")
FLAGS = ("cal_done", "cal_timeout", "adapt_done", "adapt_timeout", "prbs_lock")
# sticky status bits, cleared by the next start
REFUSED_BIT = 5
OVERFLOW_BIT = 6
RELOCK_BIT = 7
TIMEOUTS = ("cal_timeout", "adapt_timeout")

# output ports of the lane: name, bits a slice
CODE_PORTS = {"odt": 5, "vref_code": 6, "ctle_code": 3, "dly": 6, "trim_even": 8, "trim_odd": 8, "trim_err": 8,
              "h1": 6, "h2": 5, "level": 6}
SWITCH_PORTS = ("cal_short", "tap_en", "err_en", "wck_en")


class LoopError(RuntimeError):
    """A closed-loop run that could not be made or read."""


def address(slice_index, register):
    return slice_index << 4 | register


def decode_status(word):
    found = {name: bool(word >> bit & 1) for bit, name in enumerate(FLAGS)}
    found["write_refused"] = bool(word >> REFUSED_BIT & 1)
    found["fifo_overflow"] = bool(word >> OVERFLOW_BIT & 1)
    found["prbs_relock"] = bool(word >> RELOCK_BIT & 1)
    found["phase"] = PHASES[word >> 8 & 7]
    return found


def split(value, width, count=SLICES):
    """Fields of a packed port, slice 0 in the lowest bits."""
    mask = (1 << width) - 1
    return [value >> (width * index) & mask for index in range(count)]


def microseconds(cycles):
    return cycles / CONTROLLER_HZ * 1e6


# ------------------------------------------------------------------------------
# One slice's scene
# ------------------------------------------------------------------------------

class SliceScene:
    """What one slice sees: its model, its strobe, and what the controller and the DRAM do.

    Times are controller cycles. pattern_after and ready_after count from the cycle the controller
    first reads cal_done (None for never). stop_in stops the strobe after that many cycles of the
    named phase. writes are (phase, cycles into it, register, value). Flips are data bits inverted
    in mission once prbs_lock has been read. source, when given, sends the words in place of the
    model's WordSource (it takes the same calls).
    """

    def __init__(self, meas, channel, seed, noise=True, line_at_vdd=False, delay_fs=0, strobe=True,
                 stop_in=None, pattern_after=0, ready_after=0, writes=(), mission_cycles=256, flips=0,
                 loopback_injects=0, codes=None, source=None):
        self.meas = meas
        self.channel = channel
        self.seed = seed
        self.noise = noise
        self.line_at_vdd = line_at_vdd
        self.delay_fs = int(delay_fs)
        self.strobe = strobe
        self.stop_in = stop_in
        self.pattern_after = pattern_after
        self.ready_after = ready_after
        self.writes = list(writes)
        self.mission_cycles = mission_cycles
        self.flips = flips
        self.loopback_injects = loopback_injects
        self.source = source
        m = measurements(meas)
        self.dly = choose_dly(m, channel)
        self.codes = {"odt": 11, "vref_code": 39, "ctle_code": m.frontend(channel)["ctle_code"], "dly": self.dly}
        self.codes.update(codes or {})


class SliceRun:
    """The testbench's own view of one slice while it runs."""

    def __init__(self, index, scene):
        self.index = index
        self.scene = scene
        self.source = scene.source or WordSource(scene.meas, scene.channel, scene.seed, noise=scene.noise,
                                                 line_at_vdd=scene.line_at_vdd, dly=scene.dly)
        self.written = 0
        self.phase = "idle"
        self.phase_since = {}
        self.cal_seen = None
        self.pattern_started = False
        self.ready_written = False
        self.lock_seen = None
        self.flips_left = scene.flips
        self.flipped = 0
        self.injects_left = scene.loopback_injects
        self.stopped_strobe = False
        self.pending_writes = list(scene.writes)
        self.control = 0
        self.loopback_from = None
        self.taps_after_restart = False


# ------------------------------------------------------------------------------
# Testbench loop, run inside cocotb
# ------------------------------------------------------------------------------

async def run_lane(dut, scenes, cycle_limit=CYCLE_LIMIT, log=print, trace=None, restart=False):
    """Reset the lane, write the codes, start training and close every slice's loop on its model.

    scenes has one entry per slice, None for a slice left idle with its strobe stopped. With
    restart, start is written once more when every slice has finished, and the lane trains again
    from there. Returns each slice's registers, flags and ports read at the end, and the cycles run.
    """
    from cocotb.triggers import Timer

    runs = [None if scene is None else SliceRun(index, scene) for index, scene in enumerate(scenes)]
    active = [run for run in runs if run is not None]
    host = {"request": 0, "queue": [], "read": None, "results": {}}

    # reset, strobes parked
    dut.rst_n.value = 0
    dut.word_run.value = 0
    delays = 0
    for run in active:
        delays |= run.scene.delay_fs << (20 * run.index)
    dut.word_delay_fs.value = delays
    dut.next_words.value = 0
    dut.host_request.value = 0
    dut.host_addr.value = 0
    dut.host_wdata.value = 0
    dut.host_write.value = 0
    await Timer(FIRST_EDGE_FS + 8 * CYCLE_FS + LOOK_FS, unit="fs")
    dut.rst_n.value = 1
    dut.word_run.value = sum(1 << run.index for run in active if run.scene.strobe)

    # the harness counts chunks from its own start, which an earlier run in the same simulation moved
    loaded = split(int(dut.chunks_loaded.value), 16)
    for run in active:
        run.written = loaded[run.index]

    def queue_write(register_address, value):
        host["queue"].append((register_address, value, True))

    def queue_read(register_address, key):
        host["queue"].append((register_address, key, False))

    for run in active:
        for name, value in run.scene.codes.items():
            queue_write(address(run.index, CODE_NAMES.index(name)), value)
    if len(active) == SLICES:
        queue_write(BROADCAST, START)
    else:
        for run in active:
            queue_write(address(run.index, CONTROL), START)

    cycle = 8
    poll = 0
    finishing = None
    restarted = None
    while True:
        await Timer(CHUNK_CYCLES * CYCLE_FS, unit="fs")
        cycle += CHUNK_CYCLES

        # answer of the last read
        if host["read"] is not None:
            value = dut.reg_rdata.value
            if not value.is_resolvable:
                raise LoopError(f"register read at cycle {cycle} returned {value}")
            host["results"][host["read"]] = int(value)
            key = host["read"]
            host["read"] = None
            if key[0] == "status":
                run = runs[key[1]]
                _observe(run, decode_status(int(value)), cycle)

        # strobes stopped on purpose
        for run in active:
            stop = run.scene.stop_in
            if stop is not None and not run.stopped_strobe and run.phase_since.get(stop[0]) is not None and \
                    cycle - run.phase_since[stop[0]] >= stop[1]:
                run.stopped_strobe = True
                dut.word_run.value = int(dut.word_run.value) & ~(1 << run.index)
                log(f"slice {run.index}: strobe stopped at cycle {cycle} ({stop[0]})")

        # next chunk of words for every slice that took the last one
        codes = _read_codes(dut)
        if trace is not None:
            trace.append({"cycle": cycle, "codes": codes})
        if restarted is not None:
            for run in active:
                run.taps_after_restart |= codes["tap_en"][run.index] == 1
        loaded = split(int(dut.chunks_loaded.value), 16)
        changed = False
        words_value = None
        for run in active:
            if loaded[run.index] != run.written % (1 << 16):
                continue
            if words_value is None:
                words_value = int(dut.next_words.value)
            slice_codes = {name: values[run.index] for name, values in codes.items()}
            words = run.source.words(CHUNK_WORDS, slice_codes)
            if run.lock_seen is not None and run.flips_left > 0:
                # one data bit a chunk, never the error bit
                words[CHUNK_WORDS // 2, 3] ^= 1
                run.flips_left -= 1
                run.flipped += 1
            packed = 0
            for position, value in enumerate(pack(words).tolist()):
                packed |= int(value) << (WORD_WIDTH * position)
            field = CHUNK_WORDS * WORD_WIDTH
            words_value &= ~(((1 << field) - 1) << (field * run.index))
            words_value |= packed << (field * run.index)
            run.written += 1
            changed = True
        if changed:
            dut.next_words.value = words_value

        # one register access a visit
        if host["queue"]:
            register_address, payload, write = host["queue"].pop(0)
            dut.host_addr.value = register_address
            dut.host_write.value = int(write)
            if write:
                dut.host_wdata.value = payload
            else:
                host["read"] = payload
            host["request"] ^= 1
            dut.host_request.value = host["request"]
        elif finishing is None:
            run = active[poll % len(active)]
            poll += 1
            host["queue"].append((address(run.index, STATUS), ("status", run.index), False))

        # the DRAM and the controller
        for run in active:
            _act(run, cycle, queue_write)

        if restart and restarted is None and all(_done(run, cycle) for run in active):
            # start is taken for the whole lane from any slice's control register
            restarted = cycle
            first = active[0]
            queue_write(address(first.index, CONTROL), first.control | START)
            for run in active:
                run.phase = "restarting"
                run.phase_since = {}
                run.cal_seen = None
            log(f"start written again at cycle {cycle}")
        elif finishing is None and all(_done(run, cycle) for run in active):
            finishing = cycle
            for run in active:
                for register, name in [(index, name) for index, name in enumerate(CODE_NAMES)] + \
                        [(STATUS, "status"), (PRBS_ERRORS, "prbs_errors"), (TRAIN_CYCLES, "train_cycles"),
                         (CONTROL, "control")]:
                    queue_read(address(run.index, register), (name, run.index))
        if finishing is not None and not host["queue"] and host["read"] is None:
            break
        if cycle > cycle_limit and finishing is None:
            log(f"cycle limit of the testbench reached at {cycle}: the lane hangs")
            break

    ports = _read_ports(dut)
    results = []
    for index, run in enumerate(runs):
        if run is None:
            results.append(None)
            continue
        registers = {name: host["results"].get((name, index)) for name in
                     (*CODE_NAMES, "status", "prbs_errors", "train_cycles", "control")}
        if any(value is None for value in registers.values()):
            raise LoopError(f"slice {index}: the registers were not all read back (the lane hangs)")
        flags = decode_status(registers["status"])
        raised = [name for name in TIMEOUTS if flags[name]]
        train_cycles = registers["train_cycles"]
        results.append({
            "slice": index, "channel": run.scene.channel, "seed": run.scene.seed, "flags": flags,
            "codes": {name: registers[name] for name in CODE_NAMES},
            "ports": {name: values[index] for name, values in ports.items()},
            "train_cycles": train_cycles,
            "time_us": None if raised or not flags["adapt_done"] else microseconds(train_cycles),
            "reason": (f"no training time: {', '.join(raised)}" if raised else
                       None if flags["adapt_done"] else f"no training time: training ended in {flags['phase']}"),
            "prbs_errors": registers["prbs_errors"], "flipped": run.flipped,
            "phase_seen": dict(run.phase_since), "cal_seen": run.cal_seen, "words": run.written * CHUNK_WORDS,
            "taps_after_restart": run.taps_after_restart})
    return {"slices": results, "cycles": cycle, "hung": finishing is None, "restarted": restarted}


def _observe(run, status, cycle):
    if status["phase"] != run.phase:
        run.phase = status["phase"]
        run.phase_since.setdefault(run.phase, cycle)
    if status["cal_done"] and run.cal_seen is None:
        run.cal_seen = cycle
    if status["prbs_lock"] and run.lock_seen is None:
        run.lock_seen = cycle


def _act(run, cycle, queue_write):
    scene = run.scene
    if run.cal_seen is not None:
        since = cycle - run.cal_seen
        if not run.pattern_started and scene.pattern_after is not None and since >= scene.pattern_after:
            run.source.start_pattern(PRBS_START + run.index)
            run.pattern_started = True
        if not run.ready_written and scene.ready_after is not None and since >= scene.ready_after:
            run.control |= PATTERN_READY
            queue_write(address(run.index, CONTROL), run.control)
            run.ready_written = True
    for write in list(run.pending_writes):
        phase, delay, register, value = write
        if run.phase_since.get(phase) is not None and cycle - run.phase_since[phase] >= delay:
            # control writes set bits, so that pattern_ready and short_mode are never cleared by another
            if register == CONTROL:
                run.control |= value
                value = run.control
            queue_write(address(run.index, register), value)
            run.pending_writes.remove(write)

    # generator loopback: the checker locks again on the generator, then each inject counts once
    if run.phase == "mission" and run.injects_left > 0:
        if run.loopback_from is None:
            run.control |= LOOPBACK
            queue_write(address(run.index, CONTROL), run.control)
            run.loopback_from = cycle
        elif cycle - run.loopback_from >= LOOPBACK_LOCK_CYCLES:
            queue_write(address(run.index, CONTROL), run.control | INJECT)
            run.injects_left -= 1


def _done(run, cycle):
    if run.phase == "stopped":
        return True
    if run.phase == "idle" and cycle > 4096:
        return True
    if run.phase == "mission":
        entered = run.phase_since["mission"]
        return cycle - entered >= run.scene.mission_cycles and run.flips_left == 0 and run.injects_left == 0 \
            and not run.pending_writes
    return False


def _read_codes(dut):
    found = {}
    for name in ("odt", "trim_even", "trim_odd", "trim_err", "h1", "h2", "level"):
        found[name] = split(int(getattr(dut, name).value), CODE_PORTS[name])
    for name in ("cal_short", "tap_en", "err_en"):
        found[name] = split(int(getattr(dut, name).value), 1)
    return found


def _read_ports(dut):
    found = {}
    for name, width in CODE_PORTS.items():
        found[name] = split(int(getattr(dut, name).value), width)
    for name in SWITCH_PORTS:
        found[name] = split(int(getattr(dut, name).value), 1)
    return found


# ------------------------------------------------------------------------------
# Icarus through the cocotb runner
# ------------------------------------------------------------------------------

def build(folder):
    """Compile the lane and its harness once into folder."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[*map(str, RTL), str(HARNESS)], hdl_toplevel="havrix_harness", build_args=["-g2012"],
                 build_dir=str(folder), timescale=("1ps", "1fs"), always=True, log_file=str(Path(folder) / "build.log"))
    return runner


def simulate(runner, folder, module, environment, testcase=None, log_name="sim.log"):
    """Run a cocotb module in the built folder; returns its results file."""
    results = Path(folder) / f"{module}.results.xml"
    if results.exists():
        results.unlink()
    runner.test(hdl_toplevel="havrix_harness", test_module=module, test_dir=str(LOGIC_TESTS),
                build_dir=str(folder), results_xml=str(results), extra_env=environment, testcase=testcase,
                log_file=str(Path(folder) / log_name), timescale=("1ps", "1fs"))
    if not results.exists():
        raise LoopError(f"the simulator wrote no results for {module}; see {Path(folder) / log_name}")
    return results


def read_results(path):
    """Cases of a JUnit results file: name, passed, message."""
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise LoopError(f"results file {path} can't be read: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LoopError(f"results file {path} holds a case with no name")
        failed = case.find("failure") if case.find("failure") is not None else case.find("error")
        skipped = case.find("skipped")
        if skipped is not None:
            raise LoopError(f"case {name} was skipped")
        cases.append({"name": name, "passed": failed is None,
                      "message": None if failed is None else (failed.get("message") or failed.text or "failed")})
    if not cases:
        raise LoopError(f"results file {path} holds no case")
    return cases


# ------------------------------------------------------------------------------
# Training for the blocks bench
# ------------------------------------------------------------------------------

def train_rtl(found, channel, seed, folder=None, log=print, short_mode=False, codes=None, trace=False):
    """Train one slice of the RTL on the model of found at its corner, the other slices idle.

    Returns the trained codes, the RTL's cycle count from the start of calibration to adapt_done, the
    time in us (None with the reason when a time-out flag is set), the flags, the lane's output ports
    at the end and the CPU seconds. short_mode writes SHORT_MODE once the slice is in mission, and
    codes are register codes written before start in place of the scene's own. With trace, the
    result also holds the code ports read at each chunk, by controller cycle.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_before = resource.getrusage(resource.RUSAGE_SELF)
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "closed_loop" if os.environ.get("SIGNOFF_DIR") else \
            Path(tempfile.mkdtemp(prefix="havrix_loop_"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"train_{channel}{'_short_mode' if short_mode else ''}"
    request = folder / f"{name}.json"
    answer = folder / f"{name}.answer.json"
    if answer.exists():
        answer.unlink()
    scene = {"channel": channel, "seed": int(seed), "short_mode": bool(short_mode), "codes": codes or {}} | \
        ({"trace": True} if trace else {})
    request.write_text(json.dumps({"measurements": found, "scene": scene},
                                  default=lambda value: value.tolist() if hasattr(value, "tolist") else str(value)))
    runner = build(folder / "build")
    cases = read_results(simulate(runner, folder / "build", "loop_entry",
                                  {"HAVRIX_LOOP_REQUEST": str(request), "HAVRIX_LOOP_ANSWER": str(answer)},
                                  log_name=f"{name}.log"))
    if not all(case["passed"] for case in cases) or not answer.exists():
        raise LoopError(f"the closed loop on the {channel} channel did not run: "
                        f"{'; '.join(case['message'] or '' for case in cases)}")
    result = json.loads(answer.read_text())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_after = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime +
                       own_after.ru_utime + own_after.ru_stime - own_before.ru_utime - own_before.ru_stime)
    return result


async def serve_request(dut):
    """The cocotb side of train_rtl: one slice trained, its answer written as JSON."""
    request = json.loads(Path(os.environ["HAVRIX_LOOP_REQUEST"]).read_text())
    scene = request["scene"]
    writes = [("mission", 0, CONTROL, SHORT_MODE)] if scene.get("short_mode") else []
    slice_scene = SliceScene(request["measurements"], scene["channel"], scene["seed"], writes=writes,
                             codes=scene.get("codes"))
    trace = [] if scene.get("trace") else None
    outcome = await run_lane(dut, [slice_scene] + [None] * (SLICES - 1), log=dut._log.info, trace=trace)
    result = outcome["slices"][0]
    answer = {"codes": {name: result["codes"][name] for name in
                        ("trim_even", "trim_odd", "trim_err", "h1", "h2", "level")},
              "dly": slice_scene.dly, "cycles": result["train_cycles"], "time_us": result["time_us"],
              "reason": result["reason"], "flags": result["flags"], "hung": outcome["hung"],
              "words": result["words"], "ports": result["ports"]} | ({"trace": trace} if trace is not None else {})
    Path(os.environ["HAVRIX_LOOP_ANSWER"]).write_text(json.dumps(answer))
