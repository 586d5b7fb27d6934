"""odicij_logic through the kit's OpenROAD flow scripts, routed and timed at slow and fast."""

import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "logic" / "synth"))

from flow_reports import (ReportError, design_summary, route_violations,  # noqa: E402
                          timing_summary, worst_over_corners)
from synth import run_step as synth_step  # noqa: E402


def run_step(name, command, log, cwd, env):
    return synth_step(name, command, log, env=env, cwd=cwd, error=FlowError)

CONFIG = HERE / "config.mk"
TIMING_SCRIPT = HERE / "timing.tcl"
PLATFORM = "ihp-sg13g2"
TOP = "odicij_logic"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Make targets of the stock flow, in order; "route" holds detailed routing and the fill cells
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route")
DEFAULT_CORES = 2
# What a run writes in its folder: the stock flow's four trees, the stage logs, the tools'
# home folders and the timing report
WORK_ENTRIES = ("logs", "objects", "reports", "results", "steps", "xdg", "timing.rpt")


class FlowError(RuntimeError):
    """A stage that did not run to a usable result."""


def cores_from_environment():
    text = os.environ.get("ODICIJ_FLOW_CORES", str(DEFAULT_CORES))
    try:
        cores = int(text)
    except ValueError as error:
        raise FlowError(f"ODICIJ_FLOW_CORES is {text!r}, not a whole number") from error
    if cores < 1:
        raise FlowError(f"ODICIJ_FLOW_CORES is {cores}")
    return cores


def read_report(path, parse, *more):
    for name in (path, *more):
        if not name.is_file():
            raise FlowError(f"no report {name}")
    try:
        return parse(*(name.read_text() for name in (path, *more)))
    except ReportError as error:
        raise FlowError(f"{path}: {error}") from error


def clear_work_area(out):
    """Remove an earlier run's entries from out, and keep everything else in it.

    Sign-off runs the bench in a folder of its own that holds the bench's log, so the folder
    itself must stay."""
    for name in WORK_ENTRIES:
        path = out / name
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        elif path.exists() or path.is_symlink():
            path.unlink()


def flow_environment(out):
    """The tools' environment for a run in out."""
    # Yosys keeps its command history under XDG_STATE_HOME, or else in HOME
    env = dict(os.environ)
    for variable in ("XDG_STATE_HOME", "XDG_CACHE_HOME", "XDG_CONFIG_HOME", "XDG_DATA_HOME"):
        env[variable] = str(out / "xdg" / variable.split("_")[1].lower())

    # OpenMP threads wait at barriers asleep, not spinning. Spinning threads are counted as CPU
    # and take cores from the simulations beside the flow, and in placement they raised the CPU
    # time of a step by up to 70 %.
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def run(out, cores, start="synth"):
    """Run the stages from start on, then the post-route timing; return figures and costs."""
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    library = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: library / name for corner, name in LIBERTY.items()}
    for path in [flow_home / "Makefile", *liberty.values()]:
        if not path.is_file():
            raise FlowError(f"no {path}")
    rules = flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"
    if not rules.is_file():
        raise FlowError(f"no extraction rules {rules}")
    if start not in STAGES + ("timing",):
        raise FlowError(f"no stage {start!r}; the stages are {', '.join(STAGES)} and timing")

    # Every run of the whole flow starts from an empty work area
    out.mkdir(parents=True, exist_ok=True)
    if start == STAGES[0]:
        clear_work_area(out)
    steps = out / "steps"
    steps.mkdir(exist_ok=True)
    results = out / "results" / PLATFORM / TOP / "base"

    env = flow_environment(out)
    make = ["make", "--no-print-directory", f"--file={flow_home / 'Makefile'}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", f"NUM_CORES={cores}"]
    costs = {}
    for stage in STAGES[STAGES.index(start):] if start in STAGES else ():
        costs[stage] = run_step(stage, make + [stage], steps / f"{stage}.log", out, env)

    timing_report = out / "timing.rpt"
    timing_report.unlink(missing_ok=True)
    timing_env = dict(env, ODICIJ_SLOW_LIB=str(liberty["slow"]), ODICIJ_FAST_LIB=str(liberty["fast"]),
                      ODICIJ_ROUTED_ODB=str(results / "5_route.odb"),
                      ODICIJ_ROUTED_SDC=str(results / "5_route.sdc"),
                      ODICIJ_RCX_RULES=str(rules), ODICIJ_SPEF=str(results / "5_route.spef"))
    costs["timing"] = run_step("timing", ["openroad", "-no_init", "-no_splash", "-threads",
                                          str(cores), "-exit", str(TIMING_SCRIPT)],
                               timing_report, out, timing_env)
    return dict(read_results(out), costs=costs)


def read_results(out):
    """Route violations, timing at both corners and the design's size from a finished run."""
    logs = out / "logs" / PLATFORM / TOP / "base"
    reports = out / "reports" / PLATFORM / TOP / "base"
    timing_report = out / "timing.rpt"
    violations = read_report(logs / "5_2_route.log", route_violations,
                             reports / "5_route_drc.rpt")
    timing = read_report(timing_report, timing_summary)
    design = read_report(timing_report, design_summary)
    try:
        worst = worst_over_corners(timing)
    except ReportError as error:
        raise FlowError(f"{timing_report}: {error}") from error
    return {"violations": violations, "timing": timing, "worst": worst, "design": design}


def figures(result, cores):
    """The bench's name = number lines."""
    lines = [f"cores = {cores}", f"route_violations = {result['violations']}"]
    worst = result["worst"]
    lines.append(f"setup_slack_ns = {worst['setup'][0]:.3f}")
    lines.append(f"hold_slack_ns = {worst['hold'][0]:.3f}")
    for corner in LIBERTY:
        lines.append(f"setup_slack_{corner}_ns = {result['timing'][corner]['setup']:.3f}")
        lines.append(f"hold_slack_{corner}_ns = {result['timing'][corner]['hold']:.3f}")
    design = result["design"]
    lines.append(f"cells = {design['cells']}")
    lines.append(f"core_area_um2 = {design['core_area_um2']:.0f}")
    for clock, period in design["clocks"].items():
        lines.append(f"period_{clock}_ns = {period:g}")
    costs = result.get("costs", {})
    for stage, (wall, cpu) in costs.items():
        lines.append(f"{stage}_wall_s = {wall:.0f}")
        lines.append(f"{stage}_cpu_s = {cpu:.0f}")
    if costs:
        lines.append(f"wall_s = {sum(wall for wall, _ in costs.values()):.0f}")
        lines.append(f"cpu_s = {sum(cpu for _, cpu in costs.values()):.0f}")
    return lines
