from dataclasses import replace

import numpy as np
import pytest

from model.scan import (CLEAN, DIRTY, UNCERTAIN, ScanError, classify, compare_run, compare_scans, longest_run,
                        read_scan, serpentine, write_shmoo_png)
from test_model_scan import DWELL, MID_VREF, STEP, VREF, line

ROW = {"half_span": 18, "vref_low": MID_VREF, "vref_high": MID_VREF}
COLUMN = {"half_span": 0, "vref_low": 0, "vref_high": 63}


# Classes and runs

def test_classes_follow_the_worst_case_for_clean_and_the_mean_for_dirty():
    worst = [0.049, 0.051, 40.0, 6.0, 5.0]
    mean = [0.0, 0.0, 5.01, 4.99, 5.0]
    assert classify(worst, mean) == (CLEAN, UNCERTAIN, DIRTY, UNCERTAIN, UNCERTAIN)


@pytest.mark.parametrize("worst, mean", [
    ([1.0], [2.0]),
    ([np.nan], [0.0]),
    ([-1.0], [-1.0]),
    ([], []),
    ([1.0, 2.0], [1.0]),
])
def test_garbled_expected_counts_raise(worst, mean):
    with pytest.raises(ScanError):
        classify(worst, mean)


def test_longest_run_takes_the_first_of_equal_runs():
    assert longest_run([1, 1, 0, 1, 1, 0, 1]) == (0, 1)
    assert longest_run([0, 1, 0, 1, 1, 1]) == (3, 5)
    assert longest_run([0, 0]) is None


def counts(classes):
    """Worst-case and mean counts that give these classes ('c', 'u', 'd')."""
    worst = [{"c": 0.0, "u": 1.0, "d": 50.0}[c] for c in classes]
    mean = [{"c": 0.0, "u": 1.0, "d": 50.0}[c] for c in classes]
    return worst, mean


def errors(clean):
    return [0 if c == "1" else 7 for c in clean]


@pytest.mark.parametrize("measured, error", [
    ("0001111111000", 0),   # both ends on uncertain points
    ("0000111110000", 0),   # both ends on clean points
    ("0011111111000", 1),   # one point before the first allowed start
    ("0000011110000", 1),   # one point after the last allowed start
    ("1111111111111", 6),
    ("0000000000000", 5),   # nothing clean where five points must be
])
def test_run_error_counts_steps_to_the_allowed_ends(measured, error):
    run = compare_run(range(-6, 7), errors(measured), *counts("ddducccccuddd"))
    assert (run.width_low, run.width_high) == (5, 7)
    assert run.error_steps == error


@pytest.mark.parametrize("measured", ["0000011111100", "0111111111100", "0011111111110"])
def test_either_end_decides_in_both_orders(measured):
    # ends allowed at 2..3 and 8..9; each case misses one end by 2 and the other by 1 or 0
    run = compare_run(range(13), errors(measured), *counts("dduccccccuddd"))
    mirrored = compare_run(range(13), errors(measured[::-1]), *counts("dduccccccuddd"[::-1]))
    assert run.error_steps == mirrored.error_steps == 2


def test_a_clean_run_where_the_model_is_closed_counts_its_width():
    run = compare_run(range(5), errors("01110"), *counts("ddddd"))
    assert (run.width, run.width_low, run.width_high, run.error_steps) == (3, 0, 0, 3)


def test_a_run_in_another_eye_counts_the_width_missed():
    # the measured run sits on a short opening that the model allows; the long one is missed
    run = compare_run(range(12), errors("000000000111"), *counts("cccccccddccc"))
    assert run.error_steps == 4


@pytest.mark.parametrize("positions, measured, expected", [
    ([0, 1, 3], [0, 0, 0], 3),
    ([0, 1, 2], [0, 0], 3),
    ([], [], 0),
])
def test_garbled_runs_raise(positions, measured, expected):
    with pytest.raises(ScanError):
        compare_run(positions, measured, [0.0] * expected, [0.0] * expected)


# Scans of the known line, with counts drawn around the model's own expectation

def scan_record(model, codes, request, seed, reference=MID_VREF):
    order = serpentine(request)
    expected = model.scan_expected_errors(0, codes, order, DWELL, "mean")
    drawn = np.random.default_rng(seed).poisson(expected)
    points = [[k, v, int(min(e, 255))] for (k, v), e in zip(order, drawn)]
    row = [e for k, v, e in sorted(points) if v == reference]
    column = [e for k, v, e in sorted(points, key=lambda p: p[1]) if k == 0]
    run = longest_run([e == 0 for e in row])
    width = 0 if run is None else run[1] - run[0] + 1
    run = longest_run([e == 0 for e in column])
    height = 0 if run is None else run[1] - run[0] + 1
    return {"points": points, "width": width, "height": height, "vref_centre": reference, "codes": list(codes)}


def pair_scans(model, codes, seed):
    return scan_record(model, codes, ROW, seed), scan_record(model, codes, COLUMN, seed + 100)


@pytest.mark.parametrize("seed", range(6))
def test_the_true_model_meets_one_step(seed):
    model = line()
    row, column = pair_scans(model, (16, 16), seed)
    result = compare_scans(model, 0, MID_VREF, row, ROW, column, COLUMN, DWELL)
    assert (result.row.width_low, result.row.width_high) == (29, 31)
    assert (result.column.width_low, result.column.width_high) == (57, 57)
    assert result.row.error_steps <= 1
    assert result.column.error_steps == 0
    figures = result.figures()
    assert figures["scan_height_codes"] == 57
    assert figures["scan_width_error_steps"] == result.row.error_steps


@pytest.mark.parametrize("codes", [(16, 20), (20, 16)])
def test_lanes_at_different_codes_close_the_row_from_both_sides(codes):
    model = line()
    row, column = pair_scans(model, codes, 3)
    result = compare_scans(model, 0, MID_VREF, row, ROW, column, COLUMN, DWELL)
    # lane A at 16 closes it at -15, lane B at 20 at +11, whichever lane is which
    assert (result.row.width_low, result.row.width_high) == (25, 27)
    assert result.row.classes[18 - 14] == CLEAN and result.row.classes[18 - 15] == UNCERTAIN
    assert result.row.classes[18 + 10] == CLEAN and result.row.classes[18 + 11] == UNCERTAIN
    assert result.row.error_steps <= 1


@pytest.mark.parametrize("seed", range(4))
def test_a_model_three_steps_late_fails_by_more_than_one_step(seed):
    truth = line()
    row, column = pair_scans(truth, (16, 20), seed)
    late = replace(truth, clock_latency=truth.clock_latency + 3 * STEP, _eyes={})
    assert compare_scans(late, 0, MID_VREF, row, ROW, column, COLUMN, DWELL).row.error_steps >= 2


@pytest.mark.parametrize("seed", range(4))
def test_a_model_three_vref_steps_high_fails_by_more_than_one_step(seed):
    truth = line()
    row, column = pair_scans(truth, (16, 16), seed)
    high = replace(truth, vref=VREF + 3 * 0.008, _eyes={})
    assert compare_scans(high, 0, MID_VREF, row, ROW, column, COLUMN, DWELL).column.error_steps >= 2


# Missing, torn or garbled scans

def garbled(change):
    model = line()
    row, column = pair_scans(model, (16, 16), 1)
    arguments = dict(model=model, dc=0, vref=MID_VREF, row_scan=row, row_request=dict(ROW), column_scan=column,
                     column_request=dict(COLUMN), dwell_words=DWELL)
    change(arguments)
    return arguments


def drop_point(a):
    a["row_scan"]["points"].pop(5)


def swap_points(a):
    points = a["row_scan"]["points"]
    points[3], points[4] = points[4], points[3]


@pytest.mark.parametrize("change", [
    lambda a: a.update(row_scan=None),
    lambda a: a["row_scan"].pop("points"),
    lambda a: a["column_scan"].pop("codes"),
    lambda a: a["row_scan"].update(points=[]),
    drop_point,
    swap_points,
    lambda a: a["row_scan"]["points"][0].__setitem__(2, 256),
    lambda a: a["row_scan"]["points"][0].__setitem__(2, -1),
    lambda a: a["row_scan"]["points"][0].__setitem__(2, 1.0),
    lambda a: a["row_scan"]["points"][0].__setitem__(2, None),
    lambda a: a["row_scan"]["points"].__setitem__(0, [-18, MID_VREF]),
    lambda a: a["row_scan"].update(width=a["row_scan"]["width"] + 1),
    lambda a: a["row_scan"].update(problems=["point 7 torn (0x1234, 0x0102)"]),
    lambda a: a["column_scan"].update(height=a["column_scan"]["height"] - 1),
    lambda a: a["row_scan"].update(codes=[16]),
    lambda a: a["row_scan"].update(codes=[16, 64]),
    lambda a: a.update(vref=MID_VREF + 1),
    lambda a: a["column_request"].update(half_span=1),
    lambda a: a["row_request"].pop("half_span"),
    lambda a: a["row_request"].update(vref_low=40, vref_high=39),
    lambda a: a.update(dwell_words=0),
])
def test_missing_torn_or_garbled_scans_raise(change):
    arguments = garbled(change)
    with pytest.raises(ScanError):
        compare_scans(**arguments)


def test_serpentine_turns_at_every_column():
    assert serpentine({"half_span": 1, "vref_low": 3, "vref_high": 4}) == [
        (-1, 3), (-1, 4), (0, 4), (0, 3), (1, 3), (1, 4)]


def test_each_scan_is_predicted_at_its_own_frozen_codes():
    model = line()
    row = scan_record(model, (16, 16), ROW, 1)
    column = scan_record(model, (20, 20), COLUMN, 2)
    result = compare_scans(model, 0, MID_VREF, row, ROW, column, COLUMN, DWELL)
    assert (result.row_codes, result.column_codes) == ((16, 16), (20, 20))
    assert (result.row.width_low, result.row.width_high) == (29, 31)
    # four codes late, the column is still inside the eye
    assert result.column.error_steps == 0


def test_read_scan_returns_every_count():
    model = line()
    row, _ = pair_scans(model, (16, 16), 2)
    points = read_scan(row, ROW, MID_VREF)
    assert len(points) == 37 and points[(0, MID_VREF)] == 0


def test_shmoo_png_is_written(tmp_path):
    model = line()
    row, column = pair_scans(model, (16, 20), 2)
    result = compare_scans(model, 0, MID_VREF, row, ROW, column, COLUMN, DWELL)
    path = tmp_path / "shmoo.png"
    write_shmoo_png(path, result, "known line")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
