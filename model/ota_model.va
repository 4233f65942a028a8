// -----------------------------------------------------------------------------
// ota_model.va   Weak-inversion symmetrical OTA, behavioural
// -----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ota_model(inp, inn, out, ref);

  inout inp, inn, out, ref;
  electrical inp, inn, out, ref;
  electrical pole;

  // Large-signal parameters, from the OTA bench at the same corner and setting
  (* type="instance" *) parameter real itail = 10e-9  from (0:inf);   // tail current (A)
  (* type="instance" *) parameter real copy  = 0.5    from (0:inf);   // output copy ratio
  (* type="instance" *) parameter real n     = 1.3    from (0:inf);   // slope factor of the pair

  // small-signal parasitics
  (* type="instance" *) parameter real gout  = 0      from [0:inf);   // output conductance (S)
  (* type="instance" *) parameter real tau   = 0      from [0:inf);   // mirror pole, 1 / (2 pi f) (s)
  (* type="instance" *) parameter real cinp  = 0      from [0:inf);   // input capacitance (F)
  (* type="instance" *) parameter real cinn  = 0      from [0:inf);
  (* type="instance" *) parameter real cout  = 0      from [0:inf);   // output capacitance (F)

  analog begin

    // pair, I = copy itail tanh(vd / (2 n UT)), normalised on node pole
    I(pole) <+ V(pole) - tanh(V(inp, inn) / (2 * n * $vt));
    I(pole) <+ tau * ddt(V(pole));

    // output stage
    I(out, ref) <+ -copy * itail * V(pole);
    I(out, ref) <+ gout * V(out, ref);
    I(out, ref) <+ cout * ddt(V(out, ref));

    // input gates
    I(inp, ref) <+ cinp * ddt(V(inp, ref));
    I(inn, ref) <+ cinn * ddt(V(inn, ref));

  end

endmodule
