"""Bench timing and sources of the lane decks: clocks, words, codes and line B."""

import numpy as np

from benches.runner import BenchError
from model import codes

UI = 500e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
MODES = ("even", "static", "odd")

# Bench edges, 0 to 100 % ramps: 30 ps 20-80 % on the clocks, 50 ps on data and codes
CLOCK_RAMP = 50e-12
DATA_RAMP = 83e-12
SOURCE_OHMS = 1000.0
CLOCK_SOURCE_OHMS = 50.0

# Divider and 8:2 timing. I_IN rises at I_START + k ns, and the buffered I 230 to 410 ps later
# over the corners. RSTB is released 750 ps after an I_IN edge, so about 450 ps after I, clear of
# the divider flops' recovery and removal at every corner, and the counter's first I rise is the
# one of FIRST_RISE. The word register first loads 4.75 ns later and words change midway between
# loads. DE and DO are retimed once more on QB before the 2:1 stage, so slot 0 leaves on the I
# rise at LAUNCH, seven clocks after the first rise.
I_START = 0.5e-9
TX_RESET = I_START + 1.75e-9
FIRST_RISE = I_START + 2e-9
WORD_LOAD = FIRST_RISE + 4.75e-9
LAUNCH = FIRST_RISE + 7e-9
RX_RESET = I_START + 10.25e-9

# Decks start from zero with the supplies and bench levels ramping up, because the
# receiver's operating point needs minutes of source stepping without KLU.
POWER_UP = 0.4e-9


def pwl(points):
    """Return an ngspice PWL list of (time, value) points, wrapped over continuation lines."""
    if not points:
        raise BenchError("a PWL needs at least one point")
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("PWL times must rise strictly")
    words = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines, line = [], "PWL("
    for word in words:
        if len(line) > 200:
            lines.append(line)
            line = "+ "
        line += word + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def level_points(initial, changes, ramp):
    """Return PWL points that start at initial and ramp, centred on each change time, to each new level."""
    points = [(0.0, initial)]
    level = initial
    for t, new in changes:
        if new == level:
            continue
        start, stop = t - ramp / 2, t + ramp / 2
        if start <= points[-1][0]:
            raise BenchError(f"change at {t:.4g} s comes before the last ramp ends")
        points += [(start, level), (stop, new)]
        level = new
    return points


def clock_expression(vdd, first_rise, period, ramp):
    """Ngspice expression of a smooth square wave 0..vdd rising at first_rise + k*period.

    The wave is a squashed sine, vdd/2 (1 + tanh(k sin phase) / tanh(k)), with k set so that its
    20-80 % time equals that of a linear ramp of the given length. It is held low until a quarter
    period before its first rise, where the wave sits at its low level anyway.
    """
    if not 0 < ramp < period / 2:
        raise BenchError(f"clock ramp {ramp:.3g} s does not fit a {period:.3g} s period")
    sharpness = np.arctanh(0.6) / np.sin(np.pi * 0.6 * ramp / period)
    phase = f"{2 * np.pi / period:.9e}*(time-{first_rise:.6e})"
    start = f"(1+tanh((time-{first_rise - period / 4:.6e})/{period / 50:.3e}))"
    return f"{vdd / 4:.6g}*{start}*(1+tanh({sharpness:.6f}*sin({phase}))/{np.tanh(sharpness):.9f})"


def powered(points):
    """Start a PWL at zero and ramp it to its first level with the supplies."""
    if points[0][1] == 0.0:
        return points
    if len(points) > 1 and points[1][0] <= POWER_UP:
        raise BenchError("a bench input changes before power-up ends")
    return [(0.0, 0.0), (POWER_UP, points[0][1])] + points[1:]


def supply(name, node, vdd):
    return f"v{name} {node} 0 {pwl(powered([(0.0, vdd)]))}"


def smooth(points):
    """Ngspice expression through PWL points that are flat apart from single ramps.

    A ramp from time zero (the power-up) stays linear. Every later ramp becomes a tanh step
    centred on it, with the same 20-80 % time, so the source sets no simulator breakpoints.
    """
    times = [t for t, _ in points]
    if not points or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("smooth source points must be given with rising times")
    terms = [f"{points[0][1]:.6g}"]
    ramps = [(a, b) for a, b in zip(points, points[1:]) if a[1] != b[1]]
    for (start, low), (stop, high) in ramps:
        if start == 0.0:
            terms.append(f"{high - low:.6g}*min(time/{stop:.6e},1)")
        else:
            width = 0.6 * (stop - start) / (2 * np.arctanh(0.6))
            terms.append(f"{(high - low) / 2:.6g}*(1+tanh((time-{(start + stop) / 2:.6e})/{width:.4e}))")
    if any(first[1] == second[0] for first, second in zip(ramps, ramps[1:])):
        raise BenchError("a smooth source needs a flat stretch between ramps")
    return "+".join(terms).replace("+-", "-")


def driven(name, node, points, ramp_up=True):
    """A bench input behind the bench source impedance, ramping up with the supplies unless told.

    An input that changes after power-up gets a smooth source: a PWL corner is a simulator
    breakpoint, where the step is cut to a tenth and integration restarts at first order, and
    costs about four time points.
    """
    points = powered(points) if ramp_up else points
    changing = any(a[1] != b[1] for a, b in zip(points, points[1:]) if a[0] > 0.0)
    source = f"b{name} s{name} 0 v={smooth(points)}" if changing else f"v{name} s{name} 0 {pwl(points)}"
    return [source, f"r{name} s{name} {node} {SOURCE_OHMS}"]


def held(name, node, value):
    return driven(name, node, [(0.0, value)])


def held_dc(name, node, value):
    return [f"v{name} s{name} 0 {value:.6g}", f"r{name} s{name} {node} {SOURCE_OHMS}"]


def tx_clock_sources(vdd):
    # Smooth sources rather than PWL: every PWL corner is a simulator breakpoint, where the step
    # is cut to a tenth and integration restarts at first order, so the 4 corners a clock period
    # on I and Q cost about 4 time points each through the whole run.
    return [
        f"bii iin 0 v={clock_expression(vdd, I_START, CLOCK_PERIOD, CLOCK_RAMP)}",
        f"bqi qin 0 v={clock_expression(vdd, I_START + UI / 2, CLOCK_PERIOD, CLOCK_RAMP)}",
        f"rii iin I_IN {CLOCK_SOURCE_OHMS}", f"rqi qin Q_IN {CLOCK_SOURCE_OHMS}",
    ]


def word_changes(bits, vdd, bit_index):
    """Level changes of input D<bit_index> for a stream of 8-bit words, word m stable around its load."""
    words = len(bits) // 8
    changes = []
    for m in range(1, words):
        changes.append((WORD_LOAD + m * WORD_PERIOD - WORD_PERIOD / 2, vdd * bits[8 * m + bit_index]))
    return vdd * bits[bit_index], changes


def word_sources(line, bits, vdd):
    """D<line>0..7 of the 8:2 tree from the bits sent, slot 0 first."""
    body = []
    for i in range(8):
        initial, changes = word_changes(bits, vdd, i)
        body += driven(f"d{line.lower()}{i}", f"D{line}{i}", level_points(initial, changes, DATA_RAMP))
    return body


def code_sources(dc, pc, vc, vdd):
    """Held compensation, interpolator (data and edge) and Vref code lines of the lane."""
    body = []
    for bit, value in enumerate(codes.thermometer(dc)):
        body += held(f"dc{bit}", f"DC{bit}", vdd * value)
    for prefix, code in (("d", pc), ("e", codes.edge_code(pc))):
        units, sign_i, sign_q = codes.interpolator_lines(code)
        for n, value in enumerate(units):
            body += held(f"t{prefix}{n}", f"T{prefix.upper()}{n}", vdd * value)
        body += held(f"s{prefix}i", f"S{prefix.upper()}I", vdd * sign_i)
        body += held(f"s{prefix}q", f"S{prefix.upper()}Q", vdd * sign_q)
    for bit, value in enumerate(code_bits(vc, 6)):
        body += held(f"vc{bit}", f"VC{bit}", vdd * value)
    return body


def code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# Line B

def slot_mode(a_prev, a_now, b_prev, b_now):
    """Coupling mode of a slot: both lines change the same way, opposite ways, or not both."""
    if a_prev == a_now or b_prev == b_now:
        return "static"
    return "even" if a_now == b_now else "odd"


def line_b_changes(bits_a, bits_b, edge_time):
    """Return (time, pull-down on) changes of line B's source; edge_time(n, mode) places the edge into slot n."""
    changes = []
    for n in range(1, len(bits_b)):
        if bits_b[n] == bits_b[n - 1]:
            continue
        mode = slot_mode(bits_a[n - 1], bits_a[n], bits_b[n - 1], bits_b[n])
        changes.append((edge_time(n, mode), 0.0 if bits_b[n] else 1.0))
    return changes


def half_rate_changes(bits, parity, vdd, edges):
    """Level changes of line B's BE (parity 0) or BO (parity 1) source, timed as line A's DE or DO.

    edges = (rise, fall): the time from LAUNCH + n UI at which DE or DO takes up slot n's bit,
    for a rising and a falling change, from the transmitter path deck.
    """
    slots = np.arange(parity, len(bits), 2)
    changes = []
    for previous, slot in zip(slots, slots[1:]):
        if bits[slot] == bits[previous]:
            continue
        rising = bits[slot] == 1
        changes.append((LAUNCH + slot * UI + edges[0 if rising else 1], vdd * bits[slot]))
    return vdd * bits[slots[0]], changes


def line_b_pad_source(name, pad, supply_node, driver, control_points):
    """Line B at the TX pad: termination to the bench supply, a ramped pull-down conductance and
    the capacitance that line A's driver puts on its own pad."""
    missing = [key for key in ("r_term", "r_pull", "pad_capacitance") if key not in driver]
    if missing:
        raise BenchError(f"line B's source needs the driver's {', '.join(missing)}")
    return [f"b{name}s {name}s 0 v={smooth(control_points)}",
            f"r{name}t {supply_node} {pad} {driver['r_term']:.4f}",
            f"b{name}p {pad} 0 i=v({pad})*v({name}s)/{driver['r_pull']:.4f}",
            f"c{name}d {pad} 0 {driver['pad_capacitance']:.4e}"]
