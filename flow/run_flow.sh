#!/usr/bin/env bash
# ============================================================================
# run_flow.sh -- place and route the decimator, print violations and slack
# ============================================================================
set -euo pipefail

root=$(pwd)
work=$root/build/decimator/flow
cores=${NUM_CORES:-2}

fail() { echo "decimator_flow: $*" >&2; exit 1; }

# ---------------------------------------------------------------- tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# ---------------------------------------------------------------- flow
# Yosys's abc can hang when TERM is unset and TMPDIR is a long path, so the
# flow gets a short one.
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed; see $work/flow.log"
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

results=$work/results/sky130hd/sinc3_decimator/base
reports=$work/reports/sky130hd/sinc3_decimator/base
metrics=$work/logs/sky130hd/sinc3_decimator/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$metrics"; do
    [ -f "$file" ] || fail "$file is missing"
done

# ---------------------------------------------------------------- routing
metric() {
    python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))[sys.argv[2]]))' "$metrics" "$1" \
        || fail "no $1 in $metrics"
}
routing=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)

# The router's report holds one 'violation type' line for each violation left.
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$routing" ] || fail "5_route_drc.rpt lists $listed violations, the metrics $routing"
echo "routing_drc = $routing"
echo "antenna_nets = $antenna"

# ---------------------------------------------------------------- timing per corner
eval "$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES | sed -n "s/^\([A-Z_]*\): /\1=/p")"
[ -n "${SLOW_LIB_FILES:-}" ] && [ -n "${FAST_LIB_FILES:-}" ] || fail "corner libraries not found in flow/config.mk"

violations=$(( routing + antenna ))
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$SLOW_LIB_FILES ;;
        fast) liberty=$FAST_LIB_FILES ;;
    esac
    [ -f "$liberty" ] || fail "$liberty is missing"
    log=$work/sta_$corner.log
    if ! LIBERTY=$liberty ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef \
            openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner failed; see $log"
    fi

    for name in setup_slack_ns hold_slack_ns setup_violations hold_violations \
                slew_violations cap_violations; do
        value=$(sed -n "s/^$name = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$log")
        [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single '$name' figure in $log"
        echo "${corner}_$name = $value"
        case $name in
            setup_slack_ns) setup="$setup $value" ;;
            hold_slack_ns)  hold="$hold $value" ;;
            *)              violations=$(( violations + value )) ;;
        esac
    done
done

# ---------------------------------------------------------------- figures
echo "violations = $violations"
echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -n 1)"
