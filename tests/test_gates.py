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
