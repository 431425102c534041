"""Trim reach and step from DC trip points with the code held at 0, 16 and 31, beside the model's step."""

import argparse
import os
import resource
import sys
from pathlib import Path

from .model import CODES, MID_CODE, ModelError, Runner
from .spice import ROOT, SpiceError, bench_includes, format_figures, render, run

DECK = ROOT / "benches" / "trimdc.sp"
TOP_CODE = CODES - 1
TRIM_CODES = (0, MID_CODE, TOP_CODE)
REQUIRED = [f"trip_code{code}_mv" for code in TRIM_CODES]

# The DC trip point is the margin at which the preamp and DAC currents balance with
# out held at diode. A read's trip point adds what happens at the strobe (the
# latch's offset over the strobe gain, kickback, Seq's charge), and that is the
# same at every code, because the strobe gain scales the input and the DAC alike.
# The differences of trip points, reach and step, are then those of the reads.
NOTE = (
    "note: trip points are DC balances of the bias, front end and core with out held at diode; "
    "a read adds the same strobe terms at every code, so reach and steps are those of a read"
)


def measure_trim(trips, model):
    """Reach and steps from the trip points of codes 0, 16 and 31 (volts), against the model's steps."""
    missing = [code for code in TRIM_CODES if code not in trips]
    if missing:
        raise SpiceError(f"no trip point for code {missing[0]}")
    low, mid, top = (trips[code] for code in TRIM_CODES)
    steps = {
        "full": (low - top) / TOP_CODE,
        "low": (low - mid) / MID_CODE,
        "high": (mid - top) / (TOP_CODE - MID_CODE),
    }
    for part, step in steps.items():
        if not step > 0:
            raise SpiceError(f"the trip point does not fall with the code over the {part} range")

    # over the whole range and each half, so that a code that lands in the wrong place shows
    errors = {part: abs(model[part] - steps[part]) / steps[part] * 100 for part in steps}

    return {
        "reach_mv": min(low - mid, mid - top) * 1e3,
        "step_mv": steps["full"] * 1e3,
        "step_low_mv": steps["low"] * 1e3,
        "step_high_mv": steps["high"] * 1e3,
        "model_step_mv": model["full"] * 1e3,
        "model_step_low_mv": model["low"] * 1e3,
        "model_step_high_mv": model["high"] * 1e3,
        "model_error_pct": max(errors.values()),
        "trip_code0_mv": low * 1e3,
        "trip_code16_mv": mid * 1e3,
        "trip_code31_mv": top * 1e3,
    }


def dc_trips(folder, deck=DECK):
    """Trip points of codes 0, 16 and 31 from one DC run of the blocks."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read deck: {error}") from None
    figures = run(render(text, bench_includes()), Path(folder) / "trim_dc", REQUIRED)
    return {code: figures[f"trip_code{code}_mv"] * 1e-3 for code in TRIM_CODES}


def model_steps(folder):
    try:
        return Runner(folder).blocks().steps
    except ModelError as error:
        raise SpiceError(f"model block run: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.trim")
    parser.add_argument("--deck", default=str(DECK), help="DC trim deck")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SpiceError("SIGNOFF_DIR is not set")
        figures = measure_trim(dc_trips(folder, args.deck), model_steps(folder))
    except SpiceError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    # one DC run and the model's block run
    figures["runs"] = 2
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    print(NOTE)
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
