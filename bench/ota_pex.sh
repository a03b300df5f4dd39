#!/usr/bin/env bash
set -euo pipefail

# one deck with the configured OTA (ota1 or ota2) and its schematic under another name
cell="$1"
deck="$SIGNOFF_DIR/${cell}_pex.sp"
{
    cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    sed "s/^\.subckt $cell /.subckt ${cell}_schematic /" "circuit/$cell.spice"
    sed 1d "bench/${cell}_pex.sp"
} > "$deck"
grep -q "^\.subckt ${cell}_schematic " "$deck"

# a measure that missed its crossing leaves no figure to compare, so any error
# or failed measure stops the bench before it prints
cd "$SIGNOFF_DIR"
status=0
ngspice -b "${cell}_pex.sp" > "${cell}_pex.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qiE 'error|failed' "${cell}_pex.log"; then
    cat "${cell}_pex.log" >&2
    exit 1
fi
cat "${cell}_pex.log"
