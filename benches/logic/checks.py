"""Figures of the logic bench: line decoding, one-step check, search error, unknown bits."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.codes import INTERP_CODES, INTERP_UNITS, interpolator_lines  # noqa: E402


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
