from dataclasses import dataclass

import numpy as np

BITS = 5
CODES = 1 << BITS
BIT_CODES = [0] + [1 << bit for bit in range(BITS)]
COMPARATOR_CODES = BIT_CODES + [CODES - 1]
FIXED_STAGES = ("start", "schmitt", "latch", "recharge", "pulse", "injection")


@dataclass
class Blocks:
    """Block quantities of the pixel at one corner, in V and ns."""

    slope_zero: float
    slope_bits: tuple
    level_zero: float
    level_bits: tuple
    comparator_fixed: float
    comparator_level: float
    comparator_overdrive: float
    start: float
    schmitt: float
    latch: float
    recharge: float
    pulse: float
    injection: float
    detection: float
    jitter: float = 0.0


def bit_set(code, bit):
    return code >> bit & 1


def slope(blocks, code):
    """Ramp slope S(k): the base units and every unit group that the code switches in."""
    return blocks.slope_zero + sum(blocks.slope_bits[bit] for bit in range(BITS) if bit_set(code, bit))


def level(blocks, code):
    """Trip level V(k): the reference units that the code leaves on VREF."""
    return blocks.level_zero + sum(blocks.level_bits[bit] for bit in range(BITS) if bit_set(code, bit))


def comparator_delay(blocks, ramp_slope, trip_level):
    """Delay after the ramp's crossing, t_c = t_0 + a V + V_od / S.

    The ramp must first give the comparator its overdrive V_od, and the input pair's
    speed follows its common-mode level, the trip level V.
    """
    return blocks.comparator_fixed + blocks.comparator_level * trip_level + blocks.comparator_overdrive / ramp_slope


def hold_off(blocks, code):
    """Ramp to the trip level and the comparator behind it, V(k) / S(k) + t_c(S(k))."""
    ramp_slope, trip_level = slope(blocks, code), level(blocks, code)
    return trip_level / ramp_slope + comparator_delay(blocks, ramp_slope, trip_level)


def dead_time(blocks, code):
    """Avalanche onset to re-arm, D(k)."""
    return (blocks.detection + blocks.start + hold_off(blocks, code) + blocks.schmitt + blocks.latch
            + blocks.recharge + blocks.pulse)


def period(blocks, code):
    """Free-run period P(k): one loop from OUT to OUT, the injection in place of the photon's detection."""
    return dead_time(blocks, code) - blocks.detection + blocks.injection


def trim_steps(blocks, untrimmed_code):
    """Dead time lost at each code step, D(k) - D(k + 1), as a share of D at the untrimmed code, in %."""
    times = np.array([dead_time(blocks, code) for code in range(CODES)])
    return 100.0 * -np.diff(times) / times[untrimmed_code]


def bit_units(increments):
    """Each bit's increment in units of the mean unit that all five bits give together."""
    increments = np.asarray(increments, dtype=float)
    if increments.shape != (BITS,) or not np.all(np.isfinite(increments)):
        raise ValueError(f"expected {BITS} finite increments, got {increments}")
    unit = increments.sum() / (CODES - 1)
    if unit == 0:
        raise ValueError("the bits add up to nothing")
    return increments / unit


def bit_errors(blocks):
    """Distance of every bit's slope and level increment from its nominal count of 1, 2, 4, 8 and 16 units."""
    nominal = np.array([1 << bit for bit in range(BITS)], dtype=float)
    return {"slope": bit_units(blocks.slope_bits) - nominal, "level": bit_units(blocks.level_bits) - nominal}


def fit_comparator(slopes, levels, delays):
    """t_0, a and V_od of t_c = t_0 + a V + V_od / S by least squares over the bit runs."""
    slopes, levels, delays = (np.asarray(values, dtype=float) for values in (slopes, levels, delays))
    if not slopes.shape == levels.shape == delays.shape or slopes.ndim != 1 or slopes.size < 3:
        raise ValueError("need at least three runs, each with a slope, a level and a delay")
    if np.any(slopes <= 0) or not np.all(np.isfinite(np.concatenate([slopes, levels, delays]))):
        raise ValueError("slopes must be positive and every value finite")
    matrix = np.vstack([np.ones_like(slopes), levels, 1.0 / slopes]).T
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("the runs do not separate the level term from the slope term")
    (fixed, per_volt, overdrive), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    return float(fixed), float(per_volt), float(overdrive)


def from_bit_runs(loops, detection, jitter=0.0):
    """Blocks from free runs at codes 0, 1, 2, 4, 8, 16 and 31, each a dict of loop stages with its slope and level.

    Slope and level add up over the single bits. The comparator's law is fitted over all
    seven runs, code 31 included, since its level term must not be taken beyond the
    levels it was fitted at.
    """
    missing = [code for code in COMPARATOR_CODES if code not in loops]
    if missing:
        raise ValueError(f"no free run at codes {missing}")
    zero = loops[0]
    runs = [loops[code] for code in BIT_CODES]
    compared = [loops[code] for code in COMPARATOR_CODES]
    fixed, per_volt, overdrive = fit_comparator([run["slope"] for run in compared], [run["level"] for run in compared],
                                                [run["comparator"] for run in compared])
    stages = {name: float(np.mean([run[name] for run in runs])) for name in FIXED_STAGES}
    return Blocks(
        slope_zero=zero["slope"],
        slope_bits=tuple(loops[1 << bit]["slope"] - zero["slope"] for bit in range(BITS)),
        level_zero=zero["level"],
        level_bits=tuple(loops[1 << bit]["level"] - zero["level"] for bit in range(BITS)),
        comparator_fixed=fixed,
        comparator_level=per_volt,
        comparator_overdrive=overdrive,
        detection=detection,
        jitter=jitter,
        **stages,
    )
