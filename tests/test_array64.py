import runpy
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_netlist_matches_its_generator(tmp_path):
    generator = runpy.run_path(str(ROOT / "spice" / "array64.py"))
    written = tmp_path / "array64.spice"
    generator["main"](written)
    assert written.read_text() == (ROOT / "spice" / "array64.spice").read_text()
