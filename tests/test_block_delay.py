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


def delay_waves(part_codes, extra_pad_edge=None, drop_pad_slot=None):
    """Buffered I, CLKT and pad of one delay deck with the known delays above."""
    slots = bf.delay_slots(part_codes)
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
    return bf.DelayRun(tuple(part_codes), t, square(t, i_edges), square(t, clkt_edges), pad)


LOW, HIGH = bf.DELAY_PARTS["delay_low"], bf.DELAY_PARTS["delay_high"]


def split_runs(**high):
    """Both delay decks, the high one with the damage given."""
    return [delay_waves(LOW), delay_waves(HIGH, **high)]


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


def test_the_delay_parts_read_every_code_once_in_decks_of_one_length():
    parts = list(bf.DELAY_PARTS.values())
    assert sorted(code for part in parts for code in part) == list(bf.CODES)
    assert len(bf.delay_slots(LOW)) == len(bf.delay_slots(HIGH))


def one_run_lead_up():
    """{code: (code, pattern index) of the leading slots' span before its window} in one run through all codes."""
    slots = bf.delay_slots(bf.CODES)
    return {code: [(c, j) for _, c, j in slots[start - bf.DELAY_LEAD_SLOTS:start]]
            for code, start in ((code, bf.DELAY_LEAD_SLOTS + code * WINDOW) for code in bf.CODES)}


@pytest.mark.parametrize("name", list(bf.DELAY_PARTS))
def test_each_window_of_a_part_follows_what_it_follows_in_one_run(name):
    part = bf.DELAY_PARTS[name]
    slots = bf.delay_slots(part)
    assert len(slots) == bf.DELAY_LEAD_SLOTS + len(part) * WINDOW
    assert [k for k, _, _ in slots] == list(range(len(slots)))
    lead_up = one_run_lead_up()
    for n, code in enumerate(part):
        start = bf.DELAY_LEAD_SLOTS + n * WINDOW
        window = slots[start:start + WINDOW]
        assert [(c, j) for _, c, j in window] == [(code, j) for j in range(WINDOW)]
        assert [(c, j) for _, c, j in slots[start - bf.DELAY_LEAD_SLOTS:start]] == lead_up[code]


def test_the_lead_slots_sit_at_the_code_before_the_first_window():
    assert [code for _, code, _ in bf.delay_slots(HIGH)[:bf.DELAY_LEAD_SLOTS + 1]] == [4] * 6 + [5]
    assert [code for _, code, _ in bf.delay_slots(LOW)[:bf.DELAY_LEAD_SLOTS + 1]] == [0] * 7
    assert [j for _, _, j in bf.delay_slots(HIGH)[:bf.DELAY_LEAD_SLOTS]] == list(range(10, 16))


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_delay_sources_retime_an_odd_slot_with_the_even_slot_before_it():
    text = "\n".join(bf.delay_sources(LOW, VDD))
    # DE rises for slot 0 of the first window and DO for slot 7, with slot 6, DELAY_DATA_LEAD ahead
    first = bf.DELAY_LEAD_SLOTS
    de, do = source_line(text, "bde"), source_line(text, "bdo")
    assert f"{bf.slot_launch(first) - bf.DELAY_DATA_LEAD:.6e}" in de
    assert f"{bf.slot_launch(first + 6) - bf.DELAY_DATA_LEAD:.6e}" in do
    assert f"{bf.slot_launch(first + 7) - bf.DELAY_DATA_LEAD:.6e}" not in do
    # the mode lines change DELAY_MODE_LEAD before their own slot: the even mode leaves the even
    # slots at slot 4 and takes the odd slots at slot 1
    me, mo = source_line(text, "bme0"), source_line(text, "bmo0")
    assert f"-0.6*(1+tanh((time-{bf.slot_launch(first + 4) - bf.DELAY_MODE_LEAD:.6e})" in me
    assert f"+0.6*(1+tanh((time-{bf.slot_launch(first + 1) - bf.DELAY_MODE_LEAD:.6e})" in mo


def test_the_parts_differ_only_in_their_code_lines():
    low, high = bf.delay_sources(LOW, VDD), bf.delay_sources(HIGH, VDD)
    assert len(low) == len(high)
    differing = {a.split()[0] for a, b in zip(low, high) if a != b}
    assert differing and all(name[1:3] == "dc" for name in differing)


def test_the_high_part_holds_code_4_from_power_up_and_steps_to_5_at_its_first_window():
    text = "\n".join(bf.delay_sources(HIGH, VDD))
    step = f"{bf.slot_launch(bf.DELAY_LEAD_SLOTS) + bf.DELAY_CODE_LAG:.6e}"
    for bit in range(4):
        # up with the supplies and never down again
        line = source_line(text, f"vdc{bit}")
        assert line.endswith(f"{VDD:g})") and line.count("e-") == 1
    assert source_line(text, "bdc4").startswith(f"bdc4 sdc4 0 v=0+0.6*(1+tanh((time-{step})")
    # DC8 is set at code 9 alone, four windows later
    last = f"{bf.slot_launch(bf.DELAY_LEAD_SLOTS + 4 * WINDOW) + bf.DELAY_CODE_LAG:.6e}"
    assert last in source_line(text, "bdc8") and step not in source_line(text, "bdc8")
    low = "\n".join(bf.delay_sources(LOW, VDD))
    # code 0 at the start of the low part: every code line low, DC0 up at code 1
    assert source_line(low, "vdc8").endswith("PWL(0.000000e+00 0)")
    assert f"{bf.slot_launch(bf.DELAY_LEAD_SLOTS + WINDOW) + bf.DELAY_CODE_LAG:.6e}" in source_line(low, "bdc0")


def check_known_tables(tables):
    for mode in MODES:
        assert tables["clkt"][mode].shape == (10, 2)
        assert tables["pad"][mode].shape == (10, 2, 2)
        for code in bf.CODES:
            for parity in (0, 1):
                assert tables["clkt"][mode][code, parity] == pytest.approx(clkt_delay(code, mode, parity),
                                                                           abs=0.3e-12)
                for direction in (0, 1):
                    expected = BUFFER + clkt_delay(code, mode, parity) + pad_delay(code, mode, parity, direction)
                    assert tables["pad"][mode][code, parity, direction] == pytest.approx(expected, abs=0.3e-12)
    spread = bf.spread_by_code({"delay": tables})
    assert spread[9] == pytest.approx(126e-12, abs=0.3e-12) and spread[0] == pytest.approx(0.0, abs=0.3e-12)
    assert spread[4] == pytest.approx(56e-12, abs=0.3e-12) and spread[5] == pytest.approx(70e-12, abs=0.3e-12)


def test_delay_tables_read_both_parts_into_one_table():
    check_known_tables(bf.delay_tables(split_runs(), VDD))


def test_delay_tables_read_the_parts_in_either_order():
    check_known_tables(bf.delay_tables(split_runs()[::-1], VDD))


@pytest.mark.parametrize("parts", [("delay_low",), ("delay_low", "delay_low"), ("delay_high", "delay_low", "delay_high")])
def test_delay_tables_refuse_a_part_missing_or_read_twice(parts):
    runs = [delay_waves(bf.DELAY_PARTS[name]) for name in parts]
    with pytest.raises(BenchError, match="once"):
        bf.delay_tables(runs, VDD)


def test_delay_tables_refuse_a_missing_clkt_edge():
    low, high = split_runs()
    launch = bf.slot_launch(bf.DELAY_LEAD_SLOTS + WINDOW * 3 + 2)
    high.clkt[(high.time > launch) & (high.time < launch + 1.4e-9)] = 0.0
    with pytest.raises(BenchError, match="no rising edge.*code 8, slot 2"):
        bf.delay_tables([low, high], VDD)


@pytest.mark.parametrize("name, code", [("delay_low", 2), ("delay_high", 7)])
def test_delay_tables_refuse_a_missing_pad_edge_in_either_part(name, code):
    runs = [delay_waves(part, drop_pad_slot=bf.DELAY_LEAD_SLOTS + WINDOW * 2 + 9 if other == name else None)
            for other, part in bf.DELAY_PARTS.items()]
    with pytest.raises(BenchError, match=f"pad crossings.*code {code}, slot 9"):
        bf.delay_tables(runs, VDD)


def test_delay_tables_refuse_a_pad_that_moves_in_a_slot_without_a_transition():
    k = bf.DELAY_LEAD_SLOTS + WINDOW * 2 + bf.DELAY_SWAP
    glitch = bf.slot_launch(k) + BUFFER + clkt_delay(7, "static", 1) + 150e-12
    with pytest.raises(BenchError, match="without a transition"):
        bf.delay_tables(split_runs(extra_pad_edge=glitch), VDD)


def test_delay_tables_refuse_a_pad_of_inverted_data():
    low, high = split_runs()
    high.pad = 0.75 + 1.2 - high.pad
    with pytest.raises(BenchError, match="not one"):
        bf.delay_tables([low, high], VDD)


def test_delay_tables_refuse_a_run_that_stops_in_its_lead_slots():
    low, high = split_runs()
    short = high.time < bf.slot_launch(bf.DELAY_LEAD_SLOTS)
    high = bf.DelayRun(high.codes, high.time[short], high.i_wave[short], high.clkt[short], high.pad[short])
    with pytest.raises(BenchError, match="leading slots"):
        bf.delay_tables([low, high], VDD)
