import numpy as np
import pytest

from measure import MeasureError
from measure.prbs import PERIOD, period_positions, prbs7, sent_bits


def test_prbs7_period_and_balance():
    bits = prbs7(3 * PERIOD, seed=0x41)
    assert np.array_equal(bits[PERIOD:2 * PERIOD], bits[:PERIOD])
    assert all(not np.array_equal(np.roll(bits[:PERIOD], shift), bits[:PERIOD]) for shift in range(1, PERIOD))
    assert bits[:PERIOD].sum() == 64


def test_prbs7_follows_its_polynomial():
    bits = prbs7(400, seed=0x13).astype(int)
    n = np.arange(7, 400)
    assert np.array_equal(bits[n], bits[n - 7] ^ bits[n - 6])


def test_prbs7_runs():
    period = prbs7(PERIOD, seed=1)
    cyclic = np.concatenate((period, period))
    longest = {0: 0, 1: 0}
    run = 1
    for previous, bit in zip(cyclic[:-1], cyclic[1:]):
        run = run + 1 if bit == previous else 1
        longest[bit] = max(longest[bit], run)
    assert longest == {0: 6, 1: 7}


def test_seeds_give_shifted_sequences():
    first = prbs7(PERIOD, seed=1)
    second = prbs7(PERIOD, seed=0x55)
    assert not np.array_equal(first, second)
    assert any(np.array_equal(np.roll(first, shift), second) for shift in range(PERIOD))


@pytest.mark.parametrize("seed", [0, 128, -3])
def test_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        prbs7(10, seed)


def test_sent_bits_layout():
    sent = sent_bits(seed=0x2A, periods=2, preamble=20, flush=30)
    period = prbs7(PERIOD, seed=0x2A)
    assert len(sent.bits) == 20 + 254 + 30
    assert (sent.first, sent.count) == (20, 254)
    assert np.array_equal(sent.bits[20:274], np.tile(period, 2))
    assert np.array_equal(sent.bits[:20], period[-20:])
    assert np.array_equal(sent.bits[274:], period[:30])


def test_sent_bits_needs_a_period():
    with pytest.raises(MeasureError):
        sent_bits(seed=1, periods=0)


def test_sent_bits_from_a_later_start():
    period = prbs7(PERIOD, seed=0x2A)
    sent = sent_bits(seed=0x2A, periods=1, preamble=8, flush=8, start=64)
    assert np.array_equal(sent.bits[8:8 + PERIOD], np.roll(period, -64))
    assert np.array_equal(sent.bits[:8], period[56:64])
    assert np.array_equal(sent.bits[-8:], period[64:72])
    with pytest.raises(MeasureError):
        sent_bits(seed=0x2A, periods=1, start=PERIOD)


def test_sent_bits_window_shorter_than_a_period():
    period = prbs7(PERIOD, seed=0x2A)
    sent = sent_bits(seed=0x2A, periods=1, preamble=8, flush=8, start=100, length=88)
    assert (sent.first, sent.count, len(sent.bits)) == (8, 88, 104)
    assert np.array_equal(sent.bits[8:96], np.roll(period, -100)[:88])
    assert np.array_equal(sent.bits[96:], np.roll(period, -100)[88:96])
    for length in (0, PERIOD + 1):
        with pytest.raises(MeasureError):
            sent_bits(seed=0x2A, periods=1, length=length)


def test_period_positions_of_a_stream_range():
    # preamble of 8 before a window from bit 100: stream bit 8 is sequence bit 100
    assert period_positions(100, 8, 8, 30) == frozenset(list(range(100, PERIOD)) + [0, 1, 2])
    assert period_positions(0, 8, 0, 8) == frozenset(range(119, PERIOD))
    assert period_positions(0, 8, 8, 10) == frozenset(range(10))
    assert len(period_positions(0, 8, 0, 143)) == PERIOD
    assert period_positions(5, 0, 0, 0) == frozenset()


def test_period_positions_refuses_a_bad_range():
    for args in ((PERIOD, 8, 0, 10), (-1, 8, 0, 10), (0, -1, 0, 10), (0, 8, -3, 10), (0, 8, 0, -1)):
        with pytest.raises(MeasureError):
            period_positions(*args)
