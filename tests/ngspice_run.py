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
