import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import benchlib, measure


def main():
    run = benchlib.Run()
    periods = benchlib.free_run_periods(run, list(range(32)))

    # dead time at each code: the free-run period less the offset that a single
    # photon shows at the untrimmed code
    untrimmed = benchlib.single_photon(run)
    offset = periods[benchlib.UNTRIMMED_CODE] - untrimmed["dead_time"]
    dead_times = [value - offset for value in periods]
    figures = measure.trim_figures(dead_times, benchlib.UNTRIMMED_CODE)
    for code, value in enumerate(periods):
        print(f"period_{code}_ns = {value:.4f}")
    print(f"free_run_offset_ns = {offset:.4f}")
    print(f"dead_time_untrimmed_ns = {untrimmed['dead_time']:.4f}")
    for name in ("step_max_pct", "step_min_pct", "span_pct"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
