from pathlib import Path

import pytest

from etfuse.search import READS, WIDE, WINDOW, Bisection
from etfuse.spice import SpiceError, check_log, parse
from etfuse.trip import (
    INTACT,
    NOMINAL_STEP,
    OPEN,
    REQUIRED,
    Read,
    bench,
    format_figures,
    interpret,
    measure_offsets,
    measure_modes,
    measure_patterns,
)

CASES = Path(__file__).parent / "cases"

# a clean run ends on a 10 mV / 2**6 bracket, so its middle is within half of that
TOLERANCE_MV = 10 / 2**6 / 2 + 1e-9

# misses of a real run (seen minus requested), in mV
MISSES_MV = [0.326, -0.482, -0.091, 0.109, 0.053, 0.003, -0.059, -0.023]

# nref, switch drop and Rcal's current at the end of settle, as a typ run gives them
REFERENCE = 0.165
SWITCH_DROP = 2.6e-3
CELL_CURRENT = 20e-6


class FakeCircuit:
    """Trip point per held code, read through the deck's halving; calibration lands on a given code."""

    def __init__(self, trips_mv, calibrated, cal_err=0, misses_mv=None, scramble=None):
        self.trips = {code: trip * 1e-3 for code, trip in trips_mv.items()}
        self.calibrated = calibrated
        self.cal_err = cal_err
        self.misses = [miss * 1e-3 for miss in (misses_mv or [0.0] * READS)]
        self.scramble = scramble
        self.calls = []
        self.others = None

    def read(self, center, half, code=None):
        self.calls.append((code, center, half))
        used = self.calibrated if code is None else code
        bisection = Bisection(center, half)
        pairs = []
        for index in range(READS):
            seen = bisection.requests[index] + self.misses[index]
            bit = int(seen > self.trips[used])
            bisection.record(seen, bit)
            pairs.append((seen, bit))
        if self.scramble:
            pairs = self.scramble(pairs)
        return Read(pairs, used, self.cal_err, reference=REFERENCE, switch_drop=SWITCH_DROP, cell_current=CELL_CURRENT)

    @property
    def codes(self):
        return [code for code, _, _ in self.calls]


def offset_chain(offset_mv, step_mv):
    """Trip point of every code for an untrimmed offset and a step."""
    return {code: offset_mv - (code - 16) * step_mv for code in range(32)}


class PatternCircuit(FakeCircuit):
    """Calibration lands on its own code and margin for each resistance of the other fuses."""

    def __init__(self, trips_mv, codes, cal_margins_mv):
        super().__init__(trips_mv, calibrated=None)
        self.codes_by_pattern = codes
        self.cal_margins = {others: margin * 1e-3 for others, margin in cal_margins_mv.items()}
        self.patterns = []

    def set_pattern(self, others):
        self.others = others

    def read(self, center, half, code=None):
        self.patterns.append(self.others)
        self.calibrated = self.codes_by_pattern[self.others]
        read = super().read(center, half, code)
        read.cal_margin = self.cal_margins[self.others]
        return read


# trip bench

def test_offsets_positive():
    circuit = FakeCircuit(offset_chain(3.1, 1.5), calibrated=18, misses_mv=MISSES_MV)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.1, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.1, abs=TOLERANCE_MV)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.1, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(3.1, abs=TOLERANCE_MV)
    assert figures["trim_code"] == 18
    assert figures["runs"] == 2
    assert circuit.codes == [None, 16]
    # (0.165 V + 0.1 mV - 2.6 mV) / 20 uA
    assert figures["trip_kohm"] == pytest.approx(8.125, abs=TOLERANCE_MV / 20e-6 * 1e-6)


def test_offsets_negative():
    circuit = FakeCircuit(offset_chain(-4.4, 1.5), calibrated=14, misses_mv=MISSES_MV)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.4, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(4.4, abs=TOLERANCE_MV)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-1.4, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(-4.4, abs=TOLERANCE_MV)
    assert figures["trim_code"] == 14
    assert figures["runs"] == 2
    # (0.165 V - 1.4 mV - 2.6 mV) / 20 uA
    assert figures["trip_kohm"] == pytest.approx(8.05, abs=TOLERANCE_MV / 20e-6 * 1e-6)


@pytest.mark.parametrize("code, offset_mv", [(18, 3.1), (14, -4.4)])
def test_untrimmed_window_is_placed_from_the_code(code, offset_mv):
    circuit = FakeCircuit(offset_chain(offset_mv, 1.5), calibrated=code)
    figures = measure_offsets(circuit)
    _, center, half = circuit.calls[1]
    predicted = figures["offset_trimmed_signed_mv"] * 1e-3 + (code - 16) * NOMINAL_STEP
    assert center == pytest.approx(predicted, abs=1e-12)
    assert half == WINDOW
    assert circuit.calls[0] == (None, 0.0, WINDOW)


def test_offsets_at_mid_code_share_one_run():
    circuit = FakeCircuit(offset_chain(-0.6, 1.5), calibrated=16, misses_mv=MISSES_MV)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(-0.6, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == figures["offset_trimmed_signed_mv"]
    assert figures["runs"] == 1
    assert circuit.codes == [None]


def test_offsets_report_calibration_error():
    circuit = FakeCircuit(offset_chain(24.0, 1.5), calibrated=31, cal_err=1)
    figures = measure_offsets(circuit)
    assert figures["cal_err"] == 1
    assert figures["offset_trimmed_mv"] == pytest.approx(1.5, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(24.0, abs=TOLERANCE_MV)
    assert figures["runs"] == 2


def test_untrimmed_prediction_that_misses_is_widened():
    # a 2 mV step puts code 16 at 20 mV, 5.8 mV beyond the window placed at 14.2 mV
    circuit = FakeCircuit(offset_chain(20.0, 2.0), calibrated=26)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(0.0, abs=TOLERANCE_MV)
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(20.0, abs=TOLERANCE_MV)
    assert figures["runs"] == 4
    # the widened run ends on 80 mV / 2**6, and the last window is twice that
    assert [half for _, _, half in circuit.calls] == pytest.approx([WINDOW, WINDOW, WIDE, 2.5e-3])


def test_trimmed_trip_outside_the_first_window_holds_the_code():
    # calibration that ends 6 mV off (a circuit fault) is searched again with its code held
    circuit = FakeCircuit({12: 6.0, 16: 0.4}, calibrated=12)
    figures = measure_offsets(circuit)
    assert figures["offset_trimmed_signed_mv"] == pytest.approx(6.0, abs=TOLERANCE_MV)
    assert circuit.codes[:3] == [None, 12, 12]


def test_decisions_out_of_order_give_no_figure(capsys):
    def swap(pairs):
        seen, bit = pairs[2]
        pairs[2] = (seen, 1 - bit)
        return pairs

    circuit = FakeCircuit(offset_chain(0.3, 1.5), calibrated=16, scramble=swap)
    assert bench(measure_offsets, "trip", [], circuit) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not monotonic" in output.err


def test_no_flip_gives_no_figure(capsys):
    circuit = FakeCircuit({16: 0.0, 17: 55.0}, calibrated=17)
    assert bench(measure_offsets, "trip", [], circuit) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no flip within +-40 mV" in output.err


def test_bench_prints_figures(capsys):
    circuit = FakeCircuit(offset_chain(-0.6, 1.5), calibrated=16)
    assert bench(measure_offsets, "trip", [], circuit) == 0
    figures = parse(capsys.readouterr().out, ["offset_trimmed_mv", "runs", "cpu_s"])
    assert figures["runs"] == 1
    assert figures["offset_trimmed_mv"] == pytest.approx(0.6, abs=TOLERANCE_MV)


# runs of the trip deck

def figures_of(name):
    return check_log((CASES / name).read_bytes(), 0, REQUIRED)


def test_interpret_trip_run():
    read = interpret(figures_of("trip_read.log"), 0.0, WINDOW)
    assert read.code == 16
    assert read.cal_err == 0
    assert read.cal_margin == pytest.approx(0.403736e-3)
    assert [bit for _, bit in read.pairs] == [0, 1, 1, 0, 0, 0, 0, 0]
    assert read.pairs[0][0] == pytest.approx(-4.65298e-3)
    assert read.pairs[7][0] == pytest.approx(0.170144e-3)
    assert read.reference == pytest.approx(0.164896)
    assert read.switch_drop == pytest.approx(2.10071e-3)
    assert read.cell_current == pytest.approx(20.3778e-6)
    # (0.164896 V - 2.10071 mV) / 20.3778 uA at zero margin
    assert read.resistance(0.0) == pytest.approx(7988.9, abs=0.1)


def test_interpret_checks_the_requests_against_the_bisection():
    figures = figures_of("trip_read.log")
    with pytest.raises(SpiceError, match="read 0 was requested"):
        interpret(figures, 0.0, 4e-3)
    with pytest.raises(SpiceError, match="read 0 was requested"):
        interpret(figures, 1e-3, WINDOW)
    figures["request5_mv"] += 0.002
    with pytest.raises(SpiceError, match="read 5 was requested"):
        interpret(figures, 0.0, WINDOW)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"decision3 = 0\n", b"", "decision3 is missing"),
        (b"margin5_mv = -0.310063\n", b"margin5_mv = -0.310#063\n", "margin5_mv is not a number"),
    ],
)
def test_broken_trip_log_fails(old, new, message):
    raw = (CASES / "trip_read.log").read_bytes()
    assert raw.count(old) == 1
    with pytest.raises(SpiceError, match=message):
        check_log(raw.replace(old, new), 0, REQUIRED)


@pytest.mark.parametrize(
    "change, code, message",
    [
        ({"valid": 0}, None, "valid"),
        ({"decision4": 0.5}, None, "decision4"),
        ({"trim_code": 32}, None, "trim_code"),
        ({}, 15, "held"),
        ({"lag3_ns": 228.9}, None, "read 3 stopped 228.9 ns"),
        ({"lag3_ns": 12.0}, None, "read 3 stopped 12.0 ns"),
        ({"level6": 0.45}, None, "decision 6 had not settled"),
        ({"level6": 0.98}, None, "decision 6 = 0 does not match"),
        ({"bit2": 0}, None, "registered bit 2"),
    ],
)
def test_interpret_bad_run_fails(change, code, message):
    figures = figures_of("trip_read.log")
    figures.update(change)
    with pytest.raises(SpiceError, match=message):
        interpret(figures, 0.0, WINDOW, code)


def test_figures_print_as_name_equals_number():
    figures = {"offset_trimmed_mv": 0.0988, "trim_code": 18, "offset_untrimmed_signed_mv": -3.0971}
    assert parse(format_figures(figures), figures) == pytest.approx(figures)


def test_interpret_keeps_each_fuse_miss():
    figures = figures_of("trip_read.log")
    read = interpret(figures, 0.0, WINDOW)
    assert read.misses[0] == pytest.approx((figures["margin0_mv"] - figures["request0_mv"]) * 1e-3)
    assert read.misses[7] == pytest.approx((figures["margin7_mv"] - figures["request7_mv"]) * 1e-3)
    assert len(read.misses) == READS


def test_interpret_checks_the_requests_against_own_misses():
    # the logged run was a first run, so a replay with misses must not match it
    with pytest.raises(SpiceError, match="read 0 was requested"):
        interpret(figures_of("trip_read.log"), 0.0, WINDOW, misses=[0.1e-3] * READS)


# trip resistance and the fuse-pattern bench

@pytest.mark.parametrize("margin, kohm", [(0.0, 8.12), (1e-3, 8.17), (-1e-3, 8.07)])
def test_trip_resistance(margin, kohm):
    read = Read([], 16, 0, reference=REFERENCE, switch_drop=SWITCH_DROP, cell_current=CELL_CURRENT)
    assert read.resistance(margin) == pytest.approx(kohm * 1e3, abs=1e-6)
    # half the current is twice the resistance
    read.cell_current = CELL_CURRENT / 2
    assert read.resistance(margin) == pytest.approx(2 * kohm * 1e3, abs=1e-6)


@pytest.mark.parametrize(
    "codes, margins_mv, shift_mv",
    [
        # open fuses leak less, so calibration lands a code lower and the trip moves up a step
        ({INTACT: 16, OPEN: 15}, {INTACT: 0.02, OPEN: 1.21}, 1.5),
        ({INTACT: 15, OPEN: 16}, {INTACT: 1.21, OPEN: 0.02}, -1.5),
    ],
)
def test_patterns_shift_both_ways(codes, margins_mv, shift_mv):
    circuit = PatternCircuit(offset_chain(0.3, 1.5), codes, margins_mv)
    figures = measure_patterns(circuit)
    trips = {others: 0.3 - (code - 16) * 1.5 for others, code in codes.items()}
    assert figures["trip_intact_mv"] == pytest.approx(trips[INTACT], abs=TOLERANCE_MV)
    assert figures["trip_open_mv"] == pytest.approx(trips[OPEN], abs=TOLERANCE_MV)
    assert figures["offset_open_mv"] == pytest.approx(abs(trips[OPEN]), abs=TOLERANCE_MV)
    assert figures["shift_mv"] == pytest.approx(shift_mv, abs=2 * TOLERANCE_MV)
    assert figures["cal_shift_mv"] == pytest.approx(margins_mv[OPEN] - margins_mv[INTACT])
    assert figures["trim_code_open"] == codes[OPEN]
    kohm = (REFERENCE + trips[OPEN] * 1e-3 - SWITCH_DROP) / CELL_CURRENT * 1e-3
    assert figures["trip_open_kohm"] == pytest.approx(kohm, abs=TOLERANCE_MV / 20e-6 * 1e-6)
    # intact first, then open, each from a calibration run
    assert circuit.patterns[0] == INTACT and circuit.patterns[-1] == OPEN
    assert circuit.codes.count(None) == 2


def test_patterns_without_a_flip_give_no_figure(capsys):
    circuit = PatternCircuit({16: 0.0, 17: 55.0}, {INTACT: 16, OPEN: 17}, {INTACT: 0.0, OPEN: 0.0})
    assert bench(measure_patterns, "trip", [], circuit) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no flip" in output.err


def test_trip_run_without_cell_current_fails():
    figures = figures_of("trip_read.log")
    figures["cell_current_ua"] = 0.0
    with pytest.raises(SpiceError, match="give no fuse resistance"):
        interpret(figures, 0.0, WINDOW)


def test_trip_log_without_reference_fails():
    text = (CASES / "trip_read.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("reference_v"))
    with pytest.raises(SpiceError, match="reference_v is missing"):
        check_log(text.encode(), 0, REQUIRED)


class ModeCircuit(FakeCircuit):
    """Each margin mode reads at its own fuse current and lands its trip at its own margin."""

    def __init__(self, trips_mv, currents_ua, rcal_kohm):
        super().__init__(offset_chain(0.0, 1.5), calibrated=16)
        self.mode_trips = trips_mv
        self.currents = currents_ua
        self.rcal = rcal_kohm * 1e3
        self.margins = []

    def set_margin(self, margin):
        self.margin = margin

    def read(self, center, half, code=None):
        self.margins.append(self.margin)
        self.trips = {code: trip * 1e-3 for code, trip in offset_chain(self.mode_trips[self.margin], 1.5).items()}
        read = super().read(center, half, code)
        read.cell_current = self.currents[self.margin] * 1e-6
        read.rcal = self.rcal
        return read


@pytest.mark.parametrize("high_mv, low_mv", [(0.4, -0.6), (-0.6, 0.4)])
def test_modes_aim_at_twice_and_half_rcal(high_mv, low_mv):
    circuit = ModeCircuit({1: high_mv, 2: low_mv}, {1: 10.0, 2: 40.0}, 8.0)
    figures = measure_modes(circuit)
    high = (REFERENCE + high_mv * 1e-3 - SWITCH_DROP) / 10e-6
    low = (REFERENCE + low_mv * 1e-3 - SWITCH_DROP) / 40e-6
    assert figures["trip_high_kohm"] == pytest.approx(high * 1e-3, abs=TOLERANCE_MV / 10e-6 * 1e-6)
    assert figures["trip_low_kohm"] == pytest.approx(low * 1e-3, abs=TOLERANCE_MV / 40e-6 * 1e-6)
    assert figures["aim_high_kohm"] == pytest.approx(16.0)
    assert figures["aim_low_kohm"] == pytest.approx(4.0)
    assert figures["high_error_signed_pct"] == pytest.approx((high / 16e3 - 1) * 100, abs=0.05)
    assert figures["low_error_signed_pct"] == pytest.approx((low / 4e3 - 1) * 100, abs=0.05)
    assert figures["high_error_pct"] == pytest.approx(abs(figures["high_error_signed_pct"]))
    assert figures["low_error_pct"] == pytest.approx(abs(figures["low_error_signed_pct"]))
    # high first, then low, each from a calibration run in its own mode
    assert circuit.margins[0] == 1 and circuit.margins[-1] == 2
    assert circuit.codes.count(None) == 2


def test_modes_without_rcal_fail(capsys):
    circuit = ModeCircuit({1: 0.0, 2: 0.0}, {1: 10.0, 2: 40.0}, 0.0)
    assert bench(measure_modes, "trip", [], circuit) == 1
    assert "no rcal_kohm" in capsys.readouterr().err
