#!/usr/bin/env bash
# ============================================================================
# run.sh  Sequencer through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
export PDK_ROOT FLOW_HOME

for tool in make sta; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no Makefile in $FLOW_HOME"

# ---------------------------------------------------------------- work folder
if [[ $# -gt 0 ]]; then
    work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/orfs
else
    work=build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf -- "$work/logs" "$work/objects" "$work/reports" "$work/results"

orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

flow_var() {
    local value
    value=$(cd "$work" && "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
    [[ -n $value ]] || fail "the flow does not define $1"
    echo "$value"
}

# ---------------------------------------------------------------- stock flow
start=$SECONDS
(cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1 \
    || fail "the stock flow stopped, see $work/flow.log"

results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)
logs=$(flow_var LOG_DIR)

for file in "$results"/6_final.{v,spef,odb,gds} "$reports/5_route_drc.rpt" \
            "$reports/drt_antennas.log" "$logs/5_2_route.json"; do
    [[ -f $file ]] || fail "missing $file"
done

# ---------------------------------------------------------------- violations
# The route metrics hold each antenna count twice, once after repair and once
# from the final check, so the last value is taken.
metric() {
    local value
    value=$(sed -n "s/^[[:space:]]*\"$1\":[[:space:]]*\([0-9][0-9]*\),\{0,1\}[[:space:]]*$/\1/p" \
            "$logs/5_2_route.json" | tail -n 1)
    [[ $value =~ ^[0-9]+$ ]] || fail "no $1 in $logs/5_2_route.json"
    echo "$value"
}

drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__pins)

# The DRC and antenna reports are empty exactly when their counts are 0.
agrees() {
    if [[ $1 -eq 0 ]]; then [[ ! -s $2 ]]; else [[ -s $2 ]]; fi \
        || fail "the route metrics give $1 and $2 disagrees"
}
agrees "$drc" "$reports/5_route_drc.rpt"
agrees "$antenna" "$reports/drt_antennas.log"

# ---------------------------------------------------------------- corner timing
# OpenSTA reads one corner's Liberty at a time, with the SDC's derates.
corner_slack() {
    local corner=$1 log=$work/sta_$1.log setup hold
    FLOW_RESULTS=$results FLOW_SDC=$root/flow/sequencer.sdc FLOW_LIBERTY=$2 \
        sta -no_init -no_splash -threads 1 -exit flow/slack.tcl > "$log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $log"
    if grep -q -E '^(Warning|Error)' "$log"; then
        fail "OpenSTA warned at the $corner corner, see $log"
    fi

    setup=$(sed -n 's/^setup_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^hold_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
    [[ -n $setup && -n $hold ]] || fail "no setup or hold slack in $log"

    # An empty path set leaves the slack at OpenSTA's infinity.
    awk -v setup="$setup" -v hold="$hold" 'BEGIN {
        if (setup > 1e6 || hold > 1e6) exit 1
        printf "%.4f\n", (setup < hold) ? setup : hold
    }' || fail "no timed path at the $corner corner, see $log"
}

slow_liberty=$(flow_var SLOW_LIB_FILES)
fast_liberty=$(flow_var FAST_LIB_FILES)
slow=$(corner_slack slow "$slow_liberty")
fast=$(corner_slack fast "$fast_liberty")

# ---------------------------------------------------------------- figures
echo "flow run time: $((SECONDS - start)) s in $work"
echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
