from pathlib import Path

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError, Context
from benches.stimulus import CLOCK_PERIOD, I_START, LAUNCH, MODES, UI
from measure import MeasureError
from waves import square

VDD = 1.2
STEP = 2e-12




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


def test_wrap():
    assert bf.wrap(0.6e-9, 1e-9) == pytest.approx(-0.4e-9)
    assert bf.wrap(-0.45e-9, 1e-9) == pytest.approx(-0.45e-9)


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
