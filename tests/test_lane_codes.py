import numpy as np
import pytest

from benches import lane_codes
from benches.runner import BenchError


def test_checked_codes():
    assert lane_codes.checked({"dc": 3, "pc": 17.0, "vc": np.int64(40), "state": "READY"}) == \
        {"dc": 3, "pc": 17, "vc": 40}
    for bad in ({"dc": 10, "pc": 0, "vc": 0}, {"dc": 3, "pc": 64, "vc": 0}, {"dc": 3, "pc": 0, "vc": -1},
                {"dc": 3, "pc": 2.5, "vc": 0}, {"dc": True, "pc": 0, "vc": 0}, {"pc": 0, "vc": 0}):
        with pytest.raises(BenchError):
            lane_codes.checked(bad)


def test_nearest_phase_modulo_one_ui():
    times = np.arange(64) * 1e-9 / 64 + 80e-12
    assert lane_codes.nearest_phase(times, 80e-12 + 125e-12) in (8, 40)
    assert lane_codes.nearest_phase(times[::-1], 80e-12 + 125e-12) in (63 - 8, 63 - 40)
    # 5 ps before code 0, which is nearer than code 31 (10.6 ps after it, modulo one UI)
    assert lane_codes.nearest_phase(times, 75e-12) in (0, 32)
    with pytest.raises(BenchError):
        lane_codes.nearest_phase(times[:10], 0.0)
    times[5] = np.nan
    with pytest.raises(BenchError):
        lane_codes.nearest_phase(times, 0.0)


def test_nearest_level():
    vref = 0.65 + np.arange(64) * 0.55 / 63
    assert lane_codes.nearest_level(vref, 0.96) == 36
    assert lane_codes.nearest_level(vref[::-1], 0.96) == 27
    with pytest.raises(BenchError):
        lane_codes.nearest_level(vref[:10], 0.96)
