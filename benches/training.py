"""Codes for the lane from the logic's own training on the lane model at one corner, and margin scans around them."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic  # noqa: E402

# The scans around the trained codes. A row of +-20 offsets holds the widest eye that the model
# gives (29 codes at typical) with the trained code up to 60 ps off its centre, and a dirty point
# beyond each end. The column spans the Vref codes that VREF_CENTER searches.
SCAN_HALF_SPAN = 20
SCAN_VREF_LOW = logic.BENCH_PARAMETERS["VREF_LOW"]
SCAN_VREF_HIGH = logic.BENCH_PARAMETERS["VREF_HIGH"]
SCAN_DWELL_WORDS = logic.BENCH_PARAMETERS["SCAN_DWELL"]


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


def scan_requests(vc="trained"):
    """The row along the trained Vref code and the column at offset 0. The training bench's host
    takes "trained" as the Vref code that the pair trained to."""
    return [{"half_span": SCAN_HALF_SPAN, "vref_low": vc, "vref_high": vc},
            {"half_span": 0, "vref_low": SCAN_VREF_LOW, "vref_high": SCAN_VREF_HIGH}]


def train(blocks, run_dir, corner, scans=None, name="training"):
    """Train pair 0 around LaneModel.from_blocks(blocks); the other pairs stay idle.

    Returns the compensation code (dc), lane A's data interpolator code (pc), the Vref code
    (vc) and the state that the sequencer reached. With scans, the pair runs them from READY
    in the same simulation and the result carries them as read over the bus. A pair that does
    not reach READY raises.
    """
    run_dir = Path(run_dir) / f"{name}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    pair = {"name": f"lane_{corner}"}
    if scans:
        pair["scans"] = scans
    pairs = [pair] + [{"name": "idle", "idle": True}] * 3
    cpu_start = logic.cpu_seconds()
    result, _ = logic.run_training(run_dir, pairs, plain(blocks), seed=7, name="training")
    outcome = result["pairs"][0]
    codes = {"dc": outcome["dc"], "pc": outcome["pc"], "vc": outcome["vc"], "state": outcome["state"],
             "cycles": result["cycles"], "cpu_s": logic.cpu_seconds() - cpu_start}
    if scans:
        codes["scans"] = outcome.get("scans")
    (run_dir / "codes.json").write_text(json.dumps(codes))
    if outcome["state"] != "READY" or result["underflow"] & 0x3:
        raise logic.BenchError(f"training at {corner} ended in {outcome['state']}")
    return codes


def margin_scans(model, codes):
    """The row and column scans that the training ran from READY, held against the model's
    expected errors at the same points. Returns the comparison."""
    from model.scan import ScanError, compare_scans

    requests = scan_requests(codes["vc"])
    scans = codes.get("scans")
    if not isinstance(scans, list) or len(scans) != len(requests):
        found = len(scans) if isinstance(scans, list) else "no"
        raise logic.BenchError(f"the training gave {found} scans, {len(requests)} were asked")
    try:
        return compare_scans(model, codes["dc"], codes["vc"], scans[0], requests[0], scans[1], requests[1],
                             SCAN_DWELL_WORDS)
    except ScanError as error:
        raise logic.BenchError(f"margin scan: {error}") from None


def main(argv=None):
    import argparse

    from model.lane_model import LaneModel, ModelError
    from model.scan import write_shmoo_png

    parser = argparse.ArgumentParser(description="Training and margin scans around the model of a blocks.json")
    parser.add_argument("blocks", type=Path)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--run-dir", type=Path, default=Path("build/training"))
    parser.add_argument("--shmoo-png", type=Path, help="write the shmoo here as well as into the run folder")
    args = parser.parse_args(argv)
    cpu_start = logic.cpu_seconds()
    try:
        blocks = json.loads(args.blocks.read_text())
        model = LaneModel.from_blocks(blocks)
        codes = train(blocks, args.run_dir, args.corner, scans=scan_requests())
        print(f"codes: DC {codes['dc']} PC {codes['pc']} VC {codes['vc']}, state {codes['state']}, "
              f"{codes['cycles']} cycles with the scans, {codes['cpu_s']:.1f} CPU s")
        comparison = margin_scans(model, codes)
    except (OSError, ValueError, ModelError, logic.BenchError) as error:
        print(f"training: {error}", file=sys.stderr)
        return 1
    for key, value in comparison.figures().items():
        print(f"{key} = {value}")
    print(f"cpu_s = {logic.cpu_seconds() - cpu_start:.1f}")
    title = f"{args.corner}, DC {codes['dc']}, VC {codes['vc']}"
    for path in filter(None, (args.run_dir / "shmoo.png", args.shmoo_png)):
        write_shmoo_png(path, comparison, title)
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    raise SystemExit(main())
