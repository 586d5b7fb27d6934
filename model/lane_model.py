"""Statistical model of the lane: line A at its receiver pad and sampler input, from even, odd and static steps."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d
from scipy.special import ndtr, ndtri

from model import channel as board
from model import responses
from model.responses import Responses, ResponseError

UI = 500e-12
CLOCK_PERIOD = 2 * UI
MODES = ("even", "static", "odd")
COMPENSATION_CODES = 10
INTERP_CODES = 64
EDGE_OFFSET = 16
VREF_CODES = 64
BER = 1e-12

# Random jitter that the specification assumes, rms, each on data and on the clock
DATA_JITTER = 1.5e-12
CLOCK_JITTER = 1.5e-12

# The lane's channel deck: 50 ohm sources with 50 ps (0-100 %) ramps into the far pad, whose
# mid-level crossings give blocks["channel"]["arrival"]. Its pads hold pad_shunt alone, without
# the ESD diodes' share of the 200 fF that the lane's pads carry.
CHANNEL_DECK_SOURCE = 50.0
CHANNEL_DECK_RAMP = 50e-12
CHANNEL_DECK_PAD = board.PAD_CAPACITANCE - board.esd_capacitance()
# The delay and driver decks load the TX pad with 50 ohm to VDD
TX_DECK_LOAD = 50.0

# Front end and sampler of hand-written models. from_blocks takes every one of these from the
# block figures and fails without them.
DEFAULT_PREAMP_GAIN = 1.0
DEFAULT_PREAMP_BANDWIDTH = 2.0e9
DEFAULT_PREAMP_DELAY = 1.0 / (2 * math.pi * DEFAULT_PREAMP_BANDWIDTH)
DEFAULT_SAMPLER_OFFSET = 0.0
DEFAULT_SAMPLER_APERTURE = 0.0

NODES = ("pad", "sampler")
# Clock-path figures that from_blocks reads, as (section, name) of the block figures
CLOCK_PATH = (("clock", "forward"), ("interp", "latency"), ("preamp", "gain"), ("preamp", "delay"),
              ("preamp", "bandwidth"), ("preamp", "step_delay"), ("preamp", "step_ramp"), ("sampler", "offset"),
              ("sampler", "aperture"))

# Statistical eye: bits enumerated before and after the sampled one, and the time grid
PAST_BITS = 4
FUTURE_BITS = 1
EYE_GRID = 2e-12
EYE_MARGIN_UI = 0.3
TAIL_BITS = 48

# A margin-scan word holds 16 bits of one lane
SCAN_WORD_BITS = 16
# Bits beyond a pattern at their least favourable sum, or at their mean
TAILS = ("worst", "mean")


class ModelError(Exception):
    """Block figures the model cannot use, or a request outside its codes."""


@dataclass(frozen=True)
class Eye:
    """Statistical eye of line A at one node (receiver pad or sampler input) and compensation code.

    Times are model time in the frame of bit 0 (the I_IN edge that launches it is t = 0), with
    the bits of odd slots folded onto it. The bathtub is the bit error ratio against the
    sampling time at `threshold_v`; worst_one_v and worst_zero_v bound the levels at the ratio.
    Voltages are pad-referred at both nodes.
    """

    dc: int
    ber: float
    width_ui: float
    height_v: float
    centre: tuple
    centre_height_v: float
    threshold_v: float
    bathtub_time_s: np.ndarray
    bathtub_ber: np.ndarray
    height_time_s: np.ndarray
    height_profile_v: np.ndarray
    worst_one_v: np.ndarray
    worst_zero_v: np.ndarray
    node: str = "sampler"

    @property
    def centre_phase_ui(self):
        return (self.centre[0] / UI) % 1.0


@dataclass(frozen=True)
class Margin:
    """Where a trained data sampler sits in the eye at its own threshold.

    margin_ui is twice the distance from the sampling instant to the nearer end of the opening
    that holds it (zero when no opening holds it). eye_width_ui and centre_s describe that
    opening, or the widest one when the instant is outside every opening. offset_s is the
    instant less the centre, within +-UI/2.
    """

    margin_ui: float
    eye_width_ui: float
    instant_s: float
    centre_s: float
    offset_s: float
    threshold_v: float


def widest(eyes):
    """The eye with the largest width, then the largest height; the first wins a full tie."""
    eyes = list(eyes)
    if not eyes:
        raise ModelError("no eye to choose from")
    best = eyes[0]
    for eye in eyes[1:]:
        if (eye.width_ui, eye.height_v) > (best.width_ui, best.height_v):
            best = eye
    return best


def slot_modes(delta_a, delta_b):
    """Mode index per slot (0 even, 1 static, 2 odd) from the two lines' changes (-1, 0, +1)."""
    both = (delta_a != 0) & (delta_b != 0)
    return np.where(both & (delta_a == delta_b), 0, np.where(both, 2, 1))


def directions(delta):
    """Edge direction per slot (0 rising, 1 falling) from a line's change; slots without an edge read 0."""
    return (np.asarray(delta) < 0).astype(np.int64)


def wrap_ui(offset):
    """A time offset folded into -UI/2 .. +UI/2."""
    return float((offset / UI + 0.5) % 1.0 - 0.5) * UI


@dataclass
class LaneModel:
    """Line A of the coupled pair, from the TX clock edge to the sampler decision.

    `responses` are the steps at the sampler input, pad-referred (the front end at unity DC
    gain), and `pad_responses` those at the receiver pad. A hand-written model may leave the
    pad ones out, and both nodes then carry the same steps. The preamp's delay and bandwidth
    are already inside the sampler-input steps, and preamp_gain only scales reported sampler
    voltages.
    """

    responses: Responses
    tx_delay: np.ndarray            # [code, mode, parity, direction], s, I_IN edge to source ramp centre
    high: float                     # receiver pad with line A high, V
    vref: np.ndarray                # [vref code], V
    clock_latency: np.ndarray       # [interpolator code], RX clock pad to CLK, s
    clock_forward: float            # I_IN edge to RX clock pad, s
    preamp_delay: float = DEFAULT_PREAMP_DELAY
    preamp_gain: float = DEFAULT_PREAMP_GAIN
    preamp_bandwidth: float = DEFAULT_PREAMP_BANDWIDTH
    sampler_offset: float = DEFAULT_SAMPLER_OFFSET
    sampler_aperture: float = DEFAULT_SAMPLER_APERTURE  # CLK mid-level to the effective instant, s
    pad_responses: Responses = None
    data_jitter: float = DATA_JITTER
    clock_jitter: float = CLOCK_JITTER
    past_bits: int = PAST_BITS
    future_bits: int = FUTURE_BITS
    notes: dict = field(default_factory=dict)
    _eyes: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.tx_delay = np.asarray(self.tx_delay, dtype=float)
        self.vref = np.asarray(self.vref, dtype=float)
        # The bench reads each latency modulo one clock; the codes turn it once, so unwrap
        latency = np.unwrap(np.asarray(self.clock_latency, dtype=float), period=CLOCK_PERIOD)
        self.clock_latency = latency - np.floor(latency[0] / CLOCK_PERIOD) * CLOCK_PERIOD
        if self.tx_delay.shape != (COMPENSATION_CODES, 3, 2, 2) or not np.all(np.isfinite(self.tx_delay)):
            raise ModelError(f"TX delay table must be finite, shape (10, 3, 2, 2), got {self.tx_delay.shape}")
        if self.pad_responses is None:
            self.pad_responses = self.responses
        if self.vref.shape != (VREF_CODES,) or self.clock_latency.shape != (INTERP_CODES,):
            raise ModelError("Vref and clock latency tables must hold 64 codes each")
        self.frame = self._choose_frame()
        self.window = self._window()
        self.window_offsets = np.arange(self.window + 1)[::-1]

    # Construction from the lane bench's block figures

    @classmethod
    def from_blocks(cls, blocks, mode_delay_s=None):
        """Model from blocks.json of the lane bench; mode_delay_s overrides the channel's
        even-minus-odd mode delay (channel-skew cases). Missing or garbled figures raise ModelError."""
        figures = read_blocks(blocks)
        if mode_delay_s is not None:
            mode_delay_s = number(mode_delay_s, "mode_delay_s", -0.5e-9, 0.5e-9)
        driver = figures["driver"]
        termination = figures["termination"]["impedance"]
        preamp = figures["preamp"]
        sampler = figures["sampler"]
        source = (driver["z_high"] + driver["z_low"]) / 2
        pad = board.PAD_CAPACITANCE

        # Mode steps calibrated on the channel deck's own arrivals
        arrival = figures["channel"]["arrival"]
        try:
            even_deck, odd_deck = responses.channel_modes(CHANNEL_DECK_SOURCE, termination, CHANNEL_DECK_PAD,
                                                          CHANNEL_DECK_RAMP, 1.0)
            shift_even = arrival["even"] - even_deck.crossing()
            shift_odd = arrival["odd"] - odd_deck.crossing()
        except ResponseError as error:
            raise ModelError(f"channel: {error}") from None
        measured_delay = arrival["even"] - arrival["odd"]
        if mode_delay_s is not None:
            shift_even += (mode_delay_s - measured_delay) / 2
            shift_odd -= (mode_delay_s - measured_delay) / 2

        # Driver as a Thevenin source: its mean impedance, and the step that gives the
        # measured swing into the decks' 50 ohm. The sampler input is the pad through the
        # preamp's pole and delay.
        height = driver["swing"] * (source + TX_DECK_LOAD) / TX_DECK_LOAD
        # The preamp is timed on a pad edge of the lane's size, not by its small-signal group
        # delay, because it limits on such edges and comes some 15 ps later at slow
        try:
            pure = responses.pure_delay(preamp["step_delay"], preamp["bandwidth"], preamp["step_ramp"])
        except ResponseError as error:
            raise ModelError(f"front end: {error}") from None
        front_end = {"pad": None, "sampler": (pure + 1.0 / (2 * math.pi * preamp["bandwidth"]), preamp["bandwidth"])}
        node_responses = {}
        for node in NODES:
            steps = {}
            for edge in ("rise", "fall"):
                ramp = driver[edge] / 0.6
                try:
                    even, odd = responses.channel_modes(source, termination, pad, ramp, height, front_end[node])
                except ResponseError as error:
                    raise ModelError(f"{node} steps: {error}") from None
                steps[edge] = (even.shifted(shift_even), odd.shifted(shift_odd))
            node_responses[node] = Responses.from_modes(steps["rise"][0], steps["rise"][1],
                                                        steps["fall"][0], steps["fall"][1])

        # Pad delays are mid-level crossings into the deck's lumped 50 ohm and pad capacitance
        lumped = (source * TX_DECK_LOAD / (source + TX_DECK_LOAD)) * pad
        # The delay deck drives DE and DO from bench sources; the transmitter-path deck's real data
        # path launches each parity and direction tx.correction later
        pad_delay = figures["delay"]["pad"]
        correction = figures["tx"]["correction"]
        tx_delay = np.stack([pad_delay[mode] for mode in MODES], axis=1) + correction[None, None] - lumped

        notes = {"mode_delay_measured_s": measured_delay,
                 "mode_delay_model_s": measured_delay if mode_delay_s is None else mode_delay_s,
                 "source_ohms": source, "termination_ohms": termination}
        notes.update(clock_path_notes(figures))
        return cls(responses=node_responses["sampler"], pad_responses=node_responses["pad"], tx_delay=tx_delay,
                   high=driver["high"], vref=figures["vref"]["vref"], clock_latency=figures["interp"]["latency"],
                   clock_forward=figures["clock"]["forward"], preamp_delay=preamp["delay"],
                   preamp_gain=preamp["gain"], preamp_bandwidth=preamp["bandwidth"],
                   sampler_offset=sampler["offset"], sampler_aperture=sampler["aperture"], notes=notes)

    def with_jitter(self, data=None, clock=None):
        """A copy with other random jitter (rms, s)."""
        return replace(self, data_jitter=self.data_jitter if data is None else data,
                       clock_jitter=self.clock_jitter if clock is None else clock, _eyes={})

    def node_responses(self, node):
        if node == "sampler":
            return self.responses
        if node == "pad":
            return self.pad_responses
        raise ModelError(f"node {node!r} is neither 'pad' nor 'sampler'")

    # Levels and timing

    @property
    def swing(self):
        return self.pad_responses.swing

    @property
    def low(self):
        return self.high - self.swing

    def check_dc(self, dc):
        if not (isinstance(dc, (int, np.integer)) and 0 <= dc < COMPENSATION_CODES):
            raise ModelError(f"compensation code {dc!r} is out of 0..9")
        return int(dc)

    def decision_time(self, code):
        """I_IN edge to the sampler's effective instant at an interpolator code 0..63, before framing."""
        return self.clock_forward + self.clock_latency[code] + self.sampler_aperture

    def tau(self, code):
        """Decision time of instant 0 at the sampler input for an interpolator code; codes past
        0..63 count whole turns."""
        if not isinstance(code, (int, np.integer)):
            raise ModelError(f"interpolator code {code!r} is not an integer")
        turns, code = divmod(int(code), INTERP_CODES)
        return self.decision_time(code) + (turns - self.frame) * CLOCK_PERIOD

    def bit_zero_centre(self):
        """Model time of the centre of victim bit 0 at the sampler input, static transitions, code 0."""
        crossing = self.tx_delay[0, 1].mean() + self.responses.self_rise.crossing()
        return crossing + UI / 2

    def _choose_frame(self):
        # Whole clocks taken off every sampling time, so that each data instant decides a bit
        # sent at least one UI earlier and the decisions of a block never need later bits
        centre = self.bit_zero_centre()
        raw = [self.decision_time(c) for c in range(INTERP_CODES)]
        leads = [int(round((t - centre) / UI)) for t in raw]
        return math.ceil((1 + max(leads)) / 2)

    def latency_ui(self, data_code):
        """data[k] of sample() decides victim bit k - latency_ui(data_code)."""
        return -int(round((self.tau(data_code) - self.bit_zero_centre()) / UI))

    def edge_times(self, bits_a, bits_b, dc):
        """Source edges of both lines: change per slot (-1, 0, +1) and model time of each line's
        edge, from the slot's mode and parity and that line's own direction."""
        delta_a = np.diff(bits_a, prepend=bits_a[:1])
        delta_b = np.diff(bits_b, prepend=bits_b[:1])
        modes = slot_modes(delta_a, delta_b)
        slots = np.arange(bits_a.size)
        delay = self.tx_delay[dc]
        time_a = slots * UI + delay[modes, slots % 2, directions(delta_a)]
        time_b = slots * UI + delay[modes, slots % 2, directions(delta_b)]
        return delta_a, delta_b, time_a, time_b

    # Deterministic and sampled voltage at either node

    def _window(self):
        last = max(table.times[-1] for r in (self.responses, self.pad_responses)
                   for table in (r.self_rise, r.cross_rise))
        return int(math.ceil((last + self.tx_delay.max()) / UI)) + 2

    def node_voltage(self, times, bits_a, bits_b, dc, node="sampler", jitter_a=None, jitter_b=None):
        """Line A at model times, pad-referred, at the receiver pad or the sampler input; bits
        before the first are taken as the first, and after the last as the last."""
        bits_a = as_bits(bits_a, "victim")
        bits_b = as_bits(bits_b, "neighbour")
        if bits_a.size != bits_b.size:
            raise ModelError(f"victim and neighbour streams differ in length ({bits_a.size}, {bits_b.size})")
        return self._voltage(np.asarray(times, dtype=float), bits_a, bits_b, self.check_dc(dc),
                             jitter_a, jitter_b, self.node_responses(node))

    def _voltage(self, times, bits_a, bits_b, dc, jitter_a, jitter_b, node_responses):
        delta_a, delta_b, time_a, time_b = self.edge_times(bits_a, bits_b, dc)
        if jitter_a is not None:
            time_a = time_a + jitter_a
        if jitter_b is not None:
            time_b = time_b + jitter_b

        # Edges older than the window have settled into the level of the bit before it
        last = bits_a.size - 1
        newest = np.floor(times / UI).astype(np.int64) + 1
        slots = newest[..., None] - self.window_offsets
        inside = (slots >= 0) & (slots <= last)
        index = np.clip(slots, 0, last)
        swing = node_responses.swing
        voltage = self.high - swing + swing * bits_a[np.clip(newest - self.window - 1, 0, last)]

        # One gather over the four tables: rows self fall, self rise, cross fall, cross rise
        delta_a = np.where(inside, delta_a[index], 0)
        delta_b = np.where(inside, delta_b[index], 0)
        ages = np.stack([times[..., None] - time_a[index], times[..., None] - time_b[index]])
        rows = np.stack([delta_a > 0, 2 + (delta_b > 0)])
        steps = node_responses.lookup(rows, ages)
        return voltage + np.sum(delta_a * steps[0] + delta_b * steps[1], axis=-1)

    def waveform(self, victim_bits, neighbour_bits, dc, t, node="pad"):
        """Deterministic voltage of line A at model times t (no jitter), pad-referred, at the
        receiver pad or the sampler input."""
        return self.node_voltage(t, victim_bits, neighbour_bits, dc, node)

    def sample(self, victim_bits, neighbour_bits, dc, data_code, vref_code, rng):
        """Data and edge decisions of the victim, one per instant k.

        Both decide at the sampler input: data[k] at k*UI + tau(data_code) and edge[k] at the
        edge clock (code + 16), half a UI later. Codes past 0..63 count whole turns of the interpolator, so a caller
        that unwraps its code keeps the instants moving as RXCLK250 does in silicon. data[k]
        decides victim bit k - latency_ui(data_code). Random jitter on every source edge and
        every sampling instant is drawn from rng. The sampler offset of the block figures is
        a fixed shift of the threshold, the same for every call.
        """
        victim = as_bits(victim_bits, "victim")
        neighbour = as_bits(neighbour_bits, "neighbour")
        if not isinstance(vref_code, (int, np.integer)) or not 0 <= vref_code < VREF_CODES:
            raise ModelError(f"Vref code {vref_code!r} is out of 0..63")
        if not isinstance(rng, np.random.Generator):
            raise ModelError("sample() needs a numpy Generator with its seed fixed by the caller")
        count = victim.size
        jitter_a = rng.normal(0.0, self.data_jitter, count)
        jitter_b = rng.normal(0.0, self.data_jitter, count)
        instants = np.arange(count) * UI
        times = np.concatenate([instants + self.tau(data_code), instants + self.tau(int(data_code) + EDGE_OFFSET)])
        times = times + rng.normal(0.0, self.clock_jitter, times.size)
        voltage = self.node_voltage(times, victim, neighbour, dc, "sampler", jitter_a, jitter_b)
        decisions = (voltage > self.vref[vref_code] + self.sampler_offset).astype(np.int8)
        return decisions[:count], decisions[count:]

    # Statistical eye

    def statistical_eye(self, dc, ber=BER, threshold=None, node="sampler"):
        """Eye at the given bit error ratio: width from the bathtub at the threshold (by default
        the vertical centre of the eye), height at the best phase with the jitter at that ratio."""
        dc = self.check_dc(dc)
        if not 0 < ber < 0.5:
            raise ModelError(f"bit error ratio {ber!r} is out of (0, 0.5)")
        self.node_responses(node)
        key = (dc, ber, threshold, node)
        if key not in self._eyes:
            self._eyes[key] = self._statistical_eye(dc, ber, threshold, node)
        return self._eyes[key]

    def margin(self, dc, pc, vc, ber=BER):
        """Timing margin of the data sampler at interpolator code pc and Vref code vc, at the
        sampler input and its threshold vref[vc] + sampler_offset (an estimate with the assumed
        random jitter). Both slot parities are sampled at the one phase, so the eye is folded."""
        for name, code, count in (("interpolator", pc, INTERP_CODES), ("Vref", vc, VREF_CODES)):
            if not isinstance(code, (int, np.integer)) or not 0 <= code < count:
                raise ModelError(f"{name} code {code!r} is out of 0..{count - 1}")
        threshold = float(self.vref[vc] + self.sampler_offset)
        eye = self.statistical_eye(dc, ber, threshold=threshold)
        instant = self.instant_in_eye(eye, pc)
        for left, right in open_runs(eye.bathtub_time_s, eye.bathtub_ber, ber):
            if left <= instant <= right:
                centre = (left + right) / 2
                return Margin(margin_ui=2 * min(instant - left, right - instant) / UI,
                              eye_width_ui=(right - left) / UI, instant_s=instant, centre_s=centre,
                              offset_s=wrap_ui(instant - centre), threshold_v=threshold)
        return Margin(margin_ui=0.0, eye_width_ui=eye.width_ui, instant_s=instant, centre_s=eye.centre[0],
                      offset_s=wrap_ui(instant - eye.centre[0]), threshold_v=threshold)

    def timing_margin_ui(self, dc, pc, vc, ber=BER):
        """Margin of the trained data sampler, UI (see margin())."""
        return self.margin(dc, pc, vc, ber).margin_ui

    def centre_codes(self, dc, ber=BER):
        """Interpolator and Vref codes nearest the centre of the sampler-input eye at dc."""
        eye = self.statistical_eye(dc, ber)
        offsets = [abs(wrap_ui(self.tau(code) - eye.centre[0])) for code in range(INTERP_CODES)]
        levels = np.abs(self.vref + self.sampler_offset - eye.centre[1])
        return int(np.argmin(offsets)), int(np.argmin(levels))

    def best_dc(self):
        """Compensation code 0..9 with the widest statistical eye."""
        return widest(self.statistical_eye(dc) for dc in range(COMPENSATION_CODES)).dc

    def instant_in_eye(self, eye, code):
        """Model time in the eye's frame (bit 0's slot) of the data instant at a code."""
        return eye.centre[0] + wrap_ui(self.tau(code) - eye.centre[0])

    def scan_prediction(self, dc, data_code, ber):
        """What a margin scan around data_code should find at a given error ratio (1 / bits a point).

        Returns the interpolator codes next to and including data_code whose data instants stay
        inside the bathtub's opening at the sampler input (at most 32, one UI), and the Vref
        codes inside the vertical opening at the instant of data_code, with the sampler offset.
        Levels are pad-referred, as the Vref codes are.
        """
        eye = self.statistical_eye(dc, ber)

        def inside(code):
            at = self.instant_in_eye(eye, code)
            return np.interp(at, eye.bathtub_time_s, eye.bathtub_ber) <= ber

        # Codes half a turn apart sample the same phase, so an eye open all round reads 32
        width = 0
        if inside(data_code):
            width = 1
            for direction in (1, -1):
                code = data_code + direction
                while inside(code) and width < INTERP_CODES // 2:
                    width += 1
                    code += direction
        at = self.instant_in_eye(eye, data_code)
        top = np.interp(at, eye.height_time_s, eye.worst_one_v)
        bottom = np.interp(at, eye.height_time_s, eye.worst_zero_v)
        thresholds = self.vref + self.sampler_offset
        height = int(np.sum((thresholds > bottom) & (thresholds < top)))
        return {"width_codes": width, "height_codes": height, "instant_s": float(at),
                "top_v": float(top), "bottom_v": float(bottom)}

    # Error ratio and expected errors at the margin scan's own points

    def error_ratio(self, dc, code, vref_code, tails="worst"):
        """Bit error ratio of a data sampler at interpolator code `code` (codes past 0..63 count
        whole turns) against vref[vref_code] + sampler_offset, at the sampler input.

        This is the statistical eye's bathtub at that threshold, averaged over both slot
        parities, read at the code's instant folded into the UI around the eye. With tails
        "worst" the bits beyond each pattern take their least favourable sum, as in
        statistical_eye(); with "mean" they add their mean, half their least plus most.
        """
        return float(self.error_ratios(dc, [code], vref_code, tails)[0])

    def error_ratios(self, dc, codes, vref_code, tails="worst"):
        """error_ratio() at several interpolator codes and one Vref code."""
        if isinstance(vref_code, bool) or not isinstance(vref_code, (int, np.integer)) or not 0 <= vref_code < VREF_CODES:
            raise ModelError(f"Vref code {vref_code!r} is out of 0..63")
        if tails not in TAILS:
            raise ModelError(f"tails {tails!r} are neither 'worst' nor 'mean'")
        dc = self.check_dc(dc)
        sigma = math.hypot(self.data_jitter, self.clock_jitter)
        threshold = float(self.vref[vref_code] + self.sampler_offset)
        centre = self.tx_delay[dc, 1].mean() + self.responses.self_rise.crossing() + UI / 2
        instants = np.array([centre + wrap_ui(self.tau(code) - centre) for code in codes])

        # Wrong intervals further than 12 sigma from every instant add nothing, so each pattern
        # is cut to the instants' reach; a column of one instant then costs a few grid points
        reach = 12 * sigma + 2 * EYE_GRID
        ratios = []
        for grid, voltages, ones, low, high in self._parity_patterns(dc):
            near = (grid >= instants.min() - reach) & (grid <= instants.max() + reach)
            low, high = low[near], high[near]
            if tails == "mean":
                low = high = (low + high) / 2
            ratios.append(bathtub_ber(grid[near], voltages[:, near], ones, low, high, threshold, sigma, instants))
        return np.mean(ratios, axis=0)

    def scan_expected_errors(self, dc, lane_codes, points, dwell_words, tails="worst"):
        """Expected wrong bits at each margin-scan point (offset k, Vref code v) of one pair.

        Lane n is frozen at lane_codes[n] and samples at code lane_codes[n] + k during the scan.
        A point counts dwell_words words of 16 bits on each lane:

            lambda(k, v) = 16 * dwell_words * sum over n of BER(dc, lane_codes[n] + k, v)

        The checker counts one wrong bit up to three times, which moves no point between
        clean and dirty, so lambda counts wrong bits.
        """
        if isinstance(dwell_words, bool) or not isinstance(dwell_words, (int, np.integer)) or dwell_words < 1:
            raise ModelError(f"dwell of {dwell_words!r} words is not a positive whole number")
        lane_codes = list(lane_codes)
        if len(lane_codes) != 2:
            raise ModelError(f"a pair has two lanes, got {len(lane_codes)} frozen codes")
        for code in lane_codes:
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < INTERP_CODES:
                raise ModelError(f"frozen interpolator code {code!r} is out of 0..63")
        points = list(points)
        if not points:
            raise ModelError("no scan points to predict")
        for point in points:
            if len(point) != 2 or any(isinstance(x, bool) or not isinstance(x, (int, np.integer)) for x in point):
                raise ModelError(f"scan point {point!r} is not a whole (offset, Vref code) pair")

        # Points of one Vref code share a threshold
        bits = SCAN_WORD_BITS * int(dwell_words)
        expected = np.zeros(len(points))
        for vref_code in sorted({v for _, v in points}):
            rows = [i for i, (_, v) in enumerate(points) if v == vref_code]
            for code in lane_codes:
                shifted = [code + points[i][0] for i in rows]
                expected[rows] += bits * self.error_ratios(dc, shifted, vref_code, tails)
        return expected

    def _parity_patterns(self, dc):
        # Pattern voltages do not depend on the threshold or the instant, so both parities are kept
        key = ("patterns", dc)
        if key not in self._eyes:
            self._eyes[key] = [self.pattern_voltages(dc, parity) for parity in (0, 1)]
        return self._eyes[key]

    def figures(self, dc, pc, vc, ber=BER):
        """The model's figures at one set of trained codes, named as the benches print them.

        Eye heights are given at the eye's centre and at its best phase. Sampler-input
        heights are in volts at the sampler, that is the pad-referred height times the
        preamp gain.
        """
        margin = self.margin(dc, pc, vc, ber)
        pad = self.statistical_eye(dc, ber, node="pad")
        sampler = self.statistical_eye(dc, ber)
        gain = self.preamp_gain * 1e3
        return {"timing_margin_ui": margin.margin_ui, "model_eye_width_ui": margin.eye_width_ui,
                "model_sampling_offset_ps": margin.offset_s * 1e12, "model_threshold_v": margin.threshold_v,
                "model_pad_eye_width_ui": pad.width_ui,
                "model_pad_eye_height_centre_mv": pad.centre_height_v * 1e3,
                "model_pad_eye_height_best_mv": pad.height_v * 1e3,
                "model_sampler_eye_height_centre_mv": sampler.centre_height_v * gain,
                "model_sampler_eye_height_best_mv": sampler.height_v * gain,
                "model_dc": dc, "model_pc": pc, "model_vc": vc}

    def _statistical_eye(self, dc, ber, threshold, node):
        # Bits of both slot parities are sampled at one phase (CLK and CLKB), so the eye folds
        # the two: a duty error of the TX clock narrows it
        sigma = math.hypot(self.data_jitter, self.clock_jitter)
        reach = max(1, int(round(float(-ndtri(ber)) * sigma / EYE_GRID))) if sigma > 0 else 0
        parities = [self.pattern_voltages(dc, parity, node) for parity in (0, 1)]
        grid = parities[0][0]

        # Height: each pattern held at its worst over the jitter that the ratio allows
        worst_one = np.min([sliding(v[ones].min(axis=0) + low, reach, np.min)
                            for _, v, ones, low, _ in parities], axis=0)
        worst_zero = np.max([sliding(v[~ones].max(axis=0) + high, reach, np.max)
                             for _, v, ones, _, high in parities], axis=0)
        profile = worst_one - worst_zero
        best = int(np.argmax(profile))
        if threshold is None:
            threshold = float((worst_one[best] + worst_zero[best]) / 2)

        # Width: error ratio against the sampling time at that threshold
        bathtub = np.mean([bathtub_ber(grid, v, ones, low, high, threshold, sigma)
                           for _, v, ones, low, high in parities], axis=0)
        width, start, stop = open_region(grid, bathtub, ber)
        centre_time = (start + stop) / 2 if width > 0 else float(grid[best])
        centre_index = int(np.argmin(np.abs(grid - centre_time)))
        return Eye(dc=dc, ber=ber, width_ui=width / UI, height_v=float(max(profile[best], 0.0)),
                   centre=(centre_time, float((worst_one[centre_index] + worst_zero[centre_index]) / 2)),
                   centre_height_v=float(profile[centre_index]), threshold_v=threshold,
                   bathtub_time_s=grid, bathtub_ber=bathtub, height_time_s=grid, height_profile_v=profile,
                   worst_one_v=worst_one, worst_zero_v=worst_zero, node=node)

    def pattern_voltages(self, dc, parity=0, node="sampler"):
        """Voltage at the node over the bit of slot `parity` (0 or 1) for every pattern of both
        lines, from `past_bits` before it to `future_bits` after it.

        Returns the time grid (model time of bit 0's slot: the bit of slot 1 is shifted back by
        one UI onto it), voltages [pattern, time], whether the bit is a one, and the lowest and
        highest offset [time] that all older and later bits can add.
        """
        dc = self.check_dc(dc)
        past, future = self.past_bits, self.future_bits
        count = past + future + 1
        codes = np.arange(1 << (2 * count))
        bits = (codes[:, None] >> np.arange(2 * count)) & 1
        bits_a, bits_b = bits[:, :count], bits[:, count:]
        slots = np.arange(-past, future + 1) + parity

        r = self.node_responses(node)
        crossing = self.tx_delay[dc, 1].mean() + r.self_rise.crossing()
        relative = np.arange(crossing - EYE_MARGIN_UI * UI, crossing + (1 + EYE_MARGIN_UI) * UI, EYE_GRID)
        grid = relative + parity * UI

        # Edges inside the pattern, with their mode's and direction's timing. A line's edge takes
        # one of six times, so each table is looked up once a mode and gathered for every pattern.
        voltage = np.repeat((self.high - r.swing + r.swing * bits_a[:, 0])[:, None], grid.size, axis=1)
        for j in range(1, count):
            slot = slots[j]
            delta_a = bits_a[:, j] - bits_a[:, j - 1]
            delta_b = bits_b[:, j] - bits_b[:, j - 1]
            modes = slot_modes(delta_a, delta_b)
            launch = slot * UI + self.tx_delay[dc, :, slot % 2]
            rising = grid[None, :] - launch[:, 0, None]
            falling = grid[None, :] - launch[:, 1, None]
            for delta, rise, fall in ((delta_a, r.self_rise, r.self_fall), (delta_b, r.cross_rise, r.cross_fall)):
                steps = np.concatenate([fall(falling), rise(rising)])
                chosen = steps[3 * (delta > 0) + modes]
                voltage += delta[:, None] * chosen

        # Older and later bits, each free, through the settled tails of their steps
        low = np.zeros(grid.size)
        high = np.zeros(grid.size)
        for tables, line_bits, settled in (((r.self_rise, r.self_fall), bits_a, True),
                                           ((r.cross_rise, r.cross_fall), bits_b, False)):
            tail_old, spread_old = self.tail_range(dc, grid, tables, slots[0], settled, older=True)
            tail_new, spread_new = self.tail_range(dc, grid, tables, slots[-1], settled, older=False)
            voltage += line_bits[:, :1] * tail_old[None, :] + line_bits[:, -1:] * tail_new[None, :]
            low += spread_old[0] + spread_new[0]
            high += spread_old[1] + spread_new[1]
        return relative, voltage, bits_a[:, past] == 1, low, high

    def tail_range(self, dc, grid, tables, edge_slot, settled, older):
        """Sum over the edges beyond the pattern, by parts: the part fixed by the pattern's end bit
        and the least and most that the free bits add, on the grid.

        Older edges (slots up to edge_slot) use their step's distance from its settled value;
        later ones (from edge_slot + 1) their step itself. Both take the mean of the rising and
        falling tables, each at its own direction's timing: static for older edges, the
        earliest mode for later ones.
        """
        def step(slot):
            if older:
                when = slot * UI + self.tx_delay[dc, 1, slot % 2]
            else:
                when = slot * UI + self.tx_delay[dc, :, slot % 2].min(axis=0)
            value = (tables[0](grid - when[0]) + tables[1](grid - when[1])) / 2
            return ((tables[0].final + tables[1].final) / 2 - value) if settled and older else value

        if older:
            levels = [step(edge_slot - n) for n in range(TAIL_BITS)] + [np.zeros_like(grid)]
            sign = -1.0 if settled else 1.0
            fixed = sign * levels[0]
            parts = [sign * (levels[n] - levels[n - 1]) for n in range(1, TAIL_BITS + 1)]
        else:
            levels = [step(edge_slot + 1 + n) for n in range(TAIL_BITS)] + [np.zeros_like(grid)]
            fixed = -levels[0]
            parts = [levels[n] - levels[n + 1] for n in range(TAIL_BITS)]
        parts = np.array(parts)
        return fixed, (np.minimum(parts, 0).sum(axis=0), np.maximum(parts, 0).sum(axis=0))


def sliding(values, reach, reduce):
    """Running minimum or maximum over +-reach samples."""
    if reach == 0:
        return values
    filter_1d = minimum_filter1d if reduce is np.min else maximum_filter1d
    return filter_1d(values, 2 * reach + 1, axis=-1, mode="nearest")


def bathtub_ber(grid, voltages, ones, low, high, threshold, sigma, times=None):
    """Error ratio against sampling time: each pattern's wrong intervals under Gaussian timing,
    found on the grid and evaluated on it or at the given times."""
    margin = np.where(ones[:, None], voltages + low[None, :] - threshold, threshold - voltages - high[None, :])
    wrong = margin <= 0
    patterns = wrong.shape[0]

    # Interval ends, linear between grid points; the grid's ends stand for +-infinity
    change = np.flatnonzero(np.diff(wrong.astype(np.int8), axis=1).ravel() != 0)
    row, column = np.divmod(change, wrong.shape[1] - 1)
    m0, m1 = margin[row, column], margin[row, column + 1]
    at = grid[column] + m0 / (m0 - m1) * (grid[1] - grid[0])
    starts = list(zip(row[wrong[row, column + 1]], at[wrong[row, column + 1]]))
    ends = list(zip(row[~wrong[row, column + 1]], at[~wrong[row, column + 1]]))
    starts += [(p, -np.inf) for p in np.flatnonzero(wrong[:, 0])]
    ends += [(p, np.inf) for p in np.flatnonzero(wrong[:, -1])]
    starts.sort()
    ends.sort()
    if len(starts) != len(ends):
        raise ModelError("unpaired error intervals in the bathtub")
    times = grid if times is None else np.asarray(times, dtype=float)
    if len(starts) == 0:
        return np.zeros(times.size)
    rows = np.array([p for p, _ in starts])
    if np.any(rows != np.array([p for p, _ in ends])):
        raise ModelError("error intervals out of order in the bathtub")
    u1 = np.array([u for _, u in starts])[:, None]
    u2 = np.array([u for _, u in ends])[:, None]
    if np.any(u2 < u1):
        raise ModelError("error intervals out of order in the bathtub")
    if sigma == 0:
        return ((times[None, :] > u1) & (times[None, :] < u2)).sum(axis=0) / patterns

    # Probability of landing inside each interval. Open intervals need one tail each; a
    # closed one is taken from its two small tails so that 1e-12 keeps its digits: a > 0
    # gives Q(a) - Q(b), b < 0 gives Q(-b) - Q(-a), and one around the sampling time
    # 1 - Q(-a) - Q(b).
    u1, u2 = u1[:, 0], u2[:, 0]
    left = np.isinf(u1) & np.isfinite(u2)
    right = np.isfinite(u1) & np.isinf(u2)
    closed = np.isfinite(u1) & np.isfinite(u2)
    total = np.full(times.size, float(np.sum(np.isinf(u1) & np.isinf(u2))))
    total += ndtr((u2[left, None] - times[None, :]) / sigma).sum(axis=0)
    total += ndtr((times[None, :] - u1[right, None]) / sigma).sum(axis=0)
    if closed.any():
        a = (u1[closed, None] - times[None, :]) / sigma
        b = (u2[closed, None] - times[None, :]) / sigma
        tail_a, tail_b = ndtr(-np.abs(a)), ndtr(-np.abs(b))
        total += np.where(a > 0, tail_a - tail_b, np.where(b < 0, tail_b - tail_a, 1.0 - tail_a - tail_b)).sum(axis=0)
    return total / patterns


def open_runs(grid, ber_values, ber):
    """Every run of the grid with the error ratio at or under ber, as (start, stop) times with
    the ends placed between grid points on the log of the ratio."""
    good = ber_values <= ber
    edges = np.flatnonzero(np.diff(np.concatenate([[0], good.astype(np.int8), [0]])))
    starts, stops = edges[::2], edges[1::2] - 1

    def between(inside, outside):
        if outside < 0 or outside >= grid.size:
            return grid[inside]
        a, b = np.log10(max(ber_values[inside], 1e-300)), np.log10(max(ber_values[outside], 1e-300))
        x = (np.log10(ber) - a) / (b - a) if b != a else 0.0
        return grid[inside] + x * (grid[outside] - grid[inside])

    return [(float(between(start, start - 1)), float(between(stop, stop + 1))) for start, stop in zip(starts, stops)]


def open_region(grid, ber_values, ber):
    """Widest run of the grid with the error ratio at or under ber: width, start and stop times."""
    runs = open_runs(grid, ber_values, ber)
    if not runs:
        return 0.0, float("nan"), float("nan")
    left, right = max(runs, key=lambda run: run[1] - run[0])
    return float(right - left), float(left), float(right)


def as_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} bits must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ModelError(f"{name} bits must be 0 or 1")
    return array.astype(np.int64)


# Block figures

def number(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not (np.isfinite(value) and low <= value <= high):
        raise ModelError(f"{name} = {value!r} is outside {low:g} to {high:g} (wrong unit?)")
    return value


def table(value, name, shape, low, high):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a table of numbers") from None
    if array.shape != shape:
        raise ModelError(f"{name} has shape {array.shape}, expected {shape}")
    if not (np.all(np.isfinite(array)) and np.all((array >= low) & (array <= high))):
        raise ModelError(f"{name} holds a value outside {low:g} to {high:g} or not finite (wrong unit?)")
    return array


def section(blocks, name):
    if not isinstance(blocks, dict) or name not in blocks or not isinstance(blocks[name], dict):
        raise ModelError(f"block figures lack the {name!r} section")
    return blocks[name]


def entry(part, name, where):
    if name not in part:
        raise ModelError(f"block figures lack {where}.{name}")
    return part[name]


def read_blocks(blocks):
    """Check the lane bench's block figures and return them in SI units as floats and arrays."""
    figures = {}

    channel = section(blocks, "channel")
    arrival = entry(channel, "arrival", "channel")
    if not isinstance(arrival, dict):
        raise ModelError("channel.arrival is not a table of modes")
    arrival = {mode: number(entry(arrival, mode, "channel.arrival"), f"channel.arrival.{mode}", 0.2e-9, 3e-9)
               for mode in MODES}
    mode_delay = number(entry(channel, "mode_delay", "channel"), "channel.mode_delay", -0.3e-9, 0.3e-9)
    if abs(mode_delay - (arrival["even"] - arrival["odd"])) > 1e-12:
        raise ModelError("channel.mode_delay disagrees with its own even and odd arrivals")
    figures["channel"] = {"arrival": arrival, "mode_delay": mode_delay}

    # CLKT by [code, edge]; pad by [code, slot parity, pad edge direction]
    delay = section(blocks, "delay")
    figures["delay"] = {}
    for name, shape, high in (("clkt", (COMPENSATION_CODES, 2), 1e-9), ("pad", (COMPENSATION_CODES, 2, 2), 2e-9)):
        part = entry(delay, name, "delay")
        if not isinstance(part, dict):
            raise ModelError(f"delay.{name} is not a table of modes")
        figures["delay"][name] = {mode: table(entry(part, mode, f"delay.{name}"), f"delay.{name}.{mode}",
                                              shape, 0.0, high) for mode in MODES}

    driver = section(blocks, "driver")
    values = {"high": (0.3, 1.5), "low": (0.0, 1.5), "swing": (0.02, 1.5), "z_high": (5.0, 500.0),
              "z_low": (5.0, 500.0), "rise": (5e-12, 400e-12), "fall": (5e-12, 400e-12)}
    figures["driver"] = {key: number(entry(driver, key, "driver"), f"driver.{key}", *limits)
                         for key, limits in values.items()}
    d = figures["driver"]
    if not d["high"] > d["low"] or abs(d["swing"] - (d["high"] - d["low"])) > 1e-3:
        raise ModelError("driver swing disagrees with its high and low levels")

    termination = section(blocks, "termination")
    figures["termination"] = {"impedance": number(entry(termination, "impedance", "termination"),
                                                  "termination.impedance", 5.0, 500.0)}

    vref = section(blocks, "vref")
    figures["vref"] = {"vref": table(entry(vref, "vref", "vref"), "vref.vref", (VREF_CODES,), 0.0, 1.5)}

    tx = section(blocks, "tx")
    figures["tx"] = {"correction": table(entry(tx, "correction", "tx"), "tx.correction", (2, 2), -0.2e-9, 0.2e-9)}

    # Clock path, I_IN to the sampler's decision
    interp = section(blocks, "interp")
    figures["interp"] = {"latency": table(entry(interp, "latency", "interp"), "interp.latency",
                                          (INTERP_CODES,), 0.0, 3e-9)}
    limits = {("clock", "forward"): (0.0, 5e-9),
              ("preamp", "gain"): (0.5, 100.0), ("preamp", "delay"): (0.0, 0.5e-9),
              ("preamp", "bandwidth"): (0.1e9, 100e9), ("preamp", "step_delay"): (0.0, 0.5e-9),
              ("preamp", "step_ramp"): (1e-12, 1e-9),
              ("sampler", "offset"): (-0.2, 0.2), ("sampler", "aperture"): (-0.2e-9, 0.3e-9)}
    for (name, key), (low, high) in limits.items():
        part = section(blocks, name)
        figures.setdefault(name, {})[key] = number(entry(part, key, name), f"{name}.{key}", low, high)
    return figures


def clock_path_notes(figures):
    """Where each clock-path figure came from, and its value, for the benches' logs."""
    notes = {}
    for name, key in CLOCK_PATH:
        value = figures[name][key]
        label = f"{name}_{key}"
        notes[label] = "measured"
        if name == "interp":
            notes[f"{label}_code0_s"] = float(value[0])
        else:
            unit = {"gain": "vv", "bandwidth": "hz", "offset": "v"}.get(key, "s")
            notes[f"{label}_{unit}"] = float(value)
    return notes


class LaneStream:
    """One lane's receiver fed a few bits at a time, as a bench of the logic drives it, deciding
    at the sampler input.

    It keeps the sent bits and their edge jitter, so every edge keeps one time across calls,
    and unwraps the interpolator code (a step of at most half a turn between calls), so the
    instants turn with the code. Each call returns the decisions of as many instants as bits
    were given, `delay` instants behind the newest bit. Every turn upward brings the instants
    two bits nearer the newest, and bits not sent yet are taken as the newest one.
    """

    def __init__(self, model, rng, history=64, delay=8):
        if not isinstance(rng, np.random.Generator):
            raise ModelError("a stream needs a numpy Generator with its seed fixed by the caller")
        self.model = model
        self.rng = rng
        self.history = max(history, model.window + delay + 4)
        self.delay = delay
        self.bits_a = np.zeros(0, dtype=np.int64)
        self.bits_b = np.zeros(0, dtype=np.int64)
        self.jitter_a = np.zeros(0)
        self.jitter_b = np.zeros(0)
        self.first = 0
        self.code = None

    def unwrap(self, code):
        if not isinstance(code, (int, np.integer)) or not 0 <= code < INTERP_CODES:
            raise ModelError(f"interpolator code {code!r} is out of 0..63")
        if self.code is None:
            self.code = int(code)
        else:
            step = (int(code) - self.code) % INTERP_CODES
            self.code += step - INTERP_CODES if step >= INTERP_CODES // 2 else step
        return self.code

    def latency_ui(self, data_code):
        """Bits between a sent bit and the decision of it among this stream's returns."""
        return self.model.latency_ui(data_code) + self.delay

    def step(self, victim_bits, neighbour_bits, dc, data_code, vref_code):
        victim = as_bits(victim_bits, "victim")
        neighbour = as_bits(neighbour_bits, "neighbour")
        if victim.size != neighbour.size:
            raise ModelError("victim and neighbour blocks differ in length")
        code = self.unwrap(data_code)
        if not isinstance(vref_code, (int, np.integer)) or not 0 <= vref_code < VREF_CODES:
            raise ModelError(f"Vref code {vref_code!r} is out of 0..63")
        count = victim.size
        model = self.model
        self.bits_a = np.concatenate([self.bits_a, victim])
        self.bits_b = np.concatenate([self.bits_b, neighbour])
        self.jitter_a = np.concatenate([self.jitter_a, self.rng.normal(0.0, model.data_jitter, count)])
        self.jitter_b = np.concatenate([self.jitter_b, self.rng.normal(0.0, model.data_jitter, count)])
        excess = self.bits_a.size - self.history - count
        if excess > 0:
            self.bits_a, self.bits_b = self.bits_a[excess:], self.bits_b[excess:]
            self.jitter_a, self.jitter_b = self.jitter_a[excess:], self.jitter_b[excess:]
            self.first += excess

        # Instants in this stream's own count, shifted to the kept bits
        newest = self.first + self.bits_a.size
        instants = np.arange(newest - count - self.delay, newest - self.delay) - self.first
        times = np.concatenate([instants * UI + model.tau(code), instants * UI + model.tau(code + EDGE_OFFSET)])
        times = times + self.rng.normal(0.0, model.clock_jitter, times.size)
        voltage = model._voltage(times, self.bits_a, self.bits_b, model.check_dc(dc),
                                 self.jitter_a, self.jitter_b, model.responses)
        decisions = (voltage > model.vref[vref_code] + model.sampler_offset).astype(np.int8)
        return decisions[:count], decisions[count:]


def main(argv=None):
    import argparse
    import json
    import sys
    from pathlib import Path

    parser = argparse.ArgumentParser(description="Statistical eye of the lane from a blocks.json of the lane bench")
    parser.add_argument("blocks", type=Path)
    parser.add_argument("--mode-delay-ps", type=float, help="override the channel's even-minus-odd mode delay")
    parser.add_argument("--ber", type=float, default=BER)
    parser.add_argument("--dc", type=int, help="compensation code of the margin and the plot (default: the widest eye)")
    parser.add_argument("--pc", type=int, help="data interpolator code (default: nearest the eye's centre)")
    parser.add_argument("--vc", type=int, help="Vref code (default: nearest the eye's centre)")
    parser.add_argument("--bathtub-png", type=Path, help="write the bathtub at the sampler input here")
    args = parser.parse_args(argv)
    try:
        figures = json.loads(args.blocks.read_text())
        override = None if args.mode_delay_ps is None else args.mode_delay_ps * 1e-12
        model = LaneModel.from_blocks(figures, mode_delay_s=override)
        print("statistical eye at the sampler input")
        print("code  width_ui  height_mv  centre_ps")
        eyes = []
        for dc in range(COMPENSATION_CODES):
            eye = model.statistical_eye(dc, args.ber)
            eyes.append(eye)
            print(f"{dc:4d}  {eye.width_ui:8.3f}  {eye.height_v * 1e3:9.1f}  {eye.centre[0] * 1e12:9.1f}")
        best = widest(eyes)
        dc = best.dc if args.dc is None else model.check_dc(args.dc)
        pc, vc = model.centre_codes(dc, args.ber)
        pc = pc if args.pc is None else args.pc
        vc = vc if args.vc is None else args.vc
        margin = model.margin(dc, pc, vc, args.ber)
    except (OSError, ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"best_dc = {best.dc}")
    print(f"codes: DC {dc} PC {pc} VC {vc}")
    print(f"timing_margin_ui = {margin.margin_ui:.4f}")
    print(f"eye_width_ui = {margin.eye_width_ui:.4f}")
    print(f"sampling_offset_ps = {margin.offset_s * 1e12:.1f}")
    print(f"threshold_v = {margin.threshold_v:.4f}")
    for key, value in model.notes.items():
        print(f"# {key}: {value}")
    if args.bathtub_png:
        eye = model.statistical_eye(dc, args.ber, threshold=margin.threshold_v)
        write_bathtub_png(args.bathtub_png, eye, args.blocks.name, margin)
    return 0


NODE_NAMES = {"pad": "receiver pad", "sampler": "sampler input"}


def write_bathtub_png(path, eye, source, margin=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centre = eye.centre[0] if margin is None else margin.centre_s
    phase = (eye.bathtub_time_s - centre) / UI
    ber = np.clip(eye.bathtub_ber, 1e-18, 1.0)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogy(phase, ber, color="tab:blue", linewidth=1.0)
    axes.axhline(eye.ber, color="tab:red", linewidth=0.8, label=f"{eye.ber:g}: {eye.width_ui:.2f} UI open")
    if margin is not None:
        axes.axvline(margin.offset_s / UI, color="tab:green", linewidth=0.8,
                     label=f"sampling instant: {margin.margin_ui:.2f} UI margin")
    axes.set_xlabel("sampling time from eye centre (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(1e-18, 1.0)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Model bathtub at the {NODE_NAMES[eye.node]}, DC {eye.dc}, from {source}\n"
                   f"threshold {eye.threshold_v * 1e3:.0f} mV, estimate: 1.5 ps rms jitter on data and clock",
                   fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    raise SystemExit(main())
