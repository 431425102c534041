#!/usr/bin/env bash
# Compile and run a controller's testbench in Icarus, forwarding its summary
# usage: tb/logic_bench.sh [etfuse_ctrl | etfuse64_ctrl]
set -uo pipefail

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
design="${1:-etfuse_ctrl}"
case "$design" in
  etfuse_ctrl)
    bench=ctrl_tb
    sources=("$root/rtl/etfuse_ctrl.sv")
    out="${SIGNOFF_DIR:-$root/build/logic}"
    ;;
  etfuse64_ctrl)
    bench=etfuse64_tb
    sources=("$root/rtl/etfuse64_cosim.v" "$root/rtl/etfuse64_ctrl.sv")
    out="${SIGNOFF_DIR:-$root/build/logic64}"
    ;;
  *)
    fail "unknown design '$design', expected etfuse_ctrl or etfuse64_ctrl"
    ;;
esac
image="$out/$bench.vvp"
log="$out/$bench.log"

mkdir -p "$out"
rm -f "$image" "$log"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/tb" -o "$image" "$root/tb/$bench.sv" "${sources[@]}" \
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

# exactly one of each summary line, with $finish reached after them
checks="$(grep -E '^checks = [0-9]+$' "$log")"
failures="$(grep -E '^failures = [0-9]+$' "$log")"
if [[ $(grep -c '^checks = ' "$log") -ne 1 || $(grep -c '^failures = ' "$log") -ne 1 ||
      -z "$checks" || -z "$failures" ]] || ! grep -q '\$finish called' "$log"; then
  fail "summary lines missing or malformed, see $log"
fi
[[ "${checks#checks = }" -ne 0 ]] || fail "no check ran"

grep -E '^(FAILED |setup: )' "$log" >&2
echo "$checks"
echo "$failures"
