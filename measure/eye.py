"""Eye opening of a sampled waveform folded on the unit interval."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, as_waveform
from measure.bits import align, sample_bits
from measure.crossings import threshold_crossings


@dataclass(frozen=True)
class Eye:
    """Eye opening; phases are in UI after t_ref, folded into [0, 1)."""

    width_ui: float
    height_mv: float
    best_phase_ui: float
    centre_phase_ui: float
    centre_height_mv: float
    crossing_centre_ui: float
    crossings: int


@dataclass(frozen=True)
class EyeDiagram:
    """An eye and its traces, two UI each, centred on the eye centre."""

    eye: Eye
    phase_ui: np.ndarray
    traces_v: np.ndarray


def fold_window(t, ui, t_ref, first, count):
    """Return the start and stop time of bits first..first+count-1 after checking they lie in the data."""
    if ui <= 0 or count < 1:
        raise MeasureError(f"bad fold: UI {ui} s, {count} bits")
    t_start = t_ref + first * ui
    t_stop = t_start + count * ui
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"bits {first} to {first + count - 1} ({t_start:.4g} to {t_stop:.4g} s) "
                           f"lie outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return t_start, t_stop


def horizontal_opening(phases):
    """Return the widest gap between folded crossing phases (in UI) and the phase where it starts."""
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
    widest = int(np.argmax(gaps))
    return float(gaps[widest]), float(ordered[widest])


def eye_opening(t, v, ui, t_ref, threshold, first, count, points=101):
    """Return eye width in UI and height in mV of bits first..first+count-1, folded modulo ui from t_ref."""
    return eye_opening_segments([(t, v, first, count)], ui, t_ref, threshold, points)


def eye_opening_segments(segments, ui, t_ref, threshold, points=101):
    """Return the eye of several runs folded together, each given as (t, v, first, count).

    Every run must place bit k at t_ref + k*ui, as runs of one deck with different patterns do.
    """
    if not segments:
        raise MeasureError("no waveform to fold")
    folded = []
    phases = []
    for t, v, first, count in segments:
        t, v = as_waveform(t, v)
        t_start, t_stop = fold_window(t, ui, t_ref, first, count)
        times, _ = threshold_crossings(t, v, threshold, t_start, t_stop)
        if times.size == 0:
            raise MeasureError(f"no threshold crossing at {threshold} V in bits {first} to {first + count - 1}")
        phases.append(((times - t_ref) / ui) % 1.0)
        folded.append((t, v, first, count, t_start, t_stop))

    # Width: the crossing cluster is the circle minus the widest gap, so a
    # cluster that straddles the fold is handled without a special case.
    phases = np.concatenate(phases)
    width, gap_start = horizontal_opening(phases)

    # Height across the opening, one row a bit. No crossing lies inside the
    # opening, so each row stays on one side of the threshold.
    offsets = gap_start + width * np.arange(1, points + 1) / (points + 1)
    rows = []
    for t, v, first, count, t_start, t_stop in folded:
        slots = np.arange(first - 1, first + count)
        slots = slots[(t_ref + (slots + gap_start) * ui >= t_start)
                      & (t_ref + (slots + gap_start + width) * ui <= t_stop)]
        rows.append(np.interp(t_ref + (slots[:, None] + offsets[None, :]) * ui, t, v))
    samples = np.concatenate(rows)
    if samples.shape[0] == 0:
        raise MeasureError("no whole bit inside the fold window")
    centre = points // 2
    ones = samples[:, centre] > threshold
    if ones.all() or not ones.any():
        raise MeasureError("the eye holds only ones or only zeros")
    opening = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    best = int(np.argmax(opening))

    return Eye(width_ui=width, height_mv=float(opening[best]) * 1e3,
               best_phase_ui=float(offsets[best] % 1.0),
               centre_phase_ui=float(offsets[centre] % 1.0),
               centre_height_mv=float(opening[centre]) * 1e3,
               crossing_centre_ui=float((offsets[centre] + 0.5) % 1.0),
               crossings=int(phases.size))


def eye_diagram(t, v, ui, t_ref, threshold, first, count, points_per_ui=100):
    """Return the eye and its folded traces for a plot, phase in UI from the eye centre."""
    t, v = as_waveform(t, v)
    eye = eye_opening(t, v, ui, t_ref, threshold, first, count)
    t_start, t_stop = fold_window(t, ui, t_ref, first, count)

    phase = np.linspace(-1.0, 1.0, 2 * points_per_ui + 1)
    slots = np.arange(first - 1, first + count)
    centres = t_ref + (slots + eye.centre_phase_ui) * ui
    slots = slots[(centres - ui >= t_start) & (centres + ui <= t_stop)]
    centres = t_ref + (slots + eye.centre_phase_ui) * ui
    traces = np.interp(centres[:, None] + phase[None, :] * ui, t, v)
    return EyeDiagram(eye=eye, phase_ui=phase, traces_v=traces)


@dataclass(frozen=True)
class EdgeReference:
    """Where the edge into sent bit 0 crosses, and the comparison that placed it."""

    t_edge: float
    latency_ui: int
    errors: int
    compared: int


def edge_reference(t, v, ui, t_ref, threshold, sent, first, count, max_latency, band=0.05):
    """Return the crossing time of the edge into sent bit 0, which lies 0 to max_latency UI after t_ref."""
    t, v = as_waveform(t, v)
    eye = eye_opening(t, v, ui, t_ref, threshold, first, count)

    # Decide every whole bit at the eye centre
    t_start, t_stop = fold_window(t, ui, t_ref, first, count)
    slots = np.arange(first - 1, first + count + 1)
    instants = t_ref + (slots + eye.centre_phase_ui) * ui
    keep = (instants >= t_start) & (instants < t_stop)
    slots, instants = slots[keep], instants[keep]
    received = sample_bits(t, v, instants, threshold, band)

    # received[j] is slot slots[0] + j, carrying sent[j - lag]. Keep
    # max_latency under the pattern period, or a whole period can alias.
    result = align(sent, received, max_lag=max_latency - slots[0], min_lag=-slots[0],
                   min_overlap=min(64, received.size))
    if 4 * result.errors > result.compared:
        raise MeasureError(f"no latency up to {max_latency} UI lines the bits up: best has "
                           f"{result.errors} errors in {result.compared}")
    latency = int(slots[0] + result.lag)
    t_edge = t_ref + (latency + eye.centre_phase_ui - 0.5) * ui
    return EdgeReference(t_edge=float(t_edge), latency_ui=latency, errors=result.errors,
                         compared=result.compared)
