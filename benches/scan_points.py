#!/usr/bin/env python3
"""Margin-scan points of the model rerun on the transistor lane at the trained codes."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import block_figures, lane_codes, lane_deck  # noqa: E402
from benches.runner import BenchError, Stage, context_from_env, own_cpu, parallel_runs  # noqa: E402
from benches.stimulus import UI  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import bits as bitmeasure  # noqa: E402
from model import codes as code_map  # noqa: E402
from model.scan import CLEAN, DIRTY, ScanError, classify  # noqa: E402

# The model bench's scans: a row of +-20 offsets along the trained Vref code and a column of
# Vref codes 8 to 60 at offset 0
ROW_HALF_SPAN = 20
COLUMN_LOW = 8
COLUMN_HIGH = 60

# One whole PRBS7 period a point, so every pattern of seven bits is sent once, with the trained
# segments' preamble, flush and tail.
WINDOW_START = 0
WINDOW_BITS = 127


# Three ngspice runs at once unless ODICIJ_JOBS says otherwise
DEFAULT_JOBS = "3"

POINT_NAMES = ("centre", "width_low", "width_high", "height_low", "height_high", "beyond")
TAILS = ("worst", "mean")


@dataclass(frozen=True)
class Point:
    name: str
    offset: int
    vref: int


@dataclass(frozen=True)
class Settled:
    """Count over the window's bits sent after VREF has settled."""
    errors: int
    compared: int
    first_bit: int
    settle_s: float
    vref_v: float


@dataclass
class Result:
    point: Point
    pc: int
    edge: int
    bits: int
    errors: object
    lambda_worst: float
    lambda_mean: float
    kind: str
    cpu_s: object = None
    simulated_bits: object = None
    failure: str = ""
    all_bits: object = None
    all_errors: object = None
    vref_v: object = None


# Codes of a point

def scan_codes(pc, offset):
    """Data and edge interpolator codes at a scan offset. The logic adds the offset to the
    frozen code in six bits and runs the edge interpolator a quarter turn later."""
    if not 0 <= pc < code_map.INTERP_CODES:
        raise BenchError(f"interpolator code {pc} is out of 0..{code_map.INTERP_CODES - 1}")
    data = (pc + offset) % code_map.INTERP_CODES
    return data, code_map.edge_code(data)


# Choice of points

def check_axis(positions, classes):
    positions = [int(p) for p in positions]
    classes = list(classes)
    if not positions or len(positions) != len(classes):
        raise BenchError(f"{len(positions)} positions and {len(classes)} classes do not make an axis")
    if any(b - a != 1 for a, b in zip(positions, positions[1:])):
        raise BenchError(f"positions {positions[0]}..{positions[-1]} are not consecutive")
    return positions, classes


def clean_edges(positions, classes, centre):
    """Outermost positions of the clean run through centre, lowest first."""
    positions, classes = check_axis(positions, classes)
    if centre not in positions:
        raise BenchError(f"the axis {positions[0]}..{positions[-1]} does not hold {centre}")
    low = high = positions.index(centre)
    if classes[low] != CLEAN:
        raise BenchError(f"the model predicts {centre} {classes[low]}, so there is no clean run to find edges in")
    while low > 0 and classes[low - 1] == CLEAN:
        low -= 1
    while high < len(classes) - 1 and classes[high + 1] == CLEAN:
        high += 1

    # A run that reaches the end of the axis has its edge beyond it
    if low == 0 or high == len(classes) - 1:
        end = positions[0] if low == 0 else positions[-1]
        raise BenchError(f"the clean run through {centre} reaches the end of the axis at {end}")
    return positions[low], positions[high]


def first_dirty(positions, classes, edge, step):
    """First position predicted dirty beyond edge in the direction of step, or None."""
    positions, classes = check_axis(positions, classes)
    index = positions.index(edge) + step
    while 0 <= index < len(positions):
        if classes[index] == DIRTY:
            return positions[index]
        index += step
    return None


def choose_points(offsets, row_classes, vrefs, column_classes, vref):
    """Centre, width edges, height edges and the predicted-dirty point nearest a width edge
    (the upper side on a tie)."""
    width_low, width_high = clean_edges(offsets, row_classes, 0)
    height_low, height_high = clean_edges(vrefs, column_classes, vref)
    candidates = []
    for edge, step in ((width_high, 1), (width_low, -1)):
        found = first_dirty(offsets, row_classes, edge, step)
        if found is not None:
            candidates.append((abs(found - edge), found))
    if not candidates:
        raise BenchError("the model predicts no dirty point beyond either width edge")
    beyond = min(candidates, key=lambda candidate: candidate[0])[1]
    return [Point("centre", 0, vref), Point("width_low", width_low, vref), Point("width_high", width_high, vref),
            Point("height_low", 0, height_low), Point("height_high", 0, height_high), Point("beyond", beyond, vref)]


# Prediction

def expected_errors(model, dc, pc, points, bits, tails):
    """Expected wrong bits of line A at each point over bits compared, one lane at pc + offset."""
    from model.lane_model import ModelError

    if len(bits) != len(points):
        raise BenchError("one bit count a point is needed")
    expected = np.zeros(len(points))
    for vref in sorted({point[1] for point in points}):
        rows = [i for i, point in enumerate(points) if point[1] == vref]
        data_codes = [scan_codes(pc, points[i][0])[0] for i in rows]
        try:
            ratios = model.error_ratios(dc, data_codes, vref, tails)
        except ModelError as error:
            raise BenchError(f"model at Vref code {vref}: {error}") from None
        expected[rows] = np.asarray(bits, dtype=float)[rows] * ratios
    return expected


def predict(model, dc, pc, points, bits):
    """Worst and mean expected errors and the class of every point."""
    worst, mean = (expected_errors(model, dc, pc, points, bits, tails) for tails in TAILS)
    try:
        kinds = classify(worst, mean)
    except ScanError as error:
        raise BenchError(f"model classes: {error}") from None
    return worst, mean, kinds


def model_axes(model, codes, bits):
    """Classes along the row and down the column, each point counting bits."""
    row = [(k, codes["vc"]) for k in range(-ROW_HALF_SPAN, ROW_HALF_SPAN + 1)]
    column = [(0, v) for v in range(COLUMN_LOW, COLUMN_HIGH + 1)]
    found = []
    for points in (row, column):
        worst, mean, kinds = predict(model, codes["dc"], codes["pc"], points, [bits] * len(points))
        found.append((points, worst, mean, kinds))
    return found


def nominal_bits():
    """Bits of a point's window, for the choice of points; the table counts the bits that each
    run compared after VREF settled."""
    return WINDOW_BITS


# Transistor runs

def settled_count(run, received, lag, t, vref, tolerance):
    """Errors over the window's bits launched after VREF has settled.

    The lane starts from zero, and the Vref DAC takes some 20 ns to settle from there, so the
    preamble's and the window's first bits are decided against a low VREF; they are left out,
    as in the lane's sampling figures.
    """
    settle, level = lane_deck.settle_time(t, vref, tolerance)
    first = lane_deck.settled_first(run.name, settle, run.first, run.count)
    stop = run.first + run.count
    try:
        found = bitmeasure.compare(run.bits_a, received, lag, first, stop - first)
    except MeasureError as error:
        raise BenchError(f"{run.name}: {error}") from None
    return Settled(errors=found.errors, compared=found.compared, first_bit=first, settle_s=settle, vref_v=level)


def point_segment(point, codes):
    data, _ = scan_codes(codes["pc"], point.offset)
    return lane_deck.segment(f"point_{point.name}", {"dc": codes["dc"], "pc": data, "vc": point.vref},
                             WINDOW_START, lane_deck.TRAINED_PREAMBLE, lane_deck.TRAINED_FLUSH,
                             lane_deck.TRAINED_TAIL, length=WINDOW_BITS)


def run_point(ctx, blocks, point, codes):
    """The measured segment of one point and its settled count, or the reason that it gave none."""
    run = point_segment(point, codes)
    try:
        measured = lane_deck.measure_segment(ctx, run, blocks)
        settled = count_settled(ctx, blocks, measured)
    except BenchError as error:
        return None, str(error)
    return (measured, settled), ""


def count_settled(ctx, blocks, measured):
    result, received = lane_deck.compared_bits(measured.data, measured.run, ctx.vdd)
    return settled_count(measured.run, received, result.lag, measured.data["time"], measured.data["v(VREF)"],
                         lane_deck.vref_tolerance(blocks))


def run_points(ctx, blocks, points, codes, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_point, ctx, blocks, point, codes) for point in points]
        return [future.result() for future in futures]


def results(model, codes, points, runs, ctx_cpu, bits_planned):
    """Each point's transistor count beside the model's expectation on the same bits."""
    found = []
    bits = [bits_planned if outcome is None else outcome[1].compared for outcome, _ in runs]
    worst, mean, kinds = predict(model, codes["dc"], codes["pc"], [(p.offset, p.vref) for p in points], bits)
    for index, (point, (outcome, failure)) in enumerate(zip(points, runs)):
        pc, edge = scan_codes(codes["pc"], point.offset)
        name = f"point_{point.name}"
        result = Result(point=point, pc=pc, edge=edge, bits=bits[index], errors=None,
                        lambda_worst=float(worst[index]), lambda_mean=float(mean[index]), kind=kinds[index],
                        cpu_s=ctx_cpu.get(name), failure=failure)
        if outcome is not None:
            measured, settled = outcome
            result.errors = settled.errors
            result.all_errors = measured.errors
            result.all_bits = measured.compared
            result.vref_v = settled.vref_v
            result.simulated_bits = int(round(measured.stop / UI))
        found.append(result)
    return found


# Table

def number(value, digits=3):
    """Expected count as printed: small ones in powers of ten."""
    if value == 0:
        return "0"
    if value < 10 ** -digits:
        exponent = math.floor(math.log10(value))
        return f"{value / 10 ** exponent:.1f}e{exponent}"
    return f"{value:.{digits}g}"


def table_text(found):
    """The points as an RST list table: offset, Vref code, bits and errors on transistors,
    the model's expected errors and class."""
    if not found:
        raise BenchError("no points to tabulate")
    header = ("Point", "Offset (PC)", "Vref code (VREF)", "Bits settled (all)", "Errors settled (all)",
              "Model λ, worst / mean", "Model class", "CPU s")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [header]
    for result in found:
        if result.errors is None:
            vref, bits, errors = str(result.point.vref), f"({result.bits} planned)", "failed"
        else:
            vref = f"{result.point.vref} ({result.vref_v * 1e3:.0f} mV)"
            bits, errors = f"{result.bits} ({result.all_bits})", f"{result.errors} ({result.all_errors})"
        cpu = "" if result.cpu_s is None else f"{result.cpu_s:.0f}"
        rows.append((result.point.name.replace("_", " "), f"{result.point.offset:+d} ({result.pc})", vref, bits, errors,
                     f"{number(result.lambda_worst)} / {number(result.lambda_mean)}", result.kind, cpu))
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    failures = [f"{result.point.name}: {result.failure}" for result in found if result.failure]
    if failures:
        lines += ["", *failures]
    return "\n".join(lines) + "\n"


def point_figures(found):
    figures = {}
    for result in found:
        name = result.point.name
        figures[f"offset_{name}"] = result.point.offset
        figures[f"vref_code_{name}"] = result.point.vref
        figures[f"pc_code_{name}"] = result.pc
        if result.errors is not None:
            figures[f"errors_{name}"] = result.errors
            figures[f"bits_{name}"] = result.bits
            figures[f"errors_all_{name}"] = result.all_errors
            figures[f"bits_all_{name}"] = result.all_bits
            figures[f"vref_mv_{name}"] = result.vref_v * 1e3
            figures[f"simulated_bits_{name}"] = result.simulated_bits
            figures[f"cpu_s_{name}"] = result.cpu_s
        figures[f"model_lambda_worst_{name}"] = result.lambda_worst
        figures[f"model_lambda_mean_{name}"] = result.lambda_mean
        figures[f"model_class_{name}"] = ("clean", "uncertain", "dirty").index(result.kind)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def print_plan(codes, points, worst, mean, kinds, bits):
    print(f"points at DC {codes['dc']}, trained PC {codes['pc']} and VC {codes['vc']}, the model on {bits} bits a "
          "point:")
    for point, high, middle, kind in zip(points, worst, mean, kinds):
        pc, edge = scan_codes(codes["pc"], point.offset)
        print(f"  {point.name:12s} offset {point.offset:+3d}  PC {pc:2d}  edge {edge:2d}  VC {point.vref:2d}  "
              f"lambda worst {number(high)}  mean {number(middle)}  {kind}")
    sys.stdout.flush()


def print_axis(title, points, axis, kinds):
    marks = {"clean": ".", "uncertain": "?", "dirty": "x"}
    print(f"{title} {points[0][axis]}..{points[-1][axis]}: " + "".join(marks[kind] for kind in kinds))


def main():
    try:
        ctx = context_from_env()
        jobs = parallel_runs({"ODICIJ_JOBS": os.environ.get("ODICIJ_JOBS", DEFAULT_JOBS)})

        with Stage(ctx, "blocks"):
            blocks = block_figures.measure_blocks(ctx, jobs)
        print(f"block figures at {ctx.corner}: {block_figures.block_cpu(ctx)['cpu_s_blocks']:.1f} CPU s of ngspice")

        with Stage(ctx, "training"):
            codes = lane_codes.trained_codes(blocks, ctx.run_dir, ctx.corner)
        print(f"codes from {codes['source']}: DC {codes['dc']} PC {codes['pc']} VC {codes['vc']}, "
              f"state {codes['state']}")

        from model.lane_model import LaneModel, ModelError
        try:
            model = LaneModel.from_blocks(blocks)
        except ModelError as error:
            raise BenchError(f"model: {error}") from None

        with Stage(ctx, "points"):
            bits = nominal_bits()
            (row, _, _, row_kinds), (column, _, _, column_kinds) = model_axes(model, codes, bits)
            print_axis("model row, offsets", row, 0, row_kinds)
            print_axis("model column, Vref codes", column, 1, column_kinds)
            points = choose_points([k for k, _ in row], row_kinds, [v for _, v in column], column_kinds,
                                   codes["vc"])
            plan = predict(model, codes["dc"], codes["pc"], [(p.offset, p.vref) for p in points],
                           [bits] * len(points))
        print_plan(codes, points, *plan, bits)
        print_figures({"dc_code": codes["dc"], "pc_code": codes["pc"], "vref_code": codes["vc"],
                       "planned_bits": bits})

        with Stage(ctx, "lane"):
            runs = run_points(ctx, blocks, points, codes, jobs)
        found = results(model, codes, points, runs, ctx.cpu, bits)
        print_figures(point_figures(found))
        print_figures({"cpu_s_points": sum(r.cpu_s for r in found if r.cpu_s is not None),
                       "cpu_s_total": own_cpu()})
        table = table_text(found)
        (ctx.run_dir / "scan_points.rst").write_text(table)
        print(table)
        failed = [r.point.name for r in found if r.errors is None]
        if failed:
            raise BenchError(f"no count at {', '.join(failed)}")
    except BenchError as error:
        print(f"scan_points: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
