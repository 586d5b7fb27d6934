from pathlib import Path

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError, Context
from benches.stimulus import line_b_pad_source

VDD = 1.2
DRIVER = {"r_term": 50.2, "r_pull": 42.7, "pad_capacitance": 67e-15}


def test_line_b_pad_source_carries_the_driver_capacitance():
    lines = line_b_pad_source("lb", "PAD_B_TX", "VDD_B", DRIVER, [(0.0, 1.0), (1e-9, 1.0), (1.1e-9, 0.0)])
    assert "clbd PAD_B_TX 0 6.7000e-14" in lines
    assert "rlbt VDD_B PAD_B_TX 50.2000" in lines


def test_line_b_pad_source_refuses_a_driver_without_its_capacitance():
    driver = {key: value for key, value in DRIVER.items() if key != "pad_capacitance"}
    with pytest.raises(BenchError, match="pad_capacitance"):
        line_b_pad_source("lb", "PAD_B_TX", "VDD_B", driver, [(0.0, 1.0)])


def tanh_edge(t, centre, edge_20_80, start, stop):
    width = edge_20_80 / (2 * np.arctanh(0.6))
    return start + (stop - start) * 0.5 * (1 + np.tanh((t - centre) / width))


def line_b_pads(offset_rise, offset_fall):
    """Pads of the LINE_B_RAMPS sources: 20-80 % edges of 0.5 ramp + 20 ps, offsets as given."""
    t = np.arange(0.0, 4e-9, 1e-12)
    waves = []
    for ramp in bf.LINE_B_RAMPS:
        edge = 0.5 * ramp + 20e-12
        fall = tanh_edge(t, bf.LINE_B_PULL_ON + offset_fall(ramp), edge, 1.2, 0.76)
        rise = tanh_edge(t, bf.LINE_B_PULL_OFF + offset_rise(ramp), edge, 0.0, 0.44)
        waves.append(fall + rise)
    return t, waves


@pytest.mark.parametrize("rise, fall", [(14e-12, -3e-12), (-3e-12, 14e-12)])
def test_line_b_fit_gives_each_direction_its_own_offset(rise, fall):
    t, waves = line_b_pads(lambda ramp: rise + 0.1 * ramp, lambda ramp: fall - 0.05 * ramp)
    fit = bf.line_b_fit(t, waves, 75e-12)
    assert fit["ramp"] == pytest.approx(110e-12, rel=0.01)
    assert fit["offset_rise"] == pytest.approx(rise + 11e-12, abs=0.2e-12)
    assert fit["offset_fall"] == pytest.approx(fall - 5.5e-12, abs=0.2e-12)
    assert "offset" not in fit


def test_line_b_fit_refuses_a_driver_edge_out_of_reach():
    t, waves = line_b_pads(lambda ramp: 0.0, lambda ramp: 0.0)
    with pytest.raises(BenchError, match="outside"):
        bf.line_b_fit(t, waves, 150e-12)


def test_line_b_fit_refuses_a_pad_that_does_not_move():
    t, waves = line_b_pads(lambda ramp: 0.0, lambda ramp: 0.0)
    waves[2] = np.full_like(t, 1.2)
    with pytest.raises(BenchError, match="swings"):
        bf.line_b_fit(t, waves, 75e-12)


# A stand-in driver: 50 ohm to VDD, a smooth 25 ohm pull-down while DOUT (some 50 ps late) is
# low, and a known capacitance at the pad
FAKE_DRIVER = """.subckt tx_pod_driver DOUT PAD VDD VSS
rin DOUT DIN 1k
cin DIN VSS 50f
rterm VDD PAD 50
bpull PAD VSS i=v(PAD,VSS)/25/(1+exp(40*(v(DIN,VSS)-0.6)))
cpad PAD VSS {capacitance}
.ends tx_pod_driver
.subckt pad_esd PAD VDD VSS
rleak PAD VSS 1e12
.ends pad_esd
"""


def driver_context(tmp_path, capacitance):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE_DRIVER.format(capacitance=capacitance))
    return Context(root=Path(bf.__file__).resolve().parent.parent, header=header, netlist=netlist,
                   run_dir=tmp_path, vdd=VDD, corner="known")


@pytest.mark.parametrize("capacitance", [80e-15, 35e-15])
def test_driver_deck_reads_a_known_pad_capacitance(tmp_path, capacitance):
    driver = bf.measure_driver(driver_context(tmp_path, capacitance))
    for key in ("pad_capacitance", "pad_capacitance_high", "pad_capacitance_low"):
        assert driver[key] == pytest.approx(capacitance, rel=0.02)
    assert driver["z_high"] == pytest.approx(50.0, rel=0.02)


def test_driver_deck_fails_without_the_driver(tmp_path):
    ctx = driver_context(tmp_path, 80e-15)
    ctx.netlist.write_text(FAKE_DRIVER.replace("tx_pod_driver", "other").format(capacitance=80e-15))
    with pytest.raises(BenchError):
        bf.measure_driver(ctx)
