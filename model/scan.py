"""Margin scan of the logic against the model's statistical eye at the scan's own points."""

from dataclasses import dataclass

import numpy as np

from model.lane_model import INTERP_CODES, TAILS, VREF_CODES, ModelError

# Expected wrong bits at a point, lambda. A point reads clean at least 95 % of the time under
# Poisson counting when lambda is below CLEAN_BELOW with the bits beyond the model's patterns at
# their least favourable sum, and dirty at least 99 % of the time when lambda is above
# DIRTY_ABOVE with those bits at their mean. Every other point may read either way. The worst
# case alone would call points dirty that read clean, because a PRBS7 period seldom brings the
# least favourable older bits: on this design's block figures the worst-case lambda reached 11
# at points that the model's own sampled decisions counted clean.
CLEAN_BELOW = 0.05
DIRTY_ABOVE = 5.0
CLEAN, UNCERTAIN, DIRTY = "clean", "uncertain", "dirty"

# The logic's point counter saturates at 8 bits
MAX_POINT_ERRORS = 255


class ScanError(Exception):
    """A scan or a prediction that cannot be compared."""


@dataclass(frozen=True)
class Run:
    """The longest clean run along one axis of the scan against the runs that the prediction allows.

    Positions are offsets (a row) or Vref codes (a column). start and stop are the measured
    run's ends, None when no point is clean. The predicted width spans width_low (uncertain
    points dirty) to width_high (uncertain points clean). error_steps is the worst of the
    distances from each measured end to the nearest end that the prediction allows, and from
    the measured width to the predicted span of widths.
    """

    positions: tuple
    measured: tuple
    worst: tuple
    mean: tuple
    classes: tuple
    start: object
    stop: object
    width: int
    width_low: int
    width_high: int
    error_steps: int


def expected_counts(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ScanError(f"{name} expected error counts must be finite, non-negative and not empty")
    return values


def classify(worst, mean):
    """Class of each point from its expected wrong bits with the older bits at their worst and
    at their mean."""
    worst = expected_counts(worst, "worst-case")
    mean = expected_counts(mean, "mean")
    if worst.shape != mean.shape:
        raise ScanError("worst-case and mean expected counts differ in length")
    if np.any(mean > worst * (1 + 1e-6) + 1e-9):
        raise ScanError("a mean expected count exceeds its worst case")
    return tuple(CLEAN if high < CLEAN_BELOW else DIRTY if middle > DIRTY_ABOVE else UNCERTAIN
                 for high, middle in zip(worst, mean))


def longest_run(clean):
    """First longest run of clean points as (start index, stop index), or None; ties go to the
    first run, as in the logic."""
    best, start = None, None
    for index, good in enumerate(list(clean) + [False]):
        if good and start is None:
            start = index
        elif not good and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


def run_length(run):
    return 0 if run is None else run[1] - run[0] + 1


def allowed_starts(classes):
    """Indices where a clean run may start: the point is not dirty and the one before it, if
    any, is not clean."""
    return [i for i, kind in enumerate(classes) if kind != DIRTY and (i == 0 or classes[i - 1] != CLEAN)]


def allowed_stops(classes):
    last = len(classes) - 1
    return [i for i, kind in enumerate(classes) if kind != DIRTY and (i == last or classes[i + 1] != CLEAN)]


def distance(index, allowed, fallback):
    return min((abs(index - other) for other in allowed), default=fallback)


def compare_run(positions, errors, worst, mean):
    """Measured errors along one axis (consecutive positions) against the expected counts with
    the older bits at their worst and at their mean."""
    positions = tuple(int(p) for p in positions)
    errors = tuple(int(e) for e in errors)
    if not positions or len(errors) != len(positions) or len(worst) != len(positions):
        raise ScanError("positions, errors and expected counts differ in length or are empty")
    if any(b - a != 1 for a, b in zip(positions, positions[1:])):
        raise ScanError(f"positions {positions} are not consecutive")
    classes = classify(worst, mean)
    measured = longest_run([e == 0 for e in errors])
    width = run_length(measured)
    width_low = run_length(longest_run([kind == CLEAN for kind in classes]))
    width_high = run_length(longest_run([kind != DIRTY for kind in classes]))

    # Width against the span of predicted widths, then each measured end against its allowed ends
    error = max(width_low - width, width - width_high, 0)
    if measured is not None:
        error = max(error, distance(measured[0], allowed_starts(classes), width),
                    distance(measured[1], allowed_stops(classes), width))
    start = None if measured is None else positions[measured[0]]
    stop = None if measured is None else positions[measured[1]]
    return Run(positions=positions, measured=errors, worst=tuple(float(x) for x in worst),
               mean=tuple(float(x) for x in mean), classes=classes,
               start=start, stop=stop, width=width, width_low=width_low, width_high=width_high, error_steps=error)


def whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ScanError(f"{name} = {value!r} is not a whole number in {low}..{high}")
    return int(value)


def serpentine(request):
    """Points of a scan in the order that the logic makes them: offset outside from -half_span,
    Vref inside, rising on the first column and turning at every column."""
    half_span = whole(request.get("half_span"), "half_span", 0, INTERP_CODES // 2)
    low = whole(request.get("vref_low"), "vref_low", 0, VREF_CODES - 1)
    high = whole(request.get("vref_high"), "vref_high", low, VREF_CODES - 1)
    column = list(range(low, high + 1))
    order = []
    for index, offset in enumerate(range(-half_span, half_span + 1)):
        order += [(offset, vref) for vref in (column if index % 2 == 0 else column[::-1])]
    return order


def read_scan(scan, request, reference_vref):
    """Check one scan read over the bus against its request; return {(offset, vref): errors}.

    Every point must come exactly once and in the logic's order, and the logic's own width
    (along the reference Vref row) and height (down the offset-0 column) must be the longest
    clean runs of its points, so a torn or shifted read fails.
    """
    if not isinstance(scan, dict):
        raise ScanError("the scan is not a record")
    for key in ("points", "width", "height", "codes"):
        if key not in scan:
            raise ScanError(f"the scan lacks {key!r}")
    if scan.get("problems"):
        raise ScanError(f"the scan's read-out found: {'; '.join(map(str, scan['problems']))}")
    order = serpentine(request)
    points = scan["points"]
    if not isinstance(points, list) or len(points) != len(order):
        count = len(points) if isinstance(points, list) else "no list of"
        raise ScanError(f"the scan holds {count} points, the request makes {len(order)}")
    counts = {}
    for index, (point, place) in enumerate(zip(points, order)):
        if not isinstance(point, (list, tuple)) or len(point) != 3:
            raise ScanError(f"point {index} is not [offset, vref, errors]: {point!r}")
        offset = whole(point[0], f"point {index} offset", -INTERP_CODES // 2, INTERP_CODES // 2)
        vref = whole(point[1], f"point {index} Vref code", 0, VREF_CODES - 1)
        errors = whole(point[2], f"point {index} errors", 0, MAX_POINT_ERRORS)
        if (offset, vref) != place:
            raise ScanError(f"point {index} is at {(offset, vref)}, the scan's order puts {place} there")
        counts[place] = errors

    reference_vref = whole(reference_vref, "reference Vref code", 0, VREF_CODES - 1)
    row = sorted((k, e) for (k, v), e in counts.items() if v == reference_vref)
    column = sorted((v, e) for (k, v), e in counts.items() if k == 0)
    for name, line in (("width", row), ("height", column)):
        found = run_length(longest_run([e == 0 for _, e in line]))
        reported = whole(scan[name], f"the scan's {name}", 0, 127)
        if reported != found:
            raise ScanError(f"the scan reports {name} {reported}, its points give {found}")
    codes = scan["codes"]
    if not isinstance(codes, (list, tuple)) or len(codes) != 2:
        raise ScanError(f"the scan's frozen codes {codes!r} are not two codes")
    for code in codes:
        whole(code, "frozen code", 0, INTERP_CODES - 1)
    return counts


@dataclass(frozen=True)
class ScanComparison:
    row: Run
    column: Run
    row_codes: tuple
    column_codes: tuple
    vref: int
    dwell_words: int

    def figures(self):
        """Figures as the model bench prints them."""
        return {"scan_width_error_steps": self.row.error_steps, "scan_height_error_steps": self.column.error_steps,
                "scan_width_codes": self.row.width, "model_scan_width_codes_min": self.row.width_low,
                "model_scan_width_codes_max": self.row.width_high, "scan_height_codes": self.column.width,
                "model_scan_height_codes_min": self.column.width_low,
                "model_scan_height_codes_max": self.column.width_high}


def compare_scans(model, dc, vref, row_scan, row_request, column_scan, column_request, dwell_words):
    """The row scan (along the trained Vref code) and the column scan (offset 0) of one pair
    against the model's expected errors at the same points.

    Each scan is predicted at its own frozen codes, because the loop runs again between scans
    and may stand a code away.
    """
    row = read_scan(row_scan, row_request, vref)
    column = read_scan(column_scan, column_request, vref)
    if row_request["vref_low"] != vref or row_request["vref_high"] != vref:
        raise ScanError(f"the row scan is not along the trained Vref code {vref}")
    if column_request["half_span"] != 0:
        raise ScanError("the column scan must hold the offset at 0")

    runs, frozen = [], []
    for scan, counts in ((row_scan, row), (column_scan, column)):
        codes = tuple(int(code) for code in scan["codes"])
        points = sorted(counts)
        try:
            expected = [model.scan_expected_errors(dc, codes, points, dwell_words, tails) for tails in TAILS]
        except ModelError as error:
            raise ScanError(f"prediction: {error}") from None
        axis = [k for k, _ in points] if counts is row else [v for _, v in points]
        runs.append(compare_run(axis, [counts[p] for p in points], *expected))
        frozen.append(codes)
    return ScanComparison(row=runs[0], column=runs[1], row_codes=frozen[0], column_codes=frozen[1], vref=int(vref),
                          dwell_words=int(dwell_words))


def write_shmoo_png(path, comparison, title):
    """Measured points of both scans over the model's class at each of them."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shades = {CLEAN: "#c8e6c9", UNCERTAIN: "#fff59d", DIRTY: "#ffcdd2"}
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    cells = [(k, comparison.vref, run_class, errors) for k, run_class, errors in
             zip(comparison.row.positions, comparison.row.classes, comparison.row.measured)]
    cells += [(0, v, run_class, errors) for v, run_class, errors in
              zip(comparison.column.positions, comparison.column.classes, comparison.column.measured)]
    for offset, vref, kind, _ in cells:
        axes.add_patch(plt.Rectangle((offset - 0.5, vref - 0.5), 1, 1, color=shades[kind], linewidth=0))
    clean = [(k, v) for k, v, _, e in cells if e == 0]
    dirty = [(k, v) for k, v, _, e in cells if e > 0]
    if clean:
        axes.plot(*zip(*clean), "o", color="tab:green", markersize=2.5, label="measured clean")
    if dirty:
        axes.plot(*zip(*dirty), "x", color="tab:red", markersize=3, label="measured errors")
    for kind in (CLEAN, UNCERTAIN, DIRTY):
        axes.add_patch(plt.Rectangle((0, 0), 0, 0, color=shades[kind], label=f"model {kind}"))
    offsets = comparison.row.positions
    vrefs = comparison.column.positions
    axes.set_xlim(min(offsets) - 1, max(offsets) + 1)
    axes.set_ylim(min(vrefs) - 1, max(vrefs) + 1)
    axes.set_xlabel("interpolator offset (codes)", fontsize=7)
    axes.set_ylabel("Vref code", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.legend(fontsize=5, loc="upper right", ncol=1, framealpha=0.8)
    axes.set_title(f"{title}: width {comparison.row.width} (model {comparison.row.width_low} to "
                   f"{comparison.row.width_high}), height {comparison.column.width} (model "
                   f"{comparison.column.width_low} to {comparison.column.width_high})", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
