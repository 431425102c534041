#!/usr/bin/env bash
# Build the controller's d_cosim library with ngspice vlnggen.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
library="$out/etfuse_cosim.so"
scripts="$(dirname "$(command -v ngspice)")/../share/ngspice/scripts"

mkdir -p "$out"
cd "$out"
rm -rf etfuse_cosim_obj_dir "$library"

# ngspice's Verilator shim builds the model on a VerilatedContext held by a
# unique_ptr local to Cosim_setup, so the model runs on freed memory once setup
# returns. The results then hang on the heap layout: the same deck with one more
# saved vector read other data bits, and clock edges ended in "timestep too
# small". We build from a copy of the shim, outside the project, that keeps the
# context for the life of the simulation.
shim="$(mktemp -d "${TMPDIR:-/tmp}/etfuse_shim_XXXXXX")"
trap 'rm -rf "$shim"' EXIT
if [[ ! -f "$scripts/src/verilator_shim.cpp" ]]; then
  echo "build_cosim: ngspice's verilator_shim.cpp is not under $scripts/src" >&2
  exit 1
fi
cp -r "$scripts/." "$shim/"
sed -i \
  -e 's|const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};|VerilatedContext *contextp = new VerilatedContext;|' \
  -e 's|new Vlng{contextp.get()}|new Vlng{contextp}|' \
  "$shim/src/verilator_shim.cpp"
if ! grep -q 'VerilatedContext \*contextp = new VerilatedContext;' "$shim/src/verilator_shim.cpp" ||
   grep -q 'contextp.get()' "$shim/src/verilator_shim.cpp"; then
  echo "build_cosim: the shim's context lines were not found, so the lifetime fix was not applied" >&2
  exit 1
fi
printf 'set sourcepath = ( %s )\n' "$shim" > .spiceinit

# vlnggen names the library after its first .v argument and quietly builds
# nothing when an option comes first, so the wrapper leads and the result is
# checked below rather than trusting the exit status.
ngspice "$shim/vlnggen" ../../rtl/etfuse_cosim.v ../../rtl/etfuse_ctrl.sv > vlnggen.log 2>&1 || true
rm -f .spiceinit

if [[ ! -s "$library" ]]; then
  echo "build_cosim: $library was not built, see $out/vlnggen.log" >&2
  tail -n 20 vlnggen.log >&2
  exit 1
fi
# The compiler's dependency file names the source the shim object was built from.
# The compile line in vlnggen.log cannot stand in for it, since make -s silences it.
object="etfuse_cosim_obj_dir/verilator_shim.o"
if [[ ! -s "$object" ]] ||
   ! head -n 1 "${object%.o}.d" 2>/dev/null | grep -q -- "^verilator_shim.o: $shim/src/verilator_shim.cpp"; then
  echo "build_cosim: $out/$object was not compiled from the shim copy in $shim" >&2
  exit 1
fi

echo "$library"
