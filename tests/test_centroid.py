from pathlib import Path

import pytest

from etfuse.centroid import MISS, Device, ExtractionError, check, exposed_actives, main, parse

# Flat extractions written here, in the form Magic writes: a scale line of 0.005 um a unit and
# one device line a finger, with its position, size, gate and channel terminals.
UNIT_UM = 0.005


def device_line(model, x, y, w, l, gate, first, second):
    def um(value):
        return round(value / UNIT_UM)

    x0, y0 = um(x), um(y)
    return (f'device msubckt {model} {x0} {y0} {x0 + 1} {y0 + 1} l={um(l)} w={um(w)} "vss" '
            f'"{gate}" {um(2 * l)} 0 "{first}" {um(w)} 0 "{second}" {um(w)} 0')


def pair_lines(order, pitch=2.38):
    """Two-finger units of the input pair in a row, in the order given, with an end dummy each side."""
    lines = [device_line("sg13_lv_pmos", 0, 0, 8, 2, "xpre_tail", "xpre_tail", "xpre_tail")]
    x = 1
    for unit in order:
        gate, drain = ("inp", "diode") if unit == "A" else ("inn", "out")
        for _ in range(2):
            lines.append(device_line("sg13_lv_pmos", x * pitch, 0, 8, 2, gate, "xpre_tail", drain))
            x += 1
    lines.append(device_line("sg13_lv_pmos", x * pitch, 0, 8, 2, "xpre_tail", "xpre_tail", "xpre_tail"))
    return lines


def load_lines(fingers, w=12.5, pitch=10.38, dummies=True, skip=""):
    """The load's fingers in a row (A on diode, B on out), with or without end dummies."""
    lines = []
    x = 0
    if dummies:
        lines.append(device_line("sg13_lv_nmos", 0, -20, w, 10, "vss", "vss", "vss"))
        x = 1
    for finger in fingers:
        if finger != skip:
            drain = "diode" if finger == "A" else "out"
            lines.append(device_line("sg13_lv_nmos", x * pitch, -20, w, 10, "diode", "vss", drain))
        x += 1
    if dummies:
        lines.append(device_line("sg13_lv_nmos", x * pitch, -20, w, 10, "vss", "vss", "vss"))
    return lines


def switch_lines():
    lines = [device_line("sg13_lv_nmos", 3 * bit, 20, 0.5, 0.13, f"code{bit}", f"xdac_n{bit}", "out")
             for bit in range(5)]
    lines.append(device_line("sg13_lv_nmos", 15, 20, 0.5, 0.13, "round", "xdac_nr", "diode"))
    return lines


def unit_line(x, y, node):
    if node is None:
        return device_line("sg13_lv_pmos", x, y, 0.5, 16, "vdd", "vdd", "vdd")
    return device_line("sg13_lv_pmos", x, y, 0.5, 16, "pbias", "vdd", node)


def bit_pairs(pairs):
    """Bits 1 to 4 over mirrored pairs of places: one pair for bit 1, two for bit 2, and so on."""
    nodes = {}
    index = 0
    for bit, count in ((1, 1), (2, 2), (3, 4), (4, 8)):
        for place, mirror in pairs[index:index + count]:
            nodes[place] = nodes[mirror] = f"xdac_n{bit}"
        index += count
    return nodes


def array_dac_lines():
    """33 units in 3 x 11 inside a ring of dummies, every bit point-symmetric about the centre."""
    nodes = {(6, 2): "xdac_n0", (6, 3): "diode", (6, 1): "xdac_nr"}
    free = [(c, r) for r in (1, 2, 3) for c in range(1, 12) if (c, r) not in nodes]
    pairs = []
    for place in free:
        mirror = (12 - place[0], 4 - place[1])
        if place < mirror:
            pairs.append((place, mirror))
    nodes.update(bit_pairs(pairs))
    return [unit_line(1.5 * c, 40 + 2 * r, nodes.get((c, r))) for r in range(5) for c in range(13)]


def row_dac_lines(pitch=3.58):
    """33 units in one row with a dummy at each end, bit 0 five places left of the centre."""
    nodes = {12: "xdac_n0", 22: "diode", 17: "xdac_nr"}
    nodes.update(bit_pairs([(k, 34 - k) for k in range(1, 17) if k != 12]))
    return [unit_line(pitch * k, 40, nodes.get(k) if 0 < k < 34 else None) for k in range(35)]


def extraction(*parts, scale="scale 1000 1 0.5"):
    lines = ["timestamp 0", "version 8.3", "tech ihp-sg13g2", "style ngspice()", scale]
    for part in parts:
        lines += part
    return "\n".join(lines) + "\n"


GOOD_LOAD = "AABBBBAA"
GOOD = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines())
REORDERED = extraction(pair_lines("ABABABAB"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines())
ROW_DAC = extraction(pair_lines("ABBAABBA"), load_lines("ABBAAAABBB", w=10, dummies=False), switch_lines(),
                     row_dac_lines())
MISSING = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD, skip="A"), switch_lines(), array_dac_lines())
# a device line cut after its first channel terminal
GARBLED = "\n".join(line.rsplit(" ", 3)[0] if index == 6 else line
                      for index, line in enumerate(GOOD.splitlines())) + "\n"


def write(tmp_path, text, name="core_flat.ext"):
    path = tmp_path / name
    path.write_text(text)
    return path


def offsets(lines):
    """dx, dy and verdict of each group line, by group name."""
    found = {}
    for line in lines:
        if "devices  offset" not in line:
            continue
        name = line[:13].strip()
        dx = float(line.split("dx ")[1].split(",")[0])
        dy = float(line.split("dy ")[1].split(")")[0])
        found[name] = (dx, dy, line.split(")  ")[1])
    return found


def read(text):
    return parse(text)


def test_common_centroid_core_passes():
    lines, misses = check(read(GOOD))
    assert misses == 0
    found = offsets(lines)
    for name in ["pair inp", "pair inn", "load diode", "load out"] + [f"dac bit {k}" for k in range(5)]:
        assert found[name][:2] == (0.0, 0.0), name
    # the fixed unit sits one row above the centre and the rounding unit one row below
    assert found["dac fixed"] == (0.0, 2.0, "not a matched group")
    assert found["dac rounding"] == (0.0, -2.0, "not a matched group")
    assert "32 dummies, every end a dummy  ok" in "\n".join(lines)


def test_interleaved_pair_is_a_miss():
    lines, misses = check(read(REORDERED))
    found = offsets(lines)
    assert found["pair inp"] == (-2.38, 0.0, MISS)
    assert found["pair inn"] == (2.38, 0.0, MISS)
    assert found["load out"][2] == "ok"
    assert misses == 2
    assert lines[-1].startswith("worst offset 2.380 um")


def test_row_dac_and_unmatched_load():
    lines, misses = check(read(ROW_DAC))
    found = offsets(lines)
    assert found["load diode"] == (-9.342, 0.0, MISS)
    assert found["load out"] == (9.342, 0.0, MISS)
    assert found["dac bit 0"] == (-17.9, 0.0, MISS)
    assert found["dac bit 4"][2] == "ok"
    assert any("nmos 10/10 um: 2 active devices at an end" in line for line in lines)
    assert misses == 4
    assert lines[-1].startswith("worst offset 17.900 um")


def test_result_does_not_depend_on_device_order():
    devices = read(ROW_DAC)
    assert check(devices) == check(list(reversed(devices)))


def test_tolerance_is_applied():
    devices = read(REORDERED)
    assert check(devices, tolerance=2.3)[1] == 2
    assert check(devices, tolerance=2.4)[1] == 0


def test_scale_line_sets_the_unit():
    text = REORDERED.replace("scale 1000 1 0.5", "scale 1000 1 1")
    found = offsets(check(parse(text))[0])
    assert found["pair inp"][0] == -4.76


def test_dummies_at_both_ends_of_a_row():
    def unit(x, gate, terminals):
        return Device("sg13_lv_pmos", x, 0.0, 8.0, 2.0, gate, terminals)

    ended = [unit(0, "t", ("t", "t")), unit(1, "inp", ("t", "a")), unit(2, "inn", ("t", "b")),
             unit(3, "t", ("t", "t"))]
    assert exposed_actives(ended) == []
    for devices, gate in ((ended[:3], "inn"), (ended[1:], "inp")):
        for order in (devices, list(reversed(devices))):
            assert [device.gate for device in exposed_actives(order)] == [gate]


@pytest.mark.parametrize("text, message", [
    (GARBLED, "unreadable device"),
    (MISSING, "no devices for load diode"),
])
def test_broken_extractions_fail(text, message, capsys, tmp_path):
    with pytest.raises(ExtractionError, match=message):
        check(read(text))
    assert main(["--ext", str(write(tmp_path, text))]) == 2
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert main(["--ext", str(tmp_path / "none.ext")]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("scale 1000 1 0.5\nuse sg13_lv_pmos_ABC x1 0\n", "not flat"),
    ("scale 1000 1 0.5\nbogus line\n", "unknown line"),
    ("version 8.3\n", "no scale line"),
    ("scale 1000 1 0.5\n", "no devices"),
])
def test_malformed_text_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        parse(text)


def test_miss_exits_nonzero_and_says_so(capsys, tmp_path):
    assert main(["--ext", str(write(tmp_path, REORDERED))]) == 1
    assert MISS in capsys.readouterr().out
    assert main(["--ext", str(write(tmp_path, GOOD, "good.ext"))]) == 0
