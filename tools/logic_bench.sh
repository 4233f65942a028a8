#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh   Control testbench on the RTL and the gate netlist
# ------------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."
CELLS=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
folder=${SIGNOFF_DIR:-build/work/logic}
mkdir -p "$folder"

if [ ! -f build/control/control.v ]; then
    echo "logic_bench.sh: build/control/control.v is missing; run make control" >&2
    exit 1
fi

# RTL, with the kit's model of the clock gate it instantiates
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$folder/rtl.vvp" tb/control_tb.sv rtl/control.sv \
    "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"
vvp -n "$folder/rtl.vvp" > "$folder/rtl.log"

# gate netlist on the kit's cell models
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$folder/gate.vvp" tb/control_tb.sv build/control/control.v \
    "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"
vvp -n "$folder/gate.vvp" > "$folder/gate.log"

# One figure each, summed over the RTL and the gate netlist, so neither hides the other
for figure in failures unknowns; do
    total=0
    for log in "$folder/rtl.log" "$folder/gate.log"; do
        line=$(grep -E "^$figure = [0-9]+$" "$log" || true)
        if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
            echo "logic_bench.sh: $log has no single line '$figure = N'" >&2
            exit 1
        fi
        grep '^FAIL\|^UNKNOWN' "$log" >&2 || true
        total=$((total + ${line##* }))
    done
    echo "$figure = $total"
done
