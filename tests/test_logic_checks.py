"""Figures of the logic bench: line decoding, one-step check, search error, unknown bits."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from checks import (CheckError, clean_runs, decode_lines, fold, neighbours,  # noqa: E402
                    one_step, prbs_phase, search_code_error, serpentine, thermometer_value,
                    toggles, unknown_bits, vref_step, vref_too_soon)
from model.codes import interpolator_lines  # noqa: E402


def lines_of(code):
    units, sign_i, sign_q = interpolator_lines(code)
    return sum(bit << n for n, bit in enumerate(units)), sign_i, sign_q


def test_decode_known_codes():
    assert decode_lines(0, 0, 0) == 0
    assert decode_lines(0x0007, 0, 0) == 3
    # Code 16: every unit on Q, I side inverted
    assert decode_lines(0xFFFF, 1, 0) == 16
    assert decode_lines(*lines_of(47)) == 47
    assert all(decode_lines(*lines_of(code)) == code for code in range(64))


def test_decode_rejects_garbled_lines():
    with pytest.raises(CheckError):
        decode_lines(0x0005, 0, 0)           # a gap in the units
    with pytest.raises(CheckError):
        decode_lines(1 << 16, 0, 0)
    with pytest.raises(CheckError):
        decode_lines(0, 2, 0)


def test_one_step_counts_units_and_signs():
    assert toggles(lines_of(15), lines_of(16)) == (1, 1)
    assert one_step(lines_of(15), lines_of(16))
    assert one_step(lines_of(16), lines_of(15))
    # Two codes at once moves two unit lines
    assert toggles(lines_of(3), lines_of(5)) == (2, 0)
    assert not one_step(lines_of(3), lines_of(5))
    assert not one_step(lines_of(5), lines_of(3))
    # Half a turn flips both signs
    assert not one_step(lines_of(0), lines_of(32))


def test_thermometer_value():
    assert thermometer_value(0) == 0
    assert thermometer_value(0b111) == 3
    assert thermometer_value(0x1FF) == 9
    with pytest.raises(CheckError):
        thermometer_value(0b101)
    with pytest.raises(CheckError):
        thermometer_value(0x3FF)


def test_search_error_takes_the_worst_case_in_either_order():
    assert search_code_error([4, 2, 6], [4, 1, 8]) == 2
    assert search_code_error([6, 2, 4], [8, 1, 4]) == 2
    assert search_code_error([4], [4]) == 0
    assert search_code_error([0], [9]) == 9


def test_search_error_fails_on_missing_codes():
    with pytest.raises(CheckError):
        search_code_error([], [])
    with pytest.raises(CheckError):
        search_code_error([4, None], [4, 4])
    with pytest.raises(CheckError):
        search_code_error([4], [4, 5])
    with pytest.raises(CheckError):
        search_code_error([10], [4])


def test_unknown_bits():
    assert unknown_bits("0101") == 0
    assert unknown_bits("01x1z") == 2
    assert unknown_bits("XXXX") == 4
    with pytest.raises(CheckError):
        unknown_bits("")
    with pytest.raises(CheckError):
        unknown_bits("01q1")


def test_vref_step():
    assert vref_step(39, 40) == 1
    assert vref_step(40, 39) == 1
    assert vref_step(63, 36) == 27
    assert vref_step(36, 63) == 27
    with pytest.raises(CheckError):
        vref_step(64, 63)
    with pytest.raises(CheckError):
        vref_step(None, 3)


def test_vref_too_soon():
    assert vref_too_soon(10, 11)
    assert not vref_too_soon(10, 12)
    assert not vref_too_soon(10, 30)
    assert not vref_too_soon(None, 0)
    with pytest.raises(CheckError):
        vref_too_soon(12, 10)
    with pytest.raises(CheckError):
        vref_too_soon(10, 10)
    with pytest.raises(CheckError):
        vref_too_soon(10, None)
    with pytest.raises(CheckError):
        vref_too_soon("10", 12)


def test_serpentine_order():
    assert serpentine(1, 38, 40) == [(-1, 38), (-1, 39), (-1, 40), (0, 40), (0, 39), (0, 38),
                                     (1, 38), (1, 39), (1, 40)]
    assert serpentine(0, 5, 5) == [(0, 5)]
    assert len(serpentine(3, 37, 41)) == 35
    with pytest.raises(CheckError):
        serpentine(1, 40, 38)
    with pytest.raises(CheckError):
        serpentine(64, 0, 1)


def grid(half_span, low, high, dirty=()):
    return [[offset, vref, 9 if (offset, vref) in dirty else 0]
            for offset, vref in serpentine(half_span, low, high)]


def test_clean_runs_take_the_longest_run():
    assert clean_runs(grid(3, 38, 40), 39) == (7, 3)
    # Row 39 runs 2 then 4 clean, and 4 then 2 the other way round
    assert clean_runs(grid(3, 38, 40, {(-1, 39)}), 39) == (4, 3)
    assert clean_runs(grid(3, 38, 40, {(1, 39)}), 39) == (4, 3)
    # Column 0 runs down from 40: one clean then two, or two then one
    assert clean_runs(grid(1, 37, 40, {(0, 39)}), 38) == (3, 2)
    assert clean_runs(grid(1, 37, 40, {(0, 38)}), 38) == (1, 2)
    # A centre row outside the rows has no width
    assert clean_runs(grid(1, 38, 40), 45) == (0, 3)


def test_clean_runs_reject_garbled_points():
    with pytest.raises(CheckError):
        clean_runs([], 39)
    with pytest.raises(CheckError):
        clean_runs([[0, 39]], 39)
    with pytest.raises(CheckError):
        clean_runs([[0, 39, 256]], 39)
    with pytest.raises(CheckError):
        clean_runs([[0, 39, None]], 39)


def test_neighbours_in_scan_order_and_grid():
    order = serpentine(1, 38, 40)
    # (0, 39) sits between (0, 40) and (0, 38) in scan order, beside (-1, 39) and (1, 39)
    assert neighbours(order, 4) == [1, 3, 5, 7]
    # (0, 40) follows (-1, 40) in scan order, which is also its grid neighbour
    assert neighbours(order, 3) == [2, 4, 8]
    assert neighbours(order, 0) == [1, 5]
    with pytest.raises(CheckError):
        neighbours(order, 9)


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def word_at(stream, start):
    return sum(bit << n for n, bit in enumerate(stream[start:start + 16]))


def test_prbs_phase_finds_the_word():
    stream = prbs7(400)
    assert prbs_phase(word_at(stream, 50), stream) == 50
    assert prbs_phase(word_at(stream, 200), stream) == 200 - 127
    # A whole byte later is a different phase
    assert prbs_phase(word_at(stream, 58), stream) == 58


def test_prbs_phase_fails_on_a_word_not_sent():
    stream = prbs7(400)
    with pytest.raises(CheckError):
        prbs_phase(word_at(stream, 50) ^ 0x0100, stream)
    with pytest.raises(CheckError):
        prbs_phase(word_at(stream, 5), stream[:100])
    with pytest.raises(CheckError):
        prbs_phase(1 << 16, stream)
    with pytest.raises(CheckError):
        prbs_phase(word_at(stream, 50), [2] + stream[1:])


def test_fold():
    assert fold(0) == 0
    assert fold(8) == 8
    assert fold(-8) == -8
    assert fold(119) == -8
    assert fold(127) == 0
    assert fold(63) == 63
    assert fold(64) == -63
