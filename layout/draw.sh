#!/usr/bin/env bash
# Draws the named blocks (default: every drawn block) with Magic in batch into build/layout/CELL.gds
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "draw.sh: $*" >&2; exit 1; }

command -v magic >/dev/null || fail "magic is not on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
tech_dir=$PDK_ROOT/ihp-sg13g2/libs.tech/magic
[ -f "$tech_dir/ihp-sg13g2.tech" ] || fail "the kit's Magic tech file $tech_dir/ihp-sg13g2.tech is missing"
[ -f "$tech_dir/ihp-sg13g2.magicrc" ] || fail "the kit's $tech_dir/ihp-sg13g2.magicrc is missing"
[ -f "$tech_dir/ihp-sg13g2-fet.tcl" ] || fail "the kit's device generators $tech_dir/ihp-sg13g2-fet.tcl are missing"

cells=("$@")
[ ${#cells[@]} -gt 0 ] || cells=(core)
mkdir -p build/layout
for cell in "${cells[@]}"; do
    [ -f "layout/$cell.tcl" ] || fail "no layout script layout/$cell.tcl"
    rm -f "build/layout/$cell.gds" "build/layout/$cell.lef"
    # stdin from /dev/null: after a script error Magic would otherwise wait for commands
    if ! magic -dnull -noconsole -rcfile "$tech_dir/ihp-sg13g2.magicrc" "layout/$cell.tcl" \
            </dev/null >"build/layout/$cell.magic.log" 2>&1; then
        tail -n 20 "build/layout/$cell.magic.log" >&2
        fail "Magic failed on $cell; see build/layout/$cell.magic.log"
    fi
    if [ ! -s "build/layout/$cell.gds" ]; then
        grep -i -m 5 "error" "build/layout/$cell.magic.log" >&2 || true
        fail "Magic wrote no build/layout/$cell.gds; see build/layout/$cell.magic.log"
    fi
    echo "draw.sh: build/layout/$cell.gds"
done
