#!/usr/bin/env bash
# Build the controller's d_cosim library with ngspice vlnggen.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
library="$out/etfuse_cosim.so"

mkdir -p "$out"
cd "$out"
rm -rf etfuse_cosim_obj_dir "$library"

# vlnggen names the library after its first .v argument and quietly builds
# nothing when an option comes first, so the wrapper leads and the result is
# checked below rather than trusting the exit status.
ngspice vlnggen ../../rtl/etfuse_cosim.v ../../rtl/etfuse_ctrl.sv > vlnggen.log 2>&1 || true

if [[ ! -s "$library" ]]; then
  echo "build_cosim: $library was not built, see $out/vlnggen.log" >&2
  tail -n 20 vlnggen.log >&2
  exit 1
fi

echo "$library"
