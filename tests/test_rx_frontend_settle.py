"""The rx_frontend deck's Vref settling figures on exponential steps of known time constants."""

import math
import re
from pathlib import Path

import pytest

from ngspice_run import run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "rx_frontend.sp"
HALF_STEP = 0.004
V0, V63, V36, V37, V31, V32 = 0.62, 1.13, 0.91, 0.918, 0.87, 0.878


def settle_lines():
    text = DECK.read_text()
    start = text.index("* settling to half a step")
    end = text.index("\n", text.index('echo "dac_settle_31_to_32_ns'))
    return text[start:end]


def run_settle(tmp_path, taus, stuck=False, carry_start=V31):
    """VREFS steps 0 to 63, 63 to 36, 36 to 37, 37 to 31 and 31 to 32 every 16 ns from 2 ns,
    each an exponential."""
    t1, t2, t3, t4, t5 = taus
    start = 2.025e-9
    if stuck:
        source = f"bvref vrefs 0 v = {V0}"
    else:
        source = ("bvref vrefs 0 v = "
                  f"time < {start} ? {V0} : "
                  f"time < 18.025e-9 ? {V63} + ({V0} - {V63})*exp(-(time - {start})/{t1}) : "
                  f"time < 34.025e-9 ? {V36} + ({V63} - {V36})*exp(-(time - 18.025e-9)/{t2}) : "
                  f"time < 50.025e-9 ? {V37} + ({V36} - {V37})*exp(-(time - 34.025e-9)/{t3}) : "
                  f"time < 66.025e-9 ? {V31} + ({V37} - {V31})*exp(-(time - 50.025e-9)/{t4}) : "
                  f"{V32} + ({carry_start} - {V32})*exp(-(time - 66.025e-9)/{t5})")
    stdout = run_batch(tmp_path, "settle.sp", [
        "rx_frontend settling on exponential steps",
        source,
        "rv vrefs 0 1meg",
        ".control",
        "tran 1p 82n 0 10p",
        f"set hi63 = {V63 - HALF_STEP}",
        f"set lo36 = {V36 + HALF_STEP}",
        f"set hi37 = {V37 - HALF_STEP}",
        f"set lo31 = {V31 + HALF_STEP}",
        f"set v32 = {V32}",
        f"set halfstep = {HALF_STEP}",
        settle_lines(),
        ".endc",
        ".end",
        "",
    ])
    figures = {name: float(value) for name, value in re.findall(r"^(dac_settle_\w+_ns) = (\S+)$", stdout, re.M)}
    return figures, stdout


def test_known_time_constants(tmp_path):
    figures, log = run_settle(tmp_path, (1e-9, 2e-9, 0.5e-9, 1.5e-9, 0.8e-9))
    assert figures["dac_settle_0_to_63_ns"] == pytest.approx(math.log((V63 - V0) / HALF_STEP), abs=0.05), log
    assert figures["dac_settle_63_to_36_ns"] == pytest.approx(2 * math.log((V63 - V36) / HALF_STEP), abs=0.05)
    assert figures["dac_settle_36_to_37_ns"] == pytest.approx(0.5 * math.log((V37 - V36) / HALF_STEP), abs=0.05)
    assert figures["dac_settle_37_to_31_ns"] == pytest.approx(1.5 * math.log((V37 - V31) / HALF_STEP), abs=0.05)
    assert figures["dac_settle_31_to_32_ns"] == pytest.approx(0.8 * math.log((V32 - V31) / HALF_STEP), abs=0.05)
    assert "not settled" not in log


def test_carry_step_slower_than_an_update_is_named(tmp_path):
    # The carry step spans two half steps, so it settles in tau ln 2: 10.4 ns at 15 ns
    figures, log = run_settle(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9, 15e-9))
    assert figures["dac_settle_31_to_32_ns"] == pytest.approx(15 * math.log(2), abs=0.05), log
    assert "dac step 31 to 32 not settled within one 8 ns update" in log
    assert "dac step 31 to 32 not settled within 16 ns" not in log
    assert "dac step 36 to 37 not settled" not in log


def test_slow_down_step_is_named_and_reads_its_window(tmp_path):
    figures, log = run_settle(tmp_path, (0.5e-9, 5e-9, 1e-9, 1e-9, 1e-9))
    assert "dac step 63 to 36 not settled within 16 ns" in log
    assert "dac step 0 to 63 not settled" not in log
    assert figures["dac_settle_63_to_36_ns"] == pytest.approx(15.975, abs=0.01)
    assert figures["dac_settle_0_to_63_ns"] == pytest.approx(0.5 * math.log((V63 - V0) / HALF_STEP), abs=0.05)


def test_stuck_vref_settles_nowhere(tmp_path):
    _, log = run_settle(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9, 1e-9), stuck=True)
    for step in ("0 to 63", "63 to 36", "36 to 37", "37 to 31", "31 to 32"):
        assert f"dac step {step} not settled within 16 ns" in log


def test_carry_glitch_past_the_code_counts_until_it_is_back(tmp_path):
    # The step starts four half steps above code 32 and decays towards it: outside half a
    # step for tau ln 4
    figures, log = run_settle(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9, 2e-9), carry_start=V32 + 4 * HALF_STEP)
    assert figures["dac_settle_31_to_32_ns"] == pytest.approx(2 * math.log(4), abs=0.05), log
    assert "31 to 32 not settled" not in log
