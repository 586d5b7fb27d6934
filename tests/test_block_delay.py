import numpy as np
import pytest

from benches import block_figures as bf
from benches.runner import BenchError
from benches.stimulus import I_START, MODES, UI
from waves import square

VDD = 1.2
STEP = 2e-12
BUFFER = 300e-12
MODE_STEP = {"even": 0.0, "static": 7e-12, "odd": 14e-12}
WINDOW = len(bf.DELAY_PATTERN)




def clkt_delay(code, mode, parity):
    return 250e-12 + MODE_STEP[mode] * code + 3e-12 * parity


def pad_delay(code, mode, parity, direction):
    # from CLKT: unequal for every parity and direction, and moving with code and mode
    return 300e-12 + 11e-12 * parity + 5e-12 * direction + 0.5e-12 * code + 2e-12 * MODES.index(mode)


def delay_waves(extra_pad_edge=None, drop_pad_slot=None):
    """Buffered I, CLKT and pad of the delay deck with the known delays above."""
    slots = bf.delay_slots()
    t = np.arange(0.0, bf.slot_launch(slots[-1][0] - 1) + 1.6e-9, STEP)
    i_edges, clkt_edges, pad_edges = [], [], []
    level = bf.DELAY_PATTERN[slots[0][2]][0]
    first_level = level
    for k, code, j in slots:
        bit, mode = bf.DELAY_PATTERN[j]
        parity = k % 2
        i_edge = bf.slot_launch(k) + BUFFER
        clkt = i_edge + clkt_delay(code, mode, parity)
        i_edges.append(i_edge)
        clkt_edges.append(clkt)
        if bit != level:
            level = bit
            if k != drop_pad_slot:
                pad_edges.append(clkt + pad_delay(code, mode, parity, 0 if bit else 1))
    if extra_pad_edge is not None:
        pad_edges += [extra_pad_edge, extra_pad_edge + 60e-12]
        pad_edges.sort()
    pad = 0.75 + 0.45 / VDD * square(t, pad_edges, start_level=VDD * first_level)
    return t, square(t, i_edges), square(t, clkt_edges), pad


def test_delay_pattern_gives_every_mode_parity_and_direction_one_read_slot():
    pattern = bf.DELAY_PATTERN
    seen = [(pattern[j][1], j % 2, pattern[j][0]) for j in bf.DELAY_READ]
    assert sorted(seen) == sorted((m, p, b) for m in MODES for p in (0, 1) for b in (0, 1))
    for j in bf.DELAY_READ:
        # a transition after two alternating bits, so the 2:1 stage's latches hold their bits
        assert pattern[j][0] != pattern[j - 1][0] and pattern[j][0] == pattern[j - 2][0]
    # the first slot after a code change and the last one, still on its way, are not read
    assert 0 not in bf.DELAY_READ and len(pattern) - 1 not in bf.DELAY_READ
    assert pattern[bf.DELAY_SWAP][0] == pattern[bf.DELAY_SWAP - 1][0]
    assert pattern[-1][0] == pattern[-2][0]
    assert pattern[max(bf.DELAY_READ)][1] == "even"


def test_delay_slots_hold_each_code_for_one_window():
    slots = bf.delay_slots()
    for code in bf.CODES:
        window = [j for _, c, j in slots if c == code and _ >= bf.DELAY_LEAD_SLOTS]
        assert window == list(range(len(bf.DELAY_PATTERN)))


def test_delay_sources_retime_an_odd_slot_with_the_even_slot_before_it():
    text = "\n".join(bf.delay_sources(VDD))
    # DE rises for slot 0 of the first window and DO for slot 7, with slot 6, DELAY_DATA_LEAD ahead
    first = bf.DELAY_LEAD_SLOTS
    de = next(line for line in text.splitlines() if line.startswith("bde "))
    do = next(line for line in text.splitlines() if line.startswith("bdo "))
    assert f"{bf.slot_launch(first) - bf.DELAY_DATA_LEAD:.6e}" in de
    assert f"{bf.slot_launch(first + 6) - bf.DELAY_DATA_LEAD:.6e}" in do
    assert f"{bf.slot_launch(first + 7) - bf.DELAY_DATA_LEAD:.6e}" not in do
    # the mode lines change DELAY_MODE_LEAD before their own slot: the even mode leaves the even
    # slots at slot 4 and takes the odd slots at slot 1
    me = next(line for line in text.splitlines() if line.startswith("bme0 "))
    mo = next(line for line in text.splitlines() if line.startswith("bmo0 "))
    assert f"-0.6*(1+tanh((time-{bf.slot_launch(first + 4) - bf.DELAY_MODE_LEAD:.6e})" in me
    assert f"+0.6*(1+tanh((time-{bf.slot_launch(first + 1) - bf.DELAY_MODE_LEAD:.6e})" in mo


def test_delay_tables_known_delays():
    tables = bf.delay_tables(*delay_waves(), VDD)
    for mode in MODES:
        assert tables["clkt"][mode].shape == (10, 2)
        assert tables["pad"][mode].shape == (10, 2, 2)
        for code in (0, 4, 9):
            for parity in (0, 1):
                assert tables["clkt"][mode][code, parity] == pytest.approx(clkt_delay(code, mode, parity),
                                                                           abs=0.3e-12)
                for direction in (0, 1):
                    expected = BUFFER + clkt_delay(code, mode, parity) + pad_delay(code, mode, parity, direction)
                    assert tables["pad"][mode][code, parity, direction] == pytest.approx(expected, abs=0.3e-12)
    spread = bf.spread_by_code({"delay": tables})
    assert spread[9] == pytest.approx(126e-12, abs=0.3e-12) and spread[0] == pytest.approx(0.0, abs=0.3e-12)


def test_delay_tables_refuse_a_missing_clkt_edge():
    t, i_wave, clkt, pad = delay_waves()
    launch = bf.slot_launch(bf.DELAY_LEAD_SLOTS + WINDOW * 3 + 2)
    clkt[(t > launch) & (t < launch + 1.4e-9)] = 0.0
    with pytest.raises(BenchError, match="no rising edge"):
        bf.delay_tables(t, i_wave, clkt, pad, VDD)


def test_delay_tables_refuse_a_missing_pad_edge():
    with pytest.raises(BenchError, match="pad crossings"):
        bf.delay_tables(*delay_waves(drop_pad_slot=bf.DELAY_LEAD_SLOTS + WINDOW * 5 + 9), VDD)


def test_delay_tables_refuse_a_pad_that_moves_in_a_slot_without_a_transition():
    k = bf.DELAY_LEAD_SLOTS + WINDOW * 2 + bf.DELAY_SWAP
    glitch = bf.slot_launch(k) + BUFFER + clkt_delay(2, "static", 1) + 150e-12
    with pytest.raises(BenchError, match="without a transition"):
        bf.delay_tables(*delay_waves(extra_pad_edge=glitch), VDD)


def test_delay_tables_refuse_a_pad_of_inverted_data():
    t, i_wave, clkt, pad = delay_waves()
    with pytest.raises(BenchError, match="not one"):
        bf.delay_tables(t, i_wave, clkt, 0.75 + 1.2 - pad, VDD)
