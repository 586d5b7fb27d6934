"""Readers of the Yosys statistics and OpenSTA summaries that `make synth` prints."""

import re


class ReportError(ValueError):
    """A report that is missing, incomplete or not in the expected form."""


TOP = "odicij_logic"

# Yosys generic cells that hold state; a latch or a cell left as a word-level one is an error
GENERIC_FLOP = re.compile(r"\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_[NP01]+_$")
GENERIC_GATE = re.compile(
    r"\$_(BUF|NOT|AND|NAND|OR|NOR|XOR|XNOR|ANDNOT|ORNOT|MUX|NMUX|AOI3|OAI3|AOI4|OAI4)_$")
KIT_FLOP = re.compile(r"sg13g2_s?df\w+$")
KIT_LATCH = re.compile(r"sg13g2_dl[hl]\w*$")
KIT_CELL = re.compile(r"sg13g2_\w+$")

SUMMARY_FIELDS = ("wires", "wire bits", "public wires", "public wire bits", "ports", "port bits")


def _module_section(text):
    """Lines of the top module's section in the last statistics block of a Yosys report."""
    header = f"=== {TOP} ==="
    starts = [index for index, line in enumerate(text.splitlines()) if line.strip() == header]
    if not starts:
        raise ReportError(f"no '{header}' section")
    lines = text.splitlines()[starts[-1] + 1:]
    section = []
    for line in lines:
        if line.startswith("==="):
            break
        section.append(line)
    return section


def _number(token):
    try:
        return float(token)
    except ValueError as error:
        raise ReportError(f"not a number: {token!r}") from error


def generic_count(text):
    """Flops and cells of the top module after `synth`, from `stat` without a Liberty."""
    cells = None
    by_type = {}
    for line in _module_section(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("+-") or stripped == "|":
            continue
        if stripped.startswith("Chip area"):
            raise ReportError("generic statistics carry no area; this is a mapped report")
        match = re.fullmatch(r"(\d+)\s+(.+)", stripped)
        if not match:
            raise ReportError(f"unparsed line in the generic statistics: {stripped!r}")
        count, name = int(match.group(1)), match.group(2)
        if name == "cells":
            cells = count
        elif name in SUMMARY_FIELDS:
            continue
        elif GENERIC_FLOP.fullmatch(name) or GENERIC_GATE.fullmatch(name):
            by_type[name] = count
        else:
            raise ReportError(f"cell type {name!r} is not a generic gate or flop")
    if cells is None:
        raise ReportError("no cell count in the generic statistics")
    if not by_type or sum(by_type.values()) != cells:
        raise ReportError(f"cell types add up to {sum(by_type.values())}, not {cells}")
    flops = sum(count for name, count in by_type.items() if GENERIC_FLOP.fullmatch(name))
    return {"flops": flops, "cells": cells}


def mapped_count(text):
    """Flops, cells and area (um^2) of the top module after mapping, from `stat -liberty`."""
    cells = None
    area = None
    by_type = {}
    for line in _module_section(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("+-") or stripped.startswith("|"):
            continue
        match = re.fullmatch(r"Chip area for module '\\?(\w+)': (\S+)", stripped)
        if match:
            if match.group(1) != TOP:
                raise ReportError(f"area of {match.group(1)}, not {TOP}")
            area = _number(match.group(2))
            continue
        if stripped.startswith("of which used for sequential elements"):
            continue
        match = re.fullmatch(r"(\d+)\s+(\S+)\s+(.+)", stripped)
        if not match:
            raise ReportError(f"unparsed line in the mapped statistics: {stripped!r}")
        count, name = int(match.group(1)), match.group(3)
        if name == "cells":
            cells = count
        elif match.group(2) == "-":
            continue
        elif KIT_LATCH.fullmatch(name):
            raise ReportError(f"latch {name} in the mapped netlist")
        elif KIT_CELL.fullmatch(name):
            _number(match.group(2))
            by_type[name] = count
        else:
            raise ReportError(f"cell {name!r} is not a kit cell")
    if cells is None:
        raise ReportError("no cell count in the mapped statistics")
    if area is None:
        raise ReportError("no chip area in the mapped statistics")
    if not by_type or sum(by_type.values()) != cells:
        raise ReportError(f"cell types add up to {sum(by_type.values())}, not {cells}")
    flops = sum(count for name, count in by_type.items() if KIT_FLOP.fullmatch(name))
    return {"flops": flops, "cells": cells, "area_um2": area}


def sta_summary(text):
    """Worst setup and hold slack (ns) and setup TNS from one OpenSTA run of sta.tcl."""
    if "== summary" not in text or "== end" not in text:
        raise ReportError("the timing report has no complete summary section")
    for line in text.splitlines():
        if line.startswith("Error"):
            raise ReportError(f"OpenSTA reported an error: {line.strip()}")
    summary = text.split("== summary", 1)[1].split("== end", 1)[0]
    values = {}
    for line in summary.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        match = re.fullmatch(r"(worst slack max|worst slack min|tns max) (\S+)", stripped)
        if not match:
            raise ReportError(f"unparsed line in the timing summary: {stripped!r}")
        if match.group(1) in values:
            raise ReportError(f"'{match.group(1)}' given twice")
        values[match.group(1)] = _number(match.group(2))
    for key in ("worst slack max", "worst slack min", "tns max"):
        if key not in values:
            raise ReportError(f"no '{key}' in the timing summary")
        if values[key] != values[key] or abs(values[key]) == float("inf"):
            raise ReportError(f"'{key}' is {values[key]}, so nothing was timed")
    return {"setup": values["worst slack max"], "hold": values["worst slack min"],
            "setup_tns": values["tns max"]}


def worst_over_corners(corners):
    """The smallest setup and hold slack over corners, each with the corner that gave it."""
    if len(corners) < 2:
        raise ReportError("the worst slack needs both corners")
    result = {}
    for kind in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][kind])
        result[kind] = (corners[corner][kind], corner)
    return result
