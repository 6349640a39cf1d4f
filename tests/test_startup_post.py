import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.startup_post import ramp_end_us  # noqa: E402

SCRIPT = ROOT / "benches" / "startup_post.py"
VDD = 1.8
FINAL = 0.6
KICK = 0.5
TAU_US = 0.25
SETTLE_US = TAU_US * math.log(KICK / 0.01)


def deck(ramp):
    return f"title\nvdd vdd 0 pwl(0 0 {ramp} {{vdd}})\nxpix vdd 0 sense out snipad\n"


def record(ramp_end, stop, sign=1.0, tau=TAU_US):
    t = np.arange(0.0, stop + 1e-9, 0.002)
    vdd = VDD * np.clip(t / ramp_end, 0.0, 1.0)
    after = np.clip(t - ramp_end, 0.0, None)
    reference = np.where(t < ramp_end, 0.0, FINAL * (1 + sign * KICK * np.exp(-after / tau)))
    zero = np.zeros_like(t)
    columns = [vdd, vdd, zero, reference, vdd, zero, zero, zero]
    data = np.column_stack([part for column in columns for part in (t * 1e-6, column)])
    return data


def run(folder, ramp, data):
    folder.mkdir(exist_ok=True)
    if ramp is not None:
        (folder / "run.sp").write_text(deck(ramp))
    if data is not None:
        np.savetxt(folder / "startup.txt", data, fmt="%.10e")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


# ramp end from the deck

@pytest.mark.parametrize("text, end", [("10u", 10.0), ("0.2u", 0.2), ("200n", 0.2), ("2e-7", 0.2), ("0.2us", 0.2)])
def test_ramp_end_is_read_with_its_unit(text, end):
    assert ramp_end_us(deck(text)) == pytest.approx(end)


def test_ramp_end_of_the_benches():
    assert ramp_end_us((ROOT / "benches" / "startup.sp").read_text()) == pytest.approx(10.0)
    assert ramp_end_us((ROOT / "benches" / "startup_fast.sp").read_text()) == pytest.approx(0.2)


@pytest.mark.parametrize("text", ["title\nvdd vdd 0 1.8\n", deck("10u") + deck("0.2u"), deck("10x"), deck("0u"), deck("-1u")])
def test_a_missing_repeated_or_garbled_ramp_fails(text):
    with pytest.raises(ValueError):
        ramp_end_us(text)


# whole post on a known record

@pytest.mark.parametrize("ramp, ramp_end, stop", [("0.2u", 0.2, 20.2), ("10u", 10.0, 40.0)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_settling_from_either_side(tmp_path, ramp, ramp_end, stop, sign):
    done, figures = run(tmp_path / "run", ramp, record(ramp_end, stop, sign))
    assert done.returncode == 0, done.stderr
    assert figures["vref_final_v"] == pytest.approx(FINAL, rel=1e-4)
    assert figures["bias_settle_us"] == pytest.approx(SETTLE_US, abs=2e-3)
    assert figures["pixel_armed_us"] == pytest.approx(0.0)
    assert figures["armed_us"] == pytest.approx(SETTLE_US, abs=2e-3)


def test_twice_the_time_constant_gives_twice_the_settling(tmp_path):
    done, figures = run(tmp_path / "run", "0.2u", record(0.2, 20.2, tau=2 * TAU_US))
    assert done.returncode == 0, done.stderr
    assert figures["bias_settle_us"] == pytest.approx(2 * SETTLE_US, abs=4e-3)


def test_settling_counts_from_the_ramp_end_of_the_deck(tmp_path):
    done, figures = run(tmp_path / "run", "0.4u", record(0.2, 20.2))
    assert done.returncode == 0, done.stderr
    assert figures["bias_settle_us"] == pytest.approx(SETTLE_US - 0.2, abs=2e-3)


def test_a_record_too_short_for_the_deck_fails(tmp_path):
    done, _ = run(tmp_path / "run", "10u", record(0.2, 20.2))
    assert done.returncode == 1
    assert "too short" in done.stderr


def test_a_missing_deck_fails(tmp_path):
    done, _ = run(tmp_path / "run", None, record(0.2, 20.2))
    assert done.returncode == 1
    assert done.stderr.startswith("error:")


def test_a_missing_record_fails(tmp_path):
    done, _ = run(tmp_path / "run", "0.2u", None)
    assert done.returncode == 1
    assert done.stderr.startswith("error:")


def test_a_garbled_record_fails(tmp_path):
    data = [" ".join(f"{value:.10e}" for value in row) for row in record(0.2, 20.2)]
    data[100] = data[100].replace("e", "x", 1)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "startup.txt").write_text("\n".join(data) + "\n")
    done, _ = run(folder, "0.2u", None)
    assert done.returncode == 1
    assert "non-numeric" in done.stderr
