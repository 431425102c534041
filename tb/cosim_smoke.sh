#!/usr/bin/env bash
# Render and run the d_cosim smoke deck against the controller library.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
library="$root/build/cosim/etfuse_cosim.so"
run="$root/build/cosim/smoke"

# rebuild when the library is missing or older than its sources
if [[ ! -s "$library" || "$root/rtl/etfuse_ctrl.sv" -nt "$library" || "$root/rtl/etfuse_cosim.v" -nt "$library" ]]; then
  "$root/rtl/build_cosim.sh" > /dev/null || exit 1
fi

mkdir -p "$run"
echo "set num_threads=1" > "$run/.spiceinit"
sed "s|@COSIM_LIBRARY@|$library|" "$root/tb/cosim_smoke.sp" > "$run/cosim_smoke.sp"

(cd "$run" && ROOT="$root" ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1)
status=$?

grep -E '^(trial at .* = [0-9]+|[a-z_]+ = [-+.0-9e]+)$' "$run/cosim_smoke.log"
grep -E '^(reset )?check failed' "$run/cosim_smoke.log" >&2

if grep -q 'failed to load simulation binary' "$run/cosim_smoke.log"; then
  echo "cosim_smoke: d_cosim did not load $library" >&2
  exit 1
fi
if grep -q '^ *meas .* failed!$' "$run/cosim_smoke.log"; then
  grep '^ *meas .* failed!$' "$run/cosim_smoke.log" >&2
  echo "smoke = fail"
  exit 1
fi
if [[ $status -ne 0 ]] || ! grep -qx 'smoke = pass' "$run/cosim_smoke.log"; then
  echo "smoke = fail"
  exit 1
fi
echo "smoke = pass"
