import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import benchlib, trim_search

SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
TARGET_NS = 20.0
CLOCK_NS = 20.0
LOOP_CYCLES = 256


def main():
    run = benchlib.Run()

    # search at 27 C and 1.8 V on this process and sample
    periods = benchlib.free_run_periods(run, list(range(32)), vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    untrimmed = benchlib.single_photon(run, vdd=SEARCH_VDD, temp=SEARCH_TEMP, name="untrimmed")
    offset = periods[benchlib.UNTRIMMED_CODE] - untrimmed["dead_time"]
    target = round(LOOP_CYCLES * (TARGET_NS + offset) / CLOCK_NS)
    code = trim_search.run_search(periods, target, run.dir / "search")

    # the found code held at this corner's supply and temperature
    final = benchlib.single_photon(run, code=code, name="trimmed")
    print(f"free_run_offset_ns = {offset:.4f}")
    print(f"target_ticks = {target}")
    print(f"trim_code = {code}")
    print(f"dead_time_ns = {final['dead_time']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, trim_search.SearchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
