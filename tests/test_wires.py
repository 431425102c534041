import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from etfuse import wires
from etfuse.wires import (BIAS_UNITS, SHEETS, Conductors, Network, Segment, Terminal, WireError, bias_report,
                          flatten, front_paths, front_report, load, read_gds)

ROOT = Path(__file__).resolve().parents[1]
MAX = SHEETS["max"]
UPPER = 0.110 * (1 + 3500e-6 * 98)
METAL1 = 0.145 * (1 + 3500e-6 * 98)

# The squares of a 90 degree bend of equal widths, counted in its corner square (conformal map)
CORNER_SQUARES = 0.5587


# GDS written here: one database unit a nanometre, coordinates given in um

def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return ((exponent << 56) | round(value * 2 ** 56)).to_bytes(8, "big")


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def text_payload(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def nm(value):
    return round(value * 1000)


def cell_records(name, boxes=(), texts=(), references=()):
    out = record(0x05, 0x02, bytes(24)) + record(0x06, 0x06, text_payload(name))
    for layer, datatype, (x0, y0, x1, y1) in boxes:
        points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
        out += record(0x08, 0) + record(0x0D, 0x02, struct.pack(">h", layer))
        out += record(0x0E, 0x02, struct.pack(">h", datatype))
        out += record(0x10, 0x03, b"".join(struct.pack(">ii", nm(x), nm(y)) for x, y in points))
        out += record(0x11, 0)
    for layer, string, (x, y) in texts:
        out += record(0x0C, 0) + record(0x0D, 0x02, struct.pack(">h", layer))
        out += record(0x16, 0x02, struct.pack(">h", 25))
        out += record(0x10, 0x03, struct.pack(">ii", nm(x), nm(y)))
        out += record(0x19, 0x06, text_payload(string)) + record(0x11, 0)
    for child, instance, (x, y), angle in references:
        out += record(0x0A, 0) + record(0x12, 0x06, text_payload(child))
        if angle:
            out += record(0x1A, 0x01, struct.pack(">H", 0)) + record(0x1C, 0x05, real8(angle))
        out += record(0x10, 0x03, struct.pack(">ii", nm(x), nm(y)))
        out += record(0x2B, 0x02, struct.pack(">h", 61)) + record(0x2C, 0x06, text_payload(instance))
        out += record(0x11, 0)
    return out + record(0x07, 0)


def write_gds(path, cells):
    """cells: name to (boxes, texts, references), the top cell last."""
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, bytes(24))
    data += record(0x02, 0x06, text_payload("wires")) + record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, parts in cells.items():
        data += cell_records(name, *parts)
    path.write_bytes(data + record(0x04, 0))
    return path


def single(tmp_path, boxes, texts=(), name="case.gds"):
    return write_gds(tmp_path / name, {"top": (boxes, texts, ())})


def pins(path, first, second, sheet=MAX):
    conductors = Conductors(load(path))
    network = Network(conductors, sheet)
    segment = network.segment("case", conductors.pin(first), conductors.pin(second))
    network.solve()
    return segment


def run_wires(*arguments, python=sys.executable):
    return subprocess.run([python, "-m", "etfuse.wires", *arguments], cwd=ROOT, capture_output=True, text=True)


# known answers from drawn shapes

def track(layer, length, width, y=0.0):
    """A track along x with a pin shape over each end, 0.5 um long and its full width."""
    boxes = [(layer, 0, (0, y, length, y + width)),
             (layer, 2, (0, y, 0.5, y + width)), (layer, 2, (length - 0.5, y, length, y + width))]
    texts = [(layer, "a", (0.25, y + width / 2)), (layer, "b", (length - 0.25, y + width / 2))]
    return boxes, texts


@pytest.mark.parametrize("layer, sheet", [(10, UPPER), (30, UPPER), (8, METAL1)])
def test_straight_track_is_its_squares_times_the_sheet(tmp_path, layer, sheet):
    # 21 um long and 1 um wide, 20 squares between the pin shapes
    path = single(tmp_path, *track(layer, 21.0, 1.0))
    assert pins(path, "a", "b").ohms == pytest.approx(20 * sheet, rel=1e-3)


def test_narrow_track_and_typical_sheet(tmp_path):
    # 0.26 um Metal3 over 16.5 um, one slot pitch of the front end: 63.5 squares
    path = single(tmp_path, *track(30, 17.5, 0.26))
    assert pins(path, "a", "b", SHEETS["typ"]).ohms == pytest.approx(16.5 / 0.26 * 0.088, rel=1e-3)


def test_labels_without_pin_shapes_cut_across_the_track(tmp_path):
    # point labels 18 um apart on a 1 um track: 18 squares, less the 0.025 um cells round them
    boxes = [(30, 0, (0, 0, 20, 1))]
    texts = [(30, "a", (1.0, 0.5)), (30, "b", (19.0, 0.5))]
    ohms = pins(single(tmp_path, boxes, texts), "a", "b").ohms
    assert ohms == pytest.approx(18 * UPPER, abs=0.03 * UPPER)


def test_bend_counts_its_corner_square(tmp_path):
    # 9.5 squares to the corner square, the corner, and 9.5 squares on to the pin shape
    boxes = [(10, 0, (0, 0, 11, 1)), (10, 0, (10, 1, 11, 11)),
             (10, 2, (0, 0, 0.5, 1)), (10, 2, (10, 10.5, 11, 11))]
    texts = [(10, "a", (0.25, 0.5)), (10, "b", (10.5, 10.75))]
    squares = pins(single(tmp_path, boxes, texts), "a", "b").ohms / UPPER
    assert squares - 19 == pytest.approx(CORNER_SQUARES, abs=0.02)


def via_array(count, pitch=0.6):
    """Metal1 and Metal2 pads over each other with count x count Via1 cuts, each pad a pin shape."""
    size = count * pitch
    boxes = [(8, 0, (0, 0, size, size)), (10, 0, (0, 0, size, size)),
             (8, 2, (0, 0, size, size)), (10, 2, (0, 0, size, size))]
    for i in range(count):
        for j in range(count):
            x, y = (i + 0.5) * pitch, (j + 0.5) * pitch
            boxes.append((19, 0, (x - 0.1, y - 0.1, x + 0.1, y + 0.1)))
    texts = [(8, "low", (size / 2, size / 2)), (10, "high", (size / 2, size / 2))]
    return boxes, texts


@pytest.mark.parametrize("count", [1, 4])
def test_via_array_is_its_cuts_in_parallel(tmp_path, count):
    segment = pins(single(tmp_path, *via_array(count)), "low", "high")
    assert segment.ohms == pytest.approx(20.0 / count ** 2, rel=1e-6)
    assert segment.cut_ohms == pytest.approx(20.0 / count ** 2, rel=1e-6)


def test_track_through_a_single_via(tmp_path):
    # Metal1 and Metal2 tracks that overlap only round one cut
    boxes = [(8, 0, (0, 0, 10.2, 1)), (10, 0, (9.8, 0, 20, 1)), (19, 0, (9.9, 0.4, 10.1, 0.6)),
             (8, 2, (0, 0, 0.5, 1)), (10, 2, (19.5, 0, 20, 1))]
    texts = [(8, "a", (0.25, 0.5)), (10, "b", (19.75, 0.5))]
    segment = pins(single(tmp_path, boxes, texts), "a", "b")
    assert segment.cut_ohms == pytest.approx(20.0, rel=1e-3)
    assert segment.fewest[0] == 1
    # 9.4 squares each side of the cut at least, and less than a square more where it crowds
    metal = (segment.ohms - 20.0) / (METAL1 + UPPER)
    assert 9.4 < metal < 10.4


def test_open_track_fails(tmp_path):
    boxes = [(10, 0, (0, 0, 10, 1)), (10, 0, (10.1, 0, 20, 1)),
             (10, 2, (0, 0, 0.5, 1)), (10, 2, (19.5, 0, 20, 1))]
    texts = [(10, "a", (0.25, 0.5)), (10, "b", (19.75, 0.5))]
    path = single(tmp_path, boxes, texts)
    with pytest.raises(WireError, match="open: a is not joined to b"):
        pins(path, "a", "b")
    result = run_wires("--gds", str(path), "--pins", "a", "b")
    assert result.returncode == 1 and "open" in result.stderr


def test_via_with_metal_on_one_side_only_is_open(tmp_path):
    boxes = [(8, 0, (0, 0, 10, 1)), (10, 0, (10.5, 0, 20, 1)), (19, 0, (9.8, 0.4, 10.0, 0.6)),
             (8, 2, (0, 0, 0.5, 1)), (10, 2, (19.5, 0, 20, 1))]
    texts = [(8, "a", (0.25, 0.5)), (10, "b", (19.75, 0.5))]
    with pytest.raises(WireError, match="open"):
        pins(single(tmp_path, boxes, texts), "a", "b")


def test_turned_instance_keeps_its_squares_and_its_name(tmp_path):
    boxes, texts = track(10, 21.0, 1.0)
    child = ([(layer, datatype, box) for layer, datatype, box in boxes if datatype == 0], (), ())
    top = ([(layer, datatype, (-y1, x0, -y0, x1)) for layer, datatype, (x0, y0, x1, y1) in boxes if datatype == 2],
           [(layer, string, (-y, x)) for layer, string, (x, y) in texts], [("strip", "XS1", (0, 0), 90.0)])
    path = write_gds(tmp_path / "turned.gds", {"strip": child, "top": top})
    layout = load(path)
    assert layout.instances == ["XS1"]
    assert len(layout.owned(10, "XS1")) == 1
    assert pins(path, "a", "b").ohms == pytest.approx(20 * UPPER, rel=1e-3)


# failures that must not pass

def test_missing_gds_fails(tmp_path):
    result = run_wires("--cell", "front", "--gds", str(tmp_path / "none.gds"))
    assert result.returncode == 1 and "missing" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = single(tmp_path, *track(10, 21.0, 1.0))
    path.write_bytes(path.read_bytes()[:-30])
    with pytest.raises(WireError, match="GDS"):
        read_gds(path)


def test_missing_pin_label_fails(tmp_path):
    path = single(tmp_path, *track(10, 21.0, 1.0))
    with pytest.raises(WireError, match="no pin label c"):
        pins(path, "a", "c")


def test_missing_instance_fails(tmp_path):
    path = single(tmp_path, *track(10, 21.0, 1.0))
    result = run_wires("--cell", "front", "--gds", str(path))
    assert result.returncode == 1 and "no pin label ncom" in result.stderr
    with pytest.raises(WireError, match="no instance XA0"):
        Conductors(load(path)).contacts("XA0")


def test_solve_over_its_residual_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "RESIDUAL_LIMIT", 0.0)
    boxes = [(10, 0, (0, 0, 11, 1)), (10, 0, (10, 1, 11, 11)),
             (10, 2, (0, 0, 0.5, 1)), (10, 2, (10, 10.5, 11, 11))]
    texts = [(10, "a", (0.25, 0.5)), (10, "b", (10.5, 10.75))]
    with pytest.raises(WireError, match="residual"):
        pins(single(tmp_path, boxes, texts), "a", "b")


def test_two_top_cells_fail(tmp_path):
    cells, unit = read_gds(write_gds(tmp_path / "two.gds", {"one": ((), (), ()), "two": ((), (), ())}))
    with pytest.raises(WireError, match="2 top cells"):
        flatten(cells, unit)


# the reports pick the worst of unequal values in either order

def paths_with(fuse_ohms, rcal_ohms):
    terminal = Terminal("t", "Metal1", None)
    paths = {f"fuse{k}": [Segment("ncom", terminal, terminal, ohms)] for k, ohms in enumerate(fuse_ohms)}
    paths["rcal"] = [Segment("ncom", terminal, terminal, rcal_ohms - 30.0), Segment("return", terminal, terminal, 30.0)]
    return paths


@pytest.mark.parametrize("fuse_ohms, worst, shift", [
    ([95.0, 100.0, 108.0], "fuse2", -8.0),
    ([108.0, 100.0, 95.0], "fuse0", -8.0),
    ([101.0, 88.0, 104.0], "fuse1", 12.0),
    ([104.0, 88.0, 114.0], "fuse2", -14.0),
])
def test_front_report_takes_the_largest_shift_of_either_sign(fuse_ohms, worst, shift):
    lines, found, value = front_report(paths_with(fuse_ohms, 100.0), MAX, "case.gds")
    assert (found, value) == (worst, pytest.approx(shift))
    assert len([line for line in lines if line.startswith("fuse")]) == len(fuse_ohms)


def test_bias_ratio_error_has_the_sign_of_the_reference_drop_over_the_fuse_drop():
    # fuse units 100 uV more than the reference: 5 /V gives -500 ppm, 6 /V -600 ppm
    drops = {"XMd": 1.0e-3, "XMr0": 0.9e-3, "XMr1": 1.1e-3, "XMf0": 1.05e-3, "XMf1": 1.15e-3}
    assert set(drops) == set(BIAS_UNITS)
    for gm_id in ({"typ": 5.0, "slow_cold": 6.0, "fast_hot": 4.0}, {"typ": 6.0, "slow_cold": 4.0, "fast_hot": 5.0}):
        lines, corner, error = bias_report(drops, gm_id, MAX, "case.gds")
        assert error == pytest.approx(-600.0)
        assert gm_id[corner] == 6.0
    swapped = dict(drops, XMr0=1.05e-3, XMr1=1.15e-3, XMf0=0.9e-3, XMf1=1.1e-3)
    assert bias_report(swapped, {"typ": 5.0}, MAX, "case.gds")[2] == pytest.approx(500.0)


# today's drawn blocks

def drawn(cell):
    path = ROOT / "build" / "layout" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make layout first"
    return path


@pytest.fixture(scope="module")
def front_gds():
    return drawn("front")


def test_front_meets_the_wire_budget(front_gds):
    result = run_wires("--cell", "front", "--gds", str(front_gds))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split()[0] for line in result.stdout.splitlines() if line.startswith(("fuse", "rcal"))]
    assert rows == [f"fuse{k}" for k in range(8)] + ["rcal"]


def test_front_slots_are_copies(front_gds):
    # every slot's first half reaches its second half through the same wire
    paths, _ = front_paths(Conductors(load(front_gds)), SHEETS["typ"])
    mids = [segments[1].ohms for segments in paths.values()]
    assert mids == pytest.approx([mids[0]] * 9, rel=1e-6)
    assert all(segment.ohms > 0 for segments in paths.values() for segment in segments)


def test_bias_ratio_error_from_the_drawn_array(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = run_wires("--cell", "bias", "--gds", str(drawn("bias")), "--out", str(tmp_path))
    assert result.returncode == 0 or "over the 770 ppm limit" in result.stderr, result.stderr
    lines = result.stdout.splitlines()
    for corner in ("typ", "slow_cold", "fast_hot"):
        assert any(line.startswith(corner) and line.endswith("ppm") for line in lines)
    for unit in BIAS_UNITS:
        assert any(line.startswith(unit) for line in lines)
