import math
from pathlib import Path

import numpy as np


def read_wrdata(path, ncols):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays differ in shape")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _increasing(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError(f"{name} must be a list of finite times")
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{name} are not in time order")
    return times


def crossings(t, v, level, edge):
    t, v = _record(t, v)
    above = v >= level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def photon_train(seed, count=40, spacing=(5.0, 80.0), start=50.0):
    low, high = spacing
    if count < 1 or not 0 < low <= high:
        raise ValueError(f"bad train: count {count}, spacing {spacing}")
    gaps = np.random.default_rng(seed).uniform(low, high, count - 1)
    return start + np.concatenate(([0.0], np.cumsum(gaps)))


def schedule(photons, dead_time, guard=2.0):
    if not dead_time > 0:
        raise ValueError(f"dead time must be positive, got {dead_time}")
    if not guard >= 0:
        raise ValueError(f"guard must not be negative, got {guard}")
    photons = _increasing(photons, "photons")

    times = []
    counted = []
    rearm = -math.inf
    delay = 0.0
    for photon in photons:
        # a move delays the rest of the train by the same amount, so order and spacing are kept
        time = photon + delay
        if abs(time - rearm) <= guard:
            moved = rearm + guard + 0.5
            delay += moved - time
            time = moved

        armed = time >= rearm
        if armed:
            rearm = time + dead_time
        times.append(time)
        counted.append(armed)

    return np.array(times), np.array(counted, dtype=bool)


def count_errors(times, counted, out_edges, latency=(0.0, 3.0)):
    times = _increasing(times, "photons")
    counted = np.asarray(counted, dtype=bool)
    edges = _increasing(out_edges, "edges")
    early, late = latency
    if counted.shape != times.shape:
        raise ValueError("photon times and counted flags differ in length")
    if not early < late:
        raise ValueError(f"bad latency window {latency}")
    # an edge inside two windows could not be given to one photon
    if np.any(np.diff(times) <= late - early):
        raise ValueError("photon windows overlap")

    mismatches = []
    claimed = np.zeros(edges.size, dtype=bool)
    for time, expected in zip(times, counted):
        inside = (edges >= time + early) & (edges <= time + late)
        claimed |= inside
        found = int(inside.sum())
        if found != int(expected):
            mismatches.append(f"photon at {time:.3f} ns: {int(expected)} edge expected, {found} found")

    for edge in edges[~claimed]:
        mismatches.append(f"stray edge at {edge:.3f} ns")

    return len(mismatches), mismatches


def trim_figures(periods, untrimmed_code):
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (32,):
        raise ValueError(f"expected 32 periods, got shape {periods.shape}")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("periods must be finite and positive")
    if untrimmed_code not in range(32):
        raise ValueError(f"untrimmed code {untrimmed_code} outside 0..31")

    base = periods[int(untrimmed_code)]
    steps = periods[:-1] - periods[1:]
    return {
        "step_max_pct": 100 * steps.max() / base,
        "step_min_pct": 100 * steps.min() / base,
        "span_pct": 100 * min(periods[0] / base - 1, 1 - periods[-1] / base),
    }


def period(edges, skip=1):
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")
    edges = _increasing(edges, "edges")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges left after skipping {skip}, need two")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def settle_time(t, v, final, tolerance, after):
    t, v = _record(t, v)
    band = tolerance * abs(final)
    if not band > 0:
        raise ValueError("tolerance and final value must give a band wider than zero")

    keep = t >= after
    if not keep.any():
        raise ValueError(f"record ends before {after}")
    t, v = t[keep], v[keep]

    excess = np.abs(v - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return after
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("waveform does not settle within the record")

    # band edge between the last sample outside and the first inside
    t0, t1 = t[last], t[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    return t0 + e0 * (t1 - t0) / (e0 - e1)


def mean(t, v, start, stop):
    t, v = _record(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start}..{stop} outside record {t[0]}..{t[-1]}")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return area / (stop - start)


def quench_delay(t, current, level, before):
    """Avalanche onset to the last fall of the diode current below level ahead of time before.

    An avalanche still running at before gives before less the onset, a lower bound.
    """
    t, current = _record(t, current)
    window = t <= before
    if window.sum() < 2:
        raise ValueError("no samples ahead of the end of the window")
    onsets = crossings(t[window], current[window], level, "rising")
    if onsets.size == 0:
        raise ValueError("the diode current never rises through the level")
    releases = crossings(t[window], current[window], level, "falling")
    releases = releases[releases > onsets[0]]
    if current[window][-1] >= level or releases.size == 0:
        return before - onsets[0]
    return releases[-1] - onsets[0]


def steady_value(t, v, window, lookback, tolerance):
    """Mean of the last window, checked against the window that ends lookback earlier."""
    t, v = _record(t, v)
    if not (window > 0 and lookback > 0 and tolerance > 0):
        raise ValueError("window, lookback and tolerance must be positive")
    end = t[-1]
    final = mean(t, v, end - window, end)
    earlier = mean(t, v, end - lookback - window, end - lookback)
    if abs(final - earlier) > tolerance * abs(final):
        raise ValueError(f"still moving at the end of the record: {earlier:.6g} then {final:.6g}")
    return final


def _condition(t, condition):
    t = np.asarray(t, dtype=float)
    condition = np.asarray(condition)
    if condition.dtype != bool or t.shape != condition.shape:
        raise ValueError("condition must be a boolean array shaped like time")
    _record(t, np.zeros_like(t))
    return t, condition


def held_from(t, condition, after):
    """First time at or after after from which condition holds to the end of the record."""
    t, condition = _condition(t, condition)
    keep = t >= after
    if not keep.any():
        raise ValueError(f"record ends before {after}")
    t, condition = t[keep], condition[keep]
    if not condition[-1]:
        raise ValueError("condition does not hold at the end of the record")
    failing = np.flatnonzero(~condition)
    return after if failing.size == 0 else t[failing[-1] + 1]


def time_where(t, condition, after):
    """Total time at or after after for which condition holds, sample by sample."""
    t, condition = _condition(t, condition)
    keep = t >= after
    if keep.sum() < 2:
        raise ValueError(f"fewer than two samples after {after}")
    t, condition = t[keep], condition[keep]
    return float(np.sum(np.diff(t)[condition[:-1]]))


LOW_SHARE = 0.2
HIGH_SHARE = 0.6
LOOP_SEGMENTS = ("start", "ramp", "comparator", "schmitt", "latch", "recharge", "pulse", "injection")


def _first_after(edges, after, before, label):
    found = edges[(edges > after) & (edges < before)]
    if not found.size:
        raise ValueError(f"no {label} between {after:.3f} and {before:.3f} ns")
    return found[0]


def loop_segments(t, out, ramp, reference, compare, trip, phase, recharge_b, vdd, skip=1):
    """Mean time of each stage of a free-running loop, in ns, with the ramp's slope and level.

    Each cycle runs from one OUT edge to the next: hold release to the ramp's start
    (its line through the 20% and 60% points of the trip level, taken back to zero),
    the ramp to the level along that line, the comparator (CMPB falling), the Schmitt
    trigger (TRIP rising), the phase latch (PHASE rising), the recharge switch (its
    gate falling), the recharge pulse (its gate rising, the re-arm) and the injection
    to the next OUT edge. The stages of a cycle add up to its period.
    """
    t, out = _record(t, out)
    signals = [_record(t, signal)[1] for signal in (ramp, reference, compare, trip, phase, recharge_b)]
    ramp, reference, compare, trip, phase, recharge_b = signals
    half = vdd / 2
    edges = crossings(t, out, half, "rising")
    if len(edges) < skip + 2:
        raise ValueError(f"{len(edges)} output edges, at least {skip + 2} needed for one whole cycle")
    level = mean(t, reference, edges[skip], edges[-1])
    # the comparator trips before the ramp reaches the level at high codes at ff_hot,
    # so the slope is taken well below it
    low = crossings(t, ramp, LOW_SHARE * level, "rising")
    high = crossings(t, ramp, HIGH_SHARE * level, "rising")
    compare_falls = crossings(t, compare, half, "falling")
    trip_rises = crossings(t, trip, half, "rising")
    phase_rises = crossings(t, phase, half, "rising")
    recharge_falls = crossings(t, recharge_b, half, "falling")
    recharge_rises = crossings(t, recharge_b, half, "rising")

    cycles = []
    for start, stop in zip(edges[skip:-1], edges[skip + 1:]):
        ramp_low = _first_after(low, start, stop, "ramp start")
        ramp_high = _first_after(high, ramp_low, stop, "ramp end")
        slope = (HIGH_SHARE - LOW_SHARE) * level / (ramp_high - ramp_low)
        zero = ramp_low - LOW_SHARE * level / slope
        crossing = zero + level / slope
        compared = _first_after(compare_falls, ramp_low, stop, "comparator edge")
        tripped = _first_after(trip_rises, compared, stop, "trip edge")
        latched = _first_after(phase_rises, tripped, stop, "phase edge")
        recharging = _first_after(recharge_falls, latched, stop, "recharge start")
        rearmed = _first_after(recharge_rises, recharging, stop, "re-arm")
        if zero <= start:
            raise ValueError(f"the ramp of the cycle at {start:.3f} ns starts before its OUT edge")
        stages = [zero - start, level / slope, compared - crossing, tripped - compared,
                  latched - tripped, recharging - latched, rearmed - recharging, stop - rearmed]
        cycles.append(stages)

    result = dict(zip(LOOP_SEGMENTS, np.mean(np.array(cycles), axis=0)))
    result["slope"] = level / result["ramp"]
    result["level"] = level
    result["period"] = float(np.mean(np.diff(edges[skip:])))
    result["cycles"] = len(cycles)
    return result
