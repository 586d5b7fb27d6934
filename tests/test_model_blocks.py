import copy
import json
from pathlib import Path

import numpy as np
import pytest

from measure import crossings
from measure.eye import edge_reference
from measure.prbs import sent_bits
from model import responses
from model.lane_model import CLOCK_PERIOD, UI, LaneModel, ModelError

CASES = Path(__file__).resolve().parent / "cases"

FORWARD = 1.15e-9
APERTURE = 20e-12
LATENCY = (420e-12 + np.arange(64) * 1e-9 / 64) % 1e-9 + 0.2e-9


def blocks(spread_code9=144e-12):
    """Block figures shaped as the lane bench writes them, with round values."""
    codes = np.arange(10)
    clkt, pad = {}, {}
    for mode, share in (("even", 0.0), ("static", 0.5), ("odd", 1.0)):
        delay = 260e-12 + share * spread_code9 * codes / 9
        clkt[mode] = np.stack([delay, delay + 2e-12], axis=1).tolist()
        # [code, parity, direction]
        pad[mode] = np.stack([np.stack([delay + 400e-12, delay + 403e-12], axis=1),
                              np.stack([delay + 404e-12, delay + 405e-12], axis=1)], axis=1).tolist()
    return {
        "channel": {"arrival": {"even": 746e-12, "static": 731e-12, "odd": 687e-12}, "mode_delay": 59e-12},
        "delay": {"clkt": clkt, "pad": pad},
        "driver": {"high": 1.195, "low": 0.745, "swing": 0.45, "z_high": 50.0, "z_low": 23.0,
                   "rise": 51e-12, "fall": 50e-12, "r_term": 50.0, "r_pull": 41.0, "pad_capacitance": 150e-15},
        "tx": {"launch": 2e-9, "de": [100e-12, 110e-12], "do": [120e-12, 130e-12],
               "correction": [[1e-12, -2e-12], [3e-12, -4e-12]]},
        "termination": {"impedance": 50.0},
        "lineb": {"ramp": 85e-12, "offset_rise": 30e-12, "offset_fall": 35e-12, "edge": 50e-12},
        "interp": {"latency": LATENCY.tolist()},
        "clock": {"forward": FORWARD},
        "vref": {"vref": np.linspace(0.65, 1.2, 64).tolist()},
        "preamp": {"gain": 2.5, "delay": 80e-12, "bandwidth": 2.5e9, "input_capacitance": 30e-15, "vref": 0.975,
                   "step_delay": 85e-12, "step_ramp": 150e-12},
        "sampler": {"offset": 0.005, "aperture": APERTURE},
    }


@pytest.fixture(scope="module")
def model():
    return LaneModel.from_blocks(blocks())


def crossing_centres(model, dc):
    a = np.array(sent_bits(0x7F, periods=1, preamble=8, flush=8).bits)
    b = np.array(sent_bits(0x35, periods=1, preamble=8, flush=8).bits)
    t = np.arange(0.0, (a.size + 6) * UI, 1e-12)
    threshold = (model.high + model.low) / 2
    v = model.waveform(a, b, dc, t)
    reference = edge_reference(t, v, UI, 0.0, threshold, a, 10, 120, 20)
    found = crossings.crossing_clusters(t, v, threshold, UI, reference.t_edge, a, b, 10, 120)
    return {mode: cluster.centre_ps for mode, cluster in found.clusters.items()}


def test_levels_follow_the_driver(model):
    assert model.high == pytest.approx(1.195)
    # the line's DC resistance takes a little of the 450 mV swing
    assert 0.42 < model.swing < 0.45


def test_channel_arrivals_set_the_mode_clusters_at_code_zero(model):
    centres = crossing_centres(model, 0)
    assert centres["even"] - centres["odd"] == pytest.approx(59.0, abs=8.0)
    assert centres["odd"] < centres["static"] < centres["even"]


def test_mode_delay_override_moves_the_clusters_apart():
    wide = LaneModel.from_blocks(blocks(), mode_delay_s=139e-12)
    base = crossing_centres(LaneModel.from_blocks(blocks()), 0)
    centres = crossing_centres(wide, 0)
    grown = (centres["even"] - centres["odd"]) - (base["even"] - base["odd"])
    assert grown == pytest.approx(80.0, abs=6.0)


def test_trained_code_opens_the_eye_against_code_zero(model):
    widths = {dc: model.statistical_eye(dc).width_ui for dc in (0, 3, 9)}
    assert widths[3] > widths[0] + 0.04
    assert widths[3] > widths[9] + 0.04


def test_pad_delays_keep_their_parity_and_direction(model):
    # every entry plus its launch correction less the same lumped pad delay, so a swapped axis
    # shows as a 1 ps step
    figures = blocks()
    table = np.stack([np.array(figures["delay"]["pad"][mode]) for mode in ("even", "static", "odd")], axis=1)
    difference = table + np.array(figures["tx"]["correction"])[None, None] - model.tx_delay
    assert np.ptp(difference) < 1e-18
    assert 0 < difference.flat[0] < 10e-12


# Clock path

CLOCK_FIGURES = {
    "clock_forward": ("clock_forward_s", FORWARD),
    "interp_latency": ("interp_latency_code0_s", LATENCY[0]),
    "preamp_gain": ("preamp_gain_vv", 2.5),
    "preamp_delay": ("preamp_delay_s", 80e-12),
    "preamp_bandwidth": ("preamp_bandwidth_hz", 2.5e9),
    "sampler_offset": ("sampler_offset_v", 0.005),
    "sampler_aperture": ("sampler_aperture_s", APERTURE),
}


def test_every_clock_path_figure_is_measured_and_noted(model):
    for name, (value_key, value) in CLOCK_FIGURES.items():
        assert model.notes[name] == "measured"
        assert model.notes[value_key] == pytest.approx(value, rel=1e-12)
    assert (model.clock_forward, model.preamp_gain, model.preamp_delay) == (FORWARD, 2.5, 80e-12)
    assert (model.preamp_bandwidth, model.sampler_offset, model.sampler_aperture) == (2.5e9, 0.005, APERTURE)


@pytest.mark.parametrize("path", [["clock"], ["clock", "forward"], ["interp", "latency"], ["preamp"],
                                  ["preamp", "gain"], ["preamp", "delay"], ["preamp", "bandwidth"],
                                  ["preamp", "step_delay"], ["preamp", "step_ramp"], ["tx", "correction"],
                                  ["sampler"], ["sampler", "offset"], ["sampler", "aperture"]])
def test_a_missing_clock_path_figure_fails(path):
    figures = copy.deepcopy(blocks())
    drop(path)(figures)
    with pytest.raises(ModelError):
        LaneModel.from_blocks(figures)


def test_forward_latency_under_interp_is_not_read():
    figures = copy.deepcopy(blocks())
    figures["interp"]["forward"] = figures["clock"].pop("forward")
    with pytest.raises(ModelError):
        LaneModel.from_blocks(figures)


def test_sampling_time_is_forward_plus_latency_plus_aperture(model):
    for code in (0, 17, 63):
        whole = (model.tau(code) - FORWARD - LATENCY[code] - APERTURE) / CLOCK_PERIOD
        assert whole == pytest.approx(round(whole), abs=1e-9)
    # a later aperture decides later, by the same time
    figures = blocks()
    figures["sampler"]["aperture"] = APERTURE + 30e-12
    late = LaneModel.from_blocks(figures)
    step = (late.tau(5) - model.tau(5)) % CLOCK_PERIOD
    assert step == pytest.approx(30e-12, abs=1e-15)


def test_preamp_step_delay_moves_the_eye_and_not_the_sampling_time(model):
    figures = blocks()
    figures["preamp"]["step_delay"] = 125e-12
    slower = LaneModel.from_blocks(figures)
    for code in (0, 40):
        assert slower.decision_time(code) == pytest.approx(model.decision_time(code), abs=1e-18)
    moved = slower.statistical_eye(3).centre[0] - model.statistical_eye(3).centre[0]
    assert moved == pytest.approx(40e-12, abs=2 * 2e-12)


def crossing(t, v, level, after):
    index = np.flatnonzero((t > after) & (v > level))[0]
    return t[index - 1] + (level - v[index - 1]) / (v[index] - v[index - 1]) * (t[index] - t[index - 1])


def test_sampler_input_lags_the_pad_by_the_front_end(model):
    # one rising edge of line A alone
    a, b = np.array([0] * 8 + [1] * 8), np.zeros(16, dtype=int)
    t = np.arange(0.0, 8e-9, 0.25e-12)
    level = (model.high + model.low) / 2
    pad = crossing(t, model.waveform(a, b, 3, t), level, 2e-9)
    sampler = crossing(t, model.waveform(a, b, 3, t, node="sampler"), level, 2e-9)
    # the pure delay that times a 150 ps pad ramp at 85 ps, plus the pole's share for this edge,
    # which lies between a step's 0.69 tau and a slow ramp's tau
    pole = 1 / (2 * np.pi * 2.5e9)
    pure = responses.pure_delay(85e-12, 2.5e9, 150e-12)
    assert 20e-12 < pure < 40e-12
    # (a little more than tau for the channel's slow tail)
    assert pure + 0.69 * pole - 1e-12 < sampler - pad < pure + 1.1 * pole
    # at unity DC gain both nodes settle to the same swing, not the preamp gain's
    assert model.responses.swing == pytest.approx(model.pad_responses.swing, abs=1e-4)


def test_a_slower_preamp_closes_the_sampler_eye_and_not_the_pad_eye(model):
    figures = blocks()
    figures["preamp"]["bandwidth"] = 1.0e9
    slow = LaneModel.from_blocks(figures)
    assert slow.statistical_eye(3).height_v < model.statistical_eye(3).height_v - 0.01
    assert slow.statistical_eye(3, node="pad").height_v == pytest.approx(
        model.statistical_eye(3, node="pad").height_v, abs=1e-9)


def test_figures_name_both_heights_and_scale_the_sampler_by_the_gain(model):
    pc, vc = model.centre_codes(3)
    figures = model.figures(3, pc, vc)
    assert figures["model_pad_eye_height_centre_mv"] <= figures["model_pad_eye_height_best_mv"] + 1e-9
    eye = model.statistical_eye(3)
    assert figures["model_sampler_eye_height_best_mv"] == pytest.approx(eye.height_v * 2.5e3)
    assert figures["model_sampler_eye_height_centre_mv"] == pytest.approx(eye.centre_height_v * 2.5e3)
    assert figures["timing_margin_ui"] == pytest.approx(model.timing_margin_ui(3, pc, vc))
    assert figures["model_threshold_v"] == pytest.approx(model.vref[vc] + 0.005)


def test_far_end_termination_comes_from_the_termination_figure():
    figures = blocks()
    figures["termination"]["impedance"] = 100.0
    heavy = LaneModel.from_blocks(figures)
    assert heavy.notes["termination_ohms"] == 100.0
    # a (50 + 23) / 2 ohm source into 100 ohm against 50 ohm, less the line's DC resistance
    assert heavy.swing / LaneModel.from_blocks(blocks()).swing == pytest.approx(
        (100 / 136.5) / (50 / 86.5), rel=0.02)


def drop(path):
    def change(figures):
        *parents, last = path
        for key in parents:
            figures = figures[key]
        del figures[last]
    return change


def put(path, value):
    def change(figures):
        *parents, last = path
        for key in parents:
            figures = figures[key]
        figures[last] = value
    return change


GARBLED = {
    "no channel": drop(["channel"]),
    "no odd arrival": drop(["channel", "arrival", "odd"]),
    "mode delay against arrivals": put(["channel", "mode_delay"], 30e-12),
    "arrival in ps": put(["channel", "arrival", "even"], 746.0),
    "no pad delays": drop(["delay", "pad"]),
    "short clkt table": put(["delay", "clkt", "odd"], [[1e-10, 1e-10]] * 9),
    "NaN pad delay": put(["delay", "pad", "static"], [[[float("nan"), 1e-10], [1e-10, 1e-10]]] * 10),
    "pad table without directions": put(["delay", "pad", "even"], [[5e-10, 5e-10]] * 10),
    "swing in mV": put(["driver", "swing"], 450.0),
    "swing against levels": put(["driver", "swing"], 0.3),
    "inverted driver": put(["driver", "low"], 1.3),
    "impedance as text": put(["driver", "z_high"], "50"),
    "no rise time": drop(["driver", "rise"]),
    "no termination": drop(["termination"]),
    "no termination impedance": drop(["termination", "impedance"]),
    "termination in kilohm": put(["termination", "impedance"], 0.05),
    "termination in milliohm": put(["termination", "impedance"], 50e3),
    "termination as text": put(["termination", "impedance"], "50"),
    "63 latencies": put(["interp", "latency"], [1e-10] * 63),
    "latency in ps": put(["interp", "latency"], [500.0] * 64),
    "vref missing": drop(["vref"]),
    "gain not a number": put(["preamp", "gain"], None),
    "forward in ps": put(["clock", "forward"], 1150.0),
    "bandwidth in GHz": put(["preamp", "bandwidth"], 2.5),
    "preamp delay in ps": put(["preamp", "delay"], 80.0),
    "aperture in ps": put(["sampler", "aperture"], 20.0),
    "offset in mV": put(["sampler", "offset"], 5.0),
    "aperture as text": put(["sampler", "aperture"], "20e-12"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_missing_or_garbled_figures_fail(name):
    figures = copy.deepcopy(blocks())
    GARBLED[name](figures)
    with pytest.raises(ModelError):
        LaneModel.from_blocks(figures)


@pytest.mark.parametrize("override", [float("nan"), 1.0, "60e-12"])
def test_garbled_mode_delay_override_fails(override):
    with pytest.raises(ModelError):
        LaneModel.from_blocks(blocks(), mode_delay_s=override)


def test_blocks_that_are_no_table_fail():
    with pytest.raises(ModelError):
        LaneModel.from_blocks(None)
    with pytest.raises(ModelError):
        LaneModel.from_blocks({"channel": []})


@pytest.fixture(scope="module")
def typical():
    path = CASES / "blocks_typical.json"
    if not path.is_file():
        pytest.fail("tests/cases/blocks_typical.json is missing")
    return LaneModel.from_blocks(json.loads(path.read_text()))


def test_typical_best_code_brackets_the_mode_delay(typical):
    # the measured CLKT spread is 52 ps at code 3 and 70 ps at code 4 against a 60 ps mode delay
    dc = typical.best_dc()
    assert dc in (3, 4)
    # at the sampler input, centred, the 1e-12 opening is narrower than the pad's 0.8 to 0.9 UI
    assert 0.7 < typical.timing_margin_ui(dc, *typical.centre_codes(dc)) < 0.9


def test_command_line_prints_the_margin_of_given_codes(tmp_path, capsys):
    from model.lane_model import main
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks()))
    picture = tmp_path / "bathtub.png"
    assert main([str(path), "--dc", "3", "--pc", "20", "--vc", "38", "--bathtub-png", str(picture)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = LaneModel.from_blocks(blocks()).margin(3, 20, 38)
    assert float(printed["timing_margin_ui"]) == pytest.approx(expected.margin_ui, abs=1e-4)
    assert float(printed["eye_width_ui"]) == pytest.approx(expected.eye_width_ui, abs=1e-4)
    assert picture.stat().st_size > 1000


def test_command_line_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    from model.lane_model import main
    assert main([str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"channel": {"arrival": 1}}')
    assert main([str(garbled)]) == 1
    garbled.write_text("{not json")
    assert main([str(garbled)]) == 1
    assert "model:" in capsys.readouterr().err


@pytest.mark.parametrize("source, load", [(37.0, 50.0), (50.0, 100.0), (20.0, 45.0)])
def test_mode_transfer_from_s_parameters_matches_the_chain_matrix(source, load):
    from model import responses
    f = responses.fft_frequencies()[::50]
    for chain in responses.mode_chains():
        chain = chain[::50]
        w = 2 * np.pi * f
        y_tx, y_rx = 1j * w * 200e-15, 1 / load + 1j * w * 200e-15
        alpha = chain[:, 0, 0] + chain[:, 0, 1] * y_rx
        beta = chain[:, 1, 0] + chain[:, 1, 1] * y_rx
        expected = 1 / (alpha * (1 + source * y_tx) + source * beta)
        found = responses.mode_transfer(chain, f, source, load, 200e-15)
        assert np.max(np.abs(found - expected)) < 1e-9
    # a matched 50 ohm pair keeps half the source at DC, less the line's resistance
    assert 0.45 < abs(responses.mode_transfer(chain[:1], f[:1], 50.0, 50.0, 200e-15)[0]) < 0.5


def test_sampled_errors_follow_the_statistical_bathtub(typical):
    # With 12 ps rms on data and clock the eye edges carry error ratios that 20000 sampled
    # bits can count. The statistical eye takes bits outside its window at their worst, so it
    # may read up to a few times high there, never low.
    model = typical.with_jitter(12e-12, 12e-12)
    vref_code = int(np.argmin(np.abs(model.vref - 0.983)))
    eye = model.statistical_eye(3, threshold=float(model.vref[vref_code]))
    rng = np.random.default_rng(11)
    a, b = rng.integers(0, 2, 20000), rng.integers(0, 2, 20000)
    checked = 0
    for code in range(64):
        at = model.instant_in_eye(eye, code)
        predicted = np.interp(at, eye.bathtub_time_s, eye.bathtub_ber)
        if not (3e-3 < predicted < 0.1 and abs(at - eye.centre[0]) < 0.45 * UI):
            continue
        data, _ = model.sample(a, b, 3, code, vref_code, rng)
        latency = model.latency_ui(code)
        counted = np.mean(data[latency + 50:] != a[50:a.size - latency])
        assert 0.2 * predicted < counted < 1.2 * predicted
        checked += 1
    assert checked >= 4


def test_late_falling_pad_edges_take_the_margin_under_the_limit():
    # A predriver pull-down NMOS at a tenth of its width, as a driver deck at typical measured
    # it: falling pad edges 255 ps later (and rising ones 8 ps earlier), falling 20-80 % time 80 ps
    figures = json.loads((CASES / "blocks_typical.json").read_text())
    model = LaneModel.from_blocks(figures)
    healthy = model.timing_margin_ui(3, *model.centre_codes(3))
    for mode in ("even", "static", "odd"):
        pad = np.array(figures["delay"]["pad"][mode])
        pad[:, :, 1] += 263e-12
        figures["delay"]["pad"][mode] = pad.tolist()
    figures["driver"]["fall"] = 80e-12
    model = LaneModel.from_blocks(figures)
    faulty = model.timing_margin_ui(3, *model.centre_codes(3))
    assert healthy > 0.5 > faulty
    # the preamp's band limit spreads the late edges over the opening, so the loss at the sampler
    # input is less than the whole shift but well over half of it
    assert 0.3 < healthy - faulty < 263e-12 / UI


def test_the_launch_correction_moves_each_parity_and_direction_by_its_own_amount(model):
    figures = blocks()
    figures["tx"]["correction"] = [[11e-12, -2e-12], [3e-12, 25e-12]]
    moved = LaneModel.from_blocks(figures)
    shift = moved.tx_delay - model.tx_delay
    expected = np.array([[10e-12, 0.0], [0.0, 29e-12]])
    assert np.allclose(shift, expected[None, None], atol=1e-18)
