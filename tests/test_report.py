import pytest

from etfuse.report import main, summary
from etfuse.spice import SpiceError

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def read_log(old=None, new=None):
    """The read bench's log at typ, with one line changed where asked."""
    raw = (CASES / "read.log").read_bytes()
    if old is not None:
        assert raw.count(old) == 1
        raw = raw.replace(old, new)
    return raw


def test_summary_of_a_good_read():
    lines = summary(read_log()).splitlines()
    assert lines[0] == "trim code    16"
    assert lines[1] == "data         0x2B (00101011)"
    assert lines[2] == "valid        1"
    assert lines[3] == "cal_err      0"
    assert lines[4] == "data errors  0"


def test_data_out_of_range_fails():
    with pytest.raises(SpiceError, match="data = 300"):
        summary(read_log(b"data = 43\n", b"data = 300\n"))


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"data_errors = 0\n", b"", "data_errors is missing"),
        (b"valid = 1\n", b"valid = 1x\n", "valid is not a number"),
        (b"cal_err = 0\n", b"Error: no such vector cal_error\n", "ngspice error"),
    ],
)
def test_broken_logs_fail(old, new, message):
    with pytest.raises(SpiceError, match=message):
        summary(read_log(old, new))


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert main([str(tmp_path / "none.log")]) == 1
    assert "cannot read" in capsys.readouterr().err
