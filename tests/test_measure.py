import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import (  # noqa: E402
    count_errors,
    crossings,
    mean,
    period,
    photon_train,
    quench_delay,
    read_wrdata,
    schedule,
    settle_time,
    steady_value,
    held_from,
    time_where,
    trim_figures,
)

CASES = ROOT / "tests" / "cases"


# wrdata files

def test_read_wrdata_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt", 4)
    assert data.shape == (4, 4)
    assert data[2, 0] == pytest.approx(2e-9)
    assert data[3, 1] == pytest.approx(5e-3)
    assert data[1, 3] == pytest.approx(0.25)
    np.testing.assert_array_equal(data[:, 0], data[:, 2])

    falling = crossings(data[:, 0], data[:, 1], 0.9, "falling")
    assert falling == pytest.approx([2e-9])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt"])
def test_read_wrdata_bad_file_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, 4)


def test_read_wrdata_wrong_width_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_good.txt", 2)


def test_read_wrdata_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt", 4)


# crossings

def test_crossings_of_sine():
    t = np.linspace(0.0, 30.0, 3001)
    v = np.sin(2 * np.pi * t / 10.0)

    rising = crossings(t, v, 0.5, "rising")
    falling = crossings(t, v, 0.5, "falling")

    np.testing.assert_allclose(rising, [10 / 12, 10 / 12 + 10, 10 / 12 + 20], atol=1e-4)
    np.testing.assert_allclose(falling, [50 / 12, 50 / 12 + 10, 50 / 12 + 20], atol=1e-4)


def test_crossings_of_coarse_triangle():
    t = np.array([0.0, 1.0, 4.0, 5.0, 8.0])
    v = np.array([0.0, 0.3, 1.8, 1.2, 0.0])

    np.testing.assert_allclose(crossings(t, v, 0.9, "rising"), [2.2])
    np.testing.assert_allclose(crossings(t, v, 0.9, "falling"), [5.75])


def test_crossings_bad_input_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rising")
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rising")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rising")
    with pytest.raises(ValueError):
        crossings([0.0], [1.0], 0.5, "falling")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# photon train

def test_photon_train_is_reproducible_and_in_range():
    train = photon_train(11)
    assert train.size == 40
    assert train[0] == 50.0
    gaps = np.diff(train)
    assert gaps.min() >= 5.0 and gaps.max() <= 80.0
    np.testing.assert_array_equal(train, photon_train(11))
    assert not np.array_equal(train, photon_train(12))


def test_photon_train_mean_spacing():
    gaps = np.diff(photon_train(3, count=4001))
    assert gaps.mean() == pytest.approx(42.5, abs=1.0)


# schedule and count errors

HAND_TRAIN = [0.0, 10.0, 25.0, 46.0, 60.0, 66.5, 85.0, 100.0, 115.0]
HAND_TIMES = [0.0, 10.0, 25.0, 47.5, 61.5, 70.0, 92.5, 107.5, 122.5]
HAND_COUNTED = [True, False, True, True, False, True, True, False, True]


def test_schedule_hand_train():
    times, counted = schedule(HAND_TRAIN, 20.0)
    np.testing.assert_allclose(times, HAND_TIMES)
    np.testing.assert_array_equal(counted, HAND_COUNTED)


def test_schedule_leaves_clear_train_alone():
    times, counted = schedule([0.0, 5.0, 30.0, 52.0], 20.0)
    np.testing.assert_allclose(times, [0.0, 5.0, 30.0, 52.5])
    np.testing.assert_array_equal(counted, [True, False, True, True])


def test_schedule_bad_input_raises():
    with pytest.raises(ValueError):
        schedule(HAND_TRAIN, 0.0)
    with pytest.raises(ValueError):
        schedule(HAND_TRAIN, -20.0)
    with pytest.raises(ValueError):
        schedule([0.0, 30.0, 20.0], 20.0)


def clean_edges():
    return [time + 1.0 for time, hit in zip(HAND_TIMES, HAND_COUNTED) if hit]


def test_count_errors_clean():
    errors, mismatches = count_errors(HAND_TIMES, HAND_COUNTED, clean_edges())
    assert errors == 0
    assert mismatches == []


@pytest.mark.parametrize(
    "change, expected",
    [
        ("missing", 1),
        ("at_dead_photon", 1),
        ("in_dead_time", 1),
        ("stray", 1),
        ("doubled", 1),
        ("late", 2),
        ("missing_and_stray", 2),
    ],
)
def test_count_errors_faults(change, expected):
    edges = clean_edges()
    if change in ("missing", "missing_and_stray"):
        edges.remove(48.5)
    if change == "at_dead_photon":
        edges.append(11.0)
    if change == "in_dead_time":
        edges.append(15.0)
    if change in ("stray", "missing_and_stray"):
        edges.append(200.0)
    if change == "doubled":
        edges.append(27.5)
    if change == "late":
        edges[edges.index(71.0)] = 73.5

    errors, mismatches = count_errors(HAND_TIMES, HAND_COUNTED, sorted(edges))
    assert errors == expected
    assert len(mismatches) == expected


def test_count_errors_latency_window_edges():
    assert count_errors([10.0], [True], [10.0])[0] == 0
    assert count_errors([10.0], [True], [13.0])[0] == 0
    assert count_errors([10.0], [True], [9.9])[0] == 2
    assert count_errors([10.0], [True], [13.1])[0] == 2


def test_count_errors_bad_input_raises():
    with pytest.raises(ValueError):
        count_errors(HAND_TIMES, HAND_COUNTED[:-1], clean_edges())
    with pytest.raises(ValueError):
        count_errors([0.0, 2.0], [True, True], [1.0])
    with pytest.raises(ValueError):
        count_errors(HAND_TIMES, HAND_COUNTED, [5.0, 1.0])


# trim figures

def synthetic_periods():
    return 1.3 + 19.7 * 1.36 / (1 + 0.036 * np.arange(32))


def test_trim_figures_synthetic_table():
    periods = synthetic_periods()
    assert periods[0] == pytest.approx(28.09, abs=0.005)
    assert periods[1] == pytest.approx(27.16, abs=0.005)
    assert periods[10] == pytest.approx(21.0)

    figures = trim_figures(periods, 10)
    assert figures["step_max_pct"] == pytest.approx(4.43, abs=0.02)
    assert figures["step_min_pct"] == pytest.approx(1.04, abs=0.02)
    assert figures["span_pct"] == pytest.approx(33.52, abs=0.02)


def linear_periods(first_raise, second_raise):
    periods = 30.0 - 0.5 * np.arange(32)
    periods[5] += first_raise
    periods[20] += second_raise
    return periods


@pytest.mark.parametrize("first_raise, second_raise", [(0.6, 0.8), (0.8, 0.6)])
def test_trim_figures_picks_worst_inversion(first_raise, second_raise):
    figures = trim_figures(linear_periods(first_raise, second_raise), 10)
    assert figures["step_min_pct"] == pytest.approx(-1.2, abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(5.2, abs=0.01)
    assert figures["span_pct"] == pytest.approx(20.0, abs=0.01)


def test_trim_figures_bad_table_raises():
    periods = synthetic_periods()
    with pytest.raises(ValueError):
        trim_figures(periods[:31], 10)
    for bad in (-1.0, 0.0, np.nan, np.inf):
        broken = periods.copy()
        broken[7] = bad
        with pytest.raises(ValueError):
            trim_figures(broken, 10)
    with pytest.raises(ValueError):
        trim_figures(periods, 32)


# period

def test_period_skips_start_edge():
    edges = [0.0] + [3.0 + 21.5 * k for k in range(10)]
    assert period(edges) == pytest.approx(21.5)
    assert period(edges, skip=0) == pytest.approx(19.65)


def test_period_too_few_edges_raises():
    with pytest.raises(ValueError):
        period([0.0, 21.0])
    with pytest.raises(ValueError):
        period([])


# settle time and mean

def exponential():
    t = np.linspace(0.0, 20.0, 20001)
    return t, 1.8 * (1 - np.exp(-t / 2.0))


def test_settle_time_exponential():
    t, v = exponential()
    assert settle_time(t, v, 1.8, 0.02, 0.0) == pytest.approx(2.0 * np.log(50), abs=1e-3)
    assert settle_time(t, v, 1.8, 0.02, 10.0) == 10.0


def test_settle_time_takes_last_exit():
    t, v = exponential()
    glitch = (t >= 12.0) & (t <= 12.5)
    v[glitch] -= 0.1
    assert settle_time(t, v, 1.8, 0.02, 0.0) == pytest.approx(12.5, abs=1e-3)


def test_settle_time_unsettled_raises():
    t, v = exponential()
    short = t <= 5.0
    with pytest.raises(ValueError):
        settle_time(t[short], v[short], 1.8, 0.02, 0.0)
    with pytest.raises(ValueError):
        settle_time(t, v, 1.8, 0.02, 25.0)


def square_wave(cycles=4, edge=1e-3):
    corners = [(0.0, 0.0), (edge, 2.0), (2.5, 2.0), (2.5 + edge, 0.0)]
    t = [10.0 * n + x for n in range(cycles) for x, _ in corners] + [10.0 * cycles]
    v = [y for _ in range(cycles) for _, y in corners] + [0.0]
    return np.array(t), np.array(v)


def test_mean_square_wave():
    t, v = square_wave()
    assert mean(t, v, 0.0, 40.0) == pytest.approx(0.5, abs=1e-9)
    assert mean(t, v, 1.0, 6.0) == pytest.approx(0.6002, abs=1e-9)
    assert mean(t, v, 11.0, 12.0) == pytest.approx(2.0, abs=1e-9)


def test_mean_window_outside_record_raises():
    t, v = square_wave()
    with pytest.raises(ValueError):
        mean(t, v, -1.0, 10.0)
    with pytest.raises(ValueError):
        mean(t, v, 30.0, 41.0)
    with pytest.raises(ValueError):
        mean(t, v, 5.0, 5.0)


# quench delay

def _avalanche(bursts, stop=40.0):
    t = np.linspace(0.0, stop, 4001)
    current = np.full_like(t, 1e-9)
    for start, end in bursts:
        current[(t >= start) & (t < end)] = 1e-3
    return t, current


def test_quench_delay_single_burst():
    t, current = _avalanche([(2.0, 2.6)])
    assert quench_delay(t, current, 10e-6, 30.0) == pytest.approx(0.6, abs=0.02)


def test_quench_delay_takes_the_last_release():
    t, current = _avalanche([(2.0, 2.6), (12.0, 12.3)])
    assert quench_delay(t, current, 10e-6, 30.0) == pytest.approx(10.3, abs=0.02)


def test_quench_delay_ignores_current_after_the_window():
    t, current = _avalanche([(2.0, 2.6), (32.0, 33.0)])
    assert quench_delay(t, current, 10e-6, 30.0) == pytest.approx(0.6, abs=0.02)


def test_quench_delay_unquenched_is_a_lower_bound():
    t, current = _avalanche([(2.0, 35.0)])
    assert quench_delay(t, current, 10e-6, 30.0) == pytest.approx(28.0, abs=0.02)


def test_quench_delay_without_onset_raises():
    t, current = _avalanche([])
    with pytest.raises(ValueError):
        quench_delay(t, current, 10e-6, 30.0)


# steady value, held conditions

def test_steady_value_of_settled_exponential():
    t, v = exponential()
    assert steady_value(t, v, 1.0, 5.0, 1e-3) == pytest.approx(1.8, rel=1e-4)


def test_steady_value_still_moving_raises():
    t = np.linspace(0.0, 40.0, 4001)
    v = 0.74 * (1 + 0.013 * np.exp(-t / 20.0))
    with pytest.raises(ValueError):
        steady_value(t, v, 1.0, 10.0, 1e-3)
    with pytest.raises(ValueError):
        steady_value(t, v, 1.0, 50.0, 1e-3)
    with pytest.raises(ValueError):
        steady_value(t, v[:-1], 1.0, 10.0, 1e-3)


def test_held_from_takes_the_last_entry():
    t = np.arange(0.0, 20.0, 0.5)
    condition = (t < 3.0) | (t >= 12.0)
    assert held_from(t, condition, 0.0) == pytest.approx(12.0)
    assert held_from(t, condition, 13.0) == pytest.approx(13.0)
    assert held_from(t, t >= 6.0, 2.0) == pytest.approx(6.0)


def test_held_from_bad_input_raises():
    t = np.arange(0.0, 20.0, 0.5)
    with pytest.raises(ValueError):
        held_from(t, t < 12.0, 0.0)
    with pytest.raises(ValueError):
        held_from(t, t > 1.0, 25.0)
    with pytest.raises(ValueError):
        held_from(t, (t > 1.0).astype(float), 0.0)
    with pytest.raises(ValueError):
        held_from(t[:-1], t > 1.0, 0.0)


def test_time_where_counts_both_windows():
    t = np.arange(0.0, 20.0, 0.5)
    condition = ((t >= 2.0) & (t < 4.0)) | ((t >= 10.0) & (t < 16.0))
    assert time_where(t, condition, 0.0) == pytest.approx(8.0)
    assert time_where(t, condition, 11.0) == pytest.approx(5.0)
    assert time_where(t, np.zeros_like(t, dtype=bool), 0.0) == 0.0


def test_time_where_bad_input_raises():
    t = np.arange(0.0, 20.0, 0.5)
    with pytest.raises(ValueError):
        time_where(t, t > 1.0, 19.9)
    with pytest.raises(ValueError):
        time_where(t, t, 0.0)
