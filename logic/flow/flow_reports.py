"""Readers of the detailed router's log and report and of the post-route timing report."""

import math
import re

CORNERS = ("slow", "fast")
# Masters that fill rows and carry no logic
PHYSICAL_ONLY = ("CORE_SPACER",)
# OpenSTA gives a huge slack where no path is timed
UNTIMED_NS = 1e6


class ReportError(ValueError):
    """A report that is missing, incomplete or not in the expected form."""


def _number(token):
    try:
        value = float(token)
    except ValueError as error:
        raise ReportError(f"not a number: {token!r}") from error
    if not math.isfinite(value):
        raise ReportError(f"{token!r} is not a finite number")
    return value


def _count(token):
    if not re.fullmatch(r"\d+", token):
        raise ReportError(f"not a count: {token!r}")
    return int(token)


def _sections(text):
    """The report's sections by name, from its '== NAME' lines up to '== end'."""
    sections = {}
    name = None
    ended = False
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name == "end":
                ended = True
                break
            if name in sections:
                raise ReportError(f"section '{name}' given twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    if not ended:
        raise ReportError("the timing report has no '== end' line, so the run did not finish")
    return sections


def _section(sections, name):
    if name not in sections:
        raise ReportError(f"no '== {name}' section")
    return [line.strip() for line in sections[name] if line.strip()]


def _no_errors(text):
    for line in text.splitlines():
        if line.startswith("Error") or line.startswith("[ERROR"):
            raise ReportError(f"OpenROAD reported an error: {line.strip()}")


def route_violations(log, drc):
    """Violations left by the detailed router: its last count in the log, and its report's entries.

    The two must agree, and the log must show a finished route."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log, flags=re.MULTILINE)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, flags=re.MULTILINE):
        raise ReportError("the detailed-route log does not show a complete route")
    last = _count(counts[-1])
    entries = 0
    for line in drc.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            entries += 1
        elif not (stripped.startswith("srcs:") or stripped.startswith("bbox =")
                  or stripped.startswith("congestion information:")):
            raise ReportError(f"unparsed line in the route's DRC report: {stripped!r}")
    if entries != last:
        raise ReportError(f"the log gives {last} violations and the DRC report {entries}")
    return last


def timing_summary(text):
    """Worst setup and hold slack (ns) at each corner, after checks that every net was annotated."""
    _no_errors(text)
    sections = _sections(text)
    found = {}
    listed = {"unannotated": [], "partially": []}
    bare_loads = 0
    previous = None
    for line in _section(sections, "parasitics"):
        match = re.fullmatch(r"Found (\S+) (unannotated|partially unannotated) drivers\.", line)
        if match:
            found[match.group(2).split()[0]] = _count(match.group(1))
            previous = None
            continue
        match = re.fullmatch(r"load (\S+)", line)
        if match:
            if previous != "partially":
                raise ReportError(f"load pin without a partially annotated driver: {line!r}")
            bare_loads += 1
            continue
        match = re.fullmatch(r"(unannotated|partially) (\S+) loads (\S+)", line)
        if not match:
            raise ReportError(f"unparsed line in the parasitics section: {line!r}")
        listed[match.group(1)].append((match.group(2), _count(match.group(3))))
        previous = match.group(1)
    for kind, label in (("unannotated", "unannotated"), ("partially", "partially unannotated")):
        if kind not in found:
            raise ReportError(f"the parasitics section gives no count of {label} drivers")
        if found[kind] != len(listed[kind]):
            raise ReportError(f"{found[kind]} {label} drivers counted, {len(listed[kind])} listed")
    if listed["partially"]:
        raise ReportError(f"{len(listed['partially'])} drivers partly without parasitics "
                          f"({bare_loads} load pins without), first {listed['partially'][0][0]}")
    loaded = [name for name, loads in listed["unannotated"] if loads]
    if loaded:
        raise ReportError(f"{len(loaded)} drivers with loads but no parasitics after extraction, "
                          f"first {loaded[0]}")
    timing = {}
    for corner in CORNERS:
        values = {}
        for line in _section(sections, f"corner {corner}"):
            match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
            if not match:
                raise ReportError(f"unparsed line at the {corner} corner: {line!r}")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in values:
                raise ReportError(f"{kind} slack given twice at the {corner} corner")
            values[kind] = _number(match.group(2))
            if abs(values[kind]) > UNTIMED_NS:
                raise ReportError(f"{kind} slack {values[kind]} ns at the {corner} corner, "
                                  f"so nothing was timed")
        for kind in ("setup", "hold"):
            if kind not in values:
                raise ReportError(f"no {kind} slack at the {corner} corner")
        timing[corner] = values
    return timing


def design_summary(text):
    """Cells (fill left out), core area (um^2) and clock periods (ns) from the timing report."""
    _no_errors(text)
    lines = _section(_sections(text), "design")
    area = None
    instances = {}
    clocks = {}
    for line in lines:
        fields = line.split()
        if fields[0] == "core_area_um2" and len(fields) == 2:
            area = _number(fields[1])
        elif fields[0] == "instances" and len(fields) == 3:
            instances[fields[1]] = _count(fields[2])
        elif fields[0] == "clock" and len(fields) == 3:
            clocks[fields[1]] = _number(fields[2])
        else:
            raise ReportError(f"unparsed line in the design section: {line!r}")
    if area is None or area <= 0:
        raise ReportError("no core area in the design section")
    cells = sum(count for kind, count in instances.items() if kind not in PHYSICAL_ONLY)
    if cells == 0:
        raise ReportError("no cells in the design section")
    if not clocks or min(clocks.values()) <= 0:
        raise ReportError("no clock periods in the design section")
    return {"cells": cells, "core_area_um2": area, "clocks": clocks}


def worst_over_corners(corners):
    """The smallest setup and hold slack over both corners, each with the corner that gave it."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ReportError(f"no timing at {', '.join(missing)}")
    result = {}
    for kind in ("setup", "hold"):
        corner = min(CORNERS, key=lambda name: corners[name][kind])
        result[kind] = (corners[corner][kind], corner)
    return result
