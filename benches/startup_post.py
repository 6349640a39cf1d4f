import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure

BAND = 0.01
FINAL_WINDOW_US = 1.0
FINAL_LOOKBACK_US = 10.0
RAMP_IDLE_V = 0.05
LOGIC_VDD = 1.0
INPUT_MARGIN_V = 0.1

SUPPLY_LINE = re.compile(r"^vdd\s+vdd\s+0\s+pwl\s*\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)\s*$", re.IGNORECASE | re.MULTILINE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def ramp_end_us(deck):
    """End of the supply ramp, from the deck's one source vdd vdd 0 pwl(0 0 T {vdd})."""
    found = SUPPLY_LINE.findall(deck)
    if len(found) != 1:
        raise ValueError(f"expected one supply line 'vdd vdd 0 pwl(0 0 T {{vdd}})' in the deck, found {len(found)}")
    number = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([fpnum]?)s?", found[0], re.IGNORECASE)
    if not number:
        raise ValueError(f"ramp end {found[0]!r} is not a time")
    end = float(number.group(1)) * SCALES[number.group(2).lower()] * 1e6
    if not end > 0:
        raise ValueError(f"ramp end {found[0]!r} is not after the start")
    return end


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    ramp_end = ramp_end_us((folder / "run.sp").read_text())
    data = measure.read_wrdata(folder / "startup.txt", 16)
    t = data[:, 0] * 1e6
    vdd, sense, out, reference, recharge_b, ramp, code0, inject = (data[:, column] for column in range(1, 16, 2))
    if t[-1] < ramp_end + FINAL_LOOKBACK_US + 2 * FINAL_WINDOW_US:
        raise ValueError(f"record ends at {t[-1]:.2f} us, too short for a final value")

    # code and injection must ride the ramping supply
    for name, level in (("TRIM0", code0), ("INJ", inject)):
        if (level - vdd).max() > INPUT_MARGIN_V:
            raise ValueError(f"{name} rises {(level - vdd).max():.3f} V above the ramping supply")

    # the final reference must be still for a tenth of the band over the last 10 us
    final = measure.steady_value(t, reference, FINAL_WINDOW_US, FINAL_LOOKBACK_US, BAND / 10)
    bias_us = measure.settle_time(t, reference, final, BAND, ramp_end) - ramp_end

    # armed: sense node up, OUT low, MR off and the hold-off ramp idle
    supply = measure.steady_value(t, vdd, FINAL_WINDOW_US, FINAL_LOOKBACK_US, 1e-4)
    armed = (sense > 0.9 * supply) & (out < 0.1 * supply) & (recharge_b > 0.9 * vdd) & (ramp < RAMP_IDLE_V)
    arm_us = measure.held_from(t, armed, ramp_end) - ramp_end
    settled = measure.held_from(t, armed, ramp_end + bias_us)
    if settled > ramp_end + bias_us:
        raise ValueError(f"MR on or hold-off running at {settled:.3f} us, after the bias settled")

    # quench, recharge or hold-off during the ramp, once the logic has a supply
    logic = measure.crossings(t, vdd, LOGIC_VDD, "rising")
    if logic.size != 1:
        raise ValueError(f"supply crosses {LOGIC_VDD} V {logic.size} times")
    ramping = (sense > 0.9 * vdd) & (out < 0.1 * vdd) & (recharge_b > 0.9 * vdd) & (ramp < RAMP_IDLE_V)
    recharge_us = measure.time_where(t, recharge_b < vdd / 2, logic[0])
    unarmed_us = measure.time_where(t, ~ramping, logic[0])

    print(f"vref_final_v = {final:.5f}")
    print(f"bias_settle_us = {bias_us:.4f}")
    print(f"pixel_armed_us = {arm_us:.4f}")
    print(f"recharge_on_us = {recharge_us:.4f}")
    print(f"unarmed_ramp_us = {unarmed_us:.4f}")
    print(f"armed_us = {max(bias_us, arm_us):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
