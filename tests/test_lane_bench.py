from types import SimpleNamespace

import numpy as np
import pytest

from benches import lane
from benches.runner import BenchError
from model import compare
from model.compare import EyeComparison


class FakeError(Exception):
    pass


class MarginModel:
    def __init__(self, fail=False):
        self.fail = fail
        self.calls = []

    def timing_margin_ui(self, dc, pc, vc):
        self.calls.append(("timing_margin_ui", dc, pc, vc))
        if self.fail:
            raise FakeError("no eye")
        return 0.71

    def margin(self, dc, pc, vc):
        self.calls.append(("margin", dc, pc, vc))
        return SimpleNamespace(margin_ui=0.71, eye_width_ui=0.83, instant_s=1.2e-9, centre_s=1.25e-9,
                               offset_s=-48e-12, threshold_v=0.97)


def test_model_margin_at_the_trained_codes():
    model = MarginModel()
    figures = lane.model_margin(model, FakeError, {"dc": 4, "pc": 52, "vc": 39})
    assert figures == pytest.approx({"timing_margin_ui": 0.71, "model_eye_width_ui": 0.83,
                                     "model_sampling_offset_ps": -48.0})
    assert model.calls == [("timing_margin_ui", 4, 52, 39), ("margin", 4, 52, 39)]
    with pytest.raises(BenchError):
        lane.model_margin(MarginModel(fail=True), FakeError, {"dc": 4, "pc": 52, "vc": 39})


def test_model_notes_one_line_each(capsys):
    lane.print_notes({"source_ohms": 46.25, "clock_forward": "measured", "mode_delay_model_s": 6.01e-11})
    assert capsys.readouterr().out.splitlines() == [
        "model note source_ohms: 46.25", "model note clock_forward: measured",
        "model note mode_delay_model_s: 6.01e-11"]


def fake_segments():
    """Two segments told apart by their bits, which the fake comparisons key on."""
    segments = []
    for k, name in enumerate(("trained0", "trained1")):
        run = SimpleNamespace(name=name, bits_a=(k, 1 - k), bits_b=(1, 0))
        data = {name: np.zeros(3) for name in ("time", "v(PAD_A_RX)", "v(PRE_P)", "v(PRE_N)")}
        segments.append(SimpleNamespace(run=run, data=data, first=8, count=120, fold_first=20, fold_count=108))
    return segments


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_model_agreement_takes_the_worse_segment_at_pad_and_sampler(monkeypatch, order):
    # Each error is worse in one segment and better in the other
    pad = [EyeComparison(0.80, 300.0, 0.84, 310.0), EyeComparison(0.90, 250.0, 0.85, 320.0)]
    sampler = [EyeComparison(0.70, 900.0, 0.77, 1000.0), EyeComparison(0.75, 1000.0, 0.75, 980.0)]
    # The pad eyes fold every compared bit, the sampler-input eyes those sent after VREF settled
    monkeypatch.setattr(compare, "compare_eyes", lambda model, t, v, a, *rest: pad[a[0]] if rest[-2:] == (8, 120)
                        else None)
    monkeypatch.setattr(compare, "compare_sampler_eyes",
                        lambda model, t, v, a, *rest: sampler[a[0]] if rest[-2:] == (20, 108) else None)
    segments = [fake_segments()[k] for k in order]
    figures = lane.model_agreement(None, FakeError, {"dc": 4, "vc": 39}, segments, 0.97)
    assert figures["model_width_error_pct"] == pytest.approx(100 * 0.05 / 0.85)
    assert figures["model_height_error_pct"] == pytest.approx(100 * 70 / 320)
    assert figures["model_sampler_width_error_pct"] == pytest.approx(100 * 0.07 / 0.77)
    assert figures["model_sampler_height_error_pct"] == pytest.approx(10.0)
    assert figures["model_pad_eye_height_mv_trained1"] == pytest.approx(250.0)
    assert figures["sampler_eye_height_mv_trained0"] == pytest.approx(1000.0)


def test_model_agreement_turns_a_model_error_into_a_bench_error(monkeypatch):
    def fails(*args):
        raise FakeError("eye comparison: no crossing")

    monkeypatch.setattr(compare, "compare_eyes", fails)
    with pytest.raises(BenchError):
        lane.model_agreement(None, FakeError, {"dc": 4, "vc": 39}, fake_segments(), 0.97)
