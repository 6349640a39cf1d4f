import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure

RAMP_END_US = 10.0


def armed_after(t, vdd, sense, out):
    """Last time after the ramp at which the pixel is not armed, less the ramp end."""
    final = vdd[-1]
    armed = (sense > 0.9 * final) & (out < 0.1 * final)
    if not armed[-1]:
        raise ValueError("the pixel is not armed at the end of the record")
    late = t >= RAMP_END_US
    unarmed = np.flatnonzero(late & ~armed)
    return 0.0 if unarmed.size == 0 else t[unarmed[-1] + 1] - RAMP_END_US


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", 8)
    t = data[:, 0] * 1e6
    vdd, sense, out, reference = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    final = measure.mean(t, reference, t[-1] - 1.0, t[-1])
    bias_us = measure.settle_time(t, reference, final, 0.02, RAMP_END_US) - RAMP_END_US
    arm_us = armed_after(t, vdd, sense, out)
    print(f"bias_settle_us = {bias_us:.4f}")
    print(f"pixel_armed_us = {arm_us:.4f}")
    print(f"armed_us = {max(bias_us, arm_us):.4f}")


if __name__ == "__main__":
    main()
