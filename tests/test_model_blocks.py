import copy
import json
from pathlib import Path

import numpy as np
import pytest

from measure import crossings
from measure.eye import edge_reference
from measure.prbs import sent_bits
from model.lane_model import UI, LaneModel, ModelError

CASES = Path(__file__).resolve().parent / "cases"


def blocks(spread_code9=144e-12):
    """Block figures shaped as the lane bench writes them, with round first-lane values."""
    codes = np.arange(10)
    clkt, pad = {}, {}
    for mode, share in (("even", 0.0), ("static", 0.5), ("odd", 1.0)):
        delay = 260e-12 + share * spread_code9 * codes / 9
        clkt[mode] = np.stack([delay, delay + 2e-12], axis=1).tolist()
        pad[mode] = np.stack([delay + 400e-12, delay + 404e-12], axis=1).tolist()
    return {
        "channel": {"arrival": {"even": 746e-12, "static": 731e-12, "odd": 687e-12}, "mode_delay": 59e-12},
        "delay": {"clkt": clkt, "pad": pad},
        "driver": {"high": 1.195, "low": 0.745, "swing": 0.45, "z_high": 50.0, "z_low": 23.0,
                   "rise": 51e-12, "fall": 50e-12, "r_term": 50.0, "r_pull": 41.0},
        "termination": {"impedance": 50.0},
        "lineb": {"ramp": 85e-12, "offset": 30e-12, "edge": 50e-12},
        "interp": {"latency": ((420e-12 + np.arange(64) * 1e-9 / 64) % 1e-9 + 0.2e-9).tolist()},
        "vref": {"vref": np.linspace(0.65, 1.2, 64).tolist()},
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
    assert model.timing_margin_ui(3) > model.timing_margin_ui(0) + 0.04
    assert model.timing_margin_ui(3) > model.timing_margin_ui(9) + 0.04


def test_absent_optional_figures_take_defaults_and_say_so(model):
    assert model.sampler_offset == 0.0 and model.preamp_gain == 1.0
    assert model.notes["sampler_offset"] == "default"
    assert model.notes["clock_forward"] == "default"


def test_sampler_offset_moves_the_decision_threshold():
    figures = blocks()
    figures["sampler"] = {"offset": 0.3}
    with pytest.raises(ModelError):
        LaneModel.from_blocks(figures)
    figures["sampler"] = {"offset": 0.012}
    figures["preamp"] = {"gain": 4.0}
    shifted = LaneModel.from_blocks(figures)
    assert shifted.sampler_offset == pytest.approx(0.012)
    assert shifted.notes["sampler_offset"] == "measured"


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
    "NaN pad delay": put(["delay", "pad", "static"], [[float("nan"), 1e-10]] * 10),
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
    "gain not a number": put(["preamp"], {"gain": None}),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_missing_or_garbled_figures_fail(name):
    figures = copy.deepcopy(blocks())
    figures.setdefault("preamp", {})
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
    assert typical.best_dc() in (3, 4)
    assert 0.8 < typical.timing_margin_ui(typical.best_dc()) < 0.95


def test_typical_eye_centre_sits_where_the_transistor_search_found_it(typical):
    centre = typical.statistical_eye(3).centre[0]
    offsets = [abs(((typical.tau(code) - centre) / UI + 0.5) % 1 - 0.5) for code in range(64)]
    # the first lane's search on transistors put the data clock at PC 17 or 49
    assert min(offsets[16:19]) * UI < 20e-12
    assert min(offsets[48:51]) * UI < 20e-12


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
    healthy = LaneModel.from_blocks(figures).timing_margin_ui(3)
    for mode in ("even", "static", "odd"):
        pad = np.array(figures["delay"]["pad"][mode])
        pad[:, 1] += 263e-12
        figures["delay"]["pad"][mode] = pad.tolist()
    figures["driver"]["fall"] = 80e-12
    faulty = LaneModel.from_blocks(figures).timing_margin_ui(3)
    assert healthy > 0.5 > faulty
    assert healthy - faulty == pytest.approx(263e-12 / UI, abs=0.05)
