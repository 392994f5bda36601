#!/usr/bin/env bash
# ==============================================================================
# netlist.sh                xschem leaf schematic to SPICE subcircuit
# ==============================================================================
set -euo pipefail

schematic=$1
output=$2
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
export PDK=ihp-sg13g2

# xschem exits 1 without a netlist when HOME has no .xschem
mkdir -p "${HOME:-/tmp}/.xschem" "$(dirname "$output")"
log="$output.log"
rm -f "$output"
xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$(cd "$(dirname "$output")" && pwd)" -N "$(basename "$output")" \
    "$schematic" >"$log" 2>&1 || { cat "$log"; exit 1; }

# a missing symbol still writes a netlist, so refuse it here
if grep -qiE 'not found|error' "$log" || grep -q 'IS MISSING' "$output"; then
    cat "$log"; grep 'IS MISSING' "$output" || true; rm -f "$output"; exit 1
fi
grep -q '^\.subckt ' "$output" || { echo "$output: no .subckt"; exit 1; }
grep -q '^\.ends' "$output" || { echo "$output: no .ends"; exit 1; }
