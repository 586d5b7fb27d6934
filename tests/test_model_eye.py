import numpy as np
import pytest
from scipy.special import ndtri

from measure import crossings
from measure.eye import edge_reference, eye_opening
from measure.prbs import sent_bits
from model.lane_model import EYE_GRID, UI, Eye, LaneModel, LaneStream, ModelError, widest
from model.responses import Responses, StepTable, ramp_step

SPACING = 0.5e-12
START = -1e-9
POINTS = 16000
ARRIVAL = 700e-12
RAMP = 60e-12
HIGH = 1.2
SWING = 0.45
LATENCY = 0.3e-9 + np.arange(64) * 2 * UI / 64
VREF = np.linspace(0.65, 1.2, 64)


def ramp(centre, height=SWING, duration=RAMP):
    return ramp_step(START, SPACING, POINTS, centre, duration, height)


def zero():
    return StepTable(START, SPACING, np.zeros(POINTS))


def plain(step, cross=None):
    """Responses with one self step for both edges and no coupling unless given."""
    cross = zero() if cross is None else cross
    return Responses(step, step, cross, cross)


def make_model(responses, spread_per_code=0.0, past=2, **options):
    # TX delay by [code, mode, parity, direction]
    shift = spread_per_code * np.arange(10)[:, None, None]
    tx = np.stack([np.full((10, 2, 2), 100e-12) - shift / 2, np.full((10, 2, 2), 100e-12),
                   np.full((10, 2, 2), 100e-12) + shift / 2], axis=1)
    return LaneModel(responses=responses, tx_delay=tx, high=HIGH, vref=VREF, clock_latency=LATENCY,
                     clock_forward=0.0, preamp_delay=0.0, past_bits=past, **options)


def prbs_pair(periods=1):
    a = np.array(sent_bits(0x7F, periods=periods, preamble=8, flush=8).bits)
    b = np.array(sent_bits(0x35, periods=periods, preamble=8, flush=8).bits)
    return a, b


def lossless_margin(data, clock):
    return 1 - 2 * float(-ndtri(1e-12)) * np.hypot(data, clock) / UI


# Full eye of a lossless, uncoupled line

def test_lossless_line_gives_the_full_eye_less_the_jitter():
    model = make_model(plain(ramp(ARRIVAL)))
    eye = model.statistical_eye(0)
    assert eye.width_ui == pytest.approx(lossless_margin(1.5e-12, 1.5e-12), abs=0.002)
    assert eye.height_v == pytest.approx(SWING, abs=1e-3)
    assert eye.centre[1] == pytest.approx(HIGH - SWING / 2, abs=1e-3)


def test_lossless_line_without_jitter_opens_one_whole_ui():
    model = make_model(plain(ramp(ARRIVAL)), data_jitter=0.0, clock_jitter=0.0)
    # without jitter the ends fall between grid points
    assert model.statistical_eye(0).width_ui == pytest.approx(1.0, abs=2 * EYE_GRID / UI)


def test_margin_shrinks_as_jitter_grows():
    model = make_model(plain(ramp(ARRIVAL)))
    margins = [model.with_jitter(rms, rms).statistical_eye(0).width_ui for rms in (1.0e-12, 1.5e-12, 3.0e-12)]
    assert margins[0] > margins[1] > margins[2]
    assert margins[2] == pytest.approx(lossless_margin(3e-12, 3e-12), abs=0.002)


@pytest.mark.parametrize("duty", [100e-12, -100e-12])
def test_duty_error_narrows_the_folded_eye_either_way(duty):
    model = make_model(plain(ramp(ARRIVAL)))
    model.tx_delay[:, :, 1] += duty
    # the short slot of the two is 400 ps, less the jitter at 1e-12
    expected = lossless_margin(1.5e-12, 1.5e-12) - abs(duty) / UI
    assert model.statistical_eye(0).width_ui == pytest.approx(expected, abs=0.003)


def test_bathtub_reads_the_gaussian_tail():
    model = make_model(plain(ramp(ARRIVAL)))
    eye = model.statistical_eye(0)
    # half of the bits change into bit 0, and the crossing sits on the ramp's centre
    crossing = 100e-12 + ARRIVAL
    sigma = np.hypot(1.5e-12, 1.5e-12)
    at = np.argmin(np.abs(eye.bathtub_time_s - (crossing + 5 * sigma)))
    from scipy.special import ndtr
    expected = 0.5 * ndtr(-(eye.bathtub_time_s[at] - crossing) / sigma)
    assert eye.bathtub_ber[at] == pytest.approx(expected, rel=0.05)


# Known two-tap responses

@pytest.mark.parametrize("post", [0.1, -0.1])
def test_two_tap_response_gives_its_known_height(post):
    main = 0.3
    step = StepTable(START, SPACING, ramp(ARRIVAL, main, 10e-12).values + ramp(ARRIVAL + UI, post, 10e-12).values)
    model = make_model(plain(step), data_jitter=0.0, clock_jitter=0.0)
    assert model.statistical_eye(0).height_v == pytest.approx(main - abs(post), abs=1e-3)

    a, b = prbs_pair()
    t = np.arange(0.0, (a.size + 4) * UI, 1e-12)
    v = model.waveform(a, b, 0, t)
    reference = edge_reference(t, v, UI, 0.0, HIGH - (main + post) / 2, a, 10, 120, 20)
    opening = eye_opening(t, v, UI, reference.t_edge, HIGH - (main + post) / 2, 10, 120)
    assert opening.height_mv == pytest.approx((main - abs(post)) * 1e3, abs=1.0)


# Even and odd modes and the compensation's sign

def mode_responses(even_delay, odd_delay, duration=RAMP):
    even, odd = ramp(ARRIVAL + even_delay, duration=duration), ramp(ARRIVAL + odd_delay, duration=duration)
    return Responses.from_modes(even, odd, even, odd)


def cluster_centres(model, dc):
    a, b = prbs_pair()
    t = np.arange(0.0, (a.size + 4) * UI, 1e-12)
    threshold = HIGH - SWING / 2
    v = model.waveform(a, b, dc, t)
    reference = edge_reference(t, v, UI, 0.0, threshold, a, 10, 120, 20)
    found = crossings.crossing_clusters(t, v, threshold, UI, reference.t_edge, a, b, 10, 120)
    return {mode: cluster.centre_ps for mode, cluster in found.clusters.items()}


def test_pulses_of_the_three_modes():
    responses = mode_responses(30e-12, -30e-12)
    t, pulses = responses.pulses(UI)
    spacing = t[1] - t[0]
    for pulse in pulses.values():
        assert np.sum(pulse) * spacing == pytest.approx(SWING * UI, rel=1e-3)
    assert np.allclose(pulses["static"], (pulses["even"] + pulses["odd"]) / 2)
    # the even pulse starts 60 ps after the odd one
    rise = {mode: t[np.argmax(pulse > SWING / 2)] for mode, pulse in pulses.items()}
    assert rise["even"] - rise["odd"] == pytest.approx(60e-12, abs=1e-12)


def test_late_even_mode_puts_the_even_cluster_late():
    centres = cluster_centres(make_model(mode_responses(30e-12, -30e-12)), 0)
    assert centres["even"] - centres["odd"] == pytest.approx(60.0, abs=2.0)
    assert centres["static"] - centres["odd"] == pytest.approx(30.0, abs=2.0)


def test_swapped_modes_move_the_clusters_the_other_way():
    centres = cluster_centres(make_model(mode_responses(-30e-12, 30e-12)), 0)
    assert centres["even"] - centres["odd"] == pytest.approx(-60.0, abs=2.0)


def test_compensation_code_merges_the_clusters():
    # 15 ps of spread a code: code 4 launches even edges 30 ps early and odd ones 30 ps late
    model = make_model(mode_responses(30e-12, -30e-12), spread_per_code=15e-12)
    centres = cluster_centres(model, 4)
    assert max(centres.values()) - min(centres.values()) < 2.0


# Worst-of and best-of picks

def eye(dc, width, height):
    return Eye(dc=dc, ber=1e-12, width_ui=width, height_v=height, centre=(0.0, 0.0), centre_height_v=height,
               threshold_v=0.0, bathtub_time_s=np.zeros(1), bathtub_ber=np.zeros(1),
               height_time_s=np.zeros(1), height_profile_v=np.zeros(1), worst_one_v=np.zeros(1),
               worst_zero_v=np.zeros(1))


def test_widest_eye_wins_in_either_order():
    assert widest([eye(1, 0.5, 0.3), eye(2, 0.7, 0.2)]).dc == 2
    assert widest([eye(2, 0.7, 0.2), eye(1, 0.5, 0.3)]).dc == 2


def test_equal_widths_go_to_the_taller_eye_in_either_order():
    assert widest([eye(1, 0.6, 0.3), eye(2, 0.6, 0.2)]).dc == 1
    assert widest([eye(2, 0.6, 0.2), eye(1, 0.6, 0.3)]).dc == 1


@pytest.mark.parametrize("mode_delay, code", [(30e-12, 2), (90e-12, 6)])
def test_best_code_matches_the_mode_delay(mode_delay, code):
    # edges slower than the mode delay, so the static step (the mean of the modes) stays one ramp
    responses = mode_responses(mode_delay / 2, -mode_delay / 2, duration=200e-12)
    model = make_model(responses, spread_per_code=15e-12, past=1)
    assert model.best_dc() == code


def test_no_eye_to_choose_fails():
    with pytest.raises(ModelError):
        widest([])


# Sampled decisions

def test_centred_data_sampler_returns_the_sent_bits():
    model = make_model(plain(ramp(ARRIVAL)))
    a, b = prbs_pair()
    centre = model.bit_zero_centre()
    code = int(np.argmin([abs(((model.tau(c) - centre) / UI + 0.5) % 1 - 0.5) for c in range(64)]))
    data, edge = model.sample(a, b, 0, code, 31, np.random.default_rng(5))
    latency = model.latency_ui(code)
    assert latency >= 1
    assert np.array_equal(data[latency:], a[:a.size - latency])


def test_edge_sampler_sits_half_a_ui_after_the_data_sampler():
    model = make_model(plain(ramp(ARRIVAL)))
    for code in (0, 17, 50):
        assert model.tau(code + 16) - model.tau(code) == pytest.approx(UI / 2, abs=1e-15)


def test_a_whole_turn_of_the_code_moves_the_instants_one_clock():
    model = make_model(plain(ramp(ARRIVAL)))
    assert model.tau(64 + 5) - model.tau(5) == pytest.approx(2 * UI)
    assert model.latency_ui(64 + 5) == model.latency_ui(5) - 2


def test_stream_gives_the_decisions_of_one_long_call():
    model = make_model(plain(ramp(ARRIVAL)), data_jitter=0.0, clock_jitter=0.0)
    a, b = prbs_pair()
    whole, _ = model.sample(a, b, 0, 20, 31, np.random.default_rng(1))
    stream = LaneStream(model, np.random.default_rng(1), delay=8)
    pieces = [stream.step(a[k:k + 16], b[k:k + 16], 0, 20, 31)[0] for k in range(0, a.size - 15, 16)]
    joined = np.concatenate(pieces)
    assert np.array_equal(joined[8:], whole[:joined.size - 8])
    assert stream.latency_ui(20) == model.latency_ui(20) + 8


def test_stream_unwraps_the_code_across_the_turn():
    stream = LaneStream(make_model(plain(ramp(ARRIVAL))), np.random.default_rng(1))
    assert [stream.unwrap(c) for c in (62, 63, 0, 1, 0, 63)] == [62, 63, 64, 65, 64, 63]


@pytest.mark.parametrize("bad", [
    dict(victim_bits=[0, 2, 1]),
    dict(victim_bits=[]),
    dict(vref_code=64),
    dict(dc=10),
    dict(data_code=1.5),
    dict(rng=None),
])
def test_sample_rejects_garbled_requests(bad):
    model = make_model(plain(ramp(ARRIVAL)))
    request = dict(victim_bits=[0, 1, 1], neighbour_bits=[1, 0, 1], dc=0, data_code=0, vref_code=31,
                   rng=np.random.default_rng(1))
    request.update(bad)
    if "victim_bits" in bad:
        request["neighbour_bits"] = [0] * len(bad["victim_bits"])
    with pytest.raises(ModelError):
        model.sample(**request)


# Margin-scan prediction

def centred_code(model, eye):
    return int(np.argmin([abs(model.instant_in_eye(eye, c) - eye.centre[0]) for c in range(64)]))


@pytest.mark.parametrize("duty, codes", [(0.0, (31, 32)), (100e-12, (24, 25))])
def test_scan_prediction_counts_the_codes_of_a_known_eye(duty, codes):
    # at 1e-3 the lossless eye is 500 (or 400) ps less 2 x 3.09 sigma, in 15.6 ps codes
    model = make_model(plain(ramp(ARRIVAL)))
    model.tx_delay[:, :, 1] += duty
    eye = model.statistical_eye(0, 1e-3)
    assert model.scan_prediction(0, centred_code(model, eye), 1e-3)["width_codes"] in codes


@pytest.mark.parametrize("offset", [0.0, 0.1, -0.1])
def test_scan_prediction_counts_the_vref_steps_inside_the_levels(offset):
    model = make_model(plain(ramp(ARRIVAL)), sampler_offset=offset)
    eye = model.statistical_eye(0, 1e-3)
    found = model.scan_prediction(0, centred_code(model, eye), 1e-3)
    thresholds = VREF + offset
    assert found["height_codes"] == int(np.sum((thresholds > HIGH - SWING) & (thresholds < HIGH)))


def test_scan_width_shrinks_with_jitter():
    model = make_model(plain(ramp(ARRIVAL)))
    eye = model.statistical_eye(0, 1e-3)
    code = centred_code(model, eye)
    wide = model.scan_prediction(0, code, 1e-3)["width_codes"]
    narrow = model.with_jitter(6e-12, 6e-12).scan_prediction(0, code, 1e-3)["width_codes"]
    assert narrow < wide


# Rising and falling edges at their own delays

def crossing_times(t, v, level):
    """Times of the crossings of a level, linear between samples, and whether each rises."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    return times, above[index + 1]


ODD_SLOTS_A = np.array([0, 1, 1, 0, 0, 1, 1, 0] * 3)


@pytest.mark.parametrize("direction", [0, 1])
def test_line_a_edges_take_their_own_direction(direction):
    # every change of this pattern falls on an odd slot; line B stays put, so all are static
    model = make_model(plain(ramp(ARRIVAL)), data_jitter=0.0, clock_jitter=0.0)
    model.tx_delay[:, :, 1, direction] += 11e-12
    a, b = ODD_SLOTS_A, np.zeros(ODD_SLOTS_A.size, dtype=int)
    t = np.arange(0.0, a.size * UI, 0.25e-12)
    times, rising = crossing_times(t, model.waveform(a, b, 0, t), HIGH - SWING / 2)
    late = rising if direction == 0 else ~rising
    assert late.any() and (~late).any()
    slots = np.round((times - ARRIVAL - 100e-12) / UI)
    assert np.all(slots % 2 == 1)
    assert np.allclose(times - slots * UI, ARRIVAL + 100e-12 + np.where(late, 11e-12, 0.0), atol=0.1e-12)


@pytest.mark.parametrize("direction", [0, 1])
def test_line_b_edges_take_their_own_direction_against_line_a(direction):
    # Line A's pad sees line B alone, through a coupling that returns to zero after 300 ps
    # (line A's own step is a nanovolt). The lines move in opposite directions (odd mode),
    # so line A's direction would pick the other entry.
    faint = ramp(ARRIVAL, 1e-9)
    pulse = StepTable(START, SPACING, ramp(ARRIVAL).values - ramp(ARRIVAL + 300e-12).values)
    model = make_model(Responses(faint, faint, pulse, pulse), data_jitter=0.0, clock_jitter=0.0)
    model.tx_delay[:, 2, 1, direction] += 11e-12
    a = ODD_SLOTS_A
    b = 1 - a
    t = np.arange(0.0, a.size * UI, 0.25e-12)
    v = model.waveform(a, b, 0, t)
    starts = {}
    for name, level, leading in (("rise", HIGH + SWING / 2, True), ("fall", HIGH - SWING / 2, False)):
        times, rising = crossing_times(t, v, level)
        times = times[rising == leading]
        slots = np.round((times - ARRIVAL - 100e-12) / UI)
        assert times.size >= 4 and np.all(slots % 2 == 1)
        starts[name] = times - slots * UI - ARRIVAL - 100e-12
    late, early = ("rise", "fall") if direction == 0 else ("fall", "rise")
    assert np.allclose(starts[late], 11e-12, atol=0.1e-12)
    assert np.allclose(starts[early], 0.0, atol=0.1e-12)


@pytest.mark.parametrize("direction", [0, 1])
def test_late_edges_of_one_direction_narrow_the_eye(direction):
    # ones lose (or zeros lose) 40 ps; the same delay on both directions would cost nothing
    model = make_model(plain(ramp(ARRIVAL)))
    model.tx_delay[:, :, :, direction] += 40e-12
    expected = lossless_margin(1.5e-12, 1.5e-12) - 40e-12 / UI
    assert model.statistical_eye(0).width_ui == pytest.approx(expected, abs=0.003)
    both = make_model(plain(ramp(ARRIVAL)))
    both.tx_delay += 40e-12
    assert both.statistical_eye(0).width_ui == pytest.approx(lossless_margin(1.5e-12, 1.5e-12), abs=0.002)


@pytest.mark.parametrize("direction, sign", [(0, -1), (1, 1)])
def test_late_edges_of_one_direction_read_the_right_way_above_the_middle(direction, sign):
    # 50 mV over the mid-level, rising crossings come 6.7 ps later and falling ones 6.7 ps
    # earlier: late rising edges then lose 13.3 ps more, late falling edges 13.3 ps less
    model = make_model(plain(ramp(ARRIVAL)))
    model.tx_delay[:, :, :, direction] += 40e-12
    width = model.statistical_eye(0, threshold=HIGH - SWING / 2 + 0.05).width_ui
    shift = 2 * 0.05 / SWING * RAMP
    assert width == pytest.approx(lossless_margin(1.5e-12, 1.5e-12) - (40e-12 - sign * shift) / UI, abs=0.003)


def test_tx_delay_without_directions_fails():
    with pytest.raises(ModelError):
        LaneModel(responses=plain(ramp(ARRIVAL)), tx_delay=np.full((10, 3, 2), 100e-12), high=HIGH,
                  vref=VREF, clock_latency=LATENCY, clock_forward=0.0)
