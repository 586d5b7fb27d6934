"""Figures of the logic bench: line decoding, one-step check, search error, unknown bits."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from checks import (CheckError, clean_runs, decode_lines, fold, neighbours,  # noqa: E402
                    one_step, prbs7_bytes, prbs_phase, search_code_error, serpentine,
                    thermometer_value, toggles, transmit_errors, unknown_bits, vref_step,
                    vref_too_soon)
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


# Transmitted bytes

def transmitted(seed, idle, count, first_low=True):
    """Bytes and edge kinds of a lane that idles, then sends count bytes from its seed."""
    sent = [0] * idle + prbs7_bytes(seed, count)
    low = [(index - idle) % 2 == 0 if first_low else (index - idle) % 2 == 1
           for index in range(idle + count)]
    return sent, low


def test_prbs7_bytes_known_answer():
    # Six zeros after an all-ones seed, then a one: bit 0 sent first
    assert prbs7_bytes(0x7F, 4) == [0x40, 0x30, 0x14, 0x4F]
    assert prbs7_bytes(0x35, 2) == [0xBD, 0xB1]
    # 127 bytes hold the 127-bit period eight times over, so the pattern repeats after them
    assert prbs7_bytes(0x35, 130)[127:] == prbs7_bytes(0x35, 3)


def test_prbs7_bytes_rejects_bad_seed_and_count():
    for seed in (0, 128, -1):
        with pytest.raises(CheckError):
            prbs7_bytes(seed, 4)
    with pytest.raises(CheckError):
        prbs7_bytes(0x7F, 0)


def test_transmit_clean_start():
    sent, low = transmitted(0x7F, 3, 40)
    assert transmit_errors(sent, low, 0x7F, due=3) == (3, 0)
    assert transmit_errors(sent, low, 0x7F, due=10) == (3, 0)
    sent, low = transmitted(0x0E, 0, 40)
    assert transmit_errors(sent, low, 0x0E, due=0) == (0, 0)


def test_transmit_swapped_bytes_fail():
    sent, low = transmitted(0x35, 2, 40)
    swapped = sent[:2] + [sent[index ^ 1] for index in range(2, 42)]
    start, wrong = transmit_errors(swapped, low, 0x35, due=4)
    assert start == 2
    assert wrong == sum(1 for index in range(2, 42) if swapped[index] != sent[index])
    assert wrong >= 30


def test_transmit_one_bit_shift_fails():
    sent, low = transmitted(0x35, 2, 41)
    bits = [(value >> n) & 1 for value in sent[2:] for n in range(8)]
    for shifted in (bits[1:] + [0], [0] + bits[:-1]):
        moved = sent[:2] + [sum(shifted[8 * index + n] << n for n in range(8))
                            for index in range(40)]
        start, wrong = transmit_errors(moved, low[:42], 0x35, due=4)
        assert start == 2 and wrong >= 35


def test_transmit_high_byte_first_fails():
    # The right bytes, but the first taken on an edge that coincides with a core edge
    sent, low = transmitted(0x4B, 2, 40, first_low=False)
    assert transmit_errors(sent, low, 0x4B, due=4) == (2, 40)


def test_transmit_other_lane_seed_fails():
    sent, low = transmitted(0x4B, 2, 40)
    start, wrong = transmit_errors(sent, low, 0x12, due=4)
    assert start == 2 and wrong >= 35


def test_transmit_late_or_missing_start_fails():
    sent, low = transmitted(0x7F, 6, 40)
    assert transmit_errors(sent, low, 0x7F, due=5) == (None, 41)
    assert transmit_errors([0] * 20, [True, False] * 10, 0x7F, due=4) == (None, 16)


def test_transmit_unknown_byte_counts_wrong():
    sent, low = transmitted(0x7F, 2, 40)
    sent[17] = None
    assert transmit_errors(sent, low, 0x7F, due=2) == (2, 1)
    # An unknown byte before the start is not idle
    sent, low = transmitted(0x7F, 3, 40)
    sent[0] = None
    start, wrong = transmit_errors(sent, low, 0x7F, due=3)
    assert start == 0 and wrong >= 38


def test_transmit_rejects_garbled_input():
    sent, low = transmitted(0x7F, 2, 20)
    with pytest.raises(CheckError):
        transmit_errors([], [], 0x7F, due=0)
    with pytest.raises(CheckError):
        transmit_errors(sent, low[:-1], 0x7F, due=2)
    with pytest.raises(CheckError):
        transmit_errors(sent[:-1] + [256], low, 0x7F, due=2)
    with pytest.raises(CheckError):
        transmit_errors(sent, low[:-1] + [2], 0x7F, due=2)
    with pytest.raises(CheckError):
        transmit_errors(sent, low, 0x7F, due=len(sent))
    with pytest.raises(CheckError):
        transmit_errors(sent, low, 0, due=2)
