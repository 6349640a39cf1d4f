import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import trim_law  # noqa: E402

FIXED_NS = 1.5
UNIT_SLOPE = 0.001
BASE_UNITS = 33
REFERENCE = 0.7
QUARTER = 0.004


def ideal(code):
    """A DAC with equal units: ramp slope and trip level exactly linear in the code."""
    slope = UNIT_SLOPE * (BASE_UNITS + code)
    level = REFERENCE - QUARTER * code
    return FIXED_NS + level / slope


def single_bits(law):
    codes = trim_law.bit_codes()
    return [law(code)[0] for code in codes], [law(code)[1] for code in codes]


def linear(code):
    return UNIT_SLOPE * (BASE_UNITS + code), REFERENCE - QUARTER * code


def test_bit_codes():
    assert trim_law.bit_codes() == [0, 1, 2, 4, 8, 16]


# known answer on a linear DAC
def test_linear_dac():
    slopes, levels = single_bits(linear)
    table = trim_law.period_table(ideal(0), slopes, levels)
    assert table.shape == (32,)
    assert table == pytest.approx([ideal(code) for code in range(32)], rel=1e-12)
    assert table[0] > table[31]


# a bit with its own error follows into every code that sets it
def test_bit_mismatch():
    slopes, levels = single_bits(linear)
    slopes[5] += 0.1 * UNIT_SLOPE * 16
    table = trim_law.period_table(ideal(0), slopes, levels)
    for code in (15, 16, 31):
        slope = UNIT_SLOPE * (BASE_UNITS + code) + (0.1 * UNIT_SLOPE * 16 if code & 16 else 0.0)
        level = REFERENCE - QUARTER * code
        assert table[code] == pytest.approx(FIXED_NS + level / slope, rel=1e-12)
    assert table[15] - table[16] > ideal(15) - ideal(16)


# the fixed part comes from the code-0 period, not from a constant
def test_fixed_part_follows_period():
    slopes, levels = single_bits(linear)
    shifted = trim_law.period_table(ideal(0) + 2.0, slopes, levels)
    table = trim_law.period_table(ideal(0), slopes, levels)
    assert shifted - table == pytest.approx(np.full(32, 2.0))


# slope and level swapped would give a period in V^2 ns, far from the answer
def test_slope_level_order():
    slopes, levels = single_bits(linear)
    swapped = trim_law.period_table(ideal(0), levels, slopes)
    assert not np.allclose(swapped, [ideal(code) for code in range(32)], rtol=0.5)


@pytest.mark.parametrize("slopes, levels", [
    ([0.03] * 5, [0.7] * 6),
    ([0.03] * 6, [0.7] * 7),
    ([0.03] * 5 + [float("nan")], [0.7] * 6),
    ([0.03] * 5 + [-0.01], [0.7] * 6),
    ([0.03] * 6, [0.7] * 5 + [0.0]),
])
def test_garbled_input(slopes, levels):
    with pytest.raises(ValueError):
        trim_law.period_table(25.0, slopes, levels)


def test_negative_period():
    with pytest.raises(ValueError):
        trim_law.period_table(-1.0, [0.03] * 6, [0.7] * 6)
