"""Generates doc/CELL_layout.png for every drawn block (build/layout/CELL.gds).

Run from the project root with `$PYTHON_EXE doc/layout_plot.py [--out FOLDER] [CELL ...]` after
`make layout`; FOLDER defaults to doc.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("core", "bias", "front")

# kit GDS layers shown: Activ, GatPoly, Metal1 to Metal4, NWell
SHOWN = {1, 5, 8, 10, 30, 50, 31}
WIDTH = 1200


def render(view, box, height):
    view.zoom_box(box)
    return view.get_pixels(WIDTH, height)


def plot(cell, folder):
    gds = ROOT / f"build/layout/{cell}.gds"
    png = folder / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"layout_plot: {gds} is missing, run make layout first")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout_plot: PDK_ROOT is not set")
    lyp = Path(pdk) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        sys.exit(f"layout_plot: the kit's layer properties {lyp} are missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        index = layer.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        layer.visible = info is not None and info.layer in SHOWN and info.datatype == 0

    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    render(view, box, height).write_png(str(png))
    print(f"layout_plot: wrote {png} ({png.stat().st_size // 1024} kB)")


def main():
    args = sys.argv[1:]
    folder = ROOT / "doc"
    if args[:1] == ["--out"]:
        if len(args) < 2:
            sys.exit("layout_plot: --out needs a folder")
        folder = Path(args[1]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        args = args[2:]
    for cell in args or CELLS:
        if cell not in CELLS:
            sys.exit(f"layout_plot: {cell} is not a drawn block ({', '.join(CELLS)})")
        plot(cell, folder)


if __name__ == "__main__":
    main()
