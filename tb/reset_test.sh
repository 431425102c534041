#!/usr/bin/env bash
# Synthesise a controller and run its reset test in Icarus on the RTL and the netlist
# usage: tb/reset_test.sh [etfuse_ctrl | etfuse64_ctrl]
set -uo pipefail

fail() {
  echo "reset_test: $*" >&2
  exit 1
}

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
design="${1:-etfuse_ctrl}"
case "$design" in
  etfuse_ctrl)
    bench=reset_tb
    out="${SIGNOFF_DIR:-$root/build/reset}"
    ;;
  etfuse64_ctrl)
    bench=etfuse64_reset_tb
    out="${SIGNOFF_DIR:-$root/build/reset64}"
    ;;
  *)
    fail "unknown design '$design', expected etfuse_ctrl or etfuse64_ctrl"
    ;;
esac
netlist="$out/${design}_gates.v"
flops="$out/reset_flops.svh"
image="$out/$bench.vvp"
log="$out/$bench.log"

mkdir -p "$out"
rm -f "$netlist" "$flops" "$image" "$log" "$out/reset_synth.log" "$out/reset_compile.log"

# tools and kit files
for tool in yosys iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
for file in "$liberty" "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"; do
  [[ -f "$file" ]] || fail "$file not found"
done

# netlist
# The module is renamed so that the RTL and the netlist can be simulated side by side,
# and flattened so that the flop list below reads one module. The kit's cells are read
# first and SYNTHESIS is defined, as in the flow, so that clock gates are kit cells.
if ! (cd "$root" && yosys -q -l "$out/reset_synth.log" -p "read_liberty -lib $liberty; read_slang -D SYNTHESIS rtl/$design.sv;
      synth -top $design -flatten;
      dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; rename $design ${design}_gates;
      write_verilog -noattr $netlist") > /dev/null 2>&1 || [[ ! -s "$netlist" ]]; then
  fail "synthesis failed, see $out/reset_synth.log"
fi

# flop list of the netlist
# Only flops with an active-low clear are expected, and their Q is 0 in reset
# whatever the register's own reset value, because Yosys inverts around them.
# Retention latches have no clear: they are open in reset and follow their
# inputs, so they are checked for unknowns only.
if ! awk -v design="$design" '
    /^  sg13g2_[a-z0-9_]+ .* \($/ { cell = $1; instance = $2; net = ""; next }
    cell != "" && /^    \.Q\(/ { net = $0; sub(/^    \.Q\(/, "", net); sub(/\),?$/, "", net); next }
    cell != "" && /^  \);$/ {
      kind = ""
      if (cell ~ /^sg13g2_dfrbpq?_[0-9]+$/) kind = "register"
      else if (cell ~ /^sg13g2_dlhq_[0-9]+$/) kind = "register_latch"
      else if (cell ~ /^sg13g2_(df|sdf|dl[hl])/) {
        print "reset_test: the " design " netlist holds " cell " " instance ", which has no plain clear" > "/dev/stderr"
        bad = 1
      }
      if (kind != "") {
        reference = instance
        if (reference ~ /^\\/) reference = reference " "
        label = instance
        if (net != "") label = net " (" instance ")"
        gsub(/\\/, "", label)
        assigns = assigns sprintf("    assign state[%d] = dut.%s.Q;\n", count, reference)
        if (kind == "register") registers = registers sprintf("      register(\"%s\", 1, 0);\n", label)
        else registers = registers sprintf("      register_latch(\"%s\");\n", label)
        count++
      }
      cell = ""
    }
    END {
      if (bad || count == 0) exit 1
      printf "%s\n    initial begin\n%s    end\n", assigns, registers
    }' "$netlist" > "$flops"; then
  fail "no usable flop list from $netlist"
fi

# simulation
# Icarus reports each ifnone path of the kit's cell models as unsupported and
# goes on, which is harmless because no timing is simulated here.
if ! iverilog -g2012 -Wall -Wno-timescale -I "$out" -I "$root/tb" -o "$image" "$root/tb/reset_summary.sv" \
    "$root/tb/$bench.sv" "$root/rtl/$design.sv" "$netlist" "$cells/verilog/sg13g2_stdcell.v" \
    "$cells/verilog/sg13g2_udp.v" > "$out/reset_compile.log" 2>&1; then
  echo "reset_test: compilation failed" >&2
  grep -v 'sorry: ifnone' "$out/reset_compile.log" >&2
  exit 1
fi

(cd "$out" && vvp -n "$image" > "$log" 2>&1)
status=$?
if [[ $status -ne 0 ]]; then
  echo "reset_test: simulation ended with status $status" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

if grep -q '^checker wrong: ' "$log"; then
  grep '^checker wrong: ' "$log" >&2
  fail "the unknown check is wrong, so no figure is given"
fi

# exactly one of each summary line, then $finish
names=(samples unknown_outputs unknown_outputs_rtl unknown_outputs_gates unknown_registers unknown_registers_gates
       reset_checks reset_mismatches sequences result_checks result_mismatches)
declare -A figure
for name in "${names[@]}"; do
  if [[ $(grep -c "^$name = " "$log") -ne 1 ]] || ! grep -qE "^$name = [0-9]+$" "$log"; then
    fail "summary line $name missing or malformed, see $log"
  fi
  figure[$name]="$(sed -n "s/^$name = //p" "$log")"
done
grep -q '\$finish called' "$log" || fail "simulation did not reach \$finish, see $log"
if (( figure[unknown_outputs] != figure[unknown_outputs_rtl] + figure[unknown_outputs_gates] )); then
  fail "unknown_outputs is not the sum of the RTL and netlist counts, see $log"
fi

grep -E '^(first unknown|reset value wrong|result wrong): ' "$log" >&2
for name in "${names[@]}"; do
  echo "$name = ${figure[$name]}"
done

# verdict
# Unknown outputs are left to the sign-off limit. A flop that is unknown or
# wrong after reset is a design failure, even while every output stays known.
verdict=0
declare -A nothing=([samples]="no sample was checked" [reset_checks]="no reset value was checked"
                    [sequences]="no sequence completed" [result_checks]="no sequence's data and code were checked")
for name in samples reset_checks sequences result_checks; do
  if (( figure[$name] == 0 )); then
    echo "reset_test: ${nothing[$name]}" >&2
    verdict=1
  fi
done
if grep -q '^sequence incomplete: ' "$log"; then
  echo "reset_test: a sequence of $design did not reach its end, so the count covers only part of it" >&2
  grep '^sequence incomplete: ' "$log" >&2
  verdict=1
fi
if (( figure[unknown_registers] > 0 || figure[unknown_registers_gates] > 0 )); then
  echo "reset_test: flops of $design are unknown after reset (RTL ${figure[unknown_registers]}," \
       "netlist ${figure[unknown_registers_gates]} samples), so a register is missing from the reset" >&2
  verdict=1
fi
if (( figure[result_mismatches] > 0 )); then
  echo "reset_test: ${figure[result_mismatches]} of ${figure[result_checks]} sequences ended with other data, code" \
       "or completion time than the first" >&2
  verdict=1
fi
if (( figure[reset_mismatches] > 0 )); then
  echo "reset_test: ${figure[reset_mismatches]} of ${figure[reset_checks]} reset checks found a flop or output" \
       "away from its reset value" >&2
  verdict=1
fi
exit $verdict
