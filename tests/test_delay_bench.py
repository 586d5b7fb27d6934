"""The delay bench's command: corner or mismatch sample from the header, the deck it writes, failed runs."""

import os
import re
import stat
import sys
from pathlib import Path

import pytest

from benches import delay_bench
from ngspice_run import clkt_source, run_batch

MODELS = "/kit/libs.tech/ngspice/models"


def header(mos, others=("res_typ", "cap_typ", "hbt_typ", "dio_tt")):
    libraries = ("cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib")
    lines = ["* header", f".lib {MODELS}/cornerMOSlv.lib {mos[0]}", f".lib {MODELS}/cornerMOShv.lib {mos[1]}"]
    lines += [f".lib {MODELS}/{library} {section}" for library, section in zip(libraries, others)]
    return "\n".join(lines + [".option seed=1", ".temp 27", ".param vdd=1.2", ""])


# Corner or sample

def test_corner_header_is_no_sample():
    assert delay_bench.is_mismatch_sample(header(("mos_tt", "mos_tt"))) is False
    assert delay_bench.is_mismatch_sample(header(("mos_ss", "mos_ss"), ("res_wcs", "cap_wcs"))) is False


def test_mismatch_header_is_a_sample():
    mismatch = ("res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt")
    assert delay_bench.is_mismatch_sample(header(("mos_tt_mismatch", "mos_tt_mismatch"), mismatch)) is True
    assert delay_bench.is_mismatch_sample(header(("mos_ff_mismatch", "mos_ff_mismatch"))) is True


def test_quoted_library_path_and_upper_case():
    text = f'.LIB "{MODELS}/cornerMOSlv.lib" MOS_TT_MISMATCH\n'
    assert delay_bench.is_mismatch_sample(text) is True


@pytest.mark.parametrize("text", [
    header(("mos_tt", "mos_tt_mismatch")),
    header(("mos_tt_mismatch", "mos_tt")),
    header(("mos_tt_stat", "mos_tt_stat")),
    header(("mos_tt", "mos_tt"), ("res_typ_mismatch",)),
    header(("mos_typ", "mos_typ")),
    ".temp 27\n.param vdd=1.2\n",
    "",
])
def test_unclear_header_fails(text):
    with pytest.raises(delay_bench.BenchError):
        delay_bench.is_mismatch_sample(text)


# Deck

SOURCE = "title line\n.param vdd=1.2\nv1 a 0 {vdd}\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_sample_deck_sets_code0_only():
    lines = delay_bench.deck_text(SOURCE, Path("/run/h.spice"), Path("/run/n.spice"), True).splitlines()
    assert lines[:3] == ["title line", ".include /run/h.spice", ".include /run/n.spice"]
    assert lines[lines.index(".control") + 1] == "set code0_only"
    assert lines.count("set code0_only") == 1


def test_corner_deck_is_the_source_with_includes_and_the_header_supply():
    lines = delay_bench.deck_text(SOURCE, Path("/run/h.spice"), Path("/run/n.spice"), False).splitlines()
    assert lines == ["title line", ".include /run/h.spice", ".include /run/n.spice", *SOURCE.splitlines()[2:]]


@pytest.mark.parametrize("source", [
    "title\n.param vdd=1.2\nv1 a 0 1\n.end\n",
    "title\nv1 a 0 1\n.control\n.endc\n.end\n",
    "title\n.param vdd=1.2\n.PARAM VDD = 1.2\nv1 a 0 1\n.control\n.endc\n.end\n",
])
def test_deck_without_control_or_one_supply_fails(source):
    with pytest.raises(delay_bench.BenchError):
        delay_bench.deck_text(source, Path("h"), Path("n"), True)


def test_delay_deck_sets_its_supply_once():
    text = delay_bench.deck_text(delay_bench.DECK.read_text(), Path("h"), Path("n"), False)
    assert not any(delay_bench.VDD_PARAM.match(line) for line in text.splitlines())


# Finished runs

TAIL = "Total analysis time (seconds) = 24.5\n"
CORNER_LOG = "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(delay_bench.CORNER_FIGURES)) + TAIL


def test_corner_run_gives_every_figure():
    figures, cpu = delay_bench.check_run(CORNER_LOG, 0, code0_only=False)
    assert figures["spread_code0_ps"] == 1.5
    assert figures["power_uw"] == len(delay_bench.CORNER_FIGURES) + 0.5
    assert cpu == 24.5


def test_sample_run_gives_the_code0_spread():
    figures, cpu = delay_bench.check_run("tcr = 4.3e-09\nspread_code0_ps = 0.472\n" + TAIL, 0, code0_only=True)
    assert figures == {"spread_code0_ps": 0.472}
    assert cpu == 24.5


@pytest.mark.parametrize("log, code", [
    (CORNER_LOG, 1),
    (CORNER_LOG.replace("wrong_edges", "wrong_edge"), 0),
    (CORNER_LOG.replace("step_min_ps = ", "step_min_ps = nan "), 0),
    ("Error: measure  tcf  (WHEN) : out of interval\n" + CORNER_LOG, 0),
    (CORNER_LOG.replace(TAIL, ""), 0),
    ("", 0),
])
def test_failed_corner_run(log, code):
    with pytest.raises(delay_bench.BenchError):
        delay_bench.check_run(log, code, code0_only=False)


@pytest.mark.parametrize("log", [
    "spread_code1_ps = 12.6\n" + TAIL,
    "spread_code0_ps = 0.472\ninsertion_ps = 328.6\n" + TAIL,
])
def test_failed_sample_run(log):
    with pytest.raises(delay_bench.BenchError):
        delay_bench.check_run(log, 0, code0_only=True)


# Whole command, on a stand-in ngspice

def fake_ngspice(folder, output, code):
    """An ngspice on PATH that prints output and exits with code."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({output!r})\nsys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


def command_env(tmp_path, bin_dir, mos="mos_tt_mismatch"):
    (tmp_path / "header.spice").write_text(header((mos, mos)))
    (tmp_path / "cells.spice").write_text("* cells\n")
    return dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                SIGNOFF_CORNER="typical", SIGNOFF_SEED="2", SPICE_USERINIT_DIR=str(tmp_path))


def test_command_runs_a_sample(tmp_path, capsys):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "spread_code0_ps = 1.25\n" + TAIL, 0))
    assert delay_bench.run(env) == {"spread_code0_ps": 1.25}
    assert "set code0_only" in (tmp_path / "run" / "delay.sp").read_text().splitlines()
    printed = capsys.readouterr().out
    assert "spread_code0_ps = 1.25" in printed
    assert "code-0 stretch, 24.5 CPU s" in printed


def test_command_fails_when_ngspice_fails(tmp_path):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "spread_code0_ps = 1.25\n" + TAIL, 1))
    with pytest.raises(delay_bench.BenchError, match="code 1"):
        delay_bench.run(env)


def test_command_fails_without_a_figure(tmp_path):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "Note: no figures\n" + TAIL, 0))
    with pytest.raises(delay_bench.BenchError, match="spread_code0_ps"):
        delay_bench.run(env)


def test_corner_command_fails_on_a_sample_log(tmp_path):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "spread_code0_ps = 1.25\n" + TAIL, 0), mos="mos_tt")
    with pytest.raises(delay_bench.BenchError):
        delay_bench.run(env)
    assert "set code0_only" not in (tmp_path / "run" / "delay.sp").read_text()


def test_command_exits_non_zero(tmp_path, monkeypatch):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "", 0))
    monkeypatch.setattr(os, "environ", env)
    assert delay_bench.main() == 1


def test_command_fails_on_a_header_without_supply(tmp_path):
    env = command_env(tmp_path, fake_ngspice(tmp_path, "spread_code0_ps = 1.25\n" + TAIL, 0))
    path = Path(env["SIGNOFF_HEADER"])
    path.write_text(path.read_text().replace(".param vdd=1.2\n", ""))
    with pytest.raises(delay_bench.BenchError, match="vdd"):
        delay_bench.run(env)


def test_command_needs_the_signoff_environment(tmp_path):
    with pytest.raises(delay_bench.BenchError):
        delay_bench.run({"SIGNOFF_HEADER": str(tmp_path / "header.spice")})


# The deck's code-0 stretch on a CLKT of known edges

def run_code0_stretch(tmp_path, even, odd, last_cycle=7):
    supply = tmp_path / "supply.spice"
    supply.write_text(".param vdd=1.2\n")
    source = delay_bench.DECK.read_text()
    control = source[source.index(".control"):source.index(".endc") + len(".endc")]
    deck = delay_bench.deck_text("\n".join([
        "delay deck's code-0 stretch on a CLKT of known edges",
        ".param vdd=1.2",
        "vdd VDD 0 {vdd}",
        *re.findall(r"^(?:vi|ri) .*$", source, re.M),
        clkt_source(even, odd, last_cycle),
        "rload CLKT 0 1meg",
        control,
        ".end",
    ]), supply, supply, code0_only=True)
    stdout = run_batch(tmp_path, "delay_code0.sp", deck.splitlines())
    return [float(value) for value in re.findall(r"^spread_code0_ps = (\S+)$", stdout, re.M)], stdout


def test_code0_stretch_rising_spread(tmp_path):
    figures, log = run_code0_stretch(tmp_path, even=(300e-12, 310e-12), odd=(303e-12, 309e-12))
    assert figures == [pytest.approx(3.0, abs=0.05)], log[-3000:]
    assert "insertion_ps" not in log


def test_code0_stretch_falling_spread_early_odd(tmp_path):
    figures, log = run_code0_stretch(tmp_path, even=(300e-12, 310e-12), odd=(301e-12, 306e-12))
    assert figures == [pytest.approx(4.0, abs=0.05)], log[-3000:]


def test_code0_stretch_without_the_last_odd_edge(tmp_path):
    # ngspice keeps a failed measure's old value, so the spread it prints is wrong and only the
    # failed measure in the log voids the run
    figures, log = run_code0_stretch(tmp_path, even=(300e-12, 310e-12), odd=(303e-12, 309e-12), last_cycle=5)
    assert figures != [pytest.approx(3.0, abs=0.05)], log[-3000:]
    with pytest.raises(delay_bench.BenchError, match="failed"):
        delay_bench.check_run(log, 0, code0_only=True)
