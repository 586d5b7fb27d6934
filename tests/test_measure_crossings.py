import numpy as np
import pytest

from measure import MeasureError
from measure.crossings import (clusters_from_offsets, crossing_clusters, edge_offsets, spread_cut_pct,
                                threshold_crossings, transition_modes)
from measure.eye import edge_reference
from measure.prbs import sent_bits
from test_measure_eye import UI, VREF, pwl_bits

LINE_A = sent_bits(seed=0x21, periods=1, preamble=8, flush=8).bits
LINE_B = sent_bits(seed=0x6C, periods=1, preamble=8, flush=8).bits
T_EDGE = 2e-9


def mode_names(bits_a, bits_b):
    """Mode of every slot, worked out bit by bit."""
    names = {}
    for k in range(1, len(bits_a)):
        if bits_a[k] == bits_a[k - 1]:
            continue
        if bits_b[k] == bits_b[k - 1]:
            names[k] = "static"
        else:
            names[k] = "even" if bits_b[k] == bits_a[k] else "odd"
    return names


def line_a(delays_ps, t_edge=T_EDGE):
    """Pad waveform of line A, each edge moved by the delay of its mode."""
    edges = t_edge + np.arange(len(LINE_A)) * UI
    for k, mode in mode_names(LINE_A, LINE_B).items():
        edges[k] += delays_ps[mode] * 1e-12
    return pwl_bits(np.where(LINE_A == 1, 1.2, 0.75), edges, ramp=0.15 * UI)


def test_modes_match_the_definition():
    slots, modes = transition_modes(LINE_A, LINE_B, 1, len(LINE_A) - 1)
    assert dict(zip(slots.tolist(), modes.tolist())) == mode_names(LINE_A, LINE_B)
    assert set(modes) == {"even", "static", "odd"}


def test_threshold_crossings_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, directions = threshold_crossings(t, v, 0.25)
    assert times.tolist() == [0.25, 2.75]
    assert directions.tolist() == [1, -1]


@pytest.mark.parametrize("delays, spread", [
    ({"even": 30.0, "static": 0.0, "odd": -30.0}, 60.0),
    ({"even": -20.0, "static": 5.0, "odd": 40.0}, 60.0),
    ({"even": 40.0, "static": 0.0, "odd": -10.0}, 50.0),
    ({"even": 0.0, "static": -25.0, "odd": 10.0}, 35.0),
])
def test_cluster_centres_by_mode(delays, spread):
    t, v = line_a(delays)
    result = crossing_clusters(t, v, VREF, UI, T_EDGE, LINE_A, LINE_B)
    names = list(mode_names(LINE_A, LINE_B).values())
    for mode, delay in delays.items():
        assert result.clusters[mode].centre_ps == pytest.approx(delay, abs=1e-6)
        assert result.clusters[mode].count == names.count(mode)
    assert result.spread_ps == pytest.approx(spread, abs=1e-6)


def test_inverted_neighbour_swaps_even_and_odd():
    t, v = line_a({"even": 30.0, "static": 0.0, "odd": -30.0})
    result = crossing_clusters(t, v, VREF, UI, T_EDGE, LINE_A, 1 - LINE_B)
    assert result.clusters["even"].centre_ps == pytest.approx(-30.0, abs=1e-6)
    assert result.clusters["odd"].centre_ps == pytest.approx(30.0, abs=1e-6)
    assert result.clusters["static"].centre_ps == pytest.approx(0.0, abs=1e-6)


def test_edges_matched_within_half_a_ui():
    t, v = line_a({"even": 30.0, "static": 0.0, "odd": -30.0})
    result = crossing_clusters(t, v, VREF, UI, T_EDGE - 0.35 * UI, LINE_A, LINE_B)
    assert result.clusters["static"].centre_ps == pytest.approx(175.0, abs=1e-6)
    assert result.spread_ps == pytest.approx(60.0, abs=1e-6)


def test_edge_reference_feeds_the_clusters():
    t, v = line_a({"even": 30.0, "static": 0.0, "odd": -30.0}, t_edge=T_EDGE + 7 * UI)
    reference = edge_reference(t, v, UI, T_EDGE, VREF, LINE_A, first=10, count=120, max_latency=20)
    result = crossing_clusters(t, v, VREF, UI, reference.t_edge, LINE_A, LINE_B, first=8, count=127)
    assert reference.t_edge == pytest.approx(T_EDGE + 7 * UI, abs=1e-15)
    assert result.spread_ps == pytest.approx(60.0, abs=1e-6)


def test_edge_reference_a_bit_off_fails():
    t, v = line_a({"even": 30.0, "static": 0.0, "odd": -30.0})
    with pytest.raises(MeasureError):
        crossing_clusters(t, v, VREF, UI, T_EDGE + UI, LINE_A, LINE_B, first=1, count=130)


def test_missing_edge_fails():
    bits = LINE_A.copy()
    slot = np.flatnonzero(bits[20:] != bits[19:-1])[0] + 20
    bits[slot] = bits[slot - 1]
    t, v = pwl_bits(np.where(bits == 1, 1.2, 0.75), T_EDGE + np.arange(len(bits)) * UI)
    with pytest.raises(MeasureError, match="crosses the threshold 0 times|wrong way"):
        crossing_clusters(t, v, VREF, UI, T_EDGE, LINE_A, LINE_B)


def test_glitch_on_an_edge_fails():
    t, v = line_a({"even": 0.0, "static": 0.0, "odd": 0.0})
    slot = np.flatnonzero(LINE_A[30:] != LINE_A[29:-1])[0] + 30
    glitch = T_EDGE + (slot + 0.3) * UI + np.array([-1e-12, 0.0, 1e-12])
    spike = np.interp(glitch, t, v)
    spike[1] = 0.6 if LINE_A[slot] == 1 else 1.3
    order = np.argsort(np.concatenate((t, glitch)))
    t, v = np.concatenate((t, glitch))[order], np.concatenate((v, spike))[order]
    with pytest.raises(MeasureError, match="3 times"):
        crossing_clusters(t, v, VREF, UI, T_EDGE, LINE_A, LINE_B)


def test_missing_mode_fails():
    t, v = line_a({"even": 0.0, "static": 0.0, "odd": 0.0})
    with pytest.raises(MeasureError, match="mode static, odd"):
        crossing_clusters(t, v, VREF, UI, T_EDGE, LINE_A, LINE_A)


def test_spread_cut():
    assert spread_cut_pct(60.0, 12.0) == pytest.approx(80.0)
    assert spread_cut_pct(12.0, 60.0) == pytest.approx(-400.0)
    assert spread_cut_pct(60.0, 0.0) == pytest.approx(100.0)


@pytest.mark.parametrize("code0, code", [(0.0, 5.0), (-10.0, 5.0), (10.0, -1.0)])
def test_spread_cut_refuses_bad_spreads(code0, code):
    with pytest.raises(MeasureError):
        spread_cut_pct(code0, code)


def test_edge_offsets_per_parity_delay():
    delays = {"even": 0.0, "static": 0.0, "odd": 0.0}
    t, v = line_a(delays, T_EDGE + 30e-12)
    slots, offsets = edge_offsets(t, v, VREF, UI, T_EDGE, LINE_A, 1, len(LINE_A) - 2, slot_delay=(30e-12, 10e-12))
    assert np.allclose(offsets[slots % 2 == 0], 0.0, atol=0.2e-12)
    assert np.allclose(offsets[slots % 2 == 1], 20e-12, atol=0.2e-12)
    assert set(slots.tolist()) == set(k for k in range(1, len(LINE_A) - 1) if LINE_A[k] != LINE_A[k - 1])


def test_edge_offsets_refuse_a_launch_a_clock_away():
    t, v = line_a({"even": 0.0, "static": 0.0, "odd": 0.0})
    with pytest.raises(MeasureError):
        edge_offsets(t, v, VREF, UI, T_EDGE + 2 * UI, LINE_A, 1, len(LINE_A) - 4)


def test_clusters_from_offsets_both_orders():
    modes = np.array(["even", "odd", "static", "even", "odd"])
    clusters = clusters_from_offsets([10.0, -8.0, 1.0, 12.0, -10.0], modes)
    assert clusters.spread_ps == pytest.approx(20.0)
    assert clusters.clusters["even"].centre_ps == pytest.approx(11.0)
    swapped = clusters_from_offsets([-10.0, 8.0, 1.0, -12.0, 10.0], modes)
    assert swapped.spread_ps == pytest.approx(20.0)
    assert swapped.clusters["odd"].centre_ps == pytest.approx(9.0)
    with pytest.raises(MeasureError):
        clusters_from_offsets([1.0, 2.0], modes)
    with pytest.raises(MeasureError):
        clusters_from_offsets([1.0, 2.0], np.array(["even", "odd"]))
