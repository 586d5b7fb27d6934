import math

import pytest

from model import codes


def phase_deg(code):
    i, q = codes.interpolator_weights(code)
    return math.degrees(math.atan2(q, i)) % 360


def test_thermometer_counts_up_from_the_lowest_bit():
    assert codes.thermometer(0) == [0] * 9
    assert codes.thermometer(3) == [1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert codes.thermometer(9) == [1] * 9


@pytest.mark.parametrize("code", [-1, 10])
def test_thermometer_rejects_out_of_range(code):
    with pytest.raises(codes.CodeError):
        codes.thermometer(code)


def test_quadrant_corners_sit_at_right_angles():
    assert [phase_deg(c) for c in (0, 16, 32, 48)] == pytest.approx([0, 90, 180, 270])


def test_phase_rises_through_every_code_and_the_wrap():
    phases = [phase_deg(c) for c in range(64)] + [360.0]
    assert all(later > earlier for earlier, later in zip(phases, phases[1:]))


def test_every_step_moves_one_unit_line_and_at_most_one_sign():
    for code in range(64):
        for new in ((code + 1) % 64, (code - 1) % 64):
            units, si, sq = codes.interpolator_lines(code)
            units_new, si_new, sq_new = codes.interpolator_lines(new)
            assert sum(a != b for a, b in zip(units, units_new)) == 1
            assert (si != si_new) + (sq != sq_new) <= 1


def test_sign_flips_only_on_the_side_without_current():
    for code in range(64):
        new = (code + 1) % 64
        i, q = codes.interpolator_weights(code)
        _, si, sq = codes.interpolator_lines(code)
        _, si_new, sq_new = codes.interpolator_lines(new)
        i_new, q_new = codes.interpolator_weights(new)
        if si != si_new:
            assert i_new == 0 or i == 0
        if sq != sq_new:
            assert q_new == 0 or q == 0


def test_edge_code_is_a_quarter_turn_later():
    assert codes.edge_code(0) == 16
    assert codes.edge_code(50) == 2


@pytest.mark.parametrize("code", [-1, 64, 100])
def test_interpolator_rejects_out_of_range(code):
    with pytest.raises(codes.CodeError):
        codes.interpolator_lines(code)
