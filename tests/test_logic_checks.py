"""Figures of the logic bench: line decoding, one-step check, search error, unknown bits."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from checks import (CheckError, decode_lines, one_step, search_code_error,  # noqa: E402
                    thermometer_value, toggles, unknown_bits)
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
