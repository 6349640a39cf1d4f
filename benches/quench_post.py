import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure

LATCH_A = 10e-6


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "quench.txt", 4)
    t = data[:, 0] * 1e9
    current, quench_gate = data[:, 1], data[:, 3]
    vdd = float(os.environ["SIGNOFF_VDD"])
    release = measure.crossings(t, quench_gate, vdd / 2, "falling")
    if release.size == 0:
        raise ValueError("the quench gate never releases")
    print(f"quench_delay_ns = {measure.quench_delay(t, current, LATCH_A, release[0]):.4f}")


if __name__ == "__main__":
    main()
