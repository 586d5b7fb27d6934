import numpy as np
import pytest

from benches import lane_deck, stimulus


def test_slot_mode():
    assert stimulus.slot_mode(0, 1, 0, 1) == "even"
    assert stimulus.slot_mode(1, 0, 1, 0) == "even"
    assert stimulus.slot_mode(0, 1, 1, 0) == "odd"
    assert stimulus.slot_mode(1, 0, 0, 1) == "odd"
    assert stimulus.slot_mode(0, 1, 1, 1) == "static"
    assert stimulus.slot_mode(1, 1, 0, 1) == "static"


def test_line_b_edges_shift_by_mode():
    shift = {"even": -30e-12, "static": 0.0, "odd": 30e-12}
    bits_a = [0, 1, 1, 0, 0, 1]
    bits_b = [0, 1, 0, 0, 1, 1]
    changes = stimulus.line_b_changes(bits_a, bits_b, lambda n, mode: n * 500e-12 + shift[mode])
    # slot 1 even (B pull-down off), slot 2 static (on), slot 4 static (off)
    assert changes == [(500e-12 - 30e-12, 0.0), (1000e-12, 1.0), (2000e-12, 0.0)]
    changes = stimulus.line_b_changes([1, 0, 0], [0, 1, 1], lambda n, mode: n * 500e-12 + shift[mode])
    assert changes == [(500e-12 + 30e-12, 0.0)]


def test_b_edge_uses_mode_parity_code_correction_and_offset():
    pad = {mode: np.zeros((10, 2)) for mode in stimulus.MODES}
    pad["even"][4] = (100e-12, 110e-12)
    pad["static"][4] = (130e-12, 140e-12)
    pad["odd"][4] = (160e-12, 175e-12)
    pad["odd"][0] = (999e-12, 999e-12)
    blocks = {"delay": {"pad": pad}, "lineb": {"offset": 5e-12}, "tx": {"correction": (2e-12, -3e-12)}}
    edge = lane_deck.b_edge_function(blocks, 4)
    assert edge(2, "even") == pytest.approx(stimulus.LAUNCH + 1e-9 + 100e-12 + 2e-12 - 5e-12)
    assert edge(3, "odd") == pytest.approx(stimulus.LAUNCH + 1.5e-9 + 175e-12 - 3e-12 - 5e-12)
    assert edge(3, "odd") - edge(3, "static") == pytest.approx(35e-12)
    assert edge(2, "static") - edge(2, "even") == pytest.approx(30e-12)


def test_segments_are_one_period_apart_in_phase_by_their_start():
    codes = {"dc": 3, "pc": 10, "vc": 30}
    first = lane_deck.segment("a", codes, 0, 8, 8, 6e-9)
    second = lane_deck.segment("b", codes, 64, 8, 8, 6e-9)
    assert len(first.bits_a) % 8 == 0 and len(first.bits_a) >= 8 + 127 + 8
    assert (first.first, first.count) == (8, 127)
    assert np.array_equal(second.bits_a[8:8 + 127 - 64], first.bits_a[8 + 64:8 + 127])
    assert np.array_equal(second.bits_b[8:8 + 63], first.bits_b[8 + 64:8 + 127])
    assert not np.array_equal(second.bits_a[8:40], first.bits_a[8:40])
    zero = lane_deck.segment("z", codes, 0, 16, 0, 2.5e-9, dc=0)
    assert zero.dc == 0 and zero.pc == 10 and zero.vc == 30
