"""The drawn blocks' LEF abstracts: every pin with its direction and use on one shape at the
block's edge, and every routing layer obstructed over the block."""

import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
BLOCKS = ("core", "bias", "front")
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}

# A router may reach a pin only through the gap that the obstruction leaves round it, and that
# gap may be no wider than this; the raster step samples the block for holes in the obstruction.
CLEARANCE_UM = 1.0
STEP_UM = 0.25
EDGE_UM = 0.01


def parse(text):
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not origin or not size:
        raise ValueError("no ORIGIN or SIZE")
    x0, y0 = -float(origin.group(1)), -float(origin.group(2))
    block = (x0, y0, x0 + float(size.group(1)), y0 + float(size.group(2)))

    pins, obstructions = {}, {}
    section, pin, layer = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            section, pin = "pin", words[1]
            pins[pin] = {"direction": None, "use": None, "shapes": []}
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "END" and section == "pin" and len(words) > 1 and words[1] == pin:
            section = None
        elif words[0] == "END" and section == "obs" and len(words) == 1:
            section = None
        elif words[0] == "DIRECTION" and section == "pin":
            pins[pin]["direction"] = words[1]
        elif words[0] == "USE" and section == "pin":
            pins[pin]["use"] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = tuple(float(v) for v in words[1:5])
            if section == "pin":
                pins[pin]["shapes"].append((layer, rect))
            elif section == "obs":
                obstructions.setdefault(layer, []).append(rect)
    return block, pins, obstructions


def on_edge(block, rect):
    x0, y0, x1, y1 = block
    a, b, c, d = rect
    return (abs(a - x0) < EDGE_UM or abs(c - x1) < EDGE_UM or abs(b - y0) < EDGE_UM
            or abs(d - y1) < EDGE_UM)


def uncovered(block, rects, pins):
    """Fraction of the block's raster points that are neither obstructed nor near a pin."""
    x0, y0, x1, y1 = block
    xs = np.arange(x0 + STEP_UM / 2, x1, STEP_UM)
    ys = np.arange(y0 + STEP_UM / 2, y1, STEP_UM)
    x, y = np.meshgrid(xs, ys)
    free = np.ones(x.shape, dtype=bool)
    for a, b, c, d in rects:
        free &= ~((x >= a) & (x <= c) & (y >= b) & (y <= d))
    for a, b, c, d in pins:
        free &= ~((x >= a - CLEARANCE_UM) & (x <= c + CLEARANCE_UM)
                  & (y >= b - CLEARANCE_UM) & (y <= d + CLEARANCE_UM))
    return free.mean()


def problems(text):
    block, pins, obstructions = parse(text)
    found = []
    if not pins:
        found.append("no pins")
    for name, pin in pins.items():
        if not pin["direction"]:
            found.append(f"pin {name} has no DIRECTION")
        if not pin["use"]:
            found.append(f"pin {name} has no USE")
        if name in SUPPLIES and pin["use"] != SUPPLIES[name]:
            found.append(f"pin {name} is USE {pin['use']}, not {SUPPLIES[name]}")
        if len(pin["shapes"]) != 1:
            found.append(f"pin {name} has {len(pin['shapes'])} shapes, not one")
        for layer, rect in pin["shapes"]:
            if not on_edge(block, rect):
                found.append(f"pin {name} on {layer} is not at the block's edge")
    for layer in ROUTING:
        if not obstructions.get(layer):
            found.append(f"no obstruction on {layer}")
            continue
        near = [rect for pin in pins.values() for shape_layer, rect in pin["shapes"]
                if shape_layer == layer]
        hole = uncovered(block, obstructions[layer], near)
        if hole > 0:
            found.append(f"{layer}: {100 * hole:.1f} % of the block is neither obstructed nor "
                         f"within {CLEARANCE_UM} um of a pin")
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_abstract(block):
    path = ROOT / "build" / "layout" / f"{block}.lef"
    assert path.is_file(), f"{path} is missing: run make layout first"
    assert problems(path.read_text()) == []


def test_good_case_passes():
    assert problems((CASES / "good.lef").read_text()) == []


@pytest.mark.parametrize("case, says", [
    ("no_use.lef", "pin a has no USE"),
    ("no_direction.lef", "pin a has no DIRECTION"),
    ("no_metal5.lef", "no obstruction on Metal5"),
    ("inner_pin.lef", "pin a on Metal3 is not at the block's edge"),
    ("whole_net.lef", "pin a has 2 shapes, not one"),
    ("partial_obstruction.lef", "Metal4: "),
    ("supply_signal.lef", "pin vdd is USE SIGNAL, not POWER"),
])
def test_bad_cases_fail(case, says):
    found = problems((CASES / case).read_text())
    assert any(says in problem for problem in found), found


# the datasheet's abstract tables: one list-table a block, captioned "<Block> abstract, ..."
DATASHEET = ROOT / "doc" / "datasheet.rst"
CAPTIONS = {"Core": "core", "Bias": "bias", "Front end": "front"}


def datasheet_tables(text):
    tables = {}
    for match in re.finditer(r"^\.\. list-table:: (.+?) abstract, .*?\n((?:\n|   .*\n)+)", text, re.M):
        block = CAPTIONS[match.group(1)]
        rows, row = [], None
        for line in match.group(2).splitlines():
            if line.startswith("   * - "):
                row = [line[7:].strip()]
                rows.append(row)
            elif line.startswith("     - ") and row is not None:
                row.append(line[7:].strip())
        tables[block] = rows[1:]
    return tables


def edge_of(block, rect):
    x0, y0, x1, y1 = block
    a, b, c, d = rect
    for side, touches in (("left", abs(a - x0) < EDGE_UM), ("right", abs(c - x1) < EDGE_UM),
                          ("bottom", abs(b - y0) < EDGE_UM), ("top", abs(d - y1) < EDGE_UM)):
        if touches:
            return side
    return None


@pytest.mark.parametrize("block", BLOCKS)
def test_datasheet_names_each_pins_edge(block):
    tables = datasheet_tables(DATASHEET.read_text())
    assert block in tables, f"the datasheet has no abstract table for {block}"
    box, pins, _ = parse((ROOT / "build" / "layout" / f"{block}.lef").read_text())
    stated = {}
    for names, direction, use, edge, layer in tables[block]:
        names = names.split(", ")
        directions = direction.split(", ")
        uses = use.split(", ")
        for k, name in enumerate(names):
            assert name not in stated, f"{name} is listed twice"
            stated[name] = (directions[k if len(directions) > 1 else 0].upper(),
                            uses[k if len(uses) > 1 else 0].upper(), edge, layer)
    assert sorted(stated) == sorted(pins)
    for name, pin in pins.items():
        layer, rect = pin["shapes"][0]
        assert stated[name] == (pin["direction"], pin["use"], edge_of(box, rect), layer), name
