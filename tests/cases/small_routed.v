// -----------------------------------------------------------------------------
// small_routed.v   Three-cell netlist with the ports reordered by routing
// -----------------------------------------------------------------------------

module small (y_n,
    y,
    b,
    a);
 output y_n;
 output y;
 input b;
 input a;

 wire _0_;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(a),
    .B(b),
    .Y(_0_));
 sky130_fd_sc_hd__inv_1 _2_ (.A(_0_),
    .Y(y));
 sky130_fd_sc_hd__o21ai_1 \u3.gate  (.A1(a),
    .A2(_0_),
    .B1(b),
    .Y(y_n));
endmodule
