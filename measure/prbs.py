"""PRBS7 (x^7 + x^6 + 1) patterns for the lane."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 from a 7-bit seed, oldest seed bit in bit 6."""
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed must be 1..127, got {seed}")
    if count < 0:
        raise MeasureError(f"bit count must not be negative, got {count}")

    # b[n] = b[n-7] xor b[n-6], the register shifting left
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


@dataclass(frozen=True)
class SentBits:
    """The bits sent on one line and the window of them that is counted."""

    bits: np.ndarray
    first: int
    count: int


def sent_bits(seed, periods=2, preamble=24, flush=24, start=0, length=None):
    """Return preamble, a window and a flush as one stream, the window from bit start of the sequence.

    The window is whole PRBS7 periods, or its first length bits when length is given.
    """
    if periods < 1 or preamble < 0 or flush < 0:
        raise MeasureError(f"bad pattern length: {periods} periods, preamble {preamble}, flush {flush}")
    if not 0 <= start < PERIOD:
        raise MeasureError(f"start must be 0 to {PERIOD - 1}, got {start}")
    count = periods * PERIOD if length is None else length
    if not 0 < count <= periods * PERIOD:
        raise MeasureError(f"window must be 1 to {periods * PERIOD} bits, got {length}")

    # The preamble and flush continue the same sequence, so the stream has no seam
    # and the lag search sees PRBS everywhere.
    period = prbs7(PERIOD, seed)
    index = (np.arange(-preamble, count + flush) + start) % PERIOD
    return SentBits(bits=period[index], first=preamble, count=count)


def period_positions(start, preamble, first, count):
    """Positions in the PRBS7 period of stream bits first to first + count - 1, for a stream whose
    window starts at bit start of the sequence after a preamble of preamble bits."""
    if not 0 <= start < PERIOD:
        raise MeasureError(f"start must be 0 to {PERIOD - 1}, got {start}")
    if preamble < 0 or first < 0 or count < 0:
        raise MeasureError(f"bad stream range: preamble {preamble}, bits {first} to {first + count - 1}")
    return frozenset(((np.arange(first, first + count) - preamble + start) % PERIOD).tolist())
