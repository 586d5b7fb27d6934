#!/usr/bin/env python3
"""Logic bench: training around the lane model, encoder steps, transmitted bytes and reset test
in Icarus."""

import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BENCH = HERE / "logic"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT))

from checks import (CheckError, clean_runs, fold, neighbours, search_code_error,  # noqa: E402
                    serpentine)

SOURCES = sorted((ROOT / "logic").glob("*.sv"))
BLOCKS_TYPICAL = ROOT / "tests" / "cases" / "blocks_typical.json"
STATES = ("CLOCKS", "CDR_LOCK", "CODE_SEARCH", "VREF_CENTER", "VERIFY", "READY", "TIMED_OUT",
          "MARGIN_SCAN")
WORD_SAMPLES = 16

# Short time-outs and a narrow shmoo, so that a run of four pairs costs a few CPU minutes.
# A scan point takes SCAN_SETTLE + SCAN_DWELL + 2 = 36 clocks, an alignment up to 204.
BENCH_PARAMETERS = {
    "SEARCH_SETTLE": 32,
    "SEARCH_CYCLES": 32,
    "VERIFY_CYCLES": 256,
    "VREF_START": 32,
    "SCAN_HALF_SPAN": 20,
    # Candidates on their Vref row alone, where the width that ranks them is counted; the
    # host scans cover the serpentine over rows
    "SCAN_VREF_ROWS": 0,
    "VREF_LOW": 8,
    "VREF_HIGH": 60,
    # The logic's 20 clocks and 6 more for the bench's sample queue, which silicon does not
    # have: up to QUEUE_TARGET + 3 words of 8 bits ahead of the lane, 2 words a clock
    "SCAN_SETTLE": 26,
    "SCAN_DWELL": 8,
    "LOCK_REVERSALS": 8,
    "TIMEOUT_CLOCKS": 1024,
    "TIMEOUT_LOCK": 4096,
    # A round of ten codes up to 10 x 222 (81 of its own, up to 141 waiting for the other
    # pairs' votes), three candidate scans 3 x 1,782 (settle, 41 points, walks out and back,
    # rest, alignment): 7,566 clocks
    "TIMEOUT_SEARCH": 9000,
    # Settle 33, the walk out up to 104 (Vref steps every other clock), 53 points, the walk
    # back 104, rest 27, the move to the centre 104 and alignment 204: 2,484 clocks
    "TIMEOUT_VREF": 3500,
    # 258 clocks an attempt
    "TIMEOUT_VERIFY": 2048,
}
MAX_CYCLES = 30000
# clk250 clocks after reset on which the reset test reads tx_data, as many as its 256 core clocks
RESET_TRANSMIT_CLOCKS = 512

# Four pairs a run; the nominal channel's own mode delay where none is given, every other
# delay inside the code range unless named over-range. After READY the host runs the scans
# of a case in turn and corrupts one point of a scan; a restart case is restarted from
# READY and trains again.
RUNS = [
    [
        {"name": "nominal", "mode_delay_s": None,
         "scans": [{"half_span": 3, "vref_low": 37, "vref_high": 41},
                   {"half_span": 1, "vref_low": 39, "vref_high": 40}],
         "corrupt": {"scan": 0, "offset": 2, "vref": 40}},
        {"name": "skew_20ps", "mode_delay_s": 20e-12},
        {"name": "skew_100ps", "mode_delay_s": 100e-12},
        {"name": "over_range_200ps", "mode_delay_s": 200e-12, "over_range": True},
    ],
    [
        {"name": "lanes_1_bit_apart", "mode_delay_s": None, "offset_b": 1},
        {"name": "lanes_2_bits_apart", "mode_delay_s": None, "offset_b": 2, "restart": True},
        {"name": "lanes_8_bits_apart", "mode_delay_s": 40e-12, "offset_b": 8},
        {"name": "skew_120ps", "mode_delay_s": 120e-12},
    ],
]


class BenchError(RuntimeError):
    """A simulation that did not run to its result."""


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU time of this process and of the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + child_cpu_seconds()


def runner_for(build_dir, toplevel, parameters=None, extra_sources=()):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[*SOURCES, *extra_sources],
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        parameters=parameters or {},
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
        log_file=Path(build_dir) / "build.log",
    )
    return runner


def simulate(runner, build_dir, toplevel, module, env):
    from cocotb_tools.runner import get_results

    results_xml = Path(build_dir) / f"{module}.xml"
    environment = {"PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)]), **env}
    runner.test(hdl_toplevel=toplevel, test_module=module, test_dir=str(BENCH),
                build_dir=build_dir, extra_env=environment, results_xml=str(results_xml),
                log_file=Path(build_dir) / f"{module}.log")
    tests, failed = get_results(results_xml)
    if tests == 0 or failed:
        raise BenchError(f"{module}: {failed} of {tests} cocotb tests failed")


def run_training(run_dir, pairs, blocks, seed=1, name="training", build=None):
    """Run up to four pair cases in one simulation and return the bench's result."""
    run_dir = Path(run_dir).resolve()
    build_dir = run_dir / "tb_top" if name == "training" else run_dir / f"tb_top_{name}"
    runner = build or runner_for(build_dir, "tb_top", BENCH_PARAMETERS, [BENCH / "tb_top.sv"])
    case_file = run_dir / f"{name}.case.json"
    blocks_file = run_dir / f"{name}.blocks.json"
    result_file = run_dir / f"{name}.result.json"
    result_file.unlink(missing_ok=True)
    blocks_file.write_text(json.dumps(blocks))
    case_file.write_text(json.dumps({"pairs": pairs, "seed": seed, "max_cycles": MAX_CYCLES,
                                     "scan_dwell": BENCH_PARAMETERS["SCAN_DWELL"],
                                     "blocks": str(blocks_file), "result": str(result_file)}))
    simulate(runner, build_dir, "tb_top", "test_training", {"ODICIJ_LOGIC_CASE": str(case_file)})
    if not result_file.exists():
        raise BenchError(f"{name}: the training case wrote no result")
    return json.loads(result_file.read_text()), runner


def judge(case, result, model):
    """Return the reasons a pair case failed (empty when it passed)."""
    if result["state"] == "UNFINISHED":
        return list(result["host_problems"])
    reasons = []
    for kind, count in result["step_violations"].items():
        if count:
            reasons.append(f"{count} updates moved the {kind} by more than one step")
    if case.get("restart") and not result["restarted"]:
        reasons.append("no restart from READY")
    if case.get("over_range"):
        if not (result["timed_out"] and result["timed_out_state"] == "CODE_SEARCH"):
            reasons.append(f"ended in {result['state']} without the search time-out")
        return reasons
    if result["state"] != "READY" or result["timed_out"]:
        reasons.append(f"ended in {result['state']} (time-out in {result['timed_out_state']})"
                       if result["timed_out"] else f"ended in {result['state']}")
    if result["verify_errors"] or result["errors_a"] or result["errors_b"]:
        reasons.append(f"errors since VERIFY: A {result['errors_a']}, B {result['errors_b']}")
    if abs(result["dc"] - result["best_dc"]) > 1:
        reasons.append(f"code {result['dc']} against the model's best {result['best_dc']}")
    # The aligned words of both lanes must start on the same sent bit. Lane B's raw words run
    # ahead of A's by its start offset and the bits that its own data clock decides earlier,
    # which the model gives, and by the whole bytes of each lane's FIFO and 8:16 framing,
    # which only the words show.
    starts = result["aligned_starts"]
    if starts is None:
        reasons.append("aligned words not found in the sent bits")
    elif fold(starts[1] - starts[0]):
        reasons.append(f"aligned word of lane B {fold(starts[1] - starts[0])} bits after A's "
                       f"(delays A {result['delay_a']} B {result['delay_b']})")
    ahead = (case.get("offset_b", 0) - model.latency_ui(result["unwrapped_b"])
             - case.get("offset_a", 0) + model.latency_ui(result["unwrapped_a"]))
    if (result["delay_b"] - result["delay_a"] - ahead) % 8:
        reasons.append(f"delays A {result['delay_a']} B {result['delay_b']} with lane B {ahead} "
                       "bits ahead, beyond whole bytes")
    return reasons


def judge_scans(case, result, dwell):
    """Return the reasons a case's host scans failed (empty when they passed)."""
    specs = case.get("scans", [])
    scans = result.get("scans") or []
    reasons = []
    if len(scans) != len(specs):
        reasons.append(f"{len(scans)} of {len(specs)} scans ran")
    for index, (spec, scan) in enumerate(zip(specs, scans)):
        tag = f"scan {index}"
        reasons += [f"{tag}: {problem}" for problem in scan["problems"]]
        order = serpentine(spec["half_span"], spec["vref_low"], spec["vref_high"])
        points = scan["points"]
        if [tuple(point[:2]) for point in points] != order:
            reasons.append(f"{tag}: {len(points)} points, not the {len(order)} of its grid in scan order")
            continue
        width, height = clean_runs(points, scan["vref_centre"])
        if (width, height) != (scan["width"], scan["height"]):
            reasons.append(f"{tag}: eye {scan['width']} x {scan['height']} against {width} x {height} "
                           "in its points")
        frozen = scan["codes"]
        if frozen is None or len(scan["lines"]) != len(points):
            reasons.append(f"{tag}: the lines showed {len(scan['lines'])} points")
        else:
            wrong = [point for point, seen in zip(points, scan["lines"])
                     if seen != [(frozen[0] + point[0]) % 64, (frozen[1] + point[0]) % 64,
                                 point[1], point[1]]]
            if wrong:
                reasons.append(f"{tag}: {len(wrong)} points counted with other codes on the lines, "
                               f"first at {wrong[0][:2]}")
        if scan["state_after"] != "READY" or scan["vref_after"] != scan["vref_centre"]:
            reasons.append(f"{tag}: back in {scan['state_after']} at Vref {scan['vref_after']}, "
                           f"trained {scan['vref_centre']}")
        if scan["errors_after"]:
            reasons.append(f"{tag}: {scan['errors_after']} errors after the scan")
        corrupt = case.get("corrupt")
        if corrupt and corrupt["scan"] == index:
            point = (corrupt["offset"], corrupt["vref"])
            if point not in order:
                raise CheckError(f"corrupted point {point} is not in {tag}")
            at = order.index(point)
            # Every data sample flipped makes every prediction of the checker wrong
            full = min(255, 2 * WORD_SAMPLES * dwell)
            if points[at][2] != full:
                reasons.append(f"{tag}: corrupted point {point} counted {points[at][2]} errors, not {full}")
            dirty = [points[near] for near in neighbours(order, at) if points[near][2]]
            if dirty:
                reasons.append(f"{tag}: neighbours of the corrupted point with errors: {dirty}")
    return reasons


def write_trace(path, trace):
    lines = ["cycle,pair,state,dc,code_a,code_b,vref"]
    lines += [",".join(str(value) for value in row) for row in trace]
    Path(path).write_text("\n".join(lines) + "\n")


def plot_trace(path, trace, pair=0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [row for row in trace if row[1] == pair]
    if not rows:
        raise BenchError("no trace rows to plot")
    time_us = [row[0] * 8e-3 for row in rows]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(5, 3.6), dpi=100)
    axes[0].step(time_us, [row[2] for row in rows], where="post")
    axes[0].set_yticks(range(len(STATES)), STATES, fontsize=6)
    axes[1].step(time_us, [row[3] for row in rows], where="post", label="DC")
    axes[1].set_ylabel("DC", fontsize=7)
    axes[2].plot(time_us, [row[4] for row in rows], label="PC lane A", lw=0.8)
    axes[2].plot(time_us, [row[6] for row in rows], label="Vref code", lw=0.8)
    axes[2].legend(fontsize=6)
    axes[2].set_xlabel("time (us)", fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def encoder_case(run_dir):
    build_dir = Path(run_dir) / "encoder"
    result_file = Path(run_dir) / "encoder.result.json"
    result_file.unlink(missing_ok=True)
    runner = runner_for(build_dir, "interpolator_encoder")
    simulate(runner, build_dir, "interpolator_encoder", "test_encoder",
             {"ODICIJ_LOGIC_RESULT": str(result_file)})
    return json.loads(result_file.read_text())


def transmit_case(run_dir):
    build_dir = Path(run_dir) / "transmit"
    result_file = Path(run_dir) / "transmit.result.json"
    result_file.unlink(missing_ok=True)
    runner = runner_for(build_dir, "tb_transmit", extra_sources=[BENCH / "tb_transmit.sv"])
    simulate(runner, build_dir, "tb_transmit", "test_transmit", {"ODICIJ_LOGIC_RESULT": str(result_file)})
    return json.loads(result_file.read_text())


def reset_case(run_dir):
    build_dir = Path(run_dir) / "reset"
    result_file = Path(run_dir) / "reset.result.json"
    result_file.unlink(missing_ok=True)
    runner = runner_for(build_dir, "odicij_logic")
    simulate(runner, build_dir, "odicij_logic", "test_reset",
             {"ODICIJ_LOGIC_RESULT": str(result_file),
              "ODICIJ_LOGIC_TRANSMIT_CLOCKS": str(RESET_TRANSMIT_CLOCKS)})
    return json.loads(result_file.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--plot", default=os.environ.get("ODICIJ_LOGIC_PLOT"),
                        help="write the nominal training trace to this PNG")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    failed = []
    figures = {}

    # The model's best code for every channel of the bench, at typical
    from model.lane_model import LaneModel

    blocks = json.loads(BLOCKS_TYPICAL.read_text())
    models, best_by_delay = {}, {}
    for pairs in RUNS:
        for case in pairs:
            delay = case.get("mode_delay_s")
            if delay not in models:
                models[delay] = LaneModel.from_blocks(blocks, mode_delay_s=delay)
                best_by_delay[delay] = models[delay].best_dc()

    # Every simulation of the bench runs side by side, each in a build folder of its own
    with ThreadPoolExecutor(len(RUNS) + 3) as pool:
        training = [pool.submit(run_training, run_dir, pairs, blocks, seed=index + 1, name=f"run{index}")
                    for index, pairs in enumerate(RUNS)]
        encoder_run = pool.submit(encoder_case, run_dir)
        transmit_run = pool.submit(transmit_case, run_dir)
        reset_run = pool.submit(reset_case, run_dir)
        results = [future.result()[0] for future in training]
        encoder, transmit, reset = encoder_run.result(), transmit_run.result(), reset_run.result()

    # Training runs, four pairs each
    trained, best = [], []
    trace = None
    for index, (pairs, result) in enumerate(zip(RUNS, results)):
        for case, outcome in zip(pairs, result["pairs"]):
            outcome["best_dc"] = best_by_delay[case.get("mode_delay_s")]
            reasons = judge(case, outcome, models[case.get("mode_delay_s")])
            state = outcome["state"]
            if state == "UNFINISHED":
                print(f"# {case['name']}: unfinished; FAILED: {'; '.join(reasons)}")
                failed.append(case["name"])
                if case["name"] == "nominal":
                    figures["trained_nominal"] = 0
                if case.get("over_range"):
                    figures["timeout_flagged"] = 0
                else:
                    trained.append(None)
                    best.append(outcome["best_dc"])
                continue
            print(f"# {case['name']}: {state}, DC {outcome['dc']} (vote {outcome['vote_dc']}, "
                  f"model best {outcome['best_dc']}), PC {outcome['pc']}, VC {outcome['vc']}, "
                  f"delays {outcome['delay_a']}/{outcome['delay_b']}, eye {outcome['eye_width']} x "
                  f"{outcome['eye_height']} codes, {outcome['search_rounds']} search rounds"
                  + (", restarted from READY" if outcome["restarted"] else "")
                  + (f"; FAILED: {'; '.join(reasons)}" if reasons else ""))
            if reasons:
                failed.append(case["name"])
            scan_reasons = judge_scans(case, outcome, BENCH_PARAMETERS["SCAN_DWELL"])
            for number, scan in enumerate(outcome["scans"]):
                errors = {tuple(point[:2]): point[2] for point in scan["points"]}
                print(f"# {case['name']} scan {number}: {len(scan['points'])} points, eye "
                      f"{scan['width']} x {scan['height']} codes at Vref {scan['vref_centre']}, "
                      f"frozen codes {scan['codes']}, "
                      f"dirty points {sorted(point for point, count in errors.items() if count)}")
            if scan_reasons:
                print(f"# {case['name']} scans FAILED: {'; '.join(scan_reasons)}")
                failed.append(f"{case['name']}_scans")
            if case["name"] == "nominal":
                figures["trained_nominal"] = int(not reasons)
            if case.get("over_range"):
                figures["timeout_flagged"] = int(not reasons)
            elif outcome["state"] == "READY":
                trained.append(outcome["dc"])
                best.append(outcome["best_dc"])
            else:
                trained.append(None)
                best.append(outcome["best_dc"])
        if result["underflow"]:
            failed.append(f"run{index}_sample_underflow")
        if result["line_errors"]:
            failed.append(f"run{index}_invalid_lines")
        if index == 0:
            trace = result["trace"]
    training_steps = sum(result["step_violations"] for result in results)
    vref_steps = sum(result["vref_step_violations"] for result in results)
    dc_steps = sum(result["dc_step_violations"] for result in results)
    try:
        figures["search_code_error"] = search_code_error(trained, best)
    except CheckError as error:
        # A case that did not train has no distance; it is printed beyond any code distance
        print(f"# search_code_error: {error}; printed as 10")
        figures["search_code_error"] = 10
    write_trace(run_dir / "training_trace.csv", trace)
    if args.plot:
        plot_trace(args.plot, trace)

    if encoder["violations"] or encoder["wrong_codes"] or encoder["updates"] < 128:
        failed.append("encoder_one_step")

    for case in transmit["cases"]:
        starts = sorted({lane["start"] for lane in case["lanes"]}, key=lambda start: (start is None, start))
        wrong = sum(lane["wrong"] for lane in case["lanes"])
        print(f"# transmit {case['name']}: first byte at clk250 edge {starts} (due by "
              f"{case['lanes'][0]['due']}), {wrong} wrong bytes")
    # Every case checks at least a full period of the byte pattern on every lane
    if (transmit["wrong_words"] or transmit["not_started"]
            or min(lane["checked"] for case in transmit["cases"] for lane in case["lanes"]) < 127):
        failed.append("transmit_prbs")

    if reset["unknown_bits"]:
        failed.append("reset_unknown")
    if reset.get("transmit_clocks") != RESET_TRANSMIT_CLOCKS:
        print(f"# reset: tx_data seen on {reset.get('transmit_clocks')} clk250 clocks")
        failed.append("reset_transmit_clocks")
    # The identity word proves that the test read the bus where it meant to
    if len(reset["registers"]) != 65 or reset["identity"] != 0x0D1C:
        print(f"# reset: {len(reset['registers'])} registers read, identity {reset['identity']}")
        failed.append("reset_registers")

    print(f"trained_nominal = {figures.get('trained_nominal', 0)}")
    print(f"search_code_error = {figures['search_code_error']}")
    print(f"timeout_flagged = {figures.get('timeout_flagged', 0)}")
    print(f"reset_unknown_bits = {reset['unknown_bits']}")
    print(f"tx_word_errors = {transmit['wrong_words']}")
    print(f"tx_words_checked = {transmit['checked_words']}")
    print(f"transmit_failed = {int('transmit_prbs' in failed)}")
    print(f"encoder_step_violations = {encoder['violations']}")
    print(f"encoder_wrong_codes = {encoder['wrong_codes']}")
    print(f"training_step_violations = {training_steps}")
    print(f"vref_step_violations = {vref_steps}")
    print(f"dc_step_violations = {dc_steps}")
    print(f"training_cycles = {sum(result['cycles'] for result in results)}")
    print(f"failed_cases = {len(failed)}")
    if failed:
        print("# failed: " + ", ".join(failed))
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
