"""Interpolator code to thermometer weights and quadrant signs.

A unit whose weight bit is set steers its current to the Q pair, a clear one to
the I pair. Each code step switches exactly one unit, and a pair's sign only
changes on the step into a code where that pair carries no current."""

CODES = 128
UNITS = 32


def weights(code):
    quadrant, step = divmod(code % CODES, UNITS)
    q_units = step if quadrant in (0, 2) else UNITS - step
    sign_i = 1 if quadrant in (0, 3) else 0
    sign_q = 1 if quadrant in (0, 1) else 0
    bits = [1] * q_units + [0] * (UNITS - q_units)
    return bits, sign_i, sign_q
