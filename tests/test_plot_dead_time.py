import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import plot_dead_time  # noqa: E402


def write_log(path, codes, value=lambda code: 28.0 - 0.5 * code):
    path.write_text("".join(f"dead_time_{code}_ns = {value(code)}\n" for code in codes) + "step_max_pct = 2.99\n")
    return path


def test_sweep_is_read_in_code_order(tmp_path):
    log = write_log(tmp_path / "command.log", reversed(range(32)))
    times = plot_dead_time.read_sweep(log)
    assert times[0] == 28.0 and times[31] == pytest.approx(12.5)


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(ValueError, match="codes 0 to 31"):
        plot_dead_time.read_sweep(write_log(tmp_path / "command.log", range(31)))


def test_a_garbled_value_fails(tmp_path):
    log = write_log(tmp_path / "command.log", range(32), value=lambda code: "nan?" if code == 7 else 20.0)
    with pytest.raises(ValueError):
        plot_dead_time.read_sweep(log)
