import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import plot_count_rate  # noqa: E402
from benches.count_rate import TRAINS  # noqa: E402
from model import count_rate  # noqa: E402

HEADER = " ".join(count_rate.RECORD_COLUMNS)


def write_records(path, lines):
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


def test_records_come_back_by_column(tmp_path):
    path = write_records(tmp_path / "records.txt", ["1 1000 0.98 1.995 0.012 2.094 0.088 33.265",
                                                    "100 1000 32.75 67.249 0.031 68.145 2.805 186.713"])
    rates, loss, law, counted, current = plot_count_rate.read_records(path)
    assert list(rates) == [1, 100]
    assert list(loss) == [1.995, 67.249] and list(law) == [2.094, 68.145]
    assert list(counted) == [0.98, 32.75] and list(current) == [33.265, 186.713]


@pytest.mark.parametrize("lines", [["1 1000 0.98 1.995 0.012 2.094 0.088"], ["1 1000 0.98 1.995 0.012 2.094 0.088 x",
                                                                              "2 1000 1.9 3.9 0.02 4.1 0.17 37.8"]])
def test_short_or_garbled_records_fail(tmp_path, lines):
    with pytest.raises(ValueError):
        plot_count_rate.read_records(write_records(tmp_path / "records.txt", lines))


def test_a_file_without_the_header_fails(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("1 1000 0.98 1.995 0.012 2.094 0.088 33.265\n")
    with pytest.raises(ValueError):
        plot_count_rate.read_records(path)


def train_log(tmp_path, skip=None):
    lines = ["idle_current_ua = 28.5", "detection_charge_pc = 5.0"]
    for number, (rate, count, _) in enumerate(TRAINS):
        for name, value in (("photons", count), ("counted", count // 2), ("current_ua", 60.0 + number),
                            ("law_current_ua", 28.5 + 5.0 * (10 + number))):
            if f"train_{rate:g}_{name}" != skip:
                lines.append(f"train_{rate:g}_{name} = {value}")
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_train_points_carry_loss_and_counted_rate(tmp_path):
    points = plot_count_rate.read_trains(train_log(tmp_path))
    assert points.shape == (len(TRAINS), 4)
    assert np.allclose(points[:, 1], [100.0 * (1 - (count // 2) / count) for _, count, _ in TRAINS])
    assert np.allclose(points[:, 2], [10.0, 11.0, 12.0])
    assert np.allclose(points[:, 3], [60.0, 61.0, 62.0])
    # the realised rates follow the nominal ones, within the scatter of a short train
    assert np.all(points[:, 0] > 0.5 * np.array([rate for rate, _, _ in TRAINS]))
    assert np.all(points[:, 0] < 2.0 * np.array([rate for rate, _, _ in TRAINS]))


def test_a_missing_train_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="train_30_counted"):
        plot_count_rate.read_trains(train_log(tmp_path, skip="train_30_counted"))
