"""Model against transistors: the same bits, the same eye definitions (measure.eye)."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure import eye as eyes
from model.lane_model import UI, ModelError


@dataclass(frozen=True)
class EyeComparison:
    """Eye width and height at the eye centre of both waveforms; errors are the model's, in % of the transistors'."""

    model_width_ui: float
    model_height_mv: float
    transistor_width_ui: float
    transistor_height_mv: float

    @property
    def width_error_pct(self):
        return error_pct(self.model_width_ui, self.transistor_width_ui)

    @property
    def height_error_pct(self):
        return error_pct(self.model_height_mv, self.transistor_height_mv)


def error_pct(model, reference):
    if not (np.isfinite(reference) and reference > 0):
        raise ModelError(f"transistor eye figure {reference!r} cannot be a reference")
    return 100.0 * abs(model - reference) / reference


def eye_of(t, v, launch, threshold, bits, first, count, max_latency):
    reference = eyes.edge_reference(t, v, UI, launch, threshold, bits, first, count, max_latency)
    return eyes.eye_opening(t, v, UI, reference.t_edge, threshold, first, count)


def compared(t, transistor_v, transistor_threshold, model_v, model_threshold, bits, launch, first, count,
             max_latency):
    try:
        transistor = eye_of(t, transistor_v, launch, transistor_threshold, bits, first, count, max_latency)
        modelled = eye_of(t, model_v, launch, model_threshold, bits, first, count, max_latency)
    except MeasureError as error:
        raise ModelError(f"eye comparison: {error}") from None
    return EyeComparison(model_width_ui=modelled.width_ui, model_height_mv=modelled.centre_height_mv,
                         transistor_width_ui=transistor.width_ui, transistor_height_mv=transistor.centre_height_mv)


def compare_eyes(model, t, v, bits_a, bits_b, dc, launch, threshold, first, count, max_latency=100):
    """Eye of the transistor pad waveform (t, v) against the model's on the same sent bits.

    `launch` is the lane's time of the I_IN edge that launches bit 0 (the model's t = 0).
    Both eyes are folded over bits first..first+count-1, each from its own edge reference,
    at the same threshold.
    """
    t = np.asarray(t, dtype=float)
    model_v = model.waveform(bits_a, bits_b, dc, t - launch)
    return compared(t, v, threshold, model_v, threshold, bits_a, launch, first, count, max_latency)


def compare_sampler_eyes(model, t, difference, bits_a, bits_b, dc, vc, launch, first, count, max_latency=100):
    """Transistor eye at the sampler input (PRE_P - PRE_N) against the model's sampler node.

    The model's node is pad-referred, so it is taken from the sampler's threshold and scaled by
    the preamp gain. The transistor difference is cut at zero.
    """
    t = np.asarray(t, dtype=float)
    threshold = model.vref[vc] + model.sampler_offset
    model_v = (model.waveform(bits_a, bits_b, dc, t - launch, node="sampler") - threshold) * model.preamp_gain
    return compared(t, difference, 0.0, model_v, 0.0, bits_a, launch, first, count, max_latency)
