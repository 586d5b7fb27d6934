import json
from types import SimpleNamespace

import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError
from benches.stimulus import CLOCK_PERIOD, LAUNCH, MODES, UI

VDD = 1.2
STATIC = np.array([[909e-12, 893e-12], [937e-12, 929e-12]])   # [parity, direction] at code 0
CORRECTION = np.array([[5e-12, -3e-12], [19e-12, 11e-12]])


def square(t, edges, start_level):
    v = np.full_like(t, start_level)
    level = start_level
    for edge in edges:
        new = VDD - level
        inside = (t >= edge - 20e-12) & (t < edge + 20e-12)
        v[inside] = level + (new - level) * (t[inside] - (edge - 20e-12)) / 40e-12
        v[t >= edge + 20e-12] = new
        level = new
    return v


def tx_pad(correction, shift=0.0):
    bits = bf.tx_path_bits()
    t = np.arange(0.0, LAUNCH + len(bits) * UI + 2e-9, 1e-12)
    edges = []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            direction = 0 if bits[n] else 1
            edges.append(LAUNCH + shift + n * UI + STATIC[n % 2, direction] + correction[n % 2, direction])
    pad = 0.75 + 0.45 / VDD * square(t, edges, VDD * bits[0])
    return {"pad_t": t, "pad_v": pad}


def delay_with_static():
    pad = {mode: np.zeros((10, 2, 2)) for mode in MODES}
    pad["static"][0] = STATIC
    return {"pad": pad}


def test_tx_path_bits_give_every_parity_and_direction_a_pad_edge():
    bits = bf.tx_path_bits()
    kinds = {(n % 2, int(bits[n])) for n in range(1, len(bits) - 1) if bits[n] != bits[n - 1]}
    assert kinds == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("correction", [CORRECTION, CORRECTION[::-1, ::-1]])
def test_launch_correction_known_per_parity_and_direction(correction):
    found = bf.launch_correction(tx_pad(correction), delay_with_static(), VDD)
    assert found.shape == (2, 2)
    assert np.abs(found - correction).max() < 0.2e-12


def test_launch_correction_refuses_a_launch_a_clock_away():
    with pytest.raises(BenchError, match="does not launch"):
        bf.launch_correction(tx_pad(CORRECTION, shift=CLOCK_PERIOD), delay_with_static(), VDD)


def blocks_example():
    return {
        "delay": {"clkt": {mode: np.zeros((10, 2)) for mode in MODES},
                  "pad": {mode: np.ones((10, 2, 2)) for mode in MODES}},
        "tx": {"launch": LAUNCH, "de": [0, 0], "do": [0, 0], "correction": CORRECTION},
        "interp": {"latency": np.arange(64) * 1e-12, "seam": 0.0},
        "vref": {"vref": np.linspace(0.6, 1.1, 64)},
        "clock": {"forward": 1.18e-9},
    }


def test_save_and_load_blocks_keep_the_tables(tmp_path):
    bf.save_blocks(SimpleNamespace(run_dir=tmp_path), blocks_example())
    blocks = bf.load_blocks(tmp_path / "blocks.json")
    assert blocks["delay"]["pad"]["odd"].shape == (10, 2, 2)
    assert blocks["delay"]["clkt"]["even"].shape == (10, 2)
    assert np.allclose(blocks["tx"]["correction"], CORRECTION)
    assert blocks["interp"]["latency"][5] == pytest.approx(5e-12)
    assert blocks["clock"]["forward"] == pytest.approx(1.18e-9)


@pytest.mark.parametrize("case", ["pad of the old shape", "correction per parity", "no latency", "nan", "garbled"])
def test_load_blocks_refuses_a_table_of_the_wrong_shape(tmp_path, case):
    blocks = blocks_example()
    if case == "pad of the old shape":
        blocks["delay"]["pad"]["static"] = np.ones((10, 2))
    elif case == "correction per parity":
        blocks["tx"]["correction"] = CORRECTION[0]
    elif case == "no latency":
        del blocks["interp"]["latency"]
    elif case == "nan":
        blocks["vref"]["vref"][3] = np.nan
    bf.save_blocks(SimpleNamespace(run_dir=tmp_path), blocks)
    if case == "garbled":
        (tmp_path / "blocks.json").write_text(json.dumps(bf.plain(blocks))[:-40])
    with pytest.raises(BenchError):
        bf.load_blocks(tmp_path / "blocks.json")


def test_block_cpu_sums_every_block_deck_and_each_split_deck():
    cpu = {name: float(k + 1) for k, name in enumerate(bf.BLOCK_DECKS)}
    cpu.update(delay_low=250.0, delay_high=270.5, interp_low=110.0, interp_high=121.0)
    figures = bf.block_cpu(SimpleNamespace(cpu=dict(cpu, trained0=500.0)))
    assert figures["cpu_s_blocks"] == pytest.approx(sum(cpu.values()))
    assert figures["cpu_s_delay"] == pytest.approx(520.5) and figures["cpu_s_interp"] == pytest.approx(231.0)
    assert figures["cpu_s_delay_high"] == 270.5 and figures["cpu_s_interp_low"] == 110.0
    assert "cpu_s_trained0" not in figures
    # the whole of a split deck is printed after its last part
    names = list(figures)
    assert names.index("cpu_s_delay") == names.index("cpu_s_delay_high") + 1
    del cpu["interp_high"]
    with pytest.raises(BenchError, match="interp_high"):
        bf.block_cpu(SimpleNamespace(cpu=cpu))


def test_tx_path_bits_balance_the_bit_two_slots_back_in_even_slots():
    bits = bf.tx_path_bits()
    assert len(bits) % 8 == 0
    counts = {}
    for n in range(2, len(bits) - 1):
        if bits[n] != bits[n - 1]:
            key = (n % 2, int(bits[n]), bool(bits[n - 2] == bits[n]))
            counts[key] = counts.get(key, 0) + 1
    for bit in (0, 1):
        assert counts.get((0, bit, True), 0) == counts.get((0, bit, False), 0) >= 1
        assert counts.get((1, bit, True), 0) + counts.get((1, bit, False), 0) >= 1
