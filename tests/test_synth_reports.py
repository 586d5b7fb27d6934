import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synth"
sys.path.insert(0, str(ROOT / "logic" / "synth"))

from synth_reports import (ReportError, generic_count, mapped_count, sta_summary,  # noqa: E402
                           worst_over_corners)


def read(name):
    return (CASES / name).read_text()


def test_generic_count_known_report():
    assert generic_count(read("generic.stat")) == {"flops": 155, "cells": 1000}


def test_generic_count_takes_the_last_statistics_block():
    text = read("generic.stat").replace("     1000 cells", "     1001 cells", 1)
    later = read("generic.stat")
    assert generic_count(text + later) == {"flops": 155, "cells": 1000}


def test_generic_count_garbled_type_line_raises():
    text = read("generic.stat").replace("      345   $_NAND_", "      345   NAND gates")
    with pytest.raises(ReportError):
        generic_count(text)


def test_generic_count_types_not_adding_up_raises():
    text = read("generic.stat").replace("      345   $_NAND_", "      354   $_NAND_")
    with pytest.raises(ReportError):
        generic_count(text)


def test_generic_count_word_level_cell_raises():
    text = read("generic.stat").replace("      200   $_XOR_", "      199   $_XOR_\n        1   $mem_v2")
    with pytest.raises(ReportError):
        generic_count(text)


def test_generic_count_missing_section_raises():
    text = read("generic.stat").replace("=== odicij_logic ===", "=== lane_logic ===")
    with pytest.raises(ReportError):
        generic_count(text)


def test_generic_count_missing_cell_total_raises():
    text = read("generic.stat").replace("     1000 cells\n", "")
    with pytest.raises(ReportError):
        generic_count(text)


def test_mapped_count_known_report():
    assert mapped_count(read("mapped.stat")) == {"flops": 155, "cells": 1200, "area_um2": 20437.25}


def test_mapped_count_missing_area_raises():
    text = read("mapped.stat").replace("Chip area for module", "Area of module")
    with pytest.raises(ReportError):
        mapped_count(text)
    text = "\n".join(line for line in read("mapped.stat").splitlines() if "Chip area" not in line)
    with pytest.raises(ReportError):
        mapped_count(text)


def test_mapped_count_foreign_cell_raises():
    text = read("mapped.stat").replace("sg13g2_xor2_1", "xor2")
    with pytest.raises(ReportError):
        mapped_count(text)


def test_mapped_count_latch_raises():
    text = read("mapped.stat").replace("sg13g2_tielo", "sg13g2_dlhq_1")
    with pytest.raises(ReportError):
        mapped_count(text)


def test_mapped_count_rejects_a_generic_report():
    with pytest.raises(ReportError):
        mapped_count(read("generic.stat"))


def test_sta_summary_known_reports():
    assert sta_summary(read("sta_slow.rpt")) == {"setup": -0.412, "hold": 0.263, "setup_tns": -3.118}
    assert sta_summary(read("sta_fast.rpt")) == {"setup": 3.046, "hold": 0.118, "setup_tns": 0.0}


def test_sta_summary_missing_section_raises():
    text = read("sta_slow.rpt")
    with pytest.raises(ReportError):
        sta_summary(text.split("== summary")[0])
    with pytest.raises(ReportError):
        sta_summary(text.replace("== end", ""))


def test_sta_summary_missing_value_raises():
    text = read("sta_slow.rpt").replace("worst slack min 0.263\n", "")
    with pytest.raises(ReportError):
        sta_summary(text)


def test_sta_summary_garbled_line_raises():
    text = read("sta_slow.rpt").replace("worst slack max -0.412", "worst slack max is -0.412")
    with pytest.raises(ReportError):
        sta_summary(text)
    text = read("sta_slow.rpt").replace("worst slack max -0.412", "worst slack max -0.4x2")
    with pytest.raises(ReportError):
        sta_summary(text)


def test_sta_summary_nothing_timed_raises():
    text = read("sta_slow.rpt").replace("worst slack max -0.412", "worst slack max INF")
    with pytest.raises(ReportError):
        sta_summary(text)


def test_sta_summary_tool_error_raises():
    text = read("sta_slow.rpt").replace("== setup", "Error: sta.tcl, 4 cannot open file\n== setup")
    with pytest.raises(ReportError):
        sta_summary(text)


def test_worst_over_corners_both_orders():
    slow = {"setup": -0.412, "hold": 0.263}
    fast = {"setup": 3.046, "hold": 0.118}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_over_corners(corners) == {"setup": (-0.412, "slow"), "hold": (0.118, "fast")}


def test_worst_over_corners_needs_both_corners():
    with pytest.raises(ReportError):
        worst_over_corners({"slow": {"setup": 1.0, "hold": 0.1}})
