"""Figures of the logic bench: line decoding, one-step checks, search error, unknown bits, scan
points, lane alignment and the transmitted bytes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from model.codes import INTERP_CODES, INTERP_UNITS, interpolator_lines  # noqa: E402


VREF_CODES = 64
# Two Vref changes of a lane are at least this many core clocks apart, so that the DAC's carry
# step has settled before the next
VREF_PACE_CLOCKS = 2
PRBS7_PERIOD = 127


class CheckError(ValueError):
    """A figure that cannot be formed from what the bench saw."""


def _lines_key(units, sign_i, sign_q):
    return sum(bit << n for n, bit in enumerate(units)), sign_i, sign_q


LINE_TABLE = {_lines_key(*interpolator_lines(code)): code for code in range(INTERP_CODES)}


def decode_lines(units, sign_i, sign_q):
    """Interpolator code from a 16-bit unit word (bit n is Tn) and the two sign lines."""
    if not 0 <= units < 1 << INTERP_UNITS or sign_i not in (0, 1) or sign_q not in (0, 1):
        raise CheckError(f"interpolator lines out of range: {units:#x} {sign_i} {sign_q}")
    try:
        return LINE_TABLE[(units, sign_i, sign_q)]
    except KeyError:
        raise CheckError(f"no code drives units {units:#06x} SI {sign_i} SQ {sign_q}") from None


def toggles(before, after):
    """(unit lines, sign lines) that changed between two (units, SI, SQ) readings."""
    units = bin(before[0] ^ after[0]).count("1")
    signs = (before[1] != after[1]) + (before[2] != after[2])
    return units, signs


def one_step(before, after):
    """True when at most one unit line and at most one sign line changed."""
    units, signs = toggles(before, after)
    return units <= 1 and signs <= 1


def thermometer_value(lines, width=9):
    """Code of a thermometer word (bit k is DCk); a word with a gap is an error."""
    if not 0 <= lines < 1 << width:
        raise CheckError(f"thermometer word {lines:#x} is wider than {width} bits")
    value = bin(lines).count("1")
    if lines != (1 << value) - 1:
        raise CheckError(f"thermometer word {lines:#x} is not a thermometer code")
    return value


def circular_distance(a, b, period=INTERP_CODES):
    difference = (a - b) % period
    return min(difference, period - difference)


def search_code_error(trained, best):
    """Largest distance of the trained compensation codes from the model's best ones."""
    if len(trained) == 0 or len(trained) != len(best):
        raise CheckError("search error needs one trained and one best code a case")
    for value in list(trained) + list(best):
        if value is None or not 0 <= int(value) <= 9:
            raise CheckError(f"compensation code {value!r} is missing or out of range")
    return max(abs(int(a) - int(b)) for a, b in zip(trained, best))


def unknown_bits(text):
    """Count of x and z bits in a binary value string as the simulator prints it."""
    if not text:
        raise CheckError("empty value")
    bad = set(text.lower()) - set("01xzuw-")
    if bad:
        raise CheckError(f"not a logic value: {text!r}")
    return sum(1 for bit in text.lower() if bit not in "01")


def vref_step(before, after):
    """Size of a Vref move between two updates."""
    for code in (before, after):
        if not isinstance(code, int) or not 0 <= code < VREF_CODES:
            raise CheckError(f"Vref code {code!r} is out of 0..{VREF_CODES - 1}")
    return abs(after - before)


def vref_too_soon(last_change, clock):
    """True when a Vref change at this clock comes less than VREF_PACE_CLOCKS after the lane's
    last one (None when it has not changed before)."""
    if not isinstance(clock, int) or clock < 0:
        raise CheckError(f"clock {clock!r} is not a clock number")
    if last_change is None:
        return False
    if not isinstance(last_change, int) or not 0 <= last_change < clock:
        raise CheckError(f"last Vref change at {last_change!r} does not come before clock {clock}")
    return clock - last_change < VREF_PACE_CLOCKS


def serpentine(half_span, low, high):
    """(offset, Vref) of every scan point in scan order: offset outside from -half_span, Vref
    inside, up the first column, down the next."""
    for value in (half_span, low, high):
        if not isinstance(value, int) or not 0 <= value < VREF_CODES:
            raise CheckError(f"scan setting {value!r} is out of 0..{VREF_CODES - 1}")
    if low > high:
        raise CheckError(f"scan rows {low}..{high} run the wrong way")
    order = []
    for column, offset in enumerate(range(-half_span, half_span + 1)):
        rows = range(low, high + 1) if column % 2 == 0 else range(high, low - 1, -1)
        order += [(offset, vref) for vref in rows]
    return order


def _scan_point(point):
    if len(point) != 3 or not all(isinstance(value, int) for value in point):
        raise CheckError(f"scan point {point!r} is not [offset, Vref, errors]")
    offset, vref, errors = point
    if not -64 <= offset < 64 or not 0 <= vref < VREF_CODES or not 0 <= errors <= 255:
        raise CheckError(f"scan point {point!r} is out of range")
    return offset, vref, errors


def clean_runs(points, vref_centre):
    """(width, height) as the scan counts them: the longest run of clean points in scan order
    along the Vref centre row and down the offset-0 column."""
    if not points:
        raise CheckError("no scan points")
    width = height = row = column = 0
    previous_offset = None
    for point in points:
        offset, vref, errors = _scan_point(point)
        if offset != previous_offset:
            column = 0
            previous_offset = offset
        if vref == vref_centre:
            row = row + 1 if errors == 0 else 0
            width = max(width, row)
        if offset == 0:
            column = column + 1 if errors == 0 else 0
            height = max(height, column)
    return width, height


def neighbours(order, index):
    """Indices of the points next to order[index], in scan order and in the grid."""
    if not 0 <= index < len(order):
        raise CheckError(f"point {index} is not in a scan of {len(order)} points")
    offset, vref = order[index]
    near = {index - 1, index + 1}
    near |= {order.index(point) for point in ((offset - 1, vref), (offset + 1, vref),
                                              (offset, vref - 1), (offset, vref + 1))
             if point in order}
    return sorted(position for position in near if 0 <= position < len(order))


def prbs_phase(word, stream, width=16):
    """Position modulo the PRBS7 period of a received word (bit 0 the earliest) in a sent
    stream of bits; every match must agree."""
    if not 0 <= word < 1 << width:
        raise CheckError(f"word {word:#x} is wider than {width} bits")
    bits = [(word >> n) & 1 for n in range(width)]
    stream = list(stream)
    if len(stream) < PRBS7_PERIOD + width:
        raise CheckError(f"{len(stream)} sent bits cannot place a word of {width}")
    if any(bit not in (0, 1) for bit in stream):
        raise CheckError("sent stream holds a value other than 0 and 1")
    phases = {start % PRBS7_PERIOD for start in range(len(stream) - width + 1)
              if stream[start:start + width] == bits}
    if len(phases) != 1:
        raise CheckError(f"word {word:#06x} found at {len(phases)} phases of the sent stream")
    return phases.pop()


def fold(difference, period=PRBS7_PERIOD):
    """A difference modulo the period, into -(period // 2)..period // 2."""
    difference %= period
    return difference - period if difference > period // 2 else difference


def prbs7_bytes(seed, count):
    """The first count bytes of PRBS7 after a seed (newest seed bit in bit 0), bit 0 first."""
    if not isinstance(count, int) or count < 1:
        raise CheckError(f"byte count {count!r} is not a positive number")
    try:
        bits = prbs7(8 * count, seed)
    except MeasureError as error:
        raise CheckError(str(error)) from None
    return [sum(int(bit) << n for n, bit in enumerate(bits[8 * index:8 * index + 8]))
            for index in range(count)]


def transmit_errors(sent, low_edges, seed, due):
    """(start, wrong) of one lane's tx_data, taken after every clk250 edge from reset on.

    low_edges[j] is true when edge j fell between two core edges. Bytes are zero (idle) up to
    the start, which must come on a low edge by sample due. From there every byte must be the
    next of the PRBS7 from the seed, a low byte on every low edge. An unknown byte (None) is
    never right. A lane not started by due has every byte from due on wrong, and start None."""
    sent, low_edges = list(sent), list(low_edges)
    if not sent or len(sent) != len(low_edges):
        raise CheckError(f"{len(sent)} bytes against {len(low_edges)} edge kinds")
    if any(value is not None and (not isinstance(value, int) or not 0 <= value < 256)
           for value in sent):
        raise CheckError("a sent value is not a byte")
    if any(kind not in (0, 1) for kind in low_edges):
        raise CheckError("an edge kind is neither low nor high")
    if not isinstance(due, int) or not 0 <= due < len(sent):
        raise CheckError(f"start due at {due!r} lies outside {len(sent)} bytes")
    start = next((index for index, value in enumerate(sent) if value != 0), None)
    reference = prbs7_bytes(seed, len(sent))
    if start is None or start > due:
        return None, len(sent) - due
    wrong = sum(1 for index in range(start, len(sent))
                if sent[index] != reference[index - start]
                or bool(low_edges[index]) != ((index - start) % 2 == 0))
    return start, wrong
