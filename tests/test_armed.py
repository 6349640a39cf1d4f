import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib

VDD = 1.8


def test_armed_start_passes():
    text = "No. of Data Rows : 310\nstart code 13 1.8 0.00304387\n"
    benchlib.check_armed(text, "code 13", VDD)


def test_the_mid_level_state_fails():
    # the false static solution: SENSE near ground and the ramp half way
    with pytest.raises(benchlib.BenchError, match="not armed"):
        benchlib.check_armed("start code 24 0.002 0.82\n", "code 24", VDD)


@pytest.mark.parametrize("sense, ramp", [("1.60", "0.00304"), ("1.8", "0.095"), ("1.8", "-0.095")])
def test_a_start_just_outside_the_band_fails(sense, ramp):
    with pytest.raises(benchlib.BenchError):
        benchlib.check_armed(f"start single {sense} {ramp}\n", "single", VDD)


def test_the_line_of_another_code_is_not_taken():
    text = "start code 1 1.8 0.003\nstart code 10 0.002 0.82\n"
    benchlib.check_armed(text, "code 1", VDD)
    with pytest.raises(benchlib.BenchError):
        benchlib.check_armed(text, "code 10", VDD)


@pytest.mark.parametrize("text", ["", "start code 3 1.8\n", "start code 3 high 0.003\n",
                                  "start code 3 1.8 0.003\nstart code 3 1.8 0.003\n"])
def test_a_missing_garbled_or_repeated_line_fails(text):
    with pytest.raises(benchlib.BenchError):
        benchlib.check_armed(text, "code 3", VDD)


def test_armed_lines_print_what_check_armed_reads():
    lines = benchlib.armed_lines("code 7")
    assert lines[-1] == "echo start code 7 $&start_sense $&start_ramp"
    assert "v(sense)[0]" in lines[0] and "v(xpix.xcore.ramp)[0]" in lines[1]
