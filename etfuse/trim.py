"""Trim reach and step, from trip points with the code held at 0, 16 and 31."""

import sys

from .search import RESOLUTION, WINDOW, find_trip
from .trip import MID_CODE, TOP_CODE, bench, held


def measure_trim(circuit, window=WINDOW, resolution=RESOLUTION):
    searches = {code: find_trip(held(circuit, code), window, resolution) for code in (0, MID_CODE, TOP_CODE)}
    low, mid, top = (searches[code].trip for code in (0, MID_CODE, TOP_CODE))
    return {
        "reach_mv": min(abs(low - mid), abs(top - mid)) * 1e3,
        "step_mv": abs(low - top) / TOP_CODE * 1e3,
        "trip_code0_mv": low * 1e3,
        "trip_code16_mv": mid * 1e3,
        "trip_code31_mv": top * 1e3,
        "runs": sum(search.runs for search in searches.values()),
    }


def main(argv=None):
    return bench(measure_trim, "trim", argv)


if __name__ == "__main__":
    sys.exit(main())
