from pathlib import Path

import pytest

from etfuse import deck, spice
from etfuse.spice import SpiceError


def read_figures(**changes):
    figures = {name: 0.0 for name in deck.REQUIRED}
    figures.update(data=77.0, trim_code=16.0, valid=1.0)
    figures.update(changes)
    return figures


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench with signoff's variables set and the runner replaced."""
    calls = []

    def run(text, folder, required):
        calls.append((text, Path(folder), list(required)))
        figures = read_figures()
        for name in required:
            if name not in figures:
                raise SpiceError(f"figure {name} is missing")
        return figures

    monkeypatch.setattr(deck, "bench_includes", lambda: [])
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    spice.gear_reruns.clear()
    yield calls
    spice.gear_reruns.clear()


def test_margin_comes_from_signoff(bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_MARGIN", "0.003")
    assert deck.main(["benches/mc.sp", "--param", "margin"]) == 0
    text, folder, required = bench[0]
    assert text.splitlines()[-2:] == [".param margin=0.003", ".end"]
    assert folder == tmp_path / "mc"
    assert "misread" in required and "margin7_mv" in required
    out = capsys.readouterr().out
    assert "misread = 0\n" in out
    assert "data = 77\n" in out
    assert "runs = 1\n" in out
    assert "gear_reruns = 0\n" in out
    assert "cpu_s = " in out


def test_missing_parameter_fails(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_MARGIN", raising=False)
    assert deck.main(["benches/mc.sp", "--param", "margin"]) == 1
    assert "SIGNOFF_MARGIN is not set" in capsys.readouterr().err
    assert bench == []


def test_garbled_parameter_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_MARGIN", "6m")
    assert deck.main(["benches/mc.sp", "--param", "margin"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_extra_figure_is_required(bench, capsys):
    assert deck.main(["benches/supply_step.sp", "--require", "step_cal_margin_mv"]) == 1
    assert "step_cal_margin_mv is missing" in capsys.readouterr().err


def test_gear_reruns_are_counted(bench, capsys):
    spice.gear_reruns.append(Path("run"))
    assert deck.main(["benches/read.sp"]) == 0
    assert "gear_reruns = 1\n" in capsys.readouterr().out


def test_without_signoff_dir_fails(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert deck.main(["benches/read.sp"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_deck_fails(bench, capsys):
    assert deck.main(["benches/not_there.sp"]) == 1
    assert "cannot read deck" in capsys.readouterr().err

