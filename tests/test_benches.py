from pathlib import Path

import pytest

from etfuse.spice import SpiceError, check_log, parse
from etfuse.trim import measure_trim
from etfuse.trip import REQUIRED, Aim, Read, format_figures, interpret, measure_offsets

CASES = Path(__file__).parent / "cases"
TOLERANCE_MV = 0.025 + 1e-9  # half the resolution, with room for rounding


class FakeCircuit:
    """Trip point per held code; calibration lands on a given code."""

    def __init__(self, trips_mv, calibrated, cal_err=0, errors_mv=None):
        self.trips = {code: trip * 1e-3 for code, trip in trips_mv.items()}
        self.calibrated = calibrated
        self.cal_err = cal_err
        self.errors = [error * 1e-3 for error in (errors_mv or [0] * 7)]
        self.aim = Aim(7)
        self.codes = []

    def read(self, trials, code=None):
        self.codes.append(code)
        used = self.calibrated if code is None else code
        margins = self.aim.request(trials)
        seen = [margin + error for margin, error in zip(margins, self.errors)]
        self.aim.learn(margins, seen)
        bits = [int(margin > self.trips[used]) for margin in seen]
        return Read(bits, used, self.cal_err, seen=seen)


def offset_chain(offset_mv, step_mv):
    return {code: offset_mv - (code - 16) * step_mv for code in range(32)}


# trip bench

def test_offsets_positive():
    circuit = FakeCircuit(offset_chain(3.1, 1.5), calibrated=18)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.1, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.1, abs=TOLERANCE_MV)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.1, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(3.1, abs=TOLERANCE_MV)
    assert figures["trim_code"] == 18
    assert figures["runs"] == 7
    assert circuit.codes == [None, 18, 18, 16, 16, 16, 16]


def test_offsets_negative():
    circuit = FakeCircuit(offset_chain(-4.4, 1.5), calibrated=14)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.4, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(4.4, abs=TOLERANCE_MV)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-1.4, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(-4.4, abs=TOLERANCE_MV)
    assert figures["trim_code"] == 14


def test_offsets_use_the_margins_the_circuit_applied():
    # each fuse misses its margin by a fixed amount, larger than the last run's spacing
    errors = [0.15, -0.12, 0.08, -0.15, 0.11, -0.09, 0.14]
    circuit = FakeCircuit(offset_chain(3.1, 1.5), calibrated=18, errors_mv=errors)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.1, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(3.1, abs=TOLERANCE_MV)


def test_offsets_at_mid_code_share_one_search():
    circuit = FakeCircuit(offset_chain(-0.6, 1.5), calibrated=16)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-0.6, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == figures["offset_trimmed_signed_mv"]
    assert figures["runs"] == 3
    assert circuit.codes == [None, 16, 16]


def test_offsets_report_calibration_error():
    circuit = FakeCircuit(offset_chain(24.0, 1.5), calibrated=31, cal_err=1)
    figures = measure_offsets(circuit)
    assert figures["cal_err"] == 1
    assert figures["offset_trimmed_mv"] == pytest.approx(1.5, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(24.0, abs=TOLERANCE_MV)


# trim bench

@pytest.mark.parametrize(
    "trips_mv, reach_mv",
    [
        ({0: 18.1, 16: -0.6, 31: -24.0}, 18.7),
        ({0: 20.3, 16: 1.1, 31: -15.2}, 16.3),
        ({0: -21.0, 16: 0.4, 31: 17.0}, 16.6),
        ({0: -16.2, 16: -1.0, 31: 22.8}, 15.2),
    ],
)
def test_trim_reach_and_step(trips_mv, reach_mv):
    circuit = FakeCircuit(trips_mv, calibrated=16)
    figures = measure_trim(circuit)
    assert figures["reach_mv"] == pytest.approx(reach_mv, abs=2 * TOLERANCE_MV)
    assert figures["step_mv"] == pytest.approx(abs(trips_mv[0] - trips_mv[31]) / 31, abs=2 * TOLERANCE_MV / 31)
    for code in (0, 16, 31):
        assert figures[f"trip_code{code}_mv"] == pytest.approx(trips_mv[code], abs=TOLERANCE_MV)
    assert figures["runs"] == 12
    assert None not in circuit.codes


# reads of the mc deck

# the margins that the deck of read.log was given
LOG_MARGINS = [margin * 1e-3 for margin in (-14, -10, -6, -2, 2, 6, 10, 14)]


def test_interpret_read():
    figures = check_log((CASES / "read.log").read_bytes(), 0, REQUIRED)
    read = interpret(figures, LOG_MARGINS)
    assert read.bits == [0, 0, 0, 1, 1, 1, 1, 1]
    assert read.code == 17
    assert read.cal_err == 0
    assert read.margin_error == pytest.approx(3e-6, rel=1e-3)


@pytest.mark.parametrize(
    "change, code, message",
    [
        ({"valid": 0}, None, "valid"),
        ({"bit4": 0.5}, None, "bit4"),
        ({"trim_code": 32}, None, "trim_code"),
        ({}, 16, "held"),
    ],
)
def test_interpret_bad_read_fails(change, code, message):
    figures = check_log((CASES / "read.log").read_bytes(), 0, REQUIRED)
    figures.update(change)
    with pytest.raises(SpiceError, match=message):
        interpret(figures, LOG_MARGINS, code)


def test_figures_print_as_name_equals_number():
    figures = {"offset_trimmed_mv": 0.0988, "trim_code": 18, "offset_untrimmed_signed_mv": -3.0971}
    assert parse(format_figures(figures), figures) == pytest.approx(figures)


def test_aim_takes_the_last_misses_off():
    aim = Aim(3)
    assert aim.request([1e-3, 2e-3, 3e-3]) == [1e-3, 2e-3, 3e-3]
    aim.learn([1e-3, 2e-3, 3e-3], [1.2e-3, 1.9e-3, 3.0e-3])
    assert aim.request([5e-3, 5e-3, 5e-3]) == pytest.approx([4.8e-3, 5.1e-3, 5.0e-3])
