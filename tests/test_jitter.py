import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import jitter  # noqa: E402
from benches.jitter import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
FREQ = np.geomspace(1.0, 1e10, 101)


# raw files, written here in ngspice's ascii and binary raw forms

ASCII_HEAD = """Title: jitter case
Date: Thu Dec 24 12:00:00  2026
Plotname: Transient Analysis
Flags: {flags}
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(xpix.xcore.ramp)\tvoltage
\t2\tv(xpix.xcore.xhold.#dbody)\tvoltage
\t3\ti(vhold)\tcurrent
Values:
"""
ASCII_POINTS = [[0.0, 0.01, 0.70, 1.30e-5], [1e-9, 0.04, 0.71, 1.31e-5], [2e-9, 0.07, 0.72, 1.32e-5]]
BINARY_HEAD = """Title: jitter case
Date: Thu Dec 24 12:00:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Binary:
"""
BINARY_POINTS = [1.0, 2e-6, 1.6e-3, 10.0, 1e-6, 8e-4]


def ascii_raw(tmp_path, kind="good"):
    lines = []
    for index, point in enumerate(ASCII_POINTS):
        values = [f"{value:.15e}" for value in point]
        if kind == "garbled" and index == 1:
            values[1] = "four"
        lines.append(f" {index}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    if kind == "short":
        lines.pop()
    path = tmp_path / "ascii.raw"
    path.write_text(ASCII_HEAD.format(flags="complex" if kind == "complex" else "real") + "\n".join(lines) + "\n")
    return path


def binary_raw(tmp_path, count=len(BINARY_POINTS)):
    path = tmp_path / "binary.raw"
    path.write_bytes(BINARY_HEAD.encode() + struct.pack(f"<{count}d", *BINARY_POINTS[:count]))
    return path


def test_ascii_raw_is_read(tmp_path):
    names, values = jitter.read_raw(ascii_raw(tmp_path))
    assert names == ["time", "v(xpix.xcore.ramp)", "v(xpix.xcore.xhold.#dbody)", "i(vhold)"]
    assert values.shape == (3, 4)
    assert values[1, 0] == pytest.approx(1e-9)
    assert values[2, 1] == pytest.approx(0.07)
    assert values[0, 3] == pytest.approx(1.3e-5)


def test_binary_raw_is_read(tmp_path):
    names, values = jitter.read_raw(binary_raw(tmp_path))
    assert names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    np.testing.assert_allclose(values, [[1.0, 2e-6, 1.6e-3], [10.0, 1e-6, 8e-4]])


@pytest.mark.parametrize("kind", ["garbled", "short", "complex"])
def test_bad_ascii_raw_fails(tmp_path, kind):
    with pytest.raises(NoiseError):
        jitter.read_raw(ascii_raw(tmp_path, kind))


def test_truncated_binary_raw_fails(tmp_path):
    with pytest.raises(NoiseError):
        jitter.read_raw(binary_raw(tmp_path, count=5))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.read_raw(tmp_path / "no_such.raw")


def test_node_voltages_leave_out_model_nodes_and_currents(tmp_path):
    names, values = jitter.read_raw(ascii_raw(tmp_path))
    assert jitter.node_voltages(names, values[2]) == {"xpix.xcore.ramp": pytest.approx(0.07)}


# integrals

def test_band_power_of_white_noise():
    assert jitter.band_power(FREQ, np.full(FREQ.size, 4e-18), 2e3, 5e5) == pytest.approx(4e-18 * (5e5 - 2e3), rel=1e-9)


def test_band_power_of_flicker_noise():
    power = jitter.band_power(FREQ, 3e-12 / FREQ, 1e3, 1e6)
    assert power == pytest.approx(3e-12 * math.log(1e3), rel=1e-9)


def test_band_power_of_rising_noise():
    assert jitter.band_power(FREQ, 2e-20 * FREQ, 10.0, 1e4) == pytest.approx(1e-20 * (1e8 - 1e2), rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (1e3, 2e10), (1e4, 1e3)])
def test_band_outside_the_sweep_fails(low, high):
    with pytest.raises(NoiseError):
        jitter.band_power(FREQ, np.ones(FREQ.size), low, high)


@pytest.mark.parametrize("bad", [-1.0, math.nan])
def test_negative_or_missing_density_fails(bad):
    psd = np.ones(FREQ.size)
    psd[40] = bad
    with pytest.raises(NoiseError):
        jitter.band_power(FREQ, psd, 1e3, 1e6)


def test_white_current_noise_over_a_window():
    # one-sided S over T gives a charge variance of S T / 2
    for window in (20e-9, 40e-9):
        variance = jitter.window_variance(FREQ, np.full(FREQ.size, 1e-24), window, 1.0)
        assert variance == pytest.approx(1e-24 * window / 2, rel=0.01)


def test_slow_current_noise_integrates_as_t_squared():
    # flat to 10 kHz and then falling as f^-8: the kernel is T^2 over all of it
    psd = np.where(FREQ <= 1e4, 1e-24, 1e-24 * (FREQ / 1e4) ** -8.0)
    window = 20e-9
    expected = 1e-24 * window ** 2 * (1e4 - 1.0 + 1e4 / 7)
    assert jitter.window_variance(FREQ, psd, window, 1.0) == pytest.approx(expected, rel=0.01)


def test_window_variance_needs_a_sweep_past_the_window():
    with pytest.raises(NoiseError):
        jitter.window_variance(FREQ[:60], np.ones(60), 20e-9, 1.0)


def test_noise_band_of_a_single_pole():
    gain = -800 / (1 + 1j * FREQ / 1e6)
    assert jitter.noise_band(FREQ, gain) == pytest.approx(math.pi / 2 * 1e6, rel=0.02)


def test_flat_band_ends_where_the_gain_falls_by_five_percent():
    gain = -800 / (1 + 1j * FREQ / 1e6)
    assert jitter.flat_band(FREQ, gain, 17e-9, 1e3) == pytest.approx(10 ** 5.5)
    assert jitter.flat_band(FREQ, gain, 1e-6, 1e3) == pytest.approx(5e4)
    assert jitter.flat_band(FREQ, gain, 17e-9, 1e6) is None


# contributions

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise.m.xpix.xcore.x1.msky130_fd_pr__nfet_01v8",
         "onoise.m.xpix.xcore.x1.msky130_fd_pr__nfet_01v8.id",
         "onoise.m.xpix.xcore.x1.msky130_fd_pr__nfet_01v8.1overf",
         "onoise_r.xpix.xcore.x0.x0.rbody",
         "onoise_r.xpix.xcore.x0.x0.rbody_thermal"]


def test_devices_are_taken_without_their_generators():
    values = np.arange(2 * len(NAMES), dtype=float).reshape(2, len(NAMES))
    devices = jitter.device_densities(NAMES, values)
    assert sorted(devices) == ["m.xpix.xcore.x1.msky130_fd_pr__nfet_01v8", "r.xpix.xcore.x0.x0.rbody"]
    np.testing.assert_array_equal(devices["r.xpix.xcore.x0.x0.rbody"], [6.0, 14.0])


def test_a_plot_without_devices_fails():
    with pytest.raises(NoiseError):
        jitter.device_densities(NAMES[:3], np.ones((2, 3)))


def test_contributions_that_add_up_pass():
    first, second = np.array([3.0, 1.0]), np.array([4.0, 2.0])
    total = np.sqrt(first ** 2 + second ** 2)
    assert jitter.check_contributions(total, {"a": first, "b": second}) == pytest.approx(0, abs=1e-12)


def test_the_worst_mismatch_is_taken_in_either_order():
    device = np.ones(2)
    assert jitter.check_contributions(np.sqrt([1 / 1.01, 1 / 1.015]), {"a": device}) == pytest.approx(0.015)
    assert jitter.check_contributions(np.sqrt([1 / 1.015, 1 / 1.01]), {"a": device}) == pytest.approx(0.015)


@pytest.mark.parametrize("devices", [
    {"a": np.array([3.0, 1.0])},                                  # a device missing, or one with negative noise
    {"a": np.array([3.0, 1.0]), "b": np.array([4.0, 2.0]), "c": np.array([3.0, 3.0])},
    {"a": np.array([3.0, 1.0]), "b": np.array([-4.0, 2.0])},
    {"a": np.array([3.0, math.nan]), "b": np.array([4.0, 2.0])},
    {"a": np.array([3.0]), "b": np.array([4.0, 2.0])},
])
def test_contributions_that_do_not_add_up_fail(devices):
    with pytest.raises(NoiseError):
        jitter.check_contributions(np.sqrt([25.0, 5.0]), devices)


def test_poly_resistors_are_found_at_every_level():
    text = (CASES / "jitter_netlist.spice").read_text()
    found = jitter.netlist_instances(text, "sky130_fd_pr__res_high_po", ("xpix", "snipad"))
    assert sorted(found) == ["xpix.xbias.xdiv.xrd", "xpix.xbias.xr1", "xpix.xcore.x0", "xpix.xcore.x1"]


def test_a_missing_top_subcircuit_fails():
    with pytest.raises(NoiseError):
        jitter.netlist_instances("* empty\n", "sky130_fd_pr__res_high_po", ("xpix", "snipad"))


def test_members_match_whole_instance_names():
    devices = {"r.xpix.xcore.x0.x0.rbody": 1, "r.xpix.xcore.x05.x0.rbody": 2, "m.xpix.xbias.xm1.mfet": 3}
    assert jitter.members(devices, ["xpix.xcore.x0"]) == ["r.xpix.xcore.x0.x0.rbody"]
    assert jitter.members(devices, ["xpix.xbias"]) == ["m.xpix.xbias.xm1.mfet"]


def test_devices_are_listed_largest_first(tmp_path):
    devices = {"small": np.array([1.0]), "large": np.array([3.0]), "silent": np.array([0.0])}
    path = tmp_path / "devices.txt"
    jitter.write_devices(path, lambda psd: float(psd[0]), devices, 10.0)
    assert [line.split()[1] for line in path.read_text().splitlines()] == ["large", "small"]
    assert float(path.read_text().split()[0]) == pytest.approx(0.9)


# transient approach

def approach_signals(compare_edge="falling", fall=25.3):
    t = np.arange(0.0, 40.0, 0.05)
    detect = np.where(t >= 5.5, VDD, 0.0)
    ramp = np.clip(0.03 * (t - 6.0), 0.0, None)
    step = np.clip((t - fall + 0.1) / 0.2, 0.0, 1.0)
    compare = VDD * (1 - step) if compare_edge == "falling" else VDD * step
    return t, ramp, compare, detect


def test_approach_finds_the_fall_and_the_sample_ahead_of_it():
    t, ramp, compare, detect = approach_signals()
    result = jitter.trip_approach(t, ramp, compare, detect, VDD, 5.0)
    assert result["fall"] == pytest.approx(25.3, abs=1e-6)
    assert result["detect"] == pytest.approx(5.475, abs=0.03)
    # CMPB leaves 0.9 VDD at 25.22 ns, so the sample ahead is the one at 25.20 ns
    assert t[result["index"]] == pytest.approx(25.2)
    assert result["ramp"] == pytest.approx(0.03 * 19.2)


def test_a_rising_cmpb_is_no_trip():
    with pytest.raises(NoiseError):
        jitter.trip_approach(*approach_signals(compare_edge="rising"), VDD, 5.0)


def test_approach_without_a_detection_fails():
    t, ramp, compare, _ = approach_signals()
    with pytest.raises(NoiseError):
        jitter.trip_approach(t, ramp, compare, np.zeros(t.size), VDD, 5.0)


def test_timing_of_a_known_ramp():
    t, ramp, _, _ = approach_signals()
    result = jitter.trip_timing(t, ramp, 5.5, 25.3, 0.54)
    assert result["slope"] == pytest.approx(0.03, rel=1e-6)
    assert result["delay"] == pytest.approx(1.3, abs=1e-6)
    assert result["ramp_time"] == pytest.approx(19.3, rel=1e-6)


def test_timing_follows_the_trip_level():
    t, ramp, _, _ = approach_signals()
    result = jitter.trip_timing(t, ramp, 5.5, 25.3, 0.27)
    assert result["slope"] == pytest.approx(0.03, rel=1e-6)
    assert result["delay"] == pytest.approx(10.3, abs=1e-6)
    assert result["ramp_time"] == pytest.approx(19.3, rel=1e-6)


def test_timing_with_cmpb_falling_ahead_of_the_level_fails():
    t, ramp, _, _ = approach_signals()
    with pytest.raises(NoiseError):
        jitter.trip_timing(t, ramp, 5.5, 20.0, 0.54)


def test_combination_gains():
    trip, charge = jitter.combination(-800.0, 18e-9, 0.03, 13.5e-6)
    assert trip == pytest.approx(-1 / 800)
    # T / C with C = I / slope = 450 fF
    assert charge == pytest.approx(18e-9 / 450e-15)


@pytest.mark.parametrize("args", [(800.0, 18e-9, 0.03, 13.5e-6), (-800.0, 18e-9, 0.03, -13.5e-6)])
def test_combination_with_a_sign_swapped_fails(args):
    with pytest.raises(NoiseError):
        jitter.combination(*args)


# trip search

def comparator(level, centre=0.5, width=0.0005, sign=1):
    compare = VDD / (1 + math.exp(sign * (level - centre) / width))
    return compare > 0.3 * VDD, compare


def test_trip_search_lands_in_the_window():
    calls = []

    def probe(level):
        calls.append(level)
        return comparator(level)

    level, compare = jitter.trip_search(probe, 0.3, 0.6, VDD)
    assert 0.35 * VDD <= compare <= 0.65 * VDD
    assert level == pytest.approx(0.5, abs=0.0004)
    assert len(calls) < 20


def test_trip_search_with_the_comparator_reversed_fails():
    with pytest.raises(NoiseError, match="already tripped"):
        jitter.trip_search(lambda level: comparator(level, sign=-1), 0.3, 0.6, VDD)


def test_trip_search_that_never_trips_fails():
    with pytest.raises(NoiseError, match="not tripped"):
        jitter.trip_search(lambda level: comparator(level, centre=0.7), 0.3, 0.6, VDD)


def test_trip_search_runs_a_bounded_number_of_steps():
    # a comparator that jumps from high to gone never lands in the window
    with pytest.raises(NoiseError, match="within 6 steps"):
        jitter.trip_search(lambda level: (level < 0.5, VDD), 0.3, 0.6, VDD, steps=6)


def hold_off_state(**changes):
    values = {"v(sense)": 0.002, "v(xpix.xcore.det)": VDD, "v(xpix.xcore.gateb)": 0.0,
              "v(xpix.xcore.trip)": 0.0, "v(xpix.xcore.phase)": 0.0, "i(vhold)": 1.3e-5}
    values.update(changes)
    return values


def test_hold_off_state_passes():
    jitter.check_hold_off(hold_off_state(), VDD)


@pytest.mark.parametrize("changes", [{"v(sense)": VDD}, {"v(xpix.xcore.det)": 0.0}, {"v(xpix.xcore.gateb)": VDD},
                                     {"v(xpix.xcore.trip)": VDD}, {"i(vhold)": -1.1e-3}])
def test_a_pixel_out_of_its_hold_off_fails(changes):
    with pytest.raises(NoiseError):
        jitter.check_hold_off(hold_off_state(**changes), VDD)
