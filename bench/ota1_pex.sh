#!/usr/bin/env bash
set -euo pipefail

# one deck with the configured ota1 and the schematic under another name
deck="$SIGNOFF_DIR/ota1_pex.sp"
{
    cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    sed 's/^\.subckt ota1 /.subckt ota1_schematic /' circuit/ota1.spice
    sed 1d bench/ota1_pex.sp
} > "$deck"
grep -q '^\.subckt ota1_schematic ' "$deck"

# a measure that missed its crossing leaves no figure to compare, so any error
# or failed measure stops the bench before it prints
cd "$SIGNOFF_DIR"
status=0
ngspice -b ota1_pex.sp > ota1_pex.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qiE 'error|failed' ota1_pex.log; then
    cat ota1_pex.log >&2
    exit 1
fi
cat ota1_pex.log
