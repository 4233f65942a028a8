// -----------------------------------------------------------------------------
// unknown_cell.v   Netlist with a cell missing from the kit
// -----------------------------------------------------------------------------

module unknown_cell(a, b, y, y_n);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output y_n;
  wire y_n;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_9 _2_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__o21ai_1 \u3.gate  (
    .A1(a),
    .A2(_0_),
    .B1(b),
    .Y(y_n)
  );
endmodule
