import pytest

from etfuse.gates import cell_ports, to_spice
from etfuse.spice import SpiceError

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist(cells):
    return {
        "modules": {
            "top": {
                "ports": {
                    "clk": {"direction": "input", "bits": [2]},
                    "data": {"direction": "output", "bits": [3, 4]},
                    "a": {"direction": "input", "bits": [5]},
                },
                "netnames": {"inner": {"bits": [6], "hide_name": 0}},
                "cells": cells,
            }
        }
    }


def test_cells_follow_the_kit_port_order_and_ports_their_names():
    cells = {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [6]}},
        "u2": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [6], "RESET_B": ["1"], "Q": [4]}},
        "u3": {"type": "sg13g2_inv_1", "connections": {"A": ["0"], "Y": [3]}},
    }
    lines = to_spice(netlist(cells), cell_ports(KIT), "top", "top_gates").splitlines()
    assert lines[1] == ".subckt top_gates a clk data0 data1 VDD VSS"
    assert lines[2] == "X0 n6_inner a VDD VSS sg13g2_inv_1"
    assert lines[3] == "X1 data1 clk n6_inner VDD VDD VSS sg13g2_dfrbpq_1"
    assert lines[4] == "X2 data0 VSS VDD VSS sg13g2_inv_1"
    assert lines[-1] == ".ends top_gates"


def test_a_cell_the_kit_lacks_fails():
    cells = {"u1": {"type": "sg13g2_nokit_1", "connections": {"A": [5], "Y": [6]}}}
    with pytest.raises(SpiceError, match="does not hold"):
        to_spice(netlist(cells), cell_ports(KIT), "top", "top_gates")


def test_an_unconnected_pin_fails():
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [5]}}}
    with pytest.raises(SpiceError, match="pin Y"):
        to_spice(netlist(cells), cell_ports(KIT), "top", "top_gates")


def test_a_missing_top_fails():
    with pytest.raises(SpiceError, match="no module other"):
        to_spice(netlist({}), cell_ports(KIT), "other", "top_gates")


# hierarchy and a gated domain
KIT_MORE = KIT + """
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
"""


def inputs(*pins):
    return {pin: "input" for pin in pins}


def gated_netlist(reader, reader_pins, reader_directions):
    """A top with a gated child, whose output y (bit 10) is read by one cell of the top."""
    return {
        "modules": {
            "sg13g2_inv_1": {"attributes": {"blackbox": 1}, "ports": {}, "cells": {}, "netnames": {}},
            "child": {
                "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "netnames": {},
                "cells": {
                    "u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]},
                           "port_directions": {"A": "input", "Y": "output"}},
                },
            },
            "top": {
                "ports": {
                    "a": {"direction": "input", "bits": [2]},
                    "held": {"direction": "input", "bits": [4]},
                    "out": {"direction": "output", "bits": [5]},
                },
                "netnames": {
                    "held_n": {"bits": [6], "hide_name": 0},
                    "sleep": {"bits": [7], "hide_name": 0},
                    "y": {"bits": [10], "hide_name": 0},
                },
                "cells": {
                    "core": {"type": "child", "connections": {"a": [2], "y": [10]},
                             "port_directions": {"a": "input", "y": "output"}},
                    "iso": {"type": reader, "connections": reader_pins, "port_directions": reader_directions},
                    "inv": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]},
                            "port_directions": {"A": "input", "Y": "output"}},
                },
            },
        }
    }


HELD = {"held": 1, "held_n": 0}


def clamp_and(held_pin_bit):
    return gated_netlist("sg13g2_and2_1", {"A": [10], "B": [held_pin_bit], "X": [5]},
                         {"A": "input", "B": "input", "X": "output"})


def test_a_gated_child_goes_behind_the_header():
    text = to_spice(clamp_and(6), cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)
    lines = text.splitlines()
    assert lines[1] == ".include $ROOT/rtl/etfuse_ctrl_header.spice"
    assert ".subckt child a y VDD VSS" in lines
    assert "X0 y a VDD VSS sg13g2_inv_1" in lines
    top = lines[lines.index(".subckt top_gates a held out VDD VSS"):]
    assert top[1] == "Xetfuse_ctrl_header VDDV n7_sleep VDD etfuse_ctrl_header"
    assert "X0 a n10_y VDDV VSS child" in top
    assert "X2 out n10_y n6_held_n VDD VSS sg13g2_and2_1" in top


def test_a_child_off_the_gated_list_stays_on_vdd():
    lines = to_spice(clamp_and(6), cell_ports(KIT_MORE), "top", "top_gates").splitlines()
    assert "X0 a n10_y VDD VSS child" in lines
    assert not any("header" in line for line in lines)


def test_a_clamp_held_at_the_wrong_value_fails():
    # held is 1 in power-down, which leaves an AND gate open
    with pytest.raises(SpiceError, match="not held at 0"):
        to_spice(clamp_and(4), cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)


def test_a_gated_output_into_an_inverter_fails():
    netlist = gated_netlist("sg13g2_inv_1", {"A": [10], "Y": [5]}, {"A": "input", "Y": "output"})
    with pytest.raises(SpiceError, match="does not isolate"):
        to_spice(netlist, cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)


def test_a_mux_isolates_only_its_unselected_input():
    selected = gated_netlist("sg13g2_mux2_1", {"A0": [10], "A1": [2], "S": [4], "X": [5]},
                             inputs("A0", "A1", "S") | {"X": "output"})
    to_spice(selected, cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)
    through = gated_netlist("sg13g2_mux2_1", {"A0": [2], "A1": [10], "S": [4], "X": [5]},
                            inputs("A0", "A1", "S") | {"X": "output"})
    with pytest.raises(SpiceError, match="S is not held at 0"):
        to_spice(through, cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)


def test_a_gated_output_on_a_top_port_fails():
    netlist = clamp_and(6)
    netlist["modules"]["top"]["ports"]["out"]["bits"] = [10]
    with pytest.raises(SpiceError, match="reaches output out"):
        to_spice(netlist, cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)


def test_a_gated_domain_without_its_sleep_net_fails():
    with pytest.raises(SpiceError, match="sleep net wake"):
        to_spice(clamp_and(6), cell_ports(KIT_MORE), "top", "top_gates", ["core"], "wake", HELD)
    with pytest.raises(SpiceError, match="needs the net"):
        to_spice(clamp_and(6), cell_ports(KIT_MORE), "top", "top_gates", ["core"], None, HELD)


def test_cells_without_port_directions_fail_the_isolation_check():
    netlist = clamp_and(6)
    del netlist["modules"]["top"]["cells"]["iso"]["port_directions"]
    with pytest.raises(SpiceError, match="port directions"):
        to_spice(netlist, cell_ports(KIT_MORE), "top", "top_gates", ["core"], "sleep", HELD)
