import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import trim_search  # noqa: E402

CLOCK_NS = 20.0
PRESCALE = 256
STOPPED_NS = 1.0e6


def synthetic_table():
    return [1.3 + 19.7 * 1.36 / (1 + 0.036 * k) for k in range(32)]


def counts(table):
    return [PRESCALE * period / CLOCK_NS for period in table]


def nearest_code(table, target):
    count = counts(table)
    return min(range(32), key=lambda k: (abs(count[k] - target), k))


def msb_first_code(table, target):
    count = counts(table)
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if count[code | bit] >= target:
            code |= bit
    return code


def assert_unambiguous(table, target):
    # a measured count can be off by up to one tick, so keep every decision
    # more than a tick away from its threshold
    count = counts(table)
    assert min(abs(c - target) for c in count) > 1.0
    distances = sorted(abs(c - target) for c in count)
    assert distances[1] - distances[0] > 2.0


# nearest code is the msb-first code
@pytest.mark.parametrize("target", [274, 324])
def test_nearest_code(tmp_path, target):
    table = synthetic_table()
    assert_unambiguous(table, target)
    expected = nearest_code(table, target)
    assert msb_first_code(table, target) == expected
    assert trim_search.run_search(table, target, tmp_path) == expected


# msb-first rounds up, the neighbour trial must step one code up
@pytest.mark.parametrize("target", [270, 264])
def test_neighbour_code(tmp_path, target):
    table = synthetic_table()
    assert_unambiguous(table, target)
    expected = nearest_code(table, target)
    assert expected == msb_first_code(table, target) + 1
    assert trim_search.run_search(table, target, tmp_path) == expected


# target outside the span
@pytest.mark.parametrize("target, end_code", [(150, 31), (400, 0)])
def test_beyond_reach(tmp_path, target, end_code):
    table = synthetic_table()
    assert nearest_code(table, target) == end_code
    assert trim_search.run_search(table, target, tmp_path) == end_code


# stopped loop
@pytest.mark.parametrize("first_stopped", [0, 24])
def test_stopped_loop(tmp_path, first_stopped):
    table = synthetic_table()
    table[first_stopped:] = [STOPPED_NS] * (32 - first_stopped)
    with pytest.raises(trim_search.SearchError, match="fault"):
        trim_search.run_search(table, 200, tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(trim_search.SearchError, match="cannot open period table"):
        trim_search.run_table(tmp_path / "missing.txt", 256, tmp_path)
