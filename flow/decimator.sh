#!/usr/bin/env bash
# ============================================================================
# decimator.sh  routed OpenROAD flow of the sinc3 decimator
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/decimator_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The flow runs in the work folder, never in the kit, because some of its
# steps write into the current directory. A make that calls this script would
# pass its job count down, so its flags are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "decimator_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
logs=$work/logs/sky130hd/decimator/base

figure() {
    local value
    value=$(jq -r ".\"$2\" // empty" "$logs/$1" 2>/dev/null || true)
    if [[ ! $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] \
            || awk -v v="$value" 'BEGIN { exit !(v > 1e29 || v < -1e29) }'; then
        echo "decimator_flow: no $2 in $logs/$1" >&2
        exit 1
    fi
    echo "$value"
}

setup=$(figure 6_report.json finish__timing__setup__ws)
hold=$(figure 6_report.json finish__timing__hold__ws)
violations=$(figure 5_2_route.json detailedroute__route__drc_errors)

printf 'setup_slack_ns = %.3f\nhold_slack_ns = %.3f\nroute_violations = %d\n' \
    "$setup" "$hold" "$violations"
