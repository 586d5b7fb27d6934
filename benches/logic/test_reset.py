"""Reset test: every output of the logic must be known while reset is applied and on every clock
after it, tx_data on every clk250 clock, and every register must read known bits."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from checks import unknown_bits  # noqa: E402

OUTPUTS = ("tx_data", "data_units", "data_sign_i", "data_sign_q", "edge_units", "edge_sign_i",
           "edge_sign_q", "vref_code", "dc_lines", "bus_read_data")
AFTER_CLOCKS = 256
IDENTITY = 0x0D1C

# Every register of every pair, then the identity word
ADDRESSES = [16 * pair + register for pair in range(4) for register in range(16)] + [0xFF]


def count_unknown(dut):
    return {name: unknown_bits(str(getattr(dut, name).value)) for name in OUTPUTS}


async def transmit_unknown(dut, clocks, counts):
    # tx_data after every clk250 edge, both the ones between core edges and the shared ones
    for _ in range(clocks):
        await FallingEdge(dut.clk250)
        counts.append(unknown_bits(str(dut.tx_data.value)))


async def receive_clocks(dut):
    # Every RXCLK250 at 250 MHz, odd lanes half a period after even ones
    while True:
        dut.rx_clk.value = 0x55
        await Timer(2, unit="ns")
        dut.rx_clk.value = 0xAA
        await Timer(2, unit="ns")


@cocotb.test()
async def outputs_known_after_reset(dut):
    # Inputs other than clocks and reset are left undriven until shortly before reset is released
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    dut.reset.value = 1
    await Timer(1, unit="ns")
    during = count_unknown(dut)
    cocotb.start_soon(receive_clocks(dut))
    await Timer(60, unit="ns")
    dut.rx_data.value = 0
    dut.rx_edge.value = 0
    dut.bus_address.value = 0
    dut.bus_write_data.value = 0
    dut.bus_write.value = 0
    dut.bus_read.value = 0
    await FallingEdge(dut.clk)
    dut.reset.value = 0
    transmit = []
    transmit_clocks = int(os.environ["ODICIJ_LOGIC_TRANSMIT_CLOCKS"])
    transmit_watch = cocotb.start_soon(transmit_unknown(dut, transmit_clocks, transmit))

    # One read a clock from the first clock on; each value shows on the clock after its strobe
    after = dict.fromkeys(OUTPUTS, 0)
    registers = {}
    pending = None
    for clock in range(AFTER_CLOCKS):
        await FallingEdge(dut.clk)
        for name, count in count_unknown(dut).items():
            after[name] += count
        if pending is not None:
            text = str(dut.bus_read_data.value)
            registers[f"{pending:#04x}"] = text if unknown_bits(text) else int(text, 2)
        pending = ADDRESSES[clock] if clock < len(ADDRESSES) else None
        dut.bus_read.value = int(pending is not None)
        if pending is not None:
            dut.bus_address.value = pending

    await transmit_watch
    after["tx_data_clk250"] = sum(transmit)

    result = {"during_reset": during, "after_reset": after, "registers": registers,
              "identity": registers.get(f"{0xFF:#04x}"), "transmit_clocks": len(transmit),
              "unknown_bits": sum(during.values()) + sum(after.values())}
    Path(os.environ["ODICIJ_LOGIC_RESULT"]).write_text(json.dumps(result))
