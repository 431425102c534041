"""A read-path deck run as a command bench through the project's runner, which reruns a stop with gear."""

import argparse
import os
import resource
import sys
from pathlib import Path

from .spice import ROOT, SpiceError, bench_includes, format_figures, gear_reruns, render, run

READS = 8

# what every deck on benches/readpath.spi prints
REQUIRED = (
    ["data_errors", "misread", "valid", "data", "trim_code", "cal_err", "gear"]
    + [f"bit{i}" for i in range(READS)]
    + [f"margin{i}_mv" for i in range(READS)]
    + [f"settled_margin{i}_mv" for i in range(READS)]
    + ["t_valid_us", "idd_read_ua", "cal_margin_mv", "cell_current_ua", "switch_drop_mv"]
)


def parameters(names):
    """Overrides from signoff's SIGNOFF_<NAME> variables, one for each name asked for."""
    overrides = {}
    for name in names:
        variable = f"SIGNOFF_{name.upper()}"
        value = os.environ.get(variable)
        if value is None:
            raise SpiceError(f"{variable} is not set, so the deck's {name} would stand unchecked")
        try:
            overrides[name] = float(value)
        except ValueError:
            raise SpiceError(f"{variable} = {value!r} is not a number") from None
    return overrides


def measure(deck, folder, names=(), required=()):
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read deck: {error}") from None
    rendered = render(text, bench_includes(), parameters(names))
    return run(rendered, Path(folder) / Path(deck).stem, REQUIRED + list(required))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.deck")
    parser.add_argument("deck", help="deck that includes benches/readpath.spi")
    parser.add_argument("--param", action="append", default=[], help="deck parameter taken from SIGNOFF_<NAME>")
    parser.add_argument("--require", action="append", default=[], help="figure the deck must print, beside the read figures")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    name = deck.stem
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SpiceError("SIGNOFF_DIR is not set")
        figures = measure(deck, folder, args.param, args.require)
    except SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["runs"] = 1
    figures["gear_reruns"] = len(gear_reruns)
    print(format_figures(figures, ".10g"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
