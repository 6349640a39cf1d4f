import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches import benchlib
import search_target
import trim_search

SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
LOOP_CYCLES = 256
TARGET_TICKS = search_target.target_ticks(LOOP_CYCLES)

# the first trial (code 16) runs long enough for four output edges at periods up to 30 ns;
# later runs are sized from the nearest code already simulated, whose ratio of unit
# counts has predicted the fourth edge within 4% over every corner and sample so far
FIRST_STOP_NS = 100.0
STOP_MARGIN = 1.12
RETRIES = 2


def stop_for(code, periods):
    return benchlib.stop_for(code, periods, FIRST_STOP_NS, 3, STOP_MARGIN)


def main():
    run = benchlib.Run()

    # search on the loop, each trial's code simulated at 27 C and 1.8 V in one ngspice
    # session, so the circuit is loaded once for all the trials
    loop = benchlib.LoopSession(run, vdd=SEARCH_VDD, temp=SEARCH_TEMP)

    def loop_period(code, periods):
        stop = stop_for(code, periods)
        for attempt in range(RETRIES + 1):
            try:
                return loop.free_run(code, stop)["period"]
            except benchlib.BenchError:
                if attempt == RETRIES:
                    raise
                stop *= 2.0

    seed = trim_search.run_seed()
    try:
        code, trials, periods = trim_search.search(loop_period, TARGET_TICKS, run.dir / "search", seed)
    finally:
        loop.close()
    neighbour, residual, resolution = trim_search.bracket(code, periods, TARGET_TICKS, LOOP_CYCLES)
    counts = dict(trials)

    # the found code held at this corner's supply and temperature
    final = benchlib.single_photon(run, code=code, name="trimmed")

    for index, (trial_code, ticks) in enumerate(trials):
        print(f"trial_{index}_code = {trial_code}")
        print(f"trial_{index}_ticks = {ticks}")
    for trial_code in sorted(periods):
        print(f"free_run_{trial_code}_ns = {periods[trial_code]:.4f}")
    print(f"phase_seed = {seed}")
    print(f"target_ticks = {TARGET_TICKS}")
    print(f"trim_code = {code}")
    print(f"found_ticks = {counts[code]}")
    print(f"neighbour_code = {neighbour}")
    print(f"neighbour_ticks = {counts[neighbour]}")
    print(f"search_residual_steps = {residual:.4f}")
    print(f"search_resolution_steps = {resolution:.4f}")
    print(f"search_residual_ratio = {residual / resolution:.4f}")
    print(f"dead_time_ns = {final['dead_time']:.4f}")


if __name__ == "__main__":
    benchlib.run_main(main, trim_search.SearchError)
