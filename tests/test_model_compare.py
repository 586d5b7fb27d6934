import numpy as np
import pytest

from measure.prbs import sent_bits
from model.compare import compare_eyes, compare_sampler_eyes, error_pct, eye_of
from model.lane_model import UI, LaneModel, ModelError
from model.responses import Responses, StepTable, ramp_step

LAUNCH = 9e-9
HIGH, SWING = 1.2, 0.45
THRESHOLD = HIGH - SWING / 2


def lossy_model():
    start, spacing, points = -1e-9, 0.5e-12, 16000
    # a main step and a slow 10 % tail, so the eye is neither full nor shut
    main = ramp_step(start, spacing, points, 700e-12, 80e-12, 0.9 * SWING).values
    tail = ramp_step(start, spacing, points, 1000e-12, 600e-12, 0.1 * SWING).values
    step = StepTable(start, spacing, main + tail)
    zero = StepTable(start, spacing, np.zeros(points))
    tx = np.full((10, 3, 2, 2), 100e-12)
    return LaneModel(responses=Responses(step, step, zero, zero), tx_delay=tx, high=HIGH,
                     vref=np.linspace(0.65, 1.2, 64), clock_latency=np.arange(64) * 2 * UI / 64,
                     clock_forward=0.0, preamp_delay=0.0, past_bits=2)


@pytest.fixture(scope="module")
def lane():
    a = np.array(sent_bits(0x7F, periods=1, preamble=16, flush=8).bits)
    b = np.array(sent_bits(0x35, periods=1, preamble=16, flush=8).bits)
    model = lossy_model()
    t = LAUNCH + np.arange(-2e-9, (a.size + 4) * UI, 1.7e-12)
    return model, t, model.waveform(a, b, 0, t - LAUNCH), a, b


def test_model_against_its_own_waveform_has_no_error(lane):
    model, t, v, a, b = lane
    result = compare_eyes(model, t, v, a, b, 0, LAUNCH, THRESHOLD, 16, 127)
    assert result.width_error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.height_error_pct == pytest.approx(0.0, abs=1e-9)
    assert 0.6 < result.model_width_ui < 1.0


def test_a_shorter_transistor_eye_reads_the_known_height_error(lane):
    model, t, v, a, b = lane
    squeezed = THRESHOLD + 0.8 * (v - THRESHOLD)
    result = compare_eyes(model, t, squeezed, a, b, 0, LAUNCH, THRESHOLD, 16, 127)
    assert result.height_error_pct == pytest.approx(25.0, abs=0.1)
    assert result.width_error_pct == pytest.approx(0.0, abs=0.5)


def test_a_late_transistor_lane_still_lines_up(lane):
    model, t, v, a, b = lane
    late = np.interp(t - 3 * UI - 40e-12, t, v)
    result = compare_eyes(model, t, late, a, b, 0, LAUNCH, THRESHOLD, 16, 120)
    assert result.width_error_pct == pytest.approx(0.0, abs=0.5)


def test_error_is_the_size_of_the_difference_either_way():
    assert error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert error_pct(1.0, 0.5) == pytest.approx(100.0)


@pytest.mark.parametrize("reference", [0.0, -1.0, float("nan")])
def test_a_reference_eye_that_is_shut_or_garbled_fails(reference):
    with pytest.raises(ModelError):
        error_pct(0.5, reference)


def test_a_garbled_transistor_waveform_fails(lane):
    model, t, v, a, b = lane
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ModelError):
        compare_eyes(model, t, broken, a, b, 0, LAUNCH, THRESHOLD, 16, 127)
    with pytest.raises(ModelError):
        compare_eyes(model, t, np.full_like(v, HIGH), a, b, 0, LAUNCH, THRESHOLD, 16, 127)
    with pytest.raises(ModelError):
        compare_eyes(model, t[:1000], v[:1000], a, b, 0, LAUNCH, THRESHOLD, 16, 127)


def test_heights_are_taken_at_the_eye_centre(lane):
    model, t, v, a, b = lane
    # the slow tail keeps opening the eye after its centre, so the best phase is late
    eye = eye_of(t, v, LAUNCH, THRESHOLD, a, 16, 127, 100)
    assert eye.height_mv - eye.centre_height_mv > 20.0
    squeezed = THRESHOLD + 0.8 * (v - THRESHOLD)
    result = compare_eyes(model, t, squeezed, a, b, 0, LAUNCH, THRESHOLD, 16, 127)
    assert result.model_height_mv == pytest.approx(eye.centre_height_mv)
    assert result.transistor_height_mv == pytest.approx(0.8 * eye.centre_height_mv)


class SamplerNode:
    """The lossy model with a sampler node: its own pad 40 ps later, pad-referred."""

    preamp_gain = 2.5
    sampler_offset = 6e-3

    def __init__(self, inner):
        self.inner = inner
        self.vref = inner.vref

    def waveform(self, bits_a, bits_b, dc, t, node="pad"):
        if node == "sampler":
            return self.inner.waveform(bits_a, bits_b, dc, t - 40e-12)
        if node != "pad":
            raise ModelError(f"no node {node}")
        return self.inner.waveform(bits_a, bits_b, dc, t)


VC = 37


def sampler_difference(model, t, a, b, scale=1.0):
    """PRE_P - PRE_N as the model predicts it: gain times the sampler node above the threshold."""
    threshold = model.vref[VC] + model.sampler_offset
    return scale * model.preamp_gain * (model.waveform(a, b, 0, t - LAUNCH, node="sampler") - threshold)


def test_sampler_eye_of_the_model_itself_has_no_error(lane):
    inner, t, _, a, b = lane
    model = SamplerNode(inner)
    result = compare_sampler_eyes(model, t, sampler_difference(model, t, a, b), a, b, 0, VC, LAUNCH, 16, 127)
    assert result.width_error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.height_error_pct == pytest.approx(0.0, abs=1e-9)
    # the sampler-input eye is the pad's times the preamp gain
    pad = compare_eyes(model, t, inner.waveform(a, b, 0, t - LAUNCH), a, b, 0, LAUNCH,
                       model.vref[VC] + model.sampler_offset, 16, 127)
    assert result.model_height_mv == pytest.approx(2.5 * pad.model_height_mv, rel=0.02)


def test_sampler_eye_with_less_gain_reads_the_known_height_error(lane):
    inner, t, _, a, b = lane
    model = SamplerNode(inner)
    difference = sampler_difference(model, t, a, b, scale=0.8)
    result = compare_sampler_eyes(model, t, difference, a, b, 0, VC, LAUNCH, 16, 127)
    assert result.height_error_pct == pytest.approx(25.0, abs=0.1)
    assert result.width_error_pct == pytest.approx(0.0, abs=0.5)


def test_sampler_eye_comparison_fails_on_a_garbled_difference(lane):
    inner, t, _, a, b = lane
    model = SamplerNode(inner)
    with pytest.raises(ModelError):
        compare_sampler_eyes(model, t, np.full_like(t, 0.1), a, b, 0, VC, LAUNCH, 16, 127)
    broken = sampler_difference(model, t, a, b)
    broken[200] = np.inf
    with pytest.raises(ModelError):
        compare_sampler_eyes(model, t, broken, a, b, 0, VC, LAUNCH, 16, 127)
