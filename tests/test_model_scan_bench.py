from types import SimpleNamespace

import pytest

from benches import lane, training
from benches.runner import BenchError
from test_model_scan import MID_VREF, line
from test_model_scan_compare import scan_record

CODES = {"dc": 0, "pc": 16, "vc": MID_VREF, "state": "READY"}


def trained(change=None):
    """What the training gives the model bench: codes, cost and the two scans it ran."""
    model = line()
    requests = training.scan_requests(MID_VREF)
    codes = {**CODES, "cycles": 12000, "cpu_s": 30.0,
             "scans": [{**scan_record(model, (16, 18), request, seed), "cycles": 2000}
                       for seed, request in enumerate(requests)]}
    if change:
        change(codes)
    return model, codes


def run(tmp_path, model, codes):
    ctx = SimpleNamespace(run_dir=tmp_path, corner="typical")
    return lane.model_scan(ctx, model, codes)


def test_the_training_asks_for_the_row_at_its_own_vref():
    assert training.scan_requests()[0]["vref_low"] == training.scan_requests()[0]["vref_high"] == "trained"
    assert training.scan_requests(MID_VREF)[0]["vref_low"] == MID_VREF
    assert training.scan_requests()[1] == training.scan_requests(MID_VREF)[1]


def test_scan_stage_prints_the_rows_figures_and_draws_the_shmoo(tmp_path):
    model, codes = trained()
    figures = run(tmp_path, model, codes)
    assert figures["scan_width_error_steps"] <= 1
    assert figures["scan_height_error_steps"] == 0
    assert figures["scan_height_codes"] == 53
    assert figures["model_scan_width_codes_min"] == 27
    # two scans of 2,000 clocks in 12,000 at 30 CPU s
    assert figures["scan_cpu_s"] == pytest.approx(10.0)
    assert (tmp_path / "shmoo.png").read_bytes()[:4] == b"\x89PNG"


def drop_column(codes):
    codes["scans"].pop()


def tear_row(codes):
    points = codes["scans"][0]["points"]
    points[0], points[1] = points[1], points[0]


def row_off_the_trained_vref(codes):
    codes["vc"] = MID_VREF + 1


@pytest.mark.parametrize("change", [
    lambda codes: codes.pop("scans"),
    lambda codes: codes.update(scans=None),
    drop_column,
    tear_row,
    lambda codes: codes["scans"][1]["points"].pop(),
    row_off_the_trained_vref,
    lambda codes: codes.pop("cycles"),
    lambda codes: codes["scans"][0].pop("cycles"),
])
def test_a_missing_or_torn_scan_fails_the_bench(tmp_path, change):
    model, codes = trained(change)
    with pytest.raises(BenchError):
        run(tmp_path, model, codes)


def test_a_prediction_that_cannot_be_made_fails_the_bench(tmp_path):
    model, codes = trained(lambda codes: codes.update(dc=12))
    with pytest.raises(BenchError, match="compensation code 12"):
        run(tmp_path, model, codes)
