#!/usr/bin/env python3
"""Writes spice/array64.spice: 64 fuse cells, 8 columns, 8 row drivers, the wire loads of an
8 x 8 floor plan, and the copy of the mean read-path wire that each calibration leg carries."""
import math
import sys
from pathlib import Path

ROWS = COLUMNS = 8

# Metal2 to Metal5 at the kit's maximum sheet resistance at 27 C (ohm/sq), with the metals'
# TC1; ngspice takes each wire to the corner's temperature, 0.148 ohm/sq at 125 C
METAL = 0.110
METAL_TC1 = 3.5e-3

# Cuts at the maximum of the kit's extraction rules (ohm each). The program current's path
# carries up to 20 mA, so every change of layer has 50 vias (0.4 mA each) and each end of a
# link 67 contacts (0.3 mA each).
VIA = 20.0
CONTACT = 20.0
PEAK_CURRENT = 20e-3
VIA_CURRENT = 0.4e-3
CONTACT_CURRENT = 0.3e-3
VIAS = math.ceil(round(PEAK_CURRENT / VIA_CURRENT, 6))
CONTACTS = math.ceil(round(PEAK_CURRENT / CONTACT_CURRENT, 6))

# floor plan (um)
PITCH_X = 24.0          # along a row
PITCH_Y = 20.0          # along a column
DRIVER_STRIP = 40.0     # row drivers, left of column 0
COLUMN_GAP = 16.0       # column circuits to row 0

# 20 mA at the kit's 2 mA/um of Metal2 to Metal5
BL_WIDTH = 10.0         # Metal3
RETURN_WIDTH = 10.0     # Metal2, one a row
TRUNK_WIDTH = 10.0      # Metal4, one at each edge
READ_RETURN_WIDTH = 4.0 # Metal2, Mr's sources, one a row
READ_TRUNK_WIDTH = 4.0  # Metal4, one at each edge
READ_VIAS = 10          # cuts at each change of layer on the read return
SUPPLY_WIDTH = 10.0     # Metal5, over the column circuits
LINE_WIDTH = 1.0        # wlp and wlr, Metal2

# layer changes on the program current's path
SUPPLY_TO_PC = 4        # Metal5 down to Pc's source on Metal1
PC_TO_BL = 2            # Pc's drain on Metal1 up to bl on Metal3
BL_TO_LINK = 2          # bl down to the link's Metal1, then the link's contacts
MP_TO_RETURN = 1        # Mp's source on Metal1 up to the row's return on Metal2
RETURN_TO_TRUNK = 2     # return up to the trunk on Metal4
TRUNK_TO_PAD = 1        # trunk up to the vss feed on Metal5

# area and fringe capacitance to substrate, thin metals (fF/um2, fF/um)
AREA_CAP = 0.02
FRINGE_CAP = 0.03


def squares(length, width):
    return length / width


def cuts(changes, count=VIAS, each=VIA):
    return changes * each / count


def capacitance(length, width):
    return length * width * AREA_CAP + 2 * length * FRINGE_CAP


def segment(lines, name, a, b, length, width):
    lines.append(f"R{name} {a} {b} {squares(length, width) * METAL:.4g} tc1={METAL_TC1:g}")
    lines.append(f"C{name} {b} vss {capacitance(length, width):.3g}f")


def via(lines, name, a, b, resistance):
    lines.append(f"R{name} {a} {b} {resistance:.4g}")


def resistances(lines, temperature, prefixes=("R",)):
    """Resistor lines of the netlist whose names start with a prefix, at a temperature,
    as (a, b, ohm)."""
    found = []
    for line in lines:
        if not line.startswith(prefixes):
            continue
        fields = line.split()
        value = float(fields[3])
        if len(fields) > 4:
            value *= 1 + METAL_TC1 * (temperature - 27)
        found.append((fields[1], fields[2], value))
    return found


def resistance_to_vss(network, node):
    """Resistance from a node to vss through a resistor network, by nodal analysis."""
    names = sorted({n for a, b, _ in network for n in (a, b)} - {"vss"})
    index = {n: k for k, n in enumerate(names)}
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, ohm in network:
        g = 1 / ohm
        for x, y in ((a, b), (b, a)):
            if x != "vss":
                matrix[index[x]][index[x]] += g
                if y != "vss":
                    matrix[index[x]][index[y]] -= g
    rhs = [0.0] * size
    rhs[index[node]] = 1.0
    for k in range(size):
        pivot = max(range(k, size), key=lambda j: abs(matrix[j][k]))
        matrix[k], matrix[pivot] = matrix[pivot], matrix[k]
        rhs[k], rhs[pivot] = rhs[pivot], rhs[k]
        for j in range(k + 1, size):
            factor = matrix[j][k] / matrix[k][k]
            if factor:
                for m in range(k, size):
                    matrix[j][m] -= factor * matrix[k][m]
                rhs[j] -= factor * rhs[k]
    voltage = [0.0] * size
    for k in reversed(range(size)):
        voltage[k] = (rhs[k] - sum(matrix[k][m] * voltage[m] for m in range(k + 1, size))) / matrix[k][k]
    return voltage[index[node]]


def read_paths(lines, temperature):
    """Wire resistance of each fuse's read path, bl pin to vss, with the cell shorted."""
    network = resistances(lines, temperature, ("Rblv", "Rbl", "Rcb", "Rcr", "Rrr", "Rrt"))
    paths = {}
    for r in range(ROWS):
        for c in range(COLUMNS):
            shorted = network + [(f"cb{r}_{c}", f"cr{r}_{c}", 1e-6)]
            paths[ROWS * r + c] = resistance_to_vss(shorted, f"bl{c}")
    return paths


def resistance_between(network, node, ends):
    """Resistance from a node to a set of nodes tied together, through a resistor network."""
    tied = [(("vss" if a in ends else a), ("vss" if b in ends else b), ohm) for a, b, ohm in network]
    return resistance_to_vss(tied, node)


def program_wires(lines, row, column):
    """Lumped program path wires of one fuse, each as metal and cuts: supply to Pc, Pc's drain
    to the link, and Mp's source to the two footers."""
    pieces = {
        "supply": (("Rvq", "Rpc"), f"pc{column}", {"vqps"}),
        "bitline": (("Rblv", "Rbl", "Rcb"), f"cb{row}_{column}", {f"bl{column}"}),
        "return": (("Rcp", "Rret", "Rrow", "Rtrunk"), f"cp{row}_{column}", {"trunkl_sw", "trunkr_sw"}),
    }
    lumped = {}
    for name, (prefixes, node, ends) in pieces.items():
        cold = resistance_between(resistances(lines, 27, prefixes), node, ends)
        hot = resistance_between(resistances(lines, 125, prefixes), node, ends)
        metal = (hot - cold) / (METAL_TC1 * (125 - 27))
        lumped[name] = (metal, cold - metal)
    return lumped


def main(target=Path(__file__).with_name("array64.spice")):
    ports = ["ncom"]
    ports += [f"wlr_in{r}" for r in range(ROWS)]
    ports += [f"wlp_in{r}" for r in range(ROWS)]
    ports += [f"colp_in{c}" for c in range(COLUMNS)]
    ports += [f"csel{c}" for c in range(COLUMNS)]
    ports += [f"cselb{c}" for c in range(COLUMNS)]
    ports += ["pbias", "vmax", "vqps", "vdd", "vss"]
    fuses = ROWS * COLUMNS
    params = [f"rb{i}=50k" for i in range(fuses)] + [f"pb{i}=0" for i in range(fuses)]
    params += [f"rs{i}=0" for i in range(fuses)]

    out = ["* Generated by spice/array64.py; edit that script, not this file"]
    out.append(".subckt array64 " + " ".join(ports[:17]))
    for k in range(17, len(ports), 16):
        out.append("+ " + " ".join(ports[k:k + 16]))
    for k in range(0, len(params), 16):
        out.append("+ " + " ".join(params[k:k + 16]))
    out.append(f"* floor plan: cells at {PITCH_X:g} um along a row and {PITCH_Y:g} um along a column,")
    out.append(f"* row drivers in a {DRIVER_STRIP:g} um strip left of column 0, column circuits below row 0,")
    out.append("* vqps and vss entering at the bottom left corner, so fuse 63 is the farthest from both")
    out.append(f"* metal at {METAL:g} ohm/sq and 27 C with tc1 {METAL_TC1:g}; {VIAS} vias of {VIA:g} ohm at each"
               f" change of layer and {CONTACTS} contacts of {CONTACT:g} ohm at each end of a link")
    out.append("")

    out.append("* row drivers")
    for r in range(ROWS):
        out.append(f"Xrow{r} wlp_in{r} wlr_in{r} wlp{r} wlr{r} vmax vqps vdd vss rowdriver")
    out.append("")

    out.append("* columns")
    for c in range(COLUMNS):
        out.append(f"Xcol{c} bl{c} ncom csel{c} cselb{c} colp_in{c} pbias vmax pc{c} vdd vss column")
    out.append("")

    out.append("* cells, fuse 8*row + column, each with its link's contacts and its vias to bl, to the")
    out.append("* program return (Mp) and to the read return (Mr)")
    for r in range(ROWS):
        for c in range(COLUMNS):
            i = ROWS * r + c
            out.append(f"Xcell{i} cb{r}_{c} wlp{r}_{c} wlr{r}_{c} cr{r}_{c} cp{r}_{c} fusecell"
                       f" r_blown={{rb{i}}} blown={{pb{i}}} r_shift={{rs{i}}}")
            via(out, f"cb{r}_{c}", f"bl{c}_{r}", f"cb{r}_{c}",
                cuts(BL_TO_LINK) + 2 * cuts(1, CONTACTS, CONTACT))
            via(out, f"cp{r}_{c}", f"cp{r}_{c}", f"ret{r}_{c}", cuts(MP_TO_RETURN))
            via(out, f"cr{r}_{c}", f"cr{r}_{c}", f"rr{r}_{c}", cuts(MP_TO_RETURN, READ_VIAS))
    out.append("")

    out.append(f"* program supply, {SUPPLY_WIDTH:g} um of Metal5 over the column circuits, down to each Pc")
    previous = "vqps"
    for c in range(COLUMNS):
        length = DRIVER_STRIP if c == 0 else PITCH_X
        segment(out, f"vq{c}", previous, f"vq{c}", length, SUPPLY_WIDTH)
        via(out, f"pc{c}", f"vq{c}", f"pc{c}", cuts(SUPPLY_TO_PC))
        previous = f"vq{c}"
    out.append("")

    out.append(f"* bit lines, {BL_WIDTH:g} um of Metal3, up from the column's Pc and Mi")
    for c in range(COLUMNS):
        via(out, f"blv{c}", f"bl{c}", f"bl{c}_top", cuts(PC_TO_BL))
        previous = f"bl{c}_top"
        for r in range(ROWS):
            length = COLUMN_GAP if r == 0 else PITCH_Y
            segment(out, f"bl{c}_{r}", previous, f"bl{c}_{r}", length, BL_WIDTH)
            previous = f"bl{c}_{r}"
    out.append("")

    out.append(f"* program return: one {RETURN_WIDTH:g} um Metal2 line a row into a {TRUNK_WIDTH:g} um Metal4"
               " trunk at each edge, both fed from the top, so bl and trunk add up alike for every row")
    for side in ("l", "r"):
        via(out, f"trunk{side}_pad", f"trunk{side}_sw", f"trunk{side}_foot", cuts(TRUNK_TO_PAD))
        previous = f"trunk{side}_foot"
        for r in reversed(range(ROWS)):
            length = COLUMN_GAP if r == ROWS - 1 else PITCH_Y
            segment(out, f"trunk{side}{r}", previous, f"trunk{side}{r}", length, TRUNK_WIDTH)
            previous = f"trunk{side}{r}"
    for r in range(ROWS):
        via(out, f"rowl{r}", f"trunkl{r}", f"ret{r}_l", cuts(RETURN_TO_TRUNK))
        via(out, f"rowr{r}", f"trunkr{r}", f"ret{r}_r", cuts(RETURN_TO_TRUNK))
        previous = f"ret{r}_l"
        for c in range(COLUMNS):
            length = PITCH_X / 2 if c == 0 else PITCH_X
            segment(out, f"ret{r}_{c}", previous, f"ret{r}_{c}", length, RETURN_WIDTH)
            previous = f"ret{r}_{c}"
        segment(out, f"ret{r}_end", previous, f"ret{r}_r", PITCH_X / 2, RETURN_WIDTH)
    out.append("")

    out.append("* Program return's footers: on while any column is programmed, and the return pulled to")
    out.append("* vdd otherwise, so that no off Mp leaks from its f to vss in a read. any is a wired NOR")
    out.append("* of the colp inputs (idle) and its inverter. The footers are 300u each by hand, two in parallel for")
    out.append("* up to 20 mA; their drop is inside the program bench's figures and was not measured on its own.")
    out.append("* Both edges of the return are slow: any rises through a weak PMOS and the pull-up is weak, since")
    out.append("* the return moved every Mp source by vdd in a few ns and kicked the wlp lines 0.24 V below vss.")
    out.append("* any falls over several hundred ns, so the footers hold the return at vss until wlp, whose fall")
    out.append("* is slow on purpose, has turned the row's Mp off: the pulse's tail current charged a released")
    out.append("* return and ran back through the row's other fuses at 96 to 107 uA.")
    out.append("XFpull idle vss vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1")
    for c in range(COLUMNS):
        out.append(f"XFn{c} idle colp_in{c} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1")
    out.append("XFip any idle vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1")
    out.append("XFin any idle vss vss sg13_lv_nmos w=0.15u l=10u ng=1")
    for side in ("l", "r"):
        out.append(f"XF{side} trunk{side}_sw any vss vss sg13_lv_nmos w=300u l=0.13u ng=30")
        out.append(f"XU{side} trunk{side}_sw any vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1")
    out.append("")

    out.append(f"* read return: one {READ_RETURN_WIDTH:g} um Metal2 line a row for Mr's sources into a"
               f" {READ_TRUNK_WIDTH:g} um Metal4 trunk at each edge, both to vss at the top")
    for side in ("l", "r"):
        via(out, f"rt{side}_pad", "vss", f"rt{side}_foot", cuts(TRUNK_TO_PAD, READ_VIAS))
        previous = f"rt{side}_foot"
        for r in reversed(range(ROWS)):
            length = COLUMN_GAP if r == ROWS - 1 else PITCH_Y
            segment(out, f"rt{side}{r}", previous, f"rt{side}{r}", length, READ_TRUNK_WIDTH)
            previous = f"rt{side}{r}"
    for r in range(ROWS):
        via(out, f"rtl_row{r}", f"rtl{r}", f"rr{r}_l", cuts(RETURN_TO_TRUNK, READ_VIAS))
        via(out, f"rtr_row{r}", f"rtr{r}", f"rr{r}_r", cuts(RETURN_TO_TRUNK, READ_VIAS))
        previous = f"rr{r}_l"
        for c in range(COLUMNS):
            length = PITCH_X / 2 if c == 0 else PITCH_X
            segment(out, f"rr{r}_{c}", previous, f"rr{r}_{c}", length, READ_RETURN_WIDTH)
            previous = f"rr{r}_{c}"
        segment(out, f"rr{r}_end", previous, f"rr{r}_r", PITCH_X / 2, READ_RETURN_WIDTH)
    out.append("")

    for line in ("wlp", "wlr"):
        out.append(f"* {line} lines, {LINE_WIDTH:g} um of Metal2")
        for r in range(ROWS):
            previous = f"{line}{r}"
            for c in range(COLUMNS):
                length = DRIVER_STRIP / 2 if c == 0 else PITCH_X
                segment(out, f"{line}{r}_{c}", previous, f"{line}{r}_{c}", length, LINE_WIDTH)
                previous = f"{line}{r}_{c}"
        out.append("")

    out.append(".ends array64")
    out.append("")

    # The legs copy the mean of the 64 read paths' wire, so the mean part of the wire
    # drops is calibrated out and only each fuse's spread about it is left. The mean at 27 C
    # and 125 C splits into metal, which follows tc1, and cuts, which do not.
    cold = read_paths(out, 27)
    hot = read_paths(out, 125)
    mean_cold = sum(cold.values()) / len(cold)
    mean_hot = sum(hot.values()) / len(hot)
    metal = (mean_hot - mean_cold) / (METAL_TC1 * (125 - 27))
    fixed = mean_cold - metal
    spread = max(abs(hot[i] - mean_hot) for i in hot)
    out.append("* mean wire of the 64 read paths, bl pin to vss, for each calibration leg; at 125 C")
    out.append(f"* the paths run from {min(hot.values()):.3f} to {max(hot.values()):.3f} ohm about"
               f" a mean of {mean_hot:.3f} ohm, at most {spread:.3f} ohm from it")
    out.append(".subckt legwire a b")
    out.append(f"Rmetal a mid {metal:.4g} tc1={METAL_TC1:g}")
    out.append(f"Rcuts mid b {fixed:.4g}")
    out.append(".ends legwire")

    # For benches that hold one column in place of the array: the read path of the fuse with
    # the most read wire, lumped the same way
    far = max(hot, key=hot.get)
    metal = (hot[far] - cold[far]) / (METAL_TC1 * (125 - 27))
    fixed = cold[far] - metal
    out.append("")
    out.append(f"* read path wire of fuse {far}, the most of the 64: {hot[far]:.3f} ohm at 125 C, bl pin to vss")
    out.append(".subckt readwire_most a b")
    out.append(f"Rmetal a mid {metal:.4g} tc1={METAL_TC1:g}")
    out.append(f"Rcuts mid b {fixed:.4g}")
    out.append(".ends readwire_most")

    # For benches that hold one cell and its column: the program path of the farthest and the
    # nearest fuse, with the two footers' drains tied
    for name, row, column in (("far", ROWS - 1, COLUMNS - 1), ("near", 0, 0)):
        fuse = ROWS * row + column
        lumped = program_wires(out, row, column)
        out.append("")
        out.append(f"* program path wires of fuse {fuse}, lumped from the network above: vqps to Pc, bl to the link,"
                   " Mp's source to the footers")
        out.append(f".subckt wires_{name} vqps pc bl cb cp sw")
        for piece, (a, b) in (("supply", ("vqps", "pc")), ("bitline", ("bl", "cb")), ("return", ("cp", "sw"))):
            metal, fixed = lumped[piece]
            out.append(f"R{piece}_metal {a} {piece}_mid {metal:.4g} tc1={METAL_TC1:g}")
            out.append(f"R{piece}_cuts {piece}_mid {b} {fixed:.4g}")
        out.append(f".ends wires_{name}")
    Path(target).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
