from pathlib import Path

import pytest

from etfuse import powerdown
from etfuse.spice import SpiceError


def leakage(**changes):
    figures = {"idd_ctrl_ua": 5.5, "idd_drift_pct": 0.4, "output_errors": 0.0, "vddv_pd_v": 0.2}
    figures.update(changes)
    return figures


def fake_runs(monkeypatch, leakage_figures):
    results = {
        "powerdown": {"idd_pd_ua": 0.78, "data_errors": 0.0, "valid": 1.0, "t_valid_us": 5.0},
        "leakage": leakage_figures,
    }

    def run(deck, folder, required):
        figures = dict(results[Path(folder).name])
        for name in required:
            if name not in figures:
                raise SpiceError(f"figure {name} is missing")
        return figures

    monkeypatch.setattr(powerdown, "bench_includes", lambda: [])
    monkeypatch.setattr(powerdown, "GATES", Path(__file__))
    monkeypatch.setattr(powerdown, "run", run)


def test_power_down_adds_the_controller_leakage(monkeypatch, tmp_path):
    fake_runs(monkeypatch, leakage())
    figures = powerdown.measure(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(6.28)
    assert figures["idd_pd_analog_ua"] == pytest.approx(0.78)
    assert figures["idd_pd_ctrl_ua"] == pytest.approx(5.5)
    assert figures["idd_pd_ctrl_drift_pct"] == pytest.approx(0.4)
    assert figures["vddv_pd_v"] == pytest.approx(0.2)
    assert figures["t_valid_us"] == 5.0


def test_power_down_keeps_the_analog_and_controller_shares_apart(monkeypatch, tmp_path):
    fake_runs(monkeypatch, leakage(idd_ctrl_ua=0.25))
    figures = powerdown.measure(tmp_path)
    assert figures["idd_pd_ctrl_ua"] == pytest.approx(0.25)
    assert figures["idd_pd_analog_ua"] == pytest.approx(0.78)
    assert figures["idd_pd_ua"] == pytest.approx(1.03)


@pytest.mark.parametrize("count", [1.0, 3.0])
def test_power_down_with_a_lost_output_fails(monkeypatch, tmp_path, count):
    fake_runs(monkeypatch, leakage(output_errors=count))
    with pytest.raises(SpiceError, match=f"lost {int(count)} outputs"):
        powerdown.measure(tmp_path)


def test_power_down_without_a_controller_figure_fails(monkeypatch, tmp_path):
    figures = leakage()
    del figures["output_errors"]
    fake_runs(monkeypatch, figures)
    with pytest.raises(SpiceError, match="output_errors is missing"):
        powerdown.measure(tmp_path)


def test_power_down_without_the_gate_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(powerdown, "GATES", tmp_path / "missing.spice")
    with pytest.raises(SpiceError, match="make build"):
        powerdown.measure(tmp_path)


def test_power_down_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerdown.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
