from types import SimpleNamespace

import numpy as np
import pytest

from benches import lane_deck
from benches.runner import BenchError
from benches.stimulus import LAUNCH, UI
from test_measure_eye import pwl_bits

VREF = 0.975
LATENCY = 4.3


def pad_wave(run, delays_ps, t_edge):
    """Receiver pad of line A for a segment: edge into bit k at t_edge + k UI, moved by its mode."""
    edges = t_edge + np.arange(len(run.bits_a)) * UI
    for k in range(1, len(run.bits_a)):
        if run.bits_a[k] == run.bits_a[k - 1]:
            continue
        if run.bits_b[k] == run.bits_b[k - 1]:
            mode = "static"
        else:
            mode = "even" if run.bits_b[k] == run.bits_a[k] else "odd"
        edges[k] += delays_ps[mode] * 1e-12
    return pwl_bits(np.where(run.bits_a == 1, 1.2, 0.75), edges, ramp=0.15 * UI, t0=0.0)


def measured(name, start, delays_ps, current=-20e-3):
    run = lane_deck.segment(name, {"dc": 4, "pc": 10, "vc": 39}, start, 8, 8, 6e-9)
    t_edge = LAUNCH + LATENCY * UI
    t, v = pad_wave(run, delays_ps, t_edge)
    stop = t[-1]
    data = {"time": t, "v(PAD_A_RX)": v, "v(VREF)": np.full_like(t, VREF),
            "i(vtx)": np.full_like(t, current), "i(vrx)": np.full_like(t, current / 2)}
    return lane_deck.Measured(run, data, stop, 0, 0, run.first, run.count - 8, vref_settle_s=LAUNCH)


def test_pad_eye_and_clusters_over_both_segments():
    first = measured("trained0", 0, {"even": 12.0, "static": 0.0, "odd": -12.0})
    second = measured("trained1", 64, {"even": 20.0, "static": 0.0, "odd": -4.0})
    opening, t_edge, threshold = lane_deck.pad_eye([first, second])
    assert threshold == pytest.approx(VREF)
    assert opening.width_ui == pytest.approx(1 - 32e-12 / UI, abs=2e-3)
    assert t_edge == pytest.approx(LAUNCH + LATENCY * UI, abs=20e-12)
    clusters = lane_deck.crossing_clusters([first, second], LAUNCH + LATENCY * UI, threshold)
    even = clusters.clusters["even"]
    assert 12.0 < even.centre_ps < 20.0
    assert clusters.spread_ps == pytest.approx(clusters.clusters["even"].centre_ps
                                               - clusters.clusters["odd"].centre_ps)
    swapped = lane_deck.crossing_clusters([second, first], LAUNCH + LATENCY * UI, threshold)
    assert swapped.spread_ps == pytest.approx(clusters.spread_ps)


def test_pad_eye_refuses_segments_a_ui_apart():
    first = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0})
    second = measured("trained1", 64, {"even": 0.0, "static": 0.0, "odd": 0.0})
    second.data["time"] = second.data["time"] + UI
    with pytest.raises(BenchError):
        lane_deck.pad_eye([first, second])


def test_segment_energy_adds_both_supplies():
    m = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0}, current=-20e-3)
    energies, bits = lane_deck.segment_energy(m, 1.2)
    # 24 mW at the TX supply and 12 mW at the RX supply: 12 and 6 pJ a bit
    assert energies[0] / bits == pytest.approx(12e-12, rel=1e-9)
    assert energies[1] / bits == pytest.approx(6e-12, rel=1e-9)
    assert round(bits) % 8 == 0 and bits > 64
    m.data["i(vrx)"] = np.full_like(m.data["time"], 1e-3)
    with pytest.raises(BenchError):
        lane_deck.segment_energy(m, 1.2)


# Line B's placement held against line A's static edges

DRIVER = {"high": 1.2, "low": 0.75}


def placement_blocks(dc=4):
    pad = {mode: np.zeros((10, 2, 2)) for mode in ("even", "static", "odd")}
    pad["static"][dc] = ((300e-12, 340e-12), (320e-12, 365e-12))
    return {"driver": DRIVER, "delay": {"pad": pad}, "tx": {"correction": ((5e-12, -4e-12), (2e-12, 8e-12))},
            "lineb": {"offset_rise": 3e-12, "offset_fall": -3e-12}}


def tx_pad(run, blocks, residual_ps):
    """Line A's TX pad: edge into slot k where line B was placed, plus a residual by direction."""
    delay = blocks["delay"]["pad"]["static"][run.dc] + np.asarray(blocks["tx"]["correction"])
    edges = LAUNCH + np.arange(len(run.bits_a)) * UI
    for k in range(1, len(run.bits_a)):
        if run.bits_a[k] != run.bits_a[k - 1]:
            direction = 0 if run.bits_a[k] else 1
            edges[k] += delay[k % 2, direction] + residual_ps[direction] * 1e-12
    return pwl_bits(np.where(run.bits_a == 1, DRIVER["high"], DRIVER["low"]), edges, threshold=0.975,
                    ramp=0.15 * UI, t0=0.0)


def with_wave(m, name, t, v):
    """Add a waveform to a segment's data, every vector on the union of both time grids."""
    grid = np.union1d(m.data["time"], t)
    m.data = {key: np.interp(grid, m.data["time"], value) for key, value in m.data.items() if key != "time"}
    m.data[name] = np.interp(grid, t, v)
    m.data["time"] = grid
    return m


def with_tx_pad(m, blocks, residual_ps):
    return with_wave(m, "v(PAD_A_TX)", *tx_pad(m.run, blocks, residual_ps))


@pytest.mark.parametrize("residual_ps", [(4.0, -9.0), (-9.0, 4.0), (12.5, 0.0)])
def test_line_b_residual_by_direction(residual_ps):
    blocks = placement_blocks()
    m = with_tx_pad(measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0}), blocks, residual_ps)
    rising, falling = lane_deck.line_b_alignment(m, blocks)
    assert rising.size > 5 and falling.size > 5
    assert rising * 1e12 == pytest.approx(np.full(rising.size, residual_ps[0]), abs=0.05)
    assert falling * 1e12 == pytest.approx(np.full(falling.size, residual_ps[1]), abs=0.05)


def test_line_b_residual_takes_the_worse_direction_either_way():
    early_rise = (np.array([-11e-12, -13e-12]), np.array([4e-12]))
    late_fall = (np.array([2e-12]), np.array([6e-12, 10e-12]))
    rise, fall, worst = lane_deck.line_b_residual([early_rise, late_fall])
    assert (rise, fall, worst) == pytest.approx((-22e-12 / 3, 20e-12 / 3, -22e-12 / 3))
    swapped = (early_rise[1], early_rise[0]), (late_fall[1], late_fall[0])
    rise, fall, worst = lane_deck.line_b_residual(list(swapped))
    assert (rise, fall, worst) == pytest.approx((20e-12 / 3, -22e-12 / 3, -22e-12 / 3))
    with pytest.raises(BenchError):
        lane_deck.line_b_residual([(np.array([]), np.array([1e-12]))])


@pytest.mark.parametrize("residual_ps, fails", [(9.9, False), (-9.9, False), (10.5, True), (-10.5, True),
                                                (float("nan"), True)])
def test_lane_fails_when_line_b_is_misplaced(residual_ps, fails):
    figures = {"line_a_static_residual_ps": residual_ps}
    if fails:
        with pytest.raises(BenchError):
            lane_deck.check_line_b(figures)
    else:
        lane_deck.check_line_b(figures)


def test_trained_figures_give_the_centre_height_and_both_residuals():
    from types import SimpleNamespace

    from measure import eye

    blocks = placement_blocks()
    segments = []
    for name, start in (("trained0", 0), ("trained1", 64)):
        m = measured(name, start, {"even": 10.0, "static": 0.0, "odd": -10.0})
        # Slow rising edges that start near the low level put the best phase late in the eye,
        # 40 mV above its centre
        edges = LAUNCH + LATENCY * UI + np.arange(len(m.run.bits_a)) * UI
        t, v = pwl_bits(np.where(m.run.bits_a == 1, 1.2, 0.75), edges, threshold=0.8, ramp=0.8 * UI,
                        fall_ramp=0.1 * UI, t0=0.0)
        m.data = {"time": t, **{key: np.interp(t, m.data["time"], value)
                                for key, value in m.data.items() if key != "time"}}
        m.data["v(PAD_A_RX)"] = v
        segments.append(with_tx_pad(m, blocks, (3.0, -6.0)))
    ctx = SimpleNamespace(vdd=1.2, cpu={"trained0": 100.0, "trained1": 120.0})
    figures, _ = lane_deck.trained_figures(ctx, segments, blocks)
    opening = eye.eye_opening_segments([(m.data["time"], m.data["v(PAD_A_RX)"], m.first, m.count) for m in segments],
                                       UI, LAUNCH + LATENCY * UI, VREF)
    assert opening.height_mv - opening.centre_height_mv > 20
    assert figures["pad_eye_height_mv"] == pytest.approx(opening.centre_height_mv, abs=1e-6)
    assert figures["pad_eye_height_best_mv"] == pytest.approx(opening.height_mv, abs=1e-6)
    assert figures["line_a_static_residual_rise_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["line_a_static_residual_fall_ps"] == pytest.approx(-6.0, abs=0.05)
    assert figures["line_a_static_residual_ps"] == pytest.approx(-6.0, abs=0.05)


# Sampling instants against the eye at the sampler input

APERTURE = 35e-12
ARRIVAL = LAUNCH + LATENCY * UI + 80e-12


def sampler_input(bits, swing=0.2):
    """PRE_P - PRE_N with every crossing at ARRIVAL + k UI, so each parity's eye centre is 250 ps later."""
    edges = ARRIVAL + np.arange(len(bits)) * UI
    return pwl_bits(np.where(bits == 1, swing, -swing), edges, threshold=0.0, ramp=0.2 * UI, t0=0.0)


def clock_wave(first_rise, stop, vdd=1.2, ramp=40e-12):
    corners = [(0.0, 0.0)]
    rise = first_rise
    while rise + UI + ramp < stop:
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + UI - ramp / 2, vdd),
                    (rise + UI + ramp / 2, 0.0)]
        rise += 2 * UI
    return np.array(corners).T


def sampled(offsets_ps, clocks=("v(CLK_D)", "v(CLK_DB)")):
    m = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0})
    t, v = sampler_input(m.run.bits_a)
    with_wave(m, "v(PRE_P)", t, v / 2)
    with_wave(m, "v(PRE_N)", t, -v / 2)
    for parity, name in enumerate(clocks):
        first_rise = ARRIVAL + parity * UI + 250e-12 + offsets_ps[parity] * 1e-12 - APERTURE
        with_wave(m, name, *clock_wave(first_rise, m.data["time"][-1]))
    return m


def test_transistor_samplers_read_their_own_offsets():
    found = lane_deck.transistor_sampling(sampled((-26.0, 120.0)), {"sampler": {"aperture": APERTURE}}, 1.2)
    assert (found["clk"].parity, found["clkb"].parity) == (0, 1)
    assert found["clk"].offset_s * 1e12 == pytest.approx(-26.0, abs=0.3)
    assert found["clkb"].offset_s * 1e12 == pytest.approx(120.0, abs=0.3)


def test_transistor_sampling_needs_the_aperture_and_both_clocks():
    with pytest.raises(BenchError):
        lane_deck.transistor_sampling(sampled((0.0, 0.0)), {"sampler": {"offset": 1e-3}}, 1.2)
    with pytest.raises(BenchError):
        lane_deck.transistor_sampling(sampled((0.0, 0.0), clocks=("v(CLK_D)", "v(OTHER)")),
                                      {"sampler": {"aperture": APERTURE}}, 1.2)
    flat = sampled((0.0, 0.0))
    flat.data["v(CLK_DB)"] = np.full_like(flat.data["time"], 1.2)
    with pytest.raises(BenchError):
        lane_deck.transistor_sampling(flat, {"sampler": {"aperture": APERTURE}}, 1.2)


class SamplerModel:
    """The model's sampler node, pad-referred, with slow rising and fast falling edges."""

    vref = np.full(64, 0.775)
    sampler_offset = 0.2
    preamp_gain = 3.0

    def __init__(self, bits, tau):
        edges = ARRIVAL + np.arange(len(bits)) * UI
        self.t, self.v = pwl_bits(np.where(bits == 1, 1.2, 0.75), edges, threshold=0.975, ramp=0.4 * UI,
                                  fall_ramp=0.1 * UI, t0=0.0)
        self.tau_s = tau
        self.calls = []

    def waveform(self, bits_a, bits_b, dc, t, node="pad"):
        self.calls.append((dc, node))
        return np.interp(t + LAUNCH, self.t, self.v)

    def tau(self, code):
        return self.tau_s + code * 1e-12


def test_model_instants_of_both_parities():
    m = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0})
    # Instant k at LAUNCH + k UI + tau: odd k fall 15 ps after the even bits' centres, even k
    # 15 ps after the odd bits'
    tau = ARRIVAL - LAUNCH - 5 * UI + 250e-12 + 15e-12 - 10e-12
    model = SamplerModel(m.run.bits_a, tau)
    found = lane_deck.model_sampling(model, m)
    assert set(found) == {0, 1}
    assert found[0].offset_s * 1e12 == pytest.approx(15.0, abs=0.3)
    assert found[1].offset_s * 1e12 == pytest.approx(15.0, abs=0.3)
    assert model.calls == [(4, "sampler")]


def sampling_result(offset_ps, parity):
    from measure.sampling import SamplingOffset

    return SamplingOffset(offset_s=offset_ps * 1e-12, parity=parity, centre_ui=0.5, width_ui=0.8, instants=60,
                          t_edge=0.0)


def test_sampling_figures_take_the_largest_offset_with_its_sign_and_the_worst_error():
    transistor = {"trained0": {"clk": sampling_result(-26.0, 0), "clkb": sampling_result(120.0, 1)},
                  "trained1": {"clk": sampling_result(-128.0, 1), "clkb": sampling_result(60.0, 0)}}
    modelled = {"trained0": {0: sampling_result(-20.0, 0), 1: sampling_result(10.0, 1)},
                "trained1": {0: sampling_result(30.0, 0), 1: sampling_result(-40.0, 1)}}
    figures = lane_deck.sampling_figures(transistor, modelled)
    assert figures["sampling_offset_ps"] == pytest.approx(-128.0)
    assert figures["sampling_offset_error_ps"] == pytest.approx(110.0)
    assert figures["model_sampling_offset_ps_clk_trained1"] == pytest.approx(-40.0)
    assert figures["sampling_parity_clkb_trained1"] == 0

    # The other order of samplers and of segments
    swapped = {segment: dict(reversed(list(samplers.items()))) for segment, samplers in reversed(transistor.items())}
    assert lane_deck.sampling_figures(swapped, modelled) == figures

    # A worse positive offset and a worse error in the other sampler
    transistor["trained1"]["clkb"] = sampling_result(131.0, 0)
    figures = lane_deck.sampling_figures(transistor, modelled)
    assert figures["sampling_offset_ps"] == pytest.approx(131.0)
    assert figures["sampling_offset_error_ps"] == pytest.approx(110.0)
    transistor["trained1"]["clkb"] = sampling_result(-150.0, 0)
    figures = lane_deck.sampling_figures(transistor, modelled)
    assert figures["sampling_offset_ps"] == pytest.approx(-150.0)
    assert figures["sampling_offset_error_ps"] == pytest.approx(180.0)


def test_sampling_figures_refuse_samplers_on_one_parity():
    transistor = {"trained0": {"clk": sampling_result(-26.0, 1), "clkb": sampling_result(120.0, 1)}}
    modelled = {"trained0": {0: sampling_result(0.0, 0), 1: sampling_result(0.0, 1)}}
    with pytest.raises(BenchError):
        lane_deck.sampling_figures(transistor, modelled)
    with pytest.raises(BenchError):
        lane_deck.sampling_figures({}, modelled)


# Distinct bits of the PRBS7 period among those compared

def compared_run(start, lag, received_length, length=88):
    run = lane_deck.segment("trained0", {"dc": 4, "pc": 10, "vc": 39}, start, 8, 8, 6e-9, length=length)
    low = max(0, -lag)
    high = min(len(run.bits_a), received_length - lag)
    result = SimpleNamespace(lag=lag, compared=high - low)
    return run, result, np.zeros(received_length)


def test_windows_count_each_bit_of_the_period_once():
    positions = [lane_deck.compared_positions(*compared_run(start, 0, 200))
                 for start in (0, 88, 49)]
    assert sum(len(p) for p in positions) == 3 * 104
    assert len(frozenset().union(*positions)) == 127
    # a window repeated at the same start adds no distinct bit
    assert len(positions[0] | positions[0]) == len(positions[0]) == 104


def test_two_periods_give_every_bit_of_the_period():
    positions = [lane_deck.compared_positions(*compared_run(start, 0, 200, length=127))
                 for start, _ in lane_deck.TWO_PERIODS]
    assert [len(p) for p in positions] == [127, 127]
    assert len(positions[0] | positions[1]) == 127


def test_compared_positions_follow_the_lag():
    run, result, received = compared_run(0, 5, 60)
    # bits 0 to 54 reach the 60 received ones; stream bit 8 is sequence bit 0
    assert result.compared == 55
    assert lane_deck.compared_positions(run, result, received) == frozenset(range(119, 127)) | frozenset(range(47))
    run, result, received = compared_run(88, -3, 200)
    assert lane_deck.compared_positions(run, result, received) == frozenset(
        (k - 8 + 88) % 127 for k in range(3, 104))


def test_compared_positions_refuse_a_count_that_the_lag_does_not_give():
    run, result, received = compared_run(0, 0, 200)
    result.compared += 1
    with pytest.raises(BenchError):
        lane_deck.compared_positions(run, result, received)


# Bits decided before VREF settles

SETTLED_VREF = 0.975
PREAMP_GAIN = 3.0


def started_up(start_low, tau=10e-9, early=None):
    """A segment whose VREF rises from start_low below its level with time constant tau, and whose
    sampler input carries the preamp's gain times the shortfall: rising edges slow and falling
    edges fast, so a low threshold moves the eye's centre. The data samplers sit 30 ps late.
    early = (time, volts) adds a further shortfall at the sampler input before that time."""
    m = measured("trained0", 0, {"even": 0.0, "static": 0.0, "odd": 0.0})
    edges = ARRIVAL + np.arange(len(m.run.bits_a)) * UI
    t, v = pwl_bits(np.where(m.run.bits_a == 1, 0.2, -0.2), edges, threshold=0.0, ramp=0.4 * UI,
                    fall_ramp=0.1 * UI, t0=0.0, extra=20)
    vref = SETTLED_VREF - start_low * np.exp(-t / tau)
    v = v + PREAMP_GAIN * (SETTLED_VREF - vref)
    if early is not None:
        v = v + np.where(t < early[0], early[1], 0.0)
    m.data = {"time": t, "v(VREF)": vref}
    with_wave(m, "v(PRE_P)", t, v / 2)
    with_wave(m, "v(PRE_N)", t, -v / 2)
    for parity, name in enumerate(("v(CLK_D)", "v(CLK_DB)")):
        centre = ARRIVAL + parity * UI + 250e-12
        with_wave(m, name, *clock_wave(centre + 30e-12 - APERTURE, m.data["time"][-1]))
    return m


VREF_BLOCKS = {"sampler": {"aperture": APERTURE}, "vref": {"vref": 0.65 + 0.0085 * np.arange(64)}}


def offsets_ps(m, fold_first):
    m.fold_first = fold_first
    found = lane_deck.transistor_sampling(m, VREF_BLOCKS, 1.2)
    return np.array([found["clk"].offset_s, found["clkb"].offset_s]) * 1e12


def test_bits_before_vref_settles_no_longer_move_the_sampling_offset():
    settled = started_up(0.0)
    assert offsets_ps(settled, settled.first) == pytest.approx([30.0, 30.0], abs=0.3)
    m = started_up(0.1)

    # The 4 ns average of 100 mV decaying over 10 ns comes within 4.25 mV some 33 ns in, so the
    # fold starts some 47 bits after launch (the level, VREF's mean over the second half, still
    # sits about 1 mV low, so a little sooner)
    fold_first, settle = lane_deck.sampling_fold("trained0", m.data, VREF_BLOCKS, m.first, m.count)
    expected = 10e-9 * np.log(0.1 * 10e-9 * (np.exp(0.4) - 1) / (4e-9 * 4.25e-3))
    assert settle == pytest.approx(expected, abs=1e-9)
    assert fold_first == int(np.ceil((settle - LAUNCH) / UI))

    # Folded from the first compared bit, the start-up moves a sampler's offset by over 5 ps, and
    # a worse start-up moves it further; folded from the first settled bit, neither moves it by
    # more than the half DAC step left at settling does, and the worse start-up not at all
    worse = started_up(0.1, early=(ARRIVAL + (fold_first - 2) * UI, 0.05))
    everything = offsets_ps(m, m.first)
    assert np.max(np.abs(everything - offsets_ps(settled, m.first))) > 5.0
    assert np.max(np.abs(offsets_ps(worse, m.first) - everything)) > 5.0
    folded = offsets_ps(m, fold_first)
    assert folded == pytest.approx(offsets_ps(settled, fold_first), abs=2.0)
    assert offsets_ps(worse, fold_first) == pytest.approx(folded, abs=0.01)
    assert m.fold_count == m.first + m.count - fold_first


def test_a_settled_vref_folds_every_compared_bit():
    m = started_up(0.0)
    assert lane_deck.sampling_fold("trained0", m.data, VREF_BLOCKS, m.first, m.count)[0] == m.first


def test_vref_settling_after_the_compared_bits_fails():
    m = started_up(0.3, tau=40e-9)
    with pytest.raises(BenchError, match="after the last compared bit"):
        lane_deck.sampling_fold("trained0", m.data, VREF_BLOCKS, m.first, 20)
    with pytest.raises(BenchError):
        lane_deck.sampling_fold("trained0", {"time": m.data["time"]}, VREF_BLOCKS, m.first, m.count)
    with pytest.raises(BenchError):
        lane_deck.Measured(m.run, m.data, 0.0, 0, 0, m.first, m.count, fold_first=m.first + m.count)
