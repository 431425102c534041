import pytest

from etfuse.centroid import MISS, UNENDED, UNEQUAL, ExtractionError, main, parse
from etfuse.centroid_front import UNPAIRED, report

# Flat extractions written here in the form Magic writes: a scale line of 0.005 um a unit, one
# device line a finger or strip, MOS with l along x and resistor strips with l along y.
UNIT_UM = 0.005
TOLERANCE = 0.1
STRIP_PITCH = 3.5
COPY_STEP = 2.32
SLOT_PITCH = 16.5


def um(value):
    return round(value / UNIT_UM)


def mos_line(x, w, gate, first, second, l=0.13):
    x0, y0 = um(x), um(-w / 2)
    return (f'device msubckt sg13_lv_nmos {x0} {y0} {x0 + 1} {y0 + 1} l={um(l)} w={um(w)} "vss" '
            f'"{gate}" {um(2 * l)} 0 "{first}" {um(w)} 0 "{second}" {um(w)} 0')


def strip_line(x, first, second, body, w=2.5, l=38.4):
    x0, y0 = um(x - w / 2), um(-1.2)
    return (f'device rsubckt rppd {x0} {y0} {x0 + 1} {y0 + 1} w={um(w)} l={um(l)} "vss" '
            f'"{body}" 0 0 "{first}" {um(w)} 0 "{second}" {um(w)} 0')


# strips of the array by letter: D a dummy, A Rref, B Rcal
STRIP_NETS = {"A": [("rtop", "ref_mid"), ("vss", "ref_mid")], "B": [("rcal", "cal_mid"), ("vss", "cal_mid")]}


def front_lines(order="DABBAD", positions=None, copy_moved=0.0, skip=()):
    """A front end of nine slots and its resistor array, in the given strip order."""
    lines = ["tech ihp-sg13g2", "scale 1000 1 0.5"]
    for i in range(9):
        x = i * SLOT_PITCH
        copy_x = x + COPY_STEP + (copy_moved if i == 3 else 0.0)
        for finger in range(2):
            lines.append(mos_line(x + 0.51 * finger, 4.5, f"sel{i}", f"mid{i}", "ncom"))
            if i < 8:
                lines.append(mos_line(copy_x + 0.51 * finger, 4.5, "vss", "vss", "nref"))
            else:
                lines.append(mos_line(copy_x + 0.51 * finger, 4.5, "vdd", "dmid", "nref"))
        pin = f"fuse{i}" if i < 8 else "rcal"
        for finger in range(16):
            lines.append(mos_line(x + 8.0 + 0.51 * finger, 4.5, f"sel{i}", f"mid{i}", pin))
    for finger in range(16):
        lines.append(mos_line(160.0 + 0.51 * finger, 4.5, "vdd", "dmid", "rtop"))

    used = {"A": 0, "B": 0}
    positions = positions or [170.0 + k * STRIP_PITCH for k in range(len(order))]
    for k, (letter, x) in enumerate(zip(order, positions)):
        name = f"{letter}{used.get(letter, 0)}"
        if letter == "D":
            first, second = "vss", "vss"
        else:
            first, second = STRIP_NETS[letter][used[letter]]
            used[letter] += 1
        if name not in skip:
            lines.append(strip_line(x, first, second, f"a_body_{k}#"))
    return lines


def judge(lines):
    return report(parse("\n".join(lines)), TOLERANCE)


def rows(lines):
    return {line.split()[0]: line for line in lines}


def test_interdigitated_front_passes():
    lines, kinds = judge(front_lines())
    assert kinds == []
    found = rows(lines)
    assert "offset   0.000 um (dx +0.000, dy +0.000)  ok" in found["Rref"]
    assert "offset   0.000 um (dx +0.000, dy +0.000)  ok" in found["Rcal"]
    assert "2 dummies, every end a dummy  ok" in "\n".join(lines)
    assert "18 + 18 fingers  copy step (dx +2.320, dy +0.000), spread 0.000 um  ok" in found["inputs"]
    assert lines[-1] == "worst offset 0.000 um, copy spread 0.000 um, tolerance 0.1 um, 0 misses"


def test_rcal_beside_rref_is_off_the_array_centre():
    lines, kinds = judge(front_lines("DAABBD"))
    found = rows(lines)
    # Rref's strips sit at pitches 1 and 2, Rcal's at 3 and 4, about a centre at 2.5
    assert "offset   3.500 um (dx -3.500, dy +0.000)  off the array centre" in found["Rref"]
    assert "offset   3.500 um (dx +3.500, dy +0.000)  off the array centre" in found["Rcal"]
    assert kinds == [MISS, MISS]
    assert lines[-1].startswith("worst offset 3.500 um")


@pytest.mark.parametrize("rref, rcal, off", [
    ([173.5, 184.0], [177.0, 181.2], "Rcal"),
    ([177.0, 181.2], [173.5, 184.0], "Rref"),
])
def test_worst_offset_is_the_larger_in_either_order(rref, rcal, off):
    positions = [170.0, rref[0], rcal[0], rcal[1], rref[1], 187.5]
    lines, kinds = judge(front_lines("DABBAD", positions))
    found = rows(lines)
    assert "offset   0.350 um (dx +0.350" in found[off]
    assert found["Rref" if off == "Rcal" else "Rcal"].endswith("offset   0.000 um (dx +0.000, dy +0.000)  ok")
    assert kinds == [MISS]
    assert lines[-1].startswith("worst offset 0.350 um")


@pytest.mark.parametrize("second, kinds, offset", [(180.7, [], "0.100"), (180.9, [MISS], "0.200")])
def test_tolerance_is_applied(second, kinds, offset):
    positions = [170.0, 173.5, 177.0, second, 184.0, 187.5]
    lines, found = judge(front_lines("DABBAD", positions))
    assert found == kinds
    assert f"offset   {offset} um" in rows(lines)["Rcal"]


def test_active_strip_at_an_end_is_a_miss():
    lines, kinds = judge(front_lines("ABBAD", [170.0 + 3.5 * k for k in range(1, 6)]))
    assert UNENDED in kinds
    assert any("1 active strips at an end, 1 dummies" in line for line in lines)


def test_moved_copy_is_a_miss():
    lines, kinds = judge(front_lines(copy_moved=0.51))
    assert kinds == [UNPAIRED]
    assert "spread 0.510 um  not a copy of the ncom row" in rows(lines)["inputs"]


def test_unequal_strips_are_a_miss():
    lines = front_lines()
    first_rcal = next(k for k, line in enumerate(lines) if '"rcal" 500' in line)
    lines[first_rcal] = lines[first_rcal].replace("w=500", "w=480")
    found, kinds = judge(lines)
    assert kinds == [UNEQUAL]
    assert "Rref and Rcal strips  unequal sizes" in found


@pytest.mark.parametrize("skip, message", [
    (("B0", "B1"), "no single Rcal"),
    (("A1",), "not one chain from a top to vss"),
    (("D0", "D1"), "no devices for dummy strips"),
])
def test_missing_resistor_fails(skip, message):
    with pytest.raises(ExtractionError, match=message):
        judge(front_lines(skip=skip))


def test_missing_dummy_switch_fails():
    lines = [line for line in front_lines() if '"vdd"' not in line]
    with pytest.raises(ExtractionError, match="the dummy switch Sd"):
        judge(lines)


def test_command_exits_by_verdict(tmp_path, capsys):
    good = tmp_path / "good.ext"
    good.write_text("\n".join(front_lines()) + "\n")
    assert main(["--cell", "front", "--ext", str(good)]) == 0
    beside = tmp_path / "beside.ext"
    beside.write_text("\n".join(front_lines("DAABBD")) + "\n")
    assert main(["--cell", "front", "--ext", str(beside)]) == 1
    assert "2 off the array centre" in capsys.readouterr().out


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("device rsubckt", "device zsubckt"), "class zsubckt is not read"),
    (lambda text: text.replace('"cal_mid" 500 0', '"cal_mid"', 1), "unreadable device"),
    (lambda text: text.replace("scale 1000 1 0.5", ""), "device before the scale line"),
    (lambda text: text[: len(text) // 3], "unreadable device"),
    (lambda text: text + '\ndevice rsubckt rppd "open', "No closing quotation"),
])
def test_garbled_extraction_fails(garble, message, tmp_path, capsys):
    path = tmp_path / "front_flat.ext"
    path.write_text(garble("\n".join(front_lines())))
    assert main(["--cell", "front", "--ext", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["--cell", "front", "--ext", str(tmp_path / "none.ext")]) == 2
    assert "cannot read" in capsys.readouterr().err
