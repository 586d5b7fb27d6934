"""Encoder lines over every code, stepped up and down through the wrap."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from checks import decode_lines, one_step  # noqa: E402


@cocotb.test()
async def one_step_per_update(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.reset.value = 1
    dut.code.value = 0
    await FallingEdge(dut.clk)
    dut.reset.value = 0

    codes = list(range(64)) + [0] + list(range(63, -1, -1)) + [63, 0]
    updates = wrong = violations = 0
    previous = None
    for code in codes:
        dut.code.value = code
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        lines = (dut.units.value.to_unsigned(), int(dut.sign_i.value), int(dut.sign_q.value))
        if decode_lines(*lines) != code:
            wrong += 1
        if previous is not None:
            updates += 1
            if not one_step(previous, lines):
                violations += 1
        previous = lines

    result = {"updates": updates, "violations": violations, "wrong_codes": wrong}
    Path(os.environ["ODICIJ_LOGIC_RESULT"]).write_text(json.dumps(result))
