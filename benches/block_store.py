"""Block figures measured once a corner in a tree, shared by the benches that need them."""

import fcntl
import hashlib
import json
import os
import platform
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.runner import BenchError, own_cpu

FORMAT = 1
STORE = Path("build/block_figures")

# Python that writes the block decks and reads their waveforms, relative to the tree's root
SOURCES = ("benches/block_figures.py", "benches/block_store.py", "benches/runner.py", "benches/stimulus.py",
           "measure/__init__.py", "measure/crossings.py", "measure/prbs.py", "measure/spice.py",
           "model/__init__.py", "model/codes.py")
# The tree's own SPICE files that the block decks include besides the header and netlist
INCLUDES = ("channel/dq_pair.spice", "channel/clock_pair.spice", "benches/lane/tx_slice.spice")
# Settings of the sign-off tool that are paths of the run rather than settings of the corner
RUN_PATHS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
KIT = "ihp-sg13g2"


@dataclass
class Shared:
    blocks: dict
    key: str
    folder: Path
    record: dict
    measured_here: bool
    cpu_here: float


# Key

def spice_text(text):
    """SPICE text without its whole-line comments, which the tool writes per bench."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def digest(data):
    return hashlib.sha256(data).hexdigest()


INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc)\s+(\S+)", re.IGNORECASE)
LIBRARY_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+\S+", re.IGNORECASE)


def included_paths(text):
    """Files named by .include lines and by two-word .lib lines (a one-word .lib opens a section)."""
    paths = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line) or LIBRARY_LINE.match(line)
        if match:
            paths.append(match.group(1).strip("'\""))
    return paths


def resolve(name, folder, search):
    path = Path(os.path.expandvars(name))
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [folder / path] + [Path(place) / path for place in search]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise BenchError(f"cannot find {name}, included from {folder}")


def spice_closure(start, search):
    """{path: text} of files and everything that they include, at any depth."""
    found, queue = {}, [Path(path).resolve() for path in start]
    while queue:
        path = queue.pop()
        if path in found:
            continue
        try:
            found[path] = path.read_text(errors="replace")
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error}") from None
        queue += [resolve(name, path.parent, search) for name in included_paths(found[path])]
    return found


def kit_files(env):
    """The kit's ngspice start-up file, the OSDI models that it loads, and the model search path."""
    root = Path(env.get("PDK_ROOT", "/nonexistent"))
    spiceinit = root / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no kit start-up file at {spiceinit} (PDK_ROOT)")
    text = spiceinit.read_text()
    osdi = []
    for match in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.MULTILINE):
        path = Path(match.group(1).replace("$PDK_ROOT", str(root)).replace("$PDK", KIT))
        if not path.is_file():
            raise BenchError(f"the kit's start-up file loads {path}, which is missing")
        osdi.append(path)
    search = [root / KIT / "libs.tech/ngspice/models", root / KIT / "libs.ref/sg13g2_stdcell/spice"]
    return spiceinit, osdi, search


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"cannot ask ngspice for its version: {error}") from None
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if not match:
        raise BenchError("ngspice -v names no version")
    return match.group(0)


def block_key(root, header, netlist, vdd, env=None, version=None):
    """Hex key of the block figures and the manifest that it hashes: the Python that writes the
    decks and reads their waveforms, the header and netlist, every file that those and the decks
    include, the kit's start-up file and models, the corner's settings and the tool versions."""
    env = os.environ if env is None else env
    root = Path(root).resolve()
    spiceinit, osdi, search = kit_files(env)

    def label(path):
        path = Path(path).resolve()
        return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)

    files = {}
    for name in SOURCES:
        path = root / name
        if not path.is_file():
            raise BenchError(f"no {name} in the tree")
        files[name] = digest(path.read_bytes())
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    closure = spice_closure([header, netlist] + [root / name for name in INCLUDES], search)
    for path, text in closure.items():
        name = {header: "header", netlist: "netlist"}.get(path, label(path))
        files[name] = digest(spice_text(text).encode())
    files[label(spiceinit)] = digest(spiceinit.read_bytes())
    for path in osdi:
        files[label(path)] = digest(path.read_bytes())

    corner = {name: value for name, value in env.items() if name.startswith("SIGNOFF_") and name not in RUN_PATHS}
    manifest = {"format": FORMAT, "corner": dict(sorted(corner.items())), "vdd": float(vdd),
                "ngspice": ngspice_version() if version is None else version, "numpy": np.__version__,
                "python": platform.python_version(),
                "files": dict(sorted(files.items()))}
    return digest(json.dumps(manifest, sort_keys=True).encode()), manifest


def check_deck_includes(decks, keyed, header, netlist):
    """Fail if a block deck includes a file that the key does not hold."""
    allowed = {Path(path).resolve() for path in keyed} | {Path(header).resolve(), Path(netlist).resolve()}
    for name, text in decks.items():
        for path in included_paths(text):
            if Path(path).resolve() not in allowed:
                raise BenchError(f"block deck {name} includes {path}, which the block figures' key does not hold")


# Store

def read_store(folder, key, load):
    """(blocks, record) of a complete store, else (None, why it cannot be read)."""
    record_path, blocks_path = folder / "record.json", folder / "blocks.json"
    if not record_path.is_file():
        return None, "no record"
    try:
        record = json.loads(record_path.read_text())
        if record.get("key") != key or record.get("format") != FORMAT:
            return None, "a record of another key"
        data = blocks_path.read_bytes()
        if digest(data) != record.get("blocks_sha256"):
            return None, "blocks.json does not match its record"
        float(record["cpu_s"])
        for name in ("measured_in", "corner", "finished"):
            if not isinstance(record[name], str):
                raise TypeError(f"{name} is not text")
        if not all(isinstance(value, (int, float)) for value in record["cpu_s_decks"].values()):
            raise TypeError("a deck's CPU is not a number")
    except FileNotFoundError:
        return None, "no blocks.json"
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        return None, f"an unreadable record ({error!r})"
    try:
        return load(blocks_path), record
    except BenchError as error:
        return None, f"a garbled blocks.json ({error})"


def write_atomic(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def write_store(folder, key, manifest, text, record):
    """blocks.json first and the record last, so a store that stops halfway is never complete."""
    (folder / "record.json").unlink(missing_ok=True)
    write_atomic(folder / "manifest.json", json.dumps(manifest, indent=1))
    write_atomic(folder / "blocks.json", text)
    record = dict(record, key=key, format=FORMAT, blocks_sha256=digest(text.encode()))
    write_atomic(folder / "record.json", json.dumps(record, indent=1))
    return record


def shared_blocks(store, key, manifest, measure, load, dump, where, say=print):
    """The block figures of a key: read from the store, or measured here under the key's lock.

    The lane and model benches start at the same corner together. The first to take the lock
    measures, and the other waits and then reads blocks.json; if the first fails, nothing is
    stored and the other measures itself. measure() returns (blocks, {deck: CPU seconds}),
    dump(blocks) gives the text of blocks.json and load(path) reads it back. Both benches use what
    load returns, so they see the same figures.
    """
    folder = Path(store) / key
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = own_cpu()
    with (folder / "lock").open("a") as lock:
        waited = time.time()
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.time() - waited
        blocks, record = read_store(folder, key, load)
        if blocks is not None:
            return Shared(blocks, key, folder, dict(record, waited_s=waited), False, own_cpu() - cpu_start)
        if record != "no record":
            say(f"block figures at {folder}: {record}, measuring afresh")
        start = time.time()
        blocks, cpu = measure()
        record = write_store(folder, key, manifest, dump(blocks), {
            "measured_in": str(where), "corner": manifest["corner"].get("SIGNOFF_CORNER", "unnamed"),
            "cpu_s": float(sum(cpu.values())), "cpu_s_decks": {name: float(value) for name, value in cpu.items()},
            "wall_s": time.time() - start, "finished": time.strftime("%Y-%m-%d %H:%M:%S")})
        blocks, check = read_store(folder, key, load)
        if blocks is None:
            raise BenchError(f"block figures at {folder}: {check} right after writing them")
    return Shared(blocks, key, folder, record, True, own_cpu() - cpu_start)
