from pathlib import Path

import pytest

from etfuse import powerdown
from etfuse.spice import SpiceError


def test_power_down_adds_the_controller_leakage(monkeypatch, tmp_path):
    results = {
        "powerdown": {"idd_pd_ua": 0.78, "data_errors": 0.0, "valid": 1.0, "t_valid_us": 5.0},
        "leakage": {"idd_ctrl_ua": 5.5},
    }
    monkeypatch.setattr(powerdown, "bench_includes", lambda: [])
    monkeypatch.setattr(powerdown, "GATES", Path(__file__))
    monkeypatch.setattr(powerdown, "run", lambda deck, folder, required: dict(results[Path(folder).name]))
    figures = powerdown.measure(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(6.28)
    assert figures["idd_pd_analog_ua"] == pytest.approx(0.78)
    assert figures["idd_pd_ctrl_ua"] == pytest.approx(5.5)
    assert figures["t_valid_us"] == 5.0


def test_power_down_without_the_gate_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(powerdown, "GATES", tmp_path / "missing.spice")
    with pytest.raises(SpiceError, match="make build"):
        powerdown.measure(tmp_path)


def test_power_down_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerdown.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
