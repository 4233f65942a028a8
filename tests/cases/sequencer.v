// -----------------------------------------------------------------------------
// sequencer.v   Made-up netlist with a clock gate and three kinds of flop
// -----------------------------------------------------------------------------

module sequencer (clk, enable, reset_n, d, q_reset, q_set, q_plain);
 input clk;
 input enable;
 input reset_n;
 input d;
 output q_reset;
 output q_set;
 output q_plain;

 wire gated_clock;

 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(enable),
    .GCLK(gated_clock),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 _1_ (.D(d),
    .Q(q_reset),
    .RESET_B(reset_n),
    .CLK(gated_clock));
 sky130_fd_sc_hd__dfstp_1 _2_ (.CLK(gated_clock),
    .D(q_reset),
    .SET_B(reset_n),
    .Q(q_set));
 sky130_fd_sc_hd__dfxtp_1 _3_ (.CLK(reset_n),
    .D(d),
    .Q(q_plain));
endmodule
