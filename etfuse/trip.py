"""Offset before and after trim, from trip-point searches on the mc deck."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .search import RESOLUTION, TRIALS, WINDOW, SearchError, find_trip, split
from .spice import ROOT, SpiceError, bench_includes, render, run

DECK = ROOT / "benches" / "mc.sp"
MID_CODE = 16
TOP_CODE = 31

FUSES = 8

# Trial margins of the calibrate-and-read run, 3.2 mV apart from -9.6 to +9.6 mV.
# A trimmed trip point inside them is bracketed to 3.2 mV, so two held-code
# runs of eightfold narrowing reach 0.05 mV.
FIRST_MARGINS = split(-12.8e-3, 12.8e-3)

REQUIRED = (
    [f"bit{i}" for i in range(FUSES)]
    + [f"margin{i}_mv" for i in range(FUSES)]
    + ["trim_code", "cal_err", "valid"]
)


@dataclass
class Read:
    bits: list
    code: int
    cal_err: int
    margin_error: float = 0.0
    seen: list = None


def whole(figures, name, top):
    value = figures[name]
    if value != int(value) or not 0 <= value <= top:
        raise SpiceError(f"figure {name} = {value} is not an integer from 0 to {top}")
    return int(value)


def interpret(figures, margins, code=None):
    """One read of the mc deck, checked for a run that did its job."""
    if whole(figures, "valid", 1) != 1:
        raise SpiceError("valid was never asserted, so the bits are not a read")
    read = Read(
        bits=[whole(figures, f"bit{i}", 1) for i in range(len(margins))],
        code=whole(figures, "trim_code", TOP_CODE),
        cal_err=whole(figures, "cal_err", 1),
    )
    if code is not None and read.code != code:
        raise SpiceError(f"trim code {read.code} was read back while {code} was held")
    read.seen = [figures[f"margin{i}_mv"] * 1e-3 for i in range(len(margins))]
    read.margin_error = max(abs(seen - margin) for seen, margin in zip(read.seen, margins))
    return read


class Aim:
    """Per-fuse correction of the requested margins.

    Each fuse's switch differs from the calibration switch by a few ohms, so
    the deck's margins miss their targets by a fixed amount per fuse and
    sample. The misses of the last run are
    taken off the next request.
    """

    def __init__(self, count):
        self.offsets = [0.0] * count

    def request(self, targets):
        return [target - offset for target, offset in zip(targets, self.offsets)]

    def learn(self, requested, seen):
        self.offsets = [applied - margin for applied, margin in zip(seen, requested)]


class Circuit:
    """The mc deck, one ngspice process in its own folder for every read."""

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
        self.margin_error = 0.0
        self.aim = Aim(FUSES)

    def read(self, trials, code=None):
        """Calibrate and read with code None, otherwise read with the code held.

        Fuse 0 is read right after the calibration resistor, so up to 4 % of
        the step from zero margin is still on ncom at its strobe (0.9 mV at the
        end codes). It carries a leading margin one spacing below the trials,
        and its bit is left out, so that every trial follows a close margin.
        The search then works on the margins the deck printed 5 ns before
        each strobe.
        """
        if len(trials) != TRIALS:
            raise ValueError(f"{TRIALS} margins are read at a time, not {len(trials)}")
        spacing = (trials[-1] - trials[0]) / (TRIALS - 1) or RESOLUTION
        targets = [trials[0] - spacing] + list(trials)
        margins = self.aim.request(targets)
        overrides = {f"m{i}": margin for i, margin in enumerate(margins)}
        overrides["trim_ovr"] = 0 if code is None else 1
        if code is not None:
            overrides["trim_in"] = code

        self.runs += 1
        label = "calibrate" if code is None else f"code{code}"
        folder = self.folder / f"run{self.runs:02d}_{label}"
        figures = run(render(self.text, self.includes, overrides), folder, REQUIRED)
        try:
            read = interpret(figures, margins, code)
        except SpiceError as error:
            raise SpiceError(f"{folder}: {error}") from None
        self.aim.learn(margins, read.seen)
        trial_error = max(abs(seen - margin) for seen, margin in zip(read.seen[1:], margins[1:]))
        self.margin_error = max(self.margin_error, trial_error)
        read.bits = read.bits[1:]
        read.seen = read.seen[1:]
        return read


def held(circuit, code):
    def decide(margins):
        read = circuit.read(margins, code)
        return read.bits, read.seen

    return decide


def measure_offsets(circuit, window=WINDOW, resolution=RESOLUTION):
    opening = circuit.read(FIRST_MARGINS)
    code = opening.code
    trimmed = find_trip(held(circuit, code), window, resolution, first=list(zip(opening.seen, opening.bits)))

    # At the mid code the trimmed search already is the untrimmed one.
    if code == MID_CODE:
        untrimmed = trimmed
        runs = 1 + trimmed.runs
    else:
        untrimmed = find_trip(held(circuit, MID_CODE), window, resolution)
        runs = 1 + trimmed.runs + untrimmed.runs

    return {
        "offset_trimmed_mv": abs(trimmed.trip) * 1e3,
        "offset_untrimmed_mv": abs(untrimmed.trip) * 1e3,
        "offset_trimmed_signed_mv": trimmed.trip * 1e3,
        "offset_untrimmed_signed_mv": untrimmed.trip * 1e3,
        "trim_code": code,
        "cal_err": opening.cal_err,
        "runs": runs,
    }


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def bench(measure, name, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m etfuse.{name}")
    parser.add_argument("--deck", default=str(DECK), help="calibrate-and-read deck")
    args = parser.parse_args(argv)
    try:
        circuit = Circuit(args.deck)
        figures = measure(circuit)
    except (SpiceError, SearchError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    figures["margin_error_uv"] = circuit.margin_error * 1e6
    print(format_figures(figures))
    return 0


def main(argv=None):
    return bench(measure_offsets, "trip", argv)


if __name__ == "__main__":
    sys.exit(main())
