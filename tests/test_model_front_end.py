import numpy as np
import pytest

from model import responses
from model.lane_model import UI, LaneModel, ModelError
from model.responses import ResponseError, Responses, ramp_step

RAMP = 60e-12
HIGH = 1.2
SWING = 0.45


def pole_ramp(t, ramp, pure, tau):
    """A 0-1 ramp centred on t = 0, through one pole of time constant tau and a delay."""
    u = np.asarray(t) - pure + ramp / 2
    inside = (u - tau * (1 - np.exp(-np.clip(u, 0, None) / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(-(u - ramp) / tau) - np.exp(-u / tau))
    return np.where(u <= 0, 0.0, np.where(u <= ramp, inside, after))


@pytest.mark.parametrize("delay, bandwidth", [(80e-12, 2.5e9), (120e-12, 4e9), (10e-12, 2.5e9)])
def test_front_end_step_is_a_pole_behind_the_rest_of_the_delay(delay, bandwidth):
    # the third case is faster than its own pole, so it keeps no pure delay
    f = responses.fft_frequencies()
    step = responses.transfer_step(np.ones(f.size), 100e-12, 1.0, front_end=(delay, bandwidth))
    tau = 1 / (2 * np.pi * bandwidth)
    pure = max(0.0, delay - tau)
    t = np.arange(-200e-12, 1.5e-9, 1e-12)
    assert np.max(np.abs(step(t) - pole_ramp(t, 100e-12, pure, tau))) < 3e-3
    assert step.final == pytest.approx(1.0, abs=1e-6)


def test_front_end_transfer_keeps_unity_gain_and_the_low_frequency_delay():
    f = np.array([0.0, 1e6, 2e6])
    h = responses.front_end_transfer(f, 80e-12, 2.5e9)
    assert abs(h[0]) == 1.0
    group = -np.diff(np.unwrap(np.angle(h))) / (2 * np.pi * np.diff(f))
    assert group[0] == pytest.approx(80e-12, rel=1e-4)


@pytest.mark.parametrize("delay, bandwidth", [(80e-12, 0.0), (80e-12, -2e9), (-1e-12, 2e9), (float("nan"), 2e9)])
def test_a_garbled_front_end_fails(delay, bandwidth):
    with pytest.raises(ResponseError):
        responses.front_end_transfer(np.ones(4), delay, bandwidth)


# Two nodes of a hand-written model: the sampler input 50 ps after the pad

def two_node_model(**options):
    def plain(centre):
        step = ramp_step(-1e-9, 0.5e-12, 16000, centre, RAMP, SWING)
        zero = ramp_step(-1e-9, 0.5e-12, 16000, centre, RAMP, 0.0)
        return Responses(step, step, zero, zero)

    return LaneModel(responses=plain(750e-12), pad_responses=plain(700e-12),
                     tx_delay=np.full((10, 3, 2, 2), 100e-12), high=HIGH, vref=np.linspace(0.65, 1.2, 64),
                     clock_latency=0.3e-9 + np.arange(64) * UI / 32, clock_forward=0.0, past_bits=2, **options)


def first_rise(t, v):
    index = int(np.argmax(v > HIGH - SWING / 2))
    return t[index - 1] + (HIGH - SWING / 2 - v[index - 1]) / (v[index] - v[index - 1]) * (t[index] - t[index - 1])


def test_waveform_gives_either_node_and_the_pad_by_default():
    model = two_node_model()
    a, b = np.array([0, 0, 1, 1]), np.zeros(4, dtype=int)
    t = np.arange(0.0, 3e-9, 0.25e-12)
    # the rising edge of slot 2 is launched 100 ps after its slot
    assert first_rise(t, model.waveform(a, b, 0, t)) == pytest.approx(2 * UI + 800e-12, abs=0.1e-12)
    assert first_rise(t, model.waveform(a, b, 0, t, node="pad")) == pytest.approx(2 * UI + 800e-12, abs=0.1e-12)
    assert first_rise(t, model.waveform(a, b, 0, t, node="sampler")) == pytest.approx(2 * UI + 850e-12, abs=0.1e-12)
    with pytest.raises(ModelError):
        model.waveform(a, b, 0, t, node="preamp")


def test_eye_defaults_to_the_sampler_input():
    model = two_node_model()
    sampler, pad = model.statistical_eye(0), model.statistical_eye(0, node="pad")
    assert (sampler.node, pad.node) == ("sampler", "pad")
    assert sampler.centre[0] - pad.centre[0] == pytest.approx(50e-12, abs=1e-12)
    with pytest.raises(ModelError):
        model.statistical_eye(0, node="clock")


def code_before_crossing(model):
    """Interpolator code whose instant sits 25 ps before the sampler input's crossings."""
    eye = model.statistical_eye(0)
    return int(np.argmin([abs(model.instant_in_eye(eye, c) - (eye.centre[0] + UI / 2 - 25e-12))
                          for c in range(64)]))


def test_decisions_are_taken_at_the_sampler_input():
    model = two_node_model(data_jitter=0.0, clock_jitter=0.0)
    rng = np.random.default_rng(3)
    a, b = rng.integers(0, 2, 200), rng.integers(0, 2, 200)
    # an instant 25 ps before the sampler input's crossings, and so 25 ps after the pad's
    code = code_before_crossing(model)
    instants = np.arange(200) * UI + model.tau(code)
    threshold = model.vref[31] + model.sampler_offset
    data, _ = model.sample(a, b, 0, code, 31, np.random.default_rng(1))
    at_sampler = (model.waveform(a, b, 0, instants, node="sampler") > threshold).astype(np.int8)
    at_pad = (model.waveform(a, b, 0, instants, node="pad") > threshold).astype(np.int8)
    assert np.array_equal(data, at_sampler)
    assert not np.array_equal(data, at_pad)


def test_stream_decides_at_the_sampler_input():
    from model.lane_model import LaneStream
    model = two_node_model(data_jitter=0.0, clock_jitter=0.0)
    rng = np.random.default_rng(4)
    a, b = rng.integers(0, 2, 128), rng.integers(0, 2, 128)
    code = code_before_crossing(model)
    whole, _ = model.sample(a, b, 0, code, 31, np.random.default_rng(1))
    stream = LaneStream(model, np.random.default_rng(1), delay=8)
    joined = np.concatenate([stream.step(a[k:k + 16], b[k:k + 16], 0, code, 31)[0] for k in range(0, 128, 16)])
    assert np.array_equal(joined[8:], whole[:joined.size - 8])


def test_scan_prediction_reads_the_sampler_input_eye():
    # the sampler input keeps a third of the step for the next bit: its eye is 150 mV high
    # where the pad's is the whole 450 mV
    start, spacing, points = -1e-9, 0.5e-12, 16000
    main = ramp_step(start, spacing, points, 700e-12, 10e-12, 0.3).values
    post = ramp_step(start, spacing, points, 700e-12 + UI, 10e-12, 0.15).values
    slow = responses.StepTable(start, spacing, main + post)
    fast = ramp_step(start, spacing, points, 700e-12, 10e-12, SWING)
    zero = ramp_step(start, spacing, points, 700e-12, 10e-12, 0.0)
    vref = np.linspace(0.65, 1.2, 64)
    model = LaneModel(responses=Responses(slow, slow, zero, zero), pad_responses=Responses(fast, fast, zero, zero),
                      tx_delay=np.full((10, 3, 2, 2), 100e-12), high=HIGH, vref=vref,
                      clock_latency=0.3e-9 + np.arange(64) * UI / 32, clock_forward=0.0, past_bits=2)
    eye = model.statistical_eye(0, 1e-3)
    code = int(np.argmin([abs(model.instant_in_eye(eye, c) - eye.centre[0]) for c in range(64)]))
    found = model.scan_prediction(0, code, 1e-3)
    assert found["height_codes"] == int(np.sum((vref > HIGH - SWING + 0.15) & (vref < HIGH - 0.15)))


def test_pure_delay_known_answers():
    bandwidth = 2.5e9
    tau = 1 / (2 * np.pi * bandwidth)
    # a step crosses after tau ln 2, a ramp much longer than tau after tau
    assert responses.pure_delay(tau * np.log(2) + 20e-12, bandwidth, 1e-15) == pytest.approx(20e-12, abs=0.05e-12)
    assert responses.pure_delay(tau + 20e-12, bandwidth, 200 * tau) == pytest.approx(20e-12, abs=0.3e-12)
    # a pole slower than the whole delay leaves no pure delay
    assert responses.pure_delay(0.2 * tau, bandwidth, 150e-12) == 0.0


def test_front_end_times_the_deck_ramp_at_the_step_delay():
    bandwidth, ramp, step_delay = 2.2e9, 150e-12, 70e-12
    pure = responses.pure_delay(step_delay, bandwidth, ramp)
    f = responses.fft_frequencies()
    flat = np.ones(f.size, dtype=complex)
    step = responses.transfer_step(flat, ramp, 1.0, front_end=(pure + 1 / (2 * np.pi * bandwidth), bandwidth))
    assert step.crossing() == pytest.approx(step_delay, abs=0.5e-12)
    # twice the step delay is not the same front end
    assert responses.pure_delay(2 * step_delay, bandwidth, ramp) == pytest.approx(pure + step_delay, abs=1e-15)


@pytest.mark.parametrize("arguments", [(np.nan, 2e9, 150e-12), (-1e-12, 2e9, 150e-12), (50e-12, 0.0, 150e-12),
                                       (50e-12, 2e9, 0.0)])
def test_pure_delay_refuses_garbled_figures(arguments):
    with pytest.raises(responses.ResponseError):
        responses.pure_delay(*arguments)
