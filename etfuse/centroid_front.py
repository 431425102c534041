"""Common-centroid check of the drawn front end's resistor array and input rows, from a flat Magic extraction."""

import math

from .centroid import (MISS, UNENDED, UNEQUAL, ExtractionError, centre, centroid, need, other_nets,
                       single)

RESISTOR = "rppd"
UNPAIRED = "not a copy of the ncom row"


def is_dummy(strip):
    return set(strip.terminals) == {"vss"}


def reference_top(nmos):
    """rtop, the net under the dummy switch Sd, whose halves are the devices gated by vdd."""
    dummy_switch = need([device for device in nmos if device.gate == "vdd"], "the dummy switch Sd")
    first = need([device for device in dummy_switch if device.on("nref")], "the first half of Sd")
    middle = single(other_nets(first, "nref"), "midpoint of Sd")
    return single(other_nets(dummy_switch, "nref", middle), "net under Sd")


def resistors(strips):
    """The series chains of strips, each as (top net, strips), joined by any net but vss."""
    chains = []
    for strip in strips:
        joined = [chain for chain in chains if other_nets(chain, "vss") & other_nets([strip], "vss")]
        merged = [strip]
        for chain in joined:
            merged += chain
            chains.remove(chain)
        chains.append(merged)

    found = []
    for chain in chains:
        ends = [net for device in chain for net in device.terminals]
        tops = [net for net in set(ends) if net != "vss" and ends.count(net) == 1]
        if ends.count("vss") != 1 or len(tops) != 1:
            raise ExtractionError(f"the strips on {sorted(set(ends))} are not one chain from a top to vss")
        found.append((tops[0], chain))
    return found


def groups(devices):
    """Rref, Rcal and the dummy strips, and the first halves on ncom and on nref."""
    nmos = [device for device in devices if device.model.endswith("nmos")]
    strips = [device for device in devices if device.model == RESISTOR]
    dummies = need([strip for strip in strips if is_dummy(strip)], "dummy strips")
    rtop = reference_top(nmos)

    chains = resistors([strip for strip in strips if not is_dummy(strip)])
    reference = [chain for top, chain in chains if top == rtop]
    calibration = [(top, chain) for top, chain in chains
                   if top != rtop and any(device.on(top) for device in nmos)]
    if len(reference) != 1:
        raise ExtractionError(f"no single Rref under Sd ({rtop})")
    if len(calibration) != 1:
        raise ExtractionError(f"no single Rcal behind a switch ({len(calibration)} found)")
    if len(chains) != 2:
        raise ExtractionError(f"{len(chains)} resistors in the array, not Rref and Rcal")

    ncom = need([device for device in nmos if device.on("ncom")], "first halves on ncom")
    nref = need([device for device in nmos if device.on("nref")], "first halves on nref")
    return dict(rref=reference[0], rcal=calibration[0][1], dummies=dummies, strips=strips,
                ncom=ncom, nref=nref)


def offset_from(point, members):
    x, y = centroid(members)
    # rounded, so that the summing order cannot show as a sign on zero
    dx = round(x - point[0], 6) + 0.0
    dy = round(y - point[1], 6) + 0.0
    return math.hypot(dx, dy), dx, dy


def unended(strips):
    """Strips that are not dummies at either end of the row of strips."""
    values = sorted({round(strip.x, 3) for strip in strips})
    return [strip for strip in strips if round(strip.x, 3) in (values[0], values[-1]) and not is_dummy(strip)]


def copy_offsets(originals, copies):
    """Place of each copy from its original, both in row order."""
    def order(members):
        return sorted(members, key=lambda device: (round(device.x, 3), round(device.y, 3)))

    return [(round(copy.x - original.x, 6) + 0.0, round(copy.y - original.y, 6) + 0.0)
            for original, copy in zip(order(originals), order(copies))]


def report(devices, tolerance):
    """Report lines and the kind of each miss."""
    found = groups(devices)
    lines = []
    kinds = []

    # resistor array
    array_centre = centre(found["strips"])
    worst = 0.0
    for name in ("rref", "rcal"):
        members = found[name]
        offset, dx, dy = offset_from(array_centre, members)
        worst = max(worst, offset)
        verdict = "ok" if offset <= tolerance else MISS
        if verdict != "ok":
            kinds.append(MISS)
        label = "Rref" if name == "rref" else "Rcal"
        lines.append(f"{label:13s} {len(members):3d} strips   offset {offset:7.3f} um "
                     f"(dx {dx:+.3f}, dy {dy:+.3f})  {verdict}")
    if sorted(strip.size for strip in found["rref"]) != sorted(strip.size for strip in found["rcal"]):
        kinds.append(UNEQUAL)
        lines.append(f"Rref and Rcal strips  {UNEQUAL}")
    exposed = unended(found["strips"])
    if exposed:
        kinds.append(UNENDED)
        lines.append(f"ends of the resistor array: {len(exposed)} active strips at an end, "
                     f"{len(found['dummies'])} dummies  {UNENDED}")
    else:
        lines.append(f"ends of the resistor array: {len(found['dummies'])} dummies, every end a dummy  ok")

    # Every first half on ncom has a device on nref beside it, one fixed step away, so the
    # two inputs pass the same devices in the same order.
    ncom, nref = found["ncom"], found["nref"]
    faults = []
    if sorted(device.size for device in ncom) != sorted(device.size for device in nref):
        faults.append(UNEQUAL)
    steps = copy_offsets(ncom, nref) if len(ncom) == len(nref) else []
    spread = 0.0
    if steps:
        spread = max(math.hypot(dx - steps[0][0], dy - steps[0][1]) for dx, dy in steps)
    if not steps or spread > tolerance:
        faults.append(UNPAIRED)
    kinds += faults
    step = steps[0] if steps else (math.nan, math.nan)
    lines.append(f"inputs        {len(ncom):2d} + {len(nref):2d} fingers  copy step (dx {step[0]:+.3f}, "
                 f"dy {step[1]:+.3f}), spread {spread:.3f} um  {', '.join(faults) or 'ok'}")

    lines.append(f"worst offset {worst:.3f} um, copy spread {spread:.3f} um, tolerance {tolerance:g} um, "
                 f"{len(kinds)} misses")
    return lines, kinds
