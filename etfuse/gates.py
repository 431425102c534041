"""SPICE subcircuit of a Yosys gate netlist on the kit's standard cells."""

import json
import re
import sys
from pathlib import Path

from .spice import STDCELLS, SpiceError, pdk_root

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
SUPPLIES = ("VDD", "VSS")


def cell_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def bit_names(module):
    """A net name for every bit: the port's own where it has one, else the first named net."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
                names[bit] = f"n{bit}_{clean}"[:60]
    return names


def net(bit, names):
    if bit == "0":
        return "VSS"
    if bit == "1":
        return "VDD"
    if bit not in names:
        raise SpiceError(f"bit {bit!r} has no net")
    return names[bit]


def to_spice(netlist, kit_cells, top, name):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise SpiceError(f"the netlist has no module {top}")
    module = modules[top]
    names = bit_names(module)

    # ports in the order of their names, so that an instance does not depend on Yosys's order
    ports = []
    for port_name in sorted(module["ports"]):
        ports += [names[bit] for bit in module["ports"][port_name]["bits"]]
    lines = [f"* {top} as gates, written by etfuse/gates.py from a Yosys netlist", f".subckt {name} {' '.join(ports)} VDD VSS"]

    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_cells:
            raise SpiceError(f"cell {instance} is a {kind}, which the kit's cell netlist does not hold")
        pins = []
        for pin in kit_cells[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SpiceError(f"cell {instance} ({kind}) has no single net on pin {pin}")
            pins.append(net(bits[0], names))
        lines.append(f"X{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m etfuse.gates NETLIST_JSON TOP SUBCKT OUTPUT", file=sys.stderr)
        return 2
    source, top, name, output = argv
    try:
        netlist = json.loads(Path(source).read_text())
        kit_cells = cell_ports((pdk_root() / STDCELLS).read_text())
        Path(output).write_text(to_spice(netlist, kit_cells, top, name))
    except (OSError, ValueError, SpiceError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
