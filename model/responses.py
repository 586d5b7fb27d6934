"""Step responses of line A at its receiver pad and sampler input, from the coupled channel and the block figures."""

from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
import skrf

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
    """Line A at one node (receiver pad or sampler input) for one whole-swing edge of line A
    (self) and of line B (cross).

    A rising table rises from zero to the swing at the node; a falling edge is the negative of
    its falling table. Even-mode transitions see self + cross, odd-mode ones self - cross, and
    static ones self alone.
    """

    self_rise: StepTable
    self_fall: StepTable
    cross_rise: StepTable
    cross_fall: StepTable
    stack: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        # The four tables as rows (self fall, self rise, cross fall, cross rise) of one grid
        tables = (self.self_fall, self.self_rise, self.cross_fall, self.cross_rise)
        first = tables[0]
        if any(t.start != first.start or t.spacing != first.spacing or t.values.size != first.values.size
               for t in tables):
            raise ResponseError("response tables must share one time grid")
        object.__setattr__(self, "stack", (first.start, first.spacing, np.stack([t.values for t in tables])))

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

    def lookup(self, row, x):
        """Values of table `row` (0 self fall, 1 self rise, 2 cross fall, 3 cross rise) at x."""
        start, spacing, values = self.stack
        last = values.shape[1] - 1
        position = np.clip((x - start) / spacing, 0.0, last - 1e-9)
        index = position.astype(np.int64)
        fraction = position - index
        low = values[row, index]
        return low + (values[row, index + 1] - low) * fraction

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
# termination), so the even and odd modes stay uncoupled. Each mode is a two-port of S
# parameters (50 ohm reference) made from the line's mode chain matrix and the pad shunts,
# and a Thevenin source behind R_s into R_rx sees
#
#   H = V_rx / V_s = S21 (1 - G_s)(1 + G_rx) / (2 ((1 - S11 G_s)(1 - S22 G_rx) - S12 S21 G_s G_rx))
#
# with G = (R - 50) / (R + 50) at each end.

REFERENCE_OHMS = 50.0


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


def mode_network(chain, f, pad_farads):
    """S parameters of one mode of the line between its two pad shunts."""
    frequency = skrf.Frequency.from_f(f, unit="hz")
    line = skrf.Network(frequency=frequency, s=skrf.network.a2s(chain, REFERENCE_OHMS), z0=REFERENCE_OHMS)
    pad = skrf.media.DefinedGammaZ0(frequency=frequency, z0=REFERENCE_OHMS).shunt_capacitor(pad_farads)
    return pad ** line ** pad


def mode_transfer(chain, f, source_ohms, load_ohms, pad_farads):
    s = mode_network(chain, f, pad_farads).s
    g_source = (source_ohms - REFERENCE_OHMS) / (source_ohms + REFERENCE_OHMS)
    g_load = (load_ohms - REFERENCE_OHMS) / (load_ohms + REFERENCE_OHMS)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return (s21 * (1 - g_source) * (1 + g_load)
            / (2 * ((1 - s11 * g_source) * (1 - s22 * g_load) - s12 * s21 * g_source * g_load)))


def front_end_transfer(f, delay, bandwidth):
    """The receiver front end from its pad to the sampler input, at unity DC gain.

    One pole at `bandwidth` and a pure delay T0 that makes up the rest of the measured
    low-frequency group delay: H = exp(-j 2 pi f T0) / (1 + j f / bandwidth), with
    T0 = delay - 1 / (2 pi bandwidth), held at zero when the pole alone is slower.
    """
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise ResponseError(f"front-end bandwidth {bandwidth!r} must be positive")
    if not (np.isfinite(delay) and delay >= 0):
        raise ResponseError(f"front-end delay {delay!r} must be zero or more")
    pure = max(0.0, delay - 1.0 / (2 * np.pi * bandwidth))
    f = np.asarray(f, dtype=float)
    return np.exp(-2j * np.pi * f * pure) / (1 + 1j * f / bandwidth)


def pure_delay(step_delay, bandwidth, ramp):
    """Pure delay that, behind one pole at `bandwidth`, puts the mid-level crossing of a linear
    0-100 % ramp of duration `ramp` step_delay after the input's own; zero when the pole alone is
    slower."""
    if not (np.isfinite(bandwidth) and bandwidth > 0 and np.isfinite(ramp) and ramp > 0):
        raise ResponseError(f"front-end bandwidth {bandwidth!r} and ramp {ramp!r} must be positive")
    if not (np.isfinite(step_delay) and step_delay >= 0):
        raise ResponseError(f"front-end step delay {step_delay!r} must be zero or more")
    tau = 1.0 / (2 * np.pi * bandwidth)
    t = np.linspace(-ramp / 2, ramp / 2 + 20 * tau, 200001)
    since = t + ramp / 2
    during = (since - tau * (1 - np.exp(-since / tau))) / ramp
    after = 1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-since / tau)
    output = np.where(since <= ramp, during, after)
    crossing = float(np.interp(0.5, output, t))
    return max(0.0, step_delay - crossing)


def transfer_step(transfer, ramp, height, front_end=None):
    """Step response of a transfer to a source ramp of `ramp` (0-100 %) centred on t = 0.

    front_end, when given as (delay, bandwidth), adds the receiver front end behind the pad.
    """
    f = fft_frequencies()
    spacing = FFT_PERIOD / FFT_POINTS
    if front_end is not None:
        transfer = transfer * front_end_transfer(f, *front_end)
    spectrum = np.zeros(FFT_POINTS // 2 + 1, dtype=complex)
    spectrum[:f.size] = transfer * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * LEAD)
    step = np.cumsum(np.fft.irfft(spectrum, FFT_POINTS)) * height
    keep = int(round((LEAD + SPAN) / spacing))
    return StepTable(-LEAD, spacing, step[:keep].copy())


def channel_modes(source_ohms, load_ohms, pad_farads, ramp, height, front_end=None):
    """Even and odd steps at the far pad for a Thevenin step of `height` volts behind source_ohms,
    or at the sampler input when front_end gives the receiver's (delay, bandwidth)."""
    f = fft_frequencies()
    even, odd = mode_chains()
    return tuple(transfer_step(mode_transfer(chain, f, source_ohms, load_ohms, pad_farads), ramp, height,
                               front_end)
                 for chain in (even, odd))
