import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return (CASES / name).read_text()


# parsing
def test_good_output():
    text = read("logic_good.txt")
    assert logic.figure(text, "failures") == 3
    assert logic.figure(text, "reset_unknowns") == 12
    assert logic.figure(text, "searches") == 2


@pytest.mark.parametrize("case, name", [
    ("logic_missing.txt", "failures"),
    ("logic_missing.txt", "reset_unknowns"),
    ("logic_garbled.txt", "failures"),
    ("logic_garbled.txt", "reset_unknowns"),
    ("logic_twice.txt", "failures"),
    ("logic_twice.txt", "reset_unknowns"),
])
def test_garbled_output(case, name):
    with pytest.raises(logic.LogicBenchError):
        logic.figure(read(case), name)


def test_missing_tool(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicBenchError, match="iverilog"):
        logic.tool("iverilog")


def test_compile_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", CASES / "logic_broken.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.LogicBenchError, match="iverilog failed"):
        logic.main()


# clean tree
def test_clean_tree(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic.main()
    out = capsys.readouterr().out
    assert out.splitlines() == ["failures = 0", "reset_unknowns = 0"]
    assert logic.figure((tmp_path / "logic.log").read_text(), "searches") > 50
