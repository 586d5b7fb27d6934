"""Pass rules of the logic bench's training cases."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import training  # noqa: E402
from checks import CheckError  # noqa: E402


class Latency:
    """The model's latency in miniature: two bits below code 32, one from there, and two
    fewer for every whole turn."""

    def latency_ui(self, code):
        turns, code = divmod(code, 64)
        return (1 if code >= 32 else 2) - 2 * turns


def outcome(**changes):
    result = {"state": "READY", "timed_out": 0, "timed_out_state": "CLOCKS", "verify_errors": 0,
              "errors_a": 0, "errors_b": 0, "dc": 3, "best_dc": 3, "delay_a": 0, "delay_b": 0,
              "unwrapped_a": 40, "unwrapped_b": 40, "aligned_starts": [26, 26], "restarted": False,
              "host_problems": [], "step_violations": {"lines": 0, "vref": 0, "dc": 0}}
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


def test_aligned_words_must_start_on_the_same_bit():
    case = {"name": "apart", "offset_b": 8}
    # A whole byte out passes the latency check, never the words
    assert logic.judge(case, outcome(delay_b=8, aligned_starts=[26, 34]), Latency())
    assert logic.judge(case, outcome(delay_b=8, aligned_starts=[34, 26]), Latency())
    assert logic.judge(case, outcome(delay_b=8, aligned_starts=[1, 126]), Latency())
    assert logic.judge(case, outcome(delay_b=8, aligned_starts=[0, 0]), Latency()) == []
    assert logic.judge(case, outcome(delay_b=8, aligned_starts=None), Latency())


def test_step_violations_and_restart_fail():
    steps = {"lines": 0, "vref": 1, "dc": 0}
    assert logic.judge({"name": "n"}, outcome(step_violations=steps), Latency())
    steps = {"lines": 2, "vref": 0, "dc": 0}
    assert logic.judge({"name": "over", "over_range": True},
                       outcome(state="TIMED_OUT", timed_out=1, timed_out_state="CODE_SEARCH",
                               step_violations=steps), Latency())
    assert logic.judge({"name": "r", "restart": True}, outcome(), Latency())
    assert logic.judge({"name": "r", "restart": True}, outcome(restarted=True), Latency()) == []


def test_unfinished_pair_fails():
    result = {"state": "UNFINISHED", "host_problems": ["the host did not finish"]}
    assert logic.judge({"name": "n"}, result, Latency()) == ["the host did not finish"]


SCAN_CASE = {"name": "n", "scans": [{"half_span": 1, "vref_low": 38, "vref_high": 40}],
             "corrupt": {"scan": 0, "offset": 1, "vref": 39}}


def scan_outcome(dirty=None, **changes):
    dirty = {(1, 39): 255} if dirty is None else dirty
    order = [(-1, 38), (-1, 39), (-1, 40), (0, 40), (0, 39), (0, 38), (1, 38), (1, 39), (1, 40)]
    scan = {"points": [[offset, vref, dirty.get((offset, vref), 0)] for offset, vref in order],
            "width": 2, "height": 3, "codes": [50, 63],
            "lines": [[(50 + offset) % 64, (63 + offset) % 64, vref, vref] for offset, vref in order],
            "state_after": "READY", "vref_after": 39, "errors_after": 0, "problems": [],
            "vref_centre": 39}
    scan.update(changes)
    return {"scans": [scan]}


def test_scan_passes_with_its_corrupted_point():
    assert logic.judge_scans(SCAN_CASE, scan_outcome(), 8) == []
    assert logic.judge_scans({"name": "n"}, {"scans": []}, 8) == []


def test_scan_corrupted_point_must_be_full():
    assert logic.judge_scans(SCAN_CASE, scan_outcome({(1, 39): 174}), 8)
    # Half the dwell holds half the errors
    assert logic.judge_scans(SCAN_CASE, scan_outcome(width=2), 4)


def test_scan_neighbours_must_be_clean_either_side():
    assert logic.judge_scans(SCAN_CASE, scan_outcome({(1, 39): 255, (1, 40): 82}, width=2), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome({(1, 39): 255, (1, 38): 82}, width=2), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome({(1, 39): 255, (0, 39): 5}, width=1, height=1), 8)


def test_scan_points_one_ahead_fail():
    result = scan_outcome()
    points = result["scans"][0]["points"]
    # Coordinates of the next point with this point's count, as a torn latch shows them
    shifted = [[*after[:2], before[2]] for before, after in zip(points, points[1:])]
    result["scans"][0]["points"] = shifted + [points[-1]]
    assert logic.judge_scans(SCAN_CASE, result, 8)


def test_scan_eye_lines_and_return_checked():
    assert logic.judge_scans(SCAN_CASE, scan_outcome(width=3), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome(height=2), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome(codes=[51, 63]), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome(vref_after=38), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome(errors_after=3), 8)
    assert logic.judge_scans(SCAN_CASE, scan_outcome(problems=["point 5 torn"]), 8)
    assert logic.judge_scans(SCAN_CASE, {"scans": []}, 8)


def test_scan_garbled_input_raises():
    with pytest.raises(KeyError):
        logic.judge_scans(SCAN_CASE, {"scans": [{"points": []}]}, 8)
    case = dict(SCAN_CASE, corrupt={"scan": 0, "offset": 5, "vref": 39})
    with pytest.raises(CheckError):
        logic.judge_scans(case, scan_outcome(), 8)
