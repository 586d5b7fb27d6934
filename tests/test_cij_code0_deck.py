"""The code-0 CIJ clock deck's edge spread on a CLKT of known edges."""

import re
from pathlib import Path

import pytest

from ngspice_run import control_section, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cij_code0.sp"
I_RISE = 1.025e-9
PERIOD = 1e-9
RAMP = 30e-12
STATIC = (250e-12, 260e-12)


def clkt_source(even, odd, last_cycle=6):
    """PWL of CLKT: each edge leaves its I edge after the delay of its slot's copy.

    Cycle 3 is even on both edges, cycle 4 static then odd, cycle 5 odd then static, as in the
    deck, and every other edge takes the static delays, so an edge read from a wrong slot shows.
    """
    delays = {3: (even[0], even[1]), 4: (STATIC[0], odd[1]), 5: (odd[0], STATIC[1])}
    points = [(0.0, 0.0)]
    for cycle in range(last_cycle):
        rise, fall = delays.get(cycle, STATIC)
        start = I_RISE + cycle * PERIOD
        for t, level in ((start + rise, 1.2), (start + PERIOD / 2 + fall, 0.0)):
            points += [(t - RAMP / 2, 1.2 - level), (t + RAMP / 2, level)]
    return "vclkt CLKT 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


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
