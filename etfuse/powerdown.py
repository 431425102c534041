"""Power-down current of the whole part: the read path's bench, plus the controller's as gates."""

import os
import resource
import sys
from pathlib import Path

from .spice import ROOT, SpiceError, bench_includes, format_figures, gear_reruns, render, run

DECK = ROOT / "benches" / "powerdown.sp"
LEAKAGE = ROOT / "benches" / "leakage.sp"
GATES = ROOT / "build" / "gates" / "etfuse_ctrl_gates.spice"
LEAKAGE_FIGURES = ["idd_ctrl_ua", "idd_drift_pct", "output_errors", "vddv_pd_v"]


def measure(folder):
    if not GATES.is_file():
        raise SpiceError(f"{GATES} is missing; run make build")
    includes = bench_includes()
    figures = run(render(DECK.read_text(), includes), folder / "powerdown", ["idd_pd_ua", "data_errors", "valid"])
    leakage = run(render(LEAKAGE.read_text(), includes), folder / "leakage", LEAKAGE_FIGURES)

    # A controller that loses an output in power-down has no power-down current worth adding.
    lost = int(leakage["output_errors"])
    if lost:
        raise SpiceError(f"the controller's gates lost {lost} outputs in power-down; see {folder / 'leakage'}")

    analog = figures.pop("idd_pd_ua")
    figures["idd_pd_analog_ua"] = analog
    figures["idd_pd_ctrl_ua"] = leakage["idd_ctrl_ua"]
    figures["idd_pd_ua"] = analog + leakage["idd_ctrl_ua"]
    figures["idd_pd_ctrl_drift_pct"] = leakage["idd_drift_pct"]
    figures["vddv_pd_v"] = leakage["vddv_pd_v"]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SpiceError("SIGNOFF_DIR is not set")
        figures = measure(Path(folder))
    except SpiceError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["runs"] = 2
    figures["gear_reruns"] = len(gear_reruns)
    print(format_figures(figures, ".6g"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
