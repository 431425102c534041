#!/usr/bin/env bash
# Compile and run the controller testbench in Icarus, forwarding its summary.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/logic"
image="$out/ctrl_tb.vvp"
log="$out/ctrl_tb.log"

mkdir -p "$out"
rm -f "$image" "$log"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$image" "$root/tb/ctrl_tb.sv" "$root/rtl/etfuse_ctrl.sv" \
    > "$out/compile.log" 2>&1; then
  echo "logic_bench: compilation failed" >&2
  cat "$out/compile.log" >&2
  exit 1
fi

(cd "$out" && vvp -n "$image" > "$log" 2>&1)
status=$?
if [[ $status -ne 0 ]]; then
  echo "logic_bench: simulation ended with status $status" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# Exactly one of each summary line, with $finish reached after them.
checks="$(grep -E '^checks = [0-9]+$' "$log")"
failures="$(grep -E '^failures = [0-9]+$' "$log")"
if [[ $(grep -c '^checks = ' "$log") -ne 1 || $(grep -c '^failures = ' "$log") -ne 1 ||
      -z "$checks" || -z "$failures" ]] || ! grep -q '\$finish called' "$log"; then
  echo "logic_bench: summary lines missing or malformed, see $log" >&2
  exit 1
fi
if [[ "${checks#checks = }" -eq 0 ]]; then
  echo "logic_bench: no check ran" >&2
  exit 1
fi

grep '^FAILED ' "$log" >&2
echo "$checks"
echo "$failures"
