import numpy as np
import pytest

from measure import MeasureError
from measure.prbs import prbs7
from measure.sampling import clock_instants, sampling_offset
from test_measure_eye import pwl_bits

UI = 500e-12
LAUNCH = 9e-9
ARRIVAL = LAUNCH + 3.3 * UI
FIRST, COUNT = 8, 127
BITS = np.array(prbs7(FIRST + COUNT + 12, seed=0x35))

# Edge into bit k moved by the parity of k and the direction (ps). Parity 0's eye opens at +40
# and closes at 500 - 30 ps (centre 255 ps, 0.86 UI); parity 1's opens at +10 and closes at
# 500 - 20 ps (centre 245 ps, 0.94 UI).
SHIFT_PS = {(0, 1): 40.0, (0, 0): -20.0, (1, 1): 10.0, (1, 0): -30.0}
CENTRE_PS = {0: 255.0, 1: 245.0}
WIDTH_UI = {0: 0.86, 1: 0.94}


def eye_wave(bits=BITS, swing=0.2, scale=1.0):
    """Differential sampler input: +swing for a one, -swing for a zero, edges moved as SHIFT_PS."""
    edges = ARRIVAL + np.arange(len(bits)) * UI
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edges[k] += scale * SHIFT_PS[(k % 2, int(bits[k]))] * 1e-12
    return pwl_bits(np.where(bits == 1, swing, -swing), edges, threshold=0.0, ramp=0.2 * UI)


def instants_of(parity, offset_ps, jitter_ps=0.0):
    slots = np.arange(parity, len(BITS), 2)
    wobble = jitter_ps * np.where(np.arange(slots.size) % 2 == 0, 1.0, -1.0)
    return ARRIVAL + slots * UI + (CENTRE_PS[parity] + offset_ps + wobble) * 1e-12


def measured(t, v, instants):
    return sampling_offset(t, v, 0.0, BITS, FIRST, COUNT, instants, UI, LAUNCH)


@pytest.mark.parametrize("parity, offset_ps", [(0, 37.0), (1, -61.0), (0, -128.0), (1, 120.0)])
def test_known_offset_and_parity(parity, offset_ps):
    t, v = eye_wave()
    found = measured(t, v, instants_of(parity, offset_ps, jitter_ps=3.0))
    assert found.parity == parity
    assert found.offset_s * 1e12 == pytest.approx(offset_ps, abs=0.2)
    assert found.width_ui == pytest.approx(WIDTH_UI[parity], abs=1e-3)
    assert found.instants >= COUNT // 2 - 1


def test_each_parity_has_its_own_centre():
    # The same instants measured against the other parity's centre would read 10 ps off
    t, v = eye_wave()
    even = measured(t, v, instants_of(0, 0.0))
    odd = measured(t, v, instants_of(1, 0.0))
    assert even.offset_s == pytest.approx(0.0, abs=0.2e-12)
    assert odd.offset_s == pytest.approx(0.0, abs=0.2e-12)
    assert (even.centre_ui - odd.centre_ui) * UI == pytest.approx(10e-12, abs=0.2e-12)


def test_offset_is_wrapped_into_half_a_ui():
    # Instants one UI after the even bits' centres sit on the odd bits, 10 ps late
    t, v = eye_wave()
    found = measured(t, v, instants_of(0, 500.0))
    assert found.parity == 1
    assert found.offset_s * 1e12 == pytest.approx(10.0, abs=0.2)


def test_a_late_waveform_moves_the_offset_the_other_way():
    t, v = eye_wave()
    found = measured(t + 50e-12, v, instants_of(0, 0.0))
    assert found.offset_s * 1e12 == pytest.approx(-50.0, abs=0.2)


def test_instants_of_both_parities_fail():
    t, v = eye_wave()
    both = np.sort(np.concatenate((instants_of(0, 0.0), instants_of(1, 0.0))))
    with pytest.raises(MeasureError, match="one a clock"):
        measured(t, v, both)


def test_instants_with_a_clock_missing_fail():
    t, v = eye_wave()
    instants = instants_of(0, 0.0)
    with pytest.raises(MeasureError, match="one a clock"):
        measured(t, v, np.delete(instants, 20))


def test_instants_that_wander_between_parities_fail():
    t, v = eye_wave()
    instants = instants_of(0, 0.0)
    instants[30:] += np.arange(instants.size - 30) * 0.1 * UI
    with pytest.raises(MeasureError):
        measured(t, v, instants)


@pytest.mark.parametrize("instants", [np.array([]), np.array([ARRIVAL + 20 * UI]), np.array([np.nan, 1e-9])])
def test_missing_or_garbled_instants_fail(instants):
    t, v = eye_wave()
    with pytest.raises(MeasureError):
        measured(t, v, instants)


def test_instants_outside_the_window_fail():
    t, v = eye_wave()
    with pytest.raises(MeasureError):
        measured(t, v, instants_of(0, 0.0) + 400 * UI)


def test_flat_waveform_fails():
    t, v = eye_wave()
    with pytest.raises(MeasureError):
        measured(t, np.full_like(v, 0.2), instants_of(0, 0.0))


def test_glitch_inside_a_bit_fails():
    t, v = eye_wave()
    run = next(k for k in range(FIRST + 10, FIRST + COUNT) if BITS[k] == BITS[k - 1] == BITS[k + 1])
    middle = ARRIVAL + (run + 0.5) * UI
    level = 0.2 if BITS[run] else -0.2
    keep = np.abs(t - middle) > 20e-12
    t, v = t[keep], v[keep]
    where = np.searchsorted(t, middle)
    t = np.insert(t, where, middle + np.array([-20e-12, 0.0, 20e-12]))
    v = np.insert(v, where, [level, -level, level])
    with pytest.raises(MeasureError, match="crossings"):
        measured(t, v, instants_of(0, 0.0))


def test_waveform_with_a_value_that_is_not_finite_fails():
    t, v = eye_wave()
    v = v.copy()
    v[500] = np.nan
    with pytest.raises(MeasureError):
        measured(t, v, instants_of(0, 0.0))


def square_clock(rises, period=2 * UI, step=5e-12, vdd=1.2, ramp=40e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    t = np.arange(0.0, rises[-1] + period, step)
    return t, np.interp(t, *zip(*corners))


def test_clock_instants_are_rising_crossings_plus_the_aperture():
    rises = 2e-9 + np.arange(20) * 2 * UI
    t, clock = square_clock(rises)
    instants = clock_instants(t, clock, 0.6, 35e-12)
    assert instants.size == rises.size
    assert instants == pytest.approx(rises + 35e-12, abs=0.1e-12)


@pytest.mark.parametrize("clock", [None, "flat", "nan"])
def test_missing_flat_or_garbled_clock_fails(clock):
    t = np.arange(0.0, 20e-9, 5e-12)
    wave = {None: None, "flat": np.full_like(t, 0.6 + 1e-3), "nan": np.where(t > 5e-9, np.nan, 0.0)}[clock]
    with pytest.raises(MeasureError):
        clock_instants(t, wave, 0.6, 35e-12)


@pytest.mark.parametrize("aperture", [float("nan"), None, "35p"])
def test_clock_needs_an_aperture(aperture):
    rises = 2e-9 + np.arange(4) * 2 * UI
    t, clock = square_clock(rises)
    with pytest.raises(MeasureError):
        clock_instants(t, clock, 0.6, aperture)
