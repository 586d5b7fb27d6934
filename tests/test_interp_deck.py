"""The interp deck's own measures (phase per code, least step, INL, edge count) on synthetic clocks."""

import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "interp.sp"
VDD = 1.2
PERIOD = 1e-9
I_CROSSING = 1.0325e-9
STOP = 193.5e-9
RAMP = 20e-12


def deck_block(first, last):
    """Lines of the deck's control section from the comment `first` up to the line starting `last`."""
    text = DECK.read_text()
    start = text.index(first)
    return text[start:text.index(last, start)]


def code_start(code):
    return 6e-9 + code * 2e-9 + (code // 16) * 14e-9


def phase_at(time, phases):
    """Phase in degrees that the synthetic clock carries at a time."""
    code = 0
    for k in range(65):
        if code_start(k) <= time:
            code = k
    return phases[code]


def rising_edges(phases):
    edges = []
    cycle = 0
    while True:
        nominal = I_CROSSING + cycle * PERIOD
        if nominal > STOP + PERIOD:
            break
        edges.append(nominal + phase_at(nominal, phases) / 360 * PERIOD)
        cycle += 1
    return edges


def pwl(edges, high_first=False, bumps=()):
    """A clock that rises at each edge (falls, if high_first) and holds for half a period.

    bumps are (time, level) runt pulses of 60 ps added where the clock is at its resting level.
    """
    low, high = (VDD, 0.0) if high_first else (0.0, VDD)
    points = [(0.0, low)]
    events = [(t, "edge", None) for t in edges] + [(t, "bump", v) for t, v in bumps]
    for time, kind, level in sorted(events):
        if time <= points[-1][0] + RAMP:
            continue
        if kind == "edge":
            points += [(time - RAMP / 2, low), (time + RAMP / 2, high),
                       (time + PERIOD / 2 - RAMP / 2, high), (time + PERIOD / 2 + RAMP / 2, low)]
        else:
            points += [(time, low), (time + 30e-12, level), (time + 60e-12, low)]
    return " ".join(f"{t * 1e12:.1f}p {v:.4f}" for t, v in points)


def run_measures(tmp_path, clk, clkb):
    control = (deck_block("* phase of each code", "* CML swings")
               + deck_block("* Every CLK rise", 'echo "step_min_deg'))
    stdout = run_batch(tmp_path, "measures.sp", [
        "interp measures on a synthetic clock",
        f"vdd vdd 0 {VDD}",
        f"vclk clk 0 pwl({clk})",
        f"vclkb clkb 0 pwl({clkb})",
        "rclk clk 0 1k",
        "rclkb clkb 0 1k",
        ".control",
        "set num_threads=1",
        f"tran 20p {STOP * 1e9}n 0 10p",
        "let vsup = v(vdd)[0]",
        "set bad = 0",
        control,
        'echo "step_min_deg = $&step_min"',
        'echo "inl_max_deg = $&inl_max"',
        'echo "glitch_edges = $&glitch_edges"',
        'echo "period_deviation_max_ps = $&period_deviation"',
        ".endc",
        ".end",
        "",
    ])
    names = "step_min_deg|inl_max_deg|glitch_edges|period_deviation_max_ps"
    figures = dict(re.findall(rf"^({names}) = (\S+)", stdout, re.M))
    if len(figures) != 4:
        raise AssertionError(f"the measures printed {figures}\n{stdout[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def low_middle(edges, near):
    """Middle of the half period where CLK is low after the rising edge nearest a time."""
    edge = min(edges, key=lambda t: abs(t - near))
    return edge + 0.75 * PERIOD - 30e-12


def expected_step_and_inl(phases):
    codes = np.arange(64)
    slope, offset = np.polyfit(codes, phases[:64], 1)
    steps = np.diff(phases)
    return steps.min(), np.max(np.abs(phases[:64] - (offset + slope * codes)))


@pytest.fixture(scope="module")
def kinked():
    """5.625 degrees a code from 100 degrees, with codes 20 to 39 moved 4 degrees late."""
    phases = 100 + 5.625 * np.arange(65)
    phases[20:40] += 4.0
    return phases


def test_clean_clock_reads_its_steps_and_no_glitch(tmp_path, kinked):
    edges = rising_edges(kinked)
    figures = run_measures(tmp_path, pwl(edges), pwl(edges, high_first=True))
    step_min, inl = expected_step_and_inl(kinked)
    assert step_min == pytest.approx(1.625)
    assert figures["step_min_deg"] == pytest.approx(step_min, abs=0.05)
    assert figures["inl_max_deg"] == pytest.approx(inl, abs=0.05)
    assert figures["glitch_edges"] == 0
    # the largest step, 9.625 degrees into code 20, lengthens one period
    assert figures["period_deviation_max_ps"] == pytest.approx(9.625 / 360 * 1000, abs=0.5)


def test_runt_on_clk_at_a_low_threshold_only(tmp_path, kinked):
    edges = rising_edges(kinked)
    runt = [(low_middle(edges, 100e-9), 0.45)]
    figures = run_measures(tmp_path, pwl(edges, bumps=runt), pwl(edges, high_first=True))
    assert figures["glitch_edges"] == 1


def test_extra_pulse_on_clkb_only(tmp_path, kinked):
    edges = rising_edges(kinked)
    extra = [(low_middle(edges, 150e-9), 0.0)]
    figures = run_measures(tmp_path, pwl(edges), pwl(edges, high_first=True, bumps=extra))
    assert figures["glitch_edges"] == 1


def test_missing_clk_edge(tmp_path, kinked):
    edges = rising_edges(kinked)
    missing = [t for t in edges if not 60e-9 < t < 61e-9]
    assert len(missing) == len(edges) - 1
    figures = run_measures(tmp_path, pwl(missing), pwl(edges, high_first=True))
    assert figures["glitch_edges"] == 1


def test_stopped_clock_fails(tmp_path, kinked):
    edges = [t for t in rising_edges(kinked) if t < 80e-9]
    figures = run_measures(tmp_path, pwl(edges), pwl(edges, high_first=True))
    assert figures["glitch_edges"] == 999
    assert figures["step_min_deg"] == -999
