#!/usr/bin/env bash
# Gate netlist of the controller on the kit's standard cells, as a SPICE subcircuit for the power-down bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/gates"
liberty="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

command -v yosys > /dev/null || { echo "build_gates: yosys is not installed" >&2; exit 1; }
[[ -f "$liberty" ]] || { echo "build_gates: no Liberty at $liberty" >&2; exit 1; }
mkdir -p "$out"
rm -f "$out/etfuse_ctrl.json" "$out/etfuse_ctrl_gates.spice"

if ! (cd "$root" && yosys -q -l "$out/synth.log" -p "read_slang rtl/etfuse_ctrl.sv; synth -top etfuse_ctrl;
      dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; write_json $out/etfuse_ctrl.json") > /dev/null; then
  echo "build_gates: synthesis failed, see $out/synth.log" >&2
  exit 1
fi
(cd "$root" && python3 -m etfuse.gates "$out/etfuse_ctrl.json" etfuse_ctrl etfuse_ctrl_gates "$out/etfuse_ctrl_gates.spice")
echo "$out/etfuse_ctrl_gates.spice"
