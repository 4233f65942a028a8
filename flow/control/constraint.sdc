# ------------------------------------------------------------------------------
# constraint.sdc   Timing constraints of control
# ------------------------------------------------------------------------------

current_design control

# Clock
# 1.024 MHz reference with 1 % margin. Its only load is the clock gate, and
# the gated clock behind it is derived by the timer through the gate.
create_clock -name clk -period 967 [get_ports clk]

# Ports
# Drive in kOhm and load in pF, the Liberty units. The load covers the bank
# enables, the trim and phase switch gates and the hold and run switch gates
# with their wiring.
set_drive 1 [all_inputs]
set_load 0.05 [all_outputs]

# Static pins
# sel1, sel0, pd_n, tune and bias_ok have no launch edge. They are given the
# same 20 ns either side as before against clk, so the decode keeps its
# settling budget and the hold check has a reference.
set static_pins [get_ports {sel1 sel0 pd_n tune bias_ok}]
set_input_delay  -max 20 -clock clk $static_pins
set_input_delay  -min 0  -clock clk $static_pins

# Comparator
# comp follows a phase edge through the analog comparator, so it cannot move
# within 10 ns of a clock edge, and it has settled half a period into period 26.
set_input_delay  -max 480 -clock clk [get_ports comp]
set_input_delay  -min 10  -clock clk [get_ports comp]

set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0  -clock clk [all_outputs]

# Asynchronous reset
# pd_n, tune and bias_ok reset the sequencer at any time, unrelated to clk.
# Recovery and removal are not timed against clk, because the clock gate's
# enable is decoded from the same reset net behind the gate's latch, so no
# gated edge can arrive before the release.
set_false_path -to [get_pins -quiet {*/RESET_B */SET_B}]

# Tune sample
# pd_n clocks the flop that samples tune, but it is not declared as a clock.
# tune is static while pd_n rises, and the sample is read only through tm,
# which settles long before the bias runs. A clock on pd_n would also turn its
# decode and reset paths into clock paths.

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
