"""The whole transistor lane: line A end to end, line B from bench sources, and its figures."""

from dataclasses import dataclass

import numpy as np

from benches.runner import MAX_STEP, UIC_OPTIONS, BenchError, deck_text, read_vectors, run_deck
from benches.stimulus import (DATA_RAMP, LAUNCH, MODES, RX_RESET, TX_RESET, UI, WORD_PERIOD, driven,
                              half_rate_changes, level_points, line_b_pad_source, slot_mode, supply,
                              tx_clock_sources, word_sources, code_sources)
from measure import MeasureError
from measure import bits as bitmeasure
from measure import crossings, energy, eye, prbs, sampling

SEED_A = 0x7F
SEED_B = 0x35
RX_SKIP_WORDS = 2
MAX_LATENCY_UI = 100
LINE_B_RESIDUAL_LIMIT = 10e-12
MODEL_STEP = 2e-12

# Data samplers by clock pin: CLK_D is the interpolator's CLK, CLK_DB its CLKB
SAMPLERS = (("clk", "v(CLK_D)"), ("clkb", "v(CLK_DB)"))

# The sampler's aperture is referred to the zero crossing of its differential input, so the
# transistor eye at the sampler is cut at zero
SAMPLER_THRESHOLD = 0.0

# Each trained segment is a preamble, a window of the PRBS7 period and a flush, and runs until
# its last bit is out of the deserializer. Two whole periods, 64 bits apart, cover every bit of the
# period twice. Line B starts at the same offset as line A in both, so a bit comes in the same mode
# sequence both times; the bench prints the distinct bits of the period beside the count. Every
# corner runs the same two segments, so the lanes' seven long runs (with the code-zero run) fit
# the sign-off's simulator slots in one round.
TWO_PERIODS = ((0, 127), (64, 127))  # (start, length)
TRAINED_PREAMBLE = 8
TRAINED_FLUSH = 8
TRAINED_TAIL = 6e-9
CODE0_PREAMBLE = 16
CODE0_FLUSH = 0
CODE0_TAIL = 2.5e-9

VECTORS = ["v(PAD_A_TX)", "v(PAD_A_RX)", "v(PAD_B_TX)", "v(VREF)", "v(PRE_P)", "v(PRE_N)", "v(CLK_D)",
           "v(CLK_DB)", "v(RXCLK250)", "i(vtx)", "i(vrx)"] + [f"v(RXD{i})" for i in range(8)]
PAD_VECTORS = ["v(PAD_A_TX)", "v(PAD_A_RX)", "v(PAD_B_TX)", "v(VREF)"]

# VREF is averaged over 4 ns to find when it has settled: it carries some 15 mV of ripple that
# follows the data, so its raw trace never stays within half a DAC step
VREF_AVERAGE_S = 4e-9
VREF_AVERAGE_STEP = 10e-12


@dataclass
class Segment:
    name: str
    dc: int
    pc: int
    vc: int
    bits_a: np.ndarray
    bits_b: np.ndarray
    first: int
    count: int
    tail: float
    start: int = 0


def pattern(seed, preamble, flush, start=0, length=None):
    """PRBS7 stream of whole words: preamble, a window from bit start (one period unless length is
    given), flush; and the window."""
    sent = prbs.sent_bits(seed, periods=1, preamble=preamble, flush=flush + 8, start=start, length=length)
    length = -(-(len(sent.bits) - 8) // 8) * 8
    return np.asarray(sent.bits[:length], dtype=int), sent.first, sent.count


def segment(name, codes, start, preamble, flush, tail, dc=None, length=None):
    bits_a, first, count = pattern(SEED_A, preamble, flush, start, length)
    bits_b, _, _ = pattern(SEED_B, preamble, flush, start, length)
    return Segment(name, codes["dc"] if dc is None else dc, codes["pc"], codes["vc"], bits_a, bits_b,
                   first, count, tail, start)


def block_figure(blocks, section, name):
    try:
        return blocks[section][name]
    except (KeyError, TypeError):
        raise BenchError(f"the block figures hold no {section}.{name}") from None


def placement_tables(blocks, dc):
    """Pad delays [mode][parity, direction] at code dc, TX correction [parity, direction] and
    line B's source offsets [direction], direction 0 for a rising pad edge and 1 for a falling one."""
    pad_table = block_figure(blocks, "delay", "pad")
    pad = {}
    for mode in MODES:
        table = np.asarray(pad_table.get(mode, ()), dtype=float) if isinstance(pad_table, dict) else None
        if table is None or table.ndim != 3 or table.shape[1:] != (2, 2) or not 0 <= dc < table.shape[0]:
            raise BenchError(f"delay.pad.{mode} must be [code, parity, direction] (10, 2, 2), "
                             f"got shape {None if table is None else table.shape}")
        pad[mode] = table[dc]
    correction = np.asarray(block_figure(blocks, "tx", "correction"), dtype=float)
    if correction.shape != (2, 2):
        raise BenchError(f"tx.correction must be [parity, direction] (2, 2), got shape {correction.shape}")
    offset = np.array([block_figure(blocks, "lineb", "offset_rise"), block_figure(blocks, "lineb", "offset_fall")],
                      dtype=float)
    tables = [*pad.values(), correction, offset]
    if not all(np.all(np.isfinite(table)) for table in tables):
        raise BenchError("line B's placement tables hold a value that is not finite")
    return pad, correction, offset


def b_edge_function(blocks, dc):
    """Edge time of line B into slot n: launch, pad delay of the slot's mode, parity and direction,
    and the source offset of that direction.

    The pad delays come from the delay deck with DE and DO held, and the correction from the
    transmitter path deck, which launches real data.
    """
    pad, correction, offset = placement_tables(blocks, dc)

    def edge(n, mode, direction):
        parity = n % 2
        return LAUNCH + n * UI + pad[mode][parity, direction] + correction[parity, direction] - offset[direction]

    return edge


def line_b_changes(bits_a, bits_b, edge_time):
    """(time, pull-down on) changes of line B's source; edge_time(n, mode, direction) places the
    edge into slot n, direction 0 where line B's pad rises (its bit goes to 1) and 1 where it falls."""
    changes = []
    for n in range(1, len(bits_b)):
        if bits_b[n] == bits_b[n - 1]:
            continue
        mode = slot_mode(bits_a[n - 1], bits_a[n], bits_b[n - 1], bits_b[n])
        rising = bool(bits_b[n])
        changes.append((edge_time(n, mode, 0 if rising else 1), 0.0 if rising else 1.0))
    return changes


def pad_load(blocks):
    """Capacitance of the preamp input, which line B's receiver pad carries as line A's does."""
    value = block_figure(blocks, "preamp", "input_capacitance")
    if not (isinstance(value, (int, float)) and 0 < value < 2e-12):
        raise BenchError(f"preamp.input_capacitance {value!r} F is not a pad load")
    return float(value)


def deck_body(ctx, run, blocks, stop):
    vdd = ctx.vdd
    body = [supply("tx", "VDD_TX", vdd), supply("rx", "VDD_RX", vdd), supply("bl", "VDD_B", vdd)]
    body += tx_clock_sources(vdd)
    body += driven("rstt", "RSTB_TX", level_points(0.0, [(TX_RESET, vdd)], DATA_RAMP))
    body += driven("rstr", "RSTB_RX", level_points(0.0, [(RX_RESET, vdd)], DATA_RAMP))
    body += word_sources("A", run.bits_a, vdd)
    body += code_sources(run.dc, run.pc, run.vc, vdd)

    # Line B: its half-rate streams for the mode detector, timed as line A's, and its pad
    for parity, name in ((0, "BE"), (1, "BO")):
        initial, changes = half_rate_changes(run.bits_b, parity, vdd, blocks["tx"]["do" if parity else "de"])
        body += driven(name.lower(), name, level_points(initial, changes, DATA_RAMP))
    changes = line_b_changes(run.bits_a, run.bits_b, b_edge_function(blocks, run.dc))
    body += line_b_pad_source("lb", "PAD_B_TX", "VDD_B", blocks["driver"],
                              level_points(0.0 if run.bits_b[0] else 1.0, changes, blocks["lineb"]["ramp"]))
    body.append(f"cprb PAD_B_RX 0 {pad_load(blocks):.6e}")
    return body


def run_lane(ctx, run, blocks, pad_only=False):
    """Simulate one segment; return its vectors and stop time. With pad_only, line A ends in its
    receiver's pad load alone, and only the pads and Vref are kept."""
    stop = LAUNCH + len(run.bits_a) * UI + run.tail
    vectors = PAD_VECTORS if pad_only else VECTORS
    body = deck_body(ctx, run, blocks, stop)
    if pad_only:
        body.append(f"vvref VREF 0 {vref_level(blocks, run.vc):.6f}")
    body.append(".save " + " ".join(vectors))
    control = [f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e} uic", f"wrdata {run.name}.txt " + " ".join(vectors)]
    receiver = "rx_pad_load.spice" if pad_only else "rx_receiver.spice"
    includes = [ctx.root / "channel/dq_pair.spice", ctx.root / "channel/clock_pair.spice",
                ctx.root / "benches/lane/tx_slice.spice", ctx.root / "benches/lane/rx_slice.spice",
                ctx.root / "benches/lane/lane.spice", ctx.root / "benches/lane" / receiver]
    run_deck(ctx, run.name, deck_text(ctx, f"* lane: {run.name} run", body, control, includes, UIC_OPTIONS),
             [f"{run.name}.txt"])
    return read_vectors(ctx, f"{run.name}.txt", vectors), stop


def vref_level(blocks, code):
    """The Vref DAC's measured level at a code, for a deck without the DAC."""
    table = np.asarray(block_figure(blocks, "vref", "vref"), dtype=float)
    if table.ndim != 1 or not 0 <= code < table.size or not np.isfinite(table[code]):
        raise BenchError(f"vref.vref holds no level for code {code}")
    return float(table[code])


# Received bits

def received_stream(t, columns, rxclk, vdd, t_from):
    """Serial stream from RXD0..RXD7 taken at RXCLK250 rising edges after t_from, earliest bit first."""
    times, directions = crossings.threshold_crossings(t, rxclk, vdd / 2)
    edges = times[(directions > 0) & (times > t_from)]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} RXCLK250 edges after {t_from:.4g} s")
    edges = edges[RX_SKIP_WORDS:]
    edges = edges[edges < t[-1] - 50e-12]
    try:
        words = [bitmeasure.sample_bits(t, column, edges, vdd / 2, band=0.1 * vdd) for column in columns]
    except MeasureError as error:
        raise BenchError(f"RXD: {error}") from None
    return np.stack(words, axis=1).reshape(-1), edges


def lag_window(first_word_edge):
    """Lags (received index minus sent index) that a causal lane of bounded latency allows.

    Received bit 0 was sent after the lane started and before its word came out, and the
    window is kept under one PRBS7 period, so a whole period cannot alias.
    """
    newest = int(np.floor((first_word_edge - LAUNCH) / UI))
    return -newest, -newest + MAX_LATENCY_UI


def compared_bits(data, run, vdd):
    """Compare the deserializer's words with the bits sent on line A."""
    t = data["time"]
    columns = [data[f"v(RXD{i})"] for i in range(8)]
    try:
        received, edges = received_stream(t, columns, data["v(RXCLK250)"], vdd, RX_RESET)
        min_lag, max_lag = lag_window(edges[0])
        return bitmeasure.align(run.bits_a, received, max_lag=max_lag, min_lag=min_lag, min_overlap=64), received
    except MeasureError as error:
        raise BenchError(f"{run.name} bits: {error}") from None


# Figures over all segments

@dataclass
class Measured:
    run: Segment
    data: dict
    stop: float
    errors: int
    compared: int
    first: int
    count: int
    positions: frozenset = frozenset()
    fold_first: int = None
    vref_settle_s: float = None

    def __post_init__(self):
        if self.fold_first is None:
            self.fold_first = self.first
        if not self.first <= self.fold_first < self.first + self.count:
            raise BenchError(f"{self.run.name if self.run else 'segment'}: first settled bit {self.fold_first} "
                             f"lies outside bits {self.first} to {self.first + self.count - 1}")

    @property
    def fold_count(self):
        """Bits from the first decided against a settled VREF to the end of the compared bits."""
        return self.first + self.count - self.fold_first


def compared_positions(run, result, received):
    """Positions in the PRBS7 period of the bits that a comparison counted."""
    low = max(0, -result.lag)
    high = min(len(run.bits_a), len(received) - result.lag)
    if high - low != result.compared:
        raise BenchError(f"{run.name}: {result.compared} bits compared, but bits {low} to {high - 1} "
                         f"overlap at lag {result.lag}")
    try:
        return prbs.period_positions(run.start, run.first, low, high - low)
    except MeasureError as error:
        raise BenchError(f"{run.name}: {error}") from None


def measure_segment(ctx, run, blocks):
    data, stop = run_lane(ctx, run, blocks)
    result, received = compared_bits(data, run, ctx.vdd)
    positions = compared_positions(run, result, received)

    # Every sent bit that came through is compared, and the pad eye and crossings fold the same
    # bits. The sampler-input eye and the sampling instants fold only the bits sent after VREF
    # has settled, since the preamp decides against VREF.
    first = max(1, -result.lag)
    count = min(len(run.bits_a), len(received) - result.lag) - first
    fold_first, settle = sampling_fold(run.name, data, blocks, first, count)
    return Measured(run, data, stop, result.errors, result.compared, first, count, positions, fold_first, settle)


def sampling_fold(name, data, blocks, first, count):
    """First compared bit launched after VREF settled, and the time it settled."""
    if "v(VREF)" not in data:
        raise BenchError(f"{name}: no VREF to find its settling from")
    settle, _ = settle_time(data["time"], data["v(VREF)"], vref_tolerance(blocks))
    return settled_first(name, settle, first, count), settle


def settle_time(t, vref, tolerance):
    """First time at which VREF, averaged over the VREF_AVERAGE_S before it, comes within tolerance
    of its mean over the run's second half; and that mean."""
    t = np.asarray(t, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if t.size < 4 or t.shape != vref.shape or not np.all(np.isfinite(vref)) or t[-1] - t[0] <= 2 * VREF_AVERAGE_S:
        raise BenchError("VREF is too short or holds a value that is not finite")
    grid = np.arange(t[0], t[-1], VREF_AVERAGE_STEP)
    level = float(np.mean(np.interp(grid[grid >= (t[0] + t[-1]) / 2], t, vref)))
    width = int(round(VREF_AVERAGE_S / VREF_AVERAGE_STEP))
    average = np.convolve(np.interp(grid, t, vref), np.ones(width) / width, mode="valid")
    near = np.flatnonzero(np.abs(average - level) <= tolerance)
    if not near.size:
        raise BenchError(f"VREF never comes within {tolerance * 1e3:.1f} mV of {level * 1e3:.1f} mV")
    return float(grid[near[0] + width - 1]), level


def vref_tolerance(blocks):
    """Half the Vref DAC's mean step."""
    levels = np.asarray(block_figure(blocks, "vref", "vref"), dtype=float)
    if levels.shape != (64,) or not np.all(np.isfinite(levels)):
        raise BenchError("the Vref table is not 64 finite levels")
    return abs(levels[-1] - levels[0]) / 63 / 2


def settled_first(name, settle, first, count):
    """First compared bit launched after VREF settled at time settle."""
    found = max(first, int(np.ceil((settle - LAUNCH) / UI)))
    if found >= first + count:
        raise BenchError(f"{name}: VREF settles at {settle * 1e9:.1f} ns, after the last compared bit")
    return found


def edge_reference(t, v, threshold, bits, first, count):
    """Time of the edge into sent bit 0, found by lining the decided bits up with the sent ones."""
    try:
        found = eye.edge_reference(t, v, UI, LAUNCH, threshold, bits, first, count, MAX_LATENCY_UI)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return found.t_edge


def pad_eye(segments):
    """Receiver-pad eye of the segments folded together, Vref as threshold; and the common edge time."""
    threshold = float(np.median(np.concatenate([m.data["v(VREF)"] for m in segments])))
    first = segments[0]
    t_edge = edge_reference(first.data["time"], first.data["v(PAD_A_RX)"], threshold, first.run.bits_a,
                            first.first, first.count)
    for other in segments[1:]:
        t_other = edge_reference(other.data["time"], other.data["v(PAD_A_RX)"], threshold, other.run.bits_a,
                                 other.first, other.count)
        if abs(t_other - t_edge) > UI / 4:
            raise BenchError(f"{other.run.name} lands {(t_other - t_edge) / UI:.2f} UI from {first.run.name}")
    parts = [(m.data["time"], m.data["v(PAD_A_RX)"], m.first, m.count) for m in segments]
    try:
        opening = eye.eye_opening_segments(parts, UI, t_edge, threshold)
    except MeasureError as error:
        raise BenchError(f"pad eye: {error}") from None

    # Common edge time: the folded crossing centre nearest the first segment's
    shift = (opening.crossing_centre_ui + 0.5) % 1.0 - 0.5
    return opening, t_edge + shift * UI, threshold


def crossing_clusters(segments, t_edge, threshold, node="v(PAD_A_RX)"):
    """Crossing clusters by mode at the receiver pad over all segments."""
    offsets, modes = [], []
    for m in segments:
        try:
            slots, mode = crossings.transition_modes(m.run.bits_a, m.run.bits_b, m.first, m.count)
            _, found = crossings.edge_offsets(m.data["time"], m.data[node], threshold, UI, t_edge,
                                              m.run.bits_a, m.first, m.count)
        except MeasureError as error:
            raise BenchError(f"{m.run.name} crossings: {error}") from None
        offsets.append(found * 1e12)
        modes.append(mode)
    try:
        return crossings.clusters_from_offsets(np.concatenate(offsets), np.concatenate(modes))
    except MeasureError as error:
        raise BenchError(f"crossings: {error}") from None


# Sampling instants

def transistor_sampling(m, blocks, vdd):
    """Each data sampler's instants against the eye of its own bits at PRE_P - PRE_N, by sampler."""
    aperture = block_figure(blocks, "sampler", "aperture")
    t = m.data["time"]
    difference = m.data["v(PRE_P)"] - m.data["v(PRE_N)"]
    found = {}
    for name, vector in SAMPLERS:
        try:
            instants = sampling.clock_instants(t, m.data.get(vector), vdd / 2, aperture)
            found[name] = sampling.sampling_offset(t, difference, SAMPLER_THRESHOLD, m.run.bits_a, m.fold_first,
                                                   m.fold_count, instants, UI, LAUNCH, MAX_LATENCY_UI)
        except MeasureError as error:
            raise BenchError(f"{m.run.name}, sampler on {vector}: {error}") from None
    return found


def model_sampling(model, m):
    """The model's data instants against its own sampler-node eye on the segment's bits, by parity decided."""
    t = np.arange(m.data["time"][0], m.data["time"][-1], MODEL_STEP)
    v = model.waveform(m.run.bits_a, m.run.bits_b, m.run.dc, t - LAUNCH, node="sampler")
    threshold = model.vref[m.run.vc] + model.sampler_offset
    tau = model.tau(m.run.pc)
    instants = np.arange(np.ceil((t[0] - LAUNCH - tau) / UI), np.floor((t[-1] - LAUNCH - tau) / UI) + 1)
    found = {}
    for start in (0, 1):
        chosen = instants[instants % 2 == start]
        try:
            result = sampling.sampling_offset(t, v, threshold, m.run.bits_a, m.fold_first, m.fold_count,
                                              LAUNCH + chosen * UI + tau, UI, LAUNCH, MAX_LATENCY_UI)
        except MeasureError as error:
            raise BenchError(f"{m.run.name}, model instants of {('even', 'odd')[start]} k: {error}") from None
        found[result.parity] = result
    if len(found) != 2:
        raise BenchError(f"{m.run.name}: every model instant decides a bit of parity {next(iter(found))}")
    return found


def sampling_figures(transistor, modelled):
    """Offsets by sampler and segment, the transistor offset of largest size and the worst model error.

    transistor[segment][sampler] and modelled[segment][parity] hold sampling.SamplingOffset results.
    """
    figures, offsets, errors = {}, [], []
    for segment, samplers in transistor.items():
        parities = [found.parity for found in samplers.values()]
        if len(set(parities)) != len(parities):
            raise BenchError(f"{segment}: the data samplers do not decide bits of their own parity ({parities})")
        for name, found in samplers.items():
            if found.parity not in modelled.get(segment, {}):
                raise BenchError(f"{segment}: no model instants of parity {found.parity}")
            predicted = modelled[segment][found.parity]
            figures[f"sampling_offset_ps_{name}_{segment}"] = found.offset_s * 1e12
            figures[f"model_sampling_offset_ps_{name}_{segment}"] = predicted.offset_s * 1e12
            figures[f"sampling_parity_{name}_{segment}"] = found.parity
            figures[f"parity_eye_width_ui_{name}_{segment}"] = found.width_ui
            offsets.append(found.offset_s)
            errors.append(abs(found.offset_s - predicted.offset_s))
    if not offsets:
        raise BenchError("no data sampler to measure")
    figures["sampling_offset_ps"] = offsets[int(np.argmax(np.abs(offsets)))] * 1e12
    figures["sampling_offset_error_ps"] = max(errors) * 1e12
    return figures


def line_b_alignment(m, blocks):
    """Static-mode edges of line A at the TX pad against the timing that placed line B (s), rising and falling."""
    t, pad = m.data["time"], m.data["v(PAD_A_TX)"]
    mid = (blocks["driver"]["high"] + blocks["driver"]["low"]) / 2
    pad_delay, correction, _ = placement_tables(blocks, m.run.dc)
    delay = pad_delay["static"] + correction
    bits = np.asarray(m.run.bits_a)

    # The search window is centred on each parity's mean, and the direction's own delay taken off after
    centre = delay.mean(axis=1)
    try:
        slots, modes = crossings.transition_modes(bits, m.run.bits_b, m.first, m.count)
        _, offsets = crossings.edge_offsets(t, pad, mid, UI, LAUNCH, bits, m.first, m.count, slot_delay=centre)
    except MeasureError as error:
        raise BenchError(f"{m.run.name}: line A's TX pad is not where line B was placed: {error}") from None
    direction = np.where(bits[slots] == 1, 0, 1)
    offsets = offsets - (delay[slots % 2, direction] - centre[slots % 2])
    static = modes == "static"
    return offsets[static & (direction == 0)], offsets[static & (direction == 1)]


def line_b_residual(alignments):
    """Mean static residual of rising and of falling edges over the segments, and the worse of them (s)."""
    means = []
    for direction, name in ((0, "rising"), (1, "falling")):
        offsets = np.concatenate([pair[direction] for pair in alignments])
        if offsets.size == 0:
            raise BenchError(f"no {name} static-mode edge of line A to hold line B's placement against")
        means.append(float(offsets.mean()))
    worst = means[int(np.argmax(np.abs(means)))]
    return means[0], means[1], worst


def check_line_b(figures):
    """Line B is placed from line A's static timing, so a residual past the limit voids the lane."""
    residual = figures["line_a_static_residual_ps"] * 1e-12
    if not abs(residual) <= LINE_B_RESIDUAL_LIMIT:
        raise BenchError(f"line A's static TX edges sit {residual * 1e12:.1f} ps from the timing that placed "
                         f"line B, beyond {LINE_B_RESIDUAL_LIMIT * 1e12:.0f} ps")


def segment_energy(m, vdd):
    """Energy (J) and bits over whole words of a segment's compared window."""
    t = m.data["time"]
    t_start = LAUNCH + (m.first + 8) * UI
    t_stop = t_start + np.floor((m.stop - 3e-9 - t_start) / WORD_PERIOD) * WORD_PERIOD
    bits = (t_stop - t_start) / UI
    try:
        per_bit = [energy.energy_pj_per_bit(t, [(vdd, m.data[vector])], t_start, t_stop, UI)
                   for vector in ("i(vtx)", "i(vrx)")]
    except MeasureError as error:
        raise BenchError(f"energy: {error}") from None
    return np.asarray(per_bit) * 1e-12 * bits, bits


def trained_figures(ctx, segments, blocks):
    figures = {"bit_errors": sum(m.errors for m in segments), "bits_checked": sum(m.compared for m in segments),
               "bits_checked_distinct": len(frozenset().union(*(m.positions for m in segments)))}
    for m in segments:
        figures[f"bits_checked_{m.run.name}"] = m.compared
        figures[f"bit_errors_{m.run.name}"] = m.errors
        figures[f"vref_settle_ns_{m.run.name}"] = m.vref_settle_s * 1e9
        figures[f"sampling_first_bit_{m.run.name}"] = m.fold_first

    opening, t_edge, threshold = pad_eye(segments)
    figures["pad_eye_width_ui"] = opening.width_ui
    figures["pad_eye_height_mv"] = opening.centre_height_mv
    figures["pad_eye_height_best_mv"] = opening.height_mv
    clusters = crossing_clusters(segments, t_edge, threshold)
    for mode in MODES:
        figures[f"crossing_centre_{mode}_ps"] = clusters.clusters[mode].centre_ps
    figures["crossing_spread_ps"] = clusters.spread_ps

    rise, fall, worst = line_b_residual([line_b_alignment(m, blocks) for m in segments])
    figures["line_a_static_residual_rise_ps"] = rise * 1e12
    figures["line_a_static_residual_fall_ps"] = fall * 1e12
    figures["line_a_static_residual_ps"] = worst * 1e12

    energies, bits = zip(*(segment_energy(m, ctx.vdd) for m in segments))
    total = np.sum(energies, axis=0)
    figures["energy_pj_per_bit"] = float(total.sum() / sum(bits) * 1e12)
    figures["power_tx_mw"] = float(total[0] / (sum(bits) * UI) * 1e3)
    figures["power_rx_mw"] = float(total[1] / (sum(bits) * UI) * 1e3)

    simulated = sum(m.stop / UI for m in segments)
    figures["cpu_s_per_bit"] = sum(ctx.cpu[m.run.name] for m in segments) / simulated
    figures["simulated_bits_trained"] = int(round(simulated))
    return figures, (opening, t_edge, threshold)


def code_zero_figures(ctx, m):
    """Crossing clusters of the code-zero run, which the trained spread is held against."""
    t, pad = m.data["time"], m.data["v(PAD_A_RX)"]
    threshold = float(np.median(m.data["v(VREF)"]))
    t_edge = edge_reference(t, pad, threshold, m.run.bits_a, m.run.first, m.run.count)
    clusters = crossing_clusters([m], t_edge, threshold)
    figures = {"crossing_spread_code0_ps": clusters.spread_ps}
    for mode in MODES:
        figures[f"crossing_centre_code0_{mode}_ps"] = clusters.clusters[mode].centre_ps
    figures["simulated_bits_code0"] = int(round(m.stop / UI))
    return figures


def measure_code_zero(ctx, codes, blocks):
    """Code zero over one PRBS7 period and the same Vref code. Its figures come from the receiver
    pad alone, so the receiver behind the pad is left out."""
    run = segment("code0", codes, 0, CODE0_PREAMBLE, CODE0_FLUSH, CODE0_TAIL, dc=0)
    data, stop = run_lane(ctx, run, blocks, pad_only=True)
    return Measured(run, data, stop, 0, 0, run.first, run.count)


def write_eye_png(path, segments, opening, t_edge, threshold, figures, codes, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from pathlib import Path

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for m in segments:
        diagram = eye.eye_diagram(m.data["time"], m.data["v(PAD_A_RX)"], UI, t_edge, threshold, m.first, m.count)
        shift = (diagram.eye.centre_phase_ui - opening.centre_phase_ui + 0.5) % 1.0 - 0.5
        axes.plot(diagram.phase_ui + shift, diagram.traces_v.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, label=f"Vref {threshold * 1e3:.0f} mV")
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("receiver pad, line A (mV)")
    axes.set_xlim(-1, 1)
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title(f"Lane bench, trained run, {corner}, extracted tx_cij_clock: {figures['bits_checked']} bits, "
                   f"DC {codes['dc']} PC {codes['pc']} VC {codes['vc']}\n"
                   f"eye {figures['pad_eye_width_ui']:.2f} UI, {figures['pad_eye_height_mv']:.0f} mV",
                   fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
