#!/usr/bin/env bash
# Simulation netlists of the named drawn blocks (default: every one): Magic's extraction
# through signoff, then shorted dummies dropped and fingers merged.
set -euo pipefail
cd "$(dirname "$0")/.."

# the front end's minimum-length devices are all switches
declare -A merge=([front]=--switches)

cells=("$@")
[ ${#cells[@]} -gt 0 ] || cells=(core)
mkdir -p build/layout
for cell in "${cells[@]}"; do
    [ -f "signoff/$cell.toml" ] || { echo "simnet: no signoff/$cell.toml" >&2; exit 1; }
    rm -f "build/extracted/$cell.spice" "build/layout/${cell}_sim.spice"
    signoff extract "signoff/$cell.toml" "$cell" > "build/layout/$cell.extract.log" 2>&1 || {
      echo "simnet: signoff extract failed, see build/layout/$cell.extract.log" >&2
      exit 1
    }
    [[ -s build/extracted/$cell.spice ]] || { echo "simnet: no build/extracted/$cell.spice" >&2; exit 1; }
    python3 -m etfuse.fingers ${merge[$cell]:-} "build/extracted/$cell.spice" "build/layout/${cell}_sim.spice"
done
