"""Block figures at one corner: the model's parameters and the lane's bench timing (blocks.json)."""

import json
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.runner import (MAX_STEP, UIC_OPTIONS, BenchError, deck_text, parallel_runs, read_vectors,
                            run_deck)
from benches.stimulus import (CLOCK_PERIOD, CLOCK_RAMP, DATA_RAMP, I_START, LAUNCH, MODES, TX_RESET, UI, WORD_LOAD,
                              code_bits, driven, held, held_dc, level_points, line_b_pad_source, pwl, supply,
                              tx_clock_sources, word_sources)
from measure import MeasureError, crossings, prbs
from model import codes

CODES = range(codes.COMP_BITS + 1)
INTERP_CODES = codes.INTERP_CODES
VREF_CODES = 64
SEED_A = 0x7F


def measure_channel(ctx):
    """Even, static and odd arrival at the far pad of line A, from the ladder alone."""
    vdd = ctx.vdd
    step = 1e-9
    low = vdd - 0.9
    body = [f"vtop top 0 {vdd}"]
    for name, b_start, b_stop in (("e", vdd, low), ("s", vdd, vdd), ("o", low, vdd)):
        body += [
            f"va{name} sa{name} 0 {pwl(level_points(vdd, [(step, low)], CLOCK_RAMP))}",
            f"vb{name} sb{name} 0 {pwl(level_points(b_start, [(step, b_stop)], CLOCK_RAMP))}",
            f"ra{name} sa{name} ta{name} 50", f"rb{name} sb{name} tb{name} 50",
            f"xpa{name} ta{name} 0 pad_shunt", f"xpb{name} tb{name} 0 pad_shunt",
            f"xch{name} ta{name} tb{name} ra{name} rb{name} 0 dq_channel",
            f"xqa{name} ra{name} 0 pad_shunt", f"xqb{name} rb{name} 0 pad_shunt",
            f"xta{name} ra{name} top 0 rx_termination", f"xtb{name} rb{name} top 0 rx_termination",
        ]
    stop = step + 4e-9
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}", "wrdata channel.txt v(rae) v(ras) v(rao)"]
    run_deck(ctx, "channel", deck_text(ctx, "* lane: channel mode delays", body, control,
                                       [ctx.root / "channel/dq_pair.spice"]), ["channel.txt"])
    data = read_vectors(ctx, "channel.txt", ["v(rae)", "v(ras)", "v(rao)"])
    t = data["time"]
    arrival = {}
    for mode, name in zip(MODES, ("v(rae)", "v(ras)", "v(rao)")):
        v = data[name]
        level = (v[0] + v[-1]) / 2
        times, directions = crossings.threshold_crossings(t, v, level, step, t[-1])
        falling = times[directions < 0]
        if falling.size == 0:
            raise BenchError(f"channel: no {mode} edge at the far pad")
        arrival[mode] = float(falling[0] - step)
    return {"arrival": arrival, "mode_delay": arrival["even"] - arrival["odd"]}


# Compensation clock

def delay_windows():
    """(code, mode, length) of each delay-deck window, mode outermost.

    A code change takes effect on the next edge, but the select flops follow a mode change a
    clock late, so the first window of each mode is a clock longer.
    """
    windows = []
    for mode in MODES:
        for code in CODES:
            windows.append((code, mode, 3 * CLOCK_PERIOD if code == 0 else 2 * CLOCK_PERIOD))
    return windows


def measure_delay(ctx):
    """CLKT and TX pad delays from I per code and mode, select held, rising and falling edges."""
    vdd = ctx.vdd
    windows = delay_windows()

    # Settings change 100 ps after an I rise. Each figure comes from an I edge launched after
    # the change whose CLKT and pad edges land before the next one.
    start = I_START + 4 * CLOCK_PERIOD + 0.1e-9
    changes_at = start + np.concatenate(([0.0], np.cumsum([length for _, _, length in windows])))
    stop = changes_at[-1] + CLOCK_PERIOD + 0.05e-9   # the last window's pad edges land after it

    body = [supply("tx", "vdd", vdd)] + tx_clock_sources(vdd)
    body += ["xbuf I_IN Q_IN I IB Q QB vdd 0 tx_clock_buffer",
             "xcij I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB vdd 0 tx_cij_clock",
             # wire to the 2:1 stage, outside the drawn block
             "cwt CLKT 0 5f", "cwtb CLKTB 0 5f",
             "x21 DE DO Q QB CLKT CLKTB DOUT vdd 0 tx_serializer_2to1",
             "xpod DOUT PAD vdd 0 tx_pod_driver", "xesd PAD vdd 0 pad_esd", "xsh PAD 0 pad_shunt",
             "rline PAD vdd 50", "cwi I 0 10f", "cwib IB 0 10f"]
    body += held("de", "DE", vdd) + held("do", "DO", 0.0)
    for bit in range(codes.COMP_BITS):
        levels = [vdd * codes.thermometer(code)[bit] for code, _, _ in windows]
        body += driven(f"dc{bit}", f"DC{bit}",
                       level_points(levels[0], list(zip(changes_at[1:-1], levels[1:])), DATA_RAMP))
    for k, mode in enumerate(MODES):
        levels = [vdd * (m == mode) for _, m, _ in windows]
        for prefix in ("me", "mo"):
            body += driven(f"{prefix}{k}", f"{prefix.upper()}{k}",
                           level_points(levels[0], list(zip(changes_at[1:-1], levels[1:])), DATA_RAMP))
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e} uic", "wrdata delay.txt v(I) v(CLKT) v(PAD)"]
    run_deck(ctx, "delay", deck_text(ctx, "* lane: compensation clock delays", body, control,
                                     [ctx.root / "channel/dq_pair.spice"], UIC_OPTIONS), ["delay.txt"])

    data = read_vectors(ctx, "delay.txt", ["v(I)", "v(CLKT)", "v(PAD)"])
    return delay_tables(data["time"], data["v(I)"], data["v(CLKT)"], data["v(PAD)"], vdd, windows, changes_at)


def delay_tables(t, i_wave, clkt_wave, pad_wave, vdd, windows, changes_at):
    """clkt[mode][code, edge] from I's edge, pad[mode][code, parity] from the I_IN edge that launched it.

    Edge 0 is the rising CLKT edge (even slot at the pad), edge 1 the falling one.
    """
    i_times, i_dirs = crossings.threshold_crossings(t, i_wave, vdd / 2)
    c_times, c_dirs = crossings.threshold_crossings(t, clkt_wave, vdd / 2)
    running = t > changes_at[0]
    pad_mid = (pad_wave[running].max() + pad_wave[running].min()) / 2
    p_times, p_dirs = crossings.threshold_crossings(t, pad_wave, pad_mid)

    clkt = {mode: np.full((len(CODES), 2), np.nan) for mode in MODES}
    pad = {mode: np.full((len(CODES), 2), np.nan) for mode in MODES}
    for i, (code, mode, _) in enumerate(windows):
        begin, end = changes_at[i], changes_at[i + 1]
        for edge, direction in ((0, 1), (1, -1)):
            ref = i_times[(i_dirs == direction) & (i_times > begin) & (i_times < end - CLOCK_PERIOD)]
            if ref.size == 0:
                raise BenchError(f"delay deck: no I edge for code {code} {mode}")
            ref = ref[-1]
            phase = 0.0 if direction > 0 else UI
            ideal = I_START + phase + np.floor((ref - I_START - phase) / CLOCK_PERIOD) * CLOCK_PERIOD
            clkt_edge = first_after(c_times, c_dirs, direction, ref, end)
            clkt[mode][code, edge] = clkt_edge - ref

            # The pad edge is taken after its own CLKT edge, not after I: drawn, the slow odd path
            # at code 9 comes within a few ps of a clock plus the I buffer from I_IN.
            pad_edge = first_after(p_times, p_dirs, direction, clkt_edge, clkt_edge + CLOCK_PERIOD)
            pad[mode][code, edge] = pad_edge - ideal
    return {"clkt": clkt, "pad": pad}


def first_after(times, directions, direction, t0, t_end):
    later = times[(directions == direction) & (times > t0) & (times < t_end)]
    if later.size == 0:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} edge between "
                         f"{t0:.5g} and {t_end:.5g} s")
    return float(later[0])


# Driver and line B

def measure_driver(ctx):
    """POD driver levels into 50 ohm, output impedance in each state, pad edges."""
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
    control = [f"tran 1p 11e-9 0 {MAX_STEP:.1e}", "wrdata driver.txt v(PAD) v(DOUT)"]
    run_deck(ctx, "driver", deck_text(ctx, "* lane: POD driver", body, control,
                                      [ctx.root / "channel/dq_pair.spice"]), ["driver.txt"])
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
            "rise": rise, "fall": fall, "r_term": r_term, "r_pull": r_pull}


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


def measure_line_b(ctx, driver):
    """Ramp time of line B's source that gives the driver's 20-80 % edges, and its crossing offset."""
    vdd = ctx.vdd
    ramps = (40e-12, 80e-12, 120e-12, 160e-12)
    rise_at, fall_at = 1e-9, 2.5e-9
    body = [f"vb vddb 0 {vdd}"]
    for k, ramp in enumerate(ramps):
        points = level_points(0.0, [(rise_at, 1.0), (fall_at, 0.0)], ramp)
        body += line_b_pad_source(f"r{k}", f"pad{k}", "vddb", driver, points)
        body += [f"xsh{k} pad{k} 0 pad_shunt", f"xesd{k} pad{k} vddb 0 pad_esd", f"rl{k} pad{k} vddb 50"]
    control = [f"tran 1p 4e-9 0 {MAX_STEP:.1e}",
               "wrdata lineb.txt " + " ".join(f"v(pad{k})" for k in range(len(ramps)))]
    run_deck(ctx, "lineb", deck_text(ctx, "* lane: line B source", body, control,
                                     [ctx.root / "channel/dq_pair.spice"]), ["lineb.txt"])
    data = read_vectors(ctx, "lineb.txt", [f"v(pad{k})" for k in range(len(ramps))])
    t = data["time"]
    fall_edge, rise_edge, offsets = [], [], []
    for k in range(len(ramps)):
        v = data[f"v(pad{k})"]
        high = float(np.interp(rise_at - 0.2e-9, t, v))
        low = float(np.interp(fall_at - 0.2e-9, t, v))
        fall_edge.append(edge_time(t, v, rise_at - 0.5e-9, fall_at - 0.5e-9, low, high))
        rise_edge.append(edge_time(t, v, fall_at - 0.5e-9, t[-1], low, high))
        mid = (high + low) / 2
        times, directions = crossings.threshold_crossings(t, v, mid)
        offsets.append((first_after(times, directions, -1, rise_at - 0.3e-9, t[-1]) - rise_at,
                        first_after(times, directions, 1, fall_at - 0.3e-9, t[-1]) - fall_at))
    target = (driver["rise"] + driver["fall"]) / 2
    average = (np.asarray(fall_edge) + np.asarray(rise_edge)) / 2
    if not average[0] <= target <= average[-1]:
        raise BenchError(f"line B: driver edge {target * 1e12:.1f} ps is outside the source's "
                         f"{average[0] * 1e12:.1f} to {average[-1] * 1e12:.1f} ps")
    ramp = float(np.interp(target, average, ramps))
    offset = float(np.interp(ramp, ramps, [sum(pair) / 2 for pair in offsets]))
    return {"ramp": ramp, "offset": offset, "edge": target}


# Transmitter path

def tx_path_bits():
    """Two words of line A for the transmitter path deck, from where PRBS7 toggles both half-rate streams."""
    return np.asarray(prbs.sent_bits(SEED_A, periods=1, preamble=0, flush=0, start=62).bits[:16], dtype=int)


def measure_tx_path(ctx):
    """Line A's transmitter with line B's streams held low: DE and DO against I, and the launch.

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
    vectors = ["v(xtx.I)", "v(xtx.AE)", "v(xtx.AO)", "v(PAD)"]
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
    """Line A's static pad edges in the transmitter path deck against LAUNCH and the delay deck, per parity.

    Every expected edge must cross once, the right way, within half a UI, so a launch a clock
    away from LAUNCH fails here rather than misplacing line B in the lane.
    """
    t, pad = tx_path["pad_t"], tx_path["pad_v"]
    bits = tx_path_bits()
    running = t > LAUNCH
    mid = (pad[running].max() + pad[running].min()) / 2
    expected = LAUNCH + np.asarray([delay["pad"]["static"][0, parity] for parity in (0, 1)])
    correction = []
    try:
        slots, offsets = crossings.edge_offsets(t, pad, mid, UI, LAUNCH, bits, 1, len(bits) - 2,
                                                slot_delay=expected - LAUNCH)
    except MeasureError as error:
        raise BenchError(f"transmitter path: line A does not launch at {LAUNCH * 1e9:.2f} ns: {error}") from None
    for parity in (0, 1):
        chosen = slots % 2 == parity
        if not np.any(chosen):
            raise BenchError("transmitter path: no pad edge of one parity")
        correction.append(float(np.mean(offsets[chosen])))
    return correction


# Receiver

def clock_path(rx_supply, tx_supply):
    """I/Q buffer, forwarded clock drivers, channels and receivers, as in the lane."""
    return [f"xbuf I_IN Q_IN I IB Q QB {tx_supply} 0 tx_clock_buffer",
            f"xcdi I IB CKP_TX CKN_TX {tx_supply} 0 tx_clock_driver",
            f"xcdq Q QB CQP_TX CQN_TX {tx_supply} 0 tx_clock_driver",
            "xchi CKP_TX CKN_TX CKP_RX CKN_RX 0 clock_channel",
            "xchq CQP_TX CQN_TX CQP_RX CQN_RX 0 clock_channel",
            f"xbias NBIAS {rx_supply} 0 bias_generator",
            f"xcri CKP_RX CKN_RX NBIAS IP IN {rx_supply} 0 rx_clock_receiver",
            f"xcrq CQP_RX CQN_RX NBIAS QP QN {rx_supply} 0 rx_clock_receiver"]


INTERP_WALKERS = 4
INTERP_LEAD_IN = 4
INTERP_WINDOW = 2 * CLOCK_PERIOD


def interpolator_walks():
    """Codes that each walking interpolator steps through; the first INTERP_LEAD_IN are not read.

    Each walk reads from the middle of one quadrant to the middle of the next, so every quadrant
    boundary is stepped across in the steady walk rather than at its start.
    """
    span = INTERP_CODES // INTERP_WALKERS
    first = span // 2 - INTERP_LEAD_IN
    return [[(span * w + first + step) % INTERP_CODES for step in range(span + INTERP_LEAD_IN)]
            for w in range(INTERP_WALKERS)]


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


def measure_interpolator(ctx):
    """Latency from the clock pad to CLK for every interpolator code.

    Four interpolators walk a quarter of the codes each, one step a window, as in the lane two
    samplers load each. A fifth, held at code 0, follows the clock path's drift after start-up,
    which is taken out of every reading.

    The deck starts from its operating point with the clocks stopped, so the receivers' coupling
    capacitors hold the stopped clock's differential level; the interpolated clocks come up
    about 5 ns in and drift by some 60 ps over the next 8 ns, not quite alike at every code,
    so four steps of each walk are not read. A step moves the phase with a time constant near
    a nanosecond, so each reading, 1 to 2 ns after its step, lags the settled phase by some ps.
    """
    vdd = ctx.vdd
    walks = interpolator_walks()
    steps = len(walks[0])
    start = I_START + 5 * CLOCK_PERIOD + 0.3e-9
    changes_at = start + INTERP_WINDOW * np.arange(steps + 1)
    stop = changes_at[-1] + 0.05e-9

    body = [f"vtx vdd 0 {vdd}", f"vrx vddr 0 {vdd}"]
    body += tx_clock_sources(vdd) + clock_path("vddr", "vdd")
    units = [("r", [0] * steps)] + [(f"w{w}", walk) for w, walk in enumerate(walks)]
    for name, sequence in units:
        sources, ports = interpolator_source(name, sequence, changes_at, vdd)
        body += sources
        body += [f"xi{name} IP IN QP QN {ports} NBIAS CLK{name} CLKB{name} vddr 0 rx_interpolator",
                 f"xs{name}0 INP INN CLK{name} S{name}0 S{name}0B vddr 0 rx_sampler",
                 f"xs{name}1 INP INN CLKB{name} S{name}1 S{name}1B vddr 0 rx_sampler",
                 f"cw{name}1 CLK{name} 0 10f", f"cw{name}2 CLKB{name} 0 10f"]
    body += held_dc("inp", "INP", 0.95) + held_dc("inn", "INN", 0.9)
    vectors = [f"v(CLK{name})" for name, _ in units] + ["v(CKP_RX)", "v(CKN_RX)", "v(I)", "v(CKP_TX)", "v(CKN_TX)"]
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}", "wrdata interp.txt " + " ".join(vectors)]
    run_deck(ctx, "interp", deck_text(ctx, "* lane: interpolator latency", body, control,
                                      [ctx.root / "channel/clock_pair.spice"]), ["interp.txt"])
    data = read_vectors(ctx, "interp.txt", vectors)
    t = data["time"]
    clocks = {name: data[f"v(CLK{name})"] for name, _ in units}
    figures = interpolator_latency(t, data["v(CKP_RX)"] - data["v(CKN_RX)"], clocks, walks, changes_at, vdd)
    forward = clock_forward(t, data["v(I)"], data["v(CKP_TX)"] - data["v(CKN_TX)"],
                            data["v(CKP_RX)"] - data["v(CKN_RX)"], vdd, changes_at[-1] - 2 * CLOCK_PERIOD)
    return figures, {"forward": forward}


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


def interpolator_latency(t, pad_differential, clocks, walks, changes_at, vdd):
    """Latency table from the walks, with the reference interpolator's drift taken out."""
    ref_times, ref_dirs = crossings.threshold_crossings(t, pad_differential, 0.0)
    pad_rise = ref_times[ref_dirs > 0]

    def latency_in_window(wave, window):
        clk_times, clk_dirs = crossings.threshold_crossings(t, wave, vdd / 2)
        edge = last_clock_edge(clk_times[clk_dirs > 0], changes_at[window + 1], window)
        before = pad_rise[pad_rise < edge]
        if before.size == 0:
            raise BenchError("interpolator: no clock pad edge before CLK")
        return edge - before[-1]

    read = range(INTERP_LEAD_IN, len(changes_at) - 1)
    reference = np.array([latency_in_window(clocks["r"], window) for window in read])
    settled = circular_mean(reference[-4:], CLOCK_PERIOD)
    drift = wrap(reference - settled, CLOCK_PERIOD)
    latency = np.full(INTERP_CODES, np.nan)
    for w, walk in enumerate(walks):
        for k, window in enumerate(read):
            reading = latency_in_window(clocks[f"w{w}"], window)
            latency[walk[window]] = (reading - drift[k]) % CLOCK_PERIOD
    if not np.all(np.isfinite(latency)):
        raise BenchError("interpolator: a code was not measured")
    return {"latency": latency, "drift_max": float(np.abs(drift).max())}


def wrap(value, period):
    """Fold into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2) % period - period / 2


def circular_mean(values, period):
    angles = 2 * np.pi * np.asarray(values) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(mean / (2 * np.pi) * period % period)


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


# Front end: preamp gain and the data sampler's offset at the Vref operating point

# The termination's corner moves the pad's share of the line source by up to some 15 mV, so the
# ramp spans 30 mV either side of Vref at 2 mV a clock
OFFSET_SPAN = 30e-3
OFFSET_SLOPE = 2e-3 / CLOCK_PERIOD
FRONTEND_START = 3e-9


def frontend_ramp():
    """(time, pad minus Vref) corners: a step to -span, up to +span and back down at one slope."""
    sweep = 2 * OFFSET_SPAN / OFFSET_SLOPE
    t0 = FRONTEND_START
    return [(0.0, 0.0), (t0 - 1e-9, 0.0), (t0 - 0.5e-9, -OFFSET_SPAN), (t0, -OFFSET_SPAN),
            (t0 + sweep, OFFSET_SPAN), (t0 + 2 * sweep, -OFFSET_SPAN)]


def measure_frontend(ctx):
    """Preamp gain (AC, at the Vref operating point) and the pad-referred offset of the data sampler.

    Vref comes from a source with the DAC's output resistance and its own 0.34 pF, at 0.8 VDD,
    which sits near the middle of the pad eye. The pad ramps through Vref at 2 mV a clock, up
    and then down; the offset is the mean of the two switching points, so the latch's memory
    cancels.
    """
    vdd = ctx.vdd
    vref = 0.8 * vdd
    ramp = frontend_ramp()
    stop = ramp[-1][0]
    # The 50 ohm line and the 50 ohm termination halve the source swing at the pad
    line = [(t, 2 * (vref + x) - vdd) for t, x in ramp]
    body = [f"vrx vdd 0 {vdd}", "xbias NBIAS vdd 0 bias_generator",
            f"vdac dac 0 {vref:.6g}", "xrdac dac VREF 0 rppd w=1u l=24u", "xcdac VREF 0 cap_cmim w=15u l=15u",
            f"vline src 0 dc {line[0][1]:.6g} ac 1 {pwl(line)}", "rline src PAD 50",
            "xterm PAD vdd 0 rx_termination", "xesd PAD vdd 0 pad_esd", "xsh PAD 0 pad_shunt",
            "xpre PAD VREF NBIAS OUTP OUTN vdd 0 rx_preamp", "cw1 OUTP 0 10f", "cw2 OUTN 0 10f"]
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
               f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}", "wrdata frontend.txt v(PAD) v(VREF) v(CKD) v(SD)"]
    text = run_deck(ctx, "frontend", deck_text(ctx, "* lane: preamp and data sampler", body, control,
                                               [ctx.root / "channel/dq_pair.spice"]), ["frontend.txt"])
    gain = parse_echo(text, "preamp_gain_lf", 0.5, 100)
    delay = parse_echo(text, "preamp_delay_lf", 0.0, 0.5e-9)
    data = read_vectors(ctx, "frontend.txt", ["v(PAD)", "v(VREF)", "v(CKD)", "v(SD)"])
    try:
        offset = sampler_offset(data["time"], data["v(PAD)"] - data["v(VREF)"], data["v(CKD)"], data["v(SD)"],
                                vdd, FRONTEND_START, FRONTEND_START + 2 * OFFSET_SPAN / OFFSET_SLOPE)
    except MeasureError as error:
        raise BenchError(f"front end: {error}") from None
    return {"preamp": {"gain": gain, "delay": delay, "vref": vref}, "sampler": {"offset": offset}}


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


def sampler_offset(t, difference, clock, q, vdd, begin, turn):
    """Pad-referred threshold of a clocked sampler from an up and down ramp of the pad against Vref.

    Each rising clock edge decides one bit, read half a clock later on Q. On the way up the
    threshold lies between the last edge that read 0 and the first that read 1 (the other way
    on the way down); the offset is the mean of the two midpoints.
    """
    times, directions = crossings.threshold_crossings(t, clock, vdd / 2)
    edges = times[directions > 0]
    edges = edges[(edges >= begin) & (edges + UI < t[-1])]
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

def measure_blocks(ctx, jobs=None):
    """Every block deck at the corner, side by side; the driver feeds line B's deck."""
    jobs = parallel_runs() if jobs is None else jobs

    def driver_and_line_b():
        driver = measure_driver(ctx)
        return driver, measure_line_b(ctx, driver)

    with ThreadPoolExecutor(jobs) as pool:
        interp = pool.submit(measure_interpolator, ctx)
        delay = pool.submit(measure_delay, ctx)
        tx_path = pool.submit(measure_tx_path, ctx)
        driver = pool.submit(driver_and_line_b)
        channel = pool.submit(measure_channel, ctx)
        vref = pool.submit(measure_vref, ctx)
        frontend = pool.submit(measure_frontend, ctx)
        termination = pool.submit(measure_termination, ctx)
        blocks = {"channel": channel.result(), "delay": delay.result(), "vref": vref.result(),
                  "termination": termination.result()}
        blocks["interp"], blocks["clock"] = interp.result()
        blocks["driver"], blocks["lineb"] = driver.result()
        blocks.update(frontend.result())
        path = tx_path.result()
    blocks["tx"] = {"launch": LAUNCH, "de": path["de"], "do": path["do"],
                    "correction": launch_correction(path, blocks["delay"], ctx.vdd)}
    return blocks


def block_figures(blocks):
    """Summary figures printed by the bench."""
    delay = blocks["delay"]["clkt"]
    spread = spread_by_code(blocks)
    latency = blocks["interp"]["latency"]
    steps = np.diff(np.unwrap(latency / CLOCK_PERIOD * 2 * np.pi, period=2 * np.pi)) / (2 * np.pi) * 360
    vref = blocks["vref"]["vref"]
    driver = blocks["driver"]
    return {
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
        "lineb_ramp_ps": blocks["lineb"]["ramp"] * 1e12,
        "interp_step_min_deg": float(steps.min()),
        "interp_step_max_deg": float(steps.max()),
        "interp_drift_max_ps": blocks["interp"]["drift_max"] * 1e12,
        "clock_latency_code0_ps": latency[0] * 1e12,
        "vref_code0_v": vref[0],
        "vref_code63_v": vref[-1],
        "preamp_gain": blocks["preamp"]["gain"],
        "preamp_delay_ps": blocks["preamp"]["delay"] * 1e12,
        "clock_forward_ps": blocks["clock"]["forward"] * 1e12,
        "sampler_offset_mv": blocks["sampler"]["offset"] * 1e3,
        "de_rise_from_launch_ps": blocks["tx"]["de"][0] * 1e12,
        "de_fall_from_launch_ps": blocks["tx"]["de"][1] * 1e12,
        "do_rise_from_launch_ps": blocks["tx"]["do"][0] * 1e12,
        "do_fall_from_launch_ps": blocks["tx"]["do"][1] * 1e12,
        "tx_pad_correction_even_ps": blocks["tx"]["correction"][0] * 1e12,
        "tx_pad_correction_odd_ps": blocks["tx"]["correction"][1] * 1e12,
    }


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


def save_blocks(ctx, blocks):
    (ctx.run_dir / "blocks.json").write_text(json.dumps(plain(blocks), indent=1))


def load_blocks(path):
    """blocks.json back into the arrays that the lane uses."""
    blocks = json.loads(path.read_text())
    for table in ("clkt", "pad"):
        blocks["delay"][table] = {mode: np.asarray(rows) for mode, rows in blocks["delay"][table].items()}
    blocks["interp"]["latency"] = np.asarray(blocks["interp"]["latency"])
    blocks["vref"]["vref"] = np.asarray(blocks["vref"]["vref"])
    return blocks
