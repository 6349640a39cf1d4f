import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import LOOP_SEGMENTS, loop_segments  # noqa: E402

VDD = 1.8
EDGE_NS = 0.05
STAGES = {"start": 0.6, "ramp": 16.0, "comparator": 1.2, "schmitt": 0.45, "latch": 0.5,
          "recharge": 0.3, "pulse": 0.9, "injection": 1.05}
LEVEL = 0.55


def step(t, times, rising_first):
    """Logic waveform with an edge of EDGE_NS at each time, alternating from the first edge's sense."""
    wave = np.zeros_like(t) if rising_first else np.full_like(t, VDD)
    for number, when in enumerate(times):
        rising = (number % 2 == 0) == rising_first
        ramp = np.clip((t - when) / EDGE_NS + 0.5, 0.0, 1.0) * VDD
        wave = np.where(t >= when - EDGE_NS / 2, ramp if rising else VDD - ramp, wave)
    return wave


def loop(stages=STAGES, cycles=4):
    period = sum(stages.values())
    t = np.arange(0.0, 3.0 + cycles * period + 2.0, 0.002)
    events = {name: [] for name in ("out", "compare", "trip", "phase", "recharge")}
    ramp = np.zeros_like(t)
    slope = LEVEL / stages["ramp"]
    for cycle in range(cycles):
        out = 3.0 + cycle * period
        zero = out + stages["start"]
        compared = zero + stages["ramp"] + stages["comparator"]
        tripped = compared + stages["schmitt"]
        latched = tripped + stages["latch"]
        recharging = latched + stages["recharge"]
        rearmed = recharging + stages["pulse"]
        events["out"] += [out, out + 5.0]
        events["compare"] += [compared, rearmed]
        events["trip"] += [tripped, rearmed + 0.2]
        events["phase"] += [latched, rearmed + 0.3]
        events["recharge"] += [recharging, rearmed]
        running = (t >= zero) & (t < rearmed)
        ramp = np.where(running, (t - zero) * slope, ramp)
    waves = {
        "out": step(t, events["out"], True),
        "compare": step(t, events["compare"], False),
        "trip": step(t, events["trip"], True),
        "phase": step(t, events["phase"], True),
        "recharge": step(t, events["recharge"], False),
    }
    return t, waves, ramp


def measure_loop(t, waves, ramp, reference=LEVEL):
    return loop_segments(t, waves["out"], ramp, np.full_like(t, reference), waves["compare"],
                         waves["trip"], waves["phase"], waves["recharge"], VDD)


def test_every_stage_of_a_known_loop():
    result = measure_loop(*loop())
    for name in LOOP_SEGMENTS:
        assert result[name] == pytest.approx(STAGES[name], abs=2e-3), name
    assert result["slope"] == pytest.approx(LEVEL / STAGES["ramp"], rel=1e-3)
    assert result["level"] == pytest.approx(LEVEL, rel=1e-6)
    assert result["period"] == pytest.approx(sum(STAGES.values()), abs=1e-3)
    assert sum(result[name] for name in LOOP_SEGMENTS) == pytest.approx(result["period"], abs=1e-9)


def test_a_ramp_twice_as_steep_takes_half_the_time():
    stages = dict(STAGES, ramp=8.0)
    result = measure_loop(*loop(stages))
    assert result["ramp"] == pytest.approx(8.0, abs=2e-3)
    assert result["comparator"] == pytest.approx(STAGES["comparator"], abs=2e-3)


def test_unequal_comparator_and_schmitt_are_not_swapped():
    stages = dict(STAGES, comparator=2.0, schmitt=0.3)
    result = measure_loop(*loop(stages))
    assert result["comparator"] == pytest.approx(2.0, abs=2e-3)
    assert result["schmitt"] == pytest.approx(0.3, abs=2e-3)


def test_a_comparator_that_rises_fails():
    t, waves, ramp = loop()
    waves["compare"] = VDD - waves["compare"]
    with pytest.raises(ValueError):
        measure_loop(t, waves, ramp)


def test_a_missing_recharge_fails():
    t, waves, ramp = loop()
    waves["recharge"] = np.full_like(t, VDD)
    with pytest.raises(ValueError, match="recharge"):
        measure_loop(t, waves, ramp)


def test_a_ramp_that_never_reaches_the_level_fails():
    t, waves, ramp = loop()
    with pytest.raises(ValueError, match="ramp"):
        measure_loop(t, waves, ramp, reference=3 * LEVEL)


def test_one_output_edge_is_not_a_cycle():
    t, waves, ramp = loop(cycles=1)
    with pytest.raises(ValueError, match="output edges"):
        measure_loop(t, waves, ramp)


def test_a_garbled_sample_fails():
    t, waves, ramp = loop()
    ramp = ramp.copy()
    ramp[100] = np.nan
    with pytest.raises(ValueError):
        measure_loop(t, waves, ramp)
