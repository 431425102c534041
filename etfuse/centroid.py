"""Common-centroid check of the drawn core's matched devices, from a flat Magic extraction."""

import argparse
import math
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "core.gds"
FOLDER = ROOT / "build" / "centroid"

# A single swap of neighbouring units moves a centroid by 0.125 um or more (an MSB unit with its
# neighbour 2 um away in the DAC), and exact placements give zero on the 5 nm grid.
TOLERANCE_UM = 0.1
MISS = "off the array centre"
BITS = 5

# line kinds that Magic writes into a .ext file
KNOWN = {
    "timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "node",
    "attr", "cap", "equiv", "device", "fet", "use", "merge", "port", "killnode", "substrate",
    "subcap", "distance", "resist", "abstract", "noderesist", "array",
}


class ExtractionError(Exception):
    pass


class Device:
    def __init__(self, model, x, y, w, l, gate, terminals):
        self.model = model
        self.x = x
        self.y = y
        self.w = w
        self.l = l
        self.gate = gate
        self.terminals = terminals

    @property
    def size(self):
        return (self.model, round(self.w, 3), round(self.l, 3))

    @property
    def dummy(self):
        return len({self.gate, *self.terminals}) == 1

    def on(self, net):
        return net in self.terminals


def parse(text):
    """Devices of a flat .ext file, positions and sizes in um."""
    unit = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise ExtractionError(f"line {number}: {error}")
        kind = fields[0]
        if kind not in KNOWN:
            raise ExtractionError(f"line {number}: unknown line {line[:60]!r}")
        if kind == "scale":
            if len(fields) != 4:
                raise ExtractionError(f"line {number}: scale line has {len(fields) - 1} values")
            unit = float(fields[3]) * 0.01
        elif kind == "use":
            raise ExtractionError(f"line {number}: the extraction is not flat (use {fields[1]})")
        elif kind in ("device", "fet"):
            if unit is None:
                raise ExtractionError(f"line {number}: device before the scale line")
            devices.append(parse_device(fields, unit, number))
    if unit is None:
        raise ExtractionError("no scale line")
    if not devices:
        raise ExtractionError("no devices")
    return devices


def parse_device(fields, unit, number):
    # device CLASS MODEL x0 y0 x1 y1 NAME=VALUE... substrate (node length attributes)...
    if fields[0] != "device" or fields[1] != "msubckt":
        raise ExtractionError(f"line {number}: a {fields[0]} of class {fields[1]} is not read here")
    try:
        model = fields[2]
        x, y = float(fields[3]) * unit, float(fields[4]) * unit
        rest = fields[7:]
        values = {}
        while rest and "=" in rest[0]:
            name, value = rest.pop(0).split("=", 1)
            values[name] = float(value) * unit
        rest = rest[1:]
        if len(rest) != 9:
            raise ValueError(f"{len(rest)} terminal fields, not 9")
        gate, first, second = rest[0], rest[3], rest[6]
        for length in (rest[1], rest[4], rest[7]):
            float(length)
        w, l = values["w"], values["l"]
    except (IndexError, KeyError, ValueError) as error:
        raise ExtractionError(f"line {number}: unreadable device ({error})")
    return Device(model, x, y, w, l, gate, (first, second))


def switch_node(devices, gate):
    """The node that a steering switch on this gate connects to, other than out and diode."""
    nodes = set()
    for device in devices:
        if device.model.endswith("nmos") and device.gate == gate:
            nodes.update(net for net in device.terminals if net not in ("out", "diode", "vss"))
    if len(nodes) != 1:
        raise ExtractionError(f"no single DAC node behind the switches on {gate} ({sorted(nodes)})")
    return nodes.pop()


def groups(devices):
    """Matched groups as (name, devices, checked)."""
    pmos = [device for device in devices if device.model.endswith("pmos")]
    nmos = [device for device in devices if device.model.endswith("nmos")]
    load = [device for device in nmos if device.gate == "diode" and not device.dummy]
    units = [device for device in pmos if device.gate == "pbias"]
    found = [
        ("pair inp", [device for device in pmos if device.gate == "inp"], True),
        ("pair inn", [device for device in pmos if device.gate == "inn"], True),
        ("load diode", [device for device in load if device.on("diode") and device.on("vss")], True),
        ("load out", [device for device in load if device.on("out")], True),
    ]
    for bit in range(BITS):
        node = switch_node(devices, f"code{bit}")
        found.append((f"dac bit {bit}", [device for device in units if device.on(node)], True))
    found.append(("dac fixed", [device for device in units if device.on("diode")], False))
    node = switch_node(devices, "round")
    found.append(("dac rounding", [device for device in units if device.on(node)], False))
    for name, members, checked in found:
        if not members:
            raise ExtractionError(f"no devices for {name}")
    return found


def centroid(members):
    return (sum(device.x for device in members) / len(members),
            sum(device.y for device in members) / len(members))


def array_of(devices, members):
    sizes = {device.size for device in members}
    if len(sizes) != 1:
        raise ExtractionError(f"{len(sizes)} device sizes in one matched group")
    size = sizes.pop()
    return [device for device in devices if device.size == size]


def centre(array):
    xs = [device.x for device in array]
    ys = [device.y for device in array]
    return ((min(xs) + max(xs)) / 2.0, (min(ys) + max(ys)) / 2.0)


def exposed_actives(array):
    """Devices that are not dummies and sit at an end of the array, in each direction it spans."""
    exposed = []
    for axis in ("x", "y"):
        values = sorted({round(getattr(device, axis), 3) for device in array})
        if len(values) < 2:
            continue
        ends = (values[0], values[-1])
        exposed += [device for device in array
                    if round(getattr(device, axis), 3) in ends and not device.dummy]
    return exposed


def check(devices, tolerance=TOLERANCE_UM):
    """Report lines and the number of misses."""
    lines = []
    misses = 0
    worst = 0.0
    arrays = {}
    for name, members, checked in groups(devices):
        array = array_of(devices, members)
        x0, y0 = centre(array)
        x, y = centroid(members)
        # rounded, so that the summing order cannot show as a sign on zero
        dx = round(x - x0, 6) + 0.0
        dy = round(y - y0, 6) + 0.0
        offset = math.hypot(dx, dy)
        if checked:
            worst = max(worst, offset)
            verdict = "ok" if offset <= tolerance else MISS
            misses += verdict != "ok"
        else:
            verdict = "not a matched group"
        lines.append(f"{name:13s} {len(members):3d} devices  offset {offset:7.3f} um "
                     f"(dx {dx:+.3f}, dy {dy:+.3f})  {verdict}")
        arrays.setdefault(array[0].size, array)
    for size, array in arrays.items():
        exposed = exposed_actives(array)
        dummies = sum(device.dummy for device in array)
        label = f"{size[0]} {size[1]:g}/{size[2]:g} um"
        if exposed:
            misses += 1
            lines.append(f"ends of {label}: {len(exposed)} active devices at an end, "
                         f"{dummies} dummies  no dummy at the end")
        else:
            lines.append(f"ends of {label}: {dummies} dummies, every end a dummy  ok")
    lines.append(f"worst offset {worst:.3f} um, tolerance {tolerance:g} um, {misses} misses")
    return lines, misses


def extract(gds, folder, cell="core"):
    """Flat extraction of the layout with Magic, in a folder of its own."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtractionError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractionError(f"{rcfile} is missing")
    if not Path(gds).is_file():
        raise ExtractionError(f"{gds} is missing; run make layout")
    folder.mkdir(parents=True, exist_ok=True)
    ext = folder / f"{cell}_flat.ext"
    if ext.exists():
        ext.unlink()
    # labels of the device cells would name nets D, S and G, so only the top cell's are kept
    script = folder / "extract.tcl"
    script.write_text(
        "drc off\n"
        "gds readonly true\n"
        f"gds read {Path(gds).resolve()}\n"
        f"load {cell}\n"
        f"flatten -nolabels -dotoplabels {cell}_flat\n"
        f"load {cell}_flat\n"
        "extract all\n"
        "quit -noprompt\n")
    with open(folder / "magic.log", "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not ext.is_file():
        raise ExtractionError(f"Magic wrote no {ext}; see {folder / 'magic.log'}")
    return ext


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.centroid")
    parser.add_argument("--ext", help="a flat .ext file to read in place of extracting the layout")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="um")
    args = parser.parse_args(argv)
    try:
        ext = Path(args.ext) if args.ext else extract(args.gds, FOLDER)
        try:
            text = ext.read_text()
        except OSError as error:
            raise ExtractionError(f"cannot read {ext}: {error.strerror}")
        lines, misses = check(parse(text), args.tolerance)
    except ExtractionError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if misses:
        print(f"centroid: {misses} misses, matched devices {MISS} or not ended by dummies")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
