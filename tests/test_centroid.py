from pathlib import Path

import pytest

from etfuse.centroid import (MISS, UNEQUAL, UNMIRRORED, Device, ExtractionError, check, exposed_actives,
                             main, parse)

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


# One half of the latch as drawn, left of the tail: name, model, x of its centre, w, l, gate and
# channel terminals. The other half is its mirror image, with the nets of the other side.
LATCH_HALF = [
    ("inverter pmos", "pmos", -10.0, 0.8, 0.13, "outp", ("clrb", "vdd")),
    ("inverter nmos", "nmos", -10.0, 0.3, 0.13, "outp", ("clrb", "vss")),
    ("nor input pmos", "pmos", -12.0, 0.6, 0.13, "clrb", ("clr", "vdd")),
    ("nor input nmos", "nmos", -12.0, 0.3, 0.13, "clrb", ("clr", "vss")),
    ("cross pmos", "pmos", -6.0, 1.0, 0.26, "outn", ("outp", "drainp")),
    ("cross nmos", "nmos", -6.0, 0.6, 0.18, "outn", ("outp", "vss")),
    ("input", "pmos", -4.0, 2.0, 0.2, "inp", ("drainp", "tail")),
    ("reset drain", "nmos", -4.0, 0.3, 0.13, "clkb", ("drainp", "vss")),
    ("dummy", "pmos", -2.0, 1.0, 0.2, "inp", ("clkb", "clkb")),
    ("reset out", "nmos", -2.0, 0.3, 0.13, "clkb", ("outp", "vss")),
]
LATCH_NETS = {
    "p": {"inp": "out", "outp": "xlatch_outp", "outn": "xlatch_outn", "drainp": "xlatch_drainp",
          "clrb": "xlatch_clrb", "clr": "xlatch_clr"},
    "n": {"inp": "diode", "outp": "xlatch_outn", "outn": "xlatch_outp", "drainp": "xlatch_drainn",
          "clrb": "xlatch_setb", "clr": "xlatch_set"},
}
LATCH_PAIRS = ["input", "cross pmos", "cross nmos", "dummy", "reset out", "reset drain", "inverter nmos",
               "inverter pmos"]
ROW_Y = {"pmos": 13.2, "nmos": 1.9}


def fingers_at(model, x, y, w, l, gate, terminals, fingers, moved=None):
    """Finger lines of one device centred on x, y; moved is (finger, dx) or None."""
    lines = []
    pitch = l + 0.38
    for finger in range(fingers):
        xf = x + (finger - (fingers - 1) / 2.0) * pitch
        if moved and moved[0] == finger:
            xf += moved[1]
        lines.append(device_line(f"sg13_lv_{model}", xf - l / 2.0, y - w / 2.0, w, l, gate, *terminals))
    return lines


def latch_lines(fingers=1, axis=0.0, changes=None, drop=(), tail=None, copied=False):
    """The latch's matched devices in two mirrored halves about a tail at x = axis, or with the
    right half a copy of the left moved by 14 um.

    changes maps (name, half) to a dict of dx, dy, w, l, fingers, finger (a finger and its dx) or gate."""
    changes = changes or {}
    tail = tail or {}
    lines = fingers_at("pmos", axis + tail.get("dx", 0.0), ROW_Y["pmos"], 6.0, 0.13, "clkb",
                       ("xlatch_tail", "vdd"), tail.get("fingers", fingers), tail.get("finger"))
    for half, side in (("p", -1.0), ("n", 1.0)):
        nets = dict(LATCH_NETS[half], tail="xlatch_tail")
        for name, model, x, w, l, gate, terminals in LATCH_HALF:
            if (name, half) in drop:
                continue
            change = changes.get((name, half), {})
            gate = nets.get(change.get("gate", gate), gate)
            terminals = [nets.get(net, net) for net in terminals]
            place = axis + x + 14.0 if copied and half == "n" else axis - side * x
            lines += fingers_at(model, place + change.get("dx", 0.0),
                                ROW_Y[model] + change.get("dy", 0.0), change.get("w", w), change.get("l", l),
                                gate, terminals, change.get("fingers", fingers), change.get("finger"))
    return lines


def extraction(*parts, scale="scale 1000 1 0.5"):
    lines = ["timestamp 0", "version 8.3", "tech ihp-sg13g2", "style ngspice()", scale]
    for part in parts:
        lines += part
    return "\n".join(lines) + "\n"


GOOD_LOAD = "AABBBBAA"
GOOD = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines(), latch_lines())
REORDERED = extraction(pair_lines("ABABABAB"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines(),
                       latch_lines())
ROW_DAC = extraction(pair_lines("ABBAABBA"), load_lines("ABBAAAABBB", w=10, dummies=False), switch_lines(),
                     row_dac_lines(), latch_lines())
MISSING = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD, skip="A"), switch_lines(), array_dac_lines(),
                     latch_lines())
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


def core_with(latch):
    """The good core with the latch given in place of its own."""
    return parse(extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines(),
                            latch))


def mirrors(lines):
    """Finger counts, dx, dy and verdict of each latch pair line, by pair name."""
    found = {}
    for line in lines:
        if "fingers  mirror offset" not in line:
            continue
        name = line[:19].strip().removeprefix("latch ")
        counts = tuple(int(count) for count in line[19:].split("fingers")[0].split("+"))
        dx = float(line.split("dx ")[1].split(",")[0])
        dy = float(line.split("dy ")[1].split(")")[0])
        found[name] = (counts, dx, dy, line.split(")  ")[1])
    return found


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
    assert mirrors(lines) == {name: ((1, 1), 0.0, 0.0, "ok") for name in LATCH_PAIRS}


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


# latch


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("axis", [0.0, 7.5])
def test_symmetric_latch_passes(fingers, axis):
    lines, misses = check(core_with(latch_lines(fingers=fingers, axis=axis)))
    assert misses == 0
    assert mirrors(lines) == {name: ((fingers, fingers), 0.0, 0.0, "ok") for name in LATCH_PAIRS}
    assert f"fingers  axis at x {axis:+.3f} um" in "\n".join(lines)


@pytest.mark.parametrize("half, move, dx, dy", [
    ("n", {"dx": 0.3}, 0.3, 0.0),
    ("p", {"dx": 0.3}, 0.3, 0.0),
    ("n", {"dx": -0.25}, -0.25, 0.0),
    ("n", {"dy": 0.2}, 0.0, 0.2),
    ("p", {"dy": 0.2}, 0.0, -0.2),
])
def test_moved_latch_device_is_a_miss(half, move, dx, dy):
    lines, misses = check(core_with(latch_lines(changes={("reset out", half): move})))
    found = mirrors(lines)
    assert found["reset out"] == ((1, 1), dx, dy, UNMIRRORED)
    assert all(found[name][3] == "ok" for name in LATCH_PAIRS if name != "reset out")
    assert misses == 1
    assert f"worst mirror offset {abs(dx) + abs(dy):.3f} um" in lines[-1]


def test_latch_tolerance_is_applied():
    devices = core_with(latch_lines(changes={("cross nmos", "n"): {"dx": 0.15}}))
    assert check(devices, tolerance=0.14)[1] == 1
    assert check(devices, tolerance=0.16)[1] == 0


@pytest.mark.parametrize("fingers, change, counts", [
    (1, {"w": 0.7}, (1, 1)),
    (1, {"l": 0.2}, (1, 1)),
    (2, {"w": 1.2, "fingers": 1}, (1, 2)),
])
def test_resized_latch_device_is_a_miss(fingers, change, counts):
    """Each change keeps the device's centre; the last is one finger as wide as its partner's two."""
    lines, misses = check(core_with(latch_lines(fingers=fingers, changes={("cross nmos", "p"): change})))
    assert mirrors(lines)["cross nmos"] == (counts, 0.0, 0.0, UNEQUAL)
    assert misses == 1


def test_finger_centroid_is_the_mean():
    """A finger moved by 0.16 or 0.24 um moves its two-finger device by half that."""
    inside = latch_lines(fingers=2, changes={("input", "n"): {"finger": (0, 0.16)}})
    lines, misses = check(core_with(inside))
    assert mirrors(lines)["input"] == ((2, 2), 0.08, 0.0, "ok")
    assert misses == 0
    outside = latch_lines(fingers=2, changes={("input", "n"): {"finger": (1, 0.24)}})
    lines, misses = check(core_with(outside))
    assert mirrors(lines)["input"] == ((2, 2), 0.12, 0.0, UNMIRRORED)
    assert misses == 1


@pytest.mark.parametrize("tail, dx", [
    ({"dx": 0.3}, -0.6),
    ({"fingers": 2, "finger": (1, 0.4)}, -0.4),
])
def test_axis_is_the_tail_centre(tail, dx):
    lines, misses = check(core_with(latch_lines(tail=tail)))
    found = mirrors(lines)
    assert {found[name][1:] for name in LATCH_PAIRS} == {(dx, 0.0, UNMIRRORED)}
    assert misses == len(LATCH_PAIRS)


def test_copied_half_is_a_miss():
    lines, misses = check(core_with(latch_lines(copied=True)))
    found = mirrors(lines)
    expected = {"input": 6.0, "cross pmos": 2.0, "cross nmos": 2.0, "dummy": 10.0, "reset out": 10.0,
                "reset drain": 6.0, "inverter nmos": -6.0, "inverter pmos": -6.0}
    assert {name: found[name][1:] for name in LATCH_PAIRS} == {
        name: (dx, 0.0, UNMIRRORED) for name, dx in expected.items()}
    assert misses == len(LATCH_PAIRS)


def test_latch_result_does_not_depend_on_device_order():
    devices = core_with(latch_lines(fingers=2, changes={("dummy", "p"): {"finger": (0, 0.3)}}))
    assert check(devices) == check(list(reversed(devices)))


@pytest.mark.parametrize("drop, message", [
    (("reset out", "n"), "no devices for latch reset out on the diode half"),
    (("reset drain", "p"), "no devices for latch reset drain on the out half"),
    (("dummy", "n"), "no devices for latch dummy on the diode half"),
    (("cross nmos", "p"), "no devices for latch cross nmos on the out half"),
    (("inverter pmos", "n"), "no devices for latch inverter pmos on the diode half"),
    (("input", "n"), "no devices for latch input on diode"),
    (("cross pmos", "p"), "no devices for latch cross PMOS on the out half"),
])
def test_missing_latch_partner_fails(drop, message, capsys, tmp_path):
    text = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines(),
                      latch_lines(drop={drop}))
    with pytest.raises(ExtractionError, match=message):
        check(parse(text))
    assert main(["--ext", str(write(tmp_path, text))]) == 2
    assert message in capsys.readouterr().err


def test_core_without_latch_fails():
    text = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines())
    with pytest.raises(ExtractionError, match="no devices for latch tail"):
        check(parse(text))


@pytest.mark.parametrize("changes, message", [
    ({("cross pmos", "p"): {"gate": "outp"}}, "cross PMOS of the out half is not gated by the other"),
    # the diode half's inverter NMOS moved onto the other output joins the out half's inverter
    ({("inverter nmos", "n"): {"gate": "outn"}}, "inverters on the out half's output do not share"),
])
def test_miswired_latch_fails(changes, message):
    with pytest.raises(ExtractionError, match=message):
        check(core_with(latch_lines(changes=changes)))


def test_latch_miss_is_named(capsys, tmp_path):
    text = extraction(pair_lines("ABBAABBA"), load_lines(GOOD_LOAD), switch_lines(), array_dac_lines(),
                      latch_lines(changes={("input", "p"): {"dx": 0.5, "w": 2.5}}))
    assert main(["--ext", str(write(tmp_path, text))]) == 1
    summary = capsys.readouterr().out.splitlines()[-1]
    assert summary == f"centroid: 2 misses (1 {UNEQUAL}, 1 {UNMIRRORED})"
