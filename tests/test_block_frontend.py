import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError
from benches.stimulus import CLOCK_PERIOD, I_START, UI
from measure import MeasureError

VDD = 1.2
FIRST = 5
PAIRS = 40


def frequencies():
    return 1e7 * 10 ** (np.arange(161) / 40)


def test_bandwidth_of_one_pole():
    f = frequencies()
    gain = 2.4 / np.sqrt(1 + (f / 2.2e9) ** 2)
    assert bf.bandwidth_3db(f, gain) == pytest.approx(2.2e9, rel=5e-3)


def test_bandwidth_of_two_poles():
    f = frequencies()
    gain = 2.4 / np.abs((1 + 1j * f / 3e9) * (1 + 1j * f / 5e9))
    # |H| falls to 1/sqrt(2) where (1 + x^2 / 9)(1 + x^2 / 25) = 2, x in GHz
    x2 = (-(1 / 9 + 1 / 25) + np.sqrt((1 / 9 + 1 / 25) ** 2 + 4 / 225)) / (2 / 225)
    assert bf.bandwidth_3db(f, gain) == pytest.approx(np.sqrt(x2) * 1e9, rel=5e-3)


@pytest.mark.parametrize("case", ["flat", "not finite", "frequency falls", "zero gain", "two points"])
def test_bandwidth_refuses_a_bad_sweep(case):
    f = frequencies()
    gain = 2.4 / np.sqrt(1 + (f / 2.2e9) ** 2)
    if case == "flat":
        gain = np.full_like(f, 2.4)
    elif case == "not finite":
        gain[50] = np.nan
    elif case == "frequency falls":
        f = f[::-1]
    elif case == "zero gain":
        gain = gain * 0
    else:
        f, gain = f[:2], gain[:2]
    with pytest.raises(MeasureError):
        bf.bandwidth_3db(f, gain)


def aperture_waves(rising_aperture, falling_aperture, invert=False, resolve=None, doubled=None):
    """Data clock, data difference and Q of an ideal sampler that takes the difference at its clock
    edge plus the aperture of the edge's direction. resolve forces every decision to the new
    (True) or the old (False) value."""
    t = np.arange(0.0, I_START + (FIRST + 2 * PAIRS + 1) * CLOCK_PERIOD, 0.5e-12)
    clock = np.zeros_like(t)
    edges = I_START + np.arange(FIRST + 2 * PAIRS) * CLOCK_PERIOD
    for edge in edges:
        clock += VDD * np.clip((t - edge) / 30e-12 + 0.5, 0, 1) - VDD * np.clip((t - edge - UI) / 30e-12 + 0.5, 0, 1)
    crossings, difference = [], np.full_like(t, -0.35)
    for i in range(PAIRS):
        for k, direction in enumerate((1, -1)):
            at = edges[FIRST + 2 * i + k] - 40e-12 + (2 * i + k) * 1e-12
            crossings.append((at, direction))
            difference += direction * 0.35 * (1 + np.tanh((t - at) / 25e-12))
    if doubled is not None:
        at = edges[doubled] + 150e-12
        difference += 0.7 * ((t > at) & (t < at + 40e-12))
    q = np.zeros_like(t)
    for n, edge in enumerate(edges):
        if n < FIRST:
            continue
        at, direction = crossings[n - FIRST]
        aperture = rising_aperture if direction > 0 else falling_aperture
        new = direction > 0
        decision = (at < edge + aperture) == new if resolve is None else (new if resolve else not new)
        q[t >= edge + 100e-12] = VDD * (decision != invert)
    return t, clock, difference, q, edges[FIRST] - UI


@pytest.mark.parametrize("rising, falling", [(12.3e-12, 12.3e-12), (8.4e-12, 21.7e-12), (21.7e-12, 8.4e-12),
                                             (-6.2e-12, -2.5e-12)])
def test_sampler_aperture_known_answer(rising, falling):
    # edges of one direction lie 2 ps apart, so each point is within 1 ps
    t, clock, difference, q, begin = aperture_waves(rising, falling)
    points = bf.sampler_aperture(t, clock, difference, q, VDD, begin)
    assert points["rising"] == pytest.approx(rising, abs=1e-12)
    assert points["falling"] == pytest.approx(falling, abs=1e-12)
    assert points["mean"] == pytest.approx((rising + falling) / 2, abs=1e-12)


def test_sampler_aperture_refuses_a_swapped_sign():
    t, clock, difference, q, begin = aperture_waves(12e-12, 12e-12, invert=True)
    with pytest.raises(MeasureError, match="does not resolve"):
        bf.sampler_aperture(t, clock, difference, q, VDD, begin)


@pytest.mark.parametrize("resolve", [True, False])
def test_sampler_aperture_refuses_a_sampler_that_never_switches(resolve):
    t, clock, difference, q, begin = aperture_waves(12e-12, 12e-12, resolve=resolve)
    with pytest.raises(MeasureError, match="does not resolve"):
        bf.sampler_aperture(t, clock, difference, q, VDD, begin)


def test_sampler_aperture_refuses_a_second_data_crossing_at_a_clock_edge():
    t, clock, difference, q, begin = aperture_waves(12e-12, 12e-12, doubled=FIRST + 7)
    with pytest.raises(MeasureError, match="not one"):
        bf.sampler_aperture(t, clock, difference, q, VDD, begin)


def test_aperture_edges_slide_across_the_data_clock():
    edges = bf.aperture_edges()
    assert edges[0][0] > bf.frontend_ramp()[-1][0]
    steps = np.diff([(at - I_START) % CLOCK_PERIOD for at, _ in edges[1:]])
    assert np.allclose(steps, bf.APERTURE_STEP / 2)
    assert [level > 0 for _, level in edges[1:5]] == [True, False, True, False]


def test_read_sweep_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain capacitance\n 1e7 2.5 5e-14\n 1e8 2.4 4.9e-14\n")
    table = bf.read_sweep_table(path, "frequency", ["gain", "capacitance"])
    assert table["capacitance"][1] == pytest.approx(4.9e-14)
    path.write_text(" frequency gain capacitance\n 1e7 2.5 5e-14 0\n 1e8 2.4 4.9e-14 0\n")
    with pytest.raises(BenchError):
        bf.read_sweep_table(path, "frequency", ["gain", "capacitance"])
    path.write_text(" frequency capacitance gain\n 1e7 2.5 5e-14\n 1e8 2.4 4.9e-14\n")
    with pytest.raises(BenchError):
        bf.read_sweep_table(path, "frequency", ["gain", "capacitance"])
    with pytest.raises(BenchError):
        bf.read_sweep_table(tmp_path / "none.txt", "frequency", ["gain"])


def step_waves(delay, edges=8, t_step=0.2e-12):
    """A pad swinging through Vref one edge a clock, rising and falling in turn, and a preamp
    output that follows it `delay` later."""
    t = np.arange(0.0, (edges + 1) * 1e-9, t_step)
    centres = 0.5e-9 + 1e-9 * np.arange(edges)
    pad = np.full(t.size, -0.15)
    out = np.full(t.size, -0.35)
    for k, centre in enumerate(centres):
        sign = 1 if k % 2 == 0 else -1
        pad += sign * 0.15 * (1 + np.tanh((t - centre) / 30e-12))
        out += sign * 0.35 * (1 + np.tanh((t - centre - delay) / 40e-12))
    return t, pad, out


@pytest.mark.parametrize("delay", [37e-12, 74e-12])
def test_preamp_step_delay_known_answer(delay):
    t, pad, out = step_waves(delay)
    assert bf.preamp_step_delay(t, pad, out, 0.0) == pytest.approx(delay, abs=0.5e-12)


def test_preamp_step_delay_refuses_an_output_ahead_of_the_pad():
    t, pad, out = step_waves(-30e-12)
    with pytest.raises(MeasureError):
        bf.preamp_step_delay(t, pad, out, 0.0)


def test_preamp_step_delay_refuses_a_flat_output_or_too_few_edges():
    t, pad, out = step_waves(40e-12)
    with pytest.raises(MeasureError):
        bf.preamp_step_delay(t, pad, np.full(t.size, 0.2), 0.0)
    with pytest.raises(MeasureError):
        bf.preamp_step_delay(t, pad, out, t[-1] - 2e-9)
