#!/usr/bin/env python3
"""Flow bench: the logic placed, routed and timed at slow and fast by the kit's OpenROAD flow."""

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "logic" / "flow"))

from run_flow import STAGES, FlowError, cores_from_environment, figures, read_results, run  # noqa: E402
from flow_reports import ReportError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--read-only", action="store_true",
                        help="read the reports of a finished run in --run-dir and run nothing")
    parser.add_argument("--start", default=STAGES[0], choices=STAGES,
                        help="first stage to run on the results already in --run-dir")
    args = parser.parse_args(argv)
    cores = cores_from_environment()
    print(f"flow: {cores} cores (ODICIJ_FLOW_CORES)", flush=True)
    run_dir = Path(args.run_dir).resolve()
    result = read_results(run_dir) if args.read_only else run(run_dir, cores, args.start)
    worst = result["worst"]
    print(f"flow: worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    for line in figures(result, cores):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
