"""The decks' check of the controller outputs at reset, in ngspice and against the RTL."""

import re
from pathlib import Path

import pytest

from etfuse.spice import ROOT, SpiceError, render, run

CASES = Path(__file__).parent / "cases"
LEVELS = CASES / "reset_levels.sp"

CONTROLLERS = [
    ("etfuse", "etfuse_cosim.v", "etfuse_reset.ngs"),
    ("etfuse64", "etfuse64_cosim.v", "etfuse64_reset.ngs"),
]


def joined(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def brackets(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def reset_bits(wrapper):
    """The wrapper's RESET_OUT, most significant bit first."""
    text = (ROOT / "rtl" / wrapper).read_text()
    match = re.search(r"RESET_OUT\s*=\s*\{([^}]*)\}", text)
    assert match, wrapper
    bits = ""
    for field in match.group(1).split(","):
        width, base, digits = re.fullmatch(r"\s*(\d+)'([bdh])([0-9a-fA-F_]+)\s*", field).groups()
        value = int(digits.replace("_", ""), {"b": 2, "d": 10, "h": 16}[base])
        bits += format(value, f"0{width}b")
    return bits


def expected_levels(top, wrapper):
    """Bridge outputs of the top cell, as deck nodes, split by their level in reset."""
    lines = joined((ROOT / "spice" / f"{top}.spice").read_text())
    pins = next(line.split()[2:] for line in lines if line.startswith(f".subckt {top} "))
    outputs = next(brackets(line)[1] for line in lines if line.startswith("Actrl "))
    bits = reset_bits(wrapper)
    assert len(bits) == len(outputs)
    level = dict(zip(outputs, bits))

    high, low = set(), set()
    for line in lines:
        if not line.startswith("A") or line.split()[-1] != f"{top}_dac":
            continue
        digital, analog = brackets(line)
        for source, node in zip(digital, analog):
            name = node if node in pins else f"xdut.{node}"
            (high if level[source] == "1" else low).add(name)
    return high, low


def listed_levels(name):
    lines = joined((ROOT / "benches" / name).read_text())
    lists = {}
    for line in lines:
        match = re.fullmatch(r"set (reset_high|reset_low) = \((.*)\)", line.strip())
        if match:
            lists[match.group(1)] = match.group(2).split()
    return lists["reset_high"], lists["reset_low"]


@pytest.mark.parametrize("top, wrapper, name", CONTROLLERS)
def test_lists_hold_every_bridge_output_at_its_reset_level(top, wrapper, name):
    high, low = listed_levels(name)
    assert len(set(high)) == len(high) and len(set(low)) == len(low)
    assert (set(high), set(low)) == expected_levels(top, wrapper)


def test_reset_levels_pass(tmp_path):
    figures = run(render(LEVELS.read_text()), tmp_path, ["vout"], kit=False)
    assert figures["vout"] == 1
    log = (tmp_path / "ngspice.log").read_text()
    assert "reset check: 35 controller outputs at their reset levels" in log


@pytest.mark.parametrize("levels, message", [
    ({"level_sel8": 0.6}, "reset check failed: xdut.sel8_a is at 0.6 V, its reset level is 1.2 V"),
    ({"level_cmp_en": 0.6}, "reset check failed: xdut.cmp_en_a is at 0.6 V, its reset level is 0 V"),
    ({"level_data3": 1.2}, "reset check failed: data3 is at 1.2 V, its reset level is 0 V"),
    ({"t_reset": 2e-6}, "reset check failed: no reset_time within the transient"),
])
def test_output_away_from_its_reset_level_fails(tmp_path, levels, message):
    with pytest.raises(SpiceError, match="status 1"):
        run(render(LEVELS.read_text(), overrides=levels), tmp_path, ["vout"], kit=False)
    log = (tmp_path / "ngspice.log").read_text()
    assert message in log
    assert "vout =" not in log


def test_missing_output_fails(tmp_path):
    deck = render(LEVELS.read_text())
    assert deck.count("Vdata5 data5 0 0\n") == 1
    with pytest.raises(SpiceError, match="status 1"):
        run(deck.replace("Vdata5 data5 0 0\n", ""), tmp_path, ["vout"], kit=False)
    log = (tmp_path / "ngspice.log").read_text()
    assert "reset check failed: no value of data5" in log
    assert "vout =" not in log
