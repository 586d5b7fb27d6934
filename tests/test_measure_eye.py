import numpy as np
import pytest

from measure import MeasureError
from measure.eye import edge_reference, eye_diagram, eye_opening, eye_opening_segments
from measure.prbs import prbs7

UI = 500e-12
VREF = 0.975


def pwl_bits(levels, edges, threshold=VREF, ramp=0.1 * UI, fall_ramp=None, t0=0.0, extra=3, seed=1):
    """Piecewise-linear waveform, one level a bit, whose edge into bit k crosses threshold at edges[k]."""
    points = [(t0, levels[0])]
    for k in range(1, len(levels)):
        old, new = levels[k - 1], levels[k]
        length = ramp if fall_ramp is None or new > old else fall_ramp
        crosses = (old > threshold) != (new > threshold)
        fraction = (threshold - old) / (new - old) if crosses else 0.5
        start = edges[k] - length * fraction
        points += [(start, old), (start + length, new)]
    points.append((edges[-1] + 2 * UI, levels[-1]))
    t, v = np.array(points).T

    # Simulator-like grid: the corners plus uneven points between them
    rng = np.random.default_rng(seed)
    between = rng.uniform(t[0], t[-1], extra * len(levels))
    grid = np.unique(np.concatenate((t, between)))
    return grid, np.interp(grid, t, v)


def isi_levels(bits, one_low=1.125, one_high=1.2, zero_high=0.825, zero_low=0.75):
    """A one after a zero sits at one_low and a zero after a one at zero_high."""
    levels = []
    for k, bit in enumerate(bits):
        changed = k > 0 and bits[k - 1] != bit
        levels.append((one_low if changed else one_high) if bit else (zero_high if changed else zero_low))
    return np.array(levels)


def jittered_edges(bits, t0, rising, falling):
    """Edge into bit k at t0 + k UI, moved by rising or falling (in UI) where the bit changes."""
    edges = t0 + np.arange(len(bits)) * UI
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edges[k] += (rising if bits[k] else falling) * UI
    return edges


BITS = prbs7(160, seed=0x5A)
T0 = 1e-9


@pytest.mark.parametrize("fold_offset, centre", [(0.0, 0.5), (0.5, 0.0), (0.2, 0.3)])
def test_eye_width_and_height(fold_offset, centre):
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.15, 0.15))
    eye = eye_opening(t, v, UI, T0 + fold_offset * UI, VREF, first=4, count=150)
    assert eye.width_ui == pytest.approx(0.7, abs=1e-6)
    assert eye.height_mv == pytest.approx(300.0, abs=1e-6)
    assert eye.centre_height_mv == pytest.approx(300.0, abs=1e-6)
    assert eye.centre_phase_ui == pytest.approx(centre, abs=1e-6)
    assert eye.crossing_centre_ui == pytest.approx((centre + 0.5) % 1.0, abs=1e-6)


@pytest.mark.parametrize("rising, falling, centre", [(-0.2, 0.1, 0.45), (0.2, -0.1, 0.55)])
def test_eye_width_with_lopsided_jitter(rising, falling, centre):
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, rising, falling))
    eye = eye_opening(t, v, UI, T0, VREF, first=4, count=150)
    assert eye.width_ui == pytest.approx(0.7, abs=1e-6)
    assert eye.centre_phase_ui == pytest.approx(centre, abs=1e-6)


@pytest.mark.parametrize("one_low, zero_high", [(1.125, 0.80), (1.15, 0.825)])
def test_eye_height_takes_the_worst_level_on_either_side(one_low, zero_high):
    levels = isi_levels(BITS, one_low=one_low, zero_high=zero_high)
    t, v = pwl_bits(levels, jittered_edges(BITS, T0, -0.15, 0.15))
    eye = eye_opening(t, v, UI, T0, VREF, first=4, count=150)
    assert eye.height_mv == pytest.approx(325.0, abs=1e-6)


@pytest.mark.parametrize("rise, fall, late", [(0.9, 0.05, True), (0.05, 0.9, False)])
def test_eye_height_finds_the_best_phase(rise, fall, late):
    # A slow edge with a threshold low in the swing settles late in the bit
    # when it rises and early when it falls. The full 450 mV opens for a
    # tenth of a UI after the centre or before it.
    levels = np.where(BITS == 1, 1.2, 0.75)
    edges = T0 + np.arange(len(BITS)) * UI
    t, v = pwl_bits(levels, edges, threshold=0.84, ramp=rise * UI, fall_ramp=fall * UI)
    eye = eye_opening(t, v, UI, T0, 0.84, first=4, count=150)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)
    assert eye.height_mv == pytest.approx(450.0, abs=1e-6)
    assert eye.centre_height_mv == pytest.approx(340.0, abs=1e-6)
    assert (eye.best_phase_ui > 0.6) == late and (eye.best_phase_ui < 0.4) == (not late)


def test_eye_diagram_traces():
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.15, 0.15))
    diagram = eye_diagram(t, v, UI, T0, VREF, first=4, count=150, points_per_ui=50)
    assert diagram.phase_ui[[0, 50, 100]].tolist() == [-1.0, 0.0, 1.0]
    assert diagram.traces_v.shape == (148, 101)
    middle = diagram.traces_v[:, 50]
    assert np.all((middle >= 1.125 - 1e-9) | (middle <= 0.825 + 1e-9))


def test_edge_reference_finds_latency():
    latency = 17.3
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0 + latency * UI, -0.15, 0.15))
    reference = edge_reference(t, v, UI, T0, VREF, BITS, first=20, count=120, max_latency=40)
    assert reference.t_edge == pytest.approx(T0 + latency * UI, abs=1e-15)
    assert (reference.latency_ui, reference.errors, reference.compared) == (17, 0, 120)


def test_edge_reference_out_of_range_fails():
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0 + 17.3 * UI, -0.15, 0.15))
    with pytest.raises(MeasureError, match="lines the bits up"):
        edge_reference(t, v, UI, T0, VREF, BITS, first=20, count=120, max_latency=12)


def test_eye_fails_without_crossings():
    t = np.linspace(0, 100 * UI, 1000)
    with pytest.raises(MeasureError, match="no threshold crossing"):
        eye_opening(t, np.full_like(t, 1.2), UI, 0.0, VREF, first=2, count=50)


def test_eye_fails_outside_the_data():
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.15, 0.15))
    with pytest.raises(MeasureError, match="outside"):
        eye_opening(t, v, UI, T0, VREF, first=100, count=100)


def test_eye_fails_on_garbled_waveform():
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.15, 0.15))
    v[40] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        eye_opening(t, v, UI, T0, VREF, first=4, count=150)


def test_segments_fold_into_one_eye():
    # Two runs, each with its own lopsided jitter: the folded eye is narrower than either
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.15, 0.05))
    t2, v2 = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, -0.05, 0.15), seed=2)
    first = eye_opening(t, v, UI, T0, VREF, first=4, count=150)
    second = eye_opening(t2, v2, UI, T0, VREF, first=4, count=150)
    both = eye_opening_segments([(t, v, 4, 150), (t2, v2, 4, 150)], UI, T0, VREF)
    assert (first.width_ui, second.width_ui) == pytest.approx((0.8, 0.8), abs=1e-6)
    assert both.width_ui == pytest.approx(0.7, abs=1e-6)
    swapped = eye_opening_segments([(t2, v2, 4, 150), (t, v, 4, 150)], UI, T0, VREF)
    assert swapped.width_ui == pytest.approx(0.7, abs=1e-6)
    assert both.crossings == first.crossings + second.crossings


def test_segments_take_the_lower_height():
    t, v = pwl_bits(isi_levels(BITS), jittered_edges(BITS, T0, 0.0, 0.0))
    t2, v2 = pwl_bits(isi_levels(BITS, one_low=1.1), jittered_edges(BITS, T0, 0.0, 0.0), seed=3)
    both = eye_opening_segments([(t, v, 4, 150), (t2, v2, 4, 150)], UI, T0, VREF)
    assert both.height_mv == pytest.approx(275.0, abs=1e-6)
    with pytest.raises(MeasureError):
        eye_opening_segments([], UI, T0, VREF)
