#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# control_flow.sh   Place and route control with the stock flow
# ------------------------------------------------------------------------------

# Usage: bash tools/control_flow.sh [FOLDER]   (default build/flow)
# Results go to FOLDER/orfs/results/sky130hd/control/base.

set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
folder=${1:-build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# ABC hangs when TMPDIR is long or TERM is unset
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
    export TERM=xterm
fi

# A caller's make would hand its own command-line variables and job server to
# the flow's make, so they are dropped here.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "control_flow.sh: no flow at $FLOW_HOME" >&2
    exit 1
fi

# fresh run folder
mkdir -p "$folder"
work=$(cd "$folder" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# flow
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/control/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "control_flow.sh: flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/control/base
for file in 1_2_yosys.v 6_final.v 6_final.odb 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "control_flow.sh: flow left no $results/$file" >&2
        exit 1
    fi
done
echo "control_flow.sh: routed in $((SECONDS - start)) s, results in $results" >&2
