from types import SimpleNamespace

import pytest

from benches import lane, training
from benches.runner import BenchError
from test_model_scan import MID_VREF, line
from test_model_scan_compare import scan_record

CODES = {"dc": 0, "pc": 16, "vc": MID_VREF, "state": "READY"}


def fake_training(monkeypatch, change=None):
    model = line()

    def train(blocks, run_dir, corner, scans=None, name="training"):
        assert scans == training.scan_requests(MID_VREF)
        result = {**CODES, "cycles": 12000, "cpu_s": 1.0,
                  "scans": [scan_record(model, (16, 18), request, seed) for seed, request in enumerate(scans)]}
        if change:
            change(result)
        return result

    monkeypatch.setattr(training, "train", train)
    return model


def run(tmp_path, model):
    ctx = SimpleNamespace(run_dir=tmp_path, corner="typical")
    return lane.model_scan(ctx, {}, model, dict(CODES))


def test_scan_stage_prints_the_rows_figures_and_draws_the_shmoo(monkeypatch, tmp_path):
    model = fake_training(monkeypatch)
    figures = run(tmp_path, model)
    assert figures["scan_width_error_steps"] <= 1
    assert figures["scan_height_error_steps"] == 0
    assert figures["scan_height_codes"] == 53
    assert figures["model_scan_width_codes_min"] == 27
    assert figures["scan_cpu_s"] >= 0
    assert (tmp_path / "shmoo.png").read_bytes()[:4] == b"\x89PNG"


def drop_column(result):
    result["scans"].pop()


def tear_row(result):
    points = result["scans"][0]["points"]
    points[0], points[1] = points[1], points[0]


@pytest.mark.parametrize("change", [
    lambda result: result.pop("scans"),
    lambda result: result.update(scans=None),
    drop_column,
    tear_row,
    lambda result: result["scans"][1]["points"].pop(),
    lambda result: result.update(vc=MID_VREF + 1),
    lambda result: result.update(dc=1),
])
def test_a_missing_or_torn_scan_fails_the_bench(monkeypatch, tmp_path, change):
    model = fake_training(monkeypatch, change)
    with pytest.raises(BenchError):
        run(tmp_path, model)


def test_a_prediction_that_cannot_be_made_fails_the_bench(monkeypatch, tmp_path):
    model = fake_training(monkeypatch, lambda result: result.update(dc=12))
    ctx = SimpleNamespace(run_dir=tmp_path, corner="typical")
    with pytest.raises(BenchError, match="compensation code 12"):
        lane.model_scan(ctx, {}, model, {**CODES, "dc": 12})
