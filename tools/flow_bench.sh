#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_bench.sh   Slack and routing figures of the routed control
# ------------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
folder=${SIGNOFF_DIR:-build/work/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
results=$folder/orfs/results/sky130hd/control/base
reports=$folder/orfs/reports/sky130hd/control/base
logs=$folder/orfs/logs/sky130hd/control/base

# synthesis, placement and routing
bash tools/control_flow.sh "$folder"

# Slack, one corner at a time
# OpenSTA loads one corner's Liberty at a time, the file the flow repaired against.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/control/config.mk" \
        WORK_HOME="$folder/orfs" "print-$variable" | sed -n "s/^$variable: *//p")
    if [ -z "$liberty" ] || [ "$(echo $liberty | wc -w)" -ne 1 ] || [ ! -f "$liberty" ]; then
        echo "flow_bench.sh: $variable is not one readable Liberty file: '$liberty'" >&2
        exit 1
    fi
    log=$folder/sta_$corner.log
    if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/control/constraint.sdc \
            openroad -no_init -no_splash -exit -threads 2 tools/flow_sta.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow_bench.sh: timing at $corner failed, see $log" >&2
        exit 1
    fi
done

# figures
python3 tools/flow_figures.py --clock clk --slow "$folder/sta_slow.log" --fast "$folder/sta_fast.log" \
    --route-metrics "$logs/5_2_route.json" --route-report "$reports/5_route_drc.rpt"
