import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import benchlib, trim_law, trim_search

SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
TARGET_NS = 20.0
CLOCK_NS = 20.0
LOOP_CYCLES = 256

# the free-run offset (free-run period less single-photon dead time) is a constant of
# the design, so the tester's target is one number for every die; derived at tt by
# `make target` on the extracted core
FREE_RUN_OFFSET_NS = 0.71
TARGET_TICKS = round(LOOP_CYCLES * (TARGET_NS + FREE_RUN_OFFSET_NS) / CLOCK_NS)


def main():
    run = benchlib.Run()

    # period table at 27 C and 1.8 V from the single bits of this die
    bits = benchlib.free_run(run, trim_law.bit_codes(), vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    table = trim_law.period_table(bits[0]["period"], [bit["slope"] for bit in bits],
                                  [bit["level"] for bit in bits])
    code = trim_search.run_search(table, TARGET_TICKS, run.dir / "search")

    # offset on this die, for the record
    untrimmed = benchlib.single_photon(run, vdd=SEARCH_VDD, temp=SEARCH_TEMP, name="untrimmed")
    offset = table[benchlib.UNTRIMMED_CODE] - untrimmed["dead_time"]

    # the found code held at this corner's supply and temperature
    final = benchlib.single_photon(run, code=code, name="trimmed")
    for bit, values in zip(trim_law.bit_codes(), bits):
        print(f"free_run_{bit}_ns = {values['period']:.4f}")
        print(f"ramp_slope_{bit}_v_per_ns = {values['slope']:.6f}")
        print(f"trip_level_{bit}_v = {values['level']:.5f}")
    print(f"free_run_offset_ns = {offset:.4f}")
    print(f"target_ticks = {TARGET_TICKS}")
    print(f"trim_code = {code}")
    print(f"dead_time_ns = {final['dead_time']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, trim_search.SearchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
