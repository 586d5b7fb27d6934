"""Control codes of the slice: compensation thermometer and interpolator lines."""

COMP_BITS = 9
INTERP_CODES = 64
INTERP_UNITS = 16
EDGE_OFFSET = 16


class CodeError(ValueError):
    """A code outside its range."""


def thermometer(code, width=COMP_BITS):
    """DC0..DC8 for compensation code 0..9: the lowest `code` bits set."""
    if not 0 <= code <= width:
        raise CodeError(f"thermometer code {code} is out of 0..{width}")
    return [1 if k < code else 0 for k in range(width)]


def interpolator_lines(code):
    """T0..T15, SI and SQ for interpolator code 0..63 (5.625 degrees a code).

    Tn high steers unit n to the Q side. SI high inverts the I side and SQ the Q side.
    In even quadrants the units move to Q as the code rises, in odd ones back to I, so a
    step moves one unit line, and at a quadrant boundary the sign of the side that carries
    no current flips in the same update.
    """
    if not 0 <= code < INTERP_CODES:
        raise CodeError(f"interpolator code {code} is out of 0..{INTERP_CODES - 1}")
    quadrant, step = divmod(code, INTERP_UNITS)
    on_q = step if quadrant % 2 == 0 else INTERP_UNITS - step
    units = [1 if n < on_q else 0 for n in range(INTERP_UNITS)]
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    return units, sign_i, sign_q


def interpolator_weights(code):
    """Signed (I, Q) unit counts that a code sets, for the ideal phase."""
    units, sign_i, sign_q = interpolator_lines(code)
    on_q = sum(units)
    return (INTERP_UNITS - on_q) * (-1 if sign_i else 1), on_q * (-1 if sign_q else 1)


def edge_code(code):
    """The edge interpolator runs a quarter turn (half a UI) after the data one."""
    return (code + EDGE_OFFSET) % INTERP_CODES
