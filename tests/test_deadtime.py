import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import deadtime  # noqa: E402

UNIT_SLOPE = 0.00035
UNIT_LEVEL = -0.0092
STAGES = {"start": 0.62, "schmitt": 0.45, "latch": 0.49, "recharge": 0.30, "pulse": 0.90, "injection": 1.05}


def blocks(**changes):
    values = dict(slope_zero=80 * UNIT_SLOPE, slope_bits=tuple((1 << bit) * UNIT_SLOPE for bit in range(5)),
                  level_zero=0.658, level_bits=tuple((1 << bit) * UNIT_LEVEL for bit in range(5)),
                  comparator_fixed=-1.9, comparator_level=3.5, comparator_overdrive=0.015, detection=0.85, **STAGES)
    values.update(changes)
    return deadtime.Blocks(**values)


def test_period_adds_the_stages_by_hand():
    model = blocks()
    slope = (80 + 13) * UNIT_SLOPE
    level = 0.658 + 13 * UNIT_LEVEL
    expected = level / slope + (-1.9 + 3.5 * level + 0.015 / slope) + sum(STAGES.values())
    assert deadtime.period(model, 13) == pytest.approx(expected, rel=1e-12)
    assert deadtime.dead_time(model, 13) == pytest.approx(expected - 1.05 + 0.85, rel=1e-12)


def test_slope_and_level_follow_the_code_bits():
    model = blocks()
    assert deadtime.slope(model, 0b10010) == pytest.approx((80 + 18) * UNIT_SLOPE)
    assert deadtime.level(model, 0b00001) == pytest.approx(0.658 + UNIT_LEVEL)
    assert deadtime.level(model, 0b10000) == pytest.approx(0.658 + 16 * UNIT_LEVEL)


def test_the_trim_steps_are_positive_and_fall_with_the_code():
    steps = deadtime.trim_steps(blocks(), 13)
    assert steps.shape == (31,)
    assert np.all(steps > 0)
    assert steps[0] > steps[-1]


def test_nominal_bits_have_no_error():
    errors = deadtime.bit_errors(blocks())
    assert np.allclose(errors["slope"], 0.0, atol=1e-12)
    assert np.allclose(errors["level"], 0.0, atol=1e-12)


def test_a_sixteen_group_one_unit_short_is_half_a_unit_off():
    short = tuple((1 << bit) * UNIT_SLOPE for bit in range(4)) + (15 * UNIT_SLOPE,)
    errors = deadtime.bit_errors(blocks(slope_bits=short))
    assert errors["slope"][4] == pytest.approx(15 * 31 / 30 - 16, abs=1e-9)
    assert abs(errors["slope"][4]) > 0.25
    assert np.argmax(abs(errors["slope"])) == 4
    assert np.allclose(errors["level"], 0.0, atol=1e-12)


def test_a_one_unit_bit_counted_as_two_is_caught_at_either_bit():
    doubled = (2 * UNIT_LEVEL,) + tuple((1 << bit) * UNIT_LEVEL for bit in range(1, 5))
    errors = deadtime.bit_errors(blocks(level_bits=doubled))
    assert errors["level"][0] == pytest.approx(2 * 31 / 32 - 1, abs=1e-9)


@pytest.mark.parametrize("increments", [[1, 2, 4, 8], [1, 2, 4, 8, float("nan")], [1, -1, 0, 0, 0]])
def test_bit_units_refuse_a_short_garbled_or_empty_list(increments):
    with pytest.raises(ValueError):
        deadtime.bit_units(increments)


SLOPES = [0.0278, 0.0282, 0.0285, 0.0292, 0.0306, 0.0333]
LEVELS = [0.658, 0.649, 0.640, 0.621, 0.585, 0.511]


def test_comparator_fit_recovers_its_law():
    slopes, levels = np.array(SLOPES), np.array(LEVELS)
    fixed, per_volt, overdrive = deadtime.fit_comparator(slopes, levels, -1.9 + 3.5 * levels + 0.015 / slopes)
    assert fixed == pytest.approx(-1.9, abs=1e-6)
    assert per_volt == pytest.approx(3.5, rel=1e-6)
    assert overdrive == pytest.approx(0.015, rel=1e-6)


def test_comparator_fit_keeps_level_and_slope_apart():
    slopes, levels = np.array(SLOPES), np.array(LEVELS)
    _, per_volt, overdrive = deadtime.fit_comparator(slopes, levels, 0.05 / slopes)
    assert per_volt == pytest.approx(0.0, abs=1e-6)
    assert overdrive == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("slopes, levels, delays", [
    ([0.03, 0.03, 0.03], [0.6, 0.6, 0.6], [1.0, 1.1, 1.2]),
    ([0.03, 0.031], [0.6, 0.59], [1.0, 0.9]),
    ([0.03, -0.02, 0.031], [0.6, 0.59, 0.58], [1, 2, 3]),
    ([0.03, 0.031, 0.032], [0.6, float("nan"), 0.58], [1, 2, 3]),
])
def test_comparator_fit_refuses_what_defines_no_law(slopes, levels, delays):
    with pytest.raises(ValueError):
        deadtime.fit_comparator(slopes, levels, delays)


def loops_of(model):
    loops = {}
    for code in deadtime.COMPARATOR_CODES:
        slope = deadtime.slope(model, code)
        level = deadtime.level(model, code)
        loops[code] = dict(STAGES, slope=slope, level=level, comparator=deadtime.comparator_delay(model, slope, level))
    return loops


def test_blocks_from_bit_runs_give_back_the_model():
    model = blocks()
    rebuilt = deadtime.from_bit_runs(loops_of(model), detection=0.85)
    for code in range(32):
        assert deadtime.period(rebuilt, code) == pytest.approx(deadtime.period(model, code), rel=1e-9)


def test_a_missing_bit_run_fails():
    loops = loops_of(blocks())
    del loops[8]
    with pytest.raises(ValueError, match="8"):
        deadtime.from_bit_runs(loops, detection=0.85)
