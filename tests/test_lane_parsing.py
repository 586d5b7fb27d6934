import numpy as np
import pytest

from benches import block_figures, lane_deck, runner

LOG = """
Total elapsed time (seconds) = 12.5
Transient analysis time = 11.0
Total analysis time (seconds) = 11.25
"""


def test_analysis_cpu():
    assert runner.analysis_cpu(LOG) == 11.25
    with pytest.raises(runner.BenchError):
        runner.analysis_cpu("Total elapsed time (seconds) = 12.5\n")


def test_supply_voltage():
    assert runner.supply_voltage({"SIGNOFF_VDD": "1.14"}, "") == 1.14
    assert runner.supply_voltage({}, ".param vdd=1.26 temp=-40\n") == 1.26
    with pytest.raises(runner.BenchError):
        runner.supply_voltage({}, ".temp 27\n")
    with pytest.raises(runner.BenchError):
        runner.supply_voltage({"SIGNOFF_VDD": "1.2V"}, "")
    with pytest.raises(runner.BenchError):
        runner.supply_voltage({"SIGNOFF_VDD": "12"}, "")


def test_context_needs_the_signoff_environment(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.context_from_env({"SIGNOFF_HEADER": str(tmp_path / "h.spice")})
    with pytest.raises(runner.BenchError):
        runner.context_from_env({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_DIR": str(tmp_path)})


def test_parallel_runs():
    assert runner.parallel_runs({}) == 4
    assert runner.parallel_runs({"ODICIJ_JOBS": "2"}) == 2
    for text in ("0", "two", "-1", ""):
        with pytest.raises(runner.BenchError):
            runner.parallel_runs({"ODICIJ_JOBS": text})


def test_progress_file_has_a_line_a_stage(tmp_path, capsys):
    progress = runner.Progress(tmp_path / "progress.txt")
    progress.record("delay", 0.0, 61.0, 58.3)
    progress.record("interp", 10.0, 20.0, 9.0)
    lines = (tmp_path / "progress.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1] == "delay 00:00:00 00:01:01 58.3"
    assert lines[2].split()[0] == "interp" and lines[2].split()[3] == "9.0"
    assert "progress: delay" in capsys.readouterr().err


def test_read_sweep(tmp_path):
    path = tmp_path / "vref.txt"
    rows = "\n".join(f" {code:.6e} {0.65 + code * 0.55 / 63:.6e}" for code in range(64))
    path.write_text(" v-sweep v(VREF)\n" + rows + "\n")
    vref = block_figures.read_sweep(path, 64)
    assert vref[0] == pytest.approx(0.65) and vref[63] == pytest.approx(1.2)
    path.write_text(" v-sweep v(VREF)\n" + "\n".join(rows.splitlines()[:63]) + "\n")
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(path, 64)
    path.write_text(" v-sweep v(VREF)\n" + rows.replace("1.000000e+00", "2.000000e+00", 1) + "\n")
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(path, 64)
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(tmp_path / "none.txt", 64)


def test_read_sweep_of_a_voltage(tmp_path):
    path = tmp_path / "termination.txt"
    rows = "\n".join(f" {0.7 + k * 0.05:.6e} {(0.5 - k * 0.05) / 50:.6e}" for k in range(11))
    path.write_text(" v-sweep i(vpad)\n" + rows + "\n")
    current = block_figures.read_sweep(path, 11, 0.7, 0.05)
    assert current[0] == pytest.approx(0.01) and current[10] == pytest.approx(0.0)
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(path, 11, 0.7, 0.1)
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(path, 11)
    path.write_text(" v-sweep i(vpad)\n" + rows.replace(" 1.000000e-02", " nan", 1) + "\n")
    with pytest.raises(runner.BenchError):
        block_figures.read_sweep(path, 11, 0.7, 0.05)


def test_parse_echo():
    assert block_figures.parse_echo("x\npreamp_gain_lf 2.56857\n", "preamp_gain_lf", 0.5, 100) == \
        pytest.approx(2.56857)
    assert block_figures.parse_echo("preamp_delay_lf 7.9e-11\npreamp_gain_lf 3\n", "preamp_delay_lf", 0, 5e-10) == \
        pytest.approx(79e-12)
    with pytest.raises(runner.BenchError):
        block_figures.parse_echo("preamp_gain_lf\n", "preamp_gain_lf", 0.5, 100)
    with pytest.raises(runner.BenchError):
        block_figures.parse_echo("preamp_gain_lf 1e-3\n", "preamp_gain_lf", 0.5, 100)
    with pytest.raises(runner.BenchError):
        block_figures.parse_echo("preamp_gain_lf 3x\n", "preamp_gain_lf", 0.5, 100)


def rx_waveforms(words, vdd=1.2, garble_at=None):
    """RXD0..7 change 2 ns before each RXCLK250 rise, 4 ns a word."""
    t = np.arange(0, (len(words) + 1) * 4e-9, 10e-12)
    clock = np.where((t % 4e-9) < 2e-9, 0.0, vdd)
    columns = []
    for bit in range(8):
        levels = np.array([word[bit] for word in words] + [0]) * vdd
        column = levels[np.minimum((t // 4e-9).astype(int), len(words))].astype(float)
        if garble_at is not None and bit == garble_at[1]:
            inside = (t // 4e-9).astype(int) == garble_at[0]
            column[inside] = vdd / 2
        columns.append(column)
    return t, columns, clock


def test_received_stream_earliest_bit_first():
    words = [[k % 2, 1, 0, 0, 1, 1, 0, k // 3 % 2] for k in range(8)]
    t, columns, clock = rx_waveforms(words)
    stream, edges = lane_deck.received_stream(t, columns, clock, 1.2, 0.0)
    skip = lane_deck.RX_SKIP_WORDS
    expected = np.array((words + [[0] * 8])[skip:len(edges) + skip]).reshape(-1)
    assert len(edges) == len(words) + 1 - skip
    assert np.array_equal(stream, expected)
    assert edges[0] == pytest.approx((skip + 0.5) * 4e-9, abs=20e-12)


def test_received_stream_refuses_undecided_bits():
    words = [[1, 0, 1, 0, 1, 0, 1, 0]] * 8
    t, columns, clock = rx_waveforms(words, garble_at=(4, 3))
    with pytest.raises(runner.BenchError):
        lane_deck.received_stream(t, columns, clock, 1.2, 0.0)


def test_received_stream_needs_clock_edges():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(runner.BenchError):
        lane_deck.received_stream(t, [np.zeros_like(t)] * 8, np.zeros_like(t), 1.2, 0.0)


def test_lag_window_is_causal_and_under_one_period():
    low, high = lane_deck.lag_window(lane_deck.LAUNCH + 40 * lane_deck.UI + 1e-12)
    assert low == -40
    assert high - low < 127
