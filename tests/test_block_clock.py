import re

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError
from benches.stimulus import CLOCK_PERIOD, I_START
from ngspice_run import run_batch
from waves import square

VDD = 1.2
STOP = I_START + 12 * CLOCK_PERIOD


def smooth_clock(t, rise_phase, swing=0.56, mid=0.6, sharpness=4.0, delay=None):
    """Clock rising through mid at I_START + rise_phase + k clocks (plus delay(t)), tanh-squashed sine."""
    shift = 0.0 if delay is None else delay(t)
    angle = 2 * np.pi * (t - I_START - rise_phase - shift) / CLOCK_PERIOD
    return mid + swing / 2 * np.tanh(sharpness * np.sin(angle)) / np.tanh(sharpness)


def sample_times():
    # uneven steps, as a simulator writes them
    steps = np.resize([1.3e-12, 4.1e-12, 2.2e-12, 7.9e-12], 6000)
    return np.cumsum(steps)[np.cumsum(steps) < STOP]


def crossing_phase(t, wave, level):
    times, directions = bf.crossings.threshold_crossings(t, wave, level)
    return (times[directions > 0] - I_START) % CLOCK_PERIOD


@pytest.mark.parametrize("phase", [0.18e-9, 0.731e-9])
def test_clock_series_keeps_the_crossings_and_the_mean(phase):
    t = sample_times()
    series = bf.clock_series(t, [smooth_clock(t, phase)], STOP, ["CKP"])["CKP"]
    assert series[0] == pytest.approx(0.6, abs=1e-3)
    grid = np.arange(I_START, I_START + 3e-9, 0.1e-12)
    found = crossing_phase(grid, bf.series_value(grid, series), 0.6)
    assert np.all(np.abs(found - phase) < 0.1e-12)


def test_clock_series_refuses_a_clock_that_still_drifts():
    t = sample_times()
    wave = smooth_clock(t, 0.3e-9, delay=lambda time: 1e-12 * (time - I_START) / CLOCK_PERIOD)
    with pytest.raises(BenchError, match="moves"):
        bf.clock_series(t, [wave], STOP, ["CKP"])


def test_clock_series_refuses_a_stray_edge():
    t = sample_times()
    wave = smooth_clock(t, 0.3e-9)
    glitch = (t > STOP - 2.4e-9) & (t < STOP - 2.35e-9)
    wave[glitch] = 1.2 - wave[glitch]
    with pytest.raises(BenchError, match="crosses its mid-level"):
        bf.clock_series(t, [wave], STOP, ["CKP"])


def test_clock_series_judges_pairs_by_their_difference():
    t = sample_times()
    creep = 8e-3 * (t - I_START) / CLOCK_PERIOD
    plus = smooth_clock(t, 0.3e-9) + creep
    minus = smooth_clock(t, 0.8e-9) + creep
    with pytest.raises(BenchError, match="moves"):
        bf.clock_series(t, [plus, minus], STOP, ["CKP", "CKN"])
    series = bf.clock_series(t, [plus, minus], STOP, ["CKP", "CKN"], pairs=[("CKP", "CKN")])
    grid = np.arange(I_START, I_START + 2e-9, 0.1e-12)
    difference = bf.series_value(grid, series["CKP"]) - bf.series_value(grid, series["CKN"])
    assert np.all(np.abs(crossing_phase(grid, difference, 0.0) - 0.3e-9) < 0.1e-12)


def test_clock_series_refuses_too_few_harmonics_for_a_sharp_clock():
    t = sample_times()
    with pytest.raises(BenchError, match="harmonics"):
        bf.clock_series(t, [smooth_clock(t, 0.3e-9, sharpness=12.0)], STOP, ["I"], harmonics=4)


def test_clock_series_refuses_a_wave_without_swing():
    t = sample_times()
    with pytest.raises(BenchError, match="swings"):
        bf.clock_series(t, [np.full_like(t, 0.6)], STOP, ["I"])


def test_series_source_plays_the_series_in_ngspice(tmp_path):
    t = sample_times()
    series = bf.clock_series(t, [smooth_clock(t, 0.42e-9)], STOP, ["CKP"])["CKP"]
    lines = ["replayed clock"] + bf.series_source("ck", "ck", series) + ["rck ck 0 1k", ".control",
             "tran 0.5p 3.5n 0 1p", "set wr_singlescale", "set wr_vecnames", "wrdata replay.txt v(ck)",
             ".endc", ".end", ""]
    run_batch(tmp_path, "replay.sp", lines)
    table = np.loadtxt(tmp_path / "replay.txt", skiprows=1)
    time, wave = table[:, 0], table[:, 1]
    assert wave[0] == pytest.approx(series[0], abs=2e-3)
    late = time > bf.REPLAY_ON + 6 * bf.REPLAY_ON_WIDTH
    assert np.abs(wave[late] - bf.series_value(time[late], series)).max() < 1e-3
    assert np.all(np.abs(crossing_phase(time[late], wave[late], series[0]) - 0.42e-9) < 0.2e-12)


LOW, HIGH = bf.INTERP_PARTS["interp_low"], bf.INTERP_PARTS["interp_high"]


def walk_waves(part_codes, latency_of, shift=0.0, settle_shift=0.0, quiet_window=None):
    """One walk: pad difference and CLK, CLK rising latency_of(code) after each pad rise, the whole
    walk `shift` later and its settled window `settle_shift` more."""
    walk = bf.interpolator_walk(part_codes)
    changes_at = bf.interpolator_changes(part_codes)
    t = np.arange(0.0, changes_at[-1], 2e-12)
    pad_rises = I_START + 0.18e-9 + CLOCK_PERIOD * np.arange(int(changes_at[-1] / CLOCK_PERIOD) + 1)
    pad_edges = np.sort(np.concatenate((pad_rises, pad_rises + CLOCK_PERIOD / 2)))
    pad = square(t, pad_edges) - VDD / 2
    clk_rises = []
    for window, code in enumerate(walk):
        if window == quiet_window:
            continue
        for rise in pad_rises:
            edge = rise + latency_of(code) + shift + (settle_shift if window == 0 else 0.0)
            if changes_at[window] <= edge < changes_at[window + 1]:
                clk_rises.append(edge)
    clk_edges = np.sort(np.concatenate((clk_rises, np.asarray(clk_rises) + CLOCK_PERIOD / 2)))
    return bf.InterpolatorRun(walk, changes_at, t, pad, square(t, clk_edges))


def known_latency(code):
    # a turn over the 64 codes, with a bow so that steps differ
    return 380e-12 + code * CLOCK_PERIOD / 64 + 6e-12 * np.sin(2 * np.pi * code / 16)


def test_the_walks_read_every_code_once_each_after_the_code_before_it():
    walks = [bf.interpolator_walk(part) for part in bf.INTERP_PARTS.values()]
    assert walks[0][:2] == [63, 0] and walks[0][-1] == 31
    assert walks[1][:2] == [31, 32] and walks[1][-1] == 63
    walked = [code for walk in walks for code in walk[1:]]
    assert sorted(walked) == list(range(64))
    for walk in walks:
        assert len(walk) == 33
        assert all((b - a) % 64 == 1 for a, b in zip(walk, walk[1:]))
    # each settled code is the last one that the other walk reads
    assert walks[0][0] == walks[1][-1] and walks[1][0] == walks[0][-1]
    for part in (LOW, HIGH):
        assert len(bf.interpolator_changes(part)) == len(part) + 2


def test_every_code_changes_at_the_clock_phase_of_one_walk():
    one_walk = {code: bf.INTERP_SETTLE + code * bf.INTERP_WINDOW for code in range(64)}
    for part in (LOW, HIGH):
        changes = bf.interpolator_changes(part)
        # settled for 12 ns or a little longer
        assert bf.INTERP_SETTLE <= changes[1] < bf.INTERP_SETTLE + CLOCK_PERIOD
        for code, start in zip(part, changes[1:]):
            assert bf.wrap(start - one_walk[code], CLOCK_PERIOD) == pytest.approx(0.0, abs=1e-15)
        assert np.allclose(np.diff(changes[1:]), bf.INTERP_WINDOW)
    assert bf.interpolator_changes(HIGH)[1] == pytest.approx(12.4e-9)


def check_known_table(result):
    truth = np.array([known_latency(code) for code in range(64)]) % CLOCK_PERIOD
    assert np.abs(bf.wrap(result["latency"] - truth, CLOCK_PERIOD)).max() < 0.1e-12
    assert np.all((result["latency"] >= 0) & (result["latency"] < CLOCK_PERIOD))


def test_interpolator_latency_reads_both_walks_into_one_table():
    result = bf.interpolator_latency([walk_waves(LOW, known_latency), walk_waves(HIGH, known_latency)], VDD)
    check_known_table(result)
    assert abs(result["seam"]) < 0.1e-12 and set(result["seams"]) == {"63", "31"}


def test_interpolator_latency_reads_the_walks_in_either_order():
    check_known_table(bf.interpolator_latency([walk_waves(HIGH, known_latency), walk_waves(LOW, known_latency)],
                                              VDD))


@pytest.mark.parametrize("settle_shift, code", [(1e-12, 63), (-1.2e-12, 31)])
def test_interpolator_latency_gives_the_larger_seam_walked_less_settled(settle_shift, code):
    runs = [walk_waves(LOW, known_latency, settle_shift=settle_shift if code == 63 else 0.3e-12),
            walk_waves(HIGH, known_latency, settle_shift=settle_shift if code == 31 else 0.3e-12)]
    result = bf.interpolator_latency(runs, VDD)
    assert result["seam"] == pytest.approx(-settle_shift, abs=0.1e-12)
    assert result["seams"][str(code)] == pytest.approx(-settle_shift, abs=0.1e-12)
    check_known_table(result)


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_interpolator_latency_refuses_walks_that_read_apart(shift):
    runs = [walk_waves(LOW, known_latency), walk_waves(HIGH, known_latency, shift=shift)]
    with pytest.raises(BenchError, match="apart"):
        bf.interpolator_latency(runs, VDD)


@pytest.mark.parametrize("name, code", [("interp_low", 63), ("interp_high", 31)])
def test_interpolator_latency_refuses_a_settled_code_off_its_walked_reading(name, code):
    runs = [walk_waves(part, known_latency, settle_shift=1.7e-12 if other == name else 0.0)
            for other, part in bf.INTERP_PARTS.items()]
    with pytest.raises(BenchError, match=f"code {code} reads -1.7 ps apart"):
        bf.interpolator_latency(runs, VDD)


def test_interpolator_latency_refuses_a_window_without_clk():
    runs = [walk_waves(LOW, known_latency), walk_waves(HIGH, known_latency, quiet_window=20)]
    with pytest.raises(BenchError, match="CLK rising edges"):
        bf.interpolator_latency(runs, VDD)


def test_interpolator_latency_refuses_a_walk_missing_or_read_twice():
    with pytest.raises(BenchError, match="not measured"):
        bf.interpolator_latency([walk_waves(LOW, known_latency)], VDD)
    with pytest.raises(BenchError, match="walked twice"):
        bf.interpolator_latency([walk_waves(LOW, known_latency)] * 2 + [walk_waves(HIGH, known_latency)], VDD)
    with pytest.raises(BenchError, match="not measured"):
        bf.interpolator_latency([], VDD)


def test_interpolator_latency_refuses_window_bounds_that_do_not_fit_the_walk():
    run = walk_waves(LOW, known_latency)
    run.changes_at = run.changes_at[:-1]
    with pytest.raises(BenchError, match="window bounds"):
        bf.interpolator_latency([run, walk_waves(HIGH, known_latency)], VDD)


def test_interpolator_steps_close_the_turn():
    uniform = (200e-12 + np.arange(64) * CLOCK_PERIOD / 64) % CLOCK_PERIOD
    steps = bf.interpolator_steps_deg(uniform)
    assert steps.shape == (64,) and np.allclose(steps, 5.625)
    bowed = np.array([known_latency(code) for code in range(64)]) % CLOCK_PERIOD
    steps = bf.interpolator_steps_deg(bowed)
    assert steps.sum() == pytest.approx(360.0)
    assert steps.max() == pytest.approx(5.625 + np.degrees(2 * np.pi * 6e-12 / CLOCK_PERIOD * 2 * np.pi / 16),
                                        rel=0.02)


DESERIALIZER = """* cells
.subckt rx_deserializer SD0 SD1 SE0 SE1 CLK RSTB RXD0 VDD VSS
XMNC1 cka CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ; input
XMPC1 cka CLK VDD VDD sg13_lv_pmos w=1.4u
+ l=0.13u
XMNC2 ckb cka VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends rx_deserializer
.subckt other A CLK VDD VSS
XM1 A CLK VSS VSS sg13_lv_nmos w=9u l=0.13u
.ends other
"""


def test_deserializer_clock_input_takes_the_devices_on_clk():
    devices = bf.deserializer_clock_input(DESERIALIZER)
    assert [words[0] for words in devices] == ["XMNC1", "XMPC1"]
    assert devices[1][-1] == "l=0.13u"


@pytest.mark.parametrize("text", [".subckt other A CLK VDD VSS\n.ends\n",
                                  ".subckt rx_deserializer CLK VDD VSS\nXM1 a b VSS VSS sg13_lv_nmos w=1u\n.ends\n"])
def test_deserializer_clock_input_refuses_a_netlist_without_it(text):
    with pytest.raises(BenchError):
        bf.deserializer_clock_input(text)


def test_receiver_clock_load_is_rx_slice_on_its_own_nodes():
    body = bf.receiver_clock_load("_3", "vdd", bf.deserializer_clock_input(DESERIALIZER), "DL", "EL")
    text = "\n".join(body)
    assert len(re.findall(r"^xs[de][01]_3 OUTP_3 OUTN_3 ", text, re.M)) == 4
    assert re.search(r"^xintd_3 IP_3 IN_3 QP_3 QN_3 DL NBIAS_3 CLK_3 CLKB_3 vdd 0 rx_interpolator$", text, re.M)
    assert re.search(r"^xinte_3 IP_3 IN_3 QP_3 QN_3 EL NBIAS_3 ECLK_3 ECLKB_3 vdd 0 rx_interpolator$", text, re.M)
    assert re.search(r"^xcri_3 CKP_RX CKN_RX NBIAS_3 IP_3 IN_3 vdd 0 rx_clock_receiver$", text, re.M)
    assert re.search(r"^XMPC1_des_3 DES_cka_3 CLK_3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u$", text, re.M)
    assert len(re.findall(r"^cw\d_3 \S+ 0 10f$", text, re.M)) == 6
