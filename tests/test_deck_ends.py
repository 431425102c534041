"""etfuse64's program and window decks fail a sweep or a transient that ends short."""

from pathlib import Path

import pytest

from etfuse.spice import ROOT, SpiceError, run

CASES = Path(__file__).parent / "cases"


def check_after(name, marker):
    """A deck's line `marker` and the if block that follows it."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    start = lines.index(marker)
    assert lines[start + 1].startswith("if ")
    return lines[start:lines.index("end", start) + 1]


@pytest.mark.parametrize("name", ["program64.sp", "window64.sp"])
def test_transient_end(tmp_path, name):
    check = check_after(name, "let last = length(time) - 1")
    deck = (CASES / "transient_end.sp").read_text().replace("* end check", "\n".join(check))
    assert run(deck, tmp_path / "whole", ["vout"], kit=False)["vout"] == pytest.approx(1, abs=1e-3)

    with pytest.raises(SpiceError, match="status 1"):
        run(deck.replace("* cut", "stop when time ge 40n"), tmp_path / "cut", ["vout"], kit=False)
    assert "stopped before its end" in (tmp_path / "cut" / "ngspice.log").read_text()


def test_program_sweep_end(tmp_path):
    check = check_after("program64.sp", "let last = length(v(sweep)) - 1")
    deck = (CASES / "dc_end.sp").read_text().replace("* end check", "\n".join(check))
    whole = deck.replace("* sweep", "dc Vsweep 0 2 0.01")
    assert run(whole, tmp_path / "whole", ["vlast"], kit=False)["vlast"] == pytest.approx(2)

    with pytest.raises(SpiceError, match="status 1"):
        run(deck.replace("* sweep", "dc Vsweep 0 1.5 0.01"), tmp_path / "cut", ["vlast"], kit=False)
    assert "stopped short" in (tmp_path / "cut" / "ngspice.log").read_text()
