from pathlib import Path

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError, Context
from benches.stimulus import CLOCK_PERIOD, I_START, LAUNCH, MODES, UI
from measure import MeasureError

VDD = 1.2
STEP = 2e-12


def square(t, edges, start_level=0.0, ramp=20e-12):
    """0..VDD wave toggling at each edge time (mid-ramp), linear ramps."""
    v = np.full_like(t, start_level)
    level = start_level
    for edge in edges:
        new = VDD - level
        inside = (t >= edge - ramp / 2) & (t < edge + ramp / 2)
        v[inside] = level + (new - level) * (t[inside] - (edge - ramp / 2)) / ramp
        v[t >= edge + ramp / 2] = new
        level = new
    return v


def clock_edges(first, stop, period=CLOCK_PERIOD):
    edges = []
    t = first
    while t + period / 2 < stop:
        edges += [t, t + period / 2]
        t += period
    return edges


def sampler_wave(threshold, hysteresis=1e-3, turn_back=True):
    """Clock, pad minus Vref and Q of a sampler that reads 1 above threshold (plus memory)."""
    ramp = bf.frontend_ramp()
    t = np.arange(0.0, ramp[-1][0] + 1e-9, 5e-12)
    difference = np.interp(t, [p[0] for p in ramp], [p[1] for p in ramp])
    clock_at = np.arange(I_START, t[-1] - 1e-9, CLOCK_PERIOD)
    clock = square(t, clock_edges(I_START, t[-1]))
    q_level = np.zeros_like(t)
    state = 0
    for edge in clock_at:
        x = np.interp(edge, t, difference)
        state = int(x > threshold + (hysteresis if state == 0 else -hysteresis))
        q_level[t >= edge + 100e-12] = state * VDD
    return t, difference, clock, q_level


@pytest.mark.parametrize("threshold", [3.2e-3, -2.6e-3, 0.0])
def test_sampler_offset_known_threshold(threshold):
    t, difference, clock, q = sampler_wave(threshold)
    turn = bf.FRONTEND_START + 2 * bf.OFFSET_SPAN / bf.OFFSET_SLOPE
    offset = bf.sampler_offset(t, difference, clock, q, VDD, bf.FRONTEND_START, turn)
    assert offset == pytest.approx(threshold, abs=1.1e-3)


def test_sampler_offset_refuses_a_sampler_that_never_switches():
    t, difference, clock, q = sampler_wave(50e-3)
    turn = bf.FRONTEND_START + 2 * bf.OFFSET_SPAN / bf.OFFSET_SLOPE
    with pytest.raises(MeasureError):
        bf.sampler_offset(t, difference, clock, q, VDD, bf.FRONTEND_START, turn)


def test_delay_windows_hold_each_mode_and_cover_every_code():
    windows = bf.delay_windows()
    assert sorted((code, mode) for code, mode, _ in windows) == sorted((c, m) for c in bf.CODES for m in MODES)
    modes = [mode for _, mode, _ in windows]
    assert sum(a != b for a, b in zip(modes, modes[1:])) == 2
    for (code, mode, length), previous in zip(windows, [None] + windows[:-1]):
        changed = previous is None or previous[1] != mode
        assert length == pytest.approx(3 * CLOCK_PERIOD if changed else 2 * CLOCK_PERIOD)


def delay_waves(clkt_delay, pad_extra, buffer_delay=150e-12):
    """I, CLKT and PAD for the delay windows; CLKT follows I by clkt_delay(code, mode, edge)."""
    windows = bf.delay_windows()
    start = I_START + 4 * CLOCK_PERIOD + 0.1e-9
    changes_at = start + np.concatenate(([0.0], np.cumsum([length for _, _, length in windows])))
    t = np.arange(0.0, changes_at[-1] + CLOCK_PERIOD + 0.05e-9, STEP)
    i_edges = [e + buffer_delay for e in clock_edges(I_START, t[-1])]
    clkt_edges, pad_edges = [], []
    for n, edge in enumerate(i_edges):
        # the setting in force when the I edge is launched
        index = np.searchsorted(changes_at, edge, side="right") - 1
        code, mode, _ = windows[min(max(index, 0), len(windows) - 1)]
        delay = clkt_delay(code, mode, n % 2)
        clkt_edges.append(edge + delay)
        pad_edges.append(edge + delay + pad_extra)
    return (t, square(t, i_edges), square(t, clkt_edges), 0.75 + 0.45 / VDD * square(t, pad_edges),
            windows, changes_at)


def test_delay_tables_known_delays():
    def clkt_delay(code, mode, edge):
        return 250e-12 + {"even": 0.0, "static": 7e-12, "odd": 14e-12}[mode] * code + 3e-12 * edge

    t, i_wave, clkt, pad, windows, changes_at = delay_waves(clkt_delay, 120e-12)
    tables = bf.delay_tables(t, i_wave, clkt, pad, VDD, windows, changes_at)
    assert tables["clkt"]["odd"][9, 0] == pytest.approx(250e-12 + 126e-12, abs=0.5e-12)
    assert tables["clkt"]["odd"][9, 1] == pytest.approx(250e-12 + 129e-12, abs=0.5e-12)
    assert tables["clkt"]["even"][9, 0] == pytest.approx(250e-12, abs=0.5e-12)
    assert tables["clkt"]["static"][4, 1] == pytest.approx(250e-12 + 28e-12 + 3e-12, abs=0.5e-12)
    # pad from the I_IN edge: buffer, CLKT and the 2:1 stage with the driver
    assert tables["pad"]["static"][0, 0] == pytest.approx(150e-12 + 250e-12 + 120e-12, abs=0.5e-12)
    spread = bf.spread_by_code({"delay": tables})
    assert spread[9] == pytest.approx(126e-12, abs=0.5e-12) and spread[0] == pytest.approx(0.0, abs=0.5e-12)


def test_delay_tables_read_a_transmit_path_longer_than_a_clock():
    # 700 ps to CLKT and 750 ps more to the pad: the pad edge comes 1.6 ns after I_IN, so the first
    # pad edge after the buffered I edge is the one launched a clock earlier
    t, i_wave, clkt, pad, windows, changes_at = delay_waves(
        lambda code, mode, edge: 700e-12 + (10e-12 * code if mode == "odd" else 0.0), 750e-12)
    tables = bf.delay_tables(t, i_wave, clkt, pad, VDD, windows, changes_at)
    assert tables["pad"]["odd"][9, 0] == pytest.approx(150e-12 + 790e-12 + 750e-12, abs=0.5e-12)
    assert tables["pad"]["even"][0, 1] == pytest.approx(150e-12 + 700e-12 + 750e-12, abs=0.5e-12)


def test_delay_tables_refuse_a_missing_clkt_edge():
    t, i_wave, clkt, pad, windows, changes_at = delay_waves(lambda code, mode, edge: 250e-12, 120e-12)
    clkt[(t > changes_at[5]) & (t < changes_at[6])] = 0.0
    with pytest.raises(BenchError):
        bf.delay_tables(t, i_wave, clkt, pad, VDD, windows, changes_at)


def half_rate_wave(bits, parity, rise, fall, corrupt=None):
    t = np.arange(0.0, LAUNCH + len(bits) * UI + 1e-9, STEP)
    i_wave = square(t, [e + 0.2e-9 for e in clock_edges(I_START, t[-1])])
    slots = np.arange(parity, len(bits), 2)
    edges, level = [], bits[slots[0]]
    for slot in slots[1:]:
        if bits[slot] != level:
            edges.append(LAUNCH + slot * UI + (rise if bits[slot] else fall))
            level = bits[slot]
    stream_bits = list(bits)
    if corrupt is not None:
        stream_bits[corrupt] ^= 1
    first = LAUNCH + slots[0] * UI + fall - 1e-9
    wave = square(t, [first] + edges if bits[slots[0]] else edges, start_level=0.0)
    return t, i_wave, wave


@pytest.mark.parametrize("parity", [0, 1])
def test_half_rate_edges_known_offsets(parity):
    bits = bf.tx_path_bits()
    t, i_wave, wave = half_rate_wave(bits, parity, -1.62e-9, -1.57e-9)
    rise, fall = bf.half_rate_edges(t, i_wave, wave, bits, parity, VDD)
    assert rise == pytest.approx(-1.62e-9, abs=1e-12)
    assert fall == pytest.approx(-1.57e-9, abs=1e-12)


def test_half_rate_edges_refuse_a_stream_of_other_bits():
    bits = bf.tx_path_bits()
    t, i_wave, wave = half_rate_wave(bits, 0, -1.62e-9, -1.57e-9)
    flipped = bits.copy()
    flipped[0::2] = 1 - flipped[0::2]
    with pytest.raises(MeasureError):
        bf.half_rate_edges(t, i_wave, wave, flipped, 0, VDD)
    with pytest.raises(MeasureError):
        bf.half_rate_edges(t, i_wave, np.zeros_like(wave), bits, 0, VDD)


def test_tx_path_bits_toggle_both_streams_both_ways():
    bits = bf.tx_path_bits()
    for parity in (0, 1):
        steps = np.diff(bits[parity::2].astype(int))
        assert np.sum(steps > 0) >= 2 and np.sum(steps < 0) >= 2


def test_interpolator_walks_read_every_code_once():
    walks = bf.interpolator_walks()
    read = [code for walk in walks for code in walk[bf.INTERP_LEAD_IN:]]
    assert sorted(read) == list(range(64))
    for walk in walks:
        assert all((b - a) % 64 == 1 for a, b in zip(walk, walk[1:]))


def test_interpolator_latency_takes_out_the_drift():
    walks = bf.interpolator_walks()
    steps = len(walks[0])
    changes_at = 7e-9 + bf.INTERP_WINDOW * np.arange(steps + 1)
    t = np.arange(0.0, changes_at[-1] + 0.05e-9, STEP)
    pad_edges = clock_edges(I_START + 0.3e-9, t[-1] + 2e-9)
    pad = square(t, pad_edges) - VDD / 2
    truth = 100e-12 + np.arange(64) * 1e-9 / 64

    def drift(time):
        return 40e-12 * np.exp(-(time - 7e-9) / 10e-9)

    def clock_for(codes_by_window):
        # phase kept continuous across the 63 to 0 step, as a stepped interpolator moves
        latency = truth[codes_by_window]
        latency = latency + 1e-9 * np.concatenate(([0], np.cumsum(np.diff(latency) < -0.5e-9)))
        edges = []
        for rise in pad_edges[0::2]:
            for window in range(steps):
                edge = rise + latency[window] + drift(rise)
                if changes_at[window] <= edge < changes_at[window + 1] or (window == 0 and edge < changes_at[0]):
                    edges += [edge, edge + UI]
                    break
        return square(t, edges)

    clocks = {"r": clock_for(np.zeros(steps, dtype=int))}
    for w, walk in enumerate(walks):
        clocks[f"w{w}"] = clock_for(np.asarray(walk))
    result = bf.interpolator_latency(t, pad, clocks, walks, changes_at, VDD)
    # latencies are folded into one clock; a step of the drift between the reference's and a
    # walker's pad edge (up to 1 ns apart) is what remains
    settled = drift(changes_at[-1] - 2 * CLOCK_PERIOD)
    error = bf.wrap(result["latency"] - truth - settled, 1e-9)
    assert np.all(np.abs(error) < 5e-12)
    assert np.all((result["latency"] >= 0) & (result["latency"] < 1e-9))
    assert result["drift_max"] > 10e-12


def test_circular_mean_and_wrap():
    assert bf.circular_mean([100e-12, 140e-12], 1e-9) == pytest.approx(120e-12)
    assert bf.wrap(0.6e-9, 1e-9) == pytest.approx(-0.4e-9)


def test_clock_forward_adds_stages_longer_than_a_clock_together():
    t = np.arange(0.0, 12e-9, STEP)
    sources = clock_edges(I_START, 14e-9)
    i_wave = square(t, [e + 0.25e-9 for e in sources])
    tx_pair = square(t, [e + 0.31e-9 for e in sources]) - VDD / 2
    rx_pair = square(t, [e + 1.02e-9 for e in sources]) - VDD / 2
    assert bf.clock_forward(t, i_wave, tx_pair, rx_pair, VDD, 8e-9) == pytest.approx(1.02e-9, abs=0.5e-12)
    with pytest.raises(BenchError):
        bf.clock_forward(t, i_wave, np.zeros_like(t) - 0.1, rx_pair, VDD, 8e-9)


def test_last_clock_edge_reads_the_one_edge_of_the_clock():
    assert bf.last_clock_edge(np.array([1.2e-9, 2.2e-9, 3.2e-9]), 3.0e-9, 0) == pytest.approx(2.2e-9)


def test_last_clock_edge_takes_the_later_of_two_edges_a_clock_apart():
    rises = np.array([2.001e-9, 2.986e-9])
    assert bf.last_clock_edge(rises, 3.0e-9, 0) == pytest.approx(2.986e-9)


@pytest.mark.parametrize("rises", [np.array([2.3e-9, 2.6e-9]), np.array([0.5e-9, 3.5e-9]),
                                   np.array([2.1e-9, 2.4e-9, 2.9e-9])])
def test_last_clock_edge_fails_on_a_runt_or_no_edge(rises):
    with pytest.raises(BenchError):
        bf.last_clock_edge(rises, 3.0e-9, 0)


def termination_sweep(resistance, to=VDD):
    pad = np.linspace(VDD - bf.TERMINATION_SPAN, VDD, bf.TERMINATION_POINTS)
    return pad, (to - pad) / resistance


@pytest.mark.parametrize("resistance", [50.0, 100.0, 37.3])
def test_termination_impedance_known_resistor(resistance):
    assert bf.termination_impedance(*termination_sweep(resistance), VDD) == pytest.approx(resistance, rel=1e-9)


@pytest.mark.parametrize("case", ["current reversed", "to VSS", "to half VDD", "bent", "not finite", "two points"])
def test_termination_impedance_refuses_a_bad_sweep(case):
    pad, current = termination_sweep(50.0)
    if case == "current reversed":
        current = -current
    elif case == "to VSS":
        pad, current = termination_sweep(50.0, to=0.0)
    elif case == "to half VDD":
        pad, current = termination_sweep(50.0, to=VDD / 2)
    elif case == "bent":
        current = current * (1 + 0.5 * (VDD - pad))
    elif case == "not finite":
        current[3] = np.nan
    else:
        pad, current = pad[:2], current[:2]
    with pytest.raises(BenchError):
        bf.termination_impedance(pad, current, VDD)


def termination_context(tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return Context(root=Path(bf.__file__).resolve().parent.parent, header=header, netlist=netlist,
                   run_dir=tmp_path, vdd=VDD, corner="known")


@pytest.mark.parametrize("cells, resistance", [
    ("r1 VDD PAD 75", 75.0),
    ("r1 VDD PAD 100\nr2 PAD VDD 100", 50.0),
])
def test_termination_deck_reads_a_known_resistor(tmp_path, cells, resistance):
    ctx = termination_context(tmp_path, f".subckt rx_termination PAD VDD VSS\n{cells}\n.ends\n")
    assert bf.measure_termination(ctx)["impedance"] == pytest.approx(resistance, rel=1e-4)


def test_termination_deck_fails_on_a_termination_to_vss(tmp_path):
    ctx = termination_context(tmp_path, ".subckt rx_termination PAD VDD VSS\nr1 PAD VSS 50\n.ends\n")
    with pytest.raises(BenchError, match="not at VDD"):
        bf.measure_termination(ctx)


def test_termination_deck_fails_without_the_block(tmp_path):
    ctx = termination_context(tmp_path, ".subckt other PAD VDD VSS\nr1 VDD PAD 50\n.ends\n")
    with pytest.raises(BenchError, match="termination.sp"):
        bf.measure_termination(ctx)
