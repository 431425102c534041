"""Simulation netlist of a drawn block: Magic's extraction with parallel fingers merged."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from .spice import pdk_root

MISMATCH_LIBRARY = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
PARAM = re.compile(r"^\.param\s+sg13g2_(lv_nmos|lv_pmos)_(dw|dl)_mm\s*=\s*(\S+)", re.IGNORECASE)
MODELS = {"sg13_lv_nmos": "lv_nmos", "sg13_lv_pmos": "lv_pmos"}
AREAS = ("as", "ad", "ps", "pd")
PASSED = {"rppd", "rsil", "rhigh", "cap_cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# The kit draws delvto and factuo over sqrt(m w l), so one device with m keeps
# the statistics of its fingers, but it draws w and l once an instance (4 nm and
# 2 nm). Merged fingers share that draw, so a group is merged only where the draw
# is at most this share of its width and of its length: the input pair (8u/2u)
# and the load (10u/10u) are, a 0.5u/16u DAC unit (0.8 % of its width) is not.
DIMENSION_SHARE = 1e-3

# With switches set, minimum-length fingers are merged too. Their length draw (2 nm of
# 0.13 um) moves only a switch's on-resistance, by 1.5 % of about 100 ohm, or 30 uV at
# 20 uA, and the schematic draws it once for the whole device as well.
SWITCH_LENGTH = 0.13e-6


class FingerError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnum])?", text.strip().lower())
    if not match:
        raise FingerError(f"cannot read {text!r} as a number")
    value = float(match.group(1))
    if match.group(2) == "meg":
        return value * 1e6
    return value * SCALE.get(match.group(2), 1.0)


def dimension_sigmas(root=None):
    path = (root or pdk_root()) / MISMATCH_LIBRARY
    if not path.is_file():
        raise FingerError(f"the kit's MOS mismatch library is not at {path}")
    sigmas = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            sigmas[(match.group(1), match.group(2))] = number(match.group(3))
    for kind in MODELS.values():
        for part in ("dw", "dl"):
            if (kind, part) not in sigmas:
                raise FingerError(f"{path} has no sg13g2_{kind}_{part}_mm")
    return sigmas


class Device:
    def __init__(self, line):
        words = line.split()
        if len(words) < 6:
            raise FingerError(f"a device line has too few fields: {line!r}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = words[1:6]
        self.params = OrderedDict()
        for word in words[6:]:
            if "=" not in word:
                raise FingerError(f"a device parameter is not NAME=VALUE: {word!r} in {line!r}")
            key, value = word.split("=", 1)
            self.params[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise FingerError(f"device {self.name} has no {key}")
        self.multiplier = number(self.params.pop("m", "1"))

    @property
    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        rest = tuple((k, v) for k, v in self.params.items() if k not in AREAS)
        return (self.model, self.gate, self.bulk, tuple(sorted((self.drain, self.source))), rest)

    def raw(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        words += [f"{k}={v}" for k, v in self.params.items()]
        if self.multiplier != 1:
            words.append(f"m={self.multiplier:g}")
        return " ".join(words)

    def diffusion(self, kind, side, high):
        """Area (a) or perimeter (p) of this finger on one side of its group: d faces high."""
        own = side if self.drain == high else {"d": "s", "s": "d"}[side]
        return number(self.params.get(f"{kind}{own}", "0"))


def model_of(line):
    """A subcircuit instance's model: the last word before its NAME=VALUE parameters."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise FingerError(f"a device line names no model: {line!r}")
    return words[-1]


class Passed:
    def __init__(self, line):
        self.line = line

    def raw(self):
        return self.line


def mergeable(device, sigmas, switches=False):
    kind = MODELS.get(device.model)
    if kind is None:
        return False
    width, length = number(device.params["w"]), number(device.params["l"])
    if switches and abs(length - SWITCH_LENGTH) < 1e-9:
        return True
    return sigmas[(kind, "dw")] <= DIMENSION_SHARE * width and sigmas[(kind, "dl")] <= DIMENSION_SHARE * length


def merge(group):
    """One instance with m for parallel fingers, its diffusion the mean of theirs."""
    first = group[0]
    count = sum(device.multiplier for device in group)
    low, high = first.key()[3]
    params = OrderedDict((k, v) for k, v in first.params.items() if k not in AREAS)
    totals = {}
    for kind in ("a", "p"):
        for side in ("d", "s"):
            total = sum(device.diffusion(kind, side, high) * device.multiplier for device in group)
            totals[f"{kind}{side}"] = total / count
    params["ad"] = f"{totals['ad']:.6g}"
    params["pd"] = f"{totals['pd']:.6g}"
    params["as"] = f"{totals['as']:.6g}"
    params["ps"] = f"{totals['ps']:.6g}"
    words = [first.name, high, first.gate, low, first.bulk, first.model]
    words += [f"{k}={v}" for k, v in params.items()]
    if count != 1:
        words.append(f"m={count:g}")
    return " ".join(words)


def simulation_netlist(text, sigmas, switches=False):
    """The netlist with shorted dummies dropped and parallel fingers merged, and counts of both."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise FingerError("continuation lines are not read; the extraction writes one line a device")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("the extraction has no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FingerError("the extraction has no .ends line")
    head, body, tail = [], [], []
    groups = OrderedDict()
    shorted = 0
    devices = 0
    section = head
    for line in lines:
        if line.upper().startswith("X"):
            section = body
            devices += 1
            if model_of(line) in PASSED:
                # resistors and capacitors pass through as Magic wrote them
                groups.setdefault((line.split()[0],), []).append(Passed(line))
                continue
            device = Device(line)
            if device.shorted:
                shorted += 1
                continue
            key = device.key() if mergeable(device, sigmas, switches) else (device.name,)
            groups.setdefault(key, []).append(device)
        elif line.lower().startswith(".ends"):
            section = tail
            tail.append(line)
        elif section is body or section is tail:
            (tail if section is tail else body).append(line)
        else:
            head.append(line)
    if devices == 0:
        raise FingerError("the extraction holds no device")
    merged = [merge(group) if len(group) > 1 else group[0].raw() for group in groups.values()]
    return head + merged + body + tail, {"devices": devices, "shorted": shorted, "instances": len(merged)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.fingers", description=__doc__)
    parser.add_argument("extraction", help="Magic's extracted netlist of the block")
    parser.add_argument("output", help="the simulation netlist to write")
    parser.add_argument("--switches", action="store_true",
                        help="merge minimum-length fingers too, for a block whose minimum-length devices are switches")
    args = parser.parse_args(argv)
    try:
        source = Path(args.extraction)
        if not source.is_file():
            raise FingerError(f"no extraction at {source}")
        lines, counts = simulation_netlist(source.read_text(), dimension_sigmas(), args.switches)
    except FingerError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with shorted dummies dropped and parallel fingers merged, written by etfuse.fingers"
    Path(args.output).write_text("\n".join([header] + lines) + "\n")
    print(f"fingers: {counts['devices']} devices, {counts['shorted']} shorted dummies dropped, "
          f"{counts['instances']} instances written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
