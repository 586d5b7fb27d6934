import json
from pathlib import Path

import numpy as np
import pytest

from benches import scan_points as sp
from benches.lane_deck import Measured
from benches.runner import BenchError
from benches.stimulus import LAUNCH
from model.scan import CLEAN, DIRTY, UNCERTAIN

C, U, D = CLEAN, UNCERTAIN, DIRTY

# A made-up row of offsets -6..+6: clean from -3 to +2, dirty at -6 and from +4, clean again at
# +6 past the crossing
OFFSETS = list(range(-6, 7))
ROW = [D, U, U, C, C, C, C, C, C, U, D, D, C]
VREFS = list(range(30, 41))
COLUMN = [D, D, U, C, C, C, C, C, C, U, D]
VREF = 35


# Offset arithmetic

@pytest.mark.parametrize("pc, offset, data, edge", [
    (53, 0, 53, 5),
    (53, 12, 1, 17),
    (53, -15, 38, 54),
    (5, -20, 49, 1),
    (40, 20, 60, 12),
    (0, -1, 63, 15),
])
def test_offset_wraps_in_six_bits_and_the_edge_follows_a_quarter_turn_later(pc, offset, data, edge):
    assert sp.scan_codes(pc, offset) == (data, edge)


def test_offset_of_an_interpolator_code_out_of_range_fails():
    with pytest.raises(BenchError):
        sp.scan_codes(64, 0)


def test_point_segment_runs_at_the_offset_code_and_the_point_vref():
    run = sp.point_segment(sp.Point("width_high", 12, 41), {"dc": 4, "pc": 53, "vc": 38})
    assert (run.dc, run.pc, run.vc) == (4, 1, 41)
    assert run.count == sp.WINDOW_BITS
    assert run.name == "point_width_high"


# Choice of points

def test_edges_of_the_row_are_the_last_clean_points_on_each_side():
    assert sp.clean_edges(OFFSETS, ROW, 0) == (-3, 2)


def test_edges_of_the_mirrored_row():
    mirrored = [-k for k in OFFSETS[::-1]]
    assert sp.clean_edges(mirrored, ROW[::-1], 0) == (-2, 3)


def test_column_edges_around_the_trained_vref():
    assert sp.clean_edges(VREFS, COLUMN, VREF) == (33, 38)


def test_row_with_no_clean_point_fails():
    with pytest.raises(BenchError, match="no clean run"):
        sp.clean_edges(OFFSETS, [U] * 6 + [D] * 7, 0)


def test_clean_run_to_the_end_of_the_axis_fails():
    with pytest.raises(BenchError, match="end of the axis"):
        sp.clean_edges(OFFSETS, [D] + [C] * 12, 0)


@pytest.mark.parametrize("positions, kinds", [
    ([0, 1, 3], [C, C, C]),
    ([0, 1, 2], [C, C]),
    ([], []),
])
def test_garbled_axis_fails(positions, kinds):
    with pytest.raises(BenchError):
        sp.clean_edges(positions, kinds, 1)


def test_points_of_an_asymmetric_row():
    points = sp.choose_points(OFFSETS, ROW, VREFS, COLUMN, VREF)
    found = {p.name: (p.offset, p.vref) for p in points}
    assert found == {"centre": (0, 35), "width_low": (-3, 35), "width_high": (2, 35), "height_low": (0, 33),
                     "height_high": (0, 38), "beyond": (4, 35)}
    assert tuple(found) == sp.POINT_NAMES


def test_points_of_the_mirrored_row_take_the_dirty_point_on_the_lower_side():
    mirrored = [-k for k in OFFSETS[::-1]]
    points = sp.choose_points(mirrored, ROW[::-1], VREFS, COLUMN, VREF)
    found = {p.name: p.offset for p in points}
    assert (found["width_low"], found["width_high"], found["beyond"]) == (-2, 3, -4)


def test_dirty_point_nearest_its_edge_wins_and_a_clean_point_past_the_crossing_is_skipped():
    # upper side: uncertain, uncertain, then dirty three past the edge; lower side dirty two past
    row = [C, D, U, C, C, C, C, C, U, U, D, C, C]
    points = sp.choose_points(OFFSETS, row, VREFS, COLUMN, VREF)
    found = {p.name: p.offset for p in points}
    assert (found["width_low"], found["width_high"], found["beyond"]) == (-3, 1, -5)


def test_row_with_no_dirty_point_beyond_its_edges_fails():
    row = [C, U, C, C, C, C, C, C, C, U, U, U, C]
    with pytest.raises(BenchError, match="no dirty point"):
        sp.choose_points(OFFSETS, row, VREFS, COLUMN, VREF)


def test_column_that_is_not_clean_at_the_trained_vref_fails():
    with pytest.raises(BenchError):
        sp.choose_points(OFFSETS, ROW, VREFS, COLUMN, 39)


# Prediction

class FlatModel:
    """Error ratio 1e-3 a code above pc 60, 0.2 at Vref 50, nothing elsewhere; the mean half the worst."""

    def error_ratios(self, dc, codes, vref, tails):
        ratio = np.array([1e-3 if code > 60 else 0.0 for code in codes])
        if vref == 50:
            ratio = ratio + 0.2
        return ratio * (1.0 if tails == "worst" else 0.5)


def test_expected_errors_scale_with_each_point_bits_at_the_wrapped_code():
    points = [(0, 38), (5, 38), (-2, 38), (0, 50)]
    worst, mean, kinds = sp.predict(FlatModel(), 4, 53, points, [100, 200, 135, 50])
    assert worst == pytest.approx([0.0, 0.0, 0.0, 10.0])
    assert mean == pytest.approx([0.0, 0.0, 0.0, 5.0])

    # pc 62 is past 60, and 62 + 4 wraps to 2
    worst, _, kinds = sp.predict(FlatModel(), 4, 62, [(0, 38), (4, 38)], [100, 100])
    assert worst == pytest.approx([0.1, 0.0])
    assert kinds == (UNCERTAIN, CLEAN)


def test_prediction_needs_one_bit_count_a_point():
    with pytest.raises(BenchError):
        sp.predict(FlatModel(), 4, 53, [(0, 38), (1, 38)], [100])


# Results and table

POINTS = [sp.Point("centre", 0, 38), sp.Point("width_high", 12, 38), sp.Point("beyond", 14, 38)]


def outcome(errors, compared, settled_errors, settled_bits, stop=80e-9):
    measured = Measured(run=None, data={}, stop=stop, errors=errors, compared=compared, first=9, count=120)
    return measured, sp.Settled(errors=settled_errors, compared=settled_bits, first_bit=40, settle_s=30e-9,
                                vref_v=0.9654)


class EdgeModel:
    def error_ratios(self, dc, codes, vref, tails):
        table = {53: 0.0, 1: 1e-5, 3: 0.2}
        return np.array([table[code] * (1.0 if tails == "worst" else 0.8) for code in codes])


RUNS = [(outcome(0, 143, 0, 95), ""), (outcome(2, 143, 1, 100), ""),
        (None, "point_beyond bits: no lag overlaps 64 bits")]
CPU = {"point_centre": 1010.4, "point_width_high": 990.0}


def test_results_count_the_model_on_the_settled_bits_of_each_run():
    found = sp.results(EdgeModel(), {"dc": 4, "pc": 53, "vc": 38}, POINTS, RUNS, CPU, 127)
    assert [r.bits for r in found] == [95, 100, 127]
    assert [r.errors for r in found] == [0, 1, None]
    assert [r.all_errors for r in found] == [0, 2, None]
    assert found[1].lambda_worst == pytest.approx(100e-5)
    assert found[1].lambda_mean == pytest.approx(80e-5)
    assert found[2].lambda_worst == pytest.approx(25.4)
    assert [r.kind for r in found] == [CLEAN, CLEAN, DIRTY]
    assert (found[1].pc, found[1].edge) == (1, 17)
    assert found[0].simulated_bits == 160
    assert found[2].cpu_s is None and found[2].failure


def test_table_lists_every_point_with_its_failure():
    found = sp.results(EdgeModel(), {"dc": 4, "pc": 53, "vc": 38}, POINTS, RUNS, CPU, 127)
    text = sp.table_text(found)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    rows = text.split("   * - ")[1:]
    assert len(rows) == 4
    assert rows[1].split("\n     - ")[:5] == ["centre", "+0 (53)", "38 (965 mV)", "95 (143)", "0 (0)"]
    assert rows[2].split("\n     - ") == ["width high", "+12 (1)", "38 (965 mV)", "100 (143)", "1 (2)",
                                         "0.001 / 8.0e-4", "clean", "990\n"]
    beyond = rows[3].split("\n     - ")
    assert beyond[:7] == ["beyond", "+14 (3)", "38", "(127 planned)", "failed", "25.4 / 20.3", "dirty"]
    assert lines[-1] == "beyond: point_beyond bits: no lag overlaps 64 bits"


def test_figures_of_a_failed_point_leave_its_count_out():
    found = sp.results(EdgeModel(), {"dc": 4, "pc": 53, "vc": 38}, POINTS, RUNS, CPU, 127)
    figures = sp.point_figures(found)
    assert figures["errors_width_high"] == 1 and figures["bits_width_high"] == 100
    assert figures["errors_all_width_high"] == 2 and figures["bits_all_width_high"] == 143
    assert figures["vref_mv_centre"] == pytest.approx(965.4)
    assert "errors_beyond" not in figures and "bits_beyond" not in figures
    assert figures["model_class_beyond"] == 2


# Count after VREF settles

def settling_vref(tau=5e-9, level=0.84, start=0.76, stop=90e-9):
    t = np.arange(0, stop, 10e-12)
    return t, level + (start - level) * np.exp(-t / tau)


def average_settle(amplitude=0.08, tau=5e-9, tolerance=4e-3):
    """When the trailing 4 ns average of level + amplitude exp(-t / tau) comes within tolerance."""
    width = sp.lane_deck.VREF_AVERAGE_S
    return tau * np.log(amplitude * tau * (np.exp(width / tau) - 1) / (width * tolerance))


def test_vref_settles_when_its_average_comes_within_the_tolerance():
    t, vref = settling_vref()
    settle, level = sp.lane_deck.settle_time(t, vref, 4e-3)
    assert settle == pytest.approx(average_settle(), abs=30e-12)
    assert settle == pytest.approx(17.1e-9, abs=0.1e-9)
    assert level == pytest.approx(0.84, abs=1e-5)
    assert sp.lane_deck.settle_time(t, 2 * 0.84 - vref, 4e-3)[0] == pytest.approx(settle, abs=30e-12)


def test_ripple_on_a_settled_vref_does_not_hold_the_settling_back():
    t, vref = settling_vref()
    ripple = 0.015 * np.sign(np.sin(2 * np.pi * t / 0.5e-9))
    settle, level = sp.lane_deck.settle_time(t, vref + ripple, 4e-3)
    assert settle == pytest.approx(average_settle(), abs=0.3e-9)
    assert abs(level - 0.84) <= 0.016


def test_vref_that_cannot_be_read_fails():
    t = np.arange(0, 90e-9, 10e-12)
    with pytest.raises(BenchError):
        sp.lane_deck.settle_time(t[:3], t[:3], 4e-3)
    with pytest.raises(BenchError):
        sp.lane_deck.settle_time(t, np.full(t.size, np.nan), 4e-3)
    with pytest.raises(BenchError):
        sp.lane_deck.settle_time(t[:600], np.full(600, 0.8), 4e-3)


def test_settled_count_leaves_out_the_bits_launched_before_vref_settles():
    run = sp.point_segment(sp.Point("height_low", 0, 23), {"dc": 4, "pc": 53, "vc": 38})
    received = np.array(run.bits_a[1:])
    for bit in (8, 10, 60, 120, 140):
        received[bit - 1] ^= 1
    t, vref = settling_vref(tau=5e-9, start=0.70)

    # the average of 140 mV decaying comes within 4 mV 19.9 ns in, 21.9 ns after launch: bit 44
    found = sp.settled_count(run, received, -1, t + LAUNCH + 2e-9, vref, 4e-3)
    assert found.settle_s == pytest.approx(LAUNCH + 2e-9 + average_settle(0.14), abs=30e-12)
    assert found.first_bit == 44
    assert (found.errors, found.compared) == (2, 135 - 44)
    assert found.vref_v == pytest.approx(0.84, abs=1e-5)

    # settled before the window: its first bit counts, the flush never does
    found = sp.settled_count(run, received, -1, t + LAUNCH - 20e-9, vref, 4e-3)
    assert (found.first_bit, found.errors, found.compared) == (8, 4, 127)


def test_vref_settling_after_the_window_fails():
    run = sp.point_segment(sp.Point("height_low", 0, 23), {"dc": 4, "pc": 53, "vc": 38})
    t, vref = settling_vref(tau=20e-9, start=0.70, stop=300e-9)
    with pytest.raises(BenchError, match="after the last compared bit"):
        sp.settled_count(run, np.array(run.bits_a), 0, t + LAUNCH, vref, 4e-3)


def test_tolerance_is_half_the_mean_vref_step():
    levels = 0.65 + 0.0085 * np.arange(64)
    assert sp.lane_deck.vref_tolerance({"vref": {"vref": levels}}) == pytest.approx(4.25e-3)
    with pytest.raises(BenchError):
        sp.lane_deck.vref_tolerance({"vref": {"vref": levels[:63]}})
    with pytest.raises(BenchError):
        sp.lane_deck.vref_tolerance({})


def test_tiny_expected_counts_print_as_powers_of_ten():
    assert sp.number(4.2e-16) == "4.2e-16"
    assert sp.number(0.0) == "0"
    assert sp.number(26.04) == "26"


def test_empty_table_fails():
    with pytest.raises(BenchError):
        sp.table_text([])


def test_bench_without_the_sign_off_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sp.main() == 1


def test_dirty_points_as_far_from_both_edges_take_the_upper_side():
    row = [D, U, C, C, C, C, C, C, C, U, D, D, C]
    found = {p.name: p.offset for p in sp.choose_points(OFFSETS, row, VREFS, COLUMN, VREF)}
    assert (found["width_low"], found["width_high"], found["beyond"]) == (-4, 2, 4)


# The bench around stand-ins for ngspice and the training

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    blocks = json.loads((CASES / "blocks_typical.json").read_text())

    def measure_blocks(ctx, jobs):
        ctx.cpu.update({name: 10.0 for name in sp.block_figures.BLOCK_DECKS})
        return blocks

    monkeypatch.setattr(sp.block_figures, "measure_blocks", measure_blocks)
    monkeypatch.setattr(sp.lane_codes, "trained_codes",
                        lambda blocks, run_dir, corner: {"dc": 4, "pc": 53, "vc": 38, "state": "READY",
                                                         "source": "a stand-in"})
    runs = []

    def measure(ctx, run, blocks):
        runs.append(run)
        if run.name == "point_beyond" and ctx.corner == "broken":
            raise BenchError("no lag overlaps 64 bits")
        ctx.cpu[run.name] = 1000.0
        errors = 30 if run.name == "point_beyond" else 0
        return Measured(run=run, data={}, stop=80e-9, errors=errors, compared=143, first=8, count=127)

    def settled(ctx, blocks, measured):
        return sp.Settled(errors=measured.errors // 2, compared=100, first_bit=35, settle_s=22e-9, vref_v=0.9)

    monkeypatch.setattr(sp.lane_deck, "measure_segment", measure)
    monkeypatch.setattr(sp, "count_settled", settled)
    return tmp_path / "run", runs


def test_bench_runs_six_points_and_writes_its_table(bench, capsys):
    run_dir, runs = bench
    assert sp.main() == 0
    assert sorted(run.name for run in runs) == sorted(f"point_{name}" for name in sp.POINT_NAMES)
    out = capsys.readouterr().out
    assert "errors_beyond = 15" in out and "errors_all_beyond = 30" in out and "bits_centre = 100" in out
    assert "bits_all_centre = 143" in out and "cpu_s_width_low = 1000" in out
    table = (run_dir / "scan_points.rst").read_text()
    assert table.count("   * - ") == 7


def test_bench_fails_when_a_point_gives_no_count(bench, monkeypatch, capsys):
    run_dir, runs = bench
    monkeypatch.setenv("SIGNOFF_CORNER", "broken")
    assert sp.main() == 1
    assert "no count at beyond" in capsys.readouterr().err
    assert "failed" in (run_dir / "scan_points.rst").read_text()
