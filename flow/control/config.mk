# ------------------------------------------------------------------------------
# config.mk   Stock-flow settings of control on sky130hd
# ------------------------------------------------------------------------------

CONTROL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
CONTROL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = control
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CONTROL_ROOT)/rtl/control.sv
export SDC_FILE           = $(CONTROL_ROOT)/flow/control/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock synthesis drives en2 from the en0 net through a buf_4 and may pick
# mux and xor cells, so the project's own mapping replaces it. The flow still
# reads the RTL in its canonicalize step, and synth.tcl maps that result.
export SYNTH_SCRIPT       = $(CONTROL_ROOT)/flow/control/synth.tcl

# Keep any later remapping off mux and xor cells as well, because pd_n does
# not force their outputs while sel1 or sel0 is unknown.
export DONT_USE_CELLS    += sky130_fd_sc_hd__mux* sky130_fd_sc_hd__xor* sky130_fd_sc_hd__xnor*

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CONTROL_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CONTROL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan
# A 40 um die is too narrow for the platform's met4 and met5 straps (PDN-0185).
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55

# Placement
# The decoded outputs already come from their own buffer, the tuner outputs
# from flops, and the inputs are static or slow pins, so port buffers would
# only add leakage in power-down.
export DONT_BUFFER_PORTS  = 1
export GPL_TIMING_DRIVEN  = 0

# Clock tree
# The tree is asked for on clk alone, whose one sink is the clock gate, so
# none is built. The gate drives the flops itself at 1 MHz, and clock
# buffers would add their leakage in power-down.
export CTS_ARGS           = -clk_nets clk -dont_use_dummy_load
