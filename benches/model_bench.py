import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure, search_target, trim_search
from model import deadtime

PROBES = ("v(out) v(xpix.xcore.ramp) v(xpix.xcore.vref) v(xpix.xcore.cmpb) v(xpix.xcore.trip) "
          "v(xpix.xcore.phase) v(xpix.xcore.rchb)")
FITTED_CODES = sorted(set(deadtime.BIT_CODES) | set(deadtime.COMPARATOR_CODES))
# the photon's detection is taken at the untrimmed code, but P(k) puts the injection in
# its place, so that code stays out of sample for the period.
UNSEEN_CODES = [3, 7, 11, benchlib.UNTRIMMED_CODE, 21, 27]

# one whole cycle after the first: the codes run from the shortest period up, each stop
# sized from the code before, and the first (code 31) holds periods up to 25 ns
FIRST_STOP_NS = 5.0 + 2.0 * 1.12 * 25.0
STOP_MARGIN = 1.12
RETRIES = 2


def run_order(codes):
    """The codes from the shortest period up, so that the code before is always the nearest already run."""
    return sorted(set(codes), reverse=True)


def free_runs(run, codes):
    """Loop stages at each code, from free runs at the corner's supply and temperature."""
    session = benchlib.LoopSession(run, name="model", probes=PROBES)
    loops, periods = {}, {}
    try:
        for code in codes:
            stop = benchlib.stop_for(code, periods, FIRST_STOP_NS, 2, STOP_MARGIN)
            for attempt in range(RETRIES + 1):
                data = measure.read_wrdata(session.record(code, stop), 14)
                columns = [data[:, 2 * index + 1] for index in range(7)]
                try:
                    loops[code] = measure.loop_segments(data[:, 0] * 1e9, *columns, run.vdd)
                    break
                except ValueError:
                    if attempt == RETRIES:
                        raise
                    stop *= 2.0
            periods[code] = loops[code]["period"]
    finally:
        session.close()
    return loops


def out_of_sample(fitted, wanted):
    """The wanted codes, sorted, none of which any parameter of the model was fitted on."""
    fitted, wanted = set(fitted), set(wanted)
    if not wanted:
        raise ValueError("no codes to check the model at")
    outside = sorted(code for code in fitted | wanted if code not in range(deadtime.CODES))
    if outside:
        raise ValueError(f"codes {outside} are not trim codes")
    overlap = sorted(fitted & wanted)
    if overlap:
        raise ValueError(f"codes {overlap} are fitted on and cannot check the model")
    return sorted(wanted)


def worst_error(model_periods, free_periods, codes):
    """Largest distance of the model's period from the free run's over the codes, in %."""
    if not codes:
        raise ValueError("no codes to take the error over")
    errors = []
    for code in codes:
        if code not in model_periods or code not in free_periods:
            raise ValueError(f"no model or free-run period at code {code}")
        model, free = model_periods[code], free_periods[code]
        if not (np.isfinite(model) and np.isfinite(free) and model > 0 and free > 0):
            raise ValueError(f"code {code}: periods must be positive and finite, got {model} and {free}")
        errors.append(abs(100.0 * (model / free - 1.0)))
    return max(errors)


def main():
    run = benchlib.Run()
    unseen = out_of_sample(FITTED_CODES, UNSEEN_CODES)
    loops = free_runs(run, run_order(FITTED_CODES + unseen))
    single = benchlib.single_photon(run)
    blocks = deadtime.from_bit_runs(loops, detection=single["detect"] - single["onset"])

    free_periods = {code: loops[code]["period"] for code in loops}
    model_periods = {code: deadtime.period(blocks, code) for code in loops}
    bits = deadtime.bit_errors(blocks)
    steps = deadtime.trim_steps(blocks, benchlib.UNTRIMMED_CODE)

    # the search logic on the model's periods at this corner's supply and temperature
    target = search_target.target_ticks(256)
    seed = trim_search.run_seed()
    found, trials, _ = trim_search.search(lambda code, periods: deadtime.period(blocks, code), target,
                                          run.dir / "search", seed)

    print(f"slope_zero_v_per_ns = {blocks.slope_zero:.6f}")
    print(f"level_zero_v = {blocks.level_zero:.6f}")
    for bit in range(deadtime.BITS):
        print(f"slope_bit{bit}_units = {bits['slope'][bit] + (1 << bit):.4f}")
        print(f"level_bit{bit}_units = {bits['level'][bit] + (1 << bit):.4f}")
    print(f"comparator_fixed_ns = {blocks.comparator_fixed:.4f}")
    print(f"comparator_level_ns_per_v = {blocks.comparator_level:.4f}")
    print(f"comparator_overdrive_mv = {1e3 * blocks.comparator_overdrive:.3f}")
    for name in deadtime.FIXED_STAGES + ("detection",):
        print(f"{name}_ns = {getattr(blocks, name):.4f}")
    for code in FITTED_CODES + unseen:
        print(f"free_run_{code}_ns = {free_periods[code]:.4f}")
        print(f"model_period_{code}_ns = {model_periods[code]:.4f}")
    print(f"dead_time_ns = {single['dead_time']:.4f}")
    print(f"model_dead_time_ns = {deadtime.dead_time(blocks, benchlib.UNTRIMMED_CODE):.4f}")
    print(f"model_step_max_pct = {steps.max():.4f}")
    print(f"model_step_min_pct = {steps.min():.4f}")
    print(f"model_search_code = {found}")
    print(f"model_search_ticks = {dict(trials)[found]}")
    print(f"bit_error_units = {max(abs(bits['slope']).max(), abs(bits['level']).max()):.4f}")
    print(f"error_in_sample_pct = {worst_error(model_periods, free_periods, FITTED_CODES):.4f}")
    print(f"error_pct = {worst_error(model_periods, free_periods, unseen):.4f}")


if __name__ == "__main__":
    benchlib.run_main(main, trim_search.SearchError)
