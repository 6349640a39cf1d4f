import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib  # noqa: E402


def test_project_value():
    assert benchlib.UNTRIMMED_CODE == benchlib.untrimmed_code()
    assert 0 <= benchlib.UNTRIMMED_CODE <= 31


def test_reads_value(tmp_path):
    path = tmp_path / "untrimmed.spice"
    path.write_text("* untrimmed trim code\n.param untrimmed_code=13\n")
    assert benchlib.untrimmed_code(path) == 13


@pytest.mark.parametrize("text", [
    "",
    ".param untrimmed_code=32\n",
    ".param untrimmed_code=eleven\n",
    ".param untrimmed_code=11\n.param untrimmed_code=12\n",
    ".param code=11\n",
])
def test_garbled(tmp_path, text):
    path = tmp_path / "untrimmed.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        benchlib.untrimmed_code(path)


def test_missing(tmp_path):
    with pytest.raises(OSError):
        benchlib.untrimmed_code(tmp_path / "missing.spice")
