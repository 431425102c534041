"""Wire resistance of the read paths of a drawn block, from the shapes in its GDS."""

import argparse
import math
import os
import struct
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# BLAS runs on one thread, because the dense blocks of the solve are small and more threads
# only contend for a shared machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

from .model import corners  # noqa: E402
from .spice import SpiceError, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# GDS layers as in the kit's layer map, with drawn shapes on datatype 0 and pin shapes on 2
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
VIAS = {"Via1": (19, "Metal1", "Metal2"), "Via2": (29, "Metal2", "Metal3"),
        "Via3": (49, "Metal3", "Metal4"), "Via4": (66, "Metal4", "Metal5")}
CONT = 6
ACTIV = 1
DRAWING = 0
PIN = 2
INSTANCE_NAME = 61

BUDGET_OHM = 10.0
RATIO_LIMIT_PPM = 770.0
UNIT_CURRENT = 10e-6

# Cells start at FIRST_CELL (um) at each edge of a metal shape and grow GROWTH-fold inward.
FIRST_CELL = 0.05
GROWTH = 1.5

# a joint in series carries at least this share of its segment's current
SERIES = 0.9

RESIDUAL_LIMIT = 1e-6
BLOCK = 64


class WireError(RuntimeError):
    pass


# Sheet resistance

@dataclass(frozen=True)
class Sheet:
    name: str
    metal1: float
    upper: float
    via: float

    def of(self, layer):
        return self.metal1 if layer == "Metal1" else self.upper


def hot_maximum():
    """Maximum sheet resistance at 125 C: TC1 3500 ppm/K over the 98 K above 27 C."""
    factor = 1 + 3500e-6 * (125 - 27)
    return Sheet("hot maximum", metal1=0.145 * factor, upper=0.110 * factor, via=20.0)


SHEETS = {
    "max": hot_maximum(),
    "typ": Sheet("typical", metal1=0.115, upper=0.088, via=5.0),
}


# GDS

RECORD = struct.Struct(">HBB")
NAMES = {0x06: "STRNAME", 0x12: "SNAME", 0x19: "STRING", 0x2C: "PROPVALUE"}


def real8(data):
    """GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction."""
    value = int.from_bytes(data, "big")
    sign = -1 if value >> 63 else 1
    exponent = (value >> 56) & 0x7F
    return sign * (value & ((1 << 56) - 1)) / 2.0 ** 56 * 16.0 ** (exponent - 64)


def records(data):
    offset = 0
    while offset + 4 <= len(data):
        length, kind, _ = RECORD.unpack_from(data, offset)
        if length < 4 or offset + length > len(data):
            raise WireError(f"GDS record at byte {offset} is garbled")
        yield kind, data[offset + 4:offset + length]
        offset += length
        if kind == 0x04:
            return
    raise WireError("GDS ends before ENDLIB")


@dataclass
class Cell:
    boxes: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)
    references: list = field(default_factory=list)


@dataclass
class Reference:
    cell: str
    origins: list
    angle: float = 0.0
    mirror: bool = False
    magnification: float = 1.0
    name: str = ""


def integers(payload, size):
    return struct.unpack(f">{len(payload) // size}{'h' if size == 2 else 'i'}", payload)


def read_gds(path):
    """Cells of a GDS file by name, and the size of its database unit in um."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WireError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse_gds(data, path)
    except (KeyError, IndexError, TypeError, struct.error, UnicodeDecodeError) as error:
        raise WireError(f"{path}: GDS is garbled ({type(error).__name__} {error})") from None


def parse_gds(data, path):
    cells = {}
    unit_um = None
    cell = element = None
    for kind, payload in records(data):
        if kind == 0x03:
            unit_um = real8(payload[8:16]) * 1e6
        elif kind == 0x05:
            cell = Cell()
        elif kind == 0x06:
            cells[payload.rstrip(b"\0").decode()] = cell
        elif kind in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D):
            element = {"kind": kind, "width": 0, "pathtype": 0}
        elif element is None:
            continue
        elif kind in (0x0D, 0x0E, 0x16, 0x2E, 0x0F, 0x21, 0x1A, 0x2B):
            value = integers(payload, 4 if kind == 0x0F else 2)[0]
            key = {0x0D: "layer", 0x0E: "datatype", 0x16: "datatype", 0x2E: "datatype",
                   0x0F: "width", 0x21: "pathtype", 0x1A: "strans", 0x2B: "property"}[kind]
            element[key] = value
        elif kind == 0x10:
            element["xy"] = integers(payload, 4)
        elif kind == 0x13:
            element["colrow"] = integers(payload, 2)
        elif kind == 0x1B:
            element["magnification"] = real8(payload)
        elif kind == 0x1C:
            element["angle"] = real8(payload)
        elif kind in NAMES:
            text = payload.rstrip(b"\0").decode("ascii", "replace")
            if kind == 0x2C:
                element.setdefault("properties", {})[element.get("property")] = text
            else:
                element[NAMES[kind]] = text
        elif kind == 0x11:
            add_element(cell, element)
            element = None
    if unit_um is None:
        raise WireError(f"{path} has no UNITS record")
    return cells, unit_um


def add_element(cell, element):
    kind = element["kind"]
    if kind in (0x0A, 0x0B):
        cell.references.append(reference(element))
        return
    key = (element.get("layer"), element.get("datatype"))
    xy = element.get("xy", ())
    points = list(zip(xy[0::2], xy[1::2]))
    if kind == 0x0C:
        cell.texts.append((key, element.get("STRING", ""), points[0]))
        return
    if kind == 0x09:
        boxes = path_boxes(points, element["width"], element["pathtype"])
    else:
        boxes = polygon_boxes(points)
    cell.boxes.setdefault(key, []).extend(boxes)


def reference(element):
    xy = element["xy"]
    origin = (xy[0], xy[1])
    origins = [origin]
    if element["kind"] == 0x0B:
        columns, rows = element["colrow"]
        column = ((xy[2] - xy[0]) / columns, (xy[3] - xy[1]) / columns)
        row = ((xy[4] - xy[0]) / rows, (xy[5] - xy[1]) / rows)
        origins = [(round(xy[0] + i * column[0] + j * row[0]), round(xy[1] + i * column[1] + j * row[1]))
                   for i in range(columns) for j in range(rows)]
    return Reference(cell=element["SNAME"], origins=origins, angle=element.get("angle", 0.0),
                     mirror=bool(element.get("strans", 0) & 0x8000),
                     magnification=element.get("magnification", 1.0),
                     name=element.get("properties", {}).get(INSTANCE_NAME, ""))


def polygon_boxes(points):
    """A Manhattan polygon cut into boxes, one band between each pair of its y values."""
    if points and points[0] == points[-1]:
        points = points[:-1]
    edges = list(zip(points, points[1:] + points[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise WireError(f"polygon at {points[0]} is not Manhattan")
    verticals = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in edges if a[0] == b[0] and a[1] != b[1]]
    ys = sorted({y for _, y in points})
    boxes = []
    for y0, y1 in zip(ys, ys[1:]):
        crossing = sorted(x for x, low, high in verticals if low <= y0 and high >= y1)
        boxes += [(x0, y0, x1, y1) for x0, x1 in zip(crossing[0::2], crossing[1::2]) if x1 > x0]
    return boxes


def path_boxes(points, width, pathtype):
    half = abs(width) // 2
    extension = half if pathtype == 2 else 0
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise WireError(f"path segment at {(xa, ya)} is not Manhattan")
        if ya == yb:
            boxes.append((min(xa, xb) - extension, ya - half, max(xa, xb) + extension, ya + half))
        else:
            boxes.append((xa - half, min(ya, yb) - extension, xa + half, max(ya, yb) + extension))
    return boxes


@dataclass
class Layout:
    """A flattened top cell: boxes by (layer, datatype), each box's top-level instance, and texts."""
    unit_um: float
    boxes: dict
    owners: dict
    instances: list
    texts: list

    def layer(self, layer, datatype=DRAWING):
        return self.boxes.get((layer, datatype), numpy.zeros((0, 4), dtype=numpy.int64))

    def owned(self, layer, name, datatype=DRAWING):
        if name not in self.instances:
            raise WireError(f"no instance {name} in the layout (instance names are GDS property {INSTANCE_NAME})")
        boxes = self.layer(layer, datatype)
        owners = self.owners.get((layer, datatype), numpy.zeros(0, dtype=numpy.int64))
        return boxes[owners == self.instances.index(name)]


def transform(point, ref, origin):
    x, y = point
    if ref.mirror:
        y = -y
    turns = ref.angle / 90.0
    if abs(turns - round(turns)) > 1e-9:
        raise WireError(f"instance of {ref.cell} is turned by {ref.angle} degrees, not a multiple of 90")
    for _ in range(round(turns) % 4):
        x, y = -y, x
    scale = ref.magnification
    return origin[0] + round(x * scale), origin[1] + round(y * scale)


def flatten(cells, unit_um, top=None):
    referenced = {ref.cell for cell in cells.values() for ref in cell.references}
    tops = [name for name in cells if name not in referenced]
    if top is None:
        if len(tops) != 1:
            raise WireError(f"the GDS has {len(tops)} top cells ({', '.join(tops)}); name one")
        top = tops[0]
    if top not in cells:
        raise WireError(f"no cell {top} in the GDS")

    boxes, owners, texts, instances = {}, {}, [], []

    def place(name, chain, owner, depth):
        if depth > 32:
            raise WireError(f"cell {name} nests more than 32 deep")
        if name not in cells:
            raise WireError(f"cell {name} is referenced but not in the GDS")
        cell = cells[name]
        for key, found in cell.boxes.items():
            placed = []
            for x0, y0, x1, y1 in found:
                xa, ya = chain((x0, y0))
                xb, yb = chain((x1, y1))
                placed.append((min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))
            boxes.setdefault(key, []).extend(placed)
            owners.setdefault(key, []).extend([owner] * len(placed))
        if depth == 0:
            texts.extend((key, string, chain(point)) for key, string, point in cell.texts)
        for ref in cell.references:
            for origin in ref.origins:
                inner = owner
                if depth == 0:
                    instances.append(ref.name or f"{ref.cell}@{origin}")
                    inner = len(instances) - 1
                place(ref.cell, lambda point, ref=ref, origin=origin: chain(transform(point, ref, origin)),
                      inner, depth + 1)

    place(top, lambda point: point, -1, 0)
    arrays = {key: numpy.array(found, dtype=numpy.int64).reshape(-1, 4) for key, found in boxes.items()}
    owned = {key: numpy.array(found, dtype=numpy.int64) for key, found in owners.items()}
    return Layout(unit_um=unit_um, boxes=arrays, owners=owned, instances=instances, texts=texts)


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing; draw it with bash layout/draw.sh")
    cells, unit_um = read_gds(path)
    return flatten(cells, unit_um, top)


# Nets

def overlapping(first, second, touching=False, same=False):
    """Index pairs of boxes that overlap, or with touching also share a stretch of edge."""
    pairs = []
    for start in range(0, len(first), 1024):
        block = first[start:start + 1024, None, :]
        dx = numpy.minimum(block[..., 2], second[None, :, 2]) - numpy.maximum(block[..., 0], second[None, :, 0])
        dy = numpy.minimum(block[..., 3], second[None, :, 3]) - numpy.maximum(block[..., 1], second[None, :, 1])
        if touching:
            hit = (dx >= 0) & (dy >= 0) & ((dx > 0) | (dy > 0))
        else:
            hit = (dx > 0) & (dy > 0)
        i, j = numpy.nonzero(hit)
        i = i + start
        if same:
            keep = i < j
            i, j = i[keep], j[keep]
        pairs.append(numpy.stack([i, j], axis=1))
    return numpy.concatenate(pairs) if pairs else numpy.zeros((0, 2), dtype=numpy.int64)


def components(count, pairs):
    """Component number of each of count items joined by pairs, numbered from 0."""
    parent = list(range(count))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for a, b in pairs:
        ra, rb = find(int(a)), find(int(b))
        if ra != rb:
            parent[max(ra, rb)] = min(ra, rb)
    roots = numpy.array([find(i) for i in range(count)], dtype=numpy.int64)
    return numpy.unique(roots, return_inverse=True)[1].reshape(-1) if count else roots


@dataclass
class Terminal:
    """Points shorted together: the metal under some boxes, or a cut across a track at a point."""
    name: str
    metal: str
    boxes: numpy.ndarray
    point: tuple = None


class Conductors:
    """The metal shapes of a layout joined into nets through their via cuts."""

    def __init__(self, layout):
        self.layout = layout
        self.boxes = {metal: layout.layer(number) for metal, number in METALS.items()}
        self.component = {}
        offset = 0
        for metal, boxes in self.boxes.items():
            local = components(len(boxes), overlapping(boxes, boxes, touching=True, same=True))
            self.component[metal] = local + offset
            offset += int(local.max()) + 1 if len(local) else 0
        self.metal_of = numpy.empty(offset, dtype=object)
        for metal, found in self.component.items():
            self.metal_of[found] = metal

        self.cuts = {}
        links = []
        for via, (number, lower, upper) in VIAS.items():
            cuts = layout.layer(number)
            below, above = self.hit(lower, cuts), self.hit(upper, cuts)
            self.cuts[via] = (cuts, below, above)
            joined = (below >= 0) & (above >= 0)
            links += list(zip(below[joined], above[joined]))
        self.net = components(offset, links)

    def hit(self, metal, boxes):
        """Component of the metal under each box, -1 where there is none."""
        found = numpy.full(len(boxes), -1, dtype=numpy.int64)
        pairs = overlapping(boxes, self.boxes[metal])
        found[pairs[:, 0]] = self.component[metal][pairs[:, 1]]
        return found

    def component_at(self, metal, point):
        boxes = self.boxes[metal]
        x, y = point
        inside = (boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3])
        found = numpy.unique(self.component[metal][inside])
        return int(found[0]) if len(found) else -1

    def net_of(self, terminal):
        if terminal.point is not None:
            component = self.component_at(terminal.metal, terminal.point)
            if component < 0:
                where = self.um(terminal.point)
                raise WireError(f"{terminal.name}: no {terminal.metal} under its label at {where}")
            return int(self.net[component])
        found = numpy.unique(self.hit(terminal.metal, terminal.boxes))
        if len(found) == 0 or found[0] < 0:
            raise WireError(f"{terminal.name}: no {terminal.metal} under it")
        nets = numpy.unique(self.net[found])
        if len(nets) != 1:
            raise WireError(f"{terminal.name}: its shapes lie on {len(nets)} nets")
        return int(nets[0])

    def um(self, point):
        return tuple(round(value * self.layout.unit_um, 3) for value in point)

    # terminals

    def pin(self, name):
        """A pin by its label: the metal under its pin shape, else a cut across the track at the label."""
        found = [(key, point) for key, string, point in self.layout.texts
                 if string == name and key[0] in METALS.values()]
        if not found:
            raise WireError(f"no pin label {name} on a metal layer")
        if len(found) > 1:
            raise WireError(f"pin {name} has {len(found)} labels, and the check needs exactly one")
        (layer, _), (x, y) = found[0]
        metal = next(metal for metal, number in METALS.items() if number == layer)
        shapes = self.layout.layer(layer, PIN)
        under = shapes[(shapes[:, 0] <= x) & (x <= shapes[:, 2]) & (shapes[:, 1] <= y) & (y <= shapes[:, 3])]
        if len(under):
            return Terminal(name, metal, under[:1])
        return Terminal(name, metal, numpy.zeros((0, 4), dtype=numpy.int64), point=(x, y))

    def contacts(self, instance):
        """Cont cuts of an instance by the net of the Metal1 over them, each net's cuts by strip.

        A MOS counts the cuts of its source and drain strips, which sit on Activ, and leaves out
        its gate cuts. An instance with no cut on Activ, such as a resistor, counts every cut.
        """
        cuts = self.layout.owned(CONT, instance)
        if len(cuts) == 0:
            raise WireError(f"instance {instance} has no contacts")
        on_active = numpy.zeros(len(cuts), dtype=bool)
        on_active[overlapping(cuts, self.layout.layer(ACTIV))[:, 0]] = True
        if on_active.any():
            cuts = cuts[on_active]
        strip = self.hit("Metal1", cuts)
        cuts, strip = cuts[strip >= 0], strip[strip >= 0]
        found = {}
        for net in numpy.unique(self.net[strip]):
            mine = self.net[strip] == net
            found[int(net)] = {int(s): cuts[mine & (strip == s)] for s in numpy.unique(strip[mine])}
        return found


# Mesh

def grid_lines(edges, marks, first):
    """Lines through the edges of a shape and of the marks on it, with graded cells between the shape's edges.

    Cells start at first beside each edge of the shape and grow GROWTH-fold inward. A graded
    line nearer than first / 2 to an edge or a mark is left out.
    """
    edges = numpy.unique(numpy.asarray(edges, dtype=float))
    exact = numpy.union1d(edges, marks)
    fill = []
    for a, b in zip(edges, edges[1:]):
        step, offset = first, first
        while 2 * offset < b - a - first:
            fill += [a + offset, b - offset]
            step *= GROWTH
            offset += step
    fill = numpy.unique(fill)
    if len(fill) and len(exact):
        at = numpy.clip(numpy.searchsorted(exact, fill), 1, len(exact) - 1)
        nearest = numpy.minimum(numpy.abs(fill - exact[at - 1]), numpy.abs(fill - exact[at]))
        fill = fill[nearest >= first / 2]
    return numpy.union1d(exact, fill)


def stretch(line, k):
    """The unbroken stretch of cells along one line of a grid through cell k."""
    low = high = k
    while low > 0 and line[low - 1] >= 0:
        low -= 1
    while high < len(line) - 1 and line[high + 1] >= 0:
        high += 1
    return numpy.arange(low, high + 1)


@dataclass
class Grid:
    """Cells of one metal shape: node numbers on a grid of lines, -1 outside the metal."""
    metal: str
    xs: numpy.ndarray
    ys: numpy.ndarray
    index: numpy.ndarray

    def cells(self, box):
        """Nodes of the cells that a box overlaps, and the areas of overlap."""
        i0 = max(numpy.searchsorted(self.xs, box[0], side="right") - 1, 0)
        i1 = numpy.searchsorted(self.xs, box[2], side="left")
        j0 = max(numpy.searchsorted(self.ys, box[1], side="right") - 1, 0)
        j1 = numpy.searchsorted(self.ys, box[3], side="left")
        width = numpy.minimum(self.xs[i0 + 1:i1 + 1], box[2]) - numpy.maximum(self.xs[i0:i1], box[0])
        height = numpy.minimum(self.ys[j0 + 1:j1 + 1], box[3]) - numpy.maximum(self.ys[j0:j1], box[1])
        index = self.index[i0:i1, j0:j1]
        area = numpy.outer(numpy.clip(width, 0, None), numpy.clip(height, 0, None))
        inside = (index >= 0) & (area > 0)
        return index[inside], area[inside]

    def cross(self, point):
        """Nodes across the track at a point: a column of cells in a long track, a row in a tall one."""
        x, y = point
        i = min(max(numpy.searchsorted(self.xs, x, side="right") - 1, 0), len(self.xs) - 2)
        j = min(max(numpy.searchsorted(self.ys, y, side="right") - 1, 0), len(self.ys) - 2)
        if self.index[i, j] < 0:
            return numpy.zeros(0, dtype=numpy.int64)
        column = stretch(self.index[i, :], j)
        row = stretch(self.index[:, j], i)
        width = self.ys[column[-1] + 1] - self.ys[column[0]]
        length = self.xs[row[-1] + 1] - self.xs[row[0]]
        return self.index[i, column] if length >= width else self.index[row, j]


class Mesh:
    """Resistor network of one net: a node for each cell of its metal and for each via cut.

    Neighbouring cells are joined by their shared edge over the distance between their
    centres, in squares, and each cut by half its resistance to the cells under it on either
    metal, shared out by area. A joint is the set of cuts between the same two shapes.
    """

    def __init__(self, conductors, net):
        layout = conductors.layout
        first = FIRST_CELL / layout.unit_um
        mine = numpy.nonzero(conductors.net == net)[0]
        cuts_of = {}
        for via, (cuts, below, above) in conductors.cuts.items():
            joined = numpy.isin(below, mine) & numpy.isin(above, mine)
            cuts_of[via] = (cuts[joined], below[joined], above[joined])

        self.grids = {}
        self.count = 0
        starts, ends, widths, halves, kinds = [], [], [], [], []
        for component in mine:
            metal = conductors.metal_of[component]
            boxes = conductors.boxes[metal][conductors.component[metal] == component]

            # Cuts, contacts and pin shapes get cells of their own, with no grading round them.
            marks = [boxes[:0]]
            for via, (number, lower, upper) in VIAS.items():
                cuts, below, above = cuts_of[via]
                marks += [cuts[below == component]] if lower == metal else []
                marks += [cuts[above == component]] if upper == metal else []
            for shapes in ([layout.layer(CONT)] if metal == "Metal1" else []) + [layout.layer(METALS[metal], PIN)]:
                marks.append(shapes[numpy.unique(overlapping(shapes, boxes)[:, 0])])
            # thin cells round each label, for a cut across its track
            for (layer, _), _, (x, y) in layout.texts:
                if layer == METALS[metal] and conductors.component_at(metal, (x, y)) == component:
                    marks.append(numpy.array([[x - first / 4, y - first / 4, x + first / 4, y + first / 4]]))
            marks = numpy.concatenate(marks)
            xs = grid_lines(numpy.concatenate([boxes[:, 0], boxes[:, 2]]),
                            numpy.clip(numpy.concatenate([marks[:, 0], marks[:, 2]]), boxes[:, 0].min(),
                                       boxes[:, 2].max()), first)
            ys = grid_lines(numpy.concatenate([boxes[:, 1], boxes[:, 3]]),
                            numpy.clip(numpy.concatenate([marks[:, 1], marks[:, 3]]), boxes[:, 1].min(),
                                       boxes[:, 3].max()), first)

            inside = numpy.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
            for x0, y0, x1, y1 in boxes:
                i0, i1 = numpy.searchsorted(xs, [x0, x1])
                j0, j1 = numpy.searchsorted(ys, [y0, y1])
                inside[i0:i1, j0:j1] = True
            index = numpy.full(inside.shape, -1, dtype=numpy.int64)
            index[inside] = numpy.arange(self.count, self.count + inside.sum())
            self.count += int(inside.sum())
            self.grids[int(component)] = Grid(metal, xs, ys, index)

            # shared edge and the half cells either side of it
            dx, dy = numpy.diff(xs), numpy.diff(ys)
            kind = list(METALS).index(metal)
            i, j = numpy.nonzero(inside[:-1, :] & inside[1:, :])
            starts.append(index[i, j])
            ends.append(index[i + 1, j])
            widths.append(dy[j])
            halves.append(numpy.stack([dx[i] / 2, dx[i + 1] / 2], axis=1))
            kinds.append(numpy.full(len(i), kind))
            i, j = numpy.nonzero(inside[:, :-1] & inside[:, 1:])
            starts.append(index[i, j])
            ends.append(index[i, j + 1])
            widths.append(dx[i])
            halves.append(numpy.stack([dy[j] / 2, dy[j + 1] / 2], axis=1))
            kinds.append(numpy.full(len(i), kind))

        # via cuts, each a node between two half resistances
        self.joints = []
        self.cut_joint, self.cut_boxes, lower_edges = [], [], []
        joint_of = {}
        edge = sum(len(part) for part in starts)
        for via, (cuts, below, above) in cuts_of.items():
            for box, low, high in zip(cuts, below, above):
                key = (via, int(low), int(high))
                if key not in joint_of:
                    joint_of[key] = len(self.joints)
                    self.joints.append(key)
                self.cut_joint.append(joint_of[key])
                self.cut_boxes.append(box)
                for side, component in enumerate((low, high)):
                    cells, area = self.grids[int(component)].cells(box)
                    if len(cells) == 0:
                        raise WireError(f"{via} cut at {conductors.um(box[:2])} has no cells under it")
                    if side == 0:
                        lower_edges.append(numpy.arange(edge, edge + len(cells)))
                    edge += len(cells)
                    starts.append(cells)
                    ends.append(numpy.full(len(cells), self.count))
                    widths.append(area / area.sum())
                    halves.append(numpy.zeros((len(cells), 2)))
                    kinds.append(numpy.full(len(cells), len(METALS)))
                self.count += 1

        self.starts = numpy.concatenate(starts)
        self.ends = numpy.concatenate(ends)
        self.widths = numpy.concatenate(widths)
        self.halves = numpy.concatenate(halves)
        self.kinds = numpy.concatenate(kinds)
        self.cut_joint = numpy.array(self.cut_joint, dtype=numpy.int64)
        self.cut_boxes = numpy.array(self.cut_boxes, dtype=numpy.int64).reshape(-1, 4)
        self.lower_edges = [numpy.asarray(edges) for edges in lower_edges]

    def conductances(self, sheet, terminals=()):
        """Conductance of each edge: squares times the sheet, or half a cut over the share of it.

        For a cut the width is the cell's share of the cut's area. A terminal is held at the
        faces of its cells, so an edge out of one counts only the half cell beyond it.
        """
        halves = self.halves.copy()
        held = numpy.zeros(self.count, dtype=bool)
        for nodes in terminals:
            held[nodes] = True
        halves[held[self.starts] & ~held[self.ends], 0] = 0.0
        halves[held[self.ends] & ~held[self.starts], 1] = 0.0
        squares = halves.sum(axis=1) / self.widths
        sheets = numpy.array([sheet.of(metal) for metal in METALS] + [0.0])[self.kinds]
        ohms = numpy.where(self.kinds < len(METALS), squares * sheets, sheet.via / 2 / self.widths)
        return 1 / ohms

    def nodes(self, conductors, terminal):
        if terminal.point is not None:
            component = conductors.component_at(terminal.metal, terminal.point)
            found = [self.grids[component].cross(terminal.point)] if component in self.grids else []
        else:
            found = []
            for box in terminal.boxes:
                for component in numpy.unique(conductors.hit(terminal.metal, box[None, :])):
                    if int(component) in self.grids:
                        found.append(self.grids[int(component)].cells(box)[0])
        found = numpy.unique(numpy.concatenate(found)) if found else []
        if len(found) == 0:
            raise WireError(f"{terminal.name}: no cells of its net under it")
        return found

    def cut_currents(self, conductances, potentials):
        """Current up through each cut, for the node potentials of one solve."""
        drops = potentials[self.starts] - potentials[self.ends]
        return numpy.array([(conductances[edges] * drops[edges]).sum() for edges in self.lower_edges])


# Solving

def transfer(count, starts, ends, conductances, terminals):
    """Transfer resistances between shorted groups of nodes, with the first group as ground.

    Returns Z, where Z[i, j] is the potential of group i + 1 for 1 A fed into group j + 1,
    the potential of every node for each of those feeds, and the largest residual current
    for 1 A fed in. The network is reduced onto its terminals directly. The other nodes are
    ordered in breadth-first levels, so that an edge joins a level only to itself or to the
    next, and eliminated as a block tridiagonal system bordered by the terminals.
    """
    groups = len(terminals)
    node = numpy.arange(count + groups)
    for k, nodes in enumerate(terminals):
        node[nodes] = count + k
    starts, ends = node[starts], node[ends]
    keep = starts != ends
    starts, ends, conductances = starts[keep], ends[keep], conductances[keep]
    total = count + groups
    ground = count
    border = count + numpy.arange(1, groups)

    reached = levels(total, starts, ends, [numpy.array([ground])]) >= 0
    for k in range(1, groups):
        if not reached[count + k]:
            raise OpenError(k)

    # Levels start from the terminal with the fewest neighbours, which keeps them narrow.
    inner = reached.copy()
    inner[count:] = False
    both = inner[starts] & inner[ends]
    seeds = []
    for k in range(groups):
        touching = numpy.concatenate([ends[starts == count + k], starts[ends == count + k]])
        seeds.append(numpy.unique(touching[inner[touching]]))
    level = levels(total, starts[both], ends[both], sorted(seeds, key=len))
    order = numpy.nonzero(inner)[0]
    order = order[numpy.argsort(level[order], kind="stable")]
    bounds, taken = [0], 0
    for size in numpy.bincount(level[order]):
        taken += int(size)
        if taken - bounds[-1] >= BLOCK:
            bounds.append(taken)
    if bounds[-1] != taken:
        bounds.append(taken)
    widths = numpy.diff(bounds)
    blocks = len(widths)
    block = numpy.full(total, -1, dtype=numpy.int64)
    place = numpy.zeros(total, dtype=numpy.int64)
    for k, (low, high) in enumerate(zip(bounds, bounds[1:])):
        block[order[low:high]] = k
        place[order[low:high]] = numpy.arange(high - low)
    place[border] = numpy.arange(groups - 1)

    # interior blocks, their coupling to the border, and the border itself
    sums = numpy.bincount(starts, conductances, total) + numpy.bincount(ends, conductances, total)
    diagonal = [numpy.diag(sums[order[low:high]]) for low, high in zip(bounds, bounds[1:])]
    upper = [numpy.zeros((widths[k], widths[k + 1])) for k in range(blocks - 1)]
    coupling = [numpy.zeros((width, groups - 1)) for width in widths]
    edge = numpy.diag(sums[border])
    a, b, g = starts[both], ends[both], conductances[both]
    swap = block[a] > block[b]
    a, b = numpy.where(swap, b, a), numpy.where(swap, a, b)
    for k in range(blocks):
        same = (block[a] == k) & (block[b] == k)
        numpy.subtract.at(diagonal[k], (place[a[same]], place[b[same]]), g[same])
        numpy.subtract.at(diagonal[k], (place[b[same]], place[a[same]]), g[same])
        if k + 1 < blocks:
            ahead = (block[a] == k) & (block[b] == k + 1)
            numpy.subtract.at(upper[k], (place[a[ahead]], place[b[ahead]]), g[ahead])
    on_border = (starts > ground) | (ends > ground)
    for x, y, gx in zip(starts[on_border], ends[on_border], conductances[on_border]):
        if x == ground or y == ground:
            continue
        if x >= count and y >= count:
            edge[place[x], place[y]] -= gx
            edge[place[y], place[x]] -= gx
        elif x >= count:
            coupling[block[y]][place[y], place[x]] -= gx
        else:
            coupling[block[x]][place[x], place[y]] -= gx

    # block Thomas on the interior, with the coupling as right-hand sides
    carried, solved = [], []
    for k in range(blocks):
        pivot, right = diagonal[k], coupling[k]
        if k:
            pivot = pivot - upper[k - 1].T @ carried[k - 1]
            right = right - upper[k - 1].T @ solved[k - 1]
        ahead = upper[k] if k + 1 < blocks else numpy.zeros((widths[k], 0))
        try:
            parts = numpy.linalg.solve(pivot, numpy.hstack([ahead, right]))
        except numpy.linalg.LinAlgError:
            raise WireError("the network is singular") from None
        carried.append(parts[:, :ahead.shape[1]])
        solved.append(parts[:, ahead.shape[1]:])
    inverse = [None] * blocks
    for k in reversed(range(blocks)):
        inverse[k] = solved[k] if k + 1 == blocks else solved[k] - carried[k] @ inverse[k + 1]

    # the network reduced onto its terminals
    reduced = edge - sum((coupling[k].T @ inverse[k] for k in range(blocks)), numpy.zeros_like(edge))
    try:
        z = numpy.linalg.inv(reduced)
    except numpy.linalg.LinAlgError:
        raise WireError("the network reduced onto its terminals is singular") from None

    potentials = numpy.zeros((total, groups - 1))
    potentials[border] = z
    for k in range(blocks):
        potentials[order[bounds[k]:bounds[k + 1]]] = -inverse[k] @ z
    flow = conductances[:, None] * (potentials[starts] - potentials[ends])
    balance = numpy.zeros_like(potentials)
    numpy.add.at(balance, starts, flow)
    numpy.subtract.at(balance, ends, flow)
    balance[border, numpy.arange(groups - 1)] -= 1.0
    balance[ground] = 0.0
    residual = float(numpy.abs(balance[reached]).max()) if groups > 1 else 0.0
    if not residual <= RESIDUAL_LIMIT:
        raise WireError(f"the solve left a residual of {residual:.1e} A for 1 A fed in")
    return z, potentials[node[:count]], residual


class OpenError(WireError):
    def __init__(self, terminal):
        super().__init__(f"open: terminal {terminal} is not joined to the ground terminal")
        self.terminal = terminal


def levels(total, starts, ends, seeds):
    """Breadth-first level of each node from each group of seeds in turn, -1 where not reached."""
    source = numpy.concatenate([starts, ends])
    target = numpy.concatenate([ends, starts])
    order = numpy.argsort(source, kind="stable")
    target = target[order]
    pointer = numpy.searchsorted(source[order], numpy.arange(total + 1))
    level = numpy.full(total, -1, dtype=numpy.int64)
    depth = -1
    for seed in seeds:
        frontier = seed[level[seed] < 0]
        while len(frontier):
            depth += 1
            level[frontier] = depth
            counts = pointer[frontier + 1] - pointer[frontier]
            offsets = numpy.repeat(pointer[frontier] - numpy.cumsum(counts) + counts, counts)
            neighbours = target[offsets + numpy.arange(counts.sum())]
            frontier = numpy.unique(neighbours[level[neighbours] < 0])
    return level


# Segments

@dataclass
class Segment:
    """Wire between two terminals of one net, solved with the net's other terminals left open."""
    name: str
    start: Terminal
    end: Terminal
    ohms: float = math.nan
    cut_ohms: float = 0.0
    fewest: tuple = None


class Network:
    def __init__(self, conductors, sheet):
        self.conductors = conductors
        self.sheet = sheet
        self.by_net = {}
        self.nodes = 0
        self.residual = 0.0

    def segment(self, name, start, end):
        net = self.conductors.net_of(start)
        if self.conductors.net_of(end) != net:
            raise WireError(f"open: {start.name} is not joined to {end.name}")
        found = Segment(name, start, end)
        self.by_net.setdefault(net, []).append(found)
        return found

    def solve(self):
        for net, segments in self.by_net.items():
            terminals = {}
            for segment in segments:
                for terminal in (segment.start, segment.end):
                    terminals.setdefault(terminal.name, terminal)
            names = list(terminals)
            mesh = Mesh(self.conductors, net)
            nodes = [mesh.nodes(self.conductors, terminal) for terminal in terminals.values()]
            shared = numpy.bincount(numpy.concatenate(nodes), minlength=mesh.count)
            if shared.max() > 1:
                first, second = [name for name, found in zip(names, nodes) if shared[found].max() > 1][:2]
                raise WireError(f"{first} and {second} overlap, so the metal shorts them")
            conductances = mesh.conductances(self.sheet, nodes)
            try:
                z, potentials, residual = transfer(mesh.count, mesh.starts, mesh.ends, conductances, nodes)
            except OpenError as error:
                raise WireError(f"open: {names[error.terminal]} is not joined to {names[0]} "
                                f"through the cells of their net") from None
            z = numpy.pad(z, ((1, 0), (1, 0)))
            potentials = numpy.pad(potentials, ((0, 0), (1, 0)))
            for segment in segments:
                a, b = names.index(segment.start.name), names.index(segment.end.name)
                segment.ohms = z[a, a] + z[b, b] - 2 * z[a, b]
                self.cuts(mesh, conductances, potentials[:, a] - potentials[:, b], segment)
            self.nodes += mesh.count
            self.residual = max(self.residual, residual)

    def cuts(self, mesh, conductances, potentials, segment):
        """A segment's ohms in via cuts, and its joint of fewest cuts among those that carry all its current.

        For 1 A through the segment a cut carrying i dissipates i squared times its resistance,
        and these add up to the share of the segment's resistance that lies in the cuts.
        """
        if not len(mesh.joints):
            return
        current = mesh.cut_currents(conductances, potentials)
        segment.cut_ohms = float((current ** 2).sum() * self.sheet.via)
        joint_current = numpy.abs(numpy.bincount(mesh.cut_joint, current, len(mesh.joints)))
        counts = numpy.bincount(mesh.cut_joint, minlength=len(mesh.joints))
        series = numpy.nonzero(joint_current > SERIES)[0]
        if len(series):
            joint = series[numpy.argmin(counts[series])]
            box = mesh.cut_boxes[mesh.cut_joint == joint].mean(axis=0)
            x, y = self.conductors.um(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
            segment.fewest = (int(counts[joint]), f"{mesh.joints[joint][0]} at ({x:g}, {y:g})")


def strips(found, net, instance, what):
    if net not in found:
        raise WireError(f"open: no strip of {instance} is on the {what} net")
    return Terminal(f"{instance} {what}", "Metal1", numpy.concatenate(list(found[net].values())))


def other(found, known, instance, what):
    """The one net of an instance's strips besides a known one."""
    nets = [net for net in found if net != known]
    if len(nets) != 1:
        raise WireError(f"{instance} has strips on {len(nets)} nets besides {what}, not one")
    return nets[0]


# Front end

def front_paths(conductors, sheet):
    """Read paths of the eight fuse inputs and the Rcal input, each as its segments."""
    network = Network(conductors, sheet)
    ncom_pin = conductors.pin("ncom")
    ncom = conductors.net_of(ncom_pin)
    paths = {}
    for slot in range(9):
        first, second = f"XA{slot}", f"XB{slot}"
        first_strips, second_strips = conductors.contacts(first), conductors.contacts(second)
        ncom_strips = strips(first_strips, ncom, first, "ncom")
        mid = other(first_strips, ncom, first, "ncom")
        out = other(second_strips, mid, second, f"mid{slot}")
        segments = [
            network.segment("ncom", ncom_pin, ncom_strips),
            network.segment("mid", strips(first_strips, mid, first, f"mid{slot}"),
                            strips(second_strips, mid, second, f"mid{slot}")),
        ]
        if slot < 8:
            pin = conductors.pin(f"fuse{slot}")
            segments.append(network.segment("out", strips(second_strips, out, second, "fuse side"), pin))
            paths[f"fuse{slot}"] = segments
            continue

        # XRcal1 from its near end to its far end, then XRcal2 back to vss
        first_heads, second_heads = conductors.contacts("XRcal1"), conductors.contacts("XRcal2")
        far = other(first_heads, out, "XRcal1", "rcal")
        near = other(second_heads, far, "XRcal2", "its far end")
        segments += [
            network.segment("out", strips(second_strips, out, second, "rcal side"),
                            strips(first_heads, out, "XRcal1", "near end")),
            network.segment("joint", strips(first_heads, far, "XRcal1", "far end"),
                            strips(second_heads, far, "XRcal2", "far end")),
            network.segment("return", strips(second_heads, near, "XRcal2", "near end"), conductors.pin("vss")),
        ]
        paths["rcal"] = segments
    network.solve()
    return paths, network


def front_report(paths, sheet, source):
    totals = {name: sum(segment.ohms for segment in segments) for name, segments in paths.items()}
    shifts = {name: totals["rcal"] - total for name, total in totals.items() if name != "rcal"}
    columns = ("ncom", "mid", "out", "joint", "return")
    lines = [f"front read paths in {source}, {describe(sheet)}",
             "ncom = ncom pin to XA, mid = XA to XB, out = XB to the fuse pin or to XRcal1, "
             "joint = XRcal1 to XRcal2 at their far ends, return = XRcal2 to the vss pin, all in ohm",
             "path   " + "".join(f"{name:>8s}" for name in columns)
             + "   total in cuts   shift  fewest cuts in series"]
    for name, segments in paths.items():
        ohms = {segment.name: segment.ohms for segment in segments}
        cut_ohms = sum(segment.cut_ohms for segment in segments)
        fewest = min((segment.fewest for segment in segments if segment.fewest), default=None)
        shift = f"{shifts[name]:+8.1f}" if name in shifts else " " * 8
        lines.append(f"{name:7s}" + "".join(f"{ohms[column]:8.2f}" if column in ohms else " " * 8
                                            for column in columns)
                     + f"{totals[name]:8.2f}{cut_ohms:8.2f}{shift}"
                     + (f"  {fewest[0]} ({fewest[1]})" if fewest else ""))
    worst = max(shifts, key=lambda name: abs(shifts[name]))
    lines.append(f"shift = Rcal path - fuse path, worst {shifts[worst]:+.1f} ohm at {worst}, "
                 f"budget {BUDGET_OHM:g} ohm")
    return lines, worst, shifts[worst]


# Bias

BIAS_UNITS = {"XMd": "diode", "XMr0": "reference", "XMr1": "reference", "XMf0": "fuse", "XMf1": "fuse"}


def bias_units(conductors):
    """Source strips of each unit of the mirror array, found through its cascode's drain net."""
    vdd = conductors.net_of(conductors.pin("vdd"))
    labelled = set()
    for (layer, _), _, point in conductors.layout.texts:
        for metal, number in METALS.items():
            component = conductors.component_at(metal, point) if number == layer else -1
            if component >= 0:
                labelled.add(int(conductors.net[component]))
    instances = {name: conductors.contacts(name) for name in conductors.layout.instances
                 if len(conductors.layout.owned(CONT, name))}
    units, array = {}, None
    for unit in BIAS_UNITS:
        cascode = f"{unit}c"
        if cascode not in instances:
            raise WireError(f"no cascode {cascode} for the unit {unit}")
        drains = [net for net in instances[cascode] if net not in labelled]
        if len(drains) != 1:
            raise WireError(f"{cascode} has {len(drains)} strips on unlabelled nets, not one")
        found = [(name, strip) for name, nets in instances.items() if name != cascode and vdd in nets
                 for strip in nets.get(drains[0], {})]
        if len(found) != 1:
            raise WireError(f"{len(found)} strips of PMOS on vdd share the drain net of {cascode}, not one")
        name, strip = found[0]
        if array not in (None, name):
            raise WireError(f"the units lie in {array} and {name}, not in one array")
        array = name
        ordered = sorted(((float(cuts[:, [0, 2]].mean()), net, s) for net, group in instances[name].items()
                          for s, cuts in group.items()))
        k = [s for _, _, s in ordered].index(strip)
        if k == 0 or k == len(ordered) - 1 or ordered[k - 1][1] != vdd or ordered[k + 1][1] != vdd:
            raise WireError(f"the drain strip of {unit} in {name} is not between two strips on vdd")
        units[unit] = [ordered[k - 1][2], ordered[k + 1][2]]
    return units, array, instances[array][vdd], vdd


def bias_drops(conductors, sheet):
    """Drop from the vdd pin to each unit's sources, with every unit's 10 uA drawn at its source strips."""
    units, array, vdd_strips, vdd = bias_units(conductors)
    mesh = Mesh(conductors, vdd)
    strip_list = sorted({s for pair in units.values() for s in pair})
    terminals = [mesh.nodes(conductors, conductors.pin("vdd"))]
    terminals += [mesh.nodes(conductors, Terminal(f"{array} strip", "Metal1", vdd_strips[s])) for s in strip_list]
    z, _, residual = transfer(mesh.count, mesh.starts, mesh.ends, mesh.conductances(sheet, terminals), terminals)
    drawn = numpy.zeros(len(strip_list))
    for pair in units.values():
        for s in pair:
            drawn[strip_list.index(s)] += UNIT_CURRENT / 2
    volts = z @ drawn
    drops = {unit: float(numpy.mean([volts[strip_list.index(s)] for s in pair])) for unit, pair in units.items()}
    return drops, mesh.count, residual


GM_ID_DECK = """etfuse wire check: gm/Id of the bias units at {name}
.lib {models}/cornerMOSlv.lib mos_{process}
.include {root}/spice/bias.spice
.temp {temp}

Vsup vdd 0 {vdd}
Vhigh high 0 {vdd}
* 10 uA from a bench rail, mirrored into ibias
Ibref high nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* normal read: powered up, unit 1 into ncom, units 2 and 3 off
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vimode0 imode0 0 0
Vimode0b imode0b 0 {vdd}
Vimode1b imode1b 0 {vdd}
Xbias ibias nref ncom vtail pbias pd pdb imode0 imode0b imode1b vdd 0 bias
* about Rref and the switch, so that nref and ncom sit near 0.16 V as in a read
Rnref nref 0 8k
Rncom ncom 0 8k

.control
op
{probes}
.endc
.end
"""


def gm_over_id(folder):
    """gm/Id of the branch units at each corner, from operating points of the schematic bias."""
    models = os.environ.get("PDK_ROOT", "")
    if not models:
        raise WireError("PDK_ROOT is not set")
    models = Path(models) / "ihp-sg13g2/libs.tech/ngspice/models"
    units = [unit for unit, role in BIAS_UNITS.items() if role != "diode"]
    probes = "\n".join(f"let ratio = @n.xbias.{unit.lower()}.nsg13_lv_pmos[gm] / "
                       f"@n.xbias.{unit.lower()}.nsg13_lv_pmos[ids]\n"
                       f'echo "gm_id_{unit.lower()} = $&ratio"' for unit in units)
    found = {}
    for corner in corners():
        if corner["name"] not in ("typ", "slow_cold", "fast_hot"):
            continue
        deck = GM_ID_DECK.format(name=corner["name"], models=models, process=corner["process"], root=ROOT,
                                 temp=corner["temp"], vdd=corner["vdd"], probes=probes)
        figures = run(deck, Path(folder) / corner["name"], [f"gm_id_{unit.lower()}" for unit in units])
        found[corner["name"]] = float(numpy.mean([figures[f"gm_id_{unit.lower()}"] for unit in units]))
    if len(found) != 3:
        raise WireError(f"the corners typ, slow_cold and fast_hot are not all in the limits ({', '.join(found)})")
    return found


def bias_report(drops, gm_id, sheet, source):
    reference = numpy.mean([drops[u] for u, role in BIAS_UNITS.items() if role == "reference"])
    fuse = numpy.mean([drops[u] for u, role in BIAS_UNITS.items() if role == "fuse"])
    lines = [f"bias unit sources in {source}, {describe(sheet)}, 10 uA a unit from the vdd pin",
             "unit   drop uV"]
    lines += [f"{unit:6s}{drops[unit] * 1e6:8.2f}  {BIAS_UNITS[unit]}" for unit in BIAS_UNITS]
    lines.append(f"fuse units {fuse * 1e6:.2f} uV, reference units {reference * 1e6:.2f} uV, "
                 f"difference {(fuse - reference) * 1e6:+.2f} uV")
    errors = {}
    for corner, value in gm_id.items():
        errors[corner] = -value * (fuse - reference) * 1e6
        lines.append(f"{corner:10s} gm/Id {value:5.2f} /V  fuse over reference branch {errors[corner]:+8.1f} ppm")
    worst = max(errors, key=lambda corner: abs(errors[corner]))
    lines.append(f"worst ratio error {errors[worst]:+.1f} ppm at {worst}'s gm/Id, limit {RATIO_LIMIT_PPM:g} ppm")
    return lines, worst, errors[worst]


# Command line

def describe(sheet):
    return (f"{sheet.name} sheet: Metal1 {sheet.metal1:.3f}, Metal2 to Metal5 {sheet.upper:.3f} ohm/sq, "
            f"{sheet.via:g} ohm a via cut")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.wires", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", choices=("front", "bias"))
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--pins", nargs=2, metavar="PIN", help="the resistance between two pins of --gds alone")
    parser.add_argument("--sheet", choices=tuple(SHEETS), default="max",
                        help="max: maximum sheet at 125 C (default); typ: typical at 27 C")
    parser.add_argument("--via", type=float, help="ohm a via cut, in place of the sheet setting's")
    parser.add_argument("--out", help="folder for the bias's operating points (default build/wires)")
    args = parser.parse_args(argv)
    if (args.cell is None) == (args.pins is None):
        parser.error("give --cell, or --pins with --gds")
    if args.pins and not args.gds:
        parser.error("--pins needs --gds")
    sheet = SHEETS[args.sheet]
    if args.via is not None:
        sheet = Sheet(sheet.name, sheet.metal1, sheet.upper, args.via)
    gds = Path(args.gds).resolve() if args.gds else ROOT / "build" / "layout" / f"{args.cell}.gds"
    source = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    start = time.process_time()
    try:
        if not sheet.via > 0:
            raise WireError(f"a via cut must have a resistance above zero, not {sheet.via:g} ohm")
        conductors = Conductors(load(gds))
        if args.pins:
            network = Network(conductors, sheet)
            segment = network.segment("pins", *(conductors.pin(name) for name in args.pins))
            network.solve()
            print(f"{args.pins[0]} to {args.pins[1]} in {source}, {describe(sheet)}")
            print(f"resistance {segment.ohms:.4f} ohm, {segment.cut_ohms:.4f} ohm of it in via cuts, "
                  f"{network.nodes} nodes, residual {network.residual:.1e} A for 1 A fed in")
        elif args.cell == "front":
            paths, network = front_paths(conductors, sheet)
            lines, worst, shift = front_report(paths, sheet, source)
            lines.append(f"solved {len(network.by_net)} nets, {network.nodes} nodes, largest residual "
                         f"{network.residual:.1e} A for 1 A fed in, {time.process_time() - start:.1f} s of CPU")
            print("\n".join(lines))
            if abs(shift) > BUDGET_OHM:
                print(f"wires: {worst} is {shift:+.1f} ohm off the Rcal path, over the {BUDGET_OHM:g} ohm wire "
                      f"budget", file=sys.stderr)
                return 1
        else:
            drops, nodes, residual = bias_drops(conductors, sheet)
            gm_id = gm_over_id(Path(args.out) if args.out else ROOT / "build" / "wires")
            lines, worst, error = bias_report(drops, gm_id, sheet, source)
            lines.append(f"solved the vdd net, {nodes} nodes, residual {residual:.1e} A for 1 A fed in, "
                         f"{time.process_time() - start:.1f} s of CPU besides ngspice")
            print("\n".join(lines))
            if abs(error) > RATIO_LIMIT_PPM:
                print(f"wires: the branch ratio is {error:+.1f} ppm off at {worst}'s gm/Id, over the "
                      f"{RATIO_LIMIT_PPM:g} ppm limit", file=sys.stderr)
                return 1
    except (WireError, SpiceError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
