"""The lane's codes (dc, pc, vc) at a corner: the logic trained on the model, else the model alone."""

import importlib
from pathlib import Path

import numpy as np

from benches.runner import BenchError
from benches.stimulus import UI
from model import codes as code_map

TRAINING = Path(__file__).resolve().parent / "training.py"


def trained_codes(blocks, run_dir, corner, scans=None):
    """Return dc, pc, vc, the state reached and where the codes came from; with scans, the
    margin scans that the trained pair ran from READY as well."""
    if TRAINING.is_file():
        training = importlib.import_module("benches.training")
        try:
            result = training.train(blocks, Path(run_dir), corner, scans=scans)
        except Exception as error:
            raise BenchError(f"logic training at {corner}: {type(error).__name__}: {error}") from error
        codes = checked(result)
        codes["state"] = str(result.get("state", "unknown"))
        codes["source"] = "logic training on the model"
        for key in ("scans", "cycles", "cpu_s"):
            if key in result:
                codes[key] = result[key]
        return codes
    if scans:
        raise BenchError("margin scans need the logic's training, which this tree does not have")
    codes = checked(model_codes(blocks))
    codes["state"] = "none"
    codes["source"] = "model alone (no logic training in this tree)"
    return codes


def checked(result):
    """dc, pc and vc as whole numbers in range; anything else fails."""
    limits = {"dc": code_map.COMP_BITS, "pc": code_map.INTERP_CODES - 1, "vc": 63}
    codes = {}
    for name, top in limits.items():
        if name not in result:
            raise BenchError(f"training gave no {name}")
        value = result[name]
        if isinstance(value, bool) or not float(value).is_integer() or not 0 <= int(value) <= top:
            raise BenchError(f"training gave {name} = {value!r}, not a code of 0 to {top}")
        codes[name] = int(value)
    return codes


def model_codes(blocks):
    """The model's best compensation code, and its statistical eye's centre mapped to PC and VC."""
    from model.lane_model import LaneModel, ModelError

    try:
        model = LaneModel.from_blocks(blocks)
        dc = model.best_dc()
        centre_time, centre_voltage = model.statistical_eye(dc).centre
        sampling = [model.tau(code) for code in range(code_map.INTERP_CODES)]
    except ModelError as error:
        raise BenchError(f"model: {error}") from None

    # The sampler decides against Vref plus its own offset
    threshold = centre_voltage - model.sampler_offset
    return {"dc": dc, "pc": nearest_phase(sampling, centre_time), "vc": nearest_level(blocks["vref"]["vref"], threshold)}


def nearest_phase(times, target):
    """Interpolator code whose sampling time lies nearest the target, modulo one UI."""
    times = np.asarray(times, dtype=float)
    if times.size != code_map.INTERP_CODES or not np.all(np.isfinite(times)):
        raise BenchError("the sampling-time table is incomplete")
    error = np.abs((times - target + UI / 2) % UI - UI / 2)
    return int(np.argmin(error))


def nearest_level(levels, target):
    levels = np.asarray(levels, dtype=float)
    if levels.size != 64 or not np.all(np.isfinite(levels)):
        raise BenchError("the Vref table is incomplete")
    return int(np.argmin(np.abs(levels - target)))

