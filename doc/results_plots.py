"""Draws the datasheet's trim, offset and yield plots from a sign-off run of signoff/etfuse.toml.

Generated files: doc/trim_transfer.png, doc/offsets.png and doc/yield.png. Run
from the project root as `python3 doc/results_plots.py RUN [MODEL_RUN]` with RUN
the folder of `signoff run signoff/etfuse.toml` (build/signoff/etfuse) and
MODEL_RUN that of `signoff sim signoff/etfuse.toml model --corner
typ,slow_cold,fast_hot`, since no row reads the model bench and `signoff run`
leaves it out. The model takes its untrimmed offset and residue from RUN's trip
samples. It runs no simulation, and prints the comparison of the model's
trimmed offsets with the trip bench's.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from etfuse.model import CODES, SEEDS, draw_parts, parameters_from_log, read_trip_run, read_yield, trip_parameters  # noqa: E402
from etfuse.spice import parse  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
GROUP = 20
TRIP_FIGURES = ("offset_trimmed_signed_mv", "offset_untrimmed_signed_mv")
TRIM_FIGURES = ("trip_code0_mv", "trip_code16_mv", "trip_code31_mv", "step_mv", "model_step_mv")


def figures(path, names):
    if not path.is_file():
        raise SystemExit(f"results_plots: {path} is missing")
    return parse(path.read_text(), names)


def samples(run, bench, corner):
    """Figures of every mismatch sample of a bench at one corner."""
    pattern = re.compile(rf"^{corner}(?:_margin_[0-9.]+)?_sample_(\d+)$")
    found = sorted((folder for folder in (run / "spec" / bench).iterdir() if pattern.match(folder.name)),
                   key=lambda folder: int(pattern.match(folder.name).group(1)))
    if not found:
        raise SystemExit(f"results_plots: no {bench} samples at {corner} under {run}")
    return found


def load(run, model_run):
    data = {}
    for corner in CORNERS:
        log = model_run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"results_plots: {log} is missing")
        params, _ = parameters_from_log(log.read_text())
        # the untrimmed offset and the residue from the same run's trip samples
        params = trip_parameters(params, read_trip_run(run, corner))
        trim = figures(run / "spec" / "trim" / corner / "command.log", TRIM_FIGURES)
        trips = [figures(folder / "command.log", TRIP_FIGURES) for folder in samples(run, "trip", corner)]
        data[corner] = {
            "params": params,
            "parts": draw_parts(params, SEEDS),
            "trim": trim,
            "trimmed": np.array([trip["offset_trimmed_signed_mv"] for trip in trips]),
            "untrimmed": np.array([trip["offset_untrimmed_signed_mv"] for trip in trips]),
        }
    return data


def trim_transfer(data, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    codes = np.arange(CODES)
    for corner in CORNERS:
        entry = data[corner]
        ax.plot(codes, entry["params"].trips * 1e3, color=COLOURS[corner], label=f"{corner}, model")
        points = [entry["trim"][f"trip_code{code}_mv"] for code in (0, 16, 31)]
        ax.plot([0, 16, 31], points, "o", color=COLOURS[corner], mfc="none", label=f"{corner}, trim bench")
    ax.axhline(15, color="grey", ls=":", lw=0.8)
    ax.axhline(-15, color="grey", ls=":", lw=0.8)
    ax.set_xlabel("trim code held")
    ax.set_ylabel("trip point (mV of margin)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


def offsets(data, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        entry = data[corner]
        spread = np.linspace(-0.12, 0.12, len(entry["trimmed"]))
        ax.plot(index - 0.18 + spread, entry["untrimmed"], "o", mfc="none", color=COLOURS[corner], ms=4)
        ax.plot(index + 0.18 + spread, entry["trimmed"], "o", color=COLOURS[corner], ms=4)
    ax.axhline(2, color="grey", ls=":", lw=0.8)
    ax.axhline(-2, color="grey", ls=":", lw=0.8)
    ax.set_xticks(range(len(CORNERS)), [f"{corner}\nbefore | after" for corner in CORNERS])
    ax.set_ylabel("offset (mV)")
    ax.set_title("trip bench, 20 seeds a corner, before and after trim", fontsize=9)
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def yield_curves(data, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    margins = np.linspace(0.05, 4, 80)
    for corner in CORNERS:
        entry = data[corner]
        model = [read_yield(entry["parts"].trimmed, m * 1e-3, entry["params"].noise) for m in margins]
        ax.plot(margins, model, color=COLOURS[corner], label=f"{corner}, model")
        # a seed reads +-m right without noise when its trimmed trip lies inside +-m
        seen = [np.mean(np.abs(entry["trimmed"]) < m) for m in margins]
        ax.step(margins, seen, where="post", color=COLOURS[corner], ls="--", lw=0.9, label=f"{corner}, trip bench")
    ax.set_xlabel("sense margin (mV)")
    ax.set_ylabel("share of parts reading all 8 fuses")
    ax.set_ylim(0, 1.02)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def comparison(data):
    print(f"{'corner':10} {'source':12} {'mean':>7} {'sigma':>7} {'worst of 20':>12}  (trimmed offset, mV)")
    for corner in CORNERS:
        entry = data[corner]
        model = entry["parts"].trimmed * 1e3
        groups = np.abs(model[: len(model) // GROUP * GROUP]).reshape(-1, GROUP).max(axis=1)
        seen = entry["trimmed"]
        print(f"{corner:10} {'model':12} {model.mean():7.3f} {model.std():7.3f} {np.median(groups):8.2f} "
              f"(median of {len(groups)} groups, 90 % below {np.quantile(groups, 0.9):.2f})")
        print(f"{'':10} {'trip bench':12} {seen.mean():7.3f} {seen.std(ddof=1):7.3f} {np.abs(seen).max():8.2f} "
              f"({len(seen)} seeds)")
        untrimmed = entry["parts"].untrimmed * 1e3
        print(f"{'':10} {'untrimmed':12} model sigma {untrimmed.std():.3f}, "
              f"trip bench sigma {entry['untrimmed'].std(ddof=1):.3f}, mean {entry['untrimmed'].mean():.3f}")
        print(f"{'':10} {'step':12} model {entry['trim']['model_step_mv']:.3f}, trim bench {entry['trim']['step_mv']:.3f}")


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit("usage: python3 doc/results_plots.py RUN [MODEL_RUN]")
    run = Path(argv[0])
    data = load(run, Path(argv[-1]))
    trim_transfer(data, ROOT / "doc" / "trim_transfer.png")
    offsets(data, ROOT / "doc" / "offsets.png")
    yield_curves(data, ROOT / "doc" / "yield.png")
    comparison(data)


if __name__ == "__main__":
    main(sys.argv[1:])
