// -----------------------------------------------------------------------------
// control.sv   Cutoff select and power-down decode
// -----------------------------------------------------------------------------

module control (
  input  logic sel1,
  input  logic sel0,
  input  logic pd_n,
  output logic en3,
  output logic en2,
  output logic en1,
  output logic en0,
  output logic hold,
  output logic run
);

  logic select_mid;
  logic select_high;

  // cutoff decode
  assign select_mid  = ~sel1 & sel0;
  assign select_high = sel1;

  // Every enable is an AND with pd_n so that a low pd_n forces a 0 even
  // while sel1 or sel0 is still unknown.
  assign en3 = pd_n & select_high;
  assign en2 = pd_n & select_mid;
  assign en1 = pd_n & ~select_mid;
  assign en0 = pd_n & select_mid;

  // power-down
  assign hold = ~pd_n;
  assign run  = pd_n;

endmodule
