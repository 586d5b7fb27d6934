"""Pass rules of the logic bench's training cases."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import training  # noqa: E402


class Latency:
    """The model's latency in miniature: two bits below code 32, one from there, and two
    fewer for every whole turn."""

    def latency_ui(self, code):
        turns, code = divmod(code, 64)
        return (1 if code >= 32 else 2) - 2 * turns


def outcome(**changes):
    result = {"state": "READY", "timed_out": 0, "timed_out_state": "CLOCKS", "verify_errors": 0,
              "errors_a": 0, "errors_b": 0, "dc": 3, "best_dc": 3, "delay_a": 0, "delay_b": 0,
              "unwrapped_a": 40, "unwrapped_b": 40}
    result.update(changes)
    return result


def test_trained_case_passes():
    assert logic.judge({"name": "nominal"}, outcome(), Latency()) == []
    assert logic.judge({"name": "nominal"}, outcome(dc=4), Latency()) == []


def test_code_two_away_fails_either_side():
    assert logic.judge({"name": "nominal"}, outcome(dc=5), Latency())
    assert logic.judge({"name": "nominal"}, outcome(dc=1), Latency())


def test_errors_and_state_fail():
    assert logic.judge({"name": "n"}, outcome(errors_b=1), Latency())
    assert logic.judge({"name": "n"}, outcome(verify_errors=3), Latency())
    assert logic.judge({"name": "n"}, outcome(state="VERIFY"), Latency())
    assert logic.judge({"name": "n"}, outcome(state="TIMED_OUT", timed_out=1), Latency())


def test_alignment_delays():
    case = {"name": "apart", "offset_b": 8}
    assert logic.judge(case, outcome(delay_b=8), Latency()) == []
    assert logic.judge(case, outcome(delay_b=0), Latency()) == []     # a whole byte of framing
    assert logic.judge(case, outcome(delay_b=7), Latency())
    assert logic.judge(case, outcome(delay_a=1), Latency())
    # Lane A's clock a UI earlier decides an older bit, so B is nine bits ahead
    assert logic.judge(case, outcome(delay_b=9, unwrapped_a=10), Latency()) == []
    assert logic.judge(case, outcome(delay_b=8, unwrapped_a=10), Latency())


def test_alignment_across_a_turn():
    # A turned once: it decides bits two later than at the same code unturned
    case = {"name": "apart", "offset_b": 8}
    assert logic.judge(case, outcome(delay_b=7, unwrapped_a=80), Latency()) == []
    assert logic.judge(case, outcome(delay_b=9, unwrapped_a=80), Latency())


def test_over_range_needs_the_search_time_out():
    case = {"name": "over", "over_range": True}
    assert logic.judge(case, outcome(state="TIMED_OUT", timed_out=1, timed_out_state="CODE_SEARCH"),
                       Latency()) == []
    assert logic.judge(case, outcome(state="TIMED_OUT", timed_out=1, timed_out_state="CDR_LOCK"), Latency())
    assert logic.judge(case, outcome(), Latency())


def test_garbled_outcome_fails():
    with pytest.raises(KeyError):
        logic.judge({"name": "n"}, {"state": "READY"}, Latency())


def test_plain_blocks():
    blocks = {"interp": {"latency": np.arange(3) * 1e-12}, "vref": [np.float64(0.5)]}
    assert training.plain(blocks) == {"interp": {"latency": [0.0, 1e-12, 2e-12]}, "vref": [0.5]}


def test_trace_plot_needs_rows(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.plot_trace(tmp_path / "trace.png", [[0, 1, 0, 0, 0, 0, 32]], pair=0)
