"""Trim reach and step, from trip points with the code held at 0, 16 and 31, beside the model's step."""

import sys

from .search import find_trip
from .trip import MID_CODE, NOMINAL_STEP, TOP_CODE, bench, held


def measure_trim(circuit):
    # each window is placed from the trips already found
    mid = find_trip(held(circuit, MID_CODE))
    low = find_trip(held(circuit, 0), center=mid.trip + MID_CODE * NOMINAL_STEP)
    step = (low.trip - mid.trip) / MID_CODE
    top = find_trip(held(circuit, TOP_CODE), center=mid.trip - (TOP_CODE - MID_CODE) * step)

    steps = {
        "full": (low.trip - top.trip) / TOP_CODE,
        "low": (low.trip - mid.trip) / MID_CODE,
        "high": (mid.trip - top.trip) / (TOP_CODE - MID_CODE),
    }

    # The model's steps from the block run at the same corner, over the whole
    # range and each half, so that a code that lands in the wrong place shows.
    model = circuit.model_steps()
    errors = {part: abs(model[part] - steps[part]) / abs(steps[part]) * 100 for part in steps}

    return {
        "reach_mv": min(abs(low.trip - mid.trip), abs(top.trip - mid.trip)) * 1e3,
        "step_mv": abs(steps["full"]) * 1e3,
        "step_low_mv": steps["low"] * 1e3,
        "step_high_mv": steps["high"] * 1e3,
        "model_step_mv": model["full"] * 1e3,
        "model_step_low_mv": model["low"] * 1e3,
        "model_step_high_mv": model["high"] * 1e3,
        "model_error_pct": max(errors.values()),
        "trip_code0_mv": low.trip * 1e3,
        "trip_code16_mv": mid.trip * 1e3,
        "trip_code31_mv": top.trip * 1e3,
        "runs": mid.runs + low.runs + top.runs,
    }


def main(argv=None):
    return bench(measure_trim, "trim", argv)


if __name__ == "__main__":
    sys.exit(main())
