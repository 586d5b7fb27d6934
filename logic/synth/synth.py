#!/usr/bin/env python3
"""Synthesis of the slice's logic to the kit's cells and static timing at slow and fast."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from synth_reports import (ReportError, generic_count, mapped_count, sta_summary,  # noqa: E402
                           worst_over_corners)

TOP = "odicij_logic"
SDC = HERE / "odicij_logic.sdc"
STA_SCRIPT = HERE / "sta.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Cells that are not logic, or that the placer and clock tree own
DONT_USE = ("sg13g2_sighold", "sg13g2_antennanp", "sg13g2_dlygate*", "sg13g2_lgcp_1",
            "sg13g2_slgcp_1", "sg13g2_ebufn*", "sg13g2_einvn*")
# ABC buffers and sizes against this delay target, the core clock, with each flop output
# taken as driven by a 4x buffer and each input of a flop as 10 fF
DELAY_TARGET_PS = 8000
ABC_CONSTRAINTS = "set_driving_cell sg13g2_buf_4\nset_load 0.01\n"


class SynthError(RuntimeError):
    """A step that did not run to a usable result."""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_step(name, command, log, env=None, cwd=ROOT, error=SynthError):
    """Run one tool, keep its output in log, and return its wall and CPU seconds."""
    wall, cpu = time.monotonic(), child_cpu()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd,
                                env=env)
    wall, cpu = time.monotonic() - wall, child_cpu() - cpu
    shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
    print(f"{name}: {wall:.1f} s wall, {cpu:.1f} s CPU (log {shown})", flush=True)
    if result.returncode != 0:
        raise error(f"{name} exited with {result.returncode}; see {log}")
    return wall, cpu


def yosys_script(sources, liberty, out):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "; ".join([
        f"read_slang {' '.join(str(path) for path in sources)} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"tee -q -o {out / 'generic.stat'} stat",
        f"dfflibmap -liberty {liberty} -dont_use sg13g2_sdf*",
        f"abc -liberty {liberty} -D {DELAY_TARGET_PS} -constr {out / 'abc.constr'} {dont_use}",
        "opt_clean -purge",
        "setundef -zero",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"tee -q -o {out / 'mapped.stat'} stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {out / (TOP + '.v')}",
    ])


def read_report(path, parse):
    if not path.is_file():
        raise SynthError(f"no report {path}")
    try:
        return parse(path.read_text())
    except ReportError as error:
        raise SynthError(f"{path}: {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "synth")
    args = parser.parse_args()
    out = args.out.resolve()

    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise SynthError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise SynthError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: library / name for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            raise SynthError(f"no Liberty file {path}")
    sources = sorted((ROOT / "logic").glob("*.sv"))
    if not sources:
        raise SynthError("no logic/*.sv")

    out.mkdir(parents=True, exist_ok=True)
    for stale in ("generic.stat", "mapped.stat", f"{TOP}.v", "sta_slow.rpt", "sta_fast.rpt"):
        (out / stale).unlink(missing_ok=True)
    (out / "abc.constr").write_text(ABC_CONSTRAINTS)

    # Map against the slow corner, the one that sets the clock
    costs = {}
    costs["yosys"] = run_step("yosys", ["yosys", "-q", "-p",
                                        yosys_script(sources, liberty["slow"], out)],
                              out / "yosys.log")
    generic = read_report(out / "generic.stat", generic_count)
    mapped = read_report(out / "mapped.stat", mapped_count)
    if mapped["flops"] != generic["flops"]:
        raise SynthError(f"{generic['flops']} generic flops became {mapped['flops']} kit flops")

    timing = {}
    for corner, path in liberty.items():
        env = dict(os.environ, ODICIJ_LIBERTY=str(path), ODICIJ_NETLIST=str(out / f"{TOP}.v"),
                   ODICIJ_SDC=str(SDC))
        report = out / f"sta_{corner}.rpt"
        costs[f"sta {corner}"] = run_step(f"sta {corner}",
                                          ["sta", "-no_init", "-exit", str(STA_SCRIPT)],
                                          report, env)
        timing[corner] = read_report(report, sta_summary)
    worst = worst_over_corners(timing)

    print()
    print(f"| Figure | Value |")
    print(f"|---|---|")
    print(f"| Flops | {generic['flops']:,} |")
    print(f"| Generic cells (Yosys synth) | {generic['cells']:,} |")
    print(f"| Mapped cells (slow Liberty) | {mapped['cells']:,} |")
    print(f"| Area | {mapped['area_um2']:,.0f} um2 |")
    for corner in LIBERTY:
        print(f"| Worst setup / hold slack, {corner} | {timing[corner]['setup']:.3f} / "
              f"{timing[corner]['hold']:.3f} ns (setup TNS {timing[corner]['setup_tns']:.3f} ns) |")
    print(f"| Worst setup / hold slack | {worst['setup'][0]:.3f} ns ({worst['setup'][1]}) / "
          f"{worst['hold'][0]:.3f} ns ({worst['hold'][1]}) |")
    total_wall = sum(wall for wall, _ in costs.values())
    total_cpu = sum(cpu for _, cpu in costs.values())
    print(f"| Cost | {total_wall:.0f} s wall, {total_cpu:.0f} s CPU |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        sys.exit(1)
