#!/usr/bin/env bash
# Simulation netlist of the drawn core: Magic's extraction through signoff, then fingers merged.
set -euo pipefail
cd "$(dirname "$0")/.."

mkdir -p build/layout
rm -f build/extracted/core.spice build/layout/core_sim.spice
signoff extract signoff/core.toml core > build/layout/extract.log 2>&1 || {
  echo "simnet: signoff extract failed, see build/layout/extract.log" >&2
  exit 1
}
[[ -s build/extracted/core.spice ]] || { echo "simnet: no build/extracted/core.spice" >&2; exit 1; }
python3 -m etfuse.fingers build/extracted/core.spice build/layout/core_sim.spice
