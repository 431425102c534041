#!/usr/bin/env bash
# Gate netlist of the controller on the kit's standard cells, as a SPICE subcircuit for the power-down bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/gates"
liberty="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

command -v yosys > /dev/null || { echo "build_gates: yosys is not installed" >&2; exit 1; }
[[ -f "$liberty" ]] || { echo "build_gates: no Liberty at $liberty" >&2; exit 1; }
mkdir -p "$out"
rm -f "$out/etfuse_ctrl.json" "$out/etfuse_ctrl_gates.spice" "$out/etfuse_ctrl_gates_state.spice"

# The hierarchy is kept, so that the sequencer can go on its own supply and the
# clamps stay single cells. The Liberty is read first so that every cell has port
# directions, and opt_merge then shares the inverted clock that dfflibmap gives
# each falling-edge flop.
if ! (cd "$root" && yosys -q -l "$out/synth.log" -p "read_liberty -lib $liberty;
      read_slang --keep-hierarchy rtl/etfuse_ctrl.sv; synth -top etfuse_ctrl;
      dfflibmap -liberty $liberty; abc -liberty $liberty; opt_merge -share_all; opt_clean;
      write_json $out/etfuse_ctrl.json") > /dev/null; then
  echo "build_gates: synthesis failed, see $out/synth.log" >&2
  exit 1
fi

# sequencer and its result inverters behind the header, held at 1 and held_n at 0 whenever sleep is high
(cd "$root" && python3 -m etfuse.gates "$out/etfuse_ctrl.json" etfuse_ctrl etfuse_ctrl_gates \
  "$out/etfuse_ctrl_gates.spice" --gated sequencer --gated result_invert --sleep sleep --held held=1 --held held_n=0 \
  --state "$out/etfuse_ctrl_gates_state.spice" --state-instance xctrl)
echo "$out/etfuse_ctrl_gates.spice"
