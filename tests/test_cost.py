import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cost  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_two_analyses():
    text = (CASES / "cost_two_analyses.log").read_text()
    assert cost.log_cost(text, "case") == {"seconds": pytest.approx(25.0), "timepoints": 1600, "iterations": 7000}


@pytest.mark.parametrize("name", ["cost_unpaired.log", "cost_garbled.log"])
def test_garbled_log(name):
    with pytest.raises(cost.CostError):
        cost.log_cost((CASES / name).read_text(), name)


def test_log_without_rusage():
    with pytest.raises(cost.CostError, match="no rusage"):
        cost.log_cost("No. of Data Rows : 10\n", "case")


def run_folder(root, bench, run, log, rusage=True):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n.control\n" + ("rusage time\n" if rusage else "") + ".endc\n")
    shutil.copy(CASES / log, folder / "run.log")


# sums by bench, and a log whose deck asked for no rusage is not counted
def test_bench_costs(tmp_path):
    run_folder(tmp_path, "reset", "tt", "cost_two_analyses.log")
    run_folder(tmp_path, "reset", "ff_hot", "cost_two_analyses.log")
    run_folder(tmp_path, "idle", "tt", "cost_unpaired.log", rusage=False)
    costs = cost.bench_costs(tmp_path)
    assert costs["reset"] == {"runs": 2, "logs": 2, "seconds": pytest.approx(50.0), "timepoints": 3200, "iterations": 14000}
    assert costs["idle"]["logs"] == 0


def test_bench_costs_bad_log(tmp_path):
    run_folder(tmp_path, "reset", "tt", "cost_unpaired.log")
    with pytest.raises(cost.CostError):
        cost.bench_costs(tmp_path)


def test_missing_folder(tmp_path):
    with pytest.raises(cost.CostError):
        cost.bench_costs(tmp_path / "missing")
