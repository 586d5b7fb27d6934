"""The rx_frontend deck's Vref settling figures on exponential steps of known time constants."""

import math
import re
from pathlib import Path

import pytest

from ngspice_run import run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "rx_frontend.sp"
HALF_STEP = 0.004
V0, V63, V36, V37 = 0.62, 1.13, 0.91, 0.918


def settle_lines():
    text = DECK.read_text()
    start = text.index("* settling to half a step")
    end = text.index("\n", text.index('echo "dac_settle_36_to_37_ns'))
    return text[start:end]


def run_settle(tmp_path, taus, stuck=False):
    """VREFS steps 0 to 63 at 2 ns, 63 to 36 at 18 ns and 36 to 37 at 34 ns, each an exponential."""
    t1, t2, t3 = taus
    start = 2.025e-9
    if stuck:
        source = f"bvref vrefs 0 v = {V0}"
    else:
        source = ("bvref vrefs 0 v = "
                  f"time < {start} ? {V0} : "
                  f"time < 18.025e-9 ? {V63} + ({V0} - {V63})*exp(-(time - {start})/{t1}) : "
                  f"time < 34.025e-9 ? {V36} + ({V63} - {V36})*exp(-(time - 18.025e-9)/{t2}) : "
                  f"{V37} + ({V36} - {V37})*exp(-(time - 34.025e-9)/{t3})")
    stdout = run_batch(tmp_path, "settle.sp", [
        "rx_frontend settling on exponential steps",
        source,
        "rv vrefs 0 1meg",
        ".control",
        "tran 1p 50n 0 10p",
        f"set hi63 = {V63 - HALF_STEP}",
        f"set lo36 = {V36 + HALF_STEP}",
        f"set hi37 = {V37 - HALF_STEP}",
        settle_lines(),
        ".endc",
        ".end",
        "",
    ])
    figures = {name: float(value) for name, value in re.findall(r"^(dac_settle_\w+_ns) = (\S+)$", stdout, re.M)}
    return figures, stdout


def test_known_time_constants(tmp_path):
    figures, log = run_settle(tmp_path, (1e-9, 2e-9, 0.5e-9))
    assert figures["dac_settle_0_to_63_ns"] == pytest.approx(math.log((V63 - V0) / HALF_STEP), abs=0.05), log
    assert figures["dac_settle_63_to_36_ns"] == pytest.approx(2 * math.log((V63 - V36) / HALF_STEP), abs=0.05)
    assert figures["dac_settle_36_to_37_ns"] == pytest.approx(0.5 * math.log((V37 - V36) / HALF_STEP), abs=0.05)
    assert "not settled" not in log


def test_slow_down_step_is_named_and_reads_its_window(tmp_path):
    figures, log = run_settle(tmp_path, (0.5e-9, 5e-9, 1e-9))
    assert "dac step 63 to 36 not settled within 16 ns" in log
    assert "dac step 0 to 63 not settled" not in log
    assert figures["dac_settle_63_to_36_ns"] == pytest.approx(15.975, abs=0.01)
    assert figures["dac_settle_0_to_63_ns"] == pytest.approx(0.5 * math.log((V63 - V0) / HALF_STEP), abs=0.05)


def test_stuck_vref_settles_nowhere(tmp_path):
    _, log = run_settle(tmp_path, (1e-9, 1e-9, 1e-9), stuck=True)
    for step in ("0 to 63", "63 to 36", "36 to 37"):
        assert f"dac step {step} not settled within 16 ns" in log
