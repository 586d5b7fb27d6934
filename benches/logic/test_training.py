"""Training cases: the RTL's loops closed around the lane model, one case a pair."""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))

from checks import CheckError, decode_lines, one_step, thermometer_value  # noqa: E402

from model.lane_model import LaneModel  # noqa: E402

STATES = ("CLOCKS", "CDR_LOCK", "CODE_SEARCH", "VREF_CENTER", "VERIFY", "READY", "TIMED_OUT")
READY, TIMED_OUT = 5, 6
LANES = 8
WORD_SAMPLES = 16
CHUNK = 32
QUEUE_TARGET = 8
LEAD_BITS = 4
TRACE_EVERY = 8


def bits_of(value, width):
    raw = np.frombuffer(value.to_bytes(width // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")


def pack(bits):
    return int(np.dot(np.asarray(bits, dtype=np.int64), 1 << np.arange(len(bits), dtype=np.int64)))


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.rng = np.random.default_rng(case["seed"])
        blocks = json.loads(Path(case["blocks"]).read_text())
        self.max_cycles = case["max_cycles"]
        # Pairs without a case run the nominal channel and are not judged
        self.pairs = case["pairs"] + [{"name": "filler"}] * (4 - len(case["pairs"]))
        self.models = [LaneModel.from_blocks(blocks, mode_delay_s=pair.get("mode_delay_s"))
                       for pair in self.pairs]
        # Each block of decisions carries the model's own response window of older bits
        self.window = [CHUNK + model.window + 2 for model in self.models]
        self.sent = np.zeros((LANES, 16 * (self.max_cycles + 8)), dtype=np.int8)
        self.sent_count = 0
        self.next_instant = [0] * LANES
        for pair, spec in enumerate(self.pairs):
            self.next_instant[2 * pair] = self.window[pair] + spec.get("offset_a", 0)
            self.next_instant[2 * pair + 1] = self.window[pair] + spec.get("offset_b", 0)
        self.turns = [0] * LANES
        self.code = [0] * LANES
        self.lines = [None] * LANES
        self.step_violations = 0
        self.line_errors = 0
        self.trace = []

    def read(self, name):
        return getattr(self.dut, name).value.to_unsigned()

    def read_dut(self, name):
        return getattr(self.dut.dut, name).value.to_unsigned()

    def observe_lines(self):
        data_units = self.read_dut("data_units")
        data_i, data_q = self.read_dut("data_sign_i"), self.read_dut("data_sign_q")
        edge_units = self.read_dut("edge_units")
        edge_i, edge_q = self.read_dut("edge_sign_i"), self.read_dut("edge_sign_q")
        for lane in range(LANES):
            lines = ((data_units >> 16 * lane) & 0xFFFF, (data_i >> lane) & 1, (data_q >> lane) & 1)
            edge = ((edge_units >> 16 * lane) & 0xFFFF, (edge_i >> lane) & 1, (edge_q >> lane) & 1)
            try:
                code = decode_lines(*lines)
                if decode_lines(*edge) != (code + 16) % 64:
                    self.line_errors += 1
            except CheckError:
                self.line_errors += 1
                continue
            previous = self.lines[lane]
            if previous is not None and not one_step(previous, lines):
                self.step_violations += 1
            self.lines[lane] = lines
            # RXCLK250 keeps turning through a code wrap, one clock period a turn
            if self.code[lane] == 63 and code == 0:
                self.turns[lane] += 1
            elif self.code[lane] == 0 and code == 63:
                self.turns[lane] -= 1
            self.code[lane] = code

    def push_samples(self, dc_codes, vref_codes):
        levels = self.read("queue_level")
        words = 0
        counts = 0
        for lane in range(LANES):
            level = (levels >> 6 * lane) & 0x3F
            pushed = []
            pair = lane // 2
            partner = lane ^ 1
            # Four words a model call, so the model runs every other clock. A turn of the
            # interpolator moves the instants by two bits, as RXCLK250 moves by one clock.
            window = self.window[pair]
            first = self.next_instant[lane] + CHUNK + 2 * self.turns[lane] - window
            last = first + window + LEAD_BITS
            if self.pairs[pair].get("idle"):
                first = -1
            if level < QUEUE_TARGET and first >= 0 and last <= self.sent_count:
                data, edge = self.models[pair].sample(
                    self.sent[lane, first:last], self.sent[partner, first:last],
                    dc_codes[pair], self.code[lane], vref_codes[lane], self.rng)
                data = pack(data[window - CHUNK:window])
                edge = pack(edge[window - CHUNK:window])
                for index in range(CHUNK // 8):
                    pushed.append((data >> 8 * index) & 0xFF | ((edge >> 8 * index) & 0xFF) << 8)
                self.next_instant[lane] += CHUNK
            for index, word in enumerate(pushed):
                words |= word << (64 * lane + 16 * index)
            counts |= len(pushed) << (3 * lane)
        self.dut.push_words.value = words
        self.dut.push_count.value = counts

    def pair_status(self, pair):
        unit = self.dut.dut.pairs[pair].pair_unit
        return {
            "state": unit.state.value.to_unsigned(),
            "dc": unit.dc.value.to_unsigned(),
            "vref": unit.vref.value.to_unsigned(),
        }

    async def bus_read(self, address):
        self.dut.dut.bus_address.value = address
        self.dut.dut.bus_read.value = 1
        await self.tick()
        self.dut.dut.bus_read.value = 0
        await self.tick()
        return self.dut.dut.bus_read_data.value.to_unsigned()

    async def tick(self):
        """One core clock: take the bits sent, follow the codes, feed the sample queues."""
        await FallingEdge(self.dut.clk)
        tx = bits_of(self.read("tx_words"), 128)
        self.sent[:, self.sent_count:self.sent_count + 16] = tx.reshape(LANES, 16)
        self.sent_count += 16

        self.observe_lines()
        dc_lines = self.read_dut("dc_lines")
        dc_codes = [thermometer_value((dc_lines >> 9 * pair) & 0x1FF) for pair in range(4)]
        vref_word = self.read_dut("vref_code")
        vref_codes = [(vref_word >> 6 * lane) & 0x3F for lane in range(LANES)]
        shift = 0
        for lane in range(LANES):
            shift |= ((self.code[lane] + 64 * self.turns[lane]) & 0xFFFF) << (16 * lane)
        self.dut.rx_shift.value = shift
        self.push_samples(dc_codes, vref_codes)

    async def run(self):
        dut = self.dut
        dut.reset.value = 1
        dut.rx_shift.value = 0
        dut.push_words.value = 0
        dut.push_count.value = 0
        await Timer(40, unit="ns")
        await FallingEdge(dut.clk)
        dut.reset.value = 0

        finished_at = None
        for cycle in range(self.max_cycles):
            await self.tick()
            if cycle % TRACE_EVERY == 0:
                states = [self.pair_status(pair) for pair in range(len(self.pairs))]
                for pair, status in enumerate(states):
                    self.trace.append([cycle, pair, status["state"], status["dc"], self.code[2 * pair],
                                       self.code[2 * pair + 1], status["vref"]])
                if finished_at is None and all(s["state"] in (READY, TIMED_OUT) for s in states):
                    finished_at = cycle
                if finished_at is not None and cycle >= finished_at + 256:
                    break
        self.cycles = cycle + 1

        results = []
        self.sent = np.concatenate([self.sent, np.zeros((LANES, 16 * 256), dtype=np.int8)], axis=1)
        for pair, spec in enumerate(self.pairs):
            base = pair << 4
            status = await self.bus_read(base + 0)
            vref_word = await self.bus_read(base + 1)
            codes = await self.bus_read(base + 2)
            errors_a = await self.bus_read(base + 3)
            errors_b = await self.bus_read(base + 4)
            delays = await self.bus_read(base + 5)
            rounds = await self.bus_read(base + 6)
            verify = await self.bus_read(base + 7)
            eye = await self.bus_read(base + 8)
            state = status & 0x7
            results.append({
                "name": spec["name"],
                "mode_delay_s": spec.get("mode_delay_s"),
                "offset_a": spec.get("offset_a", 0),
                "offset_b": spec.get("offset_b", 0),
                "state": STATES[state] if state < len(STATES) else str(state),
                "timed_out": (status >> 4) & 1,
                "align_failed": (status >> 5) & 1,
                "timed_out_state": STATES[(status >> 6) & 0x7],
                "dc": (status >> 10) & 0xF,
                "vote_dc": (vref_word >> 12) & 0xF,
                "vc": vref_word & 0x3F,
                "pc": codes & 0x3F,
                "pc_b": (codes >> 6) & 0x3F,
                "unwrapped_a": self.code[2 * pair] + 64 * self.turns[2 * pair],
                "unwrapped_b": self.code[2 * pair + 1] + 64 * self.turns[2 * pair + 1],
                "errors_a": errors_a,
                "errors_b": errors_b,
                "delay_a": delays & 0x1F,
                "delay_b": (delays >> 5) & 0x1F,
                "search_rounds": rounds,
                "verify_errors": verify,
                "eye_width": eye & 0x7F,
                "eye_height": (eye >> 8) & 0x7F,
            })
        return {
            "pairs": results,
            "cycles": self.cycles,
            "step_violations": self.step_violations,
            "line_errors": self.line_errors,
            "underflow": self.read("underflow"),
            "trace": self.trace,
        }


@cocotb.test()
async def training(dut):
    case = json.loads(Path(os.environ["ODICIJ_LOGIC_CASE"]).read_text())
    bench = Bench(dut, case)
    result = await bench.run()
    Path(case["result"]).write_text(json.dumps(result))
