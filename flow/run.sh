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

# one session per corner, each with its own Liberty only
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
done

# worst of the two corners
PYTHONPATH=$root/python python3 -m maris.flow_report "$drc_report" "$route_log" \
    slow="$work/sta_slow.log" fast="$work/sta_fast.log"
