"""Delay bench: benches/delay.sp whole at a corner, its code-0 stretch alone for a mismatch sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runner import BenchError, signoff_paths  # noqa: E402
from benches.slots import SlotError, slot  # noqa: E402
from measure import MeasureError, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "delay.sp"

CORNER_FIGURES = (
    "spread_code0_ps", "insertion_ps", *(f"spread_code{code}_ps" for code in range(1, 10)),
    "clkt_duty_error_ps", "step_min_ps", "rise_fall_mismatch_pct", "spread_static_pct",
    "setup_margin_code0_ps", "hold_margin_code0_ps", "setup_margin_code9_ps", "hold_margin_code9_ps",
    "wrong_edges", "power_uw",
)
SAMPLE_FIGURES = ("spread_code0_ps",)

LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
MOS_LIBRARIES = ("cornermoslv.lib", "cornermoshv.lib")
MOS_SECTION = re.compile(r"mos_(tt|ss|ff|sf|fs)(_mismatch)?")
VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def is_mismatch_sample(header_text):
    """True when the header loads the kit's MOS mismatch sections, False when it loads plain corners."""
    sections = [(Path(path.strip("\"'")).name.lower(), section.lower())
                for path, section in LIB_LINE.findall(header_text)]
    mos = [section for library, section in sections if library in MOS_LIBRARIES]
    if not mos:
        raise BenchError("the header loads no MOS section of the kit, so a corner and a sample look alike")

    kinds = set()
    for section in mos:
        match = MOS_SECTION.fullmatch(section)
        if not match:
            raise BenchError(f"the header loads MOS section {section!r}, neither a corner nor its mismatch")
        kinds.add(match.group(2) is not None)
    if len(kinds) > 1:
        raise BenchError("the header mixes MOS corner and mismatch sections")

    mismatch = kinds.pop()
    if not mismatch and any(section.endswith("_mismatch") for _, section in sections):
        raise BenchError("the header loads mismatch sections beside plain MOS corners")
    return mismatch


def deck_text(source, header, netlist, code0_only):
    """The deck with the header and netlist included after its title, and code0_only set for a sample."""
    lines = source.splitlines()

    # The deck's own supply goes, so the header's corner supply holds. Kept after the header,
    # it would win and run every corner at 1.2 V.
    supplies = [index for index, line in enumerate(lines) if VDD_PARAM.match(line)]
    if len(supplies) != 1:
        raise BenchError(f"the deck must set vdd exactly once, it does {len(supplies)} times")
    del lines[supplies[0]]

    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise BenchError(f"the deck must hold exactly one .control line, it holds {len(controls)}")
    if code0_only:
        lines.insert(controls[0] + 1, "set code0_only")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def analysis_cpu(log_text):
    match = ANALYSIS_TIME.search(log_text)
    if not match:
        raise BenchError("the ngspice log has no analysis time")
    return float(match.group(1))


def check_run(log_text, returncode, code0_only):
    """Return the figures and the analysis CPU of a finished run, or raise if it failed."""
    if returncode != 0:
        raise BenchError(f"ngspice ended with code {returncode}")
    try:
        spice.check_log(log_text)
        figures = spice.read_figures(log_text, SAMPLE_FIGURES if code0_only else CORNER_FIGURES)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if code0_only and re.search(r"^insertion_ps\s*=", log_text, re.MULTILINE):
        raise BenchError("a mismatch sample ran past the code-0 stretch")
    return figures, analysis_cpu(log_text)


def run(env):
    """Write and run the deck in the run folder; print its log and cost, and return its figures."""
    header, netlist, run_dir = signoff_paths(env)

    header_text = header.read_text()
    if not any(VDD_PARAM.match(line) for line in header_text.splitlines()):
        raise BenchError(f"the header {header} sets no vdd")
    code0_only = is_mismatch_sample(header_text)
    deck = run_dir / "delay.sp"
    deck.write_text(deck_text(DECK.read_text(), header, netlist, code0_only))

    # Outside signoff the kit's own start-up file loads the device models
    spice_env = dict(env)
    if not spice_env.get("SPICE_USERINIT_DIR"):
        if not env.get("PDK_ROOT"):
            raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so no device models load")
        spice_env["SPICE_USERINIT_DIR"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
    try:
        with slot(env):
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=spice_env, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except SlotError as error:
        raise BenchError(str(error)) from None
    (run_dir / "delay.log").write_text(result.stdout)
    print(result.stdout, flush=True)

    figures, cpu = check_run(result.stdout, result.returncode, code0_only)
    corner = env.get("SIGNOFF_CORNER", "unnamed")
    if code0_only:
        print(f"delay bench: mismatch sample at {corner}, seed {env.get('SIGNOFF_SEED') or 'unset'}, "
              f"code-0 stretch, {cpu:.1f} CPU s", flush=True)
    else:
        print(f"delay bench: corner {corner}, whole deck, {cpu:.1f} CPU s", flush=True)
    return figures


def main():
    try:
        run(os.environ)
    except BenchError as error:
        print(f"delay bench: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
