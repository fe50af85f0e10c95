# ==============================================================================
# test_crossing.py -- word crossing and PRBS checker cases of one slice
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.closed_loop import decode_status  # noqa: E402
from tests.logic.test_lane import Verdicts  # noqa: E402

CYCLE_FS = 1333334
FIRST_EDGE_FS = 666667
LOOK_FS = 100
READ_FS = 10
STROBE, CALIBRATE, ADAPT, MISSION = 1, 2, 4, 5
STATUS_FIELD, COUNT_FIELD = 11, 12
LOCK_LIMIT_CYCLES = 600

# drift case: seeded starting phases, crossing delays inside the one-word-period bound
PHASE_SEED = 39
START_PHASES = 6
CROSSING_DELAYS_FS = (150000, 300000, 600000)
DRIFTS_FS = (700000, -700000)
DRIFT_STEP_FS = 1000
DRIFT_CYCLES = 360
HOLD_CYCLES = 240

# overflow case: a word clock 3 % fast gains a pair every 25 cycles
FAST_TRIM_FS = -20000
FAST_CYCLES = 300

# recovery after start, looked at once the read side has recentred: the write side may see as many
# pairs stored as in the drift case at its shorter crossing delays, and no more
RECENTRE_CYCLES = 16
RECOVERY_CYCLES = 300
RECOVERED_CHECK_CYCLES = 240
RECOVERED_SEEN_MOST = 6
# a start one cycle later in each phase walks the read pointer from a new place
START_DELAYS = {CALIBRATE: 1, ADAPT: 2, MISSION: 3}

# PRBS case: 8 cycles of a shifted PRBS7 hold at most 65 ones, and the slip's own cycle at most 16
SLIP_ERROR_BOUND = 16 + 65
SLIP_CYCLES = 240
MARGINAL_PER_MILLION = 10000
MARGINAL_CYCLES = 2000
FLIP_SEED = 7


# ------------------------------------------------------------------------------
# Harness access
# ------------------------------------------------------------------------------

class Bench:
    """The crossing harness, looked at on a fixed grid just after each controller edge.

    The grid counts cycles from the first look after the simulation's time at creation, since the
    cases of one build run one after another in one simulation.
    """

    def __init__(self, dut):
        from cocotb.utils import get_sim_time
        self.dut = dut
        self.cycle = 0
        edges = -(-(get_sim_time(unit="fs") - FIRST_EDGE_FS - LOOK_FS) // CYCLE_FS)
        self.origin_fs = FIRST_EDGE_FS + LOOK_FS + max(edges, 0) * CYCLE_FS

    async def until(self, cycle, extra_fs=0):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        target = self.origin_fs + cycle * CYCLE_FS + extra_fs
        now = get_sim_time(unit="fs")
        if target > now:
            await Timer(target - now, unit="fs")
        self.cycle = max(self.cycle, cycle)

    async def wait(self, cycles):
        await self.until(self.cycle + cycles)

    async def registers(self):
        """Status flags and the count register, read between two edges."""
        found = {}
        for name, field, offset in (("status", STATUS_FIELD, READ_FS), ("count", COUNT_FIELD, 2 * READ_FS)):
            self.dut.read_field.value = 1 << field
            await self.until(self.cycle, offset)
            value = self.dut.readback.value
            if not value.is_resolvable:
                raise AssertionError(f"{name} reads {value} at cycle {self.cycle}")
            found[name] = int(value)
        self.dut.read_field.value = 1 << STATUS_FIELD
        flags = decode_status(found["status"])
        flags["count"] = found["count"]
        return flags

    def harness(self, name):
        return int(getattr(self.dut, name).value)

    async def begin(self, phase, start_fs=0, delay_fs=None):
        """Reset the FIFO and the slice and start the word clock at start_fs after a controller edge."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.word_run.value = 0
        dut.measuring.value = 0
        dut.flipping.value = 0
        dut.word_trim_fs.value = 0
        dut.drift_target_fs.value = 0
        dut.drift_step_fs.value = DRIFT_STEP_FS
        dut.phase.value = 0
        if delay_fs is not None:
            for sync in (dut.fifo.read_pointer_sync, dut.fifo.write_pointer_sync, dut.fifo.overflow_sync):
                sync.delay_fs.value = int(delay_fs)
        await self.wait(8)
        for name, value in (("seen_most", 0), ("stored_least", 99), ("dropped_pairs", 0), ("gaps", 0),
                            ("gray_jumps", 0)):
            getattr(dut, name).value = value
        dut.rst_n.value = 1
        dut.word_start_fs.value = int(start_fs)
        await self.wait(4)
        dut.phase.value = phase
        dut.measuring.value = 1
        dut.word_run.value = 1

    async def pulse_start(self):
        self.dut.start.value = 1
        await self.wait(1)
        self.dut.start.value = 0

    async def lock(self):
        """Cycles until prbs_lock reads high, or None within the limit."""
        began = self.cycle
        while self.cycle - began < LOCK_LIMIT_CYCLES:
            await self.wait(16)
            if (await self.registers())["prbs_lock"]:
                return self.cycle - began
        return None


def start_phases(count):
    """Seeded starting phases of the word clock within one controller cycle, in fs."""
    generator = np.random.default_rng(PHASE_SEED)
    return sorted(int(value) for value in generator.integers(0, CYCLE_FS, count))


# ------------------------------------------------------------------------------
# Verdicts of one run
# ------------------------------------------------------------------------------

def drift_problems(run):
    """What a drift run did wrong: a dropped pair, a counted error, a gap, or a flag."""
    label = f"start {run['start_fs']} fs, delay {run['delay_fs']} fs, drift {run['drift_fs']} fs"
    problems = []
    if run["lock_cycles"] is None:
        return [f"{label}: the checker never locked"]
    for name in ("dropped_pairs", "errors", "gaps"):
        if run[name] != 0:
            problems.append(f"{label}: {run[name]} {name.replace('_', ' ')}")
    for name in ("fifo_overflow", "prbs_relock"):
        if run[name]:
            problems.append(f"{label}: {name} set")
    if not run["prbs_lock"]:
        problems.append(f"{label}: lock lost")
    return problems


def slip_problems(label, before, after, settled, bound=SLIP_ERROR_BOUND):
    """A slip must relock, set prbs_relock, count between 1 and bound errors, and then count no more."""
    problems = []
    counted = after["count"] - before["count"]
    if not after["prbs_relock"]:
        problems.append(f"{label}: prbs_relock not set")
    if not after["prbs_lock"]:
        problems.append(f"{label}: the checker did not lock again")
    if not 0 < counted <= bound:
        problems.append(f"{label}: {counted} errors counted, outside 1 to {bound}")
    if settled["count"] != after["count"]:
        problems.append(f"{label}: errors still counted after the relock ({after['count']} then {settled['count']})")
    return problems


def recovery_problems(label, recovery, flags):
    """After start the FIFO must drop nothing, read again near its start level, and let the checker lock cleanly."""
    problems = []
    if recovery["dropped_pairs"] or flags["fifo_overflow"]:
        problems.append(f"{label}: {recovery['dropped_pairs']} pairs dropped after start, "
                        f"fifo_overflow {flags['fifo_overflow']}")
    if recovery["seen_most"] > RECOVERED_SEEN_MOST:
        problems.append(f"{label}: the write side saw {recovery['seen_most']} of 8 stored after start, "
                        f"more than {RECOVERED_SEEN_MOST}")
    if recovery["gray_jumps"]:
        problems.append(f"{label}: the read pointer's Gray code changed in more than one bit "
                        f"{recovery['gray_jumps']} times")
    if recovery["gaps"]:
        problems.append(f"{label}: the read side ran dry {recovery['gaps']} times after start")
    if flags["cal_timeout"] or flags["adapt_timeout"]:
        problems.append(f"{label}: a time-out flag set after start")
    if recovery["lock_cycles"] is None:
        problems.append(f"{label}: the checker never locked after start")
    elif flags["count"] or flags["prbs_relock"] or not flags["prbs_lock"]:
        problems.append(f"{label}: after start {flags['count']} errors, relock {flags['prbs_relock']}, "
                        f"lock {flags['prbs_lock']}")
    return problems


# ------------------------------------------------------------------------------
# Word clock drift on delayed crossings
# ------------------------------------------------------------------------------

@cocotb.test()
async def drift(dut):
    verdicts = Verdicts(["fifo_word_clock_drift"])
    bench = Bench(dut)
    runs = []
    for delay_fs in CROSSING_DELAYS_FS:
        for start_fs in start_phases(START_PHASES):
            for drift_fs in DRIFTS_FS:
                await bench.begin(MISSION, start_fs, delay_fs)
                lock_cycles = await bench.lock()
                if lock_cycles is not None:
                    dut.drift_target_fs.value = drift_fs
                    await bench.wait(DRIFT_CYCLES + HOLD_CYCLES)
                flags = await bench.registers()
                run = {"start_fs": start_fs, "delay_fs": delay_fs, "drift_fs": drift_fs, "lock_cycles": lock_cycles,
                       "errors": flags["count"], "fifo_overflow": flags["fifo_overflow"],
                       "prbs_relock": flags["prbs_relock"], "prbs_lock": flags["prbs_lock"],
                       "dropped_pairs": bench.harness("dropped_pairs"), "gaps": bench.harness("gaps"),
                       "seen_most": bench.harness("seen_most"), "stored_least": bench.harness("stored_least")}
                dut._log.info(f"drift run {run}")
                runs.append(run)

    report = Path(os.environ.get("HAVRIX_CROSSING_REPORT", ROOT / "build" / "crossing_report.json"))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"runs": runs}, indent=1))
    problems = [problem for run in runs for problem in drift_problems(run)]
    verdicts.judge("fifo_word_clock_drift", problems)
    assert not verdicts.failed(), verdicts.failed()


# ------------------------------------------------------------------------------
# A word clock run fast until the FIFO overflows
# ------------------------------------------------------------------------------

@cocotb.test()
async def overflow(dut):
    verdicts = Verdicts(["fifo_overflow_flagged"])
    bench = Bench(dut)
    problems = []
    expected = {CALIBRATE: ("cal_timeout", "stopped"), ADAPT: ("adapt_timeout", "stopped"), MISSION: (None, "mission")}
    for phase, (flag, phase_read) in expected.items():
        label = f"phase {phase}"
        await bench.begin(phase)
        await bench.pulse_start()
        await bench.wait(100)
        before = await bench.registers()
        if before["fifo_overflow"] or before["cal_timeout"] or before["adapt_timeout"]:
            problems.append(f"{label}: flags before the overflow {before}")

        dut.word_trim_fs.value = FAST_TRIM_FS
        await bench.wait(FAST_CYCLES)
        during = await bench.registers()
        dropped = bench.harness("dropped_pairs")
        dut.word_trim_fs.value = 0
        await bench.wait(100)
        after = await bench.registers()

        # start as the lane gives it: the strobe phase, then mission once the FIFO reads again
        await bench.wait(START_DELAYS[phase])
        dropped_before_start = bench.harness("dropped_pairs")
        await bench.pulse_start()
        dut.phase.value = STROBE
        await bench.wait(4)
        cleared = await bench.registers()
        await bench.wait(RECENTRE_CYCLES - 4)
        for name, value in (("seen_most", 0), ("stored_least", 99), ("gaps", 0)):
            getattr(dut, name).value = value
        await bench.wait(RECOVERY_CYCLES)
        dut.phase.value = MISSION
        lock_cycles = await bench.lock()
        await bench.wait(RECOVERED_CHECK_CYCLES)
        recovered = await bench.registers()
        recovery = {"dropped_pairs": bench.harness("dropped_pairs") - dropped_before_start,
                    "seen_most": bench.harness("seen_most"), "stored_least": bench.harness("stored_least"),
                    "gaps": bench.harness("gaps"), "gray_jumps": bench.harness("gray_jumps"),
                    "lock_cycles": lock_cycles}
        dut._log.info(f"{label}: {dropped} pairs dropped; during {during}; after {after}; after start {cleared}")
        dut._log.info(f"{label}: recovery {recovery}; then {recovered}")

        if dropped == 0:
            problems.append(f"{label}: the fast word clock dropped no pair")
        if not during["fifo_overflow"] or not after["fifo_overflow"]:
            problems.append(f"{label}: fifo_overflow {during['fifo_overflow']} then {after['fifo_overflow']}")
        for name in ("cal_timeout", "adapt_timeout"):
            if after[name] != (name == flag):
                problems.append(f"{label}: {name} {after[name]}")
        if after["phase"] != phase_read:
            problems.append(f"{label}: the slice reads phase {after['phase']}, not {phase_read}")
        if cleared["fifo_overflow"] or cleared["cal_timeout"] or cleared["adapt_timeout"]:
            problems.append(f"{label}: start left flags {cleared}")
        problems += recovery_problems(label, recovery, recovered)
    verdicts.judge("fifo_overflow_flagged", problems)
    assert not verdicts.failed(), verdicts.failed()


# ------------------------------------------------------------------------------
# A slipped bit and a lost pair in mission, after errors of a marginal link
# ------------------------------------------------------------------------------

@cocotb.test()
async def slip(dut):
    verdicts = Verdicts(["prbs_bit_slip_relock"])
    bench = Bench(dut)
    problems = []
    await bench.begin(MISSION)
    if await bench.lock() is None:
        problems.append("the checker never locked")

    # independent errors at a bit error ratio of 1e-2 are counted exactly and never relock
    dut.flip_seed.value = FLIP_SEED
    dut.flip_per_million.value = MARGINAL_PER_MILLION
    flips_before = bench.harness("flips")
    dut.flipping.value = 1
    await bench.wait(MARGINAL_CYCLES)
    dut.flipping.value = 0
    await bench.wait(32)
    marginal = await bench.registers()
    flipped = bench.harness("flips") - flips_before
    dut._log.info(f"marginal link: {flipped} bits inverted, {marginal}")
    if marginal["prbs_relock"] or not marginal["prbs_lock"]:
        problems.append(f"marginal link: lock {marginal['prbs_lock']}, relock {marginal['prbs_relock']}")
    if marginal["count"] != flipped or flipped == 0:
        problems.append(f"marginal link: {marginal['count']} errors counted for {flipped} inverted bits")

    before = marginal
    for label, bits in (("one bit slipped", 1), ("one pair lost", 16)):
        dut.slips.value = bench.harness("slips") + bits
        await bench.wait(SLIP_CYCLES)
        after = await bench.registers()
        await bench.wait(SLIP_CYCLES)
        settled = await bench.registers()
        dut._log.info(f"{label}: {after['count'] - before['count']} errors, {after}")
        problems += slip_problems(label, before, after, settled)
        before = settled
    if before["fifo_overflow"]:
        problems.append("fifo_overflow set without an overflow")
    verdicts.judge("prbs_bit_slip_relock", problems)
    assert not verdicts.failed(), verdicts.failed()
