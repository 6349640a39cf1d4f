import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import schematic_extraction as comparison  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def rows(values, netlist):
    return [f"untrimmed_dead_time,{corner},{value},ns,{netlist}" for corner, value in values.items()]


# corners in another order than the table's, and another row beside them
def test_known_ratios(tmp_path):
    schematic = table(tmp_path, "schematic.csv", ["reset_pulse,tt,0.9,ns,schematic"]
                      + rows({"ff_hot": 13.5, "tt": 18.0, "ss_cold": 22.5}, "schematic"))
    extracted = table(tmp_path, "extracted.csv", rows({"tt": 19.8, "ss_cold": 27.0, "ff_hot": 14.175}, "layout"))
    found, worst = comparison.compare(comparison.dead_times(schematic, "schematic"),
                                      comparison.dead_times(extracted, "layout"))
    assert [row[0] for row in found] == ["tt", "ss_cold", "ff_hot"]
    assert [row[3] for row in found] == pytest.approx([1.10, 1.20, 1.05])
    assert found[1][1:3] == (22.5, 27.0)
    assert worst == "ss_cold"


# a short extraction counts as much as a long one, in either order
@pytest.mark.parametrize("extracted, worst", [({"tt": 0.88, "ss_cold": 1.05, "ff_hot": 1.0}, "tt"),
                                              ({"tt": 1.05, "ss_cold": 0.88, "ff_hot": 1.0}, "ss_cold")])
def test_worst_in_both_orders(extracted, worst):
    schematic = {"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0}
    assert comparison.compare(schematic, extracted)[1] == worst


def test_missing_corner(tmp_path):
    path = table(tmp_path, "values.csv", rows({"tt": 18.0, "ff_hot": 13.5}, "schematic"))
    with pytest.raises(comparison.ComparisonError, match="ss_cold"):
        comparison.dead_times(path, "schematic")


def test_swapped_folders(tmp_path):
    path = table(tmp_path, "values.csv", rows({"tt": 18.0, "ss_cold": 22.5, "ff_hot": 13.5}, "layout"))
    with pytest.raises(comparison.ComparisonError, match="layout"):
        comparison.dead_times(path, "schematic")


@pytest.mark.parametrize("value", ["", "nan", "-1", "many"])
def test_garbled_figure(tmp_path, value):
    lines = rows({"tt": 18.0, "ss_cold": 22.5}, "schematic") + [f"untrimmed_dead_time,ff_hot,{value},ns,schematic"]
    with pytest.raises(comparison.ComparisonError):
        comparison.dead_times(table(tmp_path, "values.csv", lines), "schematic")


def test_not_a_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("core_dead_time tt: dead_time_ns=21.4\n")
    with pytest.raises(comparison.ComparisonError):
        comparison.dead_times(path, "layout")


def test_missing_file(tmp_path):
    with pytest.raises(comparison.ComparisonError):
        comparison.dead_times(tmp_path / "missing.csv", "layout")


def test_main_fails_on_missing_figure(tmp_path, capsys):
    schematic = table(tmp_path, "schematic.csv", rows({"tt": 18.0, "ss_cold": 22.5, "ff_hot": 13.5}, "schematic"))
    extracted = table(tmp_path, "extracted.csv", rows({"tt": 21.4, "ff_hot": 16.0}, "layout"))
    assert comparison.main(["schematic_extraction.py", str(schematic), str(extracted)]) == 1
    assert "ss_cold" in capsys.readouterr().err
