// -----------------------------------------------------------------------------
// small_ansi.sv   Made-up RTL header in ANSI style for the port order
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module small (
  input  logic a,   // first
  input  wire  b,
  output logic y,
  output logic y_n
);
  assign y = ~(a & b);
endmodule
