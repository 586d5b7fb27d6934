"""Ngspice runs of the lane bench: run context, decks, logs and the progress file."""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from benches.slots import SlotError, slot
from measure import MeasureError
from measure import spice

# Simulator settings: default tolerances, trapezoidal integration and a 5 ps step ceiling. On a
# trained lane window at typical, halving the ceiling to 2.5 ps moved no crossing of the TX pad,
# RX pad, preamp output or data clock by more than 1.0 ps and no sampling instant in its eye by
# more than 0.1 ps, while gear at 20 ps read the RX pad 17 ps late (doc/failures.rst, "Timing
# read at a step that moved it"). KLU only in decks that start from uic, because the receiver's
# operating point fails under it.
MAX_STEP = 5e-12
OPTIONS = ".options method=trap"
UIC_OPTIONS = ".options method=trap klu"


class BenchError(Exception):
    """A step of the lane bench that cannot give its figure."""


@dataclass
class Context:
    root: Path
    header: Path
    netlist: Path
    run_dir: Path
    vdd: float
    corner: str
    cpu: dict = field(default_factory=dict)
    progress: "Progress" = None
    lock: threading.Lock = field(default_factory=threading.Lock)


def signoff_paths(env):
    """The header, netlist and run folder that signoff hands a command, the folder made."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(env["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    run_dir.mkdir(parents=True, exist_ok=True)
    return header, netlist, run_dir


def context_from_env(env=None):
    env = os.environ if env is None else env
    header, netlist, run_dir = signoff_paths(env)
    vdd = supply_voltage(env, header.read_text())
    return Context(root=Path(__file__).resolve().parent.parent, header=header, netlist=netlist,
                   run_dir=run_dir, vdd=vdd, corner=env.get("SIGNOFF_CORNER", "unnamed"),
                   progress=Progress(run_dir / "progress.txt"))


def supply_voltage(env, header_text):
    """Return the corner's supply from SIGNOFF_VDD, else from the header's vdd parameter."""
    if env.get("SIGNOFF_VDD"):
        try:
            vdd = float(env["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    else:
        match = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError("no supply: SIGNOFF_VDD unset and the header has no vdd parameter")
        vdd = float(match.group(1))
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"supply {vdd} V is out of range")
    return vdd


def parallel_runs(env=None):
    """Ngspice runs at once, from ODICIJ_JOBS (default 4)."""
    env = os.environ if env is None else env
    text = env.get("ODICIJ_JOBS", "4")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"ODICIJ_JOBS must be a whole number of 1 or more, got {text!r}")
    return int(text)


# Progress file

class Progress:
    """One line a finished stage: name, start and end (UTC), CPU seconds; also echoed to stderr."""

    def __init__(self, path):
        self.path = Path(path)
        self.lock = threading.Lock()
        self.path.write_text("# stage start end cpu_s\n")

    def record(self, stage, start, end, cpu_s):
        line = f"{stage} {stamp(start)} {stamp(end)} {cpu_s:.1f}"
        with self.lock:
            with self.path.open("a") as stream:
                stream.write(line + "\n")
            print(f"progress: {line}", file=sys.stderr, flush=True)


def stamp(seconds):
    return datetime.fromtimestamp(seconds, timezone.utc).strftime("%H:%M:%S")


class Stage:
    """Times a stage that runs no deck of its own (Python and its child processes)."""

    def __init__(self, ctx, name):
        self.ctx, self.name = ctx, name

    def __enter__(self):
        self.start = time.time()
        self.cpu_start = own_cpu()
        return self

    def __exit__(self, kind, value, trace):
        if kind is None and self.ctx.progress is not None:
            self.ctx.progress.record(self.name, self.start, time.time(), own_cpu() - self.cpu_start)
        return False


def own_cpu():
    """CPU seconds of this process and its waited-for children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Decks

def deck_text(ctx, title, body, control, includes=(), options=OPTIONS):
    lines = [title, f".include {ctx.header}", f".include {ctx.netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [options, *body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", *control, "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(ctx, name, text, outputs=()):
    """Run one deck in batch mode in the run folder; return the log text."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no kit start-up file at {spiceinit} (PDK_ROOT)")
    with ctx.lock:
        if not (ctx.run_dir / ".spiceinit").is_file():
            shutil.copyfile(spiceinit, ctx.run_dir / ".spiceinit")
    deck = ctx.run_dir / f"{name}.sp"
    log = ctx.run_dir / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (ctx.run_dir / output).unlink(missing_ok=True)

    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with slot(), log.open("w") as stream:
            start = time.time()
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=ctx.run_dir, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except SlotError as error:
        raise BenchError(str(error)) from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with code {result.returncode} on {deck.name}, see {log.name}")
    try:
        spice.check_log(text)
    except MeasureError as error:
        raise BenchError(f"{deck.name}: {error}") from None
    for output in outputs:
        if not (ctx.run_dir / output).is_file():
            raise BenchError(f"{deck.name} wrote no {output}")
    cpu = analysis_cpu(text)
    with ctx.lock:
        ctx.cpu[name] = cpu
    if ctx.progress is not None:
        ctx.progress.record(name, start, time.time(), cpu)
    return text


def analysis_cpu(log_text):
    """Return ngspice's own analysis time in seconds from the rusage report."""
    match = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text, re.MULTILINE)
    if not match:
        raise BenchError("the ngspice log has no analysis time")
    return float(match.group(1))


def read_vectors(ctx, filename, names):
    try:
        return spice.read_wrdata(ctx.run_dir / filename, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None
