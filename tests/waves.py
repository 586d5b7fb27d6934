"""Synthetic logic waveforms for the deck and measurement tests."""

import numpy as np


def square(t, edges, start_level=0.0, ramp=20e-12, high=1.2):
    """0..high wave toggling at each edge time (mid-ramp), linear ramps."""
    v = np.full_like(t, start_level)
    level = start_level
    for edge in edges:
        new = high - level
        inside = (t >= edge - ramp / 2) & (t < edge + ramp / 2)
        v[inside] = level + (new - level) * (t[inside] - (edge - ramp / 2)) / ramp
        v[t >= edge + ramp / 2] = new
        level = new
    return v
