import math
import shutil
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cost
from benches import benchlib

RC_DECK = """rc step
vin a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.end
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def session(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    (tmp_path / ".spiceinit").write_text(benchlib.SPICEINIT)
    return benchlib.Session(SimpleNamespace(dir=tmp_path), "rc", deck, timeout_s=60)


def half_time(text):
    line = next(line for line in text.splitlines() if line.strip().startswith("half"))
    return float(line.split("=")[1])


# a step into 1 kOhm and 1 pF crosses half its level at RC ln 2
@needs_ngspice
def test_session_measures_a_known_delay_and_follows_an_alter(tmp_path):
    rc = session(tmp_path)
    try:
        first = half_time(rc.command("tran 1p 5n\nmeas tran half when v(b)=0.5 rise=1"))
        rc.command("alter r1 2k\ndestroy all")
        second = half_time(rc.command("tran 1p 5n\nmeas tran half when v(b)=0.5 rise=1"))
    finally:
        rc.close()
    assert first == pytest.approx(1e-9 * math.log(2), rel=0.01)
    assert second == pytest.approx(2e-9 * math.log(2), rel=0.01)


@needs_ngspice
def test_session_log_carries_the_work_count(tmp_path):
    rc = session(tmp_path)
    rc.command("tran 1p 5n")
    rc.close()
    work = cost.log_cost((tmp_path / "rc.log").read_text(), "rc.log")
    assert work["timepoints"] > 100


# an analysis that ngspice refuses, and an ngspice that ends
@needs_ngspice
@pytest.mark.parametrize("command", ["tran 1p 5n nonsense", "quit"])
def test_session_fails_on_an_error_or_an_ended_ngspice(tmp_path, command):
    rc = session(tmp_path)
    try:
        with pytest.raises(benchlib.BenchError):
            rc.command(command)
    finally:
        rc.close()


# a run far longer than the time-out; closing must not wait for its work count
@needs_ngspice
def test_session_that_gives_no_answer_fails_and_is_killed(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    rc = benchlib.Session(SimpleNamespace(dir=tmp_path), "rc", deck, timeout_s=1)
    with pytest.raises(benchlib.BenchError):
        rc.command("tran 1f 10u")
    start = time.monotonic()
    rc.close()
    assert time.monotonic() - start < 30
    assert rc.process.poll() is not None


# free run written as wrdata: OUT pulses every period, a ramp that passes the trip level
# of 0.6 V within each period
def free_run_file(path, period=20.0, pulses=5):
    t = np.arange(0.0, period * pulses, 0.01)
    phase = np.mod(t, period)
    out = np.where(phase < 2.0, 1.8, 0.0)
    ramp = np.clip((phase - 2.0) * 1.2 / period, 0.0, 0.7)
    reference = np.full_like(t, 0.6)
    columns = [t * 1e-9, out, t * 1e-9, ramp, t * 1e-9, reference]
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in zip(*columns)))


@pytest.mark.parametrize("period", [20.0, 10.0])
def test_free_run_result_reads_period_slope_and_level(tmp_path, period):
    path = tmp_path / "loop_7.txt"
    free_run_file(path, period=period)
    result = benchlib.free_run_result(path, 7, 1.8)
    assert result["period"] == pytest.approx(period, rel=1e-3)
    assert result["slope"] == pytest.approx(1.2 / period, rel=0.02)
    assert result["level"] == pytest.approx(0.6, rel=1e-3)


def test_free_run_result_fails_on_too_few_edges(tmp_path):
    path = tmp_path / "loop_7.txt"
    free_run_file(path, pulses=3)
    with pytest.raises(benchlib.BenchError):
        benchlib.free_run_result(path, 7, 1.8)


def test_free_run_result_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchlib.free_run_result(tmp_path / "none.txt", 7, 1.8)
    (tmp_path / "bad.txt").write_text("1 2 3\n")
    with pytest.raises(ValueError):
        benchlib.free_run_result(tmp_path / "bad.txt", 7, 1.8)
