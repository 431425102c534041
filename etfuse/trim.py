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

    step_mv = abs(low.trip - top.trip) / TOP_CODE * 1e3

    # the model's step from the block run at the same corner
    model_step_mv = circuit.model_step() * 1e3

    return {
        "reach_mv": min(abs(low.trip - mid.trip), abs(top.trip - mid.trip)) * 1e3,
        "step_mv": step_mv,
        "model_step_mv": model_step_mv,
        "model_error_pct": abs(model_step_mv - step_mv) / step_mv * 100,
        "trip_code0_mv": low.trip * 1e3,
        "trip_code16_mv": mid.trip * 1e3,
        "trip_code31_mv": top.trip * 1e3,
        "runs": mid.runs + low.runs + top.runs,
    }


def main(argv=None):
    return bench(measure_trim, "trim", argv)


if __name__ == "__main__":
    sys.exit(main())
