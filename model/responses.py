"""Step responses of line A at its receiver pad, from the coupled channel and the block figures."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from model import channel as board

# FFT grid: 32 ns period, about 0.5 ps a sample. The ladder's 2 mm sections cut off near
# 27 GHz, so the transfer is evaluated to 100 GHz and taken as zero above.
FFT_POINTS = 1 << 16
FFT_PERIOD = 32e-9
TRANSFER_LIMIT = 100e9
LEAD = 1e-9
SPAN = 12e-9


class ResponseError(ValueError):
    """A response that cannot be built from the figures it was given."""


@dataclass(frozen=True)
class StepTable:
    """A step response sampled on a uniform grid, flat before its first and after its last sample."""

    start: float
    spacing: float
    values: np.ndarray

    def __call__(self, x):
        position = (np.asarray(x, dtype=float) - self.start) / self.spacing
        last = self.values.size - 1
        position = np.clip(position, 0.0, last)
        index = np.minimum(position.astype(np.int64), last - 1)
        fraction = position - index
        return self.values[index] * (1.0 - fraction) + self.values[index + 1] * fraction

    @property
    def final(self):
        return float(self.values[-1])

    @property
    def times(self):
        return self.start + self.spacing * np.arange(self.values.size)

    def shifted(self, delay):
        """The same step `delay` seconds later, on the same grid."""
        return StepTable(self.start, self.spacing, self(self.times - delay))

    def crossing(self, fraction=0.5):
        """First time the step passes the given fraction of its final value."""
        level = fraction * self.final
        above = self.values >= level if self.final > 0 else self.values <= level
        index = int(np.argmax(above))
        if not above[index] or index == 0:
            raise ResponseError("the step never crosses its mid-level inside the table")
        v0, v1 = self.values[index - 1], self.values[index]
        return float(self.times[index - 1] + (level - v0) / (v1 - v0) * self.spacing)


def ramp_step(start, spacing, count, centre, duration, height=1.0):
    """A linear 0-100 % ramp of the given duration centred on `centre`, as a table."""
    t = start + spacing * np.arange(count)
    return StepTable(start, spacing, height * np.clip((t - centre) / duration + 0.5, 0.0, 1.0))


@dataclass(frozen=True)
class Responses:
    """Line A's receiver pad for one whole-swing edge of line A (self) and of line B (cross).

    A rising table rises from zero to the swing at the pad; a falling edge is the negative of
    its falling table. Even-mode transitions see self + cross, odd-mode ones self - cross, and
    static ones self alone.
    """

    self_rise: StepTable
    self_fall: StepTable
    cross_rise: StepTable
    cross_fall: StepTable

    @classmethod
    def from_modes(cls, even_rise, odd_rise, even_fall, odd_fall):
        def half(first, second, sign):
            if first.start != second.start or first.spacing != second.spacing or first.values.size != second.values.size:
                raise ResponseError("mode steps must share one time grid")
            return StepTable(first.start, first.spacing, (first.values + sign * second.values) / 2.0)

        return cls(half(even_rise, odd_rise, 1), half(even_fall, odd_fall, 1),
                   half(even_rise, odd_rise, -1), half(even_fall, odd_fall, -1))

    @property
    def swing(self):
        return self.self_rise.final

    def stacked(self):
        """The four tables as rows (self fall, self rise, cross fall, cross rise) of one grid."""
        tables = (self.self_fall, self.self_rise, self.cross_fall, self.cross_rise)
        first = tables[0]
        if any(t.start != first.start or t.spacing != first.spacing or t.values.size != first.values.size
               for t in tables):
            raise ResponseError("response tables must share one time grid")
        return first.start, first.spacing, np.stack([t.values for t in tables])

    def lookup(self, row, x):
        """Values of table `row` (see stacked) at x, both arrays of one shape."""
        if not hasattr(self, "_stack"):
            object.__setattr__(self, "_stack", self.stacked())
        start, spacing, values = self._stack
        last = values.shape[1] - 1
        position = np.clip((x - start) / spacing, 0.0, last)
        index = np.minimum(position.astype(np.int64), last - 1)
        fraction = position - index
        return values[row, index] * (1.0 - fraction) + values[row, index + 1] * fraction

    def pulses(self, ui, rise=True):
        """Even, static and odd pulse responses of one UI, on the tables' grid."""
        own = self.self_rise if rise else self.self_fall
        cross = self.cross_rise if rise else self.cross_fall
        t = own.times
        pulse = {}
        for mode, sign in (("even", 1), ("static", 0), ("odd", -1)):
            step = own(t) + sign * cross(t)
            pulse[mode] = step - (own(t - ui) + sign * cross(t - ui))
        return t, pulse


# Channel transfer
#
# Every port of the pair carries the same single-ended parts (source, pad capacitance,
# termination), so the even and odd modes stay uncoupled and each is one two-port with
# the line's mode chain matrix in the middle:
#
#   H = V_rx / V_source = 1 / (alpha (1 + R_s Y_tx) + R_s beta),
#   alpha = A + B Y_rx,  beta = C + D Y_rx,  Y_tx = jwC_pad,  Y_rx = 1/R_rx + jwC_pad

@lru_cache(maxsize=2)
def dq_channel():
    return board.Channel(board.DQ_PAIR)


def fft_frequencies():
    spacing = FFT_PERIOD / FFT_POINTS
    count = int(TRANSFER_LIMIT * FFT_PERIOD) + 1
    return np.arange(count) / (FFT_POINTS * spacing)


@lru_cache(maxsize=2)
def mode_chains():
    channel = dq_channel()
    return tuple(channel.mode_chains(fft_frequencies(), sections=board.section_count(channel.pair)))


def mode_transfer(chain, f, source_ohms, load_ohms, pad_farads):
    w = 2.0 * np.pi * f
    y_tx = 1j * w * pad_farads
    y_rx = 1.0 / load_ohms + 1j * w * pad_farads
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    alpha = a + b * y_rx
    beta = c + d * y_rx
    return 1.0 / (alpha * (1.0 + source_ohms * y_tx) + source_ohms * beta)


def transfer_step(transfer, ramp, height):
    """Step response of a transfer to a source ramp of `ramp` (0-100 %) centred on t = 0."""
    f = fft_frequencies()
    spacing = FFT_PERIOD / FFT_POINTS
    spectrum = np.zeros(FFT_POINTS // 2 + 1, dtype=complex)
    spectrum[:f.size] = transfer * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * LEAD)
    step = np.cumsum(np.fft.irfft(spectrum, FFT_POINTS)) * height
    keep = int(round((LEAD + SPAN) / spacing))
    return StepTable(-LEAD, spacing, step[:keep].copy())


def channel_modes(source_ohms, load_ohms, pad_farads, ramp, height):
    """Even and odd steps at the far pad for a Thevenin step of `height` volts behind source_ohms."""
    f = fft_frequencies()
    even, odd = mode_chains()
    return tuple(transfer_step(mode_transfer(chain, f, source_ohms, load_ohms, pad_farads), ramp, height)
                 for chain in (even, odd))
