import numpy as np
import pytest

from benches import lane_deck
from benches.runner import BenchError
from benches.stimulus import LAUNCH, UI
from test_measure_eye import pwl_bits

VREF = 0.975
LATENCY = 4.3


def pad_wave(run, delays_ps, t_edge):
    """Receiver pad of line A for a segment: edge into bit k at t_edge + k UI, moved by its mode."""
    edges = t_edge + np.arange(len(run.bits_a)) * UI
    for k in range(1, len(run.bits_a)):
        if run.bits_a[k] == run.bits_a[k - 1]:
            continue
        if run.bits_b[k] == run.bits_b[k - 1]:
            mode = "static"
        else:
            mode = "even" if run.bits_b[k] == run.bits_a[k] else "odd"
        edges[k] += delays_ps[mode] * 1e-12
    return pwl_bits(np.where(run.bits_a == 1, 1.2, 0.75), edges, ramp=0.15 * UI, t0=0.0)


def measured(name, start, delays_ps, current=-20e-3):
    run = lane_deck.segment(name, {"dc": 4, "pc": 10, "vc": 39}, start, 8, 8, 6e-9)
    t_edge = LAUNCH + LATENCY * UI
    t, v = pad_wave(run, delays_ps, t_edge)
    stop = t[-1]
    data = {"time": t, "v(PAD_A_RX)": v, "v(VREF)": np.full_like(t, VREF),
            "i(vtx)": np.full_like(t, current), "i(vrx)": np.full_like(t, current / 2)}
    return lane_deck.Measured(run, data, stop, 0, 0, run.first, run.count - 8)


def test_pad_eye_and_clusters_over_both_segments():
    first = measured("trained0", 0, {"even": 12.0, "static": 0.0, "odd": -12.0})
    second = measured("trained1", 64, {"even": 20.0, "static": 0.0, "odd": -4.0})
    opening, t_edge, threshold = lane_deck.pad_eye([first, second])
    assert threshold == pytest.approx(VREF)
    assert opening.width_ui == pytest.approx(1 - 32e-12 / UI, abs=2e-3)
    assert t_edge == pytest.approx(LAUNCH + LATENCY * UI, abs=20e-12)
    clusters = lane_deck.crossing_clusters([first, second], LAUNCH + LATENCY * UI, threshold)
    even = clusters.clusters["even"]
    assert 12.0 < even.centre_ps < 20.0
    assert clusters.spread_ps == pytest.approx(clusters.clusters["even"].centre_ps
                                               - clusters.clusters["odd"].centre_ps)
    swapped = lane_deck.crossing_clusters([second, first], LAUNCH + LATENCY * UI, threshold)
    assert swapped.spread_ps == pytest.approx(clusters.spread_ps)


def test_pad_eye_refuses_segments_a_ui_apart():
    first = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0})
    second = measured("trained1", 64, {"even": 0.0, "static": 0.0, "odd": 0.0})
    second.data["time"] = second.data["time"] + UI
    with pytest.raises(BenchError):
        lane_deck.pad_eye([first, second])


def test_segment_energy_adds_both_supplies():
    m = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0}, current=-20e-3)
    energies, bits = lane_deck.segment_energy(m, 1.2)
    # 24 mW at the TX supply and 12 mW at the RX supply: 12 and 6 pJ a bit
    assert energies[0] / bits == pytest.approx(12e-12, rel=1e-9)
    assert energies[1] / bits == pytest.approx(6e-12, rel=1e-9)
    assert round(bits) % 8 == 0 and bits > 64
    m.data["i(vrx)"] = np.full_like(m.data["time"], 1e-3)
    with pytest.raises(BenchError):
        lane_deck.segment_energy(m, 1.2)
