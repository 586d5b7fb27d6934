import os
from pathlib import Path

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError, Context
from model import lane_model, responses

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def test_channel_deck_matches_the_model_constants():
    assert bf.CHANNEL_SOURCE == lane_model.CHANNEL_DECK_SOURCE
    assert bf.CHANNEL_RAMP == lane_model.CHANNEL_DECK_RAMP
    assert bf.CHANNEL_SPAN == responses.SPAN
    assert bf.CHANNEL_FINE_STEP <= 2e-12


def falling_pad(t, arrival, start=1.2, end=0.76, settle=None):
    width = 60e-12
    v = start + (end - start) * 0.5 * (1 + np.tanh((t - bf.CHANNEL_EDGE - arrival) / width))
    if settle is not None:
        v += settle * (t > bf.CHANNEL_EDGE + arrival) * (t - bf.CHANNEL_EDGE - arrival) / t[-1]
    return v


def test_channel_arrivals_known_crossings():
    t = np.arange(0.0, bf.CHANNEL_EDGE + bf.CHANNEL_FINE_SPAN, 0.5e-12)
    truth = {"even": 744e-12, "static": 728e-12, "odd": 685e-12}
    waves = [falling_pad(t, truth[mode]) for mode in bf.MODES]
    arrival = bf.channel_arrivals(t, waves, [0.76] * 3, bf.CHANNEL_EDGE)
    for mode in bf.MODES:
        assert arrival[mode] == pytest.approx(truth[mode], abs=0.1e-12)


def test_channel_arrivals_take_the_end_level_of_the_long_run():
    t = np.arange(0.0, bf.CHANNEL_EDGE + bf.CHANNEL_FINE_SPAN, 0.5e-12)
    waves = [falling_pad(t, 700e-12) for _ in bf.MODES]
    # an end level 40 mV lower puts the mid-level 20 mV lower on the 440 mV tanh edge
    later = bf.channel_arrivals(t, waves, [0.72] * 3, bf.CHANNEL_EDGE)
    shift = 60e-12 * np.arctanh(2 * 0.24 / 0.44 - 1)
    assert later["even"] - 700e-12 == pytest.approx(shift, abs=0.1e-12)
    assert shift > 5e-12


@pytest.mark.parametrize("case", ["rises", "flat"])
def test_channel_arrivals_refuse_a_pad_that_does_not_fall(case):
    t = np.arange(0.0, bf.CHANNEL_EDGE + bf.CHANNEL_FINE_SPAN, 0.5e-12)
    waves = [falling_pad(t, 700e-12) for _ in bf.MODES]
    ends = [0.76] * 3
    if case == "rises":
        waves[1] = 1.96 - waves[1]
        ends[1] = 1.2
    else:
        waves[2] = np.full_like(t, 1.2)
    with pytest.raises(BenchError):
        bf.channel_arrivals(t, waves, ends, bf.CHANNEL_EDGE)


def typical_context(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {models / library} {section}\n" for library, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))) +
        f".temp 27\n.param vdd={VDD}\n")
    return Context(root=ROOT, header=header, netlist=ROOT / "circuits/rx_termination.spice", run_dir=tmp_path,
                   vdd=VDD, corner="typical")


def test_channel_deck_arrivals_match_the_frequency_response(tmp_path):
    ctx = typical_context(tmp_path)
    measured = bf.measure_channel(ctx)["arrival"]
    termination = bf.measure_termination(ctx)["impedance"]
    even, odd = responses.channel_modes(lane_model.CHANNEL_DECK_SOURCE, termination, lane_model.CHANNEL_DECK_PAD,
                                        lane_model.CHANNEL_DECK_RAMP, 1.0)
    static = responses.StepTable(even.start, even.spacing, (even.values + odd.values) / 2)
    expected = {"even": even.crossing(), "static": static.crossing(), "odd": odd.crossing()}
    for mode in bf.MODES:
        assert measured[mode] == pytest.approx(expected[mode], abs=2e-12), mode
