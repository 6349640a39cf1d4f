import numpy as np

BITS = 5
CODES = 1 << BITS


def bit_codes():
    return [0] + [1 << bit for bit in range(BITS)]


def superpose(at_zero, at_bits, code):
    """A quantity of the DAC at code, from its value at code 0 and with each bit alone."""
    return at_zero + sum((at_bits[bit] - at_zero) for bit in range(BITS) if code >> bit & 1)


def period_table(period_zero, slopes, levels):
    """Free-run period at every code from the ramp slope and trip level of the single bits.

    slopes and levels hold six values each, at code 0 and at codes 1, 2, 4, 8 and 16.
    The hold-off ramp runs from zero to the trip level V(k) at the slope S(k), both of
    which add up over the bits, and the rest of the period does not depend on the code:

        P(k) = P(0) - V(0) / S(0) + V(k) / S(k)
    """
    slopes = np.asarray(slopes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if slopes.shape != (BITS + 1,) or levels.shape != (BITS + 1,):
        raise ValueError(f"expected {BITS + 1} slopes and levels, got {slopes.shape} and {levels.shape}")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(levels)) and np.isfinite(period_zero)):
        raise ValueError("slopes, levels and the code-0 period must be finite")
    if np.any(slopes <= 0) or np.any(levels <= 0) or period_zero <= 0:
        raise ValueError("slopes, levels and the code-0 period must be positive")

    fixed = period_zero - levels[0] / slopes[0]
    table = []
    for code in range(CODES):
        slope = superpose(slopes[0], slopes[1:], code)
        level = superpose(levels[0], levels[1:], code)
        if slope <= 0 or level <= 0:
            raise ValueError(f"code {code}: slope {slope} and level {level} must be positive")
        table.append(fixed + level / slope)
    return np.array(table)
