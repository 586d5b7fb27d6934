"""The tx_cij_path check deck's edge delays and bit reading on a DOUT of known edges."""

import re
from pathlib import Path

import pytest

from ngspice_run import control_section, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "tx_cij_path.sp"
SLOT = 0.5e-9
FIRST_SLOT = 4e-9
RAMP = 30e-12


def deck_vector(name):
    values = re.search(rf"^compose {name} values (.*)$", DECK.read_text(), re.M).group(1)
    return [int(value) for value in values.split()]


def dout_source(delays, flip=None, stuck=False):
    """PWL of DOUT: bit j leaves delays[mode of j] after its slot start, and bit `flip` is inverted."""
    sent = deck_vector("sent")
    mode = deck_vector("mode")
    bits = list(sent)
    if flip is not None:
        bits[flip] ^= 1
    level = bits[0]
    points = [(0.0, level)]
    if not stuck:
        for j in range(1, len(bits)):
            if bits[j] != level:
                t = FIRST_SLOT + j * SLOT + delays[min(mode[j], 2)]
                points += [(t, level), (t + RAMP, bits[j])]
                level = bits[j]
    return "vdout DOUT 0 pwl(" + " ".join(f"{t:.6e} {1.2 * v:g}" for t, v in points) + ")"


def run_deck(tmp_path, delays, **kwargs):
    stdout = run_batch(tmp_path, "tx_cij_path.sp", [
        "tx_cij_path control on a DOUT of known edges",
        ".param vdd=1.2",
        ".param code=9",
        "vdd VDD 0 {vdd}",
        dout_source(delays, **kwargs),
        "rload DOUT 0 1meg",
        control_section(DECK),
        ".end",
        "",
    ])
    figures = {name: float(value) for name, value in re.findall(r"^([a-z_0-9]+) = (\S+)$", stdout, re.M)}
    return figures, stdout


def test_late_odd_edges_read_in_the_common_window(tmp_path):
    # slow code 9: even 480, static 565, odd 650 ps after the slot start
    figures, log = run_deck(tmp_path, (480e-12, 565e-12, 650e-12))
    assert figures["bits_passed_code9"] == 30, log[-3000:]
    assert figures["bits_sent_code9"] == 30
    assert figures["dout_edges_missing_code9"] == 0
    assert figures["dout_even_code9_ps"] == pytest.approx(495, abs=3)
    assert figures["dout_static_code9_ps"] == pytest.approx(580, abs=3)
    assert figures["dout_odd_code9_ps"] == pytest.approx(665, abs=3)
    assert figures["read_at_code9_ps"] == pytest.approx(250 + (495 + 665) / 2, abs=3)
    assert figures["open_window_code9_ps"] == pytest.approx(330, abs=3)


def test_early_odd_edges_give_the_same_window(tmp_path):
    figures, log = run_deck(tmp_path, (650e-12, 565e-12, 480e-12))
    assert figures["bits_passed_code0"] == 30, log[-3000:]
    assert figures["dout_even_code0_ps"] == pytest.approx(665, abs=3)
    assert figures["dout_odd_code0_ps"] == pytest.approx(495, abs=3)
    assert figures["read_at_code0_ps"] == pytest.approx(830, abs=3)
    assert figures["open_window_code0_ps"] == pytest.approx(330, abs=3)


def test_fast_edges_are_read_early(tmp_path):
    figures, log = run_deck(tmp_path, (270e-12, 270e-12, 270e-12))
    assert figures["bits_passed_code9"] == 30, log[-3000:]
    assert figures["read_at_code9_ps"] == pytest.approx(535, abs=3)
    assert figures["open_window_code9_ps"] == pytest.approx(500, abs=1)


def test_a_wrong_bit_is_counted(tmp_path):
    figures, log = run_deck(tmp_path, (480e-12, 480e-12, 480e-12), flip=16)
    assert figures["bits_passed_code9"] == 29, log[-3000:]
    assert figures["dout_edges_missing_code9"] == 1
    assert figures["read_at_code9_ps"] == pytest.approx(745, abs=3)


def test_stuck_output_fails(tmp_path):
    figures, log = run_deck(tmp_path, (480e-12, 480e-12, 480e-12), stuck=True)
    assert figures["dout_edges_missing_code9"] > 0, log[-3000:]
    assert figures["bits_passed_code9"] < 30


def test_missing_output_gives_no_figures(tmp_path):
    stdout = run_batch(tmp_path, "no_output.sp", [
        "tx_cij_path control with no DOUT",
        ".param vdd=1.2",
        ".param code=9",
        "vdd VDD 0 {vdd}",
        "vother OTHER 0 0",
        "rload OTHER 0 1meg",
        control_section(DECK),
        ".end",
        "",
    ])
    assert "bits_passed_code0 = 30" not in stdout
    assert not re.search(r"^dout_even_code0_ps = \d", stdout, re.M)


def test_drawn_slow_edges_at_code_9_are_all_found(tmp_path):
    # the extracted block at slow: even 655, static 745, odd 840 ps after the slot start, so the
    # previous slot's odd edge lands 340 ps into this one
    figures, log = run_deck(tmp_path, (640e-12, 730e-12, 825e-12))
    assert figures["dout_edges_missing_code9"] == 0, log[-3000:]
    assert figures["bits_passed_code9"] == 30
    assert figures["dout_odd_code9_ps"] == pytest.approx(840, abs=3)
    assert figures["read_at_code9_ps"] == pytest.approx(250 + (655 + 840) / 2, abs=3)


def test_edges_past_the_search_window_are_flagged(tmp_path):
    # odd edges 955 ps after the slot start, past code 0's mean even edge (495 ps) plus 420
    figures, log = run_deck(tmp_path, (480e-12, 565e-12, 940e-12))
    assert figures["dout_edges_missing_code9"] > 0, log[-3000:]
