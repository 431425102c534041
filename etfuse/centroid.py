"""Common-centroid and mirror checks of the drawn core's matched devices, from a flat Magic extraction."""

import argparse
import importlib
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
UNENDED = "no dummy at the end"
UNMIRRORED = "not mirrored about the tail"
UNEQUAL = "unequal sizes"
BITS = 5

# the latch's inputs (its p half on out), strobe and supplies, as the core's labels name them
LATCH_INPUTS = ("out", "diode")
STROBE = "clkb"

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


def need(members, name):
    if not members:
        raise ExtractionError(f"no devices for {name}")
    return members


def single(nets, name):
    if len(nets) != 1:
        raise ExtractionError(f"no single {name} ({sorted(nets)})")
    return next(iter(nets))


def other_nets(members, *known):
    return {net for device in members for net in device.terminals if net not in known}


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
    # A resistor has the same fields, its body node in the gate's place.
    if fields[0] != "device" or fields[1] not in ("msubckt", "rsubckt"):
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
    # Magic gives the lower-left corner of the channel, and every device in the core is drawn
    # with its gate vertical (l along x). Mirrored devices need the centre, since their corners
    # are not mirror images of each other. Resistor strips are drawn vertical (l along y).
    if fields[1] == "rsubckt":
        return Device(model, x + w / 2.0, y + l / 2.0, w, l, gate, (first, second))
    return Device(model, x + l / 2.0, y + w / 2.0, w, l, gate, (first, second))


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
        need(members, name)
    return found


def latch_pairs(devices):
    """The tail and the matched pairs of the latch as (name, half on out, half on diode).

    Every device is found by its nets, never by its size or place, so that the latch can be
    resized or given more fingers without a change here."""
    pmos = [device for device in devices if device.model.endswith("pmos")]
    nmos = [device for device in devices if device.model.endswith("nmos")]
    tail = need([device for device in pmos if device.gate == STROBE and device.on("vdd")], "latch tail")
    tail_node = single(other_nets(tail, "vdd"), "latch tail node")

    # input pair, then the cross-coupled PMOS on its drains
    halves = []
    for net in LATCH_INPUTS:
        inputs = need([device for device in pmos if device.gate == net and device.on(tail_node)],
                      f"latch input on {net}")
        drain = single(other_nets(inputs, tail_node), f"drain of the latch input on {net}")
        cross = need([device for device in pmos if device.on(drain) and not device.on(tail_node)],
                     f"latch cross PMOS on the {net} half")
        output = single(other_nets(cross, drain), f"output of the latch's {net} half")
        halves.append(dict(net=net, drain=drain, output=output, input=inputs, cross_pmos=cross))
    for half, other in zip(halves, halves[::-1]):
        if {device.gate for device in half["cross_pmos"]} != {other["output"]}:
            raise ExtractionError(f"the latch cross PMOS of the {half['net']} half is not gated "
                                  "by the other half's output")

    # the rest of each half, by the nets found above
    for half, other in zip(halves, halves[::-1]):
        net, drain, output = half["net"], half["drain"], half["output"]
        half["cross_nmos"] = [device for device in nmos if device.gate == other["output"]
                              and device.on(output) and device.on("vss")]
        half["dummy"] = [device for device in pmos if device.gate == net and not device.on(tail_node)]
        half["reset_out"] = [device for device in nmos if device.gate == STROBE
                             and device.on(output) and device.on("vss")]
        half["reset_drain"] = [device for device in nmos if device.gate == STROBE
                               and device.on(drain) and device.on("vss")]
        half["inverter_nmos"] = [device for device in nmos if device.gate == output
                                 and device.on("vss") and not device.on(other["output"])]
        half["inverter_pmos"] = [device for device in pmos if device.gate == output and device.on("vdd")]
    for half in halves:
        for key in ("cross_nmos", "dummy", "reset_out", "reset_drain", "inverter_nmos", "inverter_pmos"):
            need(half[key], f"latch {key.replace('_', ' ')} on the {half['net']} half")
        if other_nets(half["inverter_nmos"], "vss") != other_nets(half["inverter_pmos"], "vdd"):
            raise ExtractionError(f"the latch inverters on the {half['net']} half's output "
                                  "do not share one output")

    keys = ("input", "cross_pmos", "cross_nmos", "dummy", "reset_out", "reset_drain", "inverter_nmos",
            "inverter_pmos")
    first, second = halves
    return tail, [(f"latch {key.replace('_', ' ')}", first[key], second[key]) for key in keys]


def mirror(first, second, axis, tolerance):
    """Offset of the second half from the mirror image of the first, and the pair's misses."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    dx = round(x1 + x2 - 2.0 * axis, 6) + 0.0
    dy = round(y2 - y1, 6) + 0.0
    offset = math.hypot(dx, dy)
    faults = []
    if sorted(device.size for device in first) != sorted(device.size for device in second):
        faults.append(UNEQUAL)
    if offset > tolerance:
        faults.append(UNMIRRORED)
    return offset, dx, dy, faults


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
    lines, kinds = report(devices, tolerance)
    return lines, len(kinds)


def report(devices, tolerance=TOLERANCE_UM):
    """Report lines and the kind of each miss."""
    lines = []
    kinds = []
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
            if verdict != "ok":
                kinds.append(MISS)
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
            kinds.append(UNENDED)
            lines.append(f"ends of {label}: {len(exposed)} active devices at an end, "
                         f"{dummies} dummies  {UNENDED}")
        else:
            lines.append(f"ends of {label}: {dummies} dummies, every end a dummy  ok")

    # latch pairs about the tail's centre line
    tail, pairs = latch_pairs(devices)
    axis = centroid(tail)[0]
    lines.append(f"latch tail    {len(tail):3d} fingers  axis at x {axis:+.3f} um")
    worst_mirror = 0.0
    for name, first, second in pairs:
        offset, dx, dy, faults = mirror(first, second, axis, tolerance)
        worst_mirror = max(worst_mirror, offset)
        kinds += faults
        lines.append(f"{name:19s} {len(first):2d} + {len(second):2d} fingers  mirror offset {offset:7.3f} um "
                     f"(dx {dx:+.3f}, dy {dy:+.3f})  {', '.join(faults) or 'ok'}")

    lines.append(f"worst offset {worst:.3f} um, worst mirror offset {worst_mirror:.3f} um, "
                 f"tolerance {tolerance:g} um, {len(kinds)} misses")
    return lines, kinds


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


def reporter(cell):
    """The check of one drawn block: the core's here, every other block's in etfuse.centroid_CELL."""
    if cell == "core":
        return report
    if not cell.isidentifier():
        raise ExtractionError(f"no centroid check for a cell named {cell!r}")
    try:
        module = importlib.import_module(f"etfuse.centroid_{cell}")
    except ModuleNotFoundError:
        raise ExtractionError(f"no centroid check for the cell {cell}")
    return module.report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.centroid")
    parser.add_argument("--cell", default="core", help="the drawn block to check")
    parser.add_argument("--ext", help="a flat .ext file to read in place of extracting the layout")
    parser.add_argument("--gds", help="default: build/layout/CELL.gds")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="um")
    args = parser.parse_args(argv)
    try:
        judge = reporter(args.cell)
        gds = args.gds or str(GDS.with_name(f"{args.cell}.gds"))
        ext = Path(args.ext) if args.ext else extract(gds, FOLDER / args.cell, args.cell)
        try:
            text = ext.read_text()
        except OSError as error:
            raise ExtractionError(f"cannot read {ext}: {error.strerror}")
        lines, kinds = judge(parse(text), args.tolerance)
    except ExtractionError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if kinds:
        counts = ", ".join(f"{kinds.count(kind)} {kind}" for kind in dict.fromkeys(kinds))
        print(f"centroid: {len(kinds)} misses ({counts})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
