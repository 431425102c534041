"""Draws the datasheet's plots from fresh runs with the drawn blocks' extracted netlists.

Generated files: doc/read_typ.png and doc/preamp_gain.png. Run from the
project root with `python3 doc/plots.py` after `make build`; it draws and extracts
the blocks with `make layout` and takes about three minutes of one core.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from etfuse.spice import pdk_root, render, run  # noqa: E402

# the drawn blocks as every bench simulates them
BLOCKS = [ROOT / "build" / "layout" / f"{name}_sim.spice" for name in ("core", "bias", "front")]
CORNERS = {
    "typ": ("tt", "typ", 1.2, 27),
    "slow_cold": ("ss", "wcs", 1.08, -40),
    "fast_hot": ("ff", "bcs", 1.32, 125),
}


def header(folder, corner):
    process, resistor, vdd, temp = CORNERS[corner]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{resistor}",
        f".lib {models}/cornerCAP.lib cap_{resistor}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    netlist = folder / "blocks.spice"
    for block in BLOCKS:
        if not block.is_file():
            raise SystemExit(f"plots: {block} is missing; run make layout")
    netlist.write_text("\n".join(block.read_text() for block in BLOCKS) + "\n")
    stdcells = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [path, stdcells, netlist]


def with_dump(deck, after, command):
    if after not in deck:
        raise SystemExit(f"plots: the deck has no '{after.strip()}' line to dump after")
    return deck.replace(after, after + command + "\n", 1)


def read_plot(folder):
    deck = render((ROOT / "benches" / "read.sp").read_text(), header(folder, "typ"))
    deck = deck.replace("stop when time", "save v(xdut.out) v(xdut.diode)\nstop when time", 1)
    deck = with_dump(
        deck,
        "let half = supply/2\n",
        "wrdata read.txt v(xdut.ncom)-v(xdut.nref) v(xdut.out)-v(xdut.diode) v(xdut.strobe) v(xdut.q) v(valid)",
    )
    run(deck, folder / "read", ["data", "trim_code"])
    data = np.loadtxt(folder / "read" / "read.txt")
    time = data[:, 0] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, data[:, 1] * 1e3, color="tab:blue")
    axes[0].set_ylabel("ncom - nref (mV)")
    axes[0].set_ylim(-9, 9)
    axes[1].plot(time, data[:, 3], color="tab:orange")
    axes[1].set_ylabel("out - diode (V)")
    axes[2].plot(time, data[:, 5], label="strobe", color="0.6")
    axes[2].plot(time, data[:, 7], label="q", color="tab:green")
    axes[2].plot(time, data[:, 9], label="valid", color="tab:red")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left", fontsize=8)
    for axis in axes:
        axis.set_xlim(2.4, 5.3)
        axis.grid(alpha=0.3)
    figure.suptitle("Calibration and reads of 0x2B at +-6 mV, typ, extracted core (read bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "read_typ.png", dpi=90)


def gain_plot(folder):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        deck = render((ROOT / "benches" / "preamp.sp").read_text(), header(folder, corner))
        # the extracted netlist is flat, so an inner net x/n is named x_n
        deck = deck.replace("xcore.xpre.tail", "xcore.xpre_tail")
        deck = with_dump(deck, "ac dec 10 1 1g\n", "wrdata gain.txt db(v(out)/(v(ncom)-v(nref)))")
        out = folder / f"gain_{corner}"
        run(deck, out, ["gain_db"])
        data = np.loadtxt(out / "gain.txt")
        axis.semilogx(data[:, 0], data[:, 1], label=corner)
    axis.axhline(30, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Preamp gain with its real loads, extracted core (preamp bench)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "preamp_gain.png", dpi=90)


def main():
    done = subprocess.run(["make", "layout"], cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit("plots: make layout failed")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        gain_plot(folder)
        read_plot(folder)
    return 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
