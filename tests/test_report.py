import pytest

from etfuse.report import main, summary
from etfuse.spice import SpiceError

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_summary_of_a_good_read():
    lines = summary((CASES / "report_read.log").read_bytes()).splitlines()
    assert lines[0] == "trim code    17"
    assert lines[1] == "data         0xA5 (10100101)"
    assert lines[2] == "valid        1"


def test_data_out_of_range_fails():
    with pytest.raises(SpiceError, match="data = 300"):
        summary((CASES / "report_unfinished.log").read_bytes())


@pytest.mark.parametrize("name", ["read_missing.log", "read_garbled.log", "read_error.log"])
def test_broken_logs_fail(name):
    with pytest.raises(SpiceError):
        summary((CASES / name).read_bytes())


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert main([str(tmp_path / "none.log")]) == 1
    assert "cannot read" in capsys.readouterr().err
