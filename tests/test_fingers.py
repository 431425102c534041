import pytest

from etfuse.fingers import FingerError, dimension_sigmas, main, simulation_netlist
from etfuse.spice import pdk_root

CASE = "tests/cases/fingers_extracted.spice"
SIGMAS = {("lv_nmos", "dw"): 4e-9, ("lv_nmos", "dl"): 2e-9, ("lv_pmos", "dw"): 4e-9, ("lv_pmos", "dl"): 2e-9}


def netlist(text=None):
    if text is None:
        text = open(CASE).read()
    return simulation_netlist(text, SIGMAS)


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_instance_with_their_diffusion():
    lines, counts = netlist()
    found = devices(lines)
    assert counts == {"devices": 7, "shorted": 1, "instances": 4}

    # X1 is X0 and X2 drawn the other way round, so its drain area counts on tail's side
    merged = found["X0"]
    assert merged[1:6] == ["tail", "inp", "outp", "vdd", "sg13_lv_pmos"]
    values = params(merged)
    assert values["m"] == "3"
    assert float(values["ad"]) == pytest.approx((1 + 4 + 5) / 3 * 1e-12)
    assert float(values["as"]) == pytest.approx((2 + 3 + 6) / 3 * 1e-12)
    assert float(values["pd"]) == pytest.approx((5 + 8 + 9) / 3 * 1e-6)
    assert float(values["ps"]) == pytest.approx((6 + 7 + 10) / 3 * 1e-6)
    assert "X1" not in found and "X2" not in found


def test_a_lone_finger_and_narrow_units_stay_as_drawn():
    lines, _ = netlist()
    found = devices(lines)
    assert "m" not in params(found["X3"])
    # 4 nm on 0.5u is 0.8 % of the width, so each unit keeps its own draw
    assert "X5" in found and "X6" in found
    assert "m" not in params(found["X5"])


def test_shorted_dummy_dropped_and_capacitors_kept():
    lines, _ = netlist()
    assert "X4" not in devices(lines)
    assert [line for line in lines if line.startswith("C")] == ["Cw0 outp vss 1.5e-15", "Cw1 outn vss 1.2e-15"]
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("text, message", [
    ("X0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n", "no .subckt"),
    (".subckt a x\nX0 a b c d sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt a x\n.ends\n", "no device"),
    (".subckt a x\nX0 a b c d sg13_lv_nmos w=1u\n.ends\n", "has no l"),
    (".subckt a x\nX0 a b c d sg13_lv_nmos w=1u l=one\n.ends\n", "as a number"),
    (".subckt a x\nX0 a b c\n.ends\n", "too few"),
    (".subckt a x\nX0 a b c d sg13_lv_nmos w=1u\n+ l=1u\n.ends\n", "continuation"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(FingerError, match=message):
        netlist(text)


def test_missing_extraction_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extraction" in capsys.readouterr().err


def test_kit_dimension_sigmas():
    if not (pdk_root() / "ihp-sg13g2").is_dir():
        pytest.fail("the IHP SG13G2 kit is not installed")
    sigmas = dimension_sigmas()
    assert sigmas[("lv_nmos", "dw")] == pytest.approx(4e-9)
    assert sigmas[("lv_pmos", "dl")] == pytest.approx(2e-9)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(FingerError, match="mismatch library"):
        dimension_sigmas(tmp_path)


SWITCHES = """* switch fingers, extracted
.subckt sw a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4.5u l=0.13u
X1 b g a vss sg13_lv_nmos ad=3p pd=7u as=4p ps=8u w=4.5u l=0.13u
X2 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4.5u l=0.2u
X3 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4.5u l=0.2u
.ends sw
"""


def test_minimum_length_switch_fingers_merge_only_when_asked():
    _, counts = simulation_netlist(SWITCHES, SIGMAS)
    assert counts["instances"] == 4

    lines, counts = simulation_netlist(SWITCHES, SIGMAS, switches=True)
    found = devices(lines)
    # the 0.13u pair merges, the 0.2u pair keeps its own draws
    assert counts["instances"] == 3
    assert params(found["X0"])["m"] == "2"
    assert "X2" in found and "X3" in found and "X1" not in found


def test_resistors_pass_through_unchanged():
    text = """* resistors, extracted
.subckt res a b vss
X0 a mid vss rppd l=38.4u w=2.5u
X1 mid b vss rppd l=38.4u w=2.5u
X2 vss vss vss rppd l=38.4u w=2.5u
X3 a b a vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4.5u l=0.5u
.ends res
"""
    lines, counts = simulation_netlist(text, SIGMAS)
    assert "X0 a mid vss rppd l=38.4u w=2.5u" in lines
    assert "X1 mid b vss rppd l=38.4u w=2.5u" in lines
    assert counts == {"devices": 4, "shorted": 0, "instances": 4}
