"""Transmit test: every lane's tx_data against its own PRBS7 on every clk250 edge from reset on,
with the clocks running through reset and with either clock started late."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from checks import transmit_errors  # noqa: E402

LANES = 8
# Two periods of the byte pattern (127 bytes each) after the start
SAMPLES = 300
# Both synchronisers release within two core clocks (four clk250 clocks) of the later of the
# reset and the clocks, ready follows a core clock later, the toggle another core clock later,
# and the low byte on the next edge in between: the ninth clk250 edge at the latest
START_CLOCKS = 9

# Reset released at release_ns after a core edge. A clock held off starts late_clocks core
# clocks after the release, at 7 ns (first edge on a core edge) or, for clk250, at 3 ns (first
# edge in between) after a core edge.
CASES = [
    {"name": "running_release_1ns", "release_ns": 1},
    {"name": "running_release_3ns", "release_ns": 3},
    {"name": "running_release_5ns", "release_ns": 5},
    {"name": "running_release_7ns", "release_ns": 7},
    {"name": "clk250_late_on_core_edge", "release_ns": 1, "late": "clk250", "late_clocks": 5,
     "start_ns": 7},
    {"name": "clk250_late_in_between", "release_ns": 5, "late": "clk250", "late_clocks": 6,
     "start_ns": 3},
    {"name": "clk_late_3_clocks", "release_ns": 3, "late": "clk", "late_clocks": 3, "start_ns": 7},
    {"name": "clk_late_6_clocks", "release_ns": 1, "late": "clk", "late_clocks": 6, "start_ns": 7},
    {"name": "both_late", "release_ns": 1, "late": "both", "late_clocks": 4, "start_ns": 7},
]


def now_ns():
    return get_sim_time(unit="ns")


def lane_byte(text, lane):
    """A lane's byte of tx_data as the simulator prints it (bit 63 first), None if unknown."""
    bits = text[len(text) - 8 * lane - 8:len(text) - 8 * lane]
    return int(bits, 2) if set(bits) <= {"0", "1"} else None


async def at_phase(dut, phase_ns):
    """Wait for the next core edge of the free-running base clock and phase_ns more."""
    await RisingEdge(dut.base_clk)
    await Timer(phase_ns, unit="ns")


async def collect(dut, samples):
    """Bytes of every lane after every clk250 edge, with the edge kind and time."""
    while len(samples) < SAMPLES + 64:
        await FallingEdge(dut.clk250)
        # Half a clk250 period after its edge, clk is still high only after a shared edge
        samples.append((now_ns() - 2, str(dut.tx_data.value), int(dut.clk.value) == 0))


async def run_case(dut, case, seeds):
    late = case.get("late", "")
    dut.reset.value = 1
    await at_phase(dut, 7)
    dut.run_clk.value = int(late not in ("clk", "both"))
    dut.run_clk250.value = int(late not in ("clk250", "both"))
    for _ in range(4):
        await RisingEdge(dut.base_clk)

    samples = []
    collector = cocotb.start_soon(collect(dut, samples))
    await at_phase(dut, case["release_ns"])
    dut.reset.value = 0
    ready = now_ns()
    if late:
        for _ in range(case["late_clocks"]):
            await RisingEdge(dut.base_clk)
        await Timer(case["start_ns"], unit="ns")
        dut.run_clk.value = 1
        dut.run_clk250.value = 1
        ready = now_ns()
    while len(samples) < SAMPLES:
        await RisingEdge(dut.base_clk)
    collector.cancel()

    samples = samples[:SAMPLES]
    due = sum(1 for time, _, _ in samples if time < ready) + START_CLOCKS - 1
    low_edges = [low for _, _, low in samples]
    lanes = []
    for lane in range(LANES):
        sent = [lane_byte(text, lane) for _, text, _ in samples]
        start, wrong = transmit_errors(sent, low_edges, seeds[lane], due)
        lanes.append({"start": start, "due": due, "wrong": wrong, "checked": len(sent) - due})
    return {"name": case["name"], "lanes": lanes}


@cocotb.test()
async def transmit_from_reset(dut):
    dut.reset.value = 1
    dut.run_clk.value = 1
    dut.run_clk250.value = 1
    await Timer(1, unit="ns")
    seeds = [int(dut.dut.lanes[lane].lane_unit.SEED.value) for lane in range(LANES)]

    results = [await run_case(dut, case, seeds) for case in CASES]
    lanes = [lane for case in results for lane in case["lanes"]]
    result = {"seeds": seeds, "cases": results,
              "wrong_words": sum(lane["wrong"] for lane in lanes),
              "checked_words": sum(lane["checked"] for lane in lanes),
              "not_started": sum(1 for lane in lanes if lane["start"] is None)}
    Path(os.environ["ODICIJ_LOGIC_RESULT"]).write_text(json.dumps(result))
