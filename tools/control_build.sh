#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# control_build.sh   Route control and write its SPICE view
# ------------------------------------------------------------------------------

# Testbench on the RTL and on the gate netlist: signoff sim signoff/drift_sieve.toml logic

set -euo pipefail
cd "$(dirname "$0")/.."
CELLS=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
folder=build/flow
results=$folder/orfs/results/sky130hd/control/base
reports=$folder/orfs/reports/sky130hd/control/base

rm -rf build/control
mkdir -p build/control

# synthesis, placement and routing
bash tools/control_flow.sh "$folder"

# gate netlist
# The flow's final netlist leaves out tap and fill cells, which hold no devices.
cp "$results/6_final.v" build/control/control.v
cp "$reports/synth_stat.txt" build/control/synth_stat.txt

# SPICE view
# OpenROAD writes the ports in alphabetical order and the slang front end puts
# clk first, while the macro instantiates control by position, so the order is
# taken from the RTL header.
python3 tools/control_spice.py --cells "$CELLS/spice/sky130_fd_sc_hd.spice" --with-cells \
    --port-order rtl/control.sv --source "the routed rtl/control.sv" \
    build/control/control.v build/control/control.sp

# digital view for the analog benches
# The routed netlist as transistors takes most of a macro run, so the benches
# other than those of supply current run it as XSPICE digital models. clk is
# a digital node there, because its only load is the clock gate, and a clock
# on an analog node would set the time step of the whole run.
python3 tools/control_spice.py --xspice --digital clk --port-order rtl/control.sv \
    --source "the routed rtl/control.sv" build/control/control.v build/control/control_xspice.sp

echo "control_build.sh: wrote build/control/control.v, control.sp and control_xspice.sp"
