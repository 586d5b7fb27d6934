import importlib.util
from pathlib import Path

import pytest

from model import codes

_spec = importlib.util.spec_from_file_location(
    "interp_lines", Path(__file__).resolve().parent.parent / "benches" / "interp_lines.py")
lines = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lines)


def levels_at(edges, initial, time):
    """Level of every line at a time, from the generated edges."""
    out = dict(initial)
    for name, changes in edges.items():
        for start, level in changes:
            if start + lines.RAMP <= time:
                out[name] = level
    return out


def test_every_held_code_drives_its_lines():
    edges = lines.transitions()
    initial = dict(zip(lines.line_names(), lines.levels(0)))
    for code in range(65):
        held = levels_at(edges, initial, lines.code_start(code) + 1e-9)
        units, sign_i, sign_q = codes.interpolator_lines(code % 64)
        assert [held[f"t{n}"] for n in range(16)] == units, code
        assert (held["si"], held["sq"]) == (sign_i, sign_q), code


def test_code_start_matches_the_deck():
    # the deck computes 6 ns + k*2 ns + floor(k/16)*14 ns
    assert lines.code_start(0) == pytest.approx(6e-9)
    assert lines.code_start(15) == pytest.approx(36e-9)
    assert lines.code_start(16) == pytest.approx(52e-9)
    assert lines.code_start(64) == pytest.approx(190e-9)


def test_boundaries_toggle_both_ways_with_either_line_first():
    toggles = [(time, code, skew) for time, code, skew in lines.schedule() if skew]
    assert len(toggles) == 32
    seen = set()
    previous = {16: 15, 32: 31, 48: 47, 64: 63, 15: 16, 31: 32, 47: 48, 63: 64}
    for _, code, skew in toggles:
        direction = "up" if code > previous[code] else "down"
        seen.add((code if direction == "up" else previous[code], direction, skew < 0))
    assert len(seen) == 16


def test_sign_edge_leads_or_lags_the_unit_edge():
    edges = lines.transitions()
    first = edges["si"][0][0]
    unit = edges["t15"][0][0]
    assert first - unit == pytest.approx(lines.SKEWS[0])
    assert lines.SKEWS[0] < 0 < lines.SKEWS[2]


def test_a_jump_of_two_codes_is_refused(monkeypatch):
    original = lines.schedule
    monkeypatch.setattr(lines, "schedule", lambda: original()[:3] + [(original()[3][0], 9, 0.0)])
    with pytest.raises(lines.ScheduleError):
        lines.transitions()


def test_the_committed_lines_are_current():
    assert lines.OUTPUT.read_text() == lines.deck_text()
