import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, 0 C", "ff_hot": "ff, 1.98 V, 70 C"}


def read_sweep(log):
    """Dead time at each of the 32 codes from a trim_sweep run's command.log."""
    found = {int(code): float(value) for code, value in
             re.findall(r"^dead_time_(\d+)_ns = (\S+)$", Path(log).read_text(), re.MULTILINE)}
    if sorted(found) != list(range(32)):
        raise ValueError(f"{log}: expected dead times at codes 0 to 31, found {sorted(found)}")
    return [found[code] for code in range(32)]


def main(spec, image):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner, label in CORNERS.items():
        axis.plot(range(32), read_sweep(Path(spec) / "trim_sweep" / corner / "command.log"), marker=".", label=label)
    axis.axhline(20.0, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("single-photon dead time (ns)")
    axis.set_title("dead time against code, extracted core, trim_sweep bench")
    axis.legend()
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_dead_time.py SPEC_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
