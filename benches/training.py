"""Codes for the lane from the logic's own training on the lane model at one corner."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic  # noqa: E402


def plain(value):
    """Block figures as JSON: arrays to lists, numpy scalars to numbers."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def train(blocks, run_dir, corner):
    """Train pair 0 around LaneModel.from_blocks(blocks); the other pairs stay idle.

    Returns the compensation code (dc), lane A's data interpolator code (pc), the Vref code
    (vc) and the state that the sequencer reached. A pair that does not reach READY raises.
    """
    run_dir = Path(run_dir) / f"training_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    pairs = [{"name": f"lane_{corner}"}] + [{"name": "idle", "idle": True}] * 3
    result, _ = logic.run_training(run_dir, pairs, plain(blocks), seed=7, name="training")
    outcome = result["pairs"][0]
    codes = {"dc": outcome["dc"], "pc": outcome["pc"], "vc": outcome["vc"], "state": outcome["state"],
             "cycles": result["cycles"]}
    (run_dir / "codes.json").write_text(json.dumps(codes))
    if outcome["state"] != "READY" or result["underflow"] & 0x3:
        raise logic.BenchError(f"training at {corner} ended in {outcome['state']}")
    return codes
