"""Where a sampler's instants sit in the eye of the bits it decides."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, as_waveform
from measure.crossings import edge_offsets, threshold_crossings
from measure.eye import edge_reference

# Instants of one sampler come once a clock; more scatter than this is not one sampler
SCATTER_UI = 0.25


@dataclass(frozen=True)
class SamplingOffset:
    """Mean sampling instant against the centre of the eye of the bits it decides.

    offset_s is the instant minus the eye centre, within half a UI. The eye of one parity spans
    from the latest crossing into a bit of that parity to the earliest crossing out of one, and
    centre_ui and width_ui give it in UI from the nominal edge into the bit.
    """

    offset_s: float
    parity: int
    centre_ui: float
    width_ui: float
    instants: int
    t_edge: float


def clock_instants(t, clock, level, aperture):
    """Rising crossings of a sampler's clock through level, each moved on by the sampler's aperture."""
    if clock is None:
        raise MeasureError("no clock waveform")
    t, clock = as_waveform(t, clock)
    if not (isinstance(aperture, (int, float)) and np.isfinite(aperture)):
        raise MeasureError(f"aperture {aperture!r} is not a number")
    times, directions = threshold_crossings(t, clock, level)
    rising = times[directions > 0]
    if rising.size == 0:
        raise MeasureError(f"the clock never rises through {level:.4g} V")
    return rising + aperture


def parity_eyes(t, v, threshold, ui, t_edge, bits, first, count):
    """Opening and closing time of the eye of each parity, in s from the nominal edge into the bit."""
    slots, offsets = edge_offsets(t, v, threshold, ui, t_edge, bits, first, count)

    # A crossing away from every edge is a glitch, and the eye it sits in is not an eye
    times, _ = threshold_crossings(t, v, threshold, max(t[0], t_edge + (first - 0.5) * ui),
                                   min(t[-1], t_edge + (first + count - 0.5) * ui))
    if times.size != slots.size:
        raise MeasureError(f"{times.size} threshold crossings for {slots.size} edges in bits "
                           f"{first} to {first + count - 1}")

    eyes = []
    for parity in (0, 1):
        into = offsets[slots % 2 == parity]
        out_of = offsets[slots % 2 != parity]
        if into.size == 0 or out_of.size == 0:
            raise MeasureError(f"no crossing {'into' if into.size == 0 else 'out of'} a bit of parity {parity}")
        eyes.append((float(into.max()), float(ui + out_of.min())))
    return eyes


def sampling_offset(t, v, threshold, bits, first, count, instants, ui, t_ref, max_latency=100):
    """Offset of one sampler's instants from the centre of the eye of the bits they decide.

    Bits first..first+count-1 of the sent bits are the window, and bit k leaves at t_ref + k*ui
    and reaches the waveform 0 to max_latency UI later. The instants are the sampler's, one a
    clock, and all of them must decide bits of one parity.
    """
    t, v = as_waveform(t, v)
    instants = np.sort(np.atleast_1d(np.asarray(instants, dtype=float)))
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise MeasureError("sampling instants must be finite times")
    t_edge = edge_reference(t, v, ui, t_ref, threshold, bits, first, count, max_latency).t_edge
    eyes = parity_eyes(t, v, threshold, ui, t_edge, bits, first, count)

    # Instants inside the window's bits, one a clock
    inside = instants[(instants >= t_edge + first * ui) & (instants < t_edge + (first + count) * ui)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} sampling instants in bits {first} to {first + count - 1}")
    spacing = np.diff(inside)
    if np.any(np.abs(spacing - 2 * ui) > SCATTER_UI * ui):
        worst = spacing[np.argmax(np.abs(spacing - 2 * ui))]
        raise MeasureError(f"sampling instants are {worst / ui:.2f} UI apart, not one a clock")

    # Each parity's eye centres repeat every clock; the instants decide the parity whose centre
    # they sit nearer to on the circle of one clock
    candidates = []
    for parity, (opening, closing) in enumerate(eyes):
        centre = t_edge + parity * ui + (opening + closing) / 2
        phase = np.angle(np.mean(np.exp(1j * np.pi * (inside - centre) / ui))) * ui / np.pi
        candidates.append((abs(phase), parity, centre, phase))
    _, parity, centre, phase = min(candidates)
    offsets = phase + ((inside - centre - phase + ui) % (2 * ui) - ui)
    if np.max(np.abs(offsets - offsets.mean())) > SCATTER_UI * ui:
        raise MeasureError(f"sampling instants scatter over {np.ptp(offsets) / ui:.2f} UI, "
                           "not on bits of one parity")
    offset = float(offsets.mean())
    if abs(offset) > ui / 2:
        raise MeasureError(f"sampling instants sit {offset / ui:.2f} UI from the nearest eye centre")

    opening, closing = eyes[parity]
    return SamplingOffset(offset_s=offset, parity=parity, centre_ui=(opening + closing) / 2 / ui,
                          width_ui=(closing - opening) / ui, instants=int(inside.size), t_edge=t_edge)
