import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "logic" / "flow"))

from flow_reports import (ReportError, design_summary, route_violations,  # noqa: E402
                          timing_summary, worst_over_corners)
from run_flow import (WORK_ENTRIES, FlowError, clear_work_area, cores_from_environment,  # noqa: E402
                      figures, flow_environment, read_results)

PLACE = Path("ihp-sg13g2") / "odicij_logic" / "base"


def read(name):
    return (CASES / name).read_text()


# Detailed routing

def test_route_violations_known_report():
    assert route_violations(read("route.log"), read("route_drc.rpt")) == 2


def test_route_violations_clean_route():
    log = read("route.log").replace("= 2.", "= 0.").replace("with 2 violations", "with 0 violations")
    assert route_violations(log, "") == 0


def test_route_violations_takes_the_last_iteration():
    log = read("route.log").replace("= 2.", "= 57.")
    with pytest.raises(ReportError, match="57"):
        route_violations(log, read("route_drc.rpt"))


def test_route_violations_log_and_report_disagree_raises():
    with pytest.raises(ReportError):
        route_violations(read("route.log"), read("route_drc.rpt").split("violation type: Cut")[0])


def test_route_violations_missing_count_raises():
    log = "\n".join(line for line in read("route.log").splitlines()
                    if "Number of violations" not in line)
    with pytest.raises(ReportError):
        route_violations(log, "")


def test_route_violations_unfinished_route_raises():
    log = read("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        route_violations(log, read("route_drc.rpt"))


def test_route_violations_garbled_count_raises():
    log = read("route.log").replace("= 2.", "= 2x.")
    with pytest.raises(ReportError):
        route_violations(log, read("route_drc.rpt"))


def test_route_violations_garbled_report_line_raises():
    drc = read("route_drc.rpt").replace("\tsrcs: net:_04211_", "\tsources _04211_")
    with pytest.raises(ReportError):
        route_violations(read("route.log"), drc)


# Timing after routing

def test_timing_known_report():
    timing = timing_summary(read("timing.rpt"))
    assert timing == {"slow": {"setup": -0.123, "hold": 0.210},
                      "fast": {"setup": 2.456, "hold": 0.034}}


def test_worst_over_corners_known_report():
    worst = worst_over_corners(timing_summary(read("timing.rpt")))
    assert worst["setup"] == (-0.123, "slow")
    assert worst["hold"] == (0.034, "fast")


def test_worst_over_corners_both_orders():
    slow_worse = {"slow": {"setup": 0.5, "hold": 0.3}, "fast": {"setup": 1.5, "hold": 0.1}}
    fast_worse = {"fast": {"setup": 0.2, "hold": 0.4}, "slow": {"setup": 0.9, "hold": 0.05}}
    assert worst_over_corners(slow_worse) == {"setup": (0.5, "slow"), "hold": (0.1, "fast")}
    assert worst_over_corners(fast_worse) == {"setup": (0.2, "fast"), "hold": (0.05, "slow")}


def test_worst_over_corners_needs_both_corners():
    with pytest.raises(ReportError):
        worst_over_corners({"slow": {"setup": 0.5, "hold": 0.3}})


def test_timing_missing_corner_section_raises():
    text = read("timing.rpt").replace("== corner fast", "== corner typical")
    with pytest.raises(ReportError, match="fast"):
        timing_summary(text)


def test_timing_missing_hold_value_raises():
    text = read("timing.rpt").replace("worst slack min 0.210\n", "")
    with pytest.raises(ReportError, match="hold"):
        timing_summary(text)


def test_timing_garbled_number_raises():
    text = read("timing.rpt").replace("worst slack max -0.123", "worst slack max -0.1.23")
    with pytest.raises(ReportError):
        timing_summary(text)


def test_timing_infinite_slack_raises():
    text = read("timing.rpt").replace("worst slack min 0.034", "worst slack min INF")
    with pytest.raises(ReportError):
        timing_summary(text)


def test_timing_unparsed_line_raises():
    text = read("timing.rpt").replace("worst slack max 2.456", "worst slack max 2.456 ns")
    with pytest.raises(ReportError):
        timing_summary(text)


def test_timing_unfinished_report_raises():
    text = read("timing.rpt").split("== electrical")[0]
    with pytest.raises(ReportError, match="end"):
        timing_summary(text)


def test_timing_unannotated_driver_with_loads_raises():
    text = read("timing.rpt").replace("clkload0/X loads 0", "clkbuf_0_rx_clk[7]/X loads 16")
    with pytest.raises(ReportError, match="clkbuf_0_rx_clk"):
        timing_summary(text)


def test_timing_unannotated_count_not_listed_raises():
    text = read("timing.rpt").replace("Found 2 unannotated", "Found 3 unannotated")
    with pytest.raises(ReportError):
        timing_summary(text)


def test_timing_partially_unannotated_driver_raises():
    text = read("timing.rpt").replace(
        "Found 0 partially unannotated drivers.",
        "Found 1 partially unannotated drivers.\npartially _27445_/X loads 3")
    with pytest.raises(ReportError, match="partly"):
        timing_summary(text)


def test_timing_partially_unannotated_driver_with_its_loads_raises():
    text = read("timing.rpt").replace(
        "Found 0 partially unannotated drivers.",
        "Found 2 partially unannotated drivers.\n"
        "partially clkbuf_0_rx_clk[7]/X loads 8\n"
        "load clkbuf_3_0_0_rx_clk[7]/A\n"
        "load clkbuf_3_1_0_rx_clk[7]/A\n"
        "partially rx_clk[7] loads 1\n"
        "load clkbuf_0_rx_clk[7]/A")
    with pytest.raises(ReportError, match=r"2 drivers partly .*\(3 load pins"):
        timing_summary(text)


def test_timing_load_line_under_an_unannotated_driver_raises():
    text = read("timing.rpt").replace("clkload0/X loads 0",
                                      "clkload0/X loads 0\nload _27445_/A")
    with pytest.raises(ReportError, match="load pin"):
        timing_summary(text)


def test_timing_load_line_without_a_driver_raises():
    text = read("timing.rpt").replace("Found 0 partially unannotated drivers.",
                                      "Found 0 partially unannotated drivers.\nload _27445_/A")
    with pytest.raises(ReportError, match="load pin"):
        timing_summary(text)


def test_timing_missing_parasitics_section_raises():
    text = read("timing.rpt").replace("== parasitics\n", "")
    with pytest.raises(ReportError):
        timing_summary(text)


def test_timing_tool_error_raises():
    text = read("timing.rpt").replace("== end", "[ERROR STA-0001] something\n== end")
    with pytest.raises(ReportError):
        timing_summary(text)


# Size and clocks

def test_design_known_report():
    design = design_summary(read("timing.rpt"))
    assert design["cells"] == 29061
    assert design["core_area_um2"] == pytest.approx(1073925.3)
    assert design["clocks"] == {"clk": 8.0, "clk250": 4.0, "rx_clk0": 4.0}


def test_design_missing_area_raises():
    text = read("timing.rpt").replace("core_area_um2 1073925.3\n", "")
    with pytest.raises(ReportError):
        design_summary(text)


def test_design_garbled_count_raises():
    text = read("timing.rpt").replace("instances CORE 29011", "instances CORE 29,011")
    with pytest.raises(ReportError):
        design_summary(text)


# A finished run's work area

def work_area(tmp_path, skip=()):
    files = {
        tmp_path / "logs" / PLACE / "5_2_route.log": read("route.log"),
        tmp_path / "reports" / PLACE / "5_route_drc.rpt": read("route_drc.rpt"),
        tmp_path / "timing.rpt": read("timing.rpt"),
    }
    for path, text in files.items():
        if path.name in skip:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_read_results_known_work_area(tmp_path):
    result = read_results(work_area(tmp_path))
    assert result["violations"] == 2
    assert result["worst"] == {"setup": (-0.123, "slow"), "hold": (0.034, "fast")}
    lines = figures(result, 2)
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = -0.123" in lines
    assert "hold_slack_ns = 0.034" in lines
    assert "hold_slack_slow_ns = 0.210" in lines


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "timing.rpt"])
def test_read_results_missing_report_raises(tmp_path, missing):
    with pytest.raises(FlowError, match="no report"):
        read_results(work_area(tmp_path, skip=(missing,)))


def test_bench_exits_non_zero_on_a_missing_report(tmp_path):
    work_area(tmp_path, skip=("timing.rpt",))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--run-dir",
                             str(tmp_path), "--read-only"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0
    assert "no report" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_bench_prints_the_rows_of_a_finished_run(tmp_path):
    work_area(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--run-dir",
                             str(tmp_path), "--read-only"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = -0.123" in result.stdout.splitlines()


def test_clear_work_area_keeps_the_folder_and_other_files(tmp_path):
    work_area(tmp_path)
    (tmp_path / "objects" / PLACE).mkdir(parents=True)
    (tmp_path / "steps").mkdir()
    (tmp_path / "steps" / "route.log").write_text("route")
    (tmp_path / "command.log").write_text("bench log")
    (tmp_path / "header.spice").write_text("* header")
    clear_work_area(tmp_path)
    assert tmp_path.is_dir()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["command.log", "header.spice"]
    assert (tmp_path / "command.log").read_text() == "bench log"
    assert not any((tmp_path / name).exists() for name in WORK_ENTRIES)


def test_clear_work_area_on_an_empty_folder(tmp_path):
    clear_work_area(tmp_path)
    assert list(tmp_path.iterdir()) == []


# Cores

def test_cores_default_and_setting(monkeypatch):
    monkeypatch.delenv("ODICIJ_FLOW_CORES", raising=False)
    assert cores_from_environment() == 2
    monkeypatch.setenv("ODICIJ_FLOW_CORES", "4")
    assert cores_from_environment() == 4


@pytest.mark.parametrize("text", ["two", "0", "1.5"])
def test_cores_garbled_raises(monkeypatch, text):
    monkeypatch.setenv("ODICIJ_FLOW_CORES", text)
    with pytest.raises(FlowError):
        cores_from_environment()


# Tool environment

def test_flow_environment_keeps_tool_state_in_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("XDG_STATE_HOME", "/elsewhere")
    monkeypatch.setenv("OMP_WAIT_POLICY", "ACTIVE")
    env = flow_environment(tmp_path)
    assert env["XDG_STATE_HOME"] == str(tmp_path / "xdg" / "state")
    assert env["XDG_DATA_HOME"] == str(tmp_path / "xdg" / "data")
    assert env["OMP_WAIT_POLICY"] == "PASSIVE"
