"""Small stand-in for the lane model, used by the logic bench until model/lane_model.py lands."""

import numpy as np
from scipy.special import ndtr

UI = 500e-12
CODES = 64
SPREAD_PER_CODE = 14.4e-12
MODE_DELAY = 60e-12
LATENCY = 3.3 * UI
EDGE_SIGMA = 80e-12
RANDOM_JITTER = 1.5e-12
LOW_V = 0.55
SWING_V = 0.30
NOISE_V = 4e-3


class LaneModel:
    """Crossing times set by mode, channel skew and TX code; edges smoothed by a Gaussian step."""

    def __init__(self, mode_delay_s, spread_by_code):
        self.mode_delay_s = mode_delay_s
        self.spread_by_code = np.asarray(spread_by_code, dtype=float)

    @classmethod
    def from_blocks(cls, blocks, mode_delay_s=None):
        channel = (blocks or {}).get("channel", {})
        delay = mode_delay_s if mode_delay_s is not None else channel.get("mode_delay", MODE_DELAY)
        return cls(delay, SPREAD_PER_CODE * np.arange(10))

    def tau(self, code):
        return code * 2 * UI / CODES

    def latency_ui(self, code):
        return (LATENCY - self.tau(code)) / UI

    def vref(self, code):
        return LOW_V + SWING_V * (code + 0.5) / CODES

    def best_dc(self):
        return int(np.argmin(np.abs(self.spread_by_code - self.mode_delay_s)))

    def sample(self, victim_bits, neighbour_bits, dc, data_code, vref_code, rng):
        victim = np.asarray(victim_bits, dtype=float)
        neighbour = np.asarray(neighbour_bits, dtype=float)
        if victim.shape != neighbour.shape or victim.ndim != 1:
            raise ValueError("victim and neighbour bits must be one-dimensional and equal in length")
        count = victim.size

        # Transition n sits between bits n-1 and n
        step = np.diff(victim)
        moves_b = np.diff(neighbour)
        even = (step != 0) & (step == moves_b)
        odd = (step != 0) & (step == -moves_b)
        shift = np.zeros(count - 1)
        spread = self.spread_by_code[dc]
        shift[even] = (self.mode_delay_s - spread) / 2
        shift[odd] = -(self.mode_delay_s - spread) / 2
        crossing = (np.arange(1, count) * UI + LATENCY + shift
                    + RANDOM_JITTER * rng.standard_normal(count - 1))

        # Only the three transitions nearest an instant move its level
        instants = np.arange(count) * UI + self.tau(data_code)
        times = np.concatenate([instants, instants + UI / 2])
        nearest = np.rint((times - LATENCY) / UI).astype(int)
        level = victim[np.clip(nearest - 2, 0, count - 1)]
        for lag in (-1, 0, 1):
            index = nearest + lag
            inside = (index >= 1) & (index < count)
            index = np.clip(index, 1, count - 1)
            level = level + np.where(inside, step[index - 1] * ndtr((times - crossing[index - 1]) / EDGE_SIGMA), 0.0)
        volts = LOW_V + SWING_V * level + NOISE_V * rng.standard_normal(times.size)
        decided = (volts > self.vref(vref_code)).astype(np.int8)
        return decided[:count], decided[count:]
