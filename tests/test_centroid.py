from pathlib import Path

import pytest

from etfuse.centroid import MISS, Device, ExtractionError, check, exposed_actives, main, parse

CASES = Path(__file__).parent / "cases"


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


def read(name):
    return parse((CASES / name).read_text())


def test_common_centroid_core_passes():
    lines, misses = check(read("centroid_good.ext"))
    assert misses == 0
    found = offsets(lines)
    for name in ["pair inp", "pair inn", "load diode", "load out"] + [f"dac bit {k}" for k in range(5)]:
        assert found[name][:2] == (0.0, 0.0), name
    # the fixed unit sits one row above the centre and the rounding unit one row below
    assert found["dac fixed"] == (0.0, 2.0, "not a matched group")
    assert found["dac rounding"] == (0.0, -2.0, "not a matched group")
    assert "32 dummies, every end a dummy  ok" in "\n".join(lines)


def test_interleaved_pair_is_a_miss():
    lines, misses = check(read("centroid_reordered.ext"))
    found = offsets(lines)
    assert found["pair inp"] == (-2.38, 0.0, MISS)
    assert found["pair inn"] == (2.38, 0.0, MISS)
    assert found["load out"][2] == "ok"
    assert misses == 2
    assert lines[-1].startswith("worst offset 2.380 um")


def test_row_dac_and_unmatched_load():
    lines, misses = check(read("centroid_row_dac.ext"))
    found = offsets(lines)
    assert found["load diode"] == (-9.342, 0.0, MISS)
    assert found["load out"] == (9.342, 0.0, MISS)
    assert found["dac bit 0"] == (-17.9, 0.0, MISS)
    assert found["dac bit 4"][2] == "ok"
    assert any("nmos 10/10 um: 2 active devices at an end" in line for line in lines)
    assert misses == 4
    assert lines[-1].startswith("worst offset 17.900 um")


def test_result_does_not_depend_on_device_order():
    devices = read("centroid_row_dac.ext")
    assert check(devices) == check(list(reversed(devices)))


def test_tolerance_is_applied():
    devices = read("centroid_reordered.ext")
    assert check(devices, tolerance=2.3)[1] == 2
    assert check(devices, tolerance=2.4)[1] == 0


def test_scale_line_sets_the_unit():
    text = (CASES / "centroid_reordered.ext").read_text().replace("scale 1000 1 0.5", "scale 1000 1 1")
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


@pytest.mark.parametrize("name, message", [
    ("centroid_garbled.ext", "unreadable device"),
    ("centroid_missing.ext", "no devices for load diode"),
])
def test_broken_extractions_fail(name, message, capsys):
    with pytest.raises(ExtractionError, match=message):
        check(read(name))
    assert main(["--ext", str(CASES / name)]) == 2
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


def test_miss_exits_nonzero_and_says_so(capsys):
    assert main(["--ext", str(CASES / "centroid_reordered.ext")]) == 1
    assert MISS in capsys.readouterr().out
    assert main(["--ext", str(CASES / "centroid_good.ext")]) == 0
