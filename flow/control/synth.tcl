# ------------------------------------------------------------------------------
# synth.tcl   Map control logic to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty [lindex $::env(LIB_FILES) 0]

# read
read_rtlil $::env(RESULTS_DIR)/1_1_yosys_canonicalize.rtlil
hierarchy -check -top $::env(DESIGN_NAME)

# generic synthesis
# The clock gate is a kit cell instantiated in the RTL, and it is kept as it is.
setattr -set keep 1 t:sky130_fd_sc_hd__dlclkp_1
setattr -set keep 1 t:sky130_fd_sc_hd__dlxtn_1
synth -flatten -top $::env(DESIGN_NAME)

# Give the decoded outputs their own buffer, because en0 and en2 (and thr0
# and thr2) are the same function, awake is pd_n itself, and two subcircuit
# ports cannot share a net without an element.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X w:hold w:run
iopadmap -bits -outpad sky130_fd_sc_hd__buf_1 A:X w:en3 w:en2 w:en1 w:en0 w:awake
iopadmap -bits -outpad sky130_fd_sc_hd__buf_1 A:X w:thr3 w:thr2 w:thr1 w:thr0

# flops
# Only the drive 1 flops with a low reset, a low set or neither are used.
dfflibmap -liberty $liberty -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *dfbb* \
    -dont_use *dfrb* -dont_use *dfsb* -dont_use *dfrtn* -dont_use *edf* -dont_use *sdf* \
    -dont_use *dl* -dont_use *lpflow*

# Keep drives 1 and 2. Leave out xor, xnor and mux cells, because pd_n is not
# a controlling input of them and an unknown select could reach an output.
abc -liberty $liberty \
    -dont_use *_0 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *clk* \
    -dont_use *dly* -dont_use *probe* -dont_use *mux* -dont_use *xor* \
    -dont_use *xnor* -dont_use *einv* -dont_use *ebuf* -dont_use *conb*

# clean up
# Bus wires are split into single nets (period_3), because the SPICE writer
# takes scalar nets only.
splitnets -format _
opt_clean -purge
check -assert -mapped
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat -liberty $liberty

# write
write_verilog -noattr -noexpr $::env(RESULTS_DIR)/1_2_yosys.v
exec cp $::env(SDC_FILE) $::env(RESULTS_DIR)/1_synth.sdc
