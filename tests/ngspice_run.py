"""Batch ngspice runs of a deck's control section for the deck tests."""

import shutil
import subprocess

import pytest


def control_section(deck):
    """The .control to .endc block of a deck file."""
    text = deck.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_batch(folder, name, lines, timeout=600):
    """Write the lines as folder/name, run ngspice -b there and return its standard output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / name).write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder, timeout=timeout)
    return result.stdout


# Bench clock of the code-0 decks, I rising at 1.025 ns + k ns
I_RISE = 1.025e-9
PERIOD = 1e-9
RAMP = 30e-12
STATIC = (250e-12, 260e-12)


def clkt_source(even, odd, last_cycle=6):
    """PWL of CLKT: each edge leaves its I edge after the delay of its slot's copy.

    Cycle 3 is even on both edges, cycle 4 static then odd, cycle 5 odd then static, as in the
    deck, and every other edge takes the static delays, so an edge read from a wrong slot shows.
    """
    delays = {3: (even[0], even[1]), 4: (STATIC[0], odd[1]), 5: (odd[0], STATIC[1])}
    points = [(0.0, 0.0)]
    for cycle in range(last_cycle):
        rise, fall = delays.get(cycle, STATIC)
        start = I_RISE + cycle * PERIOD
        for t, level in ((start + rise, 1.2), (start + PERIOD / 2 + fall, 0.0)):
            points += [(t - RAMP / 2, 1.2 - level), (t + RAMP / 2, level)]
    return "vclkt CLKT 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
