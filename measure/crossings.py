"""Threshold crossings and the crossing clusters of the pad by coupling mode."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, as_waveform

MODES = ("even", "static", "odd")


def threshold_crossings(t, v, threshold, t_start=None, t_stop=None):
    """Return times and directions (+1 rising, -1 falling) of threshold crossings in [t_start, t_stop)."""
    t, v = as_waveform(t, v)
    t_start = t[0] if t_start is None else t_start
    t_stop = t[-1] if t_stop is None else t_stop
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is empty or outside "
                           f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")

    # Linear between simulator points
    above = v > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    times = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[index + 1], 1, -1)

    inside = (times >= t_start) & (times < t_stop)
    return times[inside], directions[inside]


def transition_modes(bits_a, bits_b, first, count):
    """Return the slots in [first, first+count) where line A changes and the mode of each."""
    bits_a = np.asarray(bits_a)
    bits_b = np.asarray(bits_b)
    if first < 1 or first + count > min(len(bits_a), len(bits_b)):
        raise MeasureError(f"slots {first} to {first + count - 1} need a previous bit on both lines "
                           f"({len(bits_a)} bits on A, {len(bits_b)} on B)")

    slots = np.arange(first, first + count)
    slots = slots[bits_a[slots] != bits_a[slots - 1]]
    b_changes = bits_b[slots] != bits_b[slots - 1]
    same = bits_b[slots] == bits_a[slots]
    modes = np.where(~b_changes, "static", np.where(same, "even", "odd"))
    return slots, modes


@dataclass(frozen=True)
class Cluster:
    """Crossings of one mode, centre in ps from the expected edge."""

    mode: str
    count: int
    centre_ps: float


@dataclass(frozen=True)
class CrossingClusters:
    """Crossing clusters of line A by mode and the spread between their centres."""

    clusters: dict
    spread_ps: float
    offsets_ps: np.ndarray
    modes: np.ndarray


def edge_offsets(t, v, threshold, ui, t_edge, bits, first, count, slot_delay=(0.0, 0.0)):
    """Return the slots in [first, first+count) where the line changes and each edge's offset in seconds.

    The edge into slot k is expected at t_edge + k*ui + slot_delay[k % 2], and exactly one
    crossing of the right direction must lie within half a UI of it.
    """
    t, v = as_waveform(t, v)
    bits = np.asarray(bits)
    if first < 1 or first + count > len(bits):
        raise MeasureError(f"slots {first} to {first + count - 1} need a previous bit ({len(bits)} bits)")
    slots = np.arange(first, first + count)
    slots = slots[bits[slots] != bits[slots - 1]]
    if slots.size == 0:
        raise MeasureError("the line has no transition in the window")

    expected = t_edge + slots * ui + np.asarray(slot_delay, dtype=float)[slots % 2]
    times, directions = threshold_crossings(t, v, threshold, max(t[0], expected.min() - ui / 2),
                                            min(t[-1], expected.max() + ui / 2))
    rising = bits[slots] == 1
    lower = np.searchsorted(times, expected - ui / 2, side="left")
    upper = np.searchsorted(times, expected + ui / 2, side="left")
    offsets = np.empty(slots.size)
    for n, slot in enumerate(slots):
        found = upper[n] - lower[n]
        if found != 1:
            raise MeasureError(f"edge into bit {slot} expected at {expected[n]:.5g} s "
                               f"crosses the threshold {found} times within half a UI")
        if directions[lower[n]] != (1 if rising[n] else -1):
            raise MeasureError(f"edge into bit {slot} at {times[lower[n]]:.5g} s runs the wrong way")
        offsets[n] = times[lower[n]] - expected[n]
    return slots, offsets


def crossing_clusters(t, v, threshold, ui, t_edge, bits_a, bits_b, first=1, count=None):
    """Return the per-mode crossing clusters of line A, whose edge into bit k is expected at t_edge + k*ui."""
    if count is None:
        count = min(len(bits_a), len(bits_b)) - first
    slots, modes = transition_modes(bits_a, bits_b, first, count)
    if slots.size == 0:
        raise MeasureError("line A has no transition in the window")
    _, offsets = edge_offsets(t, v, threshold, ui, t_edge, bits_a, first, count)
    return clusters_from_offsets(offsets * 1e12, modes)


def clusters_from_offsets(offsets_ps, modes):
    """Clusters by mode and the spread between their centres, from edge offsets and their modes."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    modes = np.asarray(modes)
    if offsets_ps.shape != modes.shape:
        raise MeasureError(f"{offsets_ps.size} offsets for {modes.size} modes")
    missing = [mode for mode in MODES if not np.any(modes == mode)]
    if missing:
        raise MeasureError(f"no transition of mode {', '.join(missing)} in the window")
    clusters = {}
    for mode in MODES:
        chosen = offsets_ps[modes == mode]
        clusters[mode] = Cluster(mode=mode, count=int(chosen.size), centre_ps=float(chosen.mean()))
    centres = [cluster.centre_ps for cluster in clusters.values()]
    return CrossingClusters(clusters=clusters, spread_ps=max(centres) - min(centres),
                            offsets_ps=offsets_ps, modes=modes)


def spread_cut_pct(spread_code0_ps, spread_ps):
    """Return how much a crossing spread is cut against the spread at code zero, in percent."""
    if not spread_code0_ps > 0:
        raise MeasureError(f"code-zero spread must be positive, got {spread_code0_ps} ps")
    if spread_ps < 0:
        raise MeasureError(f"a spread cannot be negative, got {spread_ps} ps")
    return 100.0 * (1.0 - spread_ps / spread_code0_ps)
