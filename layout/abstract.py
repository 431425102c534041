"""Rewrites the obstructions of a Magic LEF abstract (written with -pinonly) as the whole block on
every routing layer, less a halo round each pin on its own layer."""

import re
import sys

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
HALO = 0.3


def subtract(box, holes):
    """Rectangles covering box less the holes, as x slabs."""
    x0, y0, x1, y1 = box
    holes = [(max(a, x0), max(b, y0), min(c, x1), min(d, y1)) for a, b, c, d in holes]
    holes = [h for h in holes if h[0] < h[2] and h[1] < h[3]]
    xs = sorted({x0, x1, *(h[0] for h in holes), *(h[2] for h in holes)})
    pieces = []
    for left, right in zip(xs, xs[1:]):
        cuts = sorted((h[1], h[3]) for h in holes if h[0] < right and h[2] > left)
        y = y0
        for bottom, top in cuts:
            if bottom > y:
                pieces.append((left, y, right, bottom))
            y = max(y, top)
        if y < y1:
            pieces.append((left, y, right, y1))
    return pieces


def rewrite(text):
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not origin or not size:
        raise ValueError("no ORIGIN or SIZE in the abstract")
    x0, y0 = -float(origin.group(1)), -float(origin.group(2))
    box = (x0, y0, x0 + float(size.group(1)), y0 + float(size.group(2)))

    pins = {layer: [] for layer in LAYERS}
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer in pins:
            a, b, c, d = map(float, words[1:5])
            pins[layer].append((a - HALO, b - HALO, c + HALO, d + HALO))
        elif words[:1] == ["OBS"]:
            break
    if not any(pins.values()):
        raise ValueError("no pin shapes on a routing layer")

    lines = ["  OBS"]
    for name in LAYERS:
        lines.append(f"      LAYER {name} ;")
        for a, b, c, d in subtract(box, pins[name]):
            lines.append(f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;")
    lines.append("  END")
    obs = "\n".join(lines) + "\n"

    macro_end = re.search(r"^END\s+\S+\s*$", text, re.M)
    old = re.search(r"^  OBS\n.*?^  END\n", text, re.M | re.S)
    if old:
        return text[:old.start()] + obs + text[old.end():]
    if not macro_end:
        raise ValueError("no END of the macro")
    return text[:macro_end.start()] + obs + text[macro_end.start():]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/abstract.py CELL.lef")
    path = sys.argv[1]
    with open(path) as handle:
        text = handle.read()
    try:
        text = rewrite(text)
    except ValueError as error:
        sys.exit(f"abstract.py: {path}: {error}")
    with open(path, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
