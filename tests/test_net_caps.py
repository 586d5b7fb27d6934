import subprocess
import sys
from pathlib import Path

import pytest

from layout.net_caps import spice_value

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "net_caps.py"
KNOWN = ROOT / "tests" / "cases" / "net_caps_known.spice"


def net_caps(netlist, *nets):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), *nets], capture_output=True, text=True,
                          timeout=60)


def figures(run):
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def netlist(tmp_path, body):
    path = tmp_path / "net.spice"
    path.write_text(".subckt net A B VDD VSS\n" + body + ".ends net\n")
    return path


# Known answer

def test_known_netlist():
    run = net_caps(KNOWN, "A", "B", "OUT", "VSS", "VDD", "G")
    assert figures(run) == {"A_ff": 3.5, "B_ff": 502.5, "OUT_ff": 504.25, "VSS_ff": 2.25, "VDD_ff": 5.0,
                            "G_ff": 0.0}


def test_capacitor_between_named_nets_counts_for_both(tmp_path):
    path = netlist(tmp_path, "Cw0 A B 7f\nCw1 A VSS 1f\n")
    assert figures(net_caps(path, "A", "B", "VSS")) == {"A_ff": 8.0, "B_ff": 7.0, "VSS_ff": 1.0}


def test_names_in_any_case():
    run = net_caps(KNOWN, "a", "Out", "vss")
    assert figures(run) == {"a_ff": 3.5, "Out_ff": 504.25, "vss_ff": 2.25}


@pytest.mark.parametrize("text, farads", [
    ("15a", 15e-18), ("1.3f", 1.3e-15), ("0.2p", 0.2e-12), ("2n", 2e-9), ("4u", 4e-6), ("3m", 3e-3),
    ("1meg", 1e6), ("1MEG", 1e6), ("2e-15", 2e-15), (".5E-12", 0.5e-12), ("1.5fF", 1.5e-15), ("12", 12.0),
])
def test_suffixes(text, farads):
    assert spice_value(text) == pytest.approx(farads, rel=1e-12)


def test_suffixes_in_a_netlist(tmp_path):
    path = netlist(tmp_path, "Cw0 A VSS 500a\nCw1 A VSS 2f\nCw2 A VSS 0.001p\nCw3 A VSS 3e-21meg\n")
    assert figures(net_caps(path, "A")) == {"A_ff": 6.5}


# Inputs that must fail

def test_missing_file(tmp_path):
    run = net_caps(tmp_path / "absent.spice", "A")
    assert run.returncode != 0
    assert "cannot read" in run.stderr


def test_unknown_net():
    run = net_caps(KNOWN, "A", "nowhere")
    assert run.returncode != 0
    assert "no net named nowhere" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("line", ["Cw0 A B 1.5x", "Cw0 A B", "Cw0 A B 1.5f m=2", "Cw0 A B -1f", "Cw0 A B f1"])
def test_garbled_capacitor(tmp_path, line):
    run = net_caps(netlist(tmp_path, f"Cw9 A VSS 1f\n{line}\n"), "A")
    assert run.returncode != 0
    assert "line 3: cannot read capacitor" in run.stderr


def test_capacitor_on_one_net(tmp_path):
    run = net_caps(netlist(tmp_path, "Cw0 A a 1f\n"), "A")
    assert run.returncode != 0
    assert "both ends on" in run.stderr


def test_no_capacitors(tmp_path):
    run = net_caps(netlist(tmp_path, "X1 B A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"), "A")
    assert run.returncode != 0
    assert "no capacitors" in run.stderr
