from pathlib import Path

import pytest

from etfuse import trim
from etfuse.spice import SpiceError, check_log
from etfuse.trim import REQUIRED, measure_trim

CASES = Path(__file__).parent / "cases"


def volts(trips_mv):
    return {code: trip * 1e-3 for code, trip in trips_mv.items()}


def even(step_mv):
    return {part: step_mv * 1e-3 for part in ("full", "low", "high")}


@pytest.mark.parametrize(
    "trips_mv, reach_mv",
    [
        ({0: 22.1, 16: -0.6, 31: -19.5}, 18.9),
        ({0: 21.0, 16: 0.4, 31: -20.9}, 20.6),
        ({0: 26.0, 16: 1.1, 31: -22.0}, 23.1),
        ({0: 19.7, 16: -1.0, 31: -19.0}, 18.0),
    ],
)
def test_reach_is_the_shorter_side(trips_mv, reach_mv):
    figures = measure_trim(volts(trips_mv), even(1.4))
    assert figures["reach_mv"] == pytest.approx(reach_mv)
    assert figures["step_mv"] == pytest.approx((trips_mv[0] - trips_mv[31]) / 31)
    assert figures["step_low_mv"] == pytest.approx((trips_mv[0] - trips_mv[16]) / 16)
    assert figures["step_high_mv"] == pytest.approx((trips_mv[16] - trips_mv[31]) / 15)
    for code in (0, 16, 31):
        assert figures[f"trip_code{code}_mv"] == pytest.approx(trips_mv[code])


def test_steps_of_an_even_dac():
    # 1.5 mV a code about a 0.3 mV null
    trips_mv = {code: 0.3 - (code - 16) * 1.5 for code in (0, 16, 31)}
    figures = measure_trim(volts(trips_mv), even(1.5))
    assert figures["reach_mv"] == pytest.approx(15 * 1.5)
    assert figures["step_mv"] == pytest.approx(1.5)
    assert figures["step_low_mv"] == pytest.approx(1.5)
    assert figures["step_high_mv"] == pytest.approx(1.5)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_short_msb_halves_the_low_side():
    # the MSB with 8 units: code 0 lies 8 steps above code 16, code 31 still 15 below
    trips_mv = {0: 8 * 1.4, 16: 0.0, 31: -15 * 1.4}
    figures = measure_trim(volts(trips_mv), even(1.4))
    assert figures["reach_mv"] == pytest.approx(8 * 1.4)
    assert figures["step_low_mv"] == pytest.approx(0.7)
    assert figures["step_high_mv"] == pytest.approx(1.4)
    assert figures["model_error_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("ratio", [1.05, 0.8, 1.0])
def test_model_error_over_the_whole_range(ratio):
    trips_mv = {0: 22.4, 16: 0.0, 31: -21.0}
    step_mv = 43.4 / 31
    model = {"full": step_mv * ratio * 1e-3, "low": 1.4e-3, "high": 1.4e-3}
    figures = measure_trim(volts(trips_mv), model)
    assert figures["model_step_mv"] == pytest.approx(step_mv * ratio)
    assert figures["model_error_pct"] == pytest.approx(abs(ratio - 1) * 100)


@pytest.mark.parametrize(
    "model_mv, worst_pct",
    [
        # low half worst, above and below the transistors' step
        ({"full": 1.4, "low": 1.47, "high": 1.41}, 5.0),
        ({"full": 1.4, "low": 1.33, "high": 1.41}, 5.0),
        # high half worst, above and below
        ({"full": 1.4, "low": 1.41, "high": 1.54}, 10.0),
        ({"full": 1.4, "low": 1.41, "high": 1.26}, 10.0),
    ],
)
def test_model_error_takes_the_worst_half(model_mv, worst_pct):
    # equal steps of 1.4 mV over both halves
    trips_mv = {0: 22.4, 16: 0.0, 31: -21.0}
    model = {part: step * 1e-3 for part, step in model_mv.items()}
    figures = measure_trim(volts(trips_mv), model)
    assert figures["model_error_pct"] == pytest.approx(worst_pct)
    assert figures["model_step_low_mv"] == pytest.approx(model_mv["low"])
    assert figures["model_step_high_mv"] == pytest.approx(model_mv["high"])


@pytest.mark.parametrize(
    "trips_mv",
    [
        {0: -22.0, 16: 0.4, 31: 20.0},
        {0: 0.4, 16: 0.4, 31: -20.0},
        {0: 22.0, 16: -21.0, 31: -20.0},
    ],
)
def test_trip_points_that_do_not_fall_with_the_code_fail(trips_mv):
    with pytest.raises(SpiceError, match="does not fall"):
        measure_trim(volts(trips_mv), even(1.4))


def test_a_missing_trip_point_fails():
    with pytest.raises(SpiceError, match="code 31"):
        measure_trim(volts({0: 22.0, 16: 0.0}), even(1.4))


# runs of the DC trim deck

def test_dc_log_gives_the_three_trip_points():
    # the DC run at typ on the extracted core
    figures = check_log((CASES / "trimdc_typ.log").read_bytes(), 0, REQUIRED)
    trips = {code: figures[f"trip_code{code}_mv"] * 1e-3 for code in (0, 16, 31)}
    assert trips[0] == pytest.approx(22.1375e-3)
    assert trips[31] == pytest.approx(-20.7628e-3)
    result = measure_trim(trips, even(1.3795))
    assert result["reach_mv"] == pytest.approx(20.7617, abs=1e-3)
    assert result["step_mv"] == pytest.approx(1.3839, abs=1e-4)
    assert result["model_error_pct"] == pytest.approx(0.3335, abs=0.01)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"trip_code31_mv = -20.7628\n", b"", "trip_code31_mv is missing"),
        (b"trip_code0_mv = 22.1375\n", b"trip_code0_mv = 22.1-375\n", "trip_code0_mv is not a number"),
        (b"trip_code0_mv = 22.1375\n", b"Error: no trip point within 50m of the null at code 0\n", "ngspice error"),
    ],
)
def test_broken_dc_log_fails(old, new, message):
    raw = (CASES / "trimdc_typ.log").read_bytes()
    assert raw.count(old) == 1
    with pytest.raises(SpiceError, match=message):
        check_log(raw.replace(old, new), 0, REQUIRED)


def test_bench_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
