#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# control_build.sh   Synthesise control and write its SPICE view
# ------------------------------------------------------------------------------

# Testbench on the RTL and on the gate netlist, from the repository root:
#   mkdir -p build/work/control && iverilog -g2012 -o build/work/control/rtl.vvp tb/control_tb.sv rtl/control.sv && vvp -n build/work/control/rtl.vvp
#   mkdir -p build/work/control && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/work/control/gl.vvp tb/control_tb.sv build/control/control.v ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v && vvp -n build/work/control/gl.vvp

set -euo pipefail

cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY=$CELLS/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ABC hangs when TMPDIR is long or TERM is unset
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
    export TERM=xterm
fi

if [ ! -f "$LIBERTY" ]; then
    echo "control_build.sh: Liberty file $LIBERTY not found" >&2
    exit 1
fi

mkdir -p build/control
ln -sf "$LIBERTY" build/control/

# synthesis
yosys -q -l build/control/control_synth.log tools/control_synth.ys

# SPICE view
python3 tools/control_spice.py --cells "$CELLS/spice/sky130_fd_sc_hd.spice" \
    build/control/control.v build/control/control.sp

echo "control_build.sh: wrote build/control/control.v and build/control/control.sp"
