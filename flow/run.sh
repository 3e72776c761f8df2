#!/usr/bin/env bash
# trim_search through the stock OpenROAD flow, then routing violations and worst slack at slow and fast
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_search/base
reports=$work/reports/ihp-sg13g2/trim_search/base

rm -rf "$work"
mkdir -p "$work"

# flow, two threads
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    MARIS_ROOT="$root" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef; do
    test -s "$results/$file" || { echo "flow: no $file" >&2; exit 1; }
done

# Detailed routing writes every violation that it leaves into its report, and
# its log ends on the same count.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/trim_search/base/5_2_route.log
test -f "$drc_report" || { echo "flow: no detailed-routing report" >&2; exit 1; }
drc=$(grep -c "violation type" "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -1)
[[ $drc_logged =~ ^[0-9]+$ ]] || { echo "flow: no violation count in the routing log" >&2; exit 1; }
if (( drc_logged > drc )); then drc=$drc_logged; fi

# one session per corner, each with its own Liberty only
worst_setup=""
worst_hold=""
antenna=""
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/sta_$corner.log
    if ! MARIS_ODB=$results/6_final.odb MARIS_SPEF=$results/6_final.spef MARIS_LIB=$lib \
        MARIS_SDC=$root/flow/constraint.sdc openroad -no_init -threads 1 -exit flow/report.tcl \
        >"$log" 2>&1; then
        tail -20 "$log"
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
    if grep -q "^\[ERROR" "$log"; then
        grep "^\[ERROR" "$log" >&2
        exit 1
    fi

    setup=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" {print $4}' "$log")
    hold=$(awk '$1 == "worst" && $2 == "slack" && $3 == "min" {print $4}' "$log")
    antennas=$(awk '$1 == "antenna" && $2 == "violations" {print $3}' "$log")
    number='^-?[0-9]+(\.[0-9]+)?$'
    [[ $setup =~ $number && $hold =~ $number && $antennas =~ ^[0-9]+$ ]] || {
        echo "flow: unreadable timing report at $corner (setup '$setup', hold '$hold', antennas '$antennas')" >&2
        exit 1
    }
    echo "corner $corner: worst setup slack $setup ns, worst hold slack $hold ns"

    if [[ -z $worst_setup ]] || awk "BEGIN {exit !($setup < $worst_setup)}"; then worst_setup=$setup; fi
    if [[ -z $worst_hold ]] || awk "BEGIN {exit !($hold < $worst_hold)}"; then worst_hold=$hold; fi
    antenna=$antennas
done

echo "routing: $drc violations after detailed routing, $antenna antenna violations"
echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
