import numpy as np
import pytest

from benches import stimulus
from benches.runner import BenchError
from model import codes


def test_level_points_ramps_centred_on_changes():
    points = stimulus.level_points(0.0, [(1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)], 100e-12)
    assert points == [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.2), (2.95e-9, 1.2), (3.05e-9, 0.0)]


def test_level_points_refuses_overlapping_ramps():
    with pytest.raises(BenchError):
        stimulus.level_points(0.0, [(1e-9, 1.2), (1.05e-9, 0.0)], 100e-12)


def test_pwl_text_and_order():
    assert stimulus.pwl([(0.0, 0.0), (1e-9, 1.2)]) == "PWL(0.000000e+00 0 1.000000e-09 1.2)"
    with pytest.raises(BenchError):
        stimulus.pwl([(0.0, 0.0), (0.0, 1.2)])
    with pytest.raises(BenchError):
        stimulus.pwl([])


def test_long_pwl_wraps_on_continuation_lines():
    points = [(k * 1e-10, k % 2 * 1.2) for k in range(200)]
    lines = stimulus.pwl(points).splitlines()
    assert len(lines) > 1
    assert all(line.startswith("+ ") for line in lines[1:])
    assert lines[-1].endswith(")")
    numbers = " ".join(line.lstrip("+ ").replace("PWL(", "").rstrip(")") for line in lines).split()
    assert len(numbers) == 400


def test_clock_rises_at_period_and_falls_half_way():
    points = stimulus.clock_points(1.2, 0.5e-9, 1e-9, 3e-9, 50e-12)
    times = np.array([t for t, _ in points])
    rising = [t + 25e-12 for (t, v), (t2, v2) in zip(points, points[1:]) if v == 0 and v2 == 1.2 and t2 - t < 60e-12]
    falling = [t + 25e-12 for (t, v), (t2, v2) in zip(points, points[1:]) if v == 1.2 and v2 == 0 and t2 - t < 60e-12]
    assert np.allclose(rising, [0.5e-9, 1.5e-9, 2.5e-9])
    assert np.allclose(falling, [1.0e-9, 2.0e-9])
    assert np.all(np.diff(times) > 0) and points[0][1] == 0.0


def test_words_change_half_way_between_loads():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0,  0, 0, 0, 0, 0, 0, 0, 1,  1, 0, 0, 0, 0, 0, 0, 1])
    initial, changes = stimulus.word_changes(bits, 1.2, 0)
    assert initial == 1.2
    assert changes[0] == pytest.approx((stimulus.WORD_LOAD + 2e-9, 0.0))
    assert changes[1] == pytest.approx((stimulus.WORD_LOAD + 6e-9, 1.2))
    initial, changes = stimulus.word_changes(bits, 1.2, 7)
    assert initial == 0.0 and changes[1][1] == 1.2


def test_launch_is_six_clocks_after_the_first_rise():
    # Five clocks through the 8:2 tree and one more for the retiming on QB
    assert stimulus.LAUNCH - stimulus.FIRST_RISE == pytest.approx(6e-9)


def test_code_sources_follow_the_code_map():
    body = "\n".join(stimulus.code_sources(3, 20, 37, 1.2))
    held = {}
    for line in body.splitlines():
        if line.startswith("v"):
            name = line.split()[0][1:]
            held[name] = float(line.split("PWL(")[1].split()[-1].rstrip(")"))
    assert [held[f"dc{k}"] for k in range(9)] == [1.2 * b for b in codes.thermometer(3)]
    units, sign_i, sign_q = codes.interpolator_lines(20)
    assert [held[f"td{n}"] for n in range(16)] == [1.2 * u for u in units]
    assert (held["sdi"], held["sdq"]) == (1.2 * sign_i, 1.2 * sign_q)
    units, sign_i, sign_q = codes.interpolator_lines(36)
    assert [held[f"te{n}"] for n in range(16)] == [1.2 * u for u in units]
    assert (held["sei"], held["seq"]) == (1.2 * sign_i, 1.2 * sign_q)
    assert [held[f"vc{k}"] for k in range(6)] == [1.2, 0, 1.2, 0, 0, 1.2]
    with pytest.raises(codes.CodeError):
        stimulus.code_sources(10, 0, 0, 1.2)


def test_half_rate_streams_change_where_their_slots_change():
    bits = np.array([0, 1, 1, 1, 0, 0, 1, 0])
    edges = (-1.6e-9, -1.55e-9)
    initial, changes = stimulus.half_rate_changes(bits, 0, 1.2, edges)
    # even slots 0, 1, 0, 1: rising into slot 2, falling into 4, rising into 6
    assert initial == 0.0
    assert np.allclose(changes, [(stimulus.LAUNCH + 2 * stimulus.UI - 1.6e-9, 1.2),
                                 (stimulus.LAUNCH + 4 * stimulus.UI - 1.55e-9, 0.0),
                                 (stimulus.LAUNCH + 6 * stimulus.UI - 1.6e-9, 1.2)], rtol=0, atol=1e-15)
    initial, changes = stimulus.half_rate_changes(bits, 1, 1.2, edges)
    # odd slots 1, 1, 0, 0: one falling edge, into slot 5
    assert initial == 1.2
    assert np.allclose(changes, [(stimulus.LAUNCH + 5 * stimulus.UI - 1.55e-9, 0.0)], rtol=0, atol=1e-15)


def test_bench_inputs_ramp_up_with_the_supplies():
    assert stimulus.powered([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2)]) == [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2)]
    assert stimulus.powered([(0.0, 1.2), (1e-9, 1.2), (1.1e-9, 0.0)]) == \
        [(0.0, 0.0), (stimulus.POWER_UP, 1.2), (1e-9, 1.2), (1.1e-9, 0.0)]
    with pytest.raises(BenchError):
        stimulus.powered([(0.0, 1.2), (stimulus.POWER_UP / 2, 0.0)])
    assert stimulus.supply("tx", "VDD_TX", 1.14) == f"vtx VDD_TX 0 PWL(0.000000e+00 0 {stimulus.POWER_UP:.6e} 1.14)"
