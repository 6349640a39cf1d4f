import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, model_bench  # noqa: E402
from model import deadtime  # noqa: E402

UNIT_SLOPE = 0.00035
UNIT_LEVEL = -0.0092
STAGES = {"start": 0.62, "schmitt": 0.45, "latch": 0.49, "recharge": 0.30, "pulse": 0.90, "injection": 1.05}


def blocks():
    return deadtime.Blocks(slope_zero=80 * UNIT_SLOPE, slope_bits=tuple((1 << bit) * UNIT_SLOPE for bit in range(5)),
                           level_zero=0.658, level_bits=tuple((1 << bit) * UNIT_LEVEL for bit in range(5)),
                           comparator_fixed=-1.9, comparator_level=3.5, comparator_overdrive=0.015, detection=0.85,
                           **STAGES)


def loop_at(model, code, skew=0.0):
    slope = deadtime.slope(model, code) * (1.0 + skew)
    level = deadtime.level(model, code) * (1.0 - skew)
    stages = {name: value * (1.0 + skew) for name, value in STAGES.items()}
    return dict(stages, slope=slope, level=level, comparator=deadtime.comparator_delay(model, slope, level) + skew)


def test_the_bench_checks_six_codes_off_the_fit():
    unseen = model_bench.out_of_sample(model_bench.FITTED_CODES, model_bench.UNSEEN_CODES)
    assert model_bench.FITTED_CODES == [0, 1, 2, 4, 8, 16, 31]
    assert unseen == [3, 7, 11, 13, 21, 27]
    assert benchlib.UNTRIMMED_CODE in unseen


def test_no_parameter_is_fitted_on_the_unseen_codes():
    model = blocks()
    fitted = {code: loop_at(model, code) for code in model_bench.FITTED_CODES}
    garbled = {**fitted, **{code: loop_at(model, code, skew=0.3) for code in model_bench.UNSEEN_CODES}}
    assert deadtime.from_bit_runs(garbled, detection=0.85) == deadtime.from_bit_runs(fitted, detection=0.85)


def test_every_fitted_code_is_needed():
    model = blocks()
    for dropped in model_bench.FITTED_CODES:
        loops = {code: loop_at(model, code) for code in model_bench.FITTED_CODES if code != dropped}
        with pytest.raises(ValueError, match=str(dropped)):
            deadtime.from_bit_runs(loops, detection=0.85)


@pytest.mark.parametrize("wanted", [[3, 16, 21], [31], [], [3, 32], [-1, 7]])
def test_out_of_sample_refuses_fitted_empty_or_foreign_codes(wanted):
    with pytest.raises(ValueError):
        model_bench.out_of_sample(model_bench.FITTED_CODES, wanted)


def test_out_of_sample_sorts_and_merges():
    assert model_bench.out_of_sample([0, 31], (27, 3, 27, 13)) == [3, 13, 27]


@pytest.mark.parametrize("model_periods, expected", [({3: 10.3, 7: 9.6}, 4.0), ({3: 9.6, 7: 10.3}, 4.0),
                                                     ({3: 10.4, 7: 9.7}, 4.0), ({3: 9.7, 7: 10.4}, 4.0)])
def test_worst_error_takes_the_largest_distance_either_way(model_periods, expected):
    free_periods = {3: 10.0, 7: 10.0}
    assert model_bench.worst_error(model_periods, free_periods, [3, 7]) == pytest.approx(expected, rel=1e-9)
    assert model_bench.worst_error(model_periods, free_periods, [7, 3]) == pytest.approx(expected, rel=1e-9)


def test_worst_error_keeps_to_its_codes():
    model_periods = {3: 20.2, 16: 22.0}
    free_periods = {3: 20.0, 16: 20.0}
    assert model_bench.worst_error(model_periods, free_periods, [3]) == pytest.approx(1.0, rel=1e-9)
    assert model_bench.worst_error(model_periods, free_periods, [16]) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("model_periods, free_periods, codes", [
    ({3: 10.0}, {3: 10.0, 7: 10.0}, [3, 7]),
    ({3: 10.0, 7: 10.0}, {3: 10.0}, [3, 7]),
    ({3: 10.0}, {3: float("nan")}, [3]),
    ({3: float("inf")}, {3: 10.0}, [3]),
    ({3: 10.0}, {3: 0.0}, [3]),
    ({3: -10.0}, {3: 10.0}, [3]),
    ({3: 10.0}, {3: 10.0}, []),
])
def test_worst_error_refuses_missing_or_garbled_periods(model_periods, free_periods, codes):
    with pytest.raises(ValueError):
        model_bench.worst_error(model_periods, free_periods, codes)


def test_each_free_run_is_sized_from_the_code_before():
    model = blocks()
    order = model_bench.run_order(model_bench.FITTED_CODES + model_bench.UNSEEN_CODES)
    assert order == sorted(set(model_bench.FITTED_CODES) | set(model_bench.UNSEEN_CODES), reverse=True)

    periods = {}
    for index, code in enumerate(order):
        stop = benchlib.stop_for(code, periods, model_bench.FIRST_STOP_NS, 2, model_bench.STOP_MARGIN)
        if periods:
            assert min(periods, key=lambda other: abs(other - code)) == order[index - 1]
        assert stop > 5.0 + 2.0 * deadtime.period(model, code)
        periods[code] = deadtime.period(model, code)
