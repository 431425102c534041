#!/usr/bin/env bash
# Compile and run the controller's reset test in Icarus, forwarding its figures.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/reset}"
image="$out/reset_tb.vvp"
log="$out/reset_tb.log"

mkdir -p "$out"
rm -f "$image" "$log"

if ! command -v iverilog > /dev/null || ! command -v vvp > /dev/null; then
  echo "reset_test: iverilog or vvp not found" >&2
  exit 1
fi

if ! iverilog -g2012 -Wall -Wno-timescale -o "$image" "$root/tb/reset_tb.sv" "$root/rtl/etfuse_ctrl.sv" \
    > "$out/reset_compile.log" 2>&1; then
  echo "reset_test: compilation failed" >&2
  cat "$out/reset_compile.log" >&2
  exit 1
fi

(cd "$out" && vvp -n "$image" > "$log" 2>&1)
status=$?
if [[ $status -ne 0 ]]; then
  echo "reset_test: simulation ended with status $status" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# exactly one of each summary line, then $finish
samples="$(grep -E '^samples = [0-9]+$' "$log")"
unknowns="$(grep -E '^unknown_outputs = [0-9]+$' "$log")"
if [[ $(grep -c '^samples = ' "$log") -ne 1 || $(grep -c '^unknown_outputs = ' "$log") -ne 1 ||
      -z "$samples" || -z "$unknowns" ]] || ! grep -q '\$finish called' "$log"; then
  echo "reset_test: summary lines missing or malformed, see $log" >&2
  exit 1
fi
if [[ "${samples#samples = }" -eq 0 ]]; then
  echo "reset_test: no sample was checked" >&2
  exit 1
fi

grep '^first unknown: ' "$log" >&2
echo "$samples"
echo "$unknowns"

# A controller that never reaches valid and pd_a leaves most of the sequence untested.
if grep -q '^sequence incomplete: ' "$log"; then
  echo "reset_test: the sequence did not reach valid and power-down, so the count covers only part of it" >&2
  grep '^sequence incomplete: ' "$log" >&2
  exit 1
fi
