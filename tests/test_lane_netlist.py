from pathlib import Path

import pytest

LANE = Path(__file__).resolve().parent.parent / "benches/lane"


def instances(path):
    """Instance lines of a netlist with continuation lines joined, as lists of words."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


@pytest.mark.parametrize("pad, supply", [(f"{pin}_{end}", f"VDD_{end}") for end in ("TX", "RX")
                                         for pin in ("CKP", "CKN", "CQP", "CQN")])
def test_every_clock_pad_has_its_diodes_and_shunt(pad, supply):
    lane = instances(LANE / "lane.spice")
    diodes = [words[1:] for words in lane if words[-1] == "pad_esd" and words[1] == pad]
    shunts = [words[1:] for words in lane if words[-1] == "pad_shunt" and words[1] == pad]
    assert diodes == [[pad, supply, "0", "pad_esd"]]
    assert shunts == [[pad, "0", "pad_shunt"]]


def test_both_data_sampler_clocks_reach_the_lane():
    ports = next(words for words in instances(LANE / "rx_slice.spice") if words[0] == ".subckt")[2:]
    instance = next(words for words in instances(LANE / "rx_receiver.spice") if words[-1] == "rx_slice")[1:-1]
    assert len(ports) == len(instance)
    wiring = dict(zip(ports, instance))
    assert (wiring["CLK"], wiring["CLKB"]) == ("CLK_D", "CLK_DB")
    samplers = [words for words in instances(LANE / "rx_slice.spice") if words[-1] == "rx_sampler"]
    data_clocks = {words[3] for words in samplers if words[0] in ("xsd0", "xsd1")}
    assert data_clocks == {"CLK", "CLKB"}


def test_code_zero_pad_load_matches_the_receiver_at_the_pad():
    full = next(words for words in instances(LANE / "rx_slice.spice") if words[0] == ".subckt")
    load = [words for words in instances(LANE / "rx_pad_load.spice")]
    pad_cells = {words[-1] for words in instances(LANE / "rx_slice.spice")
                 if words[0].startswith("x") and words[1] == "PAD"}
    assert pad_cells == {words[-1] for words in load if words[0].startswith("x") and words[1] == "PAD"}
    assert full[2] == "PAD"
    instance = next(words for words in load if words[-1] == "rx_pad_load")
    assert instance[1:5] == ["PAD_A_RX", "VREF", "PRE_P", "PRE_N"]
