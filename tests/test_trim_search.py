import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_search  # noqa: E402

CLOCK_NS = 20.0
PRESCALE = 256
STOPPED_NS = 1.0e6
SEED = trim_search.phase_seed("tt", "")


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


def on_demand(table, asked):
    def period(code, known):
        assert code not in known
        asked.append(code)
        return table[code]
    return period


# nearest code is the msb-first code
@pytest.mark.parametrize("target", [274, 324])
def test_nearest_code(tmp_path, target):
    table = synthetic_table()
    assert_unambiguous(table, target)
    expected = nearest_code(table, target)
    assert msb_first_code(table, target) == expected
    asked = []
    code, trials, periods = trim_search.search(on_demand(table, asked), target, tmp_path, SEED)
    assert code == expected
    assert len(trials) == 5
    assert len(asked) == len(set(asked)) == 5
    assert set(periods) == set(asked)


# msb-first rounds down, the search must step one code up to a code it has counted
@pytest.mark.parametrize("target", [270, 264])
def test_neighbour_code(tmp_path, target):
    table = synthetic_table()
    assert_unambiguous(table, target)
    expected = nearest_code(table, target)
    assert expected == msb_first_code(table, target) + 1
    code, trials, _ = trim_search.search(on_demand(table, []), target, tmp_path, SEED)
    assert code == expected
    assert len(trials) == 5
    assert expected in {trial for trial, _ in trials}


# only the codes of the trials are simulated
def test_trial_codes(tmp_path):
    table = synthetic_table()
    asked = []
    code, trials, _ = trim_search.search(on_demand(table, asked), 274, tmp_path, SEED)
    assert asked[0] == 16
    assert sorted(asked) == sorted({trial for trial, _ in trials})
    count = counts(table)
    for trial, ticks in trials:
        assert abs(ticks - count[trial]) <= 1.0


# target outside the span
@pytest.mark.parametrize("target, end_code", [(150, 31), (400, 0)])
def test_beyond_reach(tmp_path, target, end_code):
    table = synthetic_table()
    assert nearest_code(table, target) == end_code
    code, _, _ = trim_search.search(on_demand(table, []), target, tmp_path, SEED)
    assert code == end_code


# stopped loop
@pytest.mark.parametrize("first_stopped", [0, 24])
def test_stopped_loop(tmp_path, first_stopped):
    table = synthetic_table()
    table[first_stopped:] = [STOPPED_NS] * (32 - first_stopped)
    with pytest.raises(trim_search.SearchError, match="fault"):
        trim_search.search(on_demand(table, []), 200, tmp_path, SEED)


# loop phase drawn a trial from the seed
def test_phase_moves_the_rounding(tmp_path):
    # code 16 runs 262.5 ticks over 256 cycles, so its count rounds either way with the phase
    table = synthetic_table()
    table[16] = 262.5 * CLOCK_NS / PRESCALE
    firsts = set()
    for sample in range(8):
        seed = trim_search.phase_seed("tt", sample)
        _, trials, _ = trim_search.search(on_demand(table, []), 274, tmp_path / str(sample), seed)
        firsts.add(trials[0][1])
    assert firsts == {262, 263}


def test_same_seed_same_search(tmp_path):
    table = synthetic_table()
    table[16] = 262.5 * CLOCK_NS / PRESCALE
    first = trim_search.search(on_demand(table, []), 274, tmp_path / "a", SEED)
    again = trim_search.search(on_demand(table, []), 274, tmp_path / "b", SEED)
    assert first == again


def test_phase_seed():
    assert trim_search.phase_seed("tt", "") == trim_search.phase_seed("tt", "")
    seeds = {trim_search.phase_seed(corner, sample) for corner in ("tt", "ff_hot") for sample in ("", "1", "2")}
    assert len(seeds) == 6
    assert all(0 <= seed < 2 ** 31 for seed in seeds)
    with pytest.raises(ValueError):
        trim_search.phase_seed("", "1")
    with pytest.raises(ValueError):
        trim_search.phase_seed(None, "")


def test_run_seed_follows_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert trim_search.run_seed() == trim_search.phase_seed("ss_cold", "3")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ValueError):
        trim_search.run_seed()


def test_seed_range(tmp_path):
    with pytest.raises(ValueError):
        trim_search.Search(259, tmp_path, -1)


# the found code's residual from its periods, in steps to its measured neighbour
def test_residual_from_periods_not_counts():
    # both counts round to 262 and 256 around a target of 259, a tie, yet code 5 is the farther
    periods = {16: 15.9, 8: 18.2, 4: 20.9, 6: 20.0474, 5: 20.4971}
    neighbour, residual, resolution = trim_search.bracket(5, periods, 259, 256)
    assert neighbour == 6
    assert residual == pytest.approx(0.585, abs=0.002)
    assert resolution == pytest.approx(0.5 + 0.078125 / 0.4497, abs=1e-4)
    neighbour, residual, _ = trim_search.bracket(6, periods, 259, 256)
    assert neighbour == 5
    assert residual == pytest.approx(0.415, abs=0.002)


def test_residual_beyond_resolution():
    periods = {5: 20.60, 6: 20.10}
    _, residual, resolution = trim_search.bracket(5, periods, 259, 256)
    assert residual / resolution > 1.1


def test_residual_prefers_neighbour_across_target():
    # target period 20.625 ns; code 12 lies across it, code 14 on the same side
    periods = {12: 20.90, 13: 20.60, 14: 20.30}
    assert trim_search.bracket(13, periods, 264, 256)[:2] == (12, pytest.approx(0.025 / 0.30))
    periods = {12: 20.95, 13: 20.65, 14: 20.35}
    assert trim_search.bracket(13, periods, 264, 256)[:2] == (14, pytest.approx(0.025 / 0.30))


def test_residual_at_an_end_of_the_range():
    periods = {31: 12.0, 30: 12.3}
    neighbour, residual, _ = trim_search.bracket(31, periods, 259, 256)
    assert neighbour == 30
    assert residual == pytest.approx((20.234375 - 12.0) / 0.3)


def test_residual_without_period():
    with pytest.raises(trim_search.SearchError, match="not simulated"):
        trim_search.bracket(20, {16: 20.3, 24: 19.0}, 259, 256)


def test_residual_without_neighbour():
    with pytest.raises(trim_search.SearchError, match="neighbour"):
        trim_search.bracket(16, {16: 20.3, 24: 19.0}, 259, 256)


def test_residual_of_equal_periods():
    with pytest.raises(trim_search.SearchError, match="same period"):
        trim_search.bracket(16, {16: 20.3, 17: 20.3}, 259, 256)


# outputs of the logic simulation
def test_parse_need():
    outcome = trim_search.parse("trial 0 code 16 ticks 260\nneed_code = 24\n")
    assert (outcome.needed, outcome.code, outcome.trials) == (24, None, [(16, 260)])


def test_parse_done():
    outcome = trim_search.parse("trial 0 code 16 ticks 260\ntrial 1 code 8 ticks 290\ntrim_code = 9\nsearch_fault = 0\n")
    assert (outcome.needed, outcome.code, outcome.trials) == (None, 9, [(16, 260), (8, 290)])


@pytest.mark.parametrize("text", [
    "",
    "trim_code = 9\n",
    "trim_code = 9\ntrim_code = 10\nsearch_fault = 0\n",
    "trim_code = nine\nsearch_fault = 0\n",
    "need_code = 4\ntrim_code = 9\nsearch_fault = 0\n",
    "trial 1 code 16 ticks 260\ntrim_code = 9\nsearch_fault = 0\n",
    "trial 0 code 40 ticks 260\ntrim_code = 9\nsearch_fault = 0\n",
    "need_code = 32\n",
])
def test_parse_garbled(text):
    with pytest.raises(trim_search.SearchError):
        trim_search.parse(text)


def test_parse_fault():
    with pytest.raises(trim_search.SearchError, match="fault"):
        trim_search.parse("trim_code = 9\nsearch_fault = 1\n")


@pytest.mark.parametrize("periods", [{32: 20.0}, {3: 0.0}, {3: -1.0}, {3: float("nan")}])
def test_garbled_table(tmp_path, periods):
    with pytest.raises(ValueError):
        trim_search.write_table(periods, tmp_path / "periods.txt")


def test_target_range(tmp_path):
    with pytest.raises(ValueError):
        trim_search.Search(0, tmp_path, SEED)
