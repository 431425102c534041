"""Offset before and after trim, from trip points bisected inside trip deck runs."""

import argparse
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from .model import ModelError, Runner
from .search import READS, WINDOW, SearchError, find_trip, replay
from .spice import ROOT, SpiceError, bench_includes, format_figures, gear_reruns, render, run

DECK = ROOT / "benches" / "trip.sp"
MID_CODE = 16
TOP_CODE = 31

# Input-referred trim step between the corners' 1.2 and 1.65 mV, used only to
# place the window of a search with another code held.
NOMINAL_STEP = 1.42e-3

# q is sampled 40 to 48 ns after the strobe, so a lag outside this range means
# the deck's stops no longer sit where the controller strobes.
LAG_NS = (38.0, 49.0)
SETTLED = 0.1
REQUEST_SLACK = 1e-6

REQUIRED = (
    [f"{name}{i}{unit}" for i in range(READS) for name, unit in (
        ("request", "_mv"), ("margin", "_mv"), ("decision", ""), ("level", ""), ("lag", "_ns"), ("bit", ""),
    )]
    + ["trim_code", "cal_err", "valid", "cal_margin_mv", "reference_v", "switch_drop_mv", "cell_current_ua"]
)

# fuses around the one being read in the pattern bench
INTACT = 100.0
OPEN = 10e6

# margin<1:0> of each test mode, and the read threshold it aims at in units of Rcal
MODES = {"high": (1, 2.0), "low": (2, 0.5)}


@dataclass
class Read:
    pairs: list
    code: int
    cal_err: int
    cal_margin: float = 0.0
    misses: list = None
    reference: float = 0.0
    switch_drop: float = 0.0
    cell_current: float = 0.0
    rcal: float = 0.0

    def resistance(self, margin):
        """Fuse resistance that puts ncom at margin above nref, as the deck sizes its fuses."""
        return (self.reference + margin - self.switch_drop) / self.cell_current


def whole(figures, name, top):
    value = figures[name]
    if value != int(value) or not 0 <= value <= top:
        raise SpiceError(f"figure {name} = {value} is not an integer from 0 to {top}")
    return int(value)


def interpret(figures, center, half, code=None, misses=None):
    """One run of the trip deck, checked for reads that did what the search assumes."""
    if whole(figures, "valid", 1) != 1:
        raise SpiceError("valid was never asserted, so the reads are not complete")
    read = Read(
        pairs=[],
        code=whole(figures, "trim_code", TOP_CODE),
        cal_err=whole(figures, "cal_err", 1),
        cal_margin=figures["cal_margin_mv"] * 1e-3,
        reference=figures["reference_v"],
        switch_drop=figures["switch_drop_mv"] * 1e-3,
        cell_current=figures["cell_current_ua"] * 1e-6,
        rcal=figures.get("rcal_kohm", 0.0) * 1e3,
    )
    if read.cell_current <= 0 or read.reference <= 0:
        raise SpiceError(
            f"cell current {figures['cell_current_ua']:g} uA and reference {read.reference:g} V "
            "give no fuse resistance"
        )
    if code is not None and read.code != code:
        raise SpiceError(f"trim code {read.code} was read back while {code} was held")

    requests = []
    for i in range(READS):
        lag = figures[f"lag{i}_ns"]
        if not LAG_NS[0] <= lag <= LAG_NS[1]:
            raise SpiceError(f"read {i} stopped {lag:.1f} ns after its strobe, outside {LAG_NS[0]:g} to {LAG_NS[1]:g} ns")
        level = figures[f"level{i}"]
        if SETTLED < level < 1 - SETTLED:
            raise SpiceError(f"decision {i} had not settled at the stop (q at {level:.0%} of the supply)")
        decision = whole(figures, f"decision{i}", 1)
        if decision != int(level > 0.5):
            raise SpiceError(f"decision {i} = {decision} does not match q at {level:.0%} of the supply")
        if whole(figures, f"bit{i}", 1) != decision:
            raise SpiceError(f"the controller registered bit {i} unlike the decision read at the stop")
        read.pairs.append((figures[f"margin{i}_mv"] * 1e-3, decision))
        requests.append(figures[f"request{i}_mv"] * 1e-3)
    read.misses = [seen - request for (seen, _), request in zip(read.pairs, requests)]

    expected = replay(center, half, read.pairs, misses)
    for i, (wanted, made) in enumerate(zip(expected, requests)):
        if abs(wanted - made) > REQUEST_SLACK:
            raise SpiceError(
                f"read {i} was requested at {made * 1e3:.4f} mV where the bisection asks {wanted * 1e3:.4f} mV"
            )
    return read


class Circuit:
    """The trip deck, one ngspice process in its own folder for every run."""

    def __init__(self, deck=DECK, folder=None):
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SpiceError("SIGNOFF_DIR is not set")
        try:
            self.text = Path(deck).read_text()
        except OSError as error:
            raise SpiceError(f"cannot read deck: {error}") from None
        self.folder = Path(folder).resolve()
        self.includes = bench_includes()
        self.runs = 0
        self.misses = None
        self.others = None
        self.margin = 0

    def read(self, center, half, code=None):
        """Calibrate and read with code None, otherwise read with the code held.

        From the second run on, each fuse's request is corrected by its own
        miss in the run before.
        """
        overrides = {"center": center, "half": half, "trim_ovr": 0 if code is None else 1}
        if code is not None:
            overrides["trim_in"] = code
        if self.others is not None:
            overrides["others"] = self.others
        if self.margin:
            overrides["margin_mode"] = self.margin
        if self.misses is not None:
            overrides["own"] = 1
            overrides.update({f"miss{i}": miss for i, miss in enumerate(self.misses)})

        self.runs += 1
        label = "calibrate" if code is None else f"code{code}"
        if self.others is not None:
            label += f"_others{self.others:g}"
        if self.margin:
            label += f"_margin{self.margin}"
        folder = self.folder / f"run{self.runs:02d}_{label}"
        figures = run(render(self.text, self.includes, overrides), folder, REQUIRED)
        try:
            read = interpret(figures, center, half, code, self.misses)
        except SpiceError as error:
            raise SpiceError(f"{folder}: {error}") from None
        self.misses = read.misses
        return read

    def set_pattern(self, others):
        """Every fuse but the one being read at others ohms; the misses of another pattern do not carry over."""
        self.others = others
        self.misses = None

    def set_margin(self, margin):
        """Read in a margin mode from the next run on; a mode's misses belong to its own fuse current."""
        self.margin = margin
        self.misses = None

    def model_steps(self):
        """The model's input-referred trim steps, from a block run on the same netlist."""
        try:
            return Runner(self.folder).blocks().steps
        except ModelError as error:
            raise SpiceError(f"model block run: {error}") from None


def held(circuit, code):
    def search_run(center, half):
        return circuit.read(center, half, code).pairs

    return search_run


def trimmed_trip(circuit):
    opening = circuit.read(0.0, WINDOW)
    return opening, find_trip(held(circuit, opening.code), first=opening.pairs)


def measure_offsets(circuit):
    opening, trimmed = trimmed_trip(circuit)
    code = opening.code

    # at the mid code the trimmed search already is the untrimmed one
    if code == MID_CODE:
        untrimmed = trimmed
        runs = trimmed.runs
    else:
        predicted = trimmed.trip + (code - MID_CODE) * NOMINAL_STEP
        untrimmed = find_trip(held(circuit, MID_CODE), center=predicted)
        runs = trimmed.runs + untrimmed.runs

    return {
        "offset_trimmed_mv": abs(trimmed.trip) * 1e3,
        "offset_untrimmed_mv": abs(untrimmed.trip) * 1e3,
        "offset_trimmed_signed_mv": trimmed.trip * 1e3,
        "offset_untrimmed_signed_mv": untrimmed.trip * 1e3,
        "trim_code": code,
        "cal_err": opening.cal_err,
        "cal_margin_mv": opening.cal_margin * 1e3,
        "residue_mv": (trimmed.trip - opening.cal_margin) * 1e3,
        "trip_kohm": opening.resistance(trimmed.trip) * 1e-3,
        "runs": runs,
    }


def measure_patterns(circuit):
    """Trimmed trip with every other fuse intact, then with every other fuse open."""
    figures = {}
    trips = {}
    margins = {}
    runs = 0
    for name, others in (("intact", INTACT), ("open", OPEN)):
        circuit.set_pattern(others)
        opening, trimmed = trimmed_trip(circuit)
        trips[name] = trimmed.trip
        margins[name] = opening.cal_margin
        runs += trimmed.runs
        figures[f"trip_{name}_mv"] = trimmed.trip * 1e3
        figures[f"trip_{name}_kohm"] = opening.resistance(trimmed.trip) * 1e-3
        figures[f"cal_margin_{name}_mv"] = opening.cal_margin * 1e3
        figures[f"trim_code_{name}"] = opening.code
        figures[f"cal_err_{name}"] = opening.cal_err
    figures["offset_open_mv"] = abs(trips["open"]) * 1e3
    figures["shift_mv"] = (trips["open"] - trips["intact"]) * 1e3
    figures["cal_shift_mv"] = (margins["open"] - margins["intact"]) * 1e3
    figures["runs"] = runs
    return figures


def measure_modes(circuit):
    """Trimmed trip resistance in each margin mode, against its aim in units of the calibration resistor."""
    figures = {}
    runs = 0
    for name, (margin, ratio) in MODES.items():
        circuit.set_margin(margin)
        opening, trimmed = trimmed_trip(circuit)
        if opening.rcal <= 0:
            raise SpiceError("the trip deck printed no rcal_kohm, so a mode's threshold has no aim")
        runs += trimmed.runs
        trip = opening.resistance(trimmed.trip)
        aim = ratio * opening.rcal
        error = (trip / aim - 1) * 100
        figures[f"trip_{name}_kohm"] = trip * 1e-3
        figures[f"aim_{name}_kohm"] = aim * 1e-3
        figures[f"{name}_error_signed_pct"] = error
        figures[f"{name}_error_pct"] = abs(error)
        figures[f"cell_current_{name}_ua"] = opening.cell_current * 1e6
        figures[f"trim_code_{name}"] = opening.code
    figures["rcal_kohm"] = opening.rcal * 1e-3
    figures["runs"] = runs
    return figures


def measure_ends(circuit):
    """Transient trip points with codes 16, 0 and 31 held, beside the trim bench's DC ones."""
    trips = {}
    runs = 0
    for code in (MID_CODE, 0, TOP_CODE):
        predicted = trips.get(MID_CODE, 0.0) - (code - MID_CODE) * NOMINAL_STEP
        search = find_trip(held(circuit, code), center=predicted)
        trips[code] = search.trip
        runs += search.runs
    figures = {f"trip_code{code}_mv": trip * 1e3 for code, trip in trips.items()}
    figures["reach_mv"] = min(trips[0] - trips[MID_CODE], trips[MID_CODE] - trips[TOP_CODE]) * 1e3
    figures["runs"] = runs
    return figures


def bench(measure, name, argv=None, circuit=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m etfuse.{name}")
    parser.add_argument("--deck", default=str(DECK), help="trip deck")
    args = parser.parse_args(argv)
    try:
        circuit = circuit or Circuit(args.deck)
        figures = measure(circuit)
    except (SpiceError, SearchError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["gear_reruns"] = len(gear_reruns)
    print(format_figures(figures))
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["--patterns"]:
        return bench(measure_patterns, "trip", argv[1:])
    if argv[:1] == ["--modes"]:
        return bench(measure_modes, "trip", argv[1:])
    if argv[:1] == ["--ends"]:
        return bench(measure_ends, "trip", argv[1:])
    return bench(measure_offsets, "trip", argv)


if __name__ == "__main__":
    sys.exit(main())
