import numpy as np
import pytest

from benches import lane_deck, stimulus
from measure import prbs
from benches.runner import BenchError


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


def placement_blocks():
    """Pad delays [code, parity, direction] unequal everywhere, so a swapped index shows."""
    pad = {mode: np.zeros((10, 2, 2)) for mode in stimulus.MODES}
    pad["even"][4] = ((100e-12, 120e-12), (110e-12, 135e-12))
    pad["static"][4] = ((130e-12, 150e-12), (140e-12, 165e-12))
    pad["odd"][4] = ((160e-12, 180e-12), (175e-12, 195e-12))
    pad["odd"][0] = ((999e-12, 999e-12), (999e-12, 999e-12))
    return {"delay": {"pad": pad}, "lineb": {"offset_rise": 5e-12, "offset_fall": -7e-12},
            "tx": {"correction": ((2e-12, 4e-12), (-3e-12, -6e-12))}}


def test_b_edge_uses_mode_parity_direction_code_correction_and_offset():
    edge = lane_deck.b_edge_function(placement_blocks(), 4)
    launch = stimulus.LAUNCH
    assert edge(2, "even", 0) == pytest.approx(launch + 1e-9 + 100e-12 + 2e-12 - 5e-12)
    assert edge(2, "even", 1) == pytest.approx(launch + 1e-9 + 120e-12 + 4e-12 + 7e-12)
    assert edge(3, "odd", 0) == pytest.approx(launch + 1.5e-9 + 175e-12 - 3e-12 - 5e-12)
    assert edge(3, "odd", 1) == pytest.approx(launch + 1.5e-9 + 195e-12 - 6e-12 + 7e-12)
    assert edge(3, "odd", 0) - edge(3, "static", 0) == pytest.approx(35e-12)
    assert edge(2, "static", 1) - edge(2, "even", 1) == pytest.approx(30e-12)


@pytest.mark.parametrize("part, key, value", [
    ("lineb", "offset_rise", None), ("lineb", "offset_fall", None),
    ("tx", "correction", (1e-12, 2e-12)), ("tx", "correction", ((1e-12, np.nan), (0.0, 0.0))),
    ("delay", "pad", {mode: np.zeros((10, 2)) for mode in stimulus.MODES}),
])
def test_b_edge_refuses_missing_or_averaged_tables(part, key, value):
    blocks = placement_blocks()
    if value is None:
        del blocks[part][key]
    else:
        blocks[part][key] = value
    with pytest.raises(BenchError):
        lane_deck.b_edge_function(blocks, 4)


def test_line_b_edges_take_their_own_direction():
    shift = {"even": -30e-12, "static": 0.0, "odd": 30e-12}
    late = (0.0, 7e-12)

    def edge(n, mode, direction):
        return n * 500e-12 + shift[mode] + late[direction]

    bits_a = [0, 1, 1, 0, 0, 1]
    bits_b = [0, 1, 0, 0, 1, 1]
    # slot 1 even, B rises (pull-down off); slot 2 static, B falls (on); slot 4 static, B rises
    changes = lane_deck.line_b_changes(bits_a, bits_b, edge)
    assert changes == [(500e-12 - 30e-12, 0.0), (1000e-12 + 7e-12, 1.0), (2000e-12, 0.0)]
    changes = lane_deck.line_b_changes([1, 0, 0], [1, 0, 0], edge)
    assert changes == [(500e-12 - 30e-12 + 7e-12, 1.0)]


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


def deck_blocks():
    blocks = placement_blocks()
    blocks["driver"] = {"r_term": 48.0, "r_pull": 60.0, "pad_capacitance": 95e-15}
    blocks["tx"].update({"de": (80e-12, 90e-12), "do": (85e-12, 95e-12)})
    blocks["lineb"]["ramp"] = 90e-12
    blocks["preamp"] = {"input_capacitance": 180e-15}
    return blocks


def test_line_b_receiver_pad_carries_the_preamp_input():
    from types import SimpleNamespace

    ctx = SimpleNamespace(vdd=1.2)
    run = lane_deck.segment("trained0", {"dc": 4, "pc": 10, "vc": 39}, 0, 8, 8, 6e-9)
    body = lane_deck.deck_body(ctx, run, deck_blocks(), 100e-9)
    loads = [line for line in body if line.split()[1:2] == ["PAD_B_RX"]]
    assert loads == ["cprb PAD_B_RX 0 1.800000e-13"]
    # the TX pad carries the driver's own capacitance once, from line B's source
    tx_caps = [line for line in body if line.split()[1:2] == ["PAD_B_TX"] and line.startswith("c")]
    assert tx_caps == ["clbd PAD_B_TX 0 9.5000e-14"]

    for value in (None, 0.0, float("nan"), 5e-12):
        blocks = deck_blocks()
        if value is None:
            del blocks["preamp"]["input_capacitance"]
        else:
            blocks["preamp"]["input_capacitance"] = value
        with pytest.raises(BenchError):
            lane_deck.deck_body(ctx, run, blocks, 100e-9)


def test_two_periods_cover_the_period_twice_and_the_bit_count():
    covered = np.zeros(prbs.PERIOD, dtype=int)
    for start, length in lane_deck.TWO_PERIODS:
        covered[(start + np.arange(length)) % prbs.PERIOD] += 1
    assert covered.min() == covered.max() == 2
    assert sum(length for _, length in lane_deck.TWO_PERIODS) >= 254


def test_second_period_starts_half_a_period_on():
    run = lane_deck.segment("trained1", {"dc": 4, "pc": 10, "vc": 39}, 64, 8, 8, 6e-9, length=127)
    assert (run.first, run.count) == (8, 127)
    assert run.start == 64
    assert len(run.bits_a) % 8 == 0 and len(run.bits_a) >= 8 + 127 + 8


def test_vref_level_reads_the_dac_table():
    blocks = {"vref": {"vref": [0.5 + 0.01 * code for code in range(64)]}}
    assert lane_deck.vref_level(blocks, 39) == pytest.approx(0.89)
    assert lane_deck.vref_level(blocks, 0) == pytest.approx(0.5)
    for bad in ({"vref": {"vref": [0.5] * 10}}, {"vref": {}}, {}):
        with pytest.raises(BenchError):
            lane_deck.vref_level(bad, 39)


def test_code_zero_runs_the_pad_load_alone(monkeypatch):
    seen = {}

    def fake_run_lane(ctx, run, blocks, pad_only=False):
        seen.update(name=run.name, dc=run.dc, pad_only=pad_only)
        return {"time": np.zeros(2)}, 1e-9

    monkeypatch.setattr(lane_deck, "run_lane", fake_run_lane)
    lane_deck.measure_code_zero(None, {"dc": 4, "pc": 10, "vc": 39}, {})
    assert seen == {"name": "code0", "dc": 0, "pad_only": True}
