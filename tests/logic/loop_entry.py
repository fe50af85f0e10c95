# ==============================================================================
# loop_entry.py -- cocotb entry of the blocks bench's closed loop
# ==============================================================================

import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.closed_loop import serve_request  # noqa: E402


@cocotb.test()
async def train(dut):
    await serve_request(dut)
