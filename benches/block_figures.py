"""Block figures at one corner: the model's parameters and the lane's bench timing (blocks.json)."""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.runner import (MAX_STEP, UIC_OPTIONS, BenchError, deck_text, parallel_runs,
                            read_vectors, run_deck)
from benches.stimulus import (CLOCK_PERIOD, CLOCK_RAMP, DATA_RAMP, I_START, LAUNCH, MODES, POWER_UP, TX_RESET, UI,
                              WORD_LOAD, driven, held, held_dc, level_points, line_b_pad_source, pwl, smooth,
                              supply, tx_clock_sources, word_sources)
from measure import MeasureError, crossings, prbs
from model import codes

CODES = range(codes.COMP_BITS + 1)
INTERP_CODES = codes.INTERP_CODES
VREF_CODES = 64
SEED_A = 0x7F


# Channel deck: 50 ohm sources with 50 ps (0-100 %) ramps and the pad shunts alone, as the
# model's frequency responses assume. The edges must be resolved to well under a picosecond, so
# the first 2 ns after the source edge run at a fine step ceiling (at 20 ps the arrivals came 6 to
# 19 ps late). The mid-level lies halfway to where the far pad stands 12 ns after the edge, as in
# the model's step tables, and a second, coarse run of the same deck gives that end level.
CHANNEL_SOURCE = 50.0
CHANNEL_RAMP = 50e-12
CHANNEL_SWING = 0.9
CHANNEL_EDGE = 1e-9
CHANNEL_FINE_SPAN = 2e-9
CHANNEL_FINE_STEP = 1e-12
CHANNEL_SPAN = 12e-9
CHANNEL_NODES = ("v(rae)", "v(ras)", "v(rao)")


def measure_channel(ctx):
    """Even, static and odd arrival at the far pad of line A, from the ladder alone."""
    vdd = ctx.vdd
    low = vdd - CHANNEL_SWING
    body = [f"vtop top 0 {vdd}"]
    for name, b_start, b_stop in (("e", vdd, low), ("s", vdd, vdd), ("o", low, vdd)):
        body += [
            f"va{name} sa{name} 0 {pwl(level_points(vdd, [(CHANNEL_EDGE, low)], CHANNEL_RAMP))}",
            f"vb{name} sb{name} 0 {pwl(level_points(b_start, [(CHANNEL_EDGE, b_stop)], CHANNEL_RAMP))}",
            f"ra{name} sa{name} ta{name} {CHANNEL_SOURCE:g}", f"rb{name} sb{name} tb{name} {CHANNEL_SOURCE:g}",
            f"xpa{name} ta{name} 0 pad_shunt", f"xpb{name} tb{name} 0 pad_shunt",
            f"xch{name} ta{name} tb{name} ra{name} rb{name} 0 dq_channel",
            f"xqa{name} ra{name} 0 pad_shunt", f"xqb{name} rb{name} 0 pad_shunt",
            f"xta{name} ra{name} top 0 rx_termination", f"xtb{name} rb{name} top 0 rx_termination",
        ]
    nodes = " ".join(CHANNEL_NODES)
    control = [f"tran 0.1p {CHANNEL_EDGE + CHANNEL_FINE_SPAN:.4e} 0 {CHANNEL_FINE_STEP:.1e}",
               f"wrdata channel.txt {nodes}",
               f"tran 1p {CHANNEL_EDGE + CHANNEL_SPAN:.4e} 0 {MAX_STEP:.1e}",
               f"wrdata channel_end.txt {nodes}"]
    run_deck(ctx, "channel", deck_text(ctx, "* lane: channel mode delays", body, control,
                                       [ctx.root / "channel/dq_pair.spice"]), ["channel.txt", "channel_end.txt"])
    edges = read_vectors(ctx, "channel.txt", CHANNEL_NODES)
    ends = read_vectors(ctx, "channel_end.txt", CHANNEL_NODES)
    if not ends["time"][-1] >= CHANNEL_EDGE + CHANNEL_SPAN * 0.999:
        raise BenchError("channel: the end-level run stopped short")
    arrival = channel_arrivals(edges["time"], [edges[name] for name in CHANNEL_NODES],
                               [ends[name][-1] for name in CHANNEL_NODES], CHANNEL_EDGE)
    return {"arrival": arrival, "mode_delay": arrival["even"] - arrival["odd"]}


def channel_arrivals(t, waves, ends, edge):
    """Even, static and odd arrival from the source edge: the first falling crossing of the level
    halfway between each far pad's first sample and its end level."""
    arrival = {}
    for mode, v, end in zip(MODES, waves, ends):
        v = np.asarray(v, dtype=float)
        if not v[0] - end > 0.1 * CHANNEL_SWING:
            raise BenchError(f"channel: the {mode} far pad does not fall")
        times, directions = crossings.threshold_crossings(t, v, (v[0] + end) / 2, edge, t[-1])
        falling = times[directions < 0]
        if falling.size == 0:
            raise BenchError(f"channel: no {mode} edge at the far pad")
        arrival[mode] = float(falling[0] - edge)
    return arrival


# Compensation clock

# Delay deck. Each code is held for eight clocks, whose sixteen slots carry a fixed pattern of
# bits and slot modes, so that every mode meets a rising and a falling pad edge in an even and in
# an odd slot once. A run of transitions gives rising edges to one parity and falling edges to
# the other, so slot 7 holds its bit to swap them. Each slot read follows two slots of
# alternating bits, so the 2:1 stage's latches hold their bits and CLKT alone times the edge,
# even where a latch passes a new bit close to CLKT. The first transition of each run is
# therefore not read, and neither is slot 15, whose CLKT edge is still on its way when the code
# changes. Slot 14, the last one read, takes the even path, the earliest one.
DELAY_PATTERN = (  # (bit, slot mode)
    (1, "even"), (0, "even"), (1, "even"), (0, "static"), (1, "static"), (0, "odd"), (1, "odd"), (1, "static"),
    (0, "odd"), (1, "odd"), (0, "odd"), (1, "static"), (0, "static"), (1, "even"), (0, "even"), (0, "static"),
)
DELAY_READ = (1, 2, 3, 4, 5, 6, 9, 10, 11, 12, 13, 14)
DELAY_SWAP = 7
DELAY_LEAD_SLOTS = 6
# The codes run in two decks side by side. The leading slots of each repeat the end of the pattern
# at the code before its first window (code 4 for the high codes), so every window follows the
# same two slot modes and the same code step as in one run through all codes. The high deck's
# time steps are not those of one run, which moves its pad edges by up to 1.3 ps at typical.
DELAY_PARTS = {"delay_low": tuple(range(0, 5)), "delay_high": tuple(range(5, 10))}
# Bench line timing against the I_IN edge that launches a slot. DE and DO change together, for
# an even slot and the odd one after it, midway between the QB edges that retime them. The slot
# modes change when the mode detector's would: the even-slot mode some 100 ps after the QB edge
# that retimes the slot's bit, the odd-slot mode half a clock later. The code changes 100 ps
# after the I_IN edge of a window's first slot, ahead of the buffered I edge.
DELAY_DATA_LEAD = 1.45e-9
DELAY_MODE_LEAD = 0.85e-9
DELAY_CODE_LAG = 0.1e-9


def delay_slots(part_codes):
    """(slot, code, pattern index) of every slot of one delay deck; slot k is launched at I_START + k UI.

    The slots before the first window repeat the pattern's end at the code before the deck's
    first code (code 0 for the deck that starts at 0).
    """
    part_codes = tuple(part_codes)
    lead_code = max(part_codes[0] - 1, 0)
    slots = []
    for k in range(DELAY_LEAD_SLOTS + len(part_codes) * len(DELAY_PATTERN)):
        window, j = divmod(k - DELAY_LEAD_SLOTS, len(DELAY_PATTERN))
        slots.append((k, part_codes[window] if window >= 0 else lead_code, j))
    return slots


def slot_launch(k):
    return I_START + k * UI


def changing_line(name, node, changes, vdd):
    """A bench line from (time, level) changes; those before power-up set its starting level."""
    early = [level for t, level in changes if t < POWER_UP + DATA_RAMP]
    initial = early[-1] if early else changes[0][1]
    later = [(t, level * vdd) for t, level in changes if t >= POWER_UP + DATA_RAMP]
    return driven(name, node, level_points(initial * vdd, later, DATA_RAMP))


def delay_sources(part_codes, vdd):
    """DE, DO, the slot mode lines and the code lines of one delay deck."""
    slots = delay_slots(part_codes)
    body = []
    for parity, node in ((0, "DE"), (1, "DO")):
        # an odd slot's bit is retimed with the even slot before it
        changes = [(slot_launch(k - parity) - DELAY_DATA_LEAD, DELAY_PATTERN[j][0])
                   for k, _, j in slots if k % 2 == parity]
        body += changing_line(node.lower(), node, changes, vdd)
    for parity, prefix in ((0, "ME"), (1, "MO")):
        for m, mode in enumerate(MODES):
            changes = [(slot_launch(k) - DELAY_MODE_LEAD, float(DELAY_PATTERN[j][1] == mode))
                       for k, _, j in slots if k % 2 == parity]
            body += changing_line(f"{prefix.lower()}{m}", f"{prefix}{m}", changes, vdd)
    for bit in range(codes.COMP_BITS):
        # the leading code is set from the start
        changes = [(0.0, codes.thermometer(slots[0][1])[bit])]
        changes += [(slot_launch(k) + DELAY_CODE_LAG, codes.thermometer(code)[bit])
                    for k, code, j in slots if j == 0 and k >= DELAY_LEAD_SLOTS]
        body += changing_line(f"dc{bit}", f"DC{bit}", changes, vdd)
    return body


@dataclass
class DelayRun:
    codes: tuple
    time: np.ndarray
    i_wave: np.ndarray
    clkt: np.ndarray
    pad: np.ndarray


def run_delay(ctx, name):
    """One delay deck over the codes of its part: buffered I, CLKT and the TX pad."""
    vdd = ctx.vdd
    part_codes = DELAY_PARTS[name]
    # The last slot read is the one before the last slot; its pad edge lands some 1.3 ns after
    # its I_IN edge at slow
    stop = slot_launch(delay_slots(part_codes)[-1][0] - 1) + 1.6e-9

    body = [supply("tx", "vdd", vdd)] + tx_clock_sources(vdd)
    body += ["xbuf I_IN Q_IN I IB Q QB vdd 0 tx_clock_buffer",
             "xcij I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB vdd 0 tx_cij_clock",
             # wire to the 2:1 stage, outside the drawn block
             "cwt CLKT 0 5f", "cwtb CLKTB 0 5f",
             "x21 DE DO Q QB CLKT CLKTB DOUT vdd 0 tx_serializer_2to1",
             "xpod DOUT PAD vdd 0 tx_pod_driver", "xesd PAD vdd 0 pad_esd", "xsh PAD 0 pad_shunt",
             "rline PAD vdd 50", "cwi I 0 10f", "cwib IB 0 10f"]
    body += delay_sources(part_codes, vdd)
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e} uic", f"wrdata {name}.txt v(I) v(CLKT) v(PAD)"]
    title = f"* lane: compensation clock delays, codes {part_codes[0]} to {part_codes[-1]}"
    run_deck(ctx, name, deck_text(ctx, title, body, control, [ctx.root / "channel/dq_pair.spice"], UIC_OPTIONS),
             [f"{name}.txt"])

    data = read_vectors(ctx, f"{name}.txt", ["v(I)", "v(CLKT)", "v(PAD)"])
    return DelayRun(part_codes, data["time"], data["v(I)"], data["v(CLKT)"], data["v(PAD)"])


def delay_tables(runs, vdd):
    """clkt[mode][code, edge] from I's edge (edge 0 the rising CLKT edge, of an even slot), and
    pad[mode][code, parity, direction] from the I_IN edge that launched the slot (direction 0 a
    rising pad edge), from delay decks that together read every code once.

    Each read slot's CLKT edge is the first of its direction after its own buffered I edge, and
    exactly one pad crossing, the right way, must follow that CLKT edge within half a UI; the
    slot without a transition must have none.
    """
    read = sorted(code for run in runs for code in run.codes)
    if read != list(CODES):
        raise BenchError(f"delay deck: the runs read the codes {read}, not each of {CODES[0]} to {CODES[-1]} once")
    clkt = {mode: np.zeros((len(CODES), 2)) for mode in MODES}
    reads = {mode: np.zeros((len(CODES), 2), dtype=int) for mode in MODES}
    pad = {mode: np.full((len(CODES), 2, 2), np.nan) for mode in MODES}
    for run in runs:
        read_delay_run(run, vdd, clkt, reads, pad)
    for mode in MODES:
        if np.any(reads[mode] == 0) or np.any(np.isnan(pad[mode])):
            raise BenchError(f"delay deck: the {mode} tables are not complete")
        clkt[mode] = clkt[mode] / reads[mode]
    return {"clkt": clkt, "pad": pad}


def read_delay_run(run, vdd, clkt, reads, pad):
    """Add one delay deck's read slots to the tables."""
    t = run.time
    i_times, i_dirs = crossings.threshold_crossings(t, run.i_wave, vdd / 2)
    c_times, c_dirs = crossings.threshold_crossings(t, run.clkt, vdd / 2)
    running = t > slot_launch(DELAY_LEAD_SLOTS)
    if not np.any(running):
        raise BenchError(f"delay deck of codes {run.codes[0]} to {run.codes[-1]}: the run stops in its leading slots")
    pad_mid = (run.pad[running].max() + run.pad[running].min()) / 2
    p_times, p_dirs = crossings.threshold_crossings(t, run.pad, pad_mid)

    for k, code, j in delay_slots(run.codes):
        if k < DELAY_LEAD_SLOTS or not (j in DELAY_READ or j == DELAY_SWAP):
            continue
        parity = k % 2
        direction = -1 if parity else 1
        launch = slot_launch(k)
        where = f"code {code}, slot {j} of its window"
        ref = first_after(i_times, i_dirs, direction, launch, launch + UI, where)
        clkt_edge = first_after(c_times, c_dirs, direction, ref, ref + CLOCK_PERIOD, where)
        found = (p_times > clkt_edge) & (p_times < clkt_edge + UI)
        bit, mode = DELAY_PATTERN[j]
        if j == DELAY_SWAP:
            if np.any(found):
                raise BenchError(f"delay deck: the pad moves in a slot without a transition ({where})")
            continue
        pad_direction = 1 if bit else -1
        if np.count_nonzero(found) != 1 or p_dirs[found][0] != pad_direction:
            raise BenchError(f"delay deck: {np.count_nonzero(found)} pad crossings after CLKT, not one "
                             f"{'rising' if bit else 'falling'} ({where})")
        clkt[mode][code, parity] += clkt_edge - ref
        reads[mode][code, parity] += 1
        pad[mode][code, parity, 0 if bit else 1] = p_times[found][0] - launch


def first_after(times, directions, direction, t0, t_end, where=""):
    later = times[(directions == direction) & (times > t0) & (times < t_end)]
    if later.size == 0:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} edge between "
                         f"{t0:.5g} and {t_end:.5g} s" + (f" ({where})" if where else ""))
    return float(later[0])


# Driver and line B

# The driver's capacitance at its pad is read at the line's fundamental
CAPACITANCE_FREQUENCY = 1e9


def measure_driver(ctx):
    """POD driver levels into 50 ohm, output impedance in each state, pad edges, and its own
    capacitance at the pad (the mean of both states; ESD and pad shunt are not included)."""
    vdd = ctx.vdd

    # DOUT high, then low, each with and without a 2 mA test current; then edges
    phases = [(2e-9, 1, 0), (3.5e-9, 1, 2e-3), (5.5e-9, 0, 0), (7e-9, 0, 2e-3), (9e-9, 1, 0), (11e-9, 0, 0)]
    dout, itest, t_prev = [], [], 0.0
    for end, level, current in phases:
        dout.append((t_prev, vdd * level))
        itest.append((t_prev, current))
        t_prev = end
    body = [f"vtx vdd 0 {vdd}",
            f"vd sd 0 {pwl(level_points(dout[0][1], dout[1:], 30e-12 / 0.6))}", "rd sd DOUT 200",
            f"it PAD 0 {pwl(level_points(0.0, itest[1:], 50e-12))}",
            "xpod DOUT PAD vdd 0 tx_pod_driver", "xesd PAD vdd 0 pad_esd", "xsh PAD 0 pad_shunt",
            "rload PAD vdd 50"]

    # Two more drivers held high and low, their pads with the load alone, for the capacitance.
    # Held high, the pull-down's drain node hangs on the pad behind the leg resistor; held low,
    # the pull-down shorts it, so the low state shows less.
    for state, level in (("high", vdd), ("low", 0.0)):
        tag = state[0]
        node = tag.upper()
        body += [f"vd{tag} DOUT{node} 0 {level}", f"xpod{tag} DOUT{node} PAD{node} vdd 0 tx_pod_driver",
                 f"rload{tag} PAD{node} vdd 50", f"iac{tag} 0 PAD{node} dc 0 ac 1"]
    control = [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
               f"let cap_high = imag(1 / v(PADH)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
               f"let cap_low = imag(1 / v(PADL)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
               "echo driver_cap_high $&cap_high", "echo driver_cap_low $&cap_low",
               f"tran 1p 11e-9 0 {MAX_STEP:.1e}", "wrdata driver.txt v(PAD) v(DOUT)"]
    text = run_deck(ctx, "driver", deck_text(ctx, "* lane: POD driver", body, control,
                                             [ctx.root / "channel/dq_pair.spice"]), ["driver.txt"])
    capacitance = {state: parse_echo(text, f"driver_cap_{state}", 1e-15, 1e-12) for state in ("high", "low")}
    data = read_vectors(ctx, "driver.txt", ["v(PAD)", "v(DOUT)"])
    t, pad = data["time"], data["v(PAD)"]

    def settled(end):
        inside = (t > end - 0.3e-9) & (t < end - 0.05e-9)
        return float(pad[inside].mean())

    high, high_loaded, low, low_loaded = (settled(end) for end in (2e-9, 3.5e-9, 5.5e-9, 7e-9))
    if not high > low:
        raise BenchError(f"driver: pad high {high:.3f} V is not above pad low {low:.3f} V (inverted?)")
    load = 50.0
    z_high = parallel_remove((high - high_loaded) / 2e-3, load)
    z_low = parallel_remove((low - low_loaded) / 2e-3, load)
    rise = edge_time(t, pad, 7e-9, 9e-9, low, high)
    fall = edge_time(t, pad, 9e-9, 11e-9, low, high)

    # Line B's source: termination as the high-state impedance, pull-down sized for the low level
    r_term = z_high
    r_pull = low / ((vdd - low) * (1 / r_term + 1 / load))
    return {"high": high, "low": low, "swing": high - low, "z_high": z_high, "z_low": z_low,
            "rise": rise, "fall": fall, "r_term": r_term, "r_pull": r_pull,
            "pad_capacitance": (capacitance["high"] + capacitance["low"]) / 2,
            "pad_capacitance_high": capacitance["high"], "pad_capacitance_low": capacitance["low"]}


def parallel_remove(total, known):
    if not 0 < total < known:
        raise BenchError(f"impedance {total:.1f} ohm cannot sit in parallel with {known:.0f} ohm")
    return 1 / (1 / total - 1 / known)


def edge_time(t, v, start, stop, low, high):
    """20-80 % time of the one edge between start and stop."""
    inside = (t >= start) & (t < stop)
    times = {}
    for share in (0.2, 0.8):
        level = low + share * (high - low)
        found, _ = crossings.threshold_crossings(t[inside], v[inside], level)
        if found.size == 0:
            raise BenchError(f"no {share:.0%} crossing between {start:.3g} and {stop:.3g} s")
        times[share] = found[0]
    return abs(times[0.8] - times[0.2])


LINE_B_RAMPS = (40e-12, 80e-12, 120e-12, 160e-12)
LINE_B_PULL_ON = 1e-9
LINE_B_PULL_OFF = 2.5e-9


def measure_line_b(ctx, driver):
    """Ramp time of line B's source that gives the driver's 20-80 % edges, and its crossing offset
    from the control ramp's centre for rising and for falling pad edges."""
    vdd = ctx.vdd
    body = [f"vb vddb 0 {vdd}"]
    for k, ramp in enumerate(LINE_B_RAMPS):
        points = level_points(0.0, [(LINE_B_PULL_ON, 1.0), (LINE_B_PULL_OFF, 0.0)], ramp)
        body += line_b_pad_source(f"r{k}", f"pad{k}", "vddb", driver, points)
        body += [f"xsh{k} pad{k} 0 pad_shunt", f"xesd{k} pad{k} vddb 0 pad_esd", f"rl{k} pad{k} vddb 50"]
    pads = [f"v(pad{k})" for k in range(len(LINE_B_RAMPS))]
    control = [f"tran 1p 4e-9 0 {MAX_STEP:.1e}", "wrdata lineb.txt " + " ".join(pads)]
    run_deck(ctx, "lineb", deck_text(ctx, "* lane: line B source", body, control,
                                     [ctx.root / "channel/dq_pair.spice"]), ["lineb.txt"])
    data = read_vectors(ctx, "lineb.txt", pads)
    return line_b_fit(data["time"], [data[name] for name in pads], (driver["rise"] + driver["fall"]) / 2)


def line_b_fit(t, waves, target):
    """Ramp that gives the target 20-80 % edge (mean of fall and rise) from the pads of the
    LINE_B_RAMPS sources, and each pad direction's mid-level crossing from its control ramp's
    centre at that ramp. The pull-down turns on at LINE_B_PULL_ON, so the pad falls there."""
    fall_edge, rise_edge, offsets = [], [], []
    for v in waves:
        high = float(np.interp(LINE_B_PULL_ON - 0.2e-9, t, v))
        low = float(np.interp(LINE_B_PULL_OFF - 0.2e-9, t, v))
        if not high - low > 0.05:
            raise BenchError(f"line B: the pad swings {(high - low) * 1e3:.0f} mV")
        fall_edge.append(edge_time(t, v, LINE_B_PULL_ON - 0.5e-9, LINE_B_PULL_OFF - 0.5e-9, low, high))
        rise_edge.append(edge_time(t, v, LINE_B_PULL_OFF - 0.5e-9, t[-1], low, high))
        times, directions = crossings.threshold_crossings(t, v, (high + low) / 2)
        offsets.append((first_after(times, directions, -1, LINE_B_PULL_ON - 0.3e-9, t[-1]) - LINE_B_PULL_ON,
                        first_after(times, directions, 1, LINE_B_PULL_OFF - 0.3e-9, t[-1]) - LINE_B_PULL_OFF))
    average = (np.asarray(fall_edge) + np.asarray(rise_edge)) / 2
    if not average[0] <= target <= average[-1]:
        raise BenchError(f"line B: driver edge {target * 1e12:.1f} ps is outside the source's "
                         f"{average[0] * 1e12:.1f} to {average[-1] * 1e12:.1f} ps")
    ramp = float(np.interp(target, average, LINE_B_RAMPS))
    offset_fall, offset_rise = (float(np.interp(ramp, LINE_B_RAMPS, [pair[k] for pair in offsets])) for k in (0, 1))
    return {"ramp": ramp, "offset_rise": offset_rise, "offset_fall": offset_fall, "edge": target}


# Transmitter path

def tx_path_bits():
    """Two words of line A for the transmitter path deck.

    In this stretch of PRBS7 both half-rate streams toggle both ways, and of the edges of each
    direction in even slots, as many have the same bit two slots back as a different one, so
    tx.correction takes the mean of both kinds, as a PRBS does, should the 2:1 stage's latches
    time a new bit differently from a held one.
    """
    return np.asarray(prbs.sent_bits(SEED_A, periods=1, preamble=0, flush=0, start=67).bits[:16], dtype=int)


TX_CLOCKS = ("I", "IB", "Q", "QB")


def measure_tx_path(ctx):
    """Line A's transmitter with line B's streams held low: DE and DO against I, the launch, and
    the buffered clocks as the whole transmitter loads them.

    Line B static puts every transition of A in the static mode, so the pad edges can be held
    against the delay deck's static pad delays at code 0.
    """
    vdd = ctx.vdd
    bits = tx_path_bits()
    stop = LAUNCH + len(bits) * UI + 0.6e-9
    body = [supply("tx", "VDD_TX", vdd)] + tx_clock_sources(vdd)
    body += driven("rstt", "RSTB_TX", level_points(0.0, [(TX_RESET, vdd)], DATA_RAMP))
    body += word_sources("A", bits, vdd)
    body += held("be", "BE", 0.0) + held("bo", "BO", 0.0)
    for bit in range(codes.COMP_BITS):
        body += held(f"dc{bit}", f"DC{bit}", 0.0)
    body += ["xtx I_IN Q_IN RSTB_TX DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 BE BO DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8",
             "+ PAD CKP CKN CQP CQN VDD_TX 0 tx_slice",
             "xsh PAD 0 pad_shunt", "rline PAD VDD_TX 50", "rcki CKP CKN 100", "rckq CQP CQN 100"]
    clocks = [f"v(xtx.{name})" for name in TX_CLOCKS]
    vectors = ["v(xtx.AE)", "v(xtx.AO)", "v(PAD)"] + clocks
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e} uic", "wrdata txpath.txt " + " ".join(vectors)]
    run_deck(ctx, "txpath", deck_text(ctx, "* lane: transmitter path", body, control,
                                      [ctx.root / "channel/dq_pair.spice", ctx.root / "benches/lane/tx_slice.spice"],
                                      UIC_OPTIONS), ["txpath.txt"])
    data = read_vectors(ctx, "txpath.txt", vectors)
    t = data["time"]
    try:
        figures = {"de": half_rate_edges(t, data["v(xtx.I)"], data["v(xtx.AE)"], bits, 0, vdd),
                   "do": half_rate_edges(t, data["v(xtx.I)"], data["v(xtx.AO)"], bits, 1, vdd)}
    except MeasureError as error:
        raise BenchError(f"transmitter path: {error}") from None
    figures["pad_t"], figures["pad_v"] = t, data["v(PAD)"]
    figures["clocks"] = clock_series(t, [data[name] for name in clocks], stop, TX_CLOCKS)
    return figures


def half_rate_edges(t, i_wave, stream, bits, parity, vdd, t_from=WORD_LOAD):
    """Time from LAUNCH + n UI at which DE (parity 0) or DO (parity 1) takes up slot n's bit, rise and fall.

    The stream is read once a clock from the first word load on, half a clock away from its own
    edges, and every slot of its parity must line up with the reads exactly once; each edge then
    belongs to the slot that it brings in.
    """
    name = "DO" if parity else "DE"
    times, directions = crossings.threshold_crossings(t, stream, vdd / 2)
    if times.size < 2 or not (np.any(directions > 0) and np.any(directions < 0)):
        raise MeasureError(f"the {name} stream has no rising and falling edge")
    i_times, i_dirs = crossings.threshold_crossings(t, i_wave, vdd / 2)
    i_rise = i_times[i_dirs > 0]
    lag = times[:, None] - i_rise[None, :]
    phase = float(np.median(lag[(lag > 0) & (lag < CLOCK_PERIOD)]))
    reads = i_rise + (phase + UI) % CLOCK_PERIOD
    reads = reads[(reads > t_from) & (reads < t[-1])]
    levels = (np.interp(reads, t, stream) > vdd / 2).astype(int)

    # Clock k of the reads holds slot parity + 2 (k - shift)
    slots = np.arange(parity, len(bits), 2)
    matches = []
    for shift in range(0, len(reads) - slots.size + 1):
        if np.array_equal(levels[shift:shift + slots.size], bits[slots]):
            matches.append(shift)
    if len(matches) != 1:
        raise MeasureError(f"the {name} stream carries the slots of its parity at {len(matches)} places, not one")
    shift = matches[0]

    offsets = {1: [], -1: []}
    for time, direction in zip(times, directions):
        n = int(np.searchsorted(reads, time)) - shift
        if 0 < n < slots.size:
            offsets[direction].append(time - (LAUNCH + slots[n] * UI))
    if not offsets[1] or not offsets[-1]:
        raise MeasureError(f"the {name} stream has no placed rising and falling edge")
    return [float(np.mean(offsets[1])), float(np.mean(offsets[-1]))]


def launch_correction(tx_path, delay, vdd):
    """Line A's static pad edges in the transmitter path deck against LAUNCH and the delay deck's
    static pad delays at code 0, [parity, direction] (direction 0 a rising pad edge).

    Every expected edge must cross once, the right way, within half a UI, so a launch a clock
    away from LAUNCH fails here rather than misplacing line B in the lane.
    """
    t, pad = tx_path["pad_t"], tx_path["pad_v"]
    bits = tx_path_bits()
    running = t > LAUNCH
    mid = (pad[running].max() + pad[running].min()) / 2
    static = np.asarray(delay["pad"]["static"])[0]
    try:
        slots, offsets = crossings.edge_offsets(t, pad, mid, UI, LAUNCH, bits, 1, len(bits) - 2,
                                                slot_delay=static.mean(axis=1))
    except MeasureError as error:
        raise BenchError(f"transmitter path: line A does not launch at {LAUNCH * 1e9:.2f} ns: {error}") from None
    correction = np.full((2, 2), np.nan)
    for parity in (0, 1):
        for direction in (0, 1):
            chosen = (slots % 2 == parity) & (bits[slots] == 1 - direction)
            if not np.any(chosen):
                raise BenchError(f"transmitter path: no {'rising' if direction == 0 else 'falling'} pad edge "
                                 f"in an {'odd' if parity else 'even'} slot")
            correction[parity, direction] = np.mean(offsets[chosen]) + static[parity].mean() - static[parity, direction]
    return correction


# Clock replay. A deck that needs a clock waveform from another replays its mean over a few
# whole clocks as a sum of clock harmonics, a smooth source with no simulator breakpoints.
REPLAY_CLOCKS = 4
REPLAY_POINTS = 2000
REPLAY_HARMONICS = 60
REPLAY_JITTER = 1e-12
REPLAY_CROSSING = 0.25e-12
REPLAY_RIPPLE = 0.02
REPLAY_ON = 0.3e-9
REPLAY_ON_WIDTH = 0.08e-9


def clock_series(t, waves, stop, names, pairs=None, clocks=REPLAY_CLOCKS, harmonics=REPLAY_HARMONICS):
    """{name: (mean, cosines, sines)} of each wave's mean over the last whole clocks before stop,
    in the phase of time - I_START.

    Each clock's mid-level crossings must lie within REPLAY_JITTER of the mean wave's, so a wave
    that still drifts or carries a stray edge fails; pairs, (plus, minus) names, are judged by
    their difference, whose zero crossings the receiver sees, so their common mode may still
    settle slowly. The series must cross where the mean wave does within REPLAY_CROSSING, and
    its ripple at the corners of a CMOS clock must stay within REPLAY_RIPPLE of the swing.
    """
    end = I_START + np.floor((stop - I_START) / CLOCK_PERIOD) * CLOCK_PERIOD
    begin = end - clocks * CLOCK_PERIOD
    if begin < t[0]:
        raise BenchError(f"clock replay: the run is shorter than {clocks} clocks")
    phase = CLOCK_PERIOD * np.arange(REPLAY_POINTS) / REPLAY_POINTS
    each = {name: np.stack([np.interp(begin + k * CLOCK_PERIOD + phase, t, wave) for k in range(clocks)])
            for name, wave in zip(names, waves)}
    judged = [(name, each[name]) for name in names] if pairs is None else \
        [(f"{plus}-{minus}", each[plus] - each[minus]) for plus, minus in pairs]
    for name, clock_waves in judged:
        mean = clock_waves.mean(axis=0)
        reference = wrapped_crossings(phase, mean, mid_level(mean, name), name)
        for wave in clock_waves:
            found = wrapped_crossings(phase, wave, mid_level(mean, name), name)
            if np.abs(found - reference).max() > REPLAY_JITTER:
                raise BenchError(f"clock replay: {name} moves by more than {REPLAY_JITTER * 1e12:.0f} ps "
                                 f"between its last clocks")

    series = {}
    k = np.arange(1, harmonics + 1)
    for name in names:
        mean = each[name].mean(axis=0)
        spectrum = np.fft.rfft(mean) / REPLAY_POINTS
        series[name] = (float(spectrum[0].real), 2 * spectrum[k].real, -2 * spectrum[k].imag)
        fit = series_value(begin + phase, series[name])
        level = mid_level(mean, name)
        shift = np.abs(wrapped_crossings(phase, fit, level, name) - wrapped_crossings(phase, mean, level, name)).max()
        ripple = np.abs(fit - mean).max() / (mean.max() - mean.min())
        if shift > REPLAY_CROSSING or ripple > REPLAY_RIPPLE:
            raise BenchError(f"clock replay: {harmonics} harmonics move {name}'s crossings by "
                             f"{shift * 1e12:.2f} ps and miss it by {ripple:.1%} of its swing")
    return series


def mid_level(wave, name):
    if not wave.max() - wave.min() > 0.1:
        raise BenchError(f"clock replay: {name} swings {(wave.max() - wave.min()) * 1e3:.0f} mV")
    return (wave.max() + wave.min()) / 2


def wrapped_crossings(phase, wave, level, name):
    """Mid-level crossing times of one clock of a periodic wave, rising ones first."""
    closed = np.append(wave, wave[0])
    times, directions = crossings.threshold_crossings(np.append(phase, CLOCK_PERIOD), closed, level)
    if times.size != 2 or directions[0] == directions[1]:
        raise BenchError(f"clock replay: {name} crosses its mid-level {times.size} times a clock, not twice")
    return times[np.argsort(-directions)]


def series_value(t, series):
    mean, cosines, sines = series
    angle = np.multiply.outer(2 * np.pi * (np.asarray(t) - I_START) / CLOCK_PERIOD, np.arange(1, len(cosines) + 1))
    return mean + np.cos(angle) @ cosines + np.sin(angle) @ sines


def series_source(name, node, series):
    """B source of a replayed clock. It sits at the mean for the operating point, and the swing
    fades in at REPLAY_ON; the part of a clock that the fade cuts still leaves AC-coupled inputs
    some mV off their running mean, to settle with their own time constant."""
    mean, cosines, sines = series
    omega = 2 * np.pi / CLOCK_PERIOD
    terms = []
    for k, (a, b) in enumerate(zip(cosines, sines), start=1):
        angle = f"{k * omega:.10e}*(time-{I_START:.6e})"
        terms += [f"{a:.6e}*cos({angle})", f"{b:.6e}*sin({angle})"]
    swing = "+".join(terms).replace("+-", "-")
    fade = f"0.5*(1+tanh((time-{REPLAY_ON:.4e})/{REPLAY_ON_WIDTH:.4e}))"
    return [f"b{name} {node} 0 v={mean:.6g}+{fade}*({swing})"]


# Receiver clock path

CLOCK_PADS = ("CKP", "CKN", "CQP", "CQN")


def clock_pads(tx_supply, rx_supply):
    """Forwarded clock channels from the TX clock pads to the RX ones, ESD and pad shunt at every pad."""
    body = ["xchi CKP_TX CKN_TX CKP_RX CKN_RX 0 clock_channel",
            "xchq CQP_TX CQN_TX CQP_RX CQN_RX 0 clock_channel"]
    for side, supply_node in (("TX", tx_supply), ("RX", rx_supply)):
        for pad in CLOCK_PADS:
            node = f"{pad}_{side}"
            body += [f"xesd{node.lower()} {node} {supply_node} 0 pad_esd", f"xsh{node.lower()} {node} 0 pad_shunt"]
    return body


def deserializer_clock_input(netlist_text):
    """Devices of rx_deserializer whose gate is CLK, as (name, drain, source, bulk, model and sizes)."""
    match = re.search(r"^\.subckt\s+rx_deserializer\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist holds no rx_deserializer")
    lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
    devices = []
    for line in lines:
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[0][0] in "xX" and words[2] == "CLK" and words[5].startswith("sg13_lv_"):
            devices.append(words)
    if not devices:
        raise BenchError("rx_deserializer has no device on CLK")
    return devices


def receiver_clock_load(tag, supply_node, deserializer, data_lines, edge_lines):
    """One RX clock path on the RX clock pads as rx_slice loads it: two receivers, the data and
    edge interpolators, the four samplers behind the preamp, the deserializer's clock input and
    the wire. Its own nodes carry the tag; the preamp's pad and Vref are the nodes DPAD and DREF.
    """
    def node(name):
        return f"{name}{tag}"

    bias, supply = node("NBIAS"), f"{supply_node} 0"
    body = [f"xbias{tag} {bias} {supply} bias_generator",
            f"xcri{tag} CKP_RX CKN_RX {bias} {node('IP')} {node('IN')} {supply} rx_clock_receiver",
            f"xcrq{tag} CQP_RX CQN_RX {bias} {node('QP')} {node('QN')} {supply} rx_clock_receiver",
            f"xpre{tag} DPAD DREF {bias} {node('OUTP')} {node('OUTN')} {supply} rx_preamp"]
    inputs = f"{node('IP')} {node('IN')} {node('QP')} {node('QN')}"
    for name, lines, clk, clkb in (("d", data_lines, "CLK", "CLKB"), ("e", edge_lines, "ECLK", "ECLKB")):
        body += [f"xint{name}{tag} {inputs} {lines} {bias} {node(clk)} {node(clkb)} {supply} rx_interpolator"]
        for k, clock in enumerate((clk, clkb)):
            out = node(f"S{name}{k}")
            body += [f"xs{name}{k}{tag} {node('OUTP')} {node('OUTN')} {node(clock)} {out} {out}B {supply} rx_sampler"]
    for words in deserializer:
        name, drain, _, source, bulk = words[:5]
        nodes = [node("DES_" + drain)] + [node("CLK")] + [
            {"VDD": supply_node, "VSS": "0"}.get(n, node("DES_" + n)) for n in (source, bulk)]
        body.append(" ".join([f"{name}_des{tag}"] + nodes + words[5:]))
    for k, wire in enumerate(("OUTP", "OUTN", "CLK", "CLKB", "ECLK", "ECLKB")):
        body.append(f"cw{k + 1}{tag} {node(wire)} 0 10f")
    return body


# The clock pairs' common mode settles for some 10 ns, their difference within 1 ps in 9 clocks
CLOCK_DECK_STOP = I_START + 14 * CLOCK_PERIOD


def measure_clock(ctx, tx_clocks):
    """The forwarded clocks from the transmitter's buffered I and Q, replayed, through the clock
    drivers, channels and pads into one RX clock path loaded as in the lane: the forwarded
    clock's delay from I_IN and the waveform of the four RX clock pads."""
    vdd = ctx.vdd
    body = [f"vtx VDD_TX 0 {vdd}", f"vrx VDD_RX 0 {vdd}"]
    for name in TX_CLOCKS:
        body += series_source(f"tx{name.lower()}", name, tx_clocks[name])
    body += ["xcdi I IB CKP_TX CKN_TX VDD_TX 0 tx_clock_driver", "xcdq Q QB CQP_TX CQN_TX VDD_TX 0 tx_clock_driver"]
    body += clock_pads("VDD_TX", "VDD_RX")
    lines = {}
    for tag, code in (("d", 0), ("e", codes.edge_code(0))):
        sources, lines[tag] = held_interpolator_lines(tag, code, vdd)
        body += sources
    body += held_dc("dpad", "DPAD", 0.9 * vdd) + held_dc("dref", "DREF", 0.8 * vdd)
    body += receiver_clock_load("", "VDD_RX", deserializer_clock_input(ctx.netlist.read_text()),
                                lines["d"], lines["e"])
    pads = [f"v({pad}_RX)" for pad in CLOCK_PADS]
    vectors = ["v(I)", "v(CKP_TX)", "v(CKN_TX)"] + pads
    control = [f"tran 1p {CLOCK_DECK_STOP:.4e} 0 {MAX_STEP:.1e}", "wrdata clock.txt " + " ".join(vectors)]
    run_deck(ctx, "clock", deck_text(ctx, "* lane: forwarded clocks", body, control,
                                     [ctx.root / "channel/dq_pair.spice", ctx.root / "channel/clock_pair.spice"]),
             ["clock.txt"])
    data = read_vectors(ctx, "clock.txt", vectors)
    t = data["time"]
    forward = clock_forward(t, data["v(I)"], data["v(CKP_TX)"] - data["v(CKN_TX)"],
                            data["v(CKP_RX)"] - data["v(CKN_RX)"], vdd, CLOCK_DECK_STOP - 3 * CLOCK_PERIOD)
    return forward, clock_series(t, [data[name] for name in pads], CLOCK_DECK_STOP, CLOCK_PADS,
                                  pairs=[("CKP", "CKN"), ("CQP", "CQN")])


def held_interpolator_lines(tag, code, vdd):
    """Held unit and sign lines of one interpolator at a code, and its line ports."""
    units, sign_i, sign_q = codes.interpolator_lines(code)
    nodes = [f"T{n}" for n in range(codes.INTERP_UNITS)] + ["SI", "SQ"]
    body = []
    for node, value in zip(nodes, units + [sign_i, sign_q]):
        body += held_dc(f"{tag}{node.lower()}", f"{tag.upper()}{node}", vdd * value)
    return body, " ".join(f"{tag.upper()}{node}" for node in nodes)


# Interpolator latency. Two decks side by side replay the four RX clock pads and walk one RX
# clock path each, loaded as in the lane, through half of the codes, with the edge interpolator a
# quarter turn ahead as the logic sets it. A deck starts from its operating point with the pad
# swing fading in, and the receivers' coupling capacitors and NBIAS then settle with time
# constants near 3 ns, so its first code, the one before its half, is held for 12 ns. A step
# settles within a clock, 1.4 ps off at 1 ns across a quadrant boundary, so each code is read on
# the last CLK edge of a 2.2 ns window. The settled first code of each deck (63 and 31) is the
# last one that the other walks, as a check on the settling of both. The high half settles for
# 0.4 ns more, so every code changes at the clock phase at which one walk through all codes
# changes it. Its time steps still differ from one walk's, which moves a latency by up to 1 ps.
INTERP_SETTLE = 12e-9
INTERP_WINDOW = 2.2e-9
INTERP_SEAM = 1.5e-12
INTERP_PARTS = {"interp_low": tuple(range(0, 32)), "interp_high": tuple(range(32, INTERP_CODES))}


def interpolator_walk(part_codes):
    """The settled code, the one before the part's first, then the part's codes."""
    return [(part_codes[0] - 1) % INTERP_CODES] + list(part_codes)


def interpolator_changes(part_codes):
    """Start of each window of a part's walk, and the end of the last."""
    settle = INTERP_SETTLE + (part_codes[0] * INTERP_WINDOW) % CLOCK_PERIOD
    return np.concatenate(([0.0], settle + INTERP_WINDOW * np.arange(len(part_codes) + 1)))


def interpolator_source(name, code_sequence, changes_at, vdd):
    """Unit and sign line sources of one interpolator stepping through a code sequence."""
    lines = [codes.interpolator_lines(code) for code in code_sequence]
    rows = [units + [sign_i, sign_q] for units, sign_i, sign_q in lines]
    nodes = [f"T{n}" for n in range(codes.INTERP_UNITS)] + ["SI", "SQ"]
    body = []
    for column, node in enumerate(nodes):
        levels = [vdd * row[column] for row in rows]
        changes = list(zip(changes_at[1:], levels[1:]))
        body += driven(f"{name}{node.lower()}", f"{name.upper()}{node}", level_points(levels[0], changes, DATA_RAMP),
                       ramp_up=False)
    return body, " ".join(f"{name.upper()}{node}" for node in nodes)


@dataclass
class InterpolatorRun:
    walk: list
    changes_at: np.ndarray
    time: np.ndarray
    pad_differential: np.ndarray
    clk: np.ndarray


def run_interpolator(ctx, pads, name):
    """One walk of the interpolator codes of a part on the RX clock pads replayed from the clock
    deck: the pads' differential and the data CLK."""
    vdd = ctx.vdd
    walk = interpolator_walk(INTERP_PARTS[name])
    changes_at = interpolator_changes(INTERP_PARTS[name])
    body = [f"vrx vdd 0 {vdd}"]
    for pad in CLOCK_PADS:
        body += series_source(pad.lower(), f"{pad}_RX", pads[pad])
    body += held_dc("dpad", "DPAD", 0.9 * vdd) + held_dc("dref", "DREF", 0.8 * vdd)
    lines = {}
    for tag, sequence in (("d", walk), ("e", [codes.edge_code(code) for code in walk])):
        sources, lines[tag] = interpolator_source(tag, sequence, changes_at, vdd)
        body += sources
    body += receiver_clock_load("", "vdd", deserializer_clock_input(ctx.netlist.read_text()), lines["d"], lines["e"])
    vectors = ["v(CKP_RX)", "v(CKN_RX)", "v(CLK)"]
    control = [f"tran 1p {changes_at[-1]:.4e} 0 {MAX_STEP:.1e}", f"wrdata {name}.txt " + " ".join(vectors)]
    title = f"* lane: interpolator latency, codes {walk[1]} to {walk[-1]} after {walk[0]}"
    run_deck(ctx, name, deck_text(ctx, title, body, control), [f"{name}.txt"])
    data = read_vectors(ctx, f"{name}.txt", vectors)
    return InterpolatorRun(walk, changes_at, data["time"], data["v(CKP_RX)"] - data["v(CKN_RX)"], data["v(CLK)"])


def clock_forward(t, i_wave, tx_pair, rx_pair, vdd, t_from):
    """Time from an I_IN source edge to the receiver's clock pad, stage by stage.

    Each stage (clock buffer, clock driver, clock pair) is shorter than a clock, so each is the
    next edge after the last; their sum may well be longer than a clock.
    """
    launch = I_START + np.ceil((t_from - I_START) / CLOCK_PERIOD) * CLOCK_PERIOD
    stages = [(i_wave, vdd / 2), (tx_pair, 0.0), (rx_pair, 0.0)]
    total, edge = 0.0, launch
    for wave, level in stages:
        times, directions = crossings.threshold_crossings(t, wave, level)
        later = times[(directions > 0) & (times > edge)]
        if later.size == 0 or later[0] - edge >= CLOCK_PERIOD:
            raise BenchError(f"clock path: no rising edge within a clock of {edge:.5g} s")
        total += later[0] - edge
        edge = later[0]
    return float(total)


def last_clock_edge(rises, end, window):
    """The one rising CLK edge in the clock before `end`.

    At some codes the edge sits on the window's start while the phase drifts earlier, so the
    clock can hold two edges nearly a clock apart; the later one is read. Two edges closer
    than 3/4 of a clock are a runt and fail.
    """
    edge = rises[(rises < end) & (rises >= end - CLOCK_PERIOD)]
    if edge.size == 2 and edge[1] - edge[0] > 0.75 * CLOCK_PERIOD:
        edge = edge[1:]
    if edge.size != 1:
        raise BenchError(f"interpolator: {edge.size} CLK rising edges in the last clock of window {window}")
    return float(edge[0])


def interpolator_latency(runs, vdd):
    """Latency table from the walks: each window's last CLK rising edge against the last rising pad
    crossing before it. The walked windows must read every code once. The settled first window of
    each walk reads a code that a walk also steps to, and the two must agree within INTERP_SEAM.
    The seam figure is the walked reading less the settled one, at the code where they differ most."""
    latency = np.full(INTERP_CODES, np.nan)
    settled = []
    for run in runs:
        reads = window_latencies(run, vdd)
        settled.append((run.walk[0], reads[0]))
        for code, value in zip(run.walk[1:], reads[1:]):
            if np.isfinite(latency[code]):
                raise BenchError(f"interpolator: code {code} is walked twice")
            latency[code] = value
    if not np.all(np.isfinite(latency)):
        raise BenchError("interpolator: a code was not measured")
    if not settled:
        raise BenchError("interpolator: no walk")
    seams = {}
    for code, value in settled:
        seams[code] = float(wrap(latency[code] - value, CLOCK_PERIOD))
        if abs(seams[code]) > INTERP_SEAM:
            raise BenchError(f"interpolator: code {code} reads {seams[code] * 1e12:.1f} ps apart settled and "
                             f"walked")
    seam = max(seams.values(), key=abs)
    return {"latency": latency, "seam": seam, "seams": {str(code): value for code, value in seams.items()}}


def window_latencies(run, vdd):
    """Latency read in each window of one walk."""
    if len(run.changes_at) != len(run.walk) + 1:
        raise BenchError(f"interpolator: {len(run.changes_at)} window bounds for a walk of {len(run.walk)} codes")
    pad_times, pad_dirs = crossings.threshold_crossings(run.time, run.pad_differential, 0.0)
    pad_rise = pad_times[pad_dirs > 0]
    clk_times, clk_dirs = crossings.threshold_crossings(run.time, run.clk, vdd / 2)
    clk_rise = clk_times[clk_dirs > 0]
    reads = []
    for window in range(len(run.walk)):
        edge = last_clock_edge(clk_rise, run.changes_at[window + 1], window)
        before = pad_rise[pad_rise < edge]
        if before.size == 0:
            raise BenchError("interpolator: no clock pad edge before CLK")
        reads.append(edge - before[-1])
    return reads


def wrap(value, period):
    """Fold into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2) % period - period / 2


def measure_vref(ctx):
    """Vref at every code, DC, loaded by the preamp: one DC sweep of the code.

    Bench sources turn the swept code into the six code lines, so each point starts from the
    last one's solution instead of a fresh operating point.
    """
    vdd = ctx.vdd
    body = [f"vrx vdd 0 {vdd}", "xbias NBIAS vdd 0 bias_generator",
            "xdac VC0 VC1 VC2 VC3 VC4 VC5 VREF vdd 0 rx_vref_dac",
            "xpre PAD VREF NBIAS OP ON vdd 0 rx_preamp", f"vpad PAD 0 {vdd - 0.2}", "vcode code 0 0"]
    for bit in range(6):
        level = f"floor((v(code) + 0.25) / {2 ** bit}) - 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)})"
        body += [f"bvc{bit} svc{bit} 0 v = {vdd} * ({level})", f"rvc{bit} svc{bit} VC{bit} 1000"]
    control = [f"dc vcode 0 {VREF_CODES - 1} 1", "wrdata vref.txt v(VREF)"]
    run_deck(ctx, "vref", deck_text(ctx, "* lane: Vref DAC", body, control), ["vref.txt"])
    return {"vref": read_sweep(ctx.run_dir / "vref.txt", VREF_CODES)}


def read_sweep_table(path, scale, names):
    """Columns of a wrdata file of real vectors against a sweep scale, by the names in its header."""
    try:
        with path.open() as stream:
            header = stream.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if header != [scale] + list(names) or table.shape[1] != len(header) or table.shape[0] < 2 \
            or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: expected {len(names)} finite columns against {scale}, "
                         f"found {' '.join(header)} and {table.shape[0]} rows")
    return {name: table[:, k] for k, name in enumerate(header)}


def read_sweep(path, points, first=0.0, step=1.0):
    """Values of one vector against a DC sweep of `points` values from `first` in steps of `step`, from wrdata."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if table.shape != (points, 2) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: {table.shape[0]} rows of {table.shape[1]} columns, not {points} of 2")
    if not np.allclose(table[:, 0], first + step * np.arange(points)):
        raise BenchError(f"{path.name}: the sweep does not run {first:g} to {first + step * (points - 1):g} "
                         f"in steps of {step:g}")
    return table[:, 1]


# Receiver termination

# The far pad swings from VDD down by the driver's swing, some 0.45 V
TERMINATION_SPAN = 0.5
TERMINATION_POINTS = 11


def measure_termination(ctx):
    """rx_termination's resistance to VDD over the far pad's swing: one DC sweep of the pad."""
    vdd = ctx.vdd
    first = vdd - TERMINATION_SPAN
    step = TERMINATION_SPAN / (TERMINATION_POINTS - 1)
    body = [f"vrx vdd 0 {vdd}", "xterm PAD vdd 0 rx_termination", f"vpad PAD 0 {vdd}"]
    control = [f"dc vpad {first:.6g} {vdd:.6g} {step:.6g}", "wrdata termination.txt i(vpad)"]
    run_deck(ctx, "termination", deck_text(ctx, "* lane: receiver termination", body, control), ["termination.txt"])
    current = read_sweep(ctx.run_dir / "termination.txt", TERMINATION_POINTS, first, step)
    pad = first + step * np.arange(TERMINATION_POINTS)
    return {"impedance": termination_impedance(pad, current, vdd)}


def termination_impedance(pad, current, vdd):
    """Resistance to VDD from pad voltages and the current the termination drives into the pad source.

    A straight line through the sweep gives the resistance. It must reach zero current at VDD,
    and no point may sit more than 1 % of the span off the line.
    """
    pad, current = np.asarray(pad, dtype=float), np.asarray(current, dtype=float)
    if pad.size < 3 or pad.shape != current.shape or not np.all(np.isfinite(current)):
        raise BenchError("termination: the sweep needs three or more finite points")
    slope, intercept = np.polyfit(current, pad, 1)
    if not slope < 0:
        raise BenchError("termination: the pad current does not grow as the pad falls below VDD (sign?)")
    span = pad.max() - pad.min()
    if abs(intercept - vdd) > 0.01 * span:
        raise BenchError(f"termination: no current at {intercept:.3f} V, not at VDD ({vdd:.3f} V)")
    if np.abs(pad - (slope * current + intercept)).max() > 0.01 * span:
        raise BenchError("termination: the pad current is not a straight line in the pad voltage")
    return float(-slope)


# Front end: preamp gain, bandwidth and input capacitance at the Vref operating point, and the
# data sampler's offset and aperture

# The termination's corner moves the pad's share of the line source by up to some 15 mV, so the
# ramp spans 30 mV either side of Vref at 2 mV a clock
OFFSET_SPAN = 30e-3
OFFSET_SLOPE = 2e-3 / CLOCK_PERIOD
FRONTEND_START = 3e-9
# Aperture: after the ramp the pad swings 300 mV about Vref, one 150 ps (0-100 %) edge a clock,
# rising and falling in turn, which the preamp turns into some 0.7 V differential at 3 mV/ps at
# the samplers. Each pair of edges lands 2 ps later against the data clock than the pair before,
# the falling edge 1 ps after the rising one.
APERTURE_SWING = 0.3
APERTURE_RAMP = 150e-12
APERTURE_FIRST = -115e-12
APERTURE_STEP = 2e-12
APERTURE_PAIRS = 45


def frontend_ramp():
    """(time, pad minus Vref) corners: a step to -span, up to +span and back down at one slope."""
    sweep = 2 * OFFSET_SPAN / OFFSET_SLOPE
    t0 = FRONTEND_START
    return [(0.0, 0.0), (t0 - 1e-9, 0.0), (t0 - 0.5e-9, -OFFSET_SPAN), (t0, -OFFSET_SPAN),
            (t0 + sweep, OFFSET_SPAN), (t0 + 2 * sweep, -OFFSET_SPAN)]


def aperture_edges():
    """(time, pad minus Vref) changes of the aperture part, one a data clock, after the ramp."""
    first = int(np.ceil((frontend_ramp()[-1][0] + 2e-9 - I_START) / CLOCK_PERIOD))
    changes = [(I_START + (first - 1) * CLOCK_PERIOD + UI, -APERTURE_SWING / 2)]
    for i in range(APERTURE_PAIRS):
        for k, level in enumerate((1, -1)):
            clock = I_START + (first + 2 * i + k) * CLOCK_PERIOD
            changes.append((clock + APERTURE_FIRST + (i + k / 2) * APERTURE_STEP, level * APERTURE_SWING / 2))
    return changes


def measure_frontend(ctx):
    """Preamp gain, delay, bandwidth and input capacitance (AC, at the Vref operating point), and
    the data sampler's pad-referred offset and aperture.

    Vref comes from a source with the DAC's output resistance and its own 0.34 pF, at 0.8 VDD,
    which sits near the middle of the pad eye. The pad ramps through Vref at 2 mV a clock, up
    and then down; the offset is the mean of the two switching points, so the latch's memory
    cancels. Then data edges slide across the data clock for the aperture.
    """
    vdd = ctx.vdd
    vref = 0.8 * vdd
    ramp = frontend_ramp()
    edges = aperture_edges()
    stop = edges[-1][0] + CLOCK_PERIOD
    # The 50 ohm line and the 50 ohm termination halve the source swing at the pad
    line = [(t, 2 * (vref + x) - vdd) for t, x in ramp] + [(stop, 2 * (vref + ramp[-1][1]) - vdd)]
    data = level_points(0.0, [(t, 2 * (x - ramp[-1][1])) for t, x in edges], APERTURE_RAMP)
    body = [f"vrx vdd 0 {vdd}", "xbias NBIAS vdd 0 bias_generator",
            f"vdac dac 0 {vref:.6g}", "xrdac dac VREF 0 rppd w=1u l=24u", "xcdac VREF 0 cap_cmim w=15u l=15u",
            f"vline src 0 dc {line[0][1]:.6g} ac 1 {pwl(line)}", f"bdata line src v={smooth(data)}",
            "rline line PAD 50", "xterm PAD vdd 0 rx_termination", "xesd PAD vdd 0 pad_esd", "xsh PAD 0 pad_shunt",
            "vpin PAD PIN 0", "xpre PIN VREF NBIAS OUTP OUTN vdd 0 rx_preamp", "cw1 OUTP 0 10f", "cw2 OUTN 0 10f"]
    clocks = (("d", 0.0), ("db", UI), ("e", UI / 2), ("eb", 1.5 * UI))
    for name, phase in clocks:
        body += [f"vck{name} ck{name} 0 {pwl(powered_clock(vdd, I_START + phase, stop))}",
                 f"rck{name} ck{name} CK{name.upper()} 50", f"cwc{name} CK{name.upper()} 0 10f",
                 f"xs{name} OUTP OUTN CK{name.upper()} S{name.upper()} S{name.upper()}B vdd 0 rx_sampler",
                 f"xl{name} L{name.upper()} S{name.upper()} vdd 0 sg13g2_inv_1",
                 f"xlb{name} LB{name.upper()} S{name.upper()}B vdd 0 sg13g2_inv_1"]
    control = ["op", "ac lin 3 1e7 2e8", "let transfer = (v(OUTP) - v(OUTN)) / v(PAD)",
               "let gain_lf = mag(transfer[0])", "echo preamp_gain_lf $&gain_lf",
               "let turn = (cph(transfer[1]) - cph(transfer[2])) / (2 * pi * (frequency[2] - frequency[1]))",
               "let delay_lf = real(turn)", "echo preamp_delay_lf $&delay_lf",
               "ac dec 40 1e7 1e11", "let gain = mag((v(OUTP) - v(OUTN)) / v(PAD))",
               "let capacitance = imag(i(vpin) / v(PAD)) / (2 * pi * real(frequency))",
               "wrdata frontend_ac.txt gain capacitance",
               f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
               "wrdata frontend.txt v(PAD) v(VREF) v(CKD) v(SD) v(OUTP) v(OUTN)"]
    text = run_deck(ctx, "frontend", deck_text(ctx, "* lane: preamp and data sampler", body, control,
                                               [ctx.root / "channel/dq_pair.spice"]),
                    ["frontend.txt", "frontend_ac.txt"])
    gain = parse_echo(text, "preamp_gain_lf", 0.5, 100)
    delay = parse_echo(text, "preamp_delay_lf", 0.0, 0.5e-9)
    response = read_sweep_table(ctx.run_dir / "frontend_ac.txt", "frequency", ["gain", "capacitance"])
    data = read_vectors(ctx, "frontend.txt", ["v(PAD)", "v(VREF)", "v(CKD)", "v(SD)", "v(OUTP)", "v(OUTN)"])
    t = data["time"]
    try:
        bandwidth = bandwidth_3db(response["frequency"], response["gain"])
        capacitance = float(np.interp(np.log(CAPACITANCE_FREQUENCY), np.log(response["frequency"]),
                                      response["capacitance"]))
        offset = sampler_offset(t, data["v(PAD)"] - data["v(VREF)"], data["v(CKD)"], data["v(SD)"],
                                vdd, FRONTEND_START, FRONTEND_START + 2 * OFFSET_SPAN / OFFSET_SLOPE, ramp[-1][0])
        aperture = sampler_aperture(t, data["v(CKD)"], data["v(OUTP)"] - data["v(OUTN)"], data["v(SD)"], vdd,
                                    edges[1][0] - UI)
        step_delay = preamp_step_delay(t, data["v(PAD)"] - data["v(VREF)"], data["v(OUTP)"] - data["v(OUTN)"],
                                       edges[1][0] - UI)
    except MeasureError as error:
        raise BenchError(f"front end: {error}") from None
    if not 1e-15 < capacitance < 1e-12:
        raise BenchError(f"front end: preamp input capacitance {capacitance * 1e15:.1f} fF is not believable")
    return {"preamp": {"gain": gain, "delay": delay, "bandwidth": bandwidth, "input_capacitance": capacitance,
                       "step_delay": step_delay, "step_ramp": APERTURE_RAMP, "vref": vref},
            "sampler": {"offset": offset, "aperture": aperture["mean"], "aperture_rising": aperture["rising"],
                        "aperture_falling": aperture["falling"]}}


def bandwidth_3db(frequency, gain):
    """Frequency at which the gain first falls to 1/sqrt(2) of its value at the lowest frequency,
    log-interpolated."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size < 3 or frequency.shape != gain.shape or not np.all(np.isfinite(gain)) \
            or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the gain sweep needs three or more finite points at rising frequencies")
    if not gain[0] > 0:
        raise MeasureError("the gain at the lowest frequency is not positive")
    level = gain[0] / np.sqrt(2)
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise MeasureError(f"the gain stays above -3 dB up to {frequency[-1]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise MeasureError("the gain is below -3 dB at the first point")
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(gain[k - 1]), np.log(gain[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def preamp_step_delay(t, pad, difference, begin):
    """Mean time from each crossing of the pad through Vref after begin to the preamp output's
    zero crossing of the same direction, which must follow within half a UI."""
    p_times, p_dirs = crossings.threshold_crossings(t, pad, 0.0)
    z_times, z_dirs = crossings.threshold_crossings(t, difference, 0.0)
    chosen = (p_times >= begin) & (p_times + UI / 2 < t[-1])
    if np.count_nonzero(chosen) < 4:
        raise MeasureError("too few pad edges for the preamp's step delay")
    delays = []
    for time, direction in zip(p_times[chosen], p_dirs[chosen]):
        later = z_times[(z_dirs == direction) & (z_times > time) & (z_times < time + UI / 2)]
        if later.size == 0:
            raise MeasureError(f"no preamp output crossing within half a UI after the pad edge at {time:.5g} s")
        delays.append(later[0] - time)
    return float(np.mean(delays))


def sampler_aperture(t, clock, difference, q, vdd, begin):
    """Time from each rising clock edge's mid-level crossing to the zero crossing of the data
    difference at the sampler's inputs that the sampler just resolves.

    Every clock edge after begin must have exactly one data crossing within half a UI. The
    decision is read half a clock later on Q; an edge is resolved when Q takes the data's new
    value. For each edge direction, every edge earlier than the switch point must be resolved
    and every later one missed; the point lies midway between the last resolved edge and the
    first missed one, and the aperture is the mean over both directions.
    """
    times, directions = crossings.threshold_crossings(t, clock, vdd / 2)
    edges = times[(directions > 0) & (times >= begin) & (times + UI < t[-1])]
    if edges.size < 8:
        raise MeasureError("too few data clock edges for the aperture")
    z_times, z_dirs = crossings.threshold_crossings(t, difference, 0.0)
    offsets, rising = [], []
    for edge in edges:
        near = np.abs(z_times - edge) < UI / 2
        if np.count_nonzero(near) != 1:
            raise MeasureError(f"{np.count_nonzero(near)} data crossings within half a UI of the clock "
                               f"edge at {edge:.5g} s, not one")
        offsets.append(z_times[near][0] - edge)
        rising.append(z_dirs[near][0] > 0)
    offsets, rising = np.asarray(offsets), np.asarray(rising)
    resolved = (np.interp(edges + UI, t, q) > vdd / 2) == rising
    points = {}
    for name, chosen in (("rising", rising), ("falling", ~rising)):
        order = np.argsort(offsets[chosen])
        early, hit = offsets[chosen][order], resolved[chosen][order]
        switches = np.flatnonzero(hit[:-1] != hit[1:])
        if switches.size != 1 or not hit[0] or hit[-1]:
            raise MeasureError(f"the sampler does not resolve every {name} data edge up to one point "
                               f"and miss every later one")
        k = switches[0]
        points[name] = float((early[k] + early[k + 1]) / 2)
    points["mean"] = (points["rising"] + points["falling"]) / 2
    return points


def powered_clock(vdd, first_rise, stop):
    return level_points(0.0, [c for c in clock_changes(vdd, first_rise, stop)], CLOCK_RAMP)


def clock_changes(vdd, first_rise, stop):
    t = first_rise
    while t + CLOCK_PERIOD / 2 + CLOCK_RAMP < stop:
        yield (t, vdd)
        yield (t + CLOCK_PERIOD / 2, 0.0)
        t += CLOCK_PERIOD


def parse_echo(text, name, low, high):
    """A figure echoed as 'name value' in a log, within believable limits."""
    match = re.search(rf"^{name}\s+([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    value = float(match.group(1))
    if not low < value < high:
        raise BenchError(f"{name} = {value:.4g} is outside {low:g} to {high:g}")
    return value


def sampler_offset(t, difference, clock, q, vdd, begin, turn, end=None):
    """Pad-referred threshold of a clocked sampler from an up and down ramp of the pad against Vref.

    Each rising clock edge from begin to end decides one bit, read half a clock later on Q. On
    the way up the threshold lies between the last edge that read 0 and the first that read 1
    (the other way on the way down); the offset is the mean of the two midpoints.
    """
    end = t[-1] - UI if end is None else end
    times, directions = crossings.threshold_crossings(t, clock, vdd / 2)
    edges = times[directions > 0]
    edges = edges[(edges >= begin) & (edges <= end) & (edges + UI < t[-1])]
    if edges.size < 4:
        raise MeasureError("too few clock edges in the ramp")
    level = np.interp(edges, t, difference)
    decided = (np.interp(edges + UI, t, q) > vdd / 2).astype(int)
    points = []
    for part, wanted in ((edges < turn, 1), (edges >= turn, 0)):
        lv, dv = level[part], decided[part]
        switched = np.flatnonzero((dv[1:] == wanted) & (dv[:-1] != wanted))
        if switched.size != 1 or not (np.all(dv[:switched[0] + 1] != wanted) and np.all(dv[switched[0] + 1:] == wanted)):
            raise MeasureError(f"the sampler does not switch once on the way {'up' if wanted else 'down'}")
        k = switched[0]
        points.append((lv[k] + lv[k + 1]) / 2)
    return float(np.mean(points))


# All blocks

BLOCK_DECKS = ("channel", *DELAY_PARTS, "driver", "lineb", "txpath", "clock", *INTERP_PARTS, "vref", "frontend",
               "termination")
# Decks that run in parts, whose CPU is also given in all
SPLIT_DECKS = {"delay": tuple(DELAY_PARTS), "interp": tuple(INTERP_PARTS)}


def measure_blocks(ctx, jobs=None):
    """Every block deck at the corner, side by side, at most `jobs` ngspice runs at once.

    Each task of the pool runs one deck at a time. The driver feeds line B's deck, and the
    transmitter path feeds the clock deck, which feeds both interpolator decks. The delay decks
    and that chain are the longest, so they are queued first, and the interpolator decks are
    queued as soon as the clock deck is done.
    """
    jobs = parallel_runs() if jobs is None else jobs

    def driver_and_line_b():
        driver = measure_driver(ctx)
        return driver, measure_line_b(ctx, driver)

    def path_and_clock():
        path = measure_tx_path(ctx)
        return (path,) + measure_clock(ctx, path["clocks"])

    pool = ThreadPoolExecutor(jobs)
    try:
        delay = [pool.submit(run_delay, ctx, name) for name in DELAY_PARTS]
        chain = pool.submit(path_and_clock)
        frontend = pool.submit(measure_frontend, ctx)
        channel = pool.submit(measure_channel, ctx)
        driver = pool.submit(driver_and_line_b)
        vref = pool.submit(measure_vref, ctx)
        termination = pool.submit(measure_termination, ctx)
        path, forward, pads = chain.result()
        interp = [pool.submit(run_interpolator, ctx, pads, name) for name in INTERP_PARTS]
        blocks = {"channel": channel.result(), "vref": vref.result(), "termination": termination.result()}
        blocks["driver"], blocks["lineb"] = driver.result()
        blocks.update(frontend.result())
        blocks["delay"] = delay_tables([run.result() for run in delay], ctx.vdd)
        blocks["interp"] = interpolator_latency([run.result() for run in interp], ctx.vdd)
    finally:
        # after a failure the decks still queued are not started
        pool.shutdown(wait=True, cancel_futures=True)
    blocks["clock"] = {"forward": forward}
    blocks["tx"] = {"launch": LAUNCH, "de": path["de"], "do": path["do"],
                    "correction": launch_correction(path, blocks["delay"], ctx.vdd)}
    return blocks


def block_cpu(ctx):
    """CPU seconds of the block decks at the corner, each, each split deck in all, and the total."""
    missing = [name for name in BLOCK_DECKS if name not in ctx.cpu]
    if missing:
        raise BenchError(f"no CPU time for the block decks {', '.join(missing)}")
    figures = {}
    for name in BLOCK_DECKS:
        figures[f"cpu_s_{name}"] = ctx.cpu[name]
        for whole, parts in SPLIT_DECKS.items():
            if name == parts[-1]:
                figures[f"cpu_s_{whole}"] = sum(ctx.cpu[part] for part in parts)
    figures["cpu_s_blocks"] = sum(ctx.cpu[name] for name in BLOCK_DECKS)
    return figures


def interpolator_steps_deg(latency):
    """Phase step from each code to the next, 63 to 0 included, in degrees of the clock."""
    latency = np.asarray(latency, dtype=float)
    phase = np.unwrap(np.append(latency, latency[0]) / CLOCK_PERIOD * 2 * np.pi)
    return np.degrees(np.diff(phase))


def block_figures(blocks):
    """Summary figures printed by the bench."""
    delay = blocks["delay"]["clkt"]
    spread = spread_by_code(blocks)
    latency = blocks["interp"]["latency"]
    steps = interpolator_steps_deg(latency)
    vref = blocks["vref"]["vref"]
    driver = blocks["driver"]
    arrival = blocks["channel"]["arrival"]
    correction = np.asarray(blocks["tx"]["correction"])
    pad = np.asarray(blocks["delay"]["pad"]["static"])
    figures = {f"channel_arrival_{mode}_ps": arrival[mode] * 1e12 for mode in MODES}
    figures.update({
        "channel_mode_delay_ps": blocks["channel"]["mode_delay"] * 1e12,
        "clkt_insertion_ps": delay["static"][0].mean() * 1e12,
        "clkt_spread_code0_ps": spread[0] * 1e12,
        "clkt_spread_code9_ps": spread[9] * 1e12,
        "driver_swing_mv": driver["swing"] * 1e3,
        "driver_low_v": driver["low"],
        "driver_impedance_high_ohm": driver["z_high"],
        "termination_impedance_ohm": blocks["termination"]["impedance"],
        "driver_impedance_low_ohm": driver["z_low"],
        "driver_rise_ps": driver["rise"] * 1e12,
        "driver_fall_ps": driver["fall"] * 1e12,
        "driver_pad_capacitance_ff": driver["pad_capacitance"] * 1e15,
        "lineb_ramp_ps": blocks["lineb"]["ramp"] * 1e12,
        "lineb_offset_rise_ps": blocks["lineb"]["offset_rise"] * 1e12,
        "lineb_offset_fall_ps": blocks["lineb"]["offset_fall"] * 1e12,
        "interp_step_min_deg": float(steps.min()),
        "interp_step_max_deg": float(steps.max()),
        "interp_seam_ps": blocks["interp"]["seam"] * 1e12,
        "clock_latency_code0_ps": latency[0] * 1e12,
        "vref_code0_v": vref[0],
        "vref_code63_v": vref[-1],
        "preamp_gain": blocks["preamp"]["gain"],
        "preamp_delay_ps": blocks["preamp"]["delay"] * 1e12,
        "preamp_bandwidth_ghz": blocks["preamp"]["bandwidth"] * 1e-9,
        "preamp_step_delay_ps": blocks["preamp"]["step_delay"] * 1e12,
        "preamp_input_capacitance_ff": blocks["preamp"]["input_capacitance"] * 1e15,
        "clock_forward_ps": blocks["clock"]["forward"] * 1e12,
        "sampler_offset_mv": blocks["sampler"]["offset"] * 1e3,
        "sampler_aperture_ps": blocks["sampler"]["aperture"] * 1e12,
        "de_rise_from_launch_ps": blocks["tx"]["de"][0] * 1e12,
        "de_fall_from_launch_ps": blocks["tx"]["de"][1] * 1e12,
        "do_rise_from_launch_ps": blocks["tx"]["do"][0] * 1e12,
        "do_fall_from_launch_ps": blocks["tx"]["do"][1] * 1e12,
    })
    for parity, slot in enumerate(("even", "odd")):
        for direction, edge in enumerate(("rise", "fall")):
            figures[f"tx_pad_static_code0_{slot}_{edge}_ps"] = pad[0, parity, direction] * 1e12
            figures[f"tx_pad_correction_{slot}_{edge}_ps"] = correction[parity, direction] * 1e12
    return figures


def spread_by_code(blocks):
    delay = blocks["delay"]["clkt"]
    return (np.asarray(delay["odd"]) - np.asarray(delay["even"])).mean(axis=1)


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def blocks_text(blocks):
    return json.dumps(plain(blocks), indent=1)


def save_blocks(ctx, blocks):
    (ctx.run_dir / "blocks.json").write_text(blocks_text(blocks))


def load_blocks(path):
    """blocks.json back into the arrays that the lane uses, each of the shape it must have."""
    try:
        blocks = json.loads(Path(path).read_text())
        tables = [(blocks["delay"]["clkt"], (len(CODES), 2)), (blocks["delay"]["pad"], (len(CODES), 2, 2))]
        for table, shape in tables:
            for mode in MODES:
                table[mode] = checked_array(table[mode], shape, f"delay table of mode {mode}")
        blocks["tx"]["correction"] = checked_array(blocks["tx"]["correction"], (2, 2), "tx.correction")
        blocks["interp"]["latency"] = checked_array(blocks["interp"]["latency"], (INTERP_CODES,), "interp.latency")
        blocks["vref"]["vref"] = checked_array(blocks["vref"]["vref"], (VREF_CODES,), "vref.vref")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    return blocks


def checked_array(rows, shape, name):
    table = np.asarray(rows, dtype=float)
    if table.shape != shape or not np.all(np.isfinite(table)):
        raise BenchError(f"{name} must be finite, shape {shape}, not {table.shape}")
    return table
