"""The tx_2to1_history check deck's figures on pad, CLKT and latch waveforms of known timing."""

import re
from pathlib import Path

import pytest

from ngspice_run import control_section, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "tx_2to1_history.sp"
UI = 0.5e-9
RAMP = 30e-12
CLKT_AFTER_LAUNCH = 900e-12
HIGH, LOW = 1.15, 0.75
KINDS = ("even_fall", "even_rise", "odd_fall", "odd_rise")
# pad delay from the I_IN edge by (kind, new bit), slow-like
DELAYS = {
    ("even_fall", False): 1257e-12, ("even_fall", True): 1258e-12,
    ("even_rise", False): 1264e-12, ("even_rise", True): 1282e-12,
    ("odd_fall", False): 1289e-12, ("odd_fall", True): 1290e-12,
    ("odd_rise", False): 1289e-12, ("odd_rise", True): 1289e-12,
}


def deck_bits():
    values = re.search(r"^compose bits values (.*)$", DECK.read_text(), re.M).group(1)
    return [int(value) for value in values.split()]


def launch(j):
    return UI * (1 + j)


def kind(bits, j):
    return ("even", "odd")[j % 2] + ("_rise" if bits[j] else "_fall")


def steps(name, node, initial, changes):
    """PWL source from an initial level and (centre time, level) changes, RAMP wide."""
    points, level = [(0.0, initial)], initial
    for t, new in sorted(changes):
        if new != level:
            points += [(t - RAMP / 2, level), (t + RAMP / 2, new)]
            level = new
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def sources(delays=DELAYS, margins=(35e-12, 145e-12), margin_of=None, invert_pad=False, stuck_pad=False,
            latches=True):
    """CLKT, PAD and the two latch outputs; margin_of(j) may set a new bit's latch margin by slot."""
    bits = deck_bits()
    clkt = [(launch(j) + CLKT_AFTER_LAUNCH, 1.2 * (1 - j % 2)) for j in range(len(bits))]
    pad = []
    if not stuck_pad:
        for j in range(1, len(bits)):
            if bits[j] != bits[j - 1]:
                new = j >= 2 and bits[j] != bits[j - 2]
                level = bits[j] ^ invert_pad
                pad.append((launch(j) + delays[(kind(bits, j), new)], HIGH if level else LOW))
    lines = ["vvdd vdd 0 1.2", steps("clkt", "clkt", 0.0, clkt),
             steps("pad", "pad", HIGH if bits[0] ^ invert_pad else LOW, pad)]
    if latches:
        for parity, node in ((0, "x21.le"), (1, "x21.lo2")):
            changes = []
            for j in range(parity + 2, len(bits), 2):
                if bits[j] != bits[j - 2]:
                    margin = margin_of(j) if margin_of else margins[parity]
                    changes.append((launch(j) + CLKT_AFTER_LAUNCH - margin, 1.2 * bits[j]))
            lines.append(steps(f"latch{parity}", node, 1.2 * bits[parity], changes))
    return lines


def run_deck(tmp_path, **kwargs):
    lines = ["tx_2to1_history control on waveforms of known timing", *sources(**kwargs)]
    lines += ["rload pad 0 1meg", control_section(DECK), ".end", ""]
    stdout = run_batch(tmp_path, "tx_2to1_history.sp", lines)
    figures = {name: float(value) for name, value in re.findall(r"^([a-z_0-9]+) = (\S+)$", stdout, re.M)}
    return figures, stdout


def test_every_kind_of_edge_is_read_twice():
    bits = deck_bits()
    seen = {}
    for j in range(8, len(bits)):
        if bits[j] != bits[j - 1]:
            key = (kind(bits, j), bits[j] != bits[j - 2])
            seen[key] = seen.get(key, 0) + 1
    assert seen == {key: 2 for key in DELAYS}


def test_known_delays_and_margins(tmp_path):
    figures, log = run_deck(tmp_path)
    assert figures["edges_missing"] == 0, log[-3000:]
    for name in KINDS:
        held, new = DELAYS[(name, False)] * 1e12, DELAYS[(name, True)] * 1e12
        assert figures[f"{name}_held_ps"] == pytest.approx(held, abs=0.5)
        assert figures[f"{name}_new_ps"] == pytest.approx(new, abs=0.5)
        assert figures[f"{name}_late_ps"] == pytest.approx(new - held, abs=0.3)
    assert figures["history_late_worst_ps"] == pytest.approx(18, abs=0.3)
    assert figures["even_latch_margin_ps"] == pytest.approx(35, abs=0.5)
    assert figures["odd_latch_margin_ps"] == pytest.approx(145, abs=0.5)


def test_early_new_bits_read_negative_and_worst_by_size(tmp_path):
    delays = dict(DELAYS)
    delays[("even_rise", True)] = 1264e-12
    delays[("odd_fall", True)] = 1282e-12
    figures, log = run_deck(tmp_path, delays=delays)
    assert figures["odd_fall_late_ps"] == pytest.approx(-7, abs=0.3), log[-3000:]
    assert figures["even_rise_late_ps"] == pytest.approx(0, abs=0.3)
    assert figures["history_late_worst_ps"] == pytest.approx(7, abs=0.3)


@pytest.mark.parametrize("first, second", [(60e-12, 20e-12), (20e-12, 60e-12)])
def test_least_latch_margin_in_either_order(tmp_path, first, second):
    fresh_even = [j for j in range(10, len(deck_bits()), 2) if deck_bits()[j] != deck_bits()[j - 2]]
    order = {j: (first if n % 2 == 0 else second) for n, j in enumerate(fresh_even)}
    figures, log = run_deck(tmp_path, margin_of=lambda j: order.get(j, 145e-12))
    assert figures["even_latch_margin_ps"] == pytest.approx(20, abs=0.5), log[-3000:]
    assert figures["odd_latch_margin_ps"] == pytest.approx(145, abs=0.5)


def test_latch_output_after_clkt_reads_negative(tmp_path):
    figures, log = run_deck(tmp_path, margins=(-25e-12, 145e-12))
    assert figures["even_latch_margin_ps"] == pytest.approx(-25, abs=0.5), log[-3000:]


def test_inverted_pad_gives_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, invert_pad=True)
    assert figures["edges_missing"] > 0, log[-3000:]
    assert "history_late_worst_ps" not in figures


def test_stuck_pad_gives_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, stuck_pad=True)
    assert figures["edges_missing"] > 0, log[-3000:]
    assert "history_late_worst_ps" not in figures


def test_missing_latch_nodes_give_no_figures(tmp_path):
    figures, log = run_deck(tmp_path, latches=False)
    assert figures.get("edges_missing", 0) > 0, log[-3000:]
    assert "even_latch_margin_ps" not in figures
