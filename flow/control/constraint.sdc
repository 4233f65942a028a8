# ------------------------------------------------------------------------------
# constraint.sdc   Timing constraints of control
# ------------------------------------------------------------------------------

current_design control

# Virtual clock
# sel1, sel0 and pd_n are static pins, set through 1 kOhm at the macro and held
# while the filter runs, and nothing in control is clocked. The virtual clock
# only gives the decode a settling budget (100 ns less 20 ns either side) and
# the hold check a reference. The minimum delays are 0 because a static pin
# has no launch edge to race against.
create_clock -name virtual -period 100

# Ports
# Drive in kOhm and load in pF, the Liberty units. The load covers the bank
# enables and the hold and run switch gates with their wiring.
set_drive 1 [all_inputs]
set_load 0.05 [all_outputs]

set_input_delay  -max 20 -clock virtual [all_inputs]
set_input_delay  -min 0  -clock virtual [all_inputs]
set_output_delay -max 20 -clock virtual [all_outputs]
set_output_delay -min 0  -clock virtual [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
