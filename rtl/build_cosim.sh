#!/usr/bin/env bash
# Build a controller's d_cosim library with ngspice vlnggen: etfuse (default) or etfuse64.
set -euo pipefail

design="${1:-etfuse}"
case "$design" in
  etfuse | etfuse64) ;;
  *)
    echo "build_cosim: unknown design '$design', expected etfuse or etfuse64" >&2
    exit 1
    ;;
esac

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
work="$out/$design"
library="$out/${design}_cosim.so"
built="$work/${design}_cosim.so"
scripts="$(dirname "$(command -v ngspice)")/../share/ngspice/scripts"

# Each design builds in a folder of its own, since vlnggen reads .spiceinit from
# the working folder and two builds may run at once.
mkdir -p "$work"
cd "$work"
rm -rf "${design}_cosim_obj_dir" "$built" "$library"

# ngspice's Verilator shim builds the model on a VerilatedContext held by a
# unique_ptr local to Cosim_setup, so the model runs on freed memory once setup
# returns. The results then hang on the heap layout: the same deck with one more
# saved vector read other data bits, and clock edges ended in "timestep too
# small". We build from a copy of the shim, outside the project, that keeps the
# context for the life of the simulation.
shim="$(mktemp -d "${TMPDIR:-/tmp}/${design}_shim_XXXXXX")"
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

# The shim reads and writes port bits as v & (1 << i), which holds for ports of
# up to 31 bits, and its outputs.h macro takes no word count, so etfuse64's
# 114-bit dout (a VlWide in Verilator) would not compile. The copy reaches every
# bit through helpers that also take wide ports; narrow ports behave as before.
cat > "$shim/port_bits.h" <<'HELPERS'
template <typename T> static inline bool port_bit(const T &value, int i) { return (value >> i) & 1; }
template <std::size_t N> static inline bool port_bit(const VlWide<N> &value, int i)
{ return (value.at(i >> 5) >> (i & 31)) & 1; }
template <typename T> static inline void port_set(T &value, int i, bool on)
{ if (on) value |= (T)1 << i; else value &= ~((T)1 << i); }
template <std::size_t N> static inline void port_set(VlWide<N> &value, int i, bool on)
{ if (on) value.at(i >> 5) |= 1u << (i & 31); else value.at(i >> 5) &= ~(1u << (i & 31)); }
HELPERS
sed -i \
  -e '/^#include "ngspice\/cosim.h"/r '"$shim/port_bits.h" \
  -e 's@#define VL_DATA(size, name, msb, lsb)@#define VL_DATA(size, name, msb, lsb, ...)@' \
  -e 's@topp->name |= (1 << (msb - index));@port_set(topp->name, msb - index, 1);@' \
  -e 's@topp->name &= ~(1 << (msb - index));@port_set(topp->name, msb - index, 0);@' \
  -e 's@topp->name | (1 << (msb - index));@port_set(topp->name, msb - index, 1);@' \
  -e 's@if (topp->name & (1 << i))@if (port_bit(topp->name, i))@' \
  "$shim/src/verilator_shim.cpp"
if grep -q '(1 << ' "$shim/src/verilator_shim.cpp" || grep -q 'VL_DATA(size, name, msb, lsb)' "$shim/src/verilator_shim.cpp" ||
   ! grep -q 'port_bit(const VlWide' "$shim/src/verilator_shim.cpp"; then
  echo "build_cosim: the shim's port lines were not all found, so the wide-port fix was not applied" >&2
  exit 1
fi
printf 'set sourcepath = ( %s )\n' "$shim" > .spiceinit

# vlnggen names the library after its first .v argument and quietly builds
# nothing when an option comes first, so the wrapper leads and the result is
# checked below rather than trusting the exit status.
ngspice "$shim/vlnggen" "$root/rtl/${design}_cosim.v" "$root/rtl/${design}_ctrl.sv" > vlnggen.log 2>&1 || true
rm -f .spiceinit

if [[ ! -s "$built" ]]; then
  echo "build_cosim: $built was not built, see $work/vlnggen.log" >&2
  tail -n 20 vlnggen.log >&2
  exit 1
fi
# The compiler's dependency file names the source the shim object was built from.
# The compile line in vlnggen.log cannot stand in for it, since make -s silences it.
object="${design}_cosim_obj_dir/verilator_shim.o"
if [[ ! -s "$object" ]] ||
   ! head -n 1 "${object%.o}.d" 2>/dev/null | grep -q -- "^verilator_shim.o: $shim/src/verilator_shim.cpp"; then
  echo "build_cosim: $work/$object was not compiled from the shim copy in $shim" >&2
  exit 1
fi

mv "$built" "$library"
[[ -s "$library" ]] || { echo "build_cosim: $library is missing after the move" >&2; exit 1; }
echo "$library"
