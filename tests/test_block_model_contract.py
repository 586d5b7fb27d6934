"""The block figures as measure_blocks assembles them, through blocks.json, into the model."""

from types import SimpleNamespace

import numpy as np
import pytest

from benches import block_figures
from model.lane_model import LaneModel, ModelError

FORWARD = 1.324e-9
APERTURE = 23e-12
BANDWIDTH = 2.3e9
GAIN = 2.6
PREAMP_DELAY = 95e-12
OFFSET = 1.5e-3
LATENCY = (470e-12 + np.arange(64) * 1e-9 / 64) % 1e-9


def both_parts(runs, parts, tables):
    assert runs == list(parts)
    return tables


def planted_decks(monkeypatch):
    """Every deck of measure_blocks replaced by round figures of the shapes the decks return."""
    codes = np.arange(10)
    clkt, pad = {}, {}
    for mode, share in (("even", 0.0), ("static", 0.5), ("odd", 1.0)):
        delay = 260e-12 + share * 140e-12 * codes / 9
        clkt[mode] = np.stack([delay, delay + 2e-12], axis=1)
        pad[mode] = np.stack([np.stack([delay + 400e-12, delay + 404e-12], axis=1),
                              np.stack([delay + 410e-12, delay + 414e-12], axis=1)], axis=1).transpose(0, 2, 1)
    driver = {"high": 1.195, "low": 0.745, "swing": 0.45, "z_high": 50.0, "z_low": 23.0, "rise": 51e-12,
              "fall": 50e-12, "r_term": 50.0, "r_pull": 41.0, "pad_capacitance": 71e-15}
    path = {"de": [80e-12, 90e-12], "do": [85e-12, 95e-12], "clocks": {}}
    planted = {
        "measure_channel": lambda ctx: {"arrival": {"even": 746e-12, "static": 731e-12, "odd": 687e-12},
                                        "mode_delay": 59e-12},
        "run_delay": lambda ctx, name: name,
        "delay_tables": lambda runs, vdd: both_parts(runs, block_figures.DELAY_PARTS, {"clkt": clkt, "pad": pad}),
        "measure_driver": lambda ctx: driver,
        "measure_line_b": lambda ctx, drv: {"ramp": 85e-12, "offset_rise": 3e-12, "offset_fall": -4e-12,
                                            "edge": 50e-12},
        "measure_tx_path": lambda ctx: path,
        "measure_clock": lambda ctx, clocks: (FORWARD, {}),
        "run_interpolator": lambda ctx, pads, name: name,
        "interpolator_latency": lambda runs, vdd: both_parts(runs, block_figures.INTERP_PARTS,
                                                             {"latency": LATENCY.copy(), "seam": 1e-12}),
        "measure_frontend": lambda ctx: {"preamp": {"gain": GAIN, "delay": PREAMP_DELAY, "bandwidth": BANDWIDTH,
                                                    "input_capacitance": 50e-15, "vref": 0.96,
                                                    "step_delay": 70e-12, "step_ramp": 150e-12},
                                         "sampler": {"offset": OFFSET, "aperture": APERTURE}},
        "measure_vref": lambda ctx: {"vref": np.linspace(0.65, 1.19, 64)},
        "measure_termination": lambda ctx: {"impedance": 50.2},
        "launch_correction": lambda path, delay, vdd: np.array([[1e-12, 2e-12], [-1e-12, 0.5e-12]]),
    }
    for name, function in planted.items():
        monkeypatch.setattr(block_figures, name, function)


def assembled(monkeypatch, tmp_path):
    planted_decks(monkeypatch)
    ctx = SimpleNamespace(vdd=1.2, run_dir=tmp_path, cpu={})
    blocks = block_figures.measure_blocks(ctx, jobs=2)
    block_figures.save_blocks(ctx, blocks)
    return block_figures.load_blocks(tmp_path / "blocks.json")


def test_every_clock_figure_reaches_the_model_as_measured(monkeypatch, tmp_path):
    model = LaneModel.from_blocks(assembled(monkeypatch, tmp_path))
    clock_notes = {key: value for key, value in model.notes.items() if value in ("measured", "default")}
    assert clock_notes and set(clock_notes.values()) == {"measured"}
    for label in ("clock_forward", "interp_latency", "preamp_gain", "preamp_delay", "preamp_bandwidth",
                  "sampler_offset", "sampler_aperture"):
        assert model.notes[label] == "measured"
    assert model.clock_forward == pytest.approx(FORWARD)
    assert model.sampler_aperture == pytest.approx(APERTURE)
    assert model.preamp_bandwidth == pytest.approx(BANDWIDTH)
    assert model.preamp_gain == pytest.approx(GAIN)
    assert model.sampler_offset == pytest.approx(OFFSET)


def test_the_decision_follows_the_planted_clock_path(monkeypatch, tmp_path):
    model = LaneModel.from_blocks(assembled(monkeypatch, tmp_path))
    # tau moves with the forward delay and the aperture exactly, so neither can fall back
    shifted = assembled(monkeypatch, tmp_path)
    shifted["clock"]["forward"] += 30e-12
    shifted["sampler"]["aperture"] -= 10e-12
    other = LaneModel.from_blocks(shifted)
    for code in (0, 17, 40):
        assert other.tau(code) - model.tau(code) == pytest.approx(20e-12, abs=1e-15)


@pytest.mark.parametrize("section, key", [("clock", "forward"), ("sampler", "aperture"),
                                          ("preamp", "bandwidth"), ("preamp", "gain")])
def test_a_figure_the_decks_did_not_give_fails(monkeypatch, tmp_path, section, key):
    blocks = assembled(monkeypatch, tmp_path)
    del blocks[section][key]
    with pytest.raises(ModelError, match=key):
        LaneModel.from_blocks(blocks)
