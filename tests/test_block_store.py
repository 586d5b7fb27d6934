import json
import multiprocessing
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import block_figures as bf
from benches import block_store as store
from benches.runner import BenchError
from test_block_model_contract import planted_decks

VERSION = "ngspice-45"
CORNER = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


def fake_kit(base):
    kit = base / "pdk" / store.KIT
    models = kit / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (kit / "libs.tech/ngspice/osdi").mkdir()
    (kit / "libs.tech/ngspice/osdi/psp103.osdi").write_bytes(b"\x7fELF model")
    (kit / "libs.tech/ngspice/.spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n")
    (models / "sg13g2_moslv_mod.lib").write_text(".model sg13_lv_nmos nmos level=1 vto=0.35\n")
    (kit / "libs.ref/sg13g2_stdcell/spice").mkdir(parents=True)
    (kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").write_text(".subckt sg13g2_inv_1 A Y\n.ends\n")
    return base / "pdk"


def fake_tree(base):
    """A tree with every keyed source and include, a header and a netlist as the tool writes them."""
    root = base / "tree"
    for name in store.SOURCES + store.INCLUDES:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"# {name}\nwidth = 1.5\n" if name.endswith(".py") else f"* {name}\nr1 a b 50\n")
    run = root / "build/run"
    run.mkdir(parents=True)
    kit = base / "pdk" / store.KIT
    (run / "header.spice").write_text(f"* typical\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                                      ".temp 27\n.param vdd=1.2\n")
    (run / "cells.spice").write_text(f'.include "{kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"\n'
                                     "* The cells of bench lane\n.subckt tx_serializer_2to1 OB CLKTB M VSS\n"
                                     "xgo_n OB CLKTB M VSS sg13_lv_nmos w=1.5u l=0.13u\n.ends\n")
    return root


@pytest.fixture
def tree(tmp_path):
    kit = fake_kit(tmp_path)
    root = fake_tree(tmp_path)
    return SimpleNamespace(root=root, header=root / "build/run/header.spice", netlist=root / "build/run/cells.spice",
                           env=dict(CORNER, PDK_ROOT=str(kit), SIGNOFF_DIR=str(root / "build/run")))


def key_of(tree, vdd=1.2, **env):
    return store.block_key(tree.root, tree.header, tree.netlist, vdd, dict(tree.env, **env), VERSION)[0]


def changed_by_one_character(path, old=b"5", new=b"6"):
    text = path.read_bytes()
    at = text.rindex(old)
    path.write_bytes(text[:at] + new + text[at + 1:])


# Key

def test_the_same_inputs_give_the_same_key(tree, tmp_path):
    first, manifest = store.block_key(tree.root, tree.header, tree.netlist, 1.2, tree.env, VERSION)
    assert key_of(tree) == first and len(first) == 64
    assert "netlist" in manifest["files"] and "channel/dq_pair.spice" in manifest["files"]
    assert any(name.endswith("sg13g2_moslv_mod.lib") for name in manifest["files"])
    assert any(name.endswith("psp103.osdi") for name in manifest["files"])


def test_the_key_does_not_hang_on_the_run_folder_or_the_tools_comment_lines(tree):
    first = key_of(tree)
    # the lane and model benches get the same cells under their own names, in their own folders
    text = tree.netlist.read_text().replace("bench lane", "bench model")
    tree.netlist.write_text(text)
    assert key_of(tree, SIGNOFF_DIR="/elsewhere/model/typical", SIGNOFF_NETLIST="/elsewhere/cells.spice") == first


@pytest.mark.parametrize("name", store.SOURCES + store.INCLUDES)
def test_a_one_character_change_in_a_tree_file_changes_the_key(tree, name):
    first = key_of(tree)
    changed_by_one_character(tree.root / name)
    assert key_of(tree) != first


@pytest.mark.parametrize("name", ["header", "netlist", "model", "osdi", "spiceinit"])
def test_a_one_character_change_in_the_netlist_header_or_kit_changes_the_key(tree, name):
    kit = Path(tree.env["PDK_ROOT"]) / store.KIT / "libs.tech/ngspice"
    path = {"header": tree.header, "netlist": tree.netlist, "model": kit / "models/sg13g2_moslv_mod.lib",
            "osdi": kit / "osdi/psp103.osdi", "spiceinit": kit / ".spiceinit"}[name]
    first = key_of(tree)
    if name == "osdi":
        path.write_bytes(path.read_bytes() + b"!")
    elif name == "spiceinit":
        path.write_text(path.read_text() + "option klu\n")
    elif name == "header":
        changed_by_one_character(path, b"7", b"8")
    else:
        changed_by_one_character(path)
    assert key_of(tree) != first


def test_the_planted_pass_gate_width_gives_another_key(tree):
    first = key_of(tree)
    tree.netlist.write_text(tree.netlist.read_text().replace("w=1.5u", "w=0.5u"))
    assert key_of(tree) != first


def test_the_corner_settings_and_tools_change_the_key(tree):
    first = key_of(tree)
    assert key_of(tree, SIGNOFF_TEMP="125") != first
    assert key_of(tree, SIGNOFF_SEED="3") != first
    assert key_of(tree, vdd=1.14) != first
    assert store.block_key(tree.root, tree.header, tree.netlist, 1.2, tree.env, "ngspice-44")[0] != first


def test_a_missing_include_or_source_fails(tree):
    (Path(tree.env["PDK_ROOT"]) / store.KIT / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib").unlink()
    with pytest.raises(BenchError, match="cannot find sg13g2_moslv_mod.lib"):
        key_of(tree)


def test_a_missing_source_or_start_up_file_fails(tree):
    (tree.root / "benches/stimulus.py").unlink()
    with pytest.raises(BenchError, match="stimulus.py"):
        key_of(tree)
    with pytest.raises(BenchError, match="start-up file"):
        key_of(tree, PDK_ROOT=str(tree.root / "nothing"))


def test_included_paths_tell_a_library_from_a_section():
    text = ".lib /kit/cornerMOSlv.lib mos_tt\n.LIB mos_tt\n  .include 'mod.lib'\n.inc \"b.spice\"\n* .include c\n"
    assert store.included_paths(text) == ["/kit/cornerMOSlv.lib", "mod.lib", "b.spice"]


def test_the_block_figures_import_nothing_of_the_tree_outside_the_keyed_sources():
    import subprocess
    import sys

    root = Path(bf.__file__).resolve().parents[1]
    script = ("import sys; sys.path.insert(0, '.'); import benches.block_figures; "
              "print('\\n'.join(m.__file__ for m in list(sys.modules.values()) if getattr(m, '__file__', None)))")
    result = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True, text=True, check=True)
    loaded = {Path(line).resolve() for line in result.stdout.splitlines()}
    own = {path.relative_to(root).as_posix() for path in loaded
           if path.is_relative_to(root) and not path.is_relative_to(root / "build")}
    assert own and own <= set(store.SOURCES)


def test_a_deck_including_a_file_outside_the_key_fails(tree):
    keyed = [tree.root / name for name in store.INCLUDES]
    decks = {"delay": f".include {tree.header}\n.include {tree.netlist}\n.include {keyed[0]}\n"}
    store.check_deck_includes(decks, keyed, tree.header, tree.netlist)
    decks["clock"] = f".include {tree.root / 'channel/other.spice'}\n"
    with pytest.raises(BenchError, match="clock includes .*other.spice"):
        store.check_deck_includes(decks, keyed, tree.header, tree.netlist)


# Store

def load(path):
    try:
        blocks = json.loads(Path(path).read_text())
        float(blocks["delay"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    return blocks


def dump(blocks):
    return json.dumps(blocks)


class Counted:
    """A measurement stub that counts its calls in a file, so processes share the count."""

    def __init__(self, path, value=268.0, pause=0.0, fails=False):
        self.path, self.value, self.pause, self.fails = Path(path), value, pause, fails

    def __call__(self):
        with self.path.open("a") as stream:
            stream.write("measured\n")
        time.sleep(self.pause)
        if self.fails:
            raise BenchError("delay deck: ngspice ended with code 1")
        return {"delay": self.value}, {"delay": self.value, "channel": 6.0}

    def calls(self):
        return len(self.path.read_text().splitlines()) if self.path.exists() else 0


def shared(folder, measure, key="k1", said=None):
    manifest = {"corner": {"SIGNOFF_CORNER": "typical"}}
    return store.shared_blocks(folder, key, manifest, measure, load, dump, "build/run/lane/typical",
                               say=(said.append if said is not None else print))


def test_the_second_reader_reads_what_the_first_measured(tmp_path):
    measure = Counted(tmp_path / "count")
    first = shared(tmp_path / "store", measure)
    second = shared(tmp_path / "store", Counted(tmp_path / "count", value=999.0))
    assert measure.calls() == 1
    assert first.measured_here and not second.measured_here
    assert first.blocks == second.blocks == {"delay": 268.0}
    assert second.record["cpu_s"] == pytest.approx(274.0)
    assert second.record["cpu_s_decks"]["delay"] == pytest.approx(268.0)
    assert second.record["measured_in"] == "build/run/lane/typical"


def test_another_key_is_measured_apart(tmp_path):
    measure = Counted(tmp_path / "count")
    shared(tmp_path / "store", measure, key="k1")
    other = shared(tmp_path / "store", Counted(tmp_path / "count", value=300.0), key="k2")
    assert measure.calls() == 2 and other.measured_here and other.blocks == {"delay": 300.0}


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "edited", "record"])
def test_a_damaged_store_is_measured_afresh(tmp_path, damage):
    folder = tmp_path / "store"
    shared(folder, Counted(tmp_path / "count"))
    blocks_path, record_path = folder / "k1/blocks.json", folder / "k1/record.json"
    if damage == "missing":
        blocks_path.unlink()
    elif damage == "garbled":
        blocks_path.write_text('{"delay": "x"}')
    elif damage == "truncated":
        blocks_path.write_text(blocks_path.read_text()[:5])
    elif damage == "edited":
        # well formed, but not what was measured
        blocks_path.write_text('{"delay": 1.0}')
    else:
        record_path.write_text("{")
    said = []
    again = shared(folder, Counted(tmp_path / "count", value=270.0), said=said)
    assert again.measured_here and again.blocks == {"delay": 270.0}
    assert len(said) == 1 and "measuring afresh" in said[0]
    assert shared(folder, Counted(tmp_path / "count")).blocks == {"delay": 270.0}


def test_a_store_that_cannot_be_read_back_fails(tmp_path):
    def broken(path):
        raise BenchError(f"{path}: delay table of mode even must be finite")

    with pytest.raises(BenchError, match="right after writing"):
        store.shared_blocks(tmp_path, "k1", {"corner": {}}, Counted(tmp_path / "count"), broken, dump, "run")


def test_a_failed_measurement_leaves_nothing_to_read(tmp_path):
    with pytest.raises(BenchError, match="ngspice ended"):
        shared(tmp_path / "store", Counted(tmp_path / "count", fails=True))
    assert not (tmp_path / "store/k1/record.json").exists()
    later = shared(tmp_path / "store", Counted(tmp_path / "count"))
    assert later.measured_here and later.blocks == {"delay": 268.0}


def concurrent_reader(folder, count, fails, result):
    try:
        got = shared(folder, Counted(count, pause=1.0, fails=fails), said=[])
        Path(result).write_text(json.dumps({"measured": got.measured_here, "blocks": got.blocks}))
    except BenchError as error:
        Path(result).write_text(json.dumps({"error": str(error)}))


def run_two(tmp_path, first_fails=False):
    context = multiprocessing.get_context("fork")
    folder, count = tmp_path / "store", tmp_path / "count"
    first = context.Process(target=concurrent_reader, args=(folder, count, first_fails, tmp_path / "a.json"))
    first.start()
    while not count.exists():
        time.sleep(0.01)
    second = context.Process(target=concurrent_reader, args=(folder, count, False, tmp_path / "b.json"))
    second.start()
    for process in (first, second):
        process.join(30)
        assert process.exitcode == 0
    return (json.loads((tmp_path / name).read_text()) for name in ("a.json", "b.json")), Counted(count).calls()


def test_two_concurrent_benches_get_one_measurement(tmp_path):
    (first, second), calls = run_two(tmp_path)
    assert calls == 1
    assert first == {"measured": True, "blocks": {"delay": 268.0}}
    assert second == {"measured": False, "blocks": {"delay": 268.0}}


def test_the_second_bench_measures_itself_when_the_first_fails(tmp_path):
    (first, second), calls = run_two(tmp_path, first_fails=True)
    assert calls == 2
    assert "ngspice ended" in first["error"]
    assert second == {"measured": True, "blocks": {"delay": 268.0}}


# Through the block figures

def test_shared_blocks_hand_both_benches_the_same_tables(monkeypatch, tmp_path):
    planted_decks(monkeypatch)
    kit = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(store, "ngspice_version", lambda: VERSION)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt x a\n.ends\n")
    root = Path(bf.__file__).resolve().parents[1]
    runs = []
    for bench in ("lane", "model"):
        (tmp_path / bench).mkdir()
        ctx = SimpleNamespace(root=root, header=header, netlist=netlist, vdd=1.2, run_dir=tmp_path / bench, cpu={})
        runs.append(bf.shared_blocks(ctx, jobs=2, store=tmp_path / "store"))
    lane, model = runs
    assert lane.measured_here and not model.measured_here and lane.key == model.key
    for mode in ("even", "static", "odd"):
        assert isinstance(model.blocks["delay"]["pad"][mode], np.ndarray)
        np.testing.assert_array_equal(lane.blocks["delay"]["pad"][mode], model.blocks["delay"]["pad"][mode])
    assert model.blocks["clock"]["forward"] == lane.blocks["clock"]["forward"]
    assert model.record["measured_in"] == str(tmp_path / "lane")


def test_the_bench_prints_where_its_block_figures_came_from(tmp_path, capsys):
    from benches import lane

    ctx = SimpleNamespace(corner="typical")
    first = shared(tmp_path / "store", Counted(tmp_path / "count"))
    second = shared(tmp_path / "store", Counted(tmp_path / "count"))
    lane.print_block_source(ctx, first)
    lane.print_block_source(ctx, second)
    measured, read = capsys.readouterr().out.splitlines()
    assert "measured here" in measured and "key k1" in measured and "274.0 CPU s of ngspice" in measured
    assert "read from" in read and "build/run/lane/typical" in read and "key k1" in read
    assert "274.0 CPU s of ngspice there" in read and "CPU s here" in read


def measured_with_decks(monkeypatch, tmp_path, include_of=None):
    """shared_blocks over planted decks that each write a deck text and its CPU, as run_deck does."""
    planted_decks(monkeypatch)
    kit = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(store, "ngspice_version", lambda: VERSION)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt x a\n.ends\n")
    run = tmp_path / "lane"
    run.mkdir()
    ctx = SimpleNamespace(root=Path(bf.__file__).resolve().parents[1], header=header, netlist=netlist, vdd=1.2,
                          run_dir=run, cpu={})

    def deck(name, planted, cpu):
        def run_part(*args):
            extra = (include_of or {}).get(name, "")
            (ctx.run_dir / f"{name}.sp").write_text(f"* {name}\n.include {header}\n.include {netlist}\n{extra}")
            ctx.cpu[name] = cpu
            return planted(*args)
        return run_part

    for function, names, cpu in (("run_delay", bf.DELAY_PARTS, 250.0), ("run_interpolator", bf.INTERP_PARTS, 110.0)):
        parts = {name: deck(name, getattr(bf, function), cpu + 20.0 * k) for k, name in enumerate(names)}
        monkeypatch.setattr(bf, function, lambda *args, parts=parts: parts[args[-1]](*args))
    return bf.shared_blocks(ctx, jobs=2, store=tmp_path / "store")


def test_the_store_records_the_cpu_of_every_part(monkeypatch, tmp_path):
    record = measured_with_decks(monkeypatch, tmp_path).record
    assert record["cpu_s_decks"] == {"delay_low": 250.0, "delay_high": 270.0, "interp_low": 110.0,
                                     "interp_high": 130.0}
    assert record["cpu_s"] == pytest.approx(760.0)


@pytest.mark.parametrize("part", ["delay_high", "interp_low"])
def test_either_part_including_a_file_outside_the_key_fails(monkeypatch, tmp_path, part):
    other = tmp_path / "other.spice"
    other.write_text("r1 a b 1\n")
    with pytest.raises(BenchError, match=f"{part} includes .*other.spice"):
        measured_with_decks(monkeypatch, tmp_path, {part: f".include {other}\n"})
