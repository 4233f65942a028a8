// -----------------------------------------------------------------------------
// garbled.v   Netlist with a broken pin list
// -----------------------------------------------------------------------------

module garbled(a, b, y, y_n);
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
    .B(b)) (
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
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
