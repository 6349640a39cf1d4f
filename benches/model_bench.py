import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure, search_target, trim_search
from model import deadtime

PROBES = ("v(out) v(xpix.xcore.ramp) v(xpix.xcore.vref) v(xpix.xcore.cmpb) v(xpix.xcore.trip) "
          "v(xpix.xcore.phase) v(xpix.xcore.xsense_rchb)")
CHECK_CODES = sorted({0, 15, 16, 31, benchlib.UNTRIMMED_CODE})

# one whole cycle after the first: the codes run from the shortest period up, each stop
# sized from the code before, and the first (code 31) holds periods up to 25 ns
FIRST_STOP_NS = 5.0 + 2.0 * 1.12 * 25.0
STOP_MARGIN = 1.12
RETRIES = 2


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


def main():
    run = benchlib.Run()
    loops = free_runs(run, sorted(set(deadtime.COMPARATOR_CODES) | set(CHECK_CODES), reverse=True))
    single = benchlib.single_photon(run)
    blocks = deadtime.from_bit_runs(loops, detection=single["detect"] - single["onset"])

    errors = {code: 100.0 * (deadtime.period(blocks, code) / loops[code]["period"] - 1.0) for code in CHECK_CODES}
    bits = deadtime.bit_errors(blocks)
    steps = deadtime.trim_steps(blocks, benchlib.UNTRIMMED_CODE)

    # the search logic on the model's periods at this corner's supply and temperature
    target = search_target.target_ticks(256)
    found, trials, _ = trim_search.search(lambda code, periods: deadtime.period(blocks, code), target, run.dir / "search")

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
    for code in CHECK_CODES:
        print(f"free_run_{code}_ns = {loops[code]['period']:.4f}")
        print(f"model_period_{code}_ns = {deadtime.period(blocks, code):.4f}")
    print(f"dead_time_ns = {single['dead_time']:.4f}")
    print(f"model_dead_time_ns = {deadtime.dead_time(blocks, benchlib.UNTRIMMED_CODE):.4f}")
    print(f"model_step_max_pct = {steps.max():.4f}")
    print(f"model_step_min_pct = {steps.min():.4f}")
    print(f"model_search_code = {found}")
    print(f"model_search_ticks = {dict(trials)[found]}")
    print(f"bit_error_units = {max(abs(bits['slope']).max(), abs(bits['level']).max()):.4f}")
    print(f"error_pct = {max(abs(value) for value in errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, trim_search.SearchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
