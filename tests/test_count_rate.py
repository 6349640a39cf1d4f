import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import benchlib, count_rate as bench  # noqa: E402
from model import count_rate  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pixel(dead_time=20.0, window=1.0, restart=21.0, **options):
    return count_rate.Pixel(dead_time, window, restart, **options)


# non-paralysable law

def test_law_known_values():
    assert count_rate.counted_rate(50.0, 20.0) == pytest.approx(25.0)
    assert count_rate.counted_rate(10.0, 20.0) == pytest.approx(10.0 / 1.2)
    assert count_rate.law_loss(50.0, 20.0) == pytest.approx(0.5)
    assert count_rate.law_loss(1.0, 20.0) == pytest.approx(0.02 / 1.02)
    np.testing.assert_allclose(count_rate.counted_rate([1.0, 100.0], 10.0), [1 / 1.01, 50.0])


@pytest.mark.parametrize("rate, dead_time", [(10.0, 0.0), (10.0, -1.0), (0.0, 20.0), (-5.0, 20.0),
                                             (float("nan"), 20.0), (10.0, float("inf"))])
def test_law_bad_input_raises(rate, dead_time):
    with pytest.raises(ValueError):
        count_rate.counted_rate(rate, dead_time)


def test_supply_current():
    assert count_rate.supply_current(20.0, 28.0, 0.5) == pytest.approx(38.0)
    assert count_rate.supply_current(0.0, 28.0, 0.5) == pytest.approx(28.0)
    for idle, charge, rate in [(-1.0, 0.5, 1.0), (28.0, -0.5, 1.0), (28.0, 0.5, -1.0), (float("nan"), 0.5, 1.0)]:
        with pytest.raises(ValueError):
            count_rate.supply_current(rate, idle, charge)


def test_pixel_bad_parameters_raise():
    for values in [(0.0, 1.0, 21.0), (20.0, -0.1, 21.0), (20.0, 20.0, 21.0), (20.0, 1.0, 0.0)]:
        with pytest.raises(ValueError):
            count_rate.Pixel(*values)
    with pytest.raises(ValueError):
        pixel(jitter=-0.1)


# event model

def test_spacing_just_over_and_under_the_dead_time():
    over = count_rate.events([10.0, 30.01, 50.02], pixel(window=0.5))
    assert over.counted.tolist() == [True, True, True]
    np.testing.assert_allclose(over.rearms, [30.0, 50.01, 70.02])

    under = count_rate.events([10.0, 29.99, 30.01], pixel(window=0.0))
    assert under.outcomes.tolist() == ["armed", "lost", "armed"]
    np.testing.assert_allclose(under.rearms, [30.0, 50.01])

    # the window of the re-arm at 30 starts at 29.5
    window = count_rate.events([10.0, 29.4, 29.6], pixel(window=0.5))
    assert window.outcomes.tolist() == ["armed", "lost", "window"]
    assert window.counted.tolist() == [True, False, True]


def test_window_edges():
    found = count_rate.events([10.0, 29.0, 50.0 - 1e-9, 50.0, 72.0], pixel())
    # exactly at the window start the photon restarts, just ahead of it it is lost
    assert found.outcomes.tolist() == ["armed", "window", "lost", "window", "armed"]
    np.testing.assert_allclose(found.rearms, [30.0, 51.0, 72.0, 92.0])

    armed = count_rate.events([10.0, 30.0], pixel())
    assert armed.outcomes.tolist() == ["armed", "armed"]


def test_restart_runs_from_the_old_rearm_or_the_photon():
    early = count_rate.events([10.0, 29.2], pixel(restart=21.0))
    np.testing.assert_allclose(early.rearms, [30.0, 51.0])
    late = count_rate.events([10.0, 29.9], pixel(restart=19.5))
    np.testing.assert_allclose(late.rearms, [30.0, 49.9])
    assert count_rate.restarted_rearm(pixel(restart=21.0), 29.2, 30.0) == pytest.approx(51.0)
    assert count_rate.restarted_rearm(pixel(restart=19.5), 29.9, 30.0) == pytest.approx(49.9)


def test_window_photon_without_a_pulse_still_restarts():
    found = count_rate.events([10.0, 29.5, 51.5], pixel(window_counts=False))
    assert found.outcomes.tolist() == ["armed", "window", "armed"]
    assert found.counted.tolist() == [True, False, True]
    np.testing.assert_allclose(found.rearms, [30.0, 51.0, 71.5])


def test_jitter_is_seeded_and_has_its_sigma():
    photons = np.arange(2000) * 100.0
    first = count_rate.events(photons, pixel(jitter=0.5), seed=3)
    again = count_rate.events(photons, pixel(jitter=0.5), seed=3)
    other = count_rate.events(photons, pixel(jitter=0.5), seed=4)
    np.testing.assert_array_equal(first.rearms, again.rearms)
    assert not np.array_equal(first.rearms, other.rearms)
    shifts = first.rearms - photons - 20.0
    assert np.std(shifts) == pytest.approx(0.5, rel=0.08)
    assert abs(np.mean(shifts)) < 0.05


@pytest.mark.parametrize("photons", [[10.0, 5.0], [10.0, float("nan")], [[1.0, 2.0]]])
def test_events_bad_photons_raise(photons):
    with pytest.raises(ValueError):
        count_rate.events(photons, pixel())


# long records

def test_poisson_train():
    train = count_rate.poisson_train(20.0, 100_000, seed=1, start=5.0)
    assert train[0] > 5.0 and np.all(np.diff(train) > 0)
    assert np.mean(np.diff(train)) == pytest.approx(50.0, rel=0.01)
    np.testing.assert_array_equal(train, count_rate.poisson_train(20.0, 100_000, seed=1, start=5.0))
    with pytest.raises(ValueError):
        count_rate.poisson_train(0.0, 10, seed=1)
    with pytest.raises(ValueError):
        count_rate.poisson_train(10.0, 0, seed=1)


def test_record_without_a_window_follows_the_law():
    row = count_rate.record(50.0, pixel(window=0.0), photons=200_000, batches=10)
    assert row.law_loss == pytest.approx(0.5)
    assert abs(row.loss - 0.5) < 4 * row.loss_error
    assert 1e-4 < row.loss_error < 3e-3
    assert row.counted_rate == pytest.approx(50.0 * (1 - row.loss))
    assert row.window_share == 0.0 and row.photons == 200_000


def test_counted_window_lowers_the_loss():
    plain = count_rate.record(50.0, pixel(window=0.0), photons=100_000, batches=10)
    counted = count_rate.record(50.0, pixel(window=2.0, restart=22.0), photons=100_000, batches=10)
    silent = count_rate.record(50.0, pixel(window=2.0, restart=22.0, window_counts=False), photons=100_000, batches=10)
    assert counted.loss < plain.loss - 0.01
    assert silent.loss > plain.loss + 0.01
    assert counted.window_share == pytest.approx(silent.window_share)


def test_record_table():
    rows = [count_rate.Record(10.0, 8.0, 0.2, 0.0004, 0.21, 0.01, 1000)]
    lines = count_rate.record_table(rows, idle=28.0, charge=0.5).splitlines()
    assert lines[0].split() == list(count_rate.RECORD_COLUMNS)
    assert lines[1].split() == ["10", "1000", "8.0000", "20.000", "0.040", "21.000", "1.000", "32.000"]


def test_record_bad_batches_raise():
    with pytest.raises(ValueError):
        count_rate.record(10.0, pixel(), photons=100, batches=1)


# bench measurements

def test_photon_points_match_the_library_source():
    for photons in ([30.0], [30.0, 50.68861234, 82.55077777]):
        assert f"vph photon 0 pwl({bench.photon_points(photons)})" == benchlib.photon_source(photons)


def test_photon_points_merge_overlapping_pulses():
    points = bench.photon_points([10.0, 10.1, 40.0]).split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert times == [0.0, 10.0, 10.05, 10.25, 10.3, 40.0, 40.05, 40.15, 40.2]
    assert levels == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("photons", [[0.0], [10.0, 5.0], [float("nan")]])
def test_photon_points_bad_input_raises(photons):
    with pytest.raises(ValueError):
        bench.photon_points(photons)


def test_read_record_known_signal():
    record = bench.read_record(CASES / "rate_record_good.txt", 1.8)
    np.testing.assert_allclose(record["edges"], [2.5])
    np.testing.assert_allclose(record["recharges"], [4.5])
    np.testing.assert_allclose(record["rearms"], [5.5])
    assert record["current"][0] == pytest.approx(30.0)
    assert record["current"].max() == pytest.approx(130.0)


@pytest.mark.parametrize("name", ["rate_record_garbled.txt", "rate_record_times.txt"])
def test_read_record_bad_file_raises(name):
    with pytest.raises(ValueError):
        bench.read_record(CASES / name, 1.8)


def test_read_record_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        bench.read_record(CASES / "rate_record_none.txt", 1.8)


def test_supply_charge_known_signal():
    record = bench.read_record(CASES / "rate_record_good.txt", 1.8)
    assert bench.supply_charge(record["t"], record["current"], 30.0, 0.0, 10.0) == pytest.approx(0.1)
    assert bench.supply_charge(record["t"], record["current"], 30.0, 4.0, 5.0) == pytest.approx(0.05)
    assert bench.supply_charge(record["t"], record["current"], 40.0, 0.0, 10.0) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        bench.supply_charge(record["t"], record["current"], 30.0, 5.0, 4.0)


def test_assign_edges_armed_and_lost():
    counted, stray = bench.assign_edges([10.0, 11.0, 31.5], [10.7, 32.2], [])
    assert counted.tolist() == [True, False, True] and stray == []


def test_assign_edges_skips_a_lost_photon_ahead_of_the_recharge():
    # 39.0 was lost in the hold-off, the edge at 41.9 is the photon at 41.2
    counted, stray = bench.assign_edges([20.0, 39.0, 41.2], [20.7, 41.9], [40.0])
    assert counted.tolist() == [True, False, True] and stray == []


def test_assign_edges_window_photon():
    # a photon in the recharge window gives its edge after the re-arm at 41
    counted, _ = bench.assign_edges([20.0, 40.5, 41.1], [20.7, 41.6], [40.0])
    assert counted.tolist() == [True, True, False]
    counted, _ = bench.assign_edges([20.0, 39.85], [20.7, 41.6], [40.0])
    assert counted.tolist() == [True, True]


def test_assign_edges_latency_bounds_and_stray():
    counted, stray = bench.assign_edges([10.0, 20.0], [10.1, 24.0], [])
    assert counted.tolist() == [False, False]
    assert stray == [10.1, 24.0]
    counted, stray = bench.assign_edges([10.0], [10.7, 11.5], [])
    assert counted.tolist() == [True] and stray == [11.5]


@pytest.mark.parametrize("args", [([10.0, 5.0], [10.7], []), ([10.0], [float("nan")], []), ([10.0], [10.7], [3.0, 1.0])])
def test_assign_edges_bad_input_raises(args):
    with pytest.raises(ValueError):
        bench.assign_edges(*args)


def test_rearm_error_both_orders():
    assert bench.rearm_error([30.0, 60.0], [30.1, 60.3]) == pytest.approx(0.3)
    assert bench.rearm_error([30.0, 60.0], [30.3, 60.1]) == pytest.approx(0.3)
    assert bench.rearm_error([60.0], [59.8, 60.5]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        bench.rearm_error([], [30.0])


def test_nearest_both_sides():
    assert bench.nearest([10.0, 20.0], 14.0) == 10.0
    assert bench.nearest([10.0, 20.0], 16.0) == 20.0


def test_disagreements_name_the_boundary():
    model = count_rate.events([10.0, 30.05], pixel())
    # the transistors re-armed at 30.1, so the photon at 30.05 was lost there
    lines = bench.disagreements(np.array([10.0, 30.05]), model, pixel(), np.array([True, False]),
                                [29.2], [30.1])
    assert len(lines) == 1
    assert "photon 1 at 30.050 ns: model armed with 1 pulse, transistors 0 pulse" in lines[0]
    assert "+0.100 ns apart" in lines[0]
    assert bench.disagreements(np.array([10.0, 30.05]), model, pixel(), model.counted, [29.2], [30.1]) == []


def test_disagreements_window_start():
    # the model's window starts at 29.0, the transistors' at 29.1 less the photon's pulse
    model = count_rate.events([10.0, 28.95], pixel())
    lines = bench.disagreements(np.array([10.0, 28.95]), model, pixel(), np.array([True, True]), [29.1], [30.0])
    assert len(lines) == 1
    assert "model lost with 0 pulse, transistors 1 pulse" in lines[0]
    assert "between the window starts, transistors -0.100 ns from the model" in lines[0]


def test_fit_restart_known_points():
    photons = [50.4, 50.6, 50.8, 50.95, 51.1, 51.3, 51.5]
    rearms = [72.6, 72.55, 72.57, 72.56, 72.58, 72.7, 72.9]
    assert bench.fit_restart(photons, rearms, 50.5, 51.4) == pytest.approx(21.16)


def test_fit_restart_bad_points_raise():
    with pytest.raises(ValueError):
        bench.fit_restart([50.6, 50.8], [72.55, 72.75], 50.5, 51.4)
    with pytest.raises(ValueError):
        bench.fit_restart([50.6, 51.2], [72.55, 72.6], 50.5, 51.4)
    with pytest.raises(ValueError):
        bench.fit_restart([50.6, 50.8], [72.55], 50.5, 51.4)
    with pytest.raises(ValueError):
        bench.fit_restart([50.6, 50.8], [72.55, float("nan")], 50.5, 51.4)
