from dataclasses import replace

import numpy as np
import pytest
from scipy.special import ndtri

from model.lane_model import CLOCK_PERIOD, EYE_GRID, UI, LaneModel, ModelError
from model.responses import Responses, ramp_step

ARRIVAL = 700e-12
RAMP = 60e-12
HIGH = 1.2
SWING = 0.45
MIDDLE = HIGH - SWING / 2
CODE_STEP = 2 * UI / 64
LATENCY = 0.3e-9 + np.arange(64) * CODE_STEP
VREF = np.linspace(0.65, 1.2, 64)
VC = 37


def lossless(**options):
    """A lossless, uncoupled line with its data sampler's threshold on the mid-level."""
    step = ramp_step(-1e-9, 0.5e-12, 16000, ARRIVAL, RAMP, SWING)
    zero = ramp_step(-1e-9, 0.5e-12, 16000, ARRIVAL, RAMP, 0.0)
    options.setdefault("sampler_offset", MIDDLE - VREF[VC])
    return LaneModel(responses=Responses(step, step, zero, zero), tx_delay=np.full((10, 3, 2, 2), 100e-12),
                     high=HIGH, vref=VREF, clock_latency=LATENCY, clock_forward=0.0, preamp_delay=0.0,
                     past_bits=2, **options)


def centred(model, pc, shift=0.0):
    """The same model with its aperture set so that code pc samples `shift` after the eye's centre."""
    found = model.margin(0, pc, VC)
    return replace(model, sampler_aperture=model.sampler_aperture - found.offset_s + shift, _eyes={})


def full_width():
    return 1 - 2 * float(-ndtri(1e-12)) * np.hypot(1.5e-12, 1.5e-12) / UI


@pytest.fixture(scope="module")
def model():
    return centred(lossless(), 10)


def test_centred_sampler_keeps_the_whole_width(model):
    found = model.margin(0, 10, VC)
    assert found.offset_s == pytest.approx(0.0, abs=1e-15)
    assert found.eye_width_ui == pytest.approx(full_width(), abs=0.002)
    assert found.margin_ui == pytest.approx(found.eye_width_ui, abs=EYE_GRID / UI)
    assert found.threshold_v == pytest.approx(MIDDLE)
    assert model.timing_margin_ui(0, 10, VC) == found.margin_ui


@pytest.mark.parametrize("shift", [40e-12, -40e-12])
def test_an_off_centre_sampler_loses_twice_its_offset(model, shift):
    moved = centred(model, 10, shift)
    found = moved.margin(0, 10, VC)
    assert found.offset_s == pytest.approx(shift, abs=1e-15)
    assert found.instant_s - found.centre_s == pytest.approx(shift, abs=1e-15)
    assert found.margin_ui == pytest.approx(found.eye_width_ui - 2 * abs(shift) / UI, abs=1e-9)
    assert found.eye_width_ui == pytest.approx(model.margin(0, 10, VC).eye_width_ui, abs=1e-12)


def test_a_sampler_past_the_edge_has_no_margin(model):
    width = model.margin(0, 10, VC).eye_width_ui
    for shift in (width * UI / 2 + 5e-12, -(width * UI / 2 + 5e-12)):
        found = centred(model, 10, shift).margin(0, 10, VC)
        assert found.margin_ui == 0.0
        assert found.offset_s == pytest.approx(shift, abs=1e-15)


def test_each_interpolator_code_moves_the_instant_by_its_step(model):
    centre = model.margin(0, 10, VC).margin_ui
    # a higher code samples later
    for pc, shift in ((11, CODE_STEP), (9, -CODE_STEP), (12, 2 * CODE_STEP), (8, -2 * CODE_STEP)):
        assert model.margin(0, pc, VC).offset_s == pytest.approx(shift, abs=1e-15)
    one = centre - model.margin(0, 11, VC).margin_ui
    two = centre - model.margin(0, 12, VC).margin_ui
    assert one == pytest.approx(2 * CODE_STEP / UI, abs=1e-9)
    assert two == pytest.approx(2 * one, abs=1e-9)
    assert centre - model.margin(0, 8, VC).margin_ui == pytest.approx(two, abs=1e-9)


def test_the_threshold_includes_the_sampler_offset():
    # 100 mV over the mid-level cuts both 60 ps ramps 13.3 ps off the middle
    high = centred(lossless(sampler_offset=MIDDLE + 0.1 - VREF[VC]), 10)
    found = high.margin(0, 10, VC)
    assert found.threshold_v == pytest.approx(VREF[VC] + high.sampler_offset)
    assert found.threshold_v == pytest.approx(MIDDLE + 0.1)
    assert found.eye_width_ui == pytest.approx(full_width() - 2 * 0.1 / SWING * RAMP / UI, abs=0.002)


def test_a_threshold_outside_the_levels_has_no_margin(model):
    found = model.margin(0, 10, 63)
    assert found.threshold_v > HIGH
    assert (found.margin_ui, found.eye_width_ui) == (0.0, 0.0)


def test_a_duty_error_moves_the_centre_and_costs_margin(model):
    # odd slots launched 100 ps late: the folded opening loses 100 ps and its centre moves 50 ps
    late = replace(model, tx_delay=model.tx_delay.copy(), _eyes={})
    late.tx_delay[:, :, 1] += 100e-12
    found = late.margin(0, 10, VC)
    assert found.eye_width_ui == pytest.approx(full_width() - 100e-12 / UI, abs=0.003)
    assert found.offset_s == pytest.approx(-50e-12, abs=1.5e-12)
    assert found.margin_ui == pytest.approx(found.eye_width_ui - 100e-12 / UI, abs=1e-9)


@pytest.mark.parametrize("codes", [(10, 64), (64, 37), (-1, 37), (10, 1.5)])
def test_codes_outside_their_range_fail(model, codes):
    with pytest.raises(ModelError):
        model.margin(0, *codes)


# Sampling instant

def test_tau_is_forward_plus_latency_plus_aperture():
    model = lossless(sampler_aperture=25e-12)
    model = replace(model, clock_forward=1.1e-9, _eyes={})
    for code in (0, 31, 63):
        whole = (model.tau(code) - 1.1e-9 - LATENCY[code] - 25e-12) / CLOCK_PERIOD
        assert whole == pytest.approx(-model.frame, abs=1e-9)


def test_preamp_delay_does_not_move_the_instants():
    model = lossless()
    slower = replace(model, preamp_delay=200e-12, _eyes={})
    assert [slower.tau(code) for code in (0, 20)] == [model.tau(code) for code in (0, 20)]


def test_a_later_aperture_samples_later():
    model = lossless()
    later = replace(model, sampler_aperture=30e-12, _eyes={})
    assert (later.tau(7) - model.tau(7)) % CLOCK_PERIOD == pytest.approx(30e-12, abs=1e-15)
