"""SPICE subcircuits of a Yosys gate netlist on the kit's standard cells, with an optional gated domain."""

import argparse
import json
import re
import sys
from pathlib import Path

from .spice import STDCELLS, SpiceError, pdk_root

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
SUPPLIES = ("VDD", "VSS")
VIRTUAL = "VDDV"
HEADER_FILE = "$ROOT/rtl/etfuse_ctrl_header.spice"
HEADER_CELL = "etfuse_ctrl_header"

# Kit cells that isolate a floating input: (cell, floating pin) -> (blocking pin, value on it).
# The blocking value turns off the series device of the floating input in both stacks,
# so the output is set by the blocking input alone and no current flows through the cell.
ISOLATING = {
    ("sg13g2_and2_1", "A"): ("B", 0),
    ("sg13g2_and2_1", "B"): ("A", 0),
    ("sg13g2_or2_1", "A"): ("B", 1),
    ("sg13g2_or2_1", "B"): ("A", 1),
    ("sg13g2_nand2_1", "A"): ("B", 0),
    ("sg13g2_nand2_1", "B"): ("A", 0),
    ("sg13g2_nor2_1", "A"): ("B", 1),
    ("sg13g2_nor2_1", "B"): ("A", 1),
    ("sg13g2_mux2_1", "A0"): ("S", 1),
    ("sg13g2_mux2_1", "A1"): ("S", 0),
    ("sg13g2_o21ai_1", "A1"): ("A2", 1),
    ("sg13g2_o21ai_1", "A2"): ("A1", 1),
    ("sg13g2_a21oi_1", "A1"): ("A2", 0),
    ("sg13g2_a21oi_1", "A2"): ("A1", 0),
    ("sg13g2_a21o_1", "A1"): ("A2", 0),
    ("sg13g2_a21o_1", "A2"): ("A1", 0),
    ("sg13g2_nand2b_1", "B"): ("A_N", 1),
    ("sg13g2_nor2b_1", "A"): ("B_N", 0),
}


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


def subckt_name(module_name):
    """Yosys names each kept instance's module after its path, which SPICE cannot take as it is."""
    return re.sub(r"[^A-Za-z0-9_]", "_", module_name)


def port_bits(module):
    """Port bits in the order of the port names, so that an instance does not depend on Yosys's order."""
    bits = []
    for port_name in sorted(module["ports"]):
        port = module["ports"][port_name]
        bits += [(port_name, index, bit, port["direction"]) for index, bit in enumerate(port["bits"])]
    return bits


def is_design(modules, kind):
    return kind in modules and not modules[kind].get("attributes", {}).get("blackbox")


def module_lines(modules, kit_cells, module_name, name, gated=(), sleep=None):
    module = modules[module_name]
    names = bit_names(module)
    ports = [net(bit, names) for _, _, bit, _ in port_bits(module)]
    lines = [f".subckt {name} {' '.join(ports)} VDD VSS"]
    if gated:
        if sleep is None:
            raise SpiceError("a gated domain needs the net that turns its header off")
        sleep_bit = named_bit(module, sleep)
        if sleep_bit is None:
            raise SpiceError(f"sleep net {sleep} is not a single net of {module_name}")
        lines.append(f"X{HEADER_CELL} {VIRTUAL} {net(sleep_bit, names)} VDD {HEADER_CELL}")

    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if is_design(modules, kind):
            pins = []
            for port_name, bit_index, _, _ in port_bits(modules[kind]):
                bits = cell["connections"].get(port_name)
                if bits is None or bit_index >= len(bits):
                    raise SpiceError(f"instance {instance} ({kind}) has no net on port {port_name}")
                pins.append(net(bits[bit_index], names))
            supply = VIRTUAL if instance in gated else "VDD"
            lines.append(f"X{index} {' '.join(pins)} {supply} VSS {subckt_name(kind)}")
            continue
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
    return lines


def used_modules(modules, top):
    """Design modules below top, children before parents."""
    order = []

    def visit(name, path):
        if name in path:
            raise SpiceError(f"module {name} instantiates itself")
        for cell in modules[name]["cells"].values():
            kind = cell["type"]
            if is_design(modules, kind) and kind not in order:
                visit(kind, path + [name])
        if name not in order:
            order.append(name)

    visit(top, [])
    order.remove(top)
    return order


def readers(module, bit):
    """(instance, cell, pin, bit index) of every cell input on a bit."""
    found = []
    for instance, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if directions is None:
            raise SpiceError(f"cell {instance} has no port directions; read the kit's Liberty before synthesis")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "input" and bit in bits:
                found.append((instance, cell, pin, bits.index(bit)))
    return found


def constant(bit):
    return {"0": 0, "1": 1}.get(bit) if isinstance(bit, str) else None


def named_bit(module, name):
    """The bit of a one-bit net or port by its name, or None."""
    entry = module["netnames"].get(name) or module["ports"].get(name)
    if entry is None or len(entry["bits"]) != 1:
        return None
    return entry["bits"][0]


def pd_values(module, held):
    """Bits whose power-down value is given, by net name."""
    values = {}
    for name, value in held.items():
        bit = named_bit(module, name)
        if bit is None:
            raise SpiceError(f"held net {name} is not a single net of the top")
        values[bit] = value
    return values


def check_isolation(modules, module_name, bit, values, where, gated=()):
    """A floating bit may only reach a kit cell's input whose blocking pin has its blocking value,
    or another gated instance, which is off with it."""
    module = modules[module_name]
    for name, port in module["ports"].items():
        if port["direction"] == "output" and bit in port["bits"]:
            raise SpiceError(f"{where} reaches output {name} of {module_name} without isolation")
    for instance, cell, pin, index in readers(module, bit):
        kind = cell["type"]
        if instance in gated:
            continue
        if is_design(modules, kind):
            child = modules[kind]
            child_bit = child["ports"][pin]["bits"][index]
            child_values = {}
            for port_name, port in child["ports"].items():
                for position, outer in enumerate(cell["connections"].get(port_name, [])):
                    value = values.get(outer, constant(outer))
                    if value is not None:
                        child_values[port["bits"][position]] = value
            check_isolation(modules, kind, child_bit, child_values, where)
            continue
        rule = ISOLATING.get((kind, pin))
        if rule is None:
            raise SpiceError(f"{where} reaches pin {pin} of {instance} ({kind}), which does not isolate it")
        blocking_pin, blocking_value = rule
        blocking = cell["connections"].get(blocking_pin, [None])[0]
        if values.get(blocking, constant(blocking)) != blocking_value:
            raise SpiceError(f"{where} reaches pin {pin} of {instance} ({kind}), whose {blocking_pin} is not held "
                             f"at {blocking_value} in power-down")


def check_domains(modules, top, gated, held):
    """Every output of a gated instance, floating while its supply is off, must enter an isolating input."""
    module = modules[top]
    values = pd_values(module, held)
    for instance in gated:
        cell = module["cells"].get(instance)
        if cell is None or not is_design(modules, cell["type"]):
            raise SpiceError(f"gated instance {instance} is not a module instance of {top}")
        for port_name, port in modules[cell["type"]]["ports"].items():
            if port["direction"] != "output":
                continue
            for index, bit in enumerate(cell["connections"][port_name]):
                check_isolation(modules, top, bit, values, f"{instance}.{port_name}[{index}]", gated)


def to_spice(netlist, kit_cells, top, name, gated=(), sleep=None, held=None):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise SpiceError(f"the netlist has no module {top}")
    if gated:
        check_domains(modules, top, gated, held or {})

    lines = [f"* {top} as gates, written by etfuse/gates.py from a Yosys netlist"]
    if gated:
        lines.append(f".include {HEADER_FILE}")
    for module_name in used_modules(modules, top):
        lines += module_lines(modules, kit_cells, module_name, subckt_name(module_name))
    lines += module_lines(modules, kit_cells, top, name, gated, sleep)
    return "\n".join(lines) + "\n"


# storage nodes of the kit's flop and latch, with the value each takes for Q = 1: the flop's
# slave (net5, net2) holds Q while its CLK is low, its master (net4, net6) while CLK is high
FLOP_NODES = {
    "sg13g2_dfrbpq_1": (("net5", 1), ("net2", 0), ("net4", 1), ("net6", 0)),
    "sg13g2_dlhq_1": (("qint", 1), ("qint_b", 0)),
}


def register_name(module, bit):
    """The register a flop's Q bit belongs to, as a parameter name: data_kept3, held."""
    candidates = []
    for name, entry in module["netnames"].items():
        if entry.get("hide_name") or bit not in entry["bits"]:
            continue
        wide = len(entry["bits"]) > 1
        candidates.append((not wide, name, f"{name}{entry['bits'].index(bit)}" if wide else name))
    if not candidates:
        raise SpiceError(f"flop output bit {bit} has no register name")
    return re.sub(r"[^A-Za-z0-9_]", "_", min(candidates)[2])


def state_lines(netlist, top, instance):
    """An .ic for every flop of the top, set from a parameter state_REGISTER (0 or 1) of the deck.

    A bench that needs the top in a given state (power-down, long after valid) starts from it
    this way, instead of running the whole sequence to reach it.
    """
    module = netlist["modules"][top]
    lines = [f"* initial state of the flops of {top} in instance {instance}, written by etfuse/gates.py"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if is_design(netlist["modules"], kind) or not re.match(r"^sg13g2_(df|sdf|dl)", kind):
            continue
        if kind not in FLOP_NODES:
            raise SpiceError(f"flop {cell_name} is a {kind}, whose storage nodes are not known")
        parameter = "state_" + register_name(module, cell["connections"]["Q"][0])
        settings = []
        for node, polarity in FLOP_NODES[kind]:
            value = f"vdd*{parameter}" if polarity else f"vdd*(1-{parameter})"
            settings.append(f"v({instance}.x{index}.{node})={{{value}}}")
        lines.append(f".ic {' '.join(settings)}")
    return "\n".join(lines) + "\n"


def held_value(text):
    net_name, _, value = text.partition("=")
    if value not in ("0", "1") or not net_name:
        raise argparse.ArgumentTypeError(f"expected NET=0 or NET=1, got {text!r}")
    return net_name, int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.gates")
    parser.add_argument("netlist")
    parser.add_argument("top")
    parser.add_argument("subckt")
    parser.add_argument("output")
    parser.add_argument("--gated", action="append", default=[], help="instance of the top on the header's supply")
    parser.add_argument("--sleep", help="net of the top that turns the header off")
    parser.add_argument("--held", action="append", default=[], type=held_value,
                        help="NET=VALUE, a net's value while the gated domain is off")
    parser.add_argument("--state", help="file for the .ic lines of the top's flops")
    parser.add_argument("--state-instance", default="xctrl", help="instance of the top in the deck that uses them")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        netlist = json.loads(Path(args.netlist).read_text())
        kit_cells = cell_ports((pdk_root() / STDCELLS).read_text())
        text = to_spice(netlist, kit_cells, args.top, args.subckt, args.gated, args.sleep, dict(args.held))
        Path(args.output).write_text(text)
        if args.state:
            Path(args.state).write_text(state_lines(netlist, args.top, args.state_instance))
    except (OSError, ValueError, SpiceError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
