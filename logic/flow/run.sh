#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/run
results=$work/results/ihp-sg13g2/gavia_logic/base
reports=$work/judged

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts in FLOW_HOME"

rm -rf "$work"
mkdir -p "$reports"
cd "$work"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2 OR_SEED=7)
export GAVIA_ROOT=$root GAVIA_RESULTS=$results GAVIA_REPORTS=$reports
export GAVIA_SDC=$root/logic/flow/gavia_logic.sdc

# yosys-abc hangs where TMPDIR is long
if ! TMPDIR=/tmp "${flow[@]}" "$work/logs/ihp-sg13g2/gavia_logic/base/6_report.log" > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    fail "the flow stopped, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# each figure must be a number, printed once
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \(-\?[0-9][0-9.]*\)\$/\1/p" "$log")
    [[ $(wc -w <<< "$value") -eq 1 ]] || fail "no $name in $log"
    echo "$name = $value"
}

openroad -no_init -no_splash -exit "$root/logic/flow/violations.tcl" > violations.log 2>&1 \
    || fail "the violation count stopped, see $work/violations.log"
figure violations violations.log

for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${flow[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: *//p")
    [[ -n $libraries ]] || fail "the flow gives no $variable"
    GAVIA_CORNER=$corner GAVIA_LIBS=$libraries \
        openroad -no_init -no_splash -exit "$root/logic/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped, see $work/timing_$corner.log"
    figure "setup_slack_${corner}_ns" "timing_$corner.log"
    figure "hold_slack_${corner}_ns" "timing_$corner.log"
done
