import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib


def test_code_lines_set_each_bit_of_the_code():
    lines = benchlib.code_lines(13)
    assert lines == [f"alter @v.xfix.vb{bit}[dc] = {value}" for bit, value in enumerate([1, 0, 1, 1, 0])]


def test_code_lines_bit_order_is_not_reversed():
    assert benchlib.code_lines(1)[0].endswith("= 1")
    assert benchlib.code_lines(16)[4].endswith("= 1")
    assert benchlib.code_lines(16)[0].endswith("= 0")


@pytest.mark.parametrize("code", [-1, 32])
def test_code_lines_refuse_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        benchlib.code_lines(code)
