import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure
from benches.trim import SEARCH_TEMP, SEARCH_VDD, stop_for

# a free run long enough for 48 cycles at periods up to 30 ns, and the settled
# period taken from cycle 10 on
LONG_CYCLES = 48
LONGEST_PERIOD_NS = 30.0
SETTLED_FROM = 10


def cycle_periods(edges):
    """Period of each loop cycle, cycle n running from edge n - 1 to edge n."""
    if edges.size < SETTLED_FROM + 2:
        raise benchlib.BenchError(f"{edges.size} output edges, expected at least {SETTLED_FROM + 2}")
    return np.diff(edges)


def main():
    run = benchlib.Run()
    code = benchlib.whole_setting("code", 0, 31)
    loop = benchlib.LoopSession(run, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    try:
        data = measure.read_wrdata(loop.record(code, 5.0 + (LONG_CYCLES + 1) * LONGEST_PERIOD_NS), 6)
        edges = measure.crossings(data[:, 0] * 1e9, data[:, 1], SEARCH_VDD / 2, "rising")
        periods = cycle_periods(edges)
        if periods.size < LONG_CYCLES:
            raise benchlib.BenchError(f"{periods.size} cycles in the long run, expected {LONG_CYCLES}")
        periods = periods[:LONG_CYCLES]
        settled = periods[SETTLED_FROM - 1:]
        settled_ns = float(np.mean(settled))
        # the trim bench's own trial, sized from the settled period
        trial_ns = loop.free_run(code, stop_for(code, {code: settled_ns}))["period"]
    finally:
        loop.close()

    print(f"code = {code}")
    for cycle, period in enumerate(periods, start=1):
        print(f"cycle_{cycle}_ns = {period:.4f}")
    print(f"settled_period_ns = {settled_ns:.4f}")
    print(f"settled_spread_ps = {1e3 * float(np.ptp(settled)):.2f}")
    print(f"trial_period_ns = {trial_ns:.4f}")
    print(f"trial_offset_ps = {1e3 * (trial_ns - settled_ns):.2f}")


if __name__ == "__main__":
    benchlib.run_main(main)
