# ------------------------------------------------------------------------------
# synth.tcl   Map control logic to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty [lindex $::env(LIB_FILES) 0]

# read
read_rtlil $::env(RESULTS_DIR)/1_1_yosys_canonicalize.rtlil
hierarchy -check -top $::env(DESIGN_NAME)

# generic synthesis
synth -flatten -top $::env(DESIGN_NAME)

# Give every output its own buffer, because en0 and en2 are the same
# function and two subcircuit ports cannot share a net without an element.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X w:hold w:run
iopadmap -bits -outpad sky130_fd_sc_hd__buf_1 A:X w:en3 w:en2 w:en1 w:en0

# Keep drives 1 and 2. Leave out xor, xnor and mux cells, because pd_n is not
# a controlling input of them and an unknown select could reach an output.
abc -liberty $liberty \
    -dont_use *_0 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *clk* \
    -dont_use *dly* -dont_use *probe* -dont_use *mux* -dont_use *xor* \
    -dont_use *xnor* -dont_use *einv* -dont_use *ebuf* -dont_use *conb*

# clean up
opt_clean -purge
check -assert -mapped
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat -liberty $liberty

# write
write_verilog -noattr -noexpr $::env(RESULTS_DIR)/1_2_yosys.v
exec cp $::env(SDC_FILE) $::env(RESULTS_DIR)/1_synth.sdc
