import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure


def main(record, image):
    record = Path(record)
    data = measure.read_wrdata(record, 4)
    photons = measure.read_wrdata(record.with_name("photons.txt"), 2)
    t = data[:, 0] * 1e9
    window = t <= 600.0

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5))
    top.plot(t[window], data[window, 3], color="tab:blue", linewidth=0.8)
    for time, counted in photons:
        if time <= 600.0:
            top.axvline(time, color="tab:green" if counted else "tab:red", linewidth=0.6, linestyle=":")
    top.set_ylabel("SENSE (V)")
    bottom.plot(t[window], data[window, 1], color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("count bench at tt, extracted core: photons counted (green) and in dead time (red)")
    figure.tight_layout()
    figure.savefig(image, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_count.py RECORD IMAGE")
    main(sys.argv[1], sys.argv[2])
