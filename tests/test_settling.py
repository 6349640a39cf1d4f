import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, settling  # noqa: E402


@pytest.mark.parametrize("text, code", [("25", 25), ("5.0", 5), ("0", 0), ("31", 31)])
def test_code_setting(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert benchlib.whole_setting("code", 0, 31) == code


@pytest.mark.parametrize("text", ["32", "-1", "2.5", "five"])
def test_bad_code_setting_raises(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(ValueError):
        benchlib.whole_setting("code", 0, 31)


def test_missing_code_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    with pytest.raises(ValueError):
        benchlib.whole_setting("code", 0, 31)


def test_cycle_periods_follow_the_edges():
    # a loop that starts 60 ps slow and settles to 20.0 ns
    periods = 20.0 + 0.06 * np.exp(-np.arange(30) / 2.0)
    edges = 3.0 + np.concatenate(([0.0], np.cumsum(periods)))
    assert settling.cycle_periods(edges) == pytest.approx(periods)
    assert settling.cycle_periods(edges)[0] > settling.cycle_periods(edges)[-1]


def test_too_few_edges_raise():
    with pytest.raises(benchlib.BenchError):
        settling.cycle_periods(np.arange(10) * 20.0)
