import pytest

from etfuse.centroid import MISS, UNENDED, UNEQUAL, ExtractionError, main, parse
from etfuse.centroid_bias import WRONG_COUNT, report

# Flat extractions in the form Magic writes: a scale line of 0.005 um a unit and one device line
# a finger, with the lower-left corner of its channel, its size, gate and channel terminals.
UNIT_UM = 0.005
PITCH = 8.38
GOOD_ORDER = "- f2 f2 r0 r0 f0 f0 d d f1 f1 r1 r1 f3 f3 -".split()

# each unit's cascodes: other terminal and gate
CASCODES = {
    "d": [("pbias", "vss")],
    "r0": [("nref", "vss")],
    "r1": [("nref", "vss")],
    "f0": [("ncom", "vss")],
    "f1": [("ncom", "imode0"), ("vss", "imode0b")],
    "f2": [("ncom", "imode1b"), ("vss", "imode1")],
    "f3": [("ncom", "imode1b"), ("vss", "imode1")],
}


def device_line(model, x, y, w, l, gate, first, second):
    """One finger centred on x, y."""
    def um(value):
        return round(value / UNIT_UM)

    x0, y0 = um(x - l / 2.0), um(y - w / 2.0)
    return (f'device msubckt {model} {x0} {y0} {x0 + 1} {y0 + 1} l={um(l)} w={um(w)} "vdd" '
            f'"{gate}" {um(2 * l)} 0 "{first}" {um(w)} 0 "{second}" {um(w)} 0')


def bias_lines(order=GOOD_ORDER, moved=None, widths=None, drop=()):
    """The array in one row in the order given ("-" a dummy), the cascodes under it and the NMOS
    bias mirror's PMOS; moved maps a finger index to its dx, widths a unit to its finger width."""
    moved = moved or {}
    widths = widths or {}
    lines = []
    centre = (len(order) - 1) / 2.0
    for index, unit in enumerate(order):
        x = (index - centre) * PITCH + moved.get(index, 0.0)
        if unit == "-":
            lines.append(device_line("sg13_lv_pmos", x, 0, 8, 8, "vdd", "vdd", "vdd"))
        elif unit not in drop:
            lines.append(device_line("sg13_lv_pmos", x, 0, widths.get(unit, 8), 8, "pbias", "vdd",
                                     f"x{unit}"))
    for k, (unit, cascodes) in enumerate(sorted(CASCODES.items())):
        if unit in drop:
            continue
        for output, gate in cascodes:
            lines.append(device_line("sg13_lv_pmos", 3.0 * k, -15, 8, 0.5, gate, f"x{unit}", output))
    lines.append(device_line("sg13_lv_pmos", -8.38, -15, 4, 8, "pbias", "vdd", "nbias"))
    lines.append(device_line("sg13_lv_nmos", -6.0, -31, 4, 4, "nbias", "nbias", "nbsrc"))
    return lines


def extraction(lines, scale="scale 1000 1 0.5"):
    head = ["timestamp 0", "version 8.3", "tech ihp-sg13g2", "style ngspice()", scale]
    return "\n".join(head + lines) + "\n"


def run(**arrangement):
    return report(parse(extraction(bias_lines(**arrangement))), 0.1)


def groups(lines):
    """Unit count, dx, dy and verdict of each group line, by group name."""
    found = {}
    for line in lines:
        if " units  " not in line:
            continue
        name = line[:13].strip()
        count = int(line[13:].split(" of ")[0])
        if "dx " in line:
            dx = float(line.split("dx ")[1].split(",")[0])
            dy = float(line.split("dy ")[1].split(")")[0])
        else:
            dx = dy = None
        found[name] = (count, dx, dy, line.split("  ")[-1])
    return found


def worst(lines):
    return float(lines[-1].split("worst offset ")[1].split(" um")[0])


def test_common_centroid_array_passes():
    lines, kinds = run()
    assert kinds == []
    found = groups(lines)
    assert found == {
        "reference": (2, 0.0, 0.0, "ok"),
        "fuse normal": (2, 0.0, 0.0, "ok"),
        "fuse steered": (2, 0.0, 0.0, "ok"),
        "diode": (1, 0.0, 0.0, "ok"),
    }
    assert "2 dummies, every end a dummy  ok" in "\n".join(lines)
    assert worst(lines) == 0.0


def test_swapped_units_are_off_the_array_centre():
    # r0 and f2 exchanged: each group moves by one finger pitch, in opposite directions
    order = "- r0 r0 f2 f2 f0 f0 d d f1 f1 r1 r1 f3 f3 -".split()
    lines, kinds = run(order=order)
    found = groups(lines)
    assert found["reference"] == (2, -8.38, 0.0, MISS)
    assert found["fuse steered"] == (2, 8.38, 0.0, MISS)
    assert found["fuse normal"][3] == "ok"
    assert found["diode"][3] == "ok"
    assert kinds == [MISS, MISS]
    assert worst(lines) == 8.38


def test_diode_finger_swapped_with_a_reference_finger():
    # fingers 8 (diode) and 12 (r1) exchanged: the two-finger diode moves twice as far
    order = list(GOOD_ORDER)
    order[8], order[12] = order[12], order[8]
    lines, kinds = run(order=order)
    found = groups(lines)
    assert found["diode"] == (1, 16.76, 0.0, MISS)
    assert found["reference"] == (2, -8.38, 0.0, MISS)
    assert worst(lines) == 16.76


@pytest.mark.parametrize("moved, expected", [
    # a reference finger 2 um right and a diode finger 0.6 um right, then the other way round
    ({4: 2.0, 7: 0.6}, {"reference": 0.5, "diode": 0.3}),
    ({4: 1.2, 7: 1.0}, {"reference": 0.3, "diode": 0.5}),
])
def test_worst_offset_is_the_largest_in_either_order(moved, expected):
    lines, kinds = run(moved=moved)
    found = groups(lines)
    for name, dx in expected.items():
        assert found[name][1] == dx
        assert found[name][3] == MISS
    assert worst(lines) == 0.5
    assert kinds == [MISS, MISS]


def test_tolerance_is_applied():
    devices = parse(extraction(bias_lines(moved={4: 0.36})))
    assert report(devices, 0.1)[1] == []
    assert report(devices, 0.05)[1] == [MISS]


def test_missing_unit_fails():
    lines, kinds = run(drop=("r1",), order="- f2 f2 r0 r0 f0 f0 d d f1 f1 - - f3 f3 -".split())
    found = groups(lines)
    assert found["reference"][0] == 1
    assert WRONG_COUNT in found["reference"][3]
    assert WRONG_COUNT in kinds


def test_unit_of_another_size_fails():
    lines, kinds = run(widths={"f3": 4})
    assert UNEQUAL in groups(lines)["fuse steered"][3]
    assert UNEQUAL in kinds


def test_active_units_at_the_ends_fail():
    order = "f2 f2 r0 r0 f0 f0 d d f1 f1 r1 r1 f3 f3".split()
    lines, kinds = run(order=order)
    assert kinds == [UNENDED]
    assert "2 active devices at an end, 0 dummies" in "\n".join(lines)


def test_result_does_not_depend_on_device_order():
    order = "- r0 r0 f2 f2 f0 f0 d d f1 f1 r1 r1 f3 f3 -".split()
    devices = parse(extraction(bias_lines(order=order)))
    assert report(devices, 0.1) == report(list(reversed(devices)), 0.1)


def test_array_without_a_diode_fails():
    with pytest.raises(ExtractionError, match="no diode unit"):
        run(drop=("d",))


def test_command_passes_a_good_extraction(tmp_path, capsys):
    path = tmp_path / "bias_flat.ext"
    path.write_text(extraction(bias_lines()))
    assert main(["--cell", "bias", "--ext", str(path)]) == 0
    assert "0 misses" in capsys.readouterr().out


def test_command_fails_a_swapped_unit(tmp_path, capsys):
    path = tmp_path / "bias_flat.ext"
    path.write_text(extraction(bias_lines(order="- r0 r0 f2 f2 f0 f0 d d f1 f1 r1 r1 f3 f3 -".split())))
    assert main(["--cell", "bias", "--ext", str(path)]) == 1
    assert "off the array centre" in capsys.readouterr().out


def test_garbled_extraction_fails(tmp_path, capsys):
    # the sixth finger's line cut after its first channel terminal
    lines = bias_lines()
    lines[5] = lines[5].rsplit(" ", 6)[0]
    path = tmp_path / "bias_flat.ext"
    path.write_text(extraction(lines))
    assert main(["--cell", "bias", "--ext", str(path)]) == 2
    assert "line 11: unreadable device" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["--cell", "bias", "--ext", str(tmp_path / "absent.ext")]) == 2
    assert "cannot read" in capsys.readouterr().err
