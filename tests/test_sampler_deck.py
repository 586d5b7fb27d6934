"""The sampler deck's threshold search and figures on a behavioural comparator of known threshold and memory."""

import re
from pathlib import Path

import pytest

from ngspice_run import control_section, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler.sp"
FIGURES = ("preamp_gain_db", "preamp_bw_ghz", "offset_up_mv", "offset_down_mv", "hysteresis_mv",
           "clock_to_q_ps", "vref_mv", "offset_mv")


def deck_cards(pattern):
    """The deck's cards whose first word matches a pattern, continuation lines included."""
    cards = []
    for line in DECK.read_text().split("\n"):
        if line.startswith("+") and cards and cards[-1][1]:
            cards[-1][0].append(line)
        else:
            cards.append(([line], bool(re.match(pattern, line))))
    return "\n".join("\n".join(lines) for lines, wanted in cards if wanted)


def run_deck(tmp_path, threshold, memory, clock=True):
    """Run the deck's control section with a clocked comparator in place of the preamp and samplers.

    The comparator decides one above `threshold + memory/2` (volts, pad minus Vref) while it holds a
    zero and above `threshold - memory/2` while it holds a one, so a reading from below gives the
    first and one from above the second. A linear stage of 8.2 dB and a 2 GHz pole stands in for the
    preamp's AC figures, and the flop's 80 ps clock delay sets the clock-to-Q time.
    """
    clocks = deck_cards(r"(vck|rck)")
    if not clock:
        clocks = re.sub(r"(?m)^vck (\S+) 0 pulse\(.*\)$", r"vck \1 0 0", clocks)
    stdout = run_batch(tmp_path, "sampler.sp", [
        "sampler deck on a behavioural comparator",
        ".param vdd=1.2",
        "vdd vdd 0 {vdd}",
        ".param vnom = {0.7994*vdd}",
        "vdac dac 0 {vnom}",
        "rdac dac vref 6.3k",
        "cdac vref 0 0.34p",
        deck_cards(r"vline "),
        "rline src pad 50",
        "rterm pad vdd 50",
        clocks,
        "eamp amp 0 pad vref 2.57",
        "ramp amp outp 1k",
        "camp outp 0 79.58f",
        "voutn outn 0 0",
        f"bcmp cmp 0 v = (v(pad) - v(vref) > {threshold} + {memory}/2 - {memory}*v(q)/1.2) ? 1.2 : 0",
        "aadc [cmp clk] [dcmp dclk] adc",
        ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)",
        "aflop dcmp dclk null null dq dqb flop",
        ".model flop d_dff(clk_delay=80e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        "adac [dq dqb] [q qb] dac",
        ".model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)",
        "rq q 0 1meg",
        "rqb qb 0 1meg",
        control_section(DECK),
        ".end",
        "",
    ])
    errors = [line for line in stdout.split("\n") if line.startswith("Error")]
    figures = {name: float(value) for name, value in
               re.findall(rf"^({'|'.join(FIGURES)}) = (\S+)$", stdout, re.M)}
    return figures, errors, stdout


def test_threshold_above_vref_with_memory(tmp_path):
    figures, errors, log = run_deck(tmp_path, 0.0033, 0.0022)
    assert errors == [], log[-2000:]
    assert figures["offset_up_mv"] == pytest.approx(4.4, abs=0.5)
    assert figures["offset_down_mv"] == pytest.approx(2.2, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(2.2, abs=1.0)
    assert figures["offset_mv"] == pytest.approx(3.3, abs=0.5)


def test_threshold_below_vref_with_reversed_memory(tmp_path):
    figures, errors, log = run_deck(tmp_path, -0.0073, -0.0012)
    assert errors == [], log[-2000:]
    assert figures["offset_up_mv"] == pytest.approx(-7.9, abs=0.5)
    assert figures["offset_down_mv"] == pytest.approx(-6.7, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(-1.2, abs=1.0)
    assert figures["offset_mv"] == pytest.approx(7.3, abs=0.5)


def test_gain_bandwidth_clock_to_q_and_vref(tmp_path):
    figures, errors, log = run_deck(tmp_path, 0.0, 0.0)
    assert errors == [], log[-2000:]
    assert figures["preamp_gain_db"] == pytest.approx(8.2, abs=0.05)
    assert figures["preamp_bw_ghz"] == pytest.approx(2.0, abs=0.05)
    # flop delay, bridge delay and half of the 20 ps output edge, from the data edge
    assert figures["clock_to_q_ps"] == pytest.approx(91, abs=4)
    assert figures["vref_mv"] == pytest.approx(959.3, abs=0.1)
    assert figures["offset_mv"] <= 0.5


def test_threshold_outside_the_range_fails(tmp_path):
    _, errors, _ = run_deck(tmp_path, 0.07, 0.0)
    assert any("outside the 64 mV search range" in line for line in errors)


def test_memory_wider_than_the_margin_fails(tmp_path):
    _, errors, _ = run_deck(tmp_path, 0.0, 0.03)
    assert any("decision 12 mV" in line for line in errors)


def test_stopped_data_clock_fails(tmp_path):
    figures, errors, log = run_deck(tmp_path, 0.0033, 0.0022, clock=False)
    assert errors, log[-2000:]
    assert "clock_to_q_ps" not in figures
