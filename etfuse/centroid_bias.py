"""Common-centroid check of the bias block's mirror array, from a flat Magic extraction."""

import math

from .centroid import (MISS, TOLERANCE_UM, UNENDED, UNEQUAL, ExtractionError, array_of, centre, centroid,
                       exposed_actives)

WRONG_COUNT = "wrong number of units"

# the nets that the block's labels name
GATE = "pbias"
SUPPLY = "vdd"
REFERENCE = "nref"
FUSE = "ncom"
STEERED_GATE = "imode1b"

# units expected in each group
COUNTS = {"reference": 2, "fuse normal": 2, "fuse steered": 2, "diode": 1}


def units(devices):
    """PMOS fingers on pbias with their source on vdd, as {drain node: fingers}."""
    found = {}
    for device in devices:
        if not device.model.endswith("pmos") or device.gate != GATE or device.dummy:
            continue
        if SUPPLY not in device.terminals:
            continue
        drain = [net for net in device.terminals if net != SUPPLY]
        if len(drain) != 1:
            raise ExtractionError(f"a finger on {GATE} at ({device.x:.3f}, {device.y:.3f}) has vdd on "
                                  "both sides")
        found.setdefault(drain[0], []).append(device)
    return found


def kind_of(node, devices, fingers):
    """The group of a unit, from the cascodes on its drain node, or None for a node that is no
    unit's (the NMOS bias mirror's PMOS is on pbias too)."""
    cascodes = [device for device in devices if device.on(node) and device not in fingers]
    outputs = {net for device in cascodes for net in device.terminals if net != node}
    gates = {device.gate for device in cascodes}
    if GATE in outputs:
        return "diode"
    if REFERENCE in outputs:
        return "reference"
    if FUSE in outputs:
        return "fuse steered" if STEERED_GATE in gates else "fuse normal"
    return None


def groups(devices):
    """Matched groups as {name: [fingers of each unit]}."""
    found = {name: [] for name in COUNTS}
    for node, fingers in sorted(units(devices).items()):
        kind = kind_of(node, devices, fingers)
        if kind:
            found[kind].append(fingers)
    return found


def unit_size(fingers):
    lengths = {round(device.l, 3) for device in fingers}
    if len(lengths) != 1:
        return None
    return (fingers[0].model, round(sum(device.w for device in fingers), 3), lengths.pop())


def report(devices, tolerance=TOLERANCE_UM):
    """Report lines and the kind of each miss."""
    lines = []
    kinds = []
    found = groups(devices)
    if not found["diode"]:
        raise ExtractionError("no diode unit (a unit whose cascode reaches pbias)")
    diode = found["diode"][0]
    size = unit_size(diode)
    array = array_of(devices, diode)
    x0, y0 = centre(array)
    worst = 0.0
    for name, expected in COUNTS.items():
        members = found[name]
        faults = []
        if len(members) != expected:
            faults.append(WRONG_COUNT)
        if any(unit_size(fingers) != size for fingers in members):
            faults.append(UNEQUAL)
        if members:
            x, y = centroid([device for fingers in members for device in fingers])
            # rounded, so that the summing order cannot show as a sign on zero
            dx = round(x - x0, 6) + 0.0
            dy = round(y - y0, 6) + 0.0
            offset = math.hypot(dx, dy)
            worst = max(worst, offset)
            if offset > tolerance:
                faults.append(MISS)
            where = f"offset {offset:7.3f} um (dx {dx:+.3f}, dy {dy:+.3f})"
        else:
            where = "no units"
        kinds += faults
        lines.append(f"{name:13s} {len(members)} of {expected} units  {where}  {', '.join(faults) or 'ok'}")

    exposed = exposed_actives(array)
    dummies = sum(device.dummy for device in array)
    label = f"{size[0]} {array[0].w:g}/{array[0].l:g} um"
    if exposed:
        kinds.append(UNENDED)
        lines.append(f"ends of {label}: {len(exposed)} active devices at an end, {dummies} dummies  {UNENDED}")
    else:
        lines.append(f"ends of {label}: {dummies} dummies, every end a dummy  ok")
    lines.append(f"worst offset {worst:.3f} um, tolerance {tolerance:g} um, {len(kinds)} misses")
    return lines, kinds
