"""The code-0 CIJ clock deck's edge spread on a CLKT of known edges."""

import re
from pathlib import Path

import pytest

from ngspice_run import clkt_source, control_section, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cij_code0.sp"


def run_deck(tmp_path, even, odd, **kwargs):
    bench_clock = re.findall(r"^(?:vi|ri) .*$", DECK.read_text(), re.M)
    stdout = run_batch(tmp_path, "cij_code0.sp", [
        "code-0 CIJ clock deck on a CLKT of known edges",
        ".param vdd=1.2",
        "vdd VDD 0 {vdd}",
        *bench_clock,
        clkt_source(even, odd, **kwargs),
        "rload CLKT 0 1meg",
        control_section(DECK),
        ".end",
        "",
    ])
    figures = re.findall(r"^spread_code0_ps = (\S+)$", stdout, re.M)
    return [float(value) for value in figures], stdout


def test_rising_spread_is_the_worse(tmp_path):
    figures, log = run_deck(tmp_path, even=(200e-12, 210e-12), odd=(203e-12, 209e-12))
    assert figures == [pytest.approx(3.0, abs=0.05)], log[-3000:]


def test_falling_spread_is_the_worse(tmp_path):
    figures, log = run_deck(tmp_path, even=(200e-12, 210e-12), odd=(201e-12, 214e-12))
    assert figures == [pytest.approx(4.0, abs=0.05)], log[-3000:]


def test_early_odd_edge_counts_by_size(tmp_path):
    figures, log = run_deck(tmp_path, even=(200e-12, 210e-12), odd=(196e-12, 211e-12))
    assert figures == [pytest.approx(4.0, abs=0.05)], log[-3000:]


def test_missing_odd_edge_gives_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, even=(200e-12, 210e-12), odd=(203e-12, 209e-12), last_cycle=5)
    assert figures == [], log[-3000:]
    assert "failed" in log


def test_missing_clkt_gives_no_figure(tmp_path):
    stdout = run_batch(tmp_path, "no_clkt.sp", [
        "code-0 CIJ clock deck with no CLKT",
        ".param vdd=1.2",
        "vdd VDD 0 {vdd}",
        *re.findall(r"^(?:vi|ri) .*$", DECK.read_text(), re.M),
        control_section(DECK),
        ".end",
        "",
    ])
    assert not re.search(r"^spread_code0_ps = \d", stdout, re.M), stdout[-3000:]
