#!/usr/bin/env bash
# Compile and run the etfuse64 controller testbench in Icarus, forwarding its summary.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic64}"
image="$out/etfuse64_tb.vvp"
log="$out/etfuse64_tb.log"

mkdir -p "$out"
rm -f "$image" "$log"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "etfuse64_logic: $tool not found" >&2; exit 1; }
done

if ! iverilog -g2012 -Wall -Wno-timescale -o "$image" "$root/tb/etfuse64_tb.sv" "$root/rtl/etfuse64_cosim.v" \
    "$root/rtl/etfuse64_ctrl.sv" > "$out/compile.log" 2>&1; then
  echo "etfuse64_logic: compilation failed" >&2
  cat "$out/compile.log" >&2
  exit 1
fi

(cd "$out" && vvp -n "$image" > "$log" 2>&1)
status=$?
if [[ $status -ne 0 ]]; then
  echo "etfuse64_logic: simulation ended with status $status" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# exactly one of each summary line, with $finish reached after them
checks="$(grep -E '^checks = [0-9]+$' "$log")"
failures="$(grep -E '^failures = [0-9]+$' "$log")"
if [[ $(grep -c '^checks = ' "$log") -ne 1 || $(grep -c '^failures = ' "$log") -ne 1 ||
      -z "$checks" || -z "$failures" ]] || ! grep -q '\$finish called' "$log"; then
  echo "etfuse64_logic: summary lines missing or malformed, see $log" >&2
  exit 1
fi
if [[ "${checks#checks = }" -eq 0 ]]; then
  echo "etfuse64_logic: no check ran" >&2
  exit 1
fi

grep -E '^(FAILED |setup: )' "$log" >&2
echo "$checks"
echo "$failures"
