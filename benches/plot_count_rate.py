import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.count_rate import FIRST_NS, RECORD_FILE, TRAINS  # noqa: E402
from model import count_rate  # noqa: E402


def read_records(path):
    """Rate, loss, plain-law loss and current of each long record, from the count_rate bench's table."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != list(count_rate.RECORD_COLUMNS):
        raise ValueError(f"{path}: not a table of long records")
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(count_rate.RECORD_COLUMNS) or len(rows) < 2:
        raise ValueError(f"{path}: expected at least two records of {len(count_rate.RECORD_COLUMNS)} columns")
    columns = dict(zip(count_rate.RECORD_COLUMNS, rows.T))
    return columns["rate_mcps"], columns["loss_pct"], columns["law_loss_pct"], columns["counted_mcps"], columns["current_ua"]


def read_trains(log):
    """Photon rate, loss, counted rate and mean current of each transistor train, from the bench's command.log."""
    text = Path(log).read_text()

    def value(name):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} values of {name}")
        return float(found[0])

    idle, charge = value("idle_current_ua"), value("detection_charge_pc")
    points = []
    for rate, count, seed in TRAINS:
        values = {name: value(f"train_{rate:g}_{name}") for name in ("photons", "counted", "current_ua", "law_current_ua")}
        if values["photons"] != count:
            raise ValueError(f"{log}: train at {rate:g} Mcps has {values['photons']:g} photons, expected {count}")
        # the train's own rate, from its photon times, which its seed fixes
        photons = count_rate.poisson_train(rate, count, seed, start=FIRST_NS)
        realised = 1e3 * (count - 1) / (photons[-1] - photons[0])
        # uA over pC is Mcps: the counted rate behind the law's current
        counted_rate = (values["law_current_ua"] - idle) / charge
        points.append((realised, 100.0 * (1.0 - values["counted"] / count), counted_rate, values["current_ua"]))
    return np.array(points)


def main(folder, image):
    folder = Path(folder)
    rates, loss, law, counted, current = read_records(folder / RECORD_FILE)
    trains = read_trains(folder / "command.log")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    left.semilogx(rates, loss, marker=".", label="model, long records")
    left.semilogx(rates, law, linestyle=":", label="m = n / (1 + n D)")
    left.semilogx(trains[:, 0], trains[:, 1], "s", label="transistor trains")
    left.set_xlabel("photon rate (Mcps)")
    left.set_ylabel("count loss (%)")
    left.legend()
    left.grid(linewidth=0.3)
    right.plot(counted, current, marker=".", label="model, I_idle + Q m")
    right.plot(trains[:, 2], trains[:, 3], "s", label="transistor trains")
    right.set_xlabel("counted rate (Mcps)")
    right.set_ylabel("mean supply current (uA)")
    right.legend()
    right.grid(linewidth=0.3)
    figure.suptitle("count loss and supply current at tt, extracted core, make count-rate")
    figure.tight_layout()
    figure.savefig(image, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_count_rate.py RUN_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
