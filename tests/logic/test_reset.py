# ==============================================================================
# test_reset.py -- outputs of the lane after reset from any input state
# ==============================================================================

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer
from cocotb.types import LogicArray

CYCLE_FS = 1333334
HALF_WORD_FS = (333333, 333334)
INPUTS = ("clk", "word_clk", "dout", "eout", "reg_addr", "reg_wdata", "reg_write")
OUTPUTS = ("odt", "vref_code", "ctle_code", "dly", "trim_even", "trim_odd", "trim_err", "h1", "h2", "level",
           "cal_short", "tap_en", "err_en", "wck_en", "reg_rdata", "rx_data", "rx_valid")
SAMPLES = 64


def unknown_bits(dut):
    """Output bits that are neither 0 nor 1, as port name and bit."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add(f"{name}[{position}]")
    return found


def drive(dut, name, level):
    handle = getattr(dut, name)
    handle.value = LogicArray(level * len(handle))


async def word_clocks(dut, cycles):
    for _ in range(cycles):
        dut.word_clk.value = 0xFF
        await Timer(HALF_WORD_FS[0], unit="fs")
        dut.word_clk.value = 0
        await Timer(HALF_WORD_FS[1], unit="fs")


@cocotb.test()
async def reset_from_every_input_level(dut):
    """Every input at 0, at 1 and unknown through reset; every output known after it."""
    report = Path(os.environ.get("HAVRIX_RESET_REPORT", "reset_report.json"))
    found = {}
    clock = None
    for level in ("0", "1", "X"):
        if clock is not None:
            clock.stop()
        dut.rst_n.value = 0
        for name in INPUTS:
            drive(dut, name, level)
        await Timer(10 * CYCLE_FS, unit="fs")

        # clocks start inside reset while the other inputs hold the level
        clock = Clock(dut.clk, CYCLE_FS, unit="fs")
        clock.start()
        await word_clocks(dut, 16)
        seen = unknown_bits(dut)

        # release with the register port idle; the slices' data keep the level
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 1
        for _ in range(SAMPLES // 8):
            await word_clocks(dut, 16)
            seen |= unknown_bits(dut)
        await ClockCycles(dut.clk, 2)
        seen |= unknown_bits(dut)
        found[level] = sorted(seen)
        dut._log.info(f"inputs at {level}: {len(seen)} unknown output bits {sorted(seen)[:8]}")

    every = sorted(set().union(*map(set, found.values())))
    report.write_text(json.dumps({"unknown_outputs": len(every), "bits": every, "by_level": found}, indent=1))
    assert not every, f"unknown outputs after reset: {every[:16]}"
