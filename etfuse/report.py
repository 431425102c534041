"""Trim code and data of one read-bench run, from its ngspice log."""

import sys
from pathlib import Path

from .spice import SpiceError, check_log

FIGURES = ("valid", "cal_err", "trim_code", "data", "data_errors")


def whole(figures, name, top):
    value = figures[name]
    if value != int(value) or not 0 <= value <= top:
        raise SpiceError(f"figure {name} = {value} is not an integer from 0 to {top}")
    return int(value)


def summary(raw):
    figures = check_log(raw, 0, FIGURES)
    data = whole(figures, "data", 255)
    return "\n".join(
        [
            f"trim code    {whole(figures, 'trim_code', 31)}",
            f"data         0x{data:02X} ({data:08b})",
            f"valid        {whole(figures, 'valid', 1)}",
            f"cal_err      {whole(figures, 'cal_err', 1)}",
            f"data errors  {whole(figures, 'data_errors', 8)}",
        ]
    )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m etfuse.report RUN_LOG", file=sys.stderr)
        return 2
    try:
        print(summary(Path(argv[0]).read_bytes()))
    except OSError as error:
        print(f"report: cannot read {argv[0]}: {error.strerror}", file=sys.stderr)
        return 1
    except SpiceError as error:
        print(f"report: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
