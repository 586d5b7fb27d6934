import numpy as np
import pytest
from scipy.special import ndtr

from model.lane_model import UI, LaneModel, ModelError
from model.responses import Responses, StepTable, ramp_step

# A lossless, uncoupled line: every edge crosses mid-level 800 ps into its slot (TX 100 ps plus
# arrival 700 ps) and the levels sit flat at 0.75 and 1.2 V between edges. The interpolator
# steps 15.625 ps, so code 16 samples exactly at the eye's centre, 250 ps from both crossings.
SPACING = 0.5e-12
START = -1e-9
POINTS = 16000
HIGH = 1.2
SWING = 0.45
STEP = 2 * UI / 64
LATENCY = 0.3e-9 + np.arange(64) * STEP
VREF = HIGH - SWING / 2 + (np.arange(64) - 32) * 0.008
JITTER = 5e-12
SIGMA = np.hypot(JITTER, JITTER)
CENTRE_CODE = 16
MID_VREF = 32
DWELL = 8


def line(jitter=JITTER, **options):
    step = ramp_step(START, SPACING, POINTS, 700e-12, 60e-12, SWING)
    quiet = StepTable(START, SPACING, np.zeros(POINTS))
    return LaneModel(responses=Responses(step, step, quiet, quiet), tx_delay=np.full((10, 3, 2, 2), 100e-12),
                     high=HIGH, vref=VREF, clock_latency=LATENCY, clock_forward=0.0, preamp_delay=0.0,
                     past_bits=2, data_jitter=jitter, clock_jitter=jitter, **options)


def q(x):
    return ndtr(-x)


# Error ratio at one point

def test_centre_code_sits_half_a_ui_from_both_crossings():
    model = line()
    assert model.error_ratio(0, CENTRE_CODE, MID_VREF) < 1e-100
    assert model.error_ratio(0, CENTRE_CODE + 16, MID_VREF) == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("offset", [15, -15, 17, -17])
def test_error_ratio_one_step_from_the_crossing(offset):
    # half the bits change at the next edge, and the instant is 15.625 ps from it
    assert line().error_ratio(0, CENTRE_CODE + offset, MID_VREF) == pytest.approx(0.5 * q(STEP / SIGMA), rel=1e-3)


def test_expected_errors_count_both_lanes_and_every_word():
    points = [(15, MID_VREF), (0, MID_VREF), (16, MID_VREF)]
    expected = line().scan_expected_errors(0, (CENTRE_CODE, CENTRE_CODE), points, DWELL)
    # two lanes of 8 words of 16 bits: 256 bits, half of them before a change
    assert expected[0] == pytest.approx(128 * q(STEP / SIGMA), rel=1e-3)
    assert expected[0] == pytest.approx(1.736, abs=0.01)
    assert expected[1] < 1e-100
    assert expected[2] == pytest.approx(64.0, rel=1e-3)


def test_expected_errors_scale_with_the_dwell():
    model = line()
    one, two = (model.scan_expected_errors(0, (16, 16), [(15, MID_VREF)], dwell)[0] for dwell in (8, 16))
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_doubled_jitter_is_seen_at_the_point():
    near = line().scan_expected_errors(0, (16, 16), [(13, MID_VREF)], DWELL)[0]
    noisy = line(2 * JITTER).scan_expected_errors(0, (16, 16), [(13, MID_VREF)], DWELL)[0]
    assert near == pytest.approx(128 * q(3 * STEP / SIGMA), rel=1e-3)
    assert noisy == pytest.approx(128 * q(3 * STEP / (2 * SIGMA)), rel=1e-3)
    assert noisy > 50 * near


def test_each_lane_samples_at_its_own_code():
    model = line()
    # lane B four codes late reaches its crossing at offset 12, lane A at 16
    late = model.scan_expected_errors(0, (16, 20), [(12, MID_VREF), (-16, MID_VREF)], DWELL)
    assert late[0] == pytest.approx(32.0, rel=1e-3)
    assert late[1] == pytest.approx(32.0, rel=1e-3)
    swapped = model.scan_expected_errors(0, (20, 16), [(12, MID_VREF), (-16, MID_VREF)], DWELL)
    assert swapped == pytest.approx(late, rel=1e-12)


def test_codes_past_the_end_wrap_by_whole_turns():
    model = line()
    assert model.error_ratio(0, 60 + 5, MID_VREF) == pytest.approx(model.error_ratio(0, 1, MID_VREF), abs=1e-12)
    assert model.error_ratio(0, 3 - 5, MID_VREF) == pytest.approx(model.error_ratio(0, 62, MID_VREF), abs=1e-12)


@pytest.mark.parametrize("offset, clean", [(0.0, range(4, 61)), (0.02, range(2, 58))])
def test_column_is_clean_between_the_levels(offset, clean):
    model = line(sampler_offset=offset)
    points = [(0, v) for v in range(64)]
    expected = model.scan_expected_errors(0, (16, 16), points, DWELL)
    assert [v for v, value in enumerate(expected) if value < 1e-6] == list(clean)
    # outside them every bit of one level is wrong
    assert expected[min(clean) - 1] == pytest.approx(128.0, rel=1e-6)
    assert expected[max(clean) + 1] == pytest.approx(128.0, rel=1e-6)


def test_mean_tails_never_exceed_the_worst():
    model = line()
    model.past_bits = 1
    points = [(k, MID_VREF) for k in range(-18, 19)] + [(0, v) for v in range(64)]
    worst = model.scan_expected_errors(0, (16, 18), points, DWELL, "worst")
    mean = model.scan_expected_errors(0, (16, 18), points, DWELL, "mean")
    assert np.all(mean <= worst + 1e-12)


@pytest.mark.parametrize("request_", [
    dict(lane_codes=(16,)),
    dict(lane_codes=(16, 64)),
    dict(lane_codes=(16, 2.0)),
    dict(points=[]),
    dict(points=[(1, 2, 3)]),
    dict(points=[(1.5, 32)]),
    dict(points=[(0, 64)]),
    dict(points=[(0, -1)]),
    dict(dwell_words=0),
    dict(dwell_words=8.0),
    dict(dwell_words=True),
    dict(dc=10),
    dict(tails="best"),
])
def test_garbled_requests_raise(request_):
    arguments = dict(dc=0, lane_codes=(16, 16), points=[(0, 32)], dwell_words=DWELL, tails="worst")
    arguments.update(request_)
    with pytest.raises(ModelError):
        line().scan_expected_errors(**arguments)
