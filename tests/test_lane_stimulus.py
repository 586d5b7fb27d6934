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


def clock_wave(expression, t):
    return eval(expression, {"__builtins__": {}}, {"time": t, "min": np.minimum, "tanh": np.tanh, "sin": np.sin})


def crossings(t, v, level):
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    times = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return times[above[k + 1]], times[~above[k + 1]]


def test_clock_rises_at_period_and_falls_half_way():
    t = np.linspace(0, 3e-9, 300001)
    v = clock_wave(stimulus.clock_expression(1.2, 0.5e-9, 1e-9, 50e-12), t)
    rising, falling = crossings(t, v, 0.6)
    assert np.allclose(rising, [0.5e-9, 1.5e-9, 2.5e-9], atol=0.1e-12)
    assert np.allclose(falling, [1.0e-9, 2.0e-9], atol=0.1e-12)
    assert abs(v[t < 0.4e-9]).max() < 1e-3
    assert abs(v[t > 0.4e-9].min()) < 1e-3 and abs(v.max() - 1.2) < 1e-3


def test_clock_edge_has_the_ramp_20_80_time():
    t = np.linspace(1.3e-9, 1.7e-9, 400001)
    for ramp in (50e-12, 100e-12):
        v = clock_wave(stimulus.clock_expression(1.2, 0.5e-9, 1e-9, ramp), t)
        rise = crossings(t, v, 0.96)[0][0] - crossings(t, v, 0.24)[0][0]
        assert abs(rise - 0.6 * ramp) < 0.2e-12


def test_clock_refuses_a_ramp_that_does_not_fit():
    for ramp in (0.0, -50e-12, 0.6e-9):
        with pytest.raises(BenchError):
            stimulus.clock_expression(1.2, 0.5e-9, 1e-9, ramp)


def test_q_clock_follows_i_by_a_quarter_period_behind_the_source_impedance():
    lines = stimulus.tx_clock_sources(1.2)
    t = np.linspace(0, 2e-9, 200001)
    waves = {line.split()[1]: clock_wave(line.split("v=", 1)[1], t) for line in lines if line.startswith("b")}
    i_rise, q_rise = crossings(t, waves["iin"], 0.6)[0], crossings(t, waves["qin"], 0.6)[0]
    assert np.allclose(q_rise - i_rise, stimulus.UI / 2, atol=0.1e-12)
    assert f"rii iin I_IN {stimulus.CLOCK_SOURCE_OHMS}" in lines
    assert f"rqi qin Q_IN {stimulus.CLOCK_SOURCE_OHMS}" in lines


def test_words_change_half_way_between_loads():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0,  0, 0, 0, 0, 0, 0, 0, 1,  1, 0, 0, 0, 0, 0, 0, 1])
    initial, changes = stimulus.word_changes(bits, 1.2, 0)
    assert initial == 1.2
    assert changes[0] == pytest.approx((stimulus.WORD_LOAD + 2e-9, 0.0))
    assert changes[1] == pytest.approx((stimulus.WORD_LOAD + 6e-9, 1.2))
    initial, changes = stimulus.word_changes(bits, 1.2, 7)
    assert initial == 0.0 and changes[1][1] == 1.2


def test_launch_is_seven_clocks_after_the_first_rise():
    # Six clocks through the divider and the 8:2 tree, one more for the retiming on QB
    assert stimulus.LAUNCH - stimulus.FIRST_RISE == pytest.approx(7e-9)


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


def test_smooth_source_crosses_mid_ramp_with_the_ramp_20_80_time():
    points = stimulus.powered(stimulus.level_points(1.2, [(1e-9, 0.0), (2e-9, 1.2)], 83e-12))
    expression = stimulus.smooth(points)
    t = np.linspace(0, 3e-9, 300001)
    v = clock_wave(expression, t)
    rising, falling = crossings(t, v, 0.6)
    assert np.allclose(falling, [1e-9], atol=0.1e-12) and np.allclose(rising, [0.2e-9, 2e-9], atol=0.1e-12)
    assert v[0] == 0.0 and abs(v[(t > 0.4e-9) & (t < 0.8e-9)] - 1.2).max() < 1e-4
    fall = crossings(t, v, 0.24)[1][0] - crossings(t, v, 0.96)[1][0]
    assert abs(fall - 0.6 * 83e-12) < 0.2e-12


def test_smooth_source_refuses_garbled_points():
    for points in ([], [(0.0, 0.0), (0.0, 1.2)], [(1e-9, 0.0), (0.5e-9, 1.2)],
                   [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2), (1.2e-9, 0.0)]):
        with pytest.raises(BenchError):
            stimulus.smooth(points)


def test_only_inputs_that_change_after_power_up_get_smooth_sources():
    held = stimulus.held("rst", "RST", 1.2)
    assert held[0].startswith("vrst srst 0 PWL(")
    moving = stimulus.driven("rst", "RST", stimulus.level_points(0.0, [(2e-9, 1.2)], 83e-12))
    assert moving[0].startswith("brst srst 0 v=") and "PWL" not in moving[0]
    assert moving[1] == f"rrst srst RST {stimulus.SOURCE_OHMS}"
    t = np.array([1.85e-9, 2e-9, 2.15e-9])
    assert np.allclose(clock_wave(moving[0].split("v=", 1)[1], t), [0.0, 0.6, 1.2], atol=1e-3)
