"""Training cases: the RTL's loops closed around the lane model, one case a pair, with a host
on the register bus that restarts pairs and runs margin scans."""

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

from checks import (CheckError, decode_lines, one_step, prbs_phase, thermometer_value,  # noqa: E402
                    vref_step, vref_too_soon)

from model.lane_model import LaneModel  # noqa: E402

STATES = ("CLOCKS", "CDR_LOCK", "CODE_SEARCH", "VREF_CENTER", "VERIFY", "READY", "TIMED_OUT",
          "MARGIN_SCAN")
READY, TIMED_OUT, MARGIN_SCAN = 5, 6, 7
LANES = 8
WORD_SAMPLES = 16
CHUNK = 32
QUEUE_TARGET = 8
LEAD_BITS = 4
TRACE_EVERY = 8

# Clocks in READY before the result is read, so that the error counts cover a stretch of it
SETTLED_CLOCKS = 256
# Clocks of sent bits searched for a lane's aligned word
ALIGN_SEARCH_CLOCKS = 64
# Polls of the state before a host gives up on a scan that made no new point
SCAN_STALL_POLLS = 2000

REGISTERS = {"status": 0x0, "codes": 0x1, "interpolators": 0x2, "errors_a": 0x3, "errors_b": 0x4,
             "alignment": 0x5, "rounds": 0x6, "verify": 0x7, "eye": 0x8, "point": 0x9,
             "point_errors": 0xA, "point_count": 0xB, "scan_rows": 0xD, "scan_span": 0xE,
             "control": 0xF}
RESTART, CLEAR_ERRORS, START_SCAN = 1, 2, 4


def bits_of(value, width):
    raw = np.frombuffer(value.to_bytes(width // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")


def pack(bits):
    return int(np.dot(np.asarray(bits, dtype=np.int64), 1 << np.arange(len(bits), dtype=np.int64)))


def signed7(value):
    return value - 128 if value & 0x40 else value


# Host requests, yielded by a host program to the bus
def read(register):
    return ("read", register)


def write(register, data):
    return ("write", register, data)


def wait(clocks):
    return ("wait", clocks)


class Host:
    """One pair's host program and its place on the bus."""

    def __init__(self, pair, program):
        self.pair = pair
        self.program = program
        self.request = None
        self.waiting = 0
        self.done = False

    def resume(self, value=None):
        try:
            self.request = self.program.send(value)
        except StopIteration:
            self.request = None
            self.done = True
            return
        if self.request[0] == "wait":
            self.waiting = self.request[1]
            self.request = None


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.rng = np.random.default_rng(case["seed"])
        blocks = json.loads(Path(case["blocks"]).read_text())
        self.max_cycles = case["max_cycles"]
        self.dwell = case.get("scan_dwell", 8)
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
        self.vref = [None] * LANES
        self.vref_changed = [None] * LANES
        self.dc = [None] * 4
        self.step_violations = [{"lines": 0, "vref": 0, "dc": 0} for _ in range(4)]
        self.line_errors = 0
        self.trace = []
        self.cycle = 0
        self.watch = [None] * 4
        self.bus_owner = None
        self.hosts = []
        self.results = [None] * 4

    def read(self, name):
        return getattr(self.dut, name).value.to_unsigned()

    def read_dut(self, name):
        return getattr(self.dut.dut, name).value.to_unsigned()

    def unit(self, pair):
        return self.dut.dut.pairs[pair].pair_unit

    # Lines, codes and the one-step checks

    def observe_lines(self, dc_codes, vref_codes):
        data_units = self.read_dut("data_units")
        data_i, data_q = self.read_dut("data_sign_i"), self.read_dut("data_sign_q")
        edge_units = self.read_dut("edge_units")
        edge_i, edge_q = self.read_dut("edge_sign_i"), self.read_dut("edge_sign_q")
        for lane in range(LANES):
            pair = lane // 2
            if self.vref[lane] is not None and vref_codes[lane] != self.vref[lane]:
                if vref_step(self.vref[lane], vref_codes[lane]) > 1:
                    self.step_violations[pair]["vref"] += 1
                if vref_too_soon(self.vref_changed[lane], self.cycle):
                    self.step_violations[pair]["vref"] += 1
                self.vref_changed[lane] = self.cycle
            self.vref[lane] = vref_codes[lane]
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
                self.step_violations[pair]["lines"] += 1
            self.lines[lane] = lines
            # RXCLK250 keeps turning through a code wrap, one clock period a turn
            if self.code[lane] == 63 and code == 0:
                self.turns[lane] += 1
            elif self.code[lane] == 0 and code == 63:
                self.turns[lane] -= 1
            self.code[lane] = code
        for pair in range(4):
            if self.dc[pair] is not None and abs(dc_codes[pair] - self.dc[pair]) > 1:
                self.step_violations[pair]["dc"] += 1
            self.dc[pair] = dc_codes[pair]

    # Scan points as the lines show them, and the corrupted point

    def watch_scan(self, pair):
        """Record what the lines show while the pair's host scan counts a point."""
        watch = self.watch[pair]
        if watch is None:
            return
        unit = self.unit(pair)
        watch["scanning"] = unit.state.value.to_unsigned() == MARGIN_SCAN
        counting = int(unit.scan_counting.value) == 1
        lane_a, lane_b = 2 * pair, 2 * pair + 1
        if counting:
            offset = signed7(unit.offset.value.to_unsigned())
            if watch["frozen"] is None:
                watch["frozen"] = [(self.code[lane_a] - offset) % 64, (self.code[lane_b] - offset) % 64]
            watch["current"].add((self.code[lane_a], self.code[lane_b], self.vref[lane_a], self.vref[lane_b]))
        elif watch["counting"]:
            watch["points"].append(sorted(watch["current"]))
            watch["current"] = set()
        watch["counting"] = counting

    def corrupted(self, pair):
        """True while both lanes' codes and Vref sit at the point chosen for corruption."""
        watch = self.watch[pair]
        if (watch is None or watch["corrupt"] is None or watch["frozen"] is None
                or not watch["scanning"] or len(watch["points"]) >= watch["expected"]):
            return False
        offset, vref = watch["corrupt"]
        lane_a, lane_b = 2 * pair, 2 * pair + 1
        return (self.code[lane_a] == (watch["frozen"][0] + offset) % 64
                and self.code[lane_b] == (watch["frozen"][1] + offset) % 64
                and self.vref[lane_a] == vref and self.vref[lane_b] == vref)

    def push_samples(self, dc_codes, vref_codes):
        levels = self.read("queue_level")
        flip = [self.corrupted(pair) for pair in range(4)]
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
                if flip[pair]:
                    data ^= (1 << CHUNK) - 1
                for index in range(CHUNK // 8):
                    pushed.append((data >> 8 * index) & 0xFF | ((edge >> 8 * index) & 0xFF) << 8)
                self.next_instant[lane] += CHUNK
            for index, word in enumerate(pushed):
                words |= word << (64 * lane + 16 * index)
            counts |= len(pushed) << (3 * lane)
        self.dut.push_words.value = words
        self.dut.push_count.value = counts

    def pair_status(self, pair):
        unit = self.unit(pair)
        return {
            "state": unit.state.value.to_unsigned(),
            "dc": unit.dc.value.to_unsigned(),
            "vref": unit.vref.value.to_unsigned(),
        }

    # Register bus: one transfer a clock, read data one clock after the strobe

    def drive_bus(self):
        bus = self.dut.dut
        owner, self.bus_owner = self.bus_owner, None
        if owner is not None:
            value = bus.bus_read_data.value.to_unsigned() if owner.request[0] == "read" else None
            owner.resume(value)
        for host in self.hosts:
            if host.waiting:
                host.waiting -= 1
                if not host.waiting:
                    host.resume()
        ready = [host for host in self.hosts if host.request is not None]
        bus.bus_read.value = 0
        bus.bus_write.value = 0
        if ready:
            # Round robin, so that no pair's host starves another's
            host = min(ready, key=lambda item: (item.pair - self.cycle) % 4)
            request = host.request
            bus.bus_address.value = (host.pair << 4) | request[1]
            if request[0] == "read":
                bus.bus_read.value = 1
            else:
                bus.bus_write_data.value = request[2]
                bus.bus_write.value = 1
            self.bus_owner = host

    async def tick(self):
        """One core clock: take the bits sent, follow the codes, feed the sample queues."""
        await FallingEdge(self.dut.clk)
        tx = bits_of(self.read("tx_words"), 128)
        self.sent[:, self.sent_count:self.sent_count + 16] = tx.reshape(LANES, 16)
        self.sent_count += 16

        dc_lines = self.read_dut("dc_lines")
        dc_codes = [thermometer_value((dc_lines >> 9 * pair) & 0x1FF) for pair in range(4)]
        vref_word = self.read_dut("vref_code")
        vref_codes = [(vref_word >> 6 * lane) & 0x3F for lane in range(LANES)]
        self.observe_lines(dc_codes, vref_codes)
        for pair in range(4):
            self.watch_scan(pair)
        shift = 0
        for lane in range(LANES):
            shift |= ((self.code[lane] + 64 * self.turns[lane]) & 0xFFFF) << (16 * lane)
        self.dut.rx_shift.value = shift
        self.push_samples(dc_codes, vref_codes)
        self.drive_bus()
        self.cycle += 1

    # Host programs

    def aligned_starts(self, pair):
        """Phase in the PRBS7 period of the first bit of each lane's aligned word."""
        unit = self.unit(pair)
        if not (int(unit.valid_a.value) and int(unit.valid_b.value)):
            return None
        first = max(0, self.sent_count - 16 * ALIGN_SEARCH_CLOCKS)
        starts = []
        for lane, word in ((2 * pair, unit.data_a), (2 * pair + 1, unit.data_b)):
            try:
                starts.append(prbs_phase(word.value.to_unsigned(), self.sent[lane, first:self.sent_count]))
            except CheckError:
                return None
        return starts

    def wait_for_end(self):
        """Poll the status until the pair is in READY or TIMED_OUT, and return it."""
        while True:
            status = yield read(REGISTERS["status"])
            if status & 0x7 in (READY, TIMED_OUT):
                return status
            yield wait(8)

    def read_result(self, pair):
        values = {}
        for name in ("status", "codes", "interpolators", "errors_a", "errors_b", "alignment",
                     "rounds", "verify", "eye"):
            values[name] = yield read(REGISTERS[name])
        spec = self.pairs[pair]
        status, codes, delays, eye = values["status"], values["codes"], values["alignment"], values["eye"]
        state = status & 0x7
        return {
            "name": spec["name"],
            "mode_delay_s": spec.get("mode_delay_s"),
            "offset_a": spec.get("offset_a", 0),
            "offset_b": spec.get("offset_b", 0),
            "state": STATES[state],
            "timed_out": (status >> 4) & 1,
            "align_failed": (status >> 5) & 1,
            "timed_out_state": STATES[(status >> 6) & 0x7],
            "dc": (status >> 10) & 0xF,
            "vote_dc": (codes >> 12) & 0xF,
            "vc": codes & 0x3F,
            "pc": values["interpolators"] & 0x3F,
            "pc_b": (values["interpolators"] >> 6) & 0x3F,
            "unwrapped_a": self.code[2 * pair] + 64 * self.turns[2 * pair],
            "unwrapped_b": self.code[2 * pair + 1] + 64 * self.turns[2 * pair + 1],
            "aligned_starts": self.aligned_starts(pair),
            "errors_a": values["errors_a"],
            "errors_b": values["errors_b"],
            "delay_a": delays & 0x1F,
            "delay_b": (delays >> 5) & 0x1F,
            "search_rounds": values["rounds"],
            "verify_errors": values["verify"],
            "eye_width": eye & 0x7F,
            "eye_height": (eye >> 8) & 0x7F,
        }

    def scan(self, pair, index, spec, trained_vref):
        """Start one host scan and read every point over the bus as it ends. A row given as
        "trained" is the pair's trained Vref code, as the host reads it after training."""
        problems = []
        half_span, low, high = (spec["half_span"], *(trained_vref if spec[key] == "trained" else spec[key]
                                                     for key in ("vref_low", "vref_high")))
        expected = (2 * half_span + 1) * (high - low + 1)
        yield write(REGISTERS["scan_rows"], high << 8 | low)
        yield write(REGISTERS["scan_span"], half_span)
        rows = yield read(REGISTERS["scan_rows"])
        span = yield read(REGISTERS["scan_span"])
        if rows != (high << 8 | low) or span != half_span:
            problems.append(f"registers read back {rows:#06x} {span:#06x}")
        last = yield read(REGISTERS["point_count"])
        corrupt = self.pairs[pair].get("corrupt")
        self.watch[pair] = {"frozen": None, "current": set(), "points": [], "counting": False,
                            "scanning": False, "expected": expected,
                            "corrupt": (corrupt["offset"], corrupt["vref"])
                            if corrupt and corrupt["scan"] == index else None}
        yield write(REGISTERS["control"], START_SCAN)
        started = self.cycle

        points = []
        idle_polls = 0
        while len(points) < expected:
            count = yield read(REGISTERS["point_count"])
            if count == last:
                idle_polls += 1
                if idle_polls > SCAN_STALL_POLLS:
                    problems.append(f"no point after {len(points)} of {expected}")
                    break
                continue
            idle_polls = 0
            if (count - last) & 0xFFFF != 1:
                problems.append(f"points {last + 1} to {count - 1} were missed")
                break
            point = yield read(REGISTERS["point"])
            point_errors = yield read(REGISTERS["point_errors"])
            if point >> 13 != count & 0x7 or point_errors >> 8 != count & 0xFF:
                problems.append(f"point {count} torn ({point:#06x}, {point_errors:#06x})")
                break
            points.append([signed7((point >> 6) & 0x7F), point & 0x3F, point_errors & 0xFF])
            last = count

        for _ in range(SCAN_STALL_POLLS):
            status = yield read(REGISTERS["status"])
            if status & 0x7 != MARGIN_SCAN:
                break
        else:
            problems.append("still in MARGIN_SCAN after its points")
        watch = self.watch[pair]
        self.watch[pair] = None
        scan_cycles = self.cycle - started
        eye = yield read(REGISTERS["eye"])
        codes = yield read(REGISTERS["codes"])

        # Back at the trained point, the pair must check clean again
        yield write(REGISTERS["control"], CLEAR_ERRORS)
        yield wait(SETTLED_CLOCKS)
        errors_a = yield read(REGISTERS["errors_a"])
        errors_b = yield read(REGISTERS["errors_b"])
        status = yield read(REGISTERS["status"])
        lines = [list(seen[0]) if len(seen) == 1 else None for seen in watch["points"]]
        return {
            "points": points,
            "width": eye & 0x7F,
            "height": (eye >> 8) & 0x7F,
            "codes": watch["frozen"],
            "lines": lines,
            "state_after": STATES[status & 0x7],
            "vref_after": codes & 0x3F,
            "errors_after": errors_a + errors_b,
            "problems": problems,
            "cycles": scan_cycles,
        }

    def host(self, pair):
        spec = self.pairs[pair]
        status = yield from self.wait_for_end()
        restarted = False
        if spec.get("restart") and status & 0x7 == READY:
            yield write(REGISTERS["control"], RESTART)
            restarted = True
            yield wait(16)
            yield from self.wait_for_end()
        yield wait(SETTLED_CLOCKS)
        result = yield from self.read_result(pair)
        result["restarted"] = restarted
        scans = []
        if result["state"] == "READY":
            for index, scan in enumerate(spec.get("scans", [])):
                scan_result = yield from self.scan(pair, index, scan, result["vc"])
                scan_result["vref_centre"] = result["vc"]
                scans.append(scan_result)
        result["scans"] = scans
        result["host_problems"] = []
        self.results[pair] = result

    async def run(self):
        dut = self.dut
        dut.reset.value = 1
        dut.rx_shift.value = 0
        dut.push_words.value = 0
        dut.push_count.value = 0
        await Timer(40, unit="ns")
        await FallingEdge(dut.clk)
        dut.reset.value = 0

        self.hosts = [Host(pair, self.host(pair)) for pair in range(len(self.pairs))]
        for host in self.hosts:
            host.resume()
        for cycle in range(self.max_cycles):
            await self.tick()
            if cycle % TRACE_EVERY == 0:
                for pair in range(len(self.pairs)):
                    status = self.pair_status(pair)
                    self.trace.append([cycle, pair, status["state"], status["dc"], self.code[2 * pair],
                                       self.code[2 * pair + 1], status["vref"]])
            if all(host.done for host in self.hosts):
                break
        self.cycles = self.cycle

        results = []
        for pair, result in enumerate(self.results):
            if result is None:
                result = {"name": self.pairs[pair]["name"], "state": "UNFINISHED",
                          "host_problems": [f"the host did not finish in {self.max_cycles} clocks"]}
            result["step_violations"] = self.step_violations[pair]
            results.append(result)
        return {
            "pairs": results,
            "cycles": self.cycles,
            "step_violations": sum(item["lines"] for item in self.step_violations),
            "vref_step_violations": sum(item["vref"] for item in self.step_violations),
            "dc_step_violations": sum(item["dc"] for item in self.step_violations),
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
