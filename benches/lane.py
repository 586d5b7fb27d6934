#!/usr/bin/env python3
"""Lane and model benches: block figures at the corner, the lane's codes, then the transistor lane."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import block_figures, lane_codes, lane_deck  # noqa: E402
from benches.runner import BenchError, Stage, context_from_env, own_cpu, parallel_runs  # noqa: E402
from benches.stimulus import LAUNCH, MODES  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

# The code-zero run serves only the spread cut, a row held at typical alone
CODE_ZERO_CORNERS = ("typical",)


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def print_tables(blocks):
    delay = blocks["delay"]["clkt"]
    print("CLKT delay from I (ps), rise / fall, by code:")
    for code in block_figures.CODES:
        cells = "  ".join(f"{mode} {delay[mode][code, 0] * 1e12:6.1f}/{delay[mode][code, 1] * 1e12:6.1f}"
                          for mode in MODES)
        print(f"  code {code}: {cells}")
    latency = blocks["interp"]["latency"] * 1e12
    print("clock pad to CLK (ps) by interpolator code:")
    for row in range(0, len(latency), 8):
        print("  " + " ".join(f"{value:6.1f}" for value in latency[row:row + 8]))


def print_cpu(ctx, names):
    for name in names:
        print(f"cpu_s_{name} = {ctx.cpu[name]:.1f}")
    sys.stdout.flush()


def print_notes(notes):
    for name, value in notes.items():
        text = f"{value:.6g}" if isinstance(value, (float, np.floating)) else str(value)
        print(f"model note {name}: {text}")
    sys.stdout.flush()


def load_model(blocks):
    from model.lane_model import LaneModel, ModelError

    try:
        return LaneModel.from_blocks(blocks), ModelError
    except ModelError as error:
        raise BenchError(f"model: {error}") from None


def model_agreement(model, model_error, codes, segments, threshold):
    """Model eye against the transistor eye on the same bits of each segment, in percent; the worse
    segment counts. The pad eyes give the rows, the sampler-input eyes are printed beside them;
    those fold only the bits sent after VREF settled."""
    from model.compare import compare_eyes, compare_sampler_eyes

    figures = {}
    for m in segments:
        t, name = m.data["time"], m.run.name
        try:
            pad = compare_eyes(model, t, m.data["v(PAD_A_RX)"], m.run.bits_a, m.run.bits_b,
                               codes["dc"], LAUNCH, threshold, m.first, m.count)
            sampler = compare_sampler_eyes(model, t, m.data["v(PRE_P)"] - m.data["v(PRE_N)"], m.run.bits_a,
                                           m.run.bits_b, codes["dc"], codes["vc"], LAUNCH, m.fold_first,
                                           m.fold_count)
        except model_error as error:
            raise BenchError(f"model comparison, {name}: {error}") from None
        figures[f"model_width_error_pct_{name}"] = pad.width_error_pct
        figures[f"model_height_error_pct_{name}"] = pad.height_error_pct
        figures[f"model_pad_eye_width_ui_{name}"] = pad.model_width_ui
        figures[f"model_pad_eye_height_mv_{name}"] = pad.model_height_mv
        figures[f"model_sampler_width_error_pct_{name}"] = sampler.width_error_pct
        figures[f"model_sampler_height_error_pct_{name}"] = sampler.height_error_pct
        figures[f"sampler_eye_width_ui_{name}"] = sampler.transistor_width_ui
        figures[f"sampler_eye_height_mv_{name}"] = sampler.transistor_height_mv
        figures[f"model_sampler_eye_width_ui_{name}"] = sampler.model_width_ui
        figures[f"model_sampler_eye_height_mv_{name}"] = sampler.model_height_mv
    for name in ("width", "height", "sampler_width", "sampler_height"):
        figures[f"model_{name}_error_pct"] = max(figures[f"model_{name}_error_pct_{m.run.name}"] for m in segments)
    return figures


def sampling_positions(model, model_error, segments, blocks, vdd):
    """Data samplers' instants in the eye of their own bits, on transistors and in the model."""
    transistor, modelled = {}, {}
    for m in segments:
        transistor[m.run.name] = lane_deck.transistor_sampling(m, blocks, vdd)
        try:
            modelled[m.run.name] = lane_deck.model_sampling(model, m)
        except model_error as error:
            raise BenchError(f"model sampling instants, {m.run.name}: {error}") from None
    return lane_deck.sampling_figures(transistor, modelled)


def model_margin(model, model_error, codes):
    """The model's timing margin at the trained codes, with its eye and sampling offset."""
    dc, pc, vc = codes["dc"], codes["pc"], codes["vc"]
    try:
        margin_ui = model.timing_margin_ui(dc, pc, vc)
        margin = model.margin(dc, pc, vc)
    except model_error as error:
        raise BenchError(f"model: {error}") from None
    return {"timing_margin_ui": margin_ui, "model_eye_width_ui": margin.eye_width_ui,
            "model_sampling_offset_ps": margin.offset_s * 1e12}


def model_scan(ctx, model, codes):
    """The logic's row and column scans around the trained codes against the model's prediction
    at the same points, with the shmoo picture in the run folder.

    The scans ran in the training's own simulation, so their CPU is the training's share by
    core clocks."""
    from benches import training
    from model.scan import write_shmoo_png

    try:
        comparison = training.margin_scans(model, codes)
    except Exception as error:
        raise BenchError(f"margin scan at {ctx.corner}: {type(error).__name__}: {error}") from error
    title = f"{ctx.corner}, DC {codes['dc']}, VC {codes['vc']}"
    write_shmoo_png(ctx.run_dir / "shmoo.png", comparison, title)
    try:
        scan_cycles = sum(int(scan["cycles"]) for scan in codes["scans"])
        share = scan_cycles / int(codes["cycles"])
        scan_cpu = share * float(codes["cpu_s"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise BenchError(f"margin scan at {ctx.corner}: no cost record ({error})") from None
    return {**comparison.figures(), "scan_simulation_cycles": scan_cycles,
            "training_simulation_cycles": int(codes["cycles"]), "scan_cpu_s": scan_cpu}


def training_scans():
    from benches import training

    return training.scan_requests()


def lane_runs(ctx, codes, blocks, jobs):
    """The trained segments, and at typical the code-zero run, side by side."""
    runs = [lane_deck.segment(f"trained{k}", codes, start, lane_deck.TRAINED_PREAMBLE, lane_deck.TRAINED_FLUSH,
                              lane_deck.TRAINED_TAIL, length=length)
            for k, (start, length) in enumerate(lane_deck.TWO_PERIODS)]
    with ThreadPoolExecutor(jobs) as pool:
        trained = [pool.submit(lane_deck.measure_segment, ctx, run, blocks) for run in runs]
        zero = pool.submit(lane_deck.measure_code_zero, ctx, codes, blocks) \
            if ctx.corner in CODE_ZERO_CORNERS else None
        segments = [future.result() for future in trained]
        zero = zero.result() if zero is not None else None
    return segments, zero


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("lane", "model"))
    parser.add_argument("--eye-png", default=os.environ.get("ODICIJ_PLOT"),
                        help="write the receiver pad eye here as well (default: $ODICIJ_PLOT)")
    args = parser.parse_args(argv)

    try:
        ctx = context_from_env()
        jobs = parallel_runs()

        # Every bench measures its own block figures at its corner
        with Stage(ctx, "blocks"):
            blocks = block_figures.measure_blocks(ctx, jobs)
        print_tables(blocks)
        print_figures(block_figures.block_figures(blocks))
        print_figures(block_figures.block_cpu(ctx))
        block_figures.save_blocks(ctx, blocks)

        with Stage(ctx, "training"):
            # The model bench's pair runs the margin scans from READY in the same simulation
            scans = training_scans() if args.mode == "model" else None
            codes = lane_codes.trained_codes(blocks, ctx.run_dir, ctx.corner, scans=scans)
        print(f"codes from {codes['source']}: DC {codes['dc']} PC {codes['pc']} VC {codes['vc']}, "
              f"state {codes['state']}")
        print_figures({"dc_code": codes["dc"], "pc_code": codes["pc"], "vref_code": codes["vc"]})

        with Stage(ctx, "model"):
            model, model_error = load_model(blocks)
        print_notes(model.notes)
        with Stage(ctx, "margin"):
            margin = model_margin(model, model_error, codes)
        if args.mode == "model":
            print_figures(margin)
            with Stage(ctx, "scan"):
                scan = model_scan(ctx, model, codes)
            print_figures({**scan, "cpu_s_total": own_cpu()})
            return 0
        print_figures(margin)

        with Stage(ctx, "lane"):
            segments, zero = lane_runs(ctx, codes, blocks, jobs)
        with Stage(ctx, "figures"):
            figures, pad = lane_deck.trained_figures(ctx, segments, blocks)
            if zero is not None:
                figures.update(lane_deck.code_zero_figures(ctx, zero))
                try:
                    figures["crossing_spread_cut_pct"] = crossings.spread_cut_pct(
                        figures["crossing_spread_code0_ps"], figures["crossing_spread_ps"])
                except MeasureError as error:
                    raise BenchError(str(error)) from None
            # Every run leaves its eye picture in its run folder, so a CI run gives the plots
            for path in filter(None, (ctx.run_dir / "pad_eye.png", args.eye_png)):
                lane_deck.write_eye_png(path, segments, *pad, figures, codes, ctx.corner)
        print_figures(figures)
        print_cpu(ctx, [m.run.name for m in segments] + (["code0"] if zero is not None else []))

        with Stage(ctx, "model_comparison"):
            agreement = model_agreement(model, model_error, codes, segments, pad[2])
            positions = sampling_positions(model, model_error, segments, blocks, ctx.vdd)
        print_figures(agreement)
        print_figures(positions)
        print_figures({"cpu_s_total": own_cpu()})
        lane_deck.check_line_b(figures)
    except BenchError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
