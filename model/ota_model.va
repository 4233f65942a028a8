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
  (* type="instance" *) parameter real knee  = 1      from (0:inf);   // input level, over ref, of half the tail (V)
  (* type="instance" *) parameter real width = 0.05   from (0:inf);   // width of the tail's roll-off (V)
  (* type="instance" *) parameter real top   = 1      from (0:inf);   // output level, over ref, of half the source (V)
  (* type="instance" *) parameter real bottom = 1     from (0:inf);   // output level, under ref, of half the sink (V)
  (* type="instance" *) parameter real rounding = 0.05 from (0:inf);   // width of the output's roll-off (V)

  // small-signal parasitics
  (* type="instance" *) parameter real gout  = 0      from [0:inf);   // output conductance (S)
  (* type="instance" *) parameter real tau   = 0      from [0:inf);   // mirror pole, 1 / (2 pi f) (s)
  (* type="instance" *) parameter real cinp  = 0      from [0:inf);   // input capacitance (F)
  (* type="instance" *) parameter real cinn  = 0      from [0:inf);
  (* type="instance" *) parameter real cout  = 0      from [0:inf);   // output capacitance (F)

  real level, tail, source, sink, side;

  analog begin

    // The tail leaves saturation as the inputs rise towards vdd, so its
    // current rolls off around knee. At ref it is itail.
    level = (V(inp, ref) + V(inn, ref)) / 2;
    tail = itail * (1 + exp(-knee / width)) / (1 + exp((level - knee) / width));

    // pair, I = copy tail tanh(vd / (2 n UT)), normalised on node pole
    I(pole) <+ V(pole) - tanh(V(inp, inn) / (2 * n * $vt));
    I(pole) <+ tau * ddt(V(pole));

    // The output copies leave saturation near the rails, the PMOS one when
    // sourcing and the NMOS one when sinking. At ref both pass the full current.
    source = (1 + exp(-top / rounding)) / (1 + exp((V(out, ref) - top) / rounding));
    sink = (1 + exp(-bottom / rounding)) / (1 + exp((-V(out, ref) - bottom) / rounding));
    side = (1 + tanh(V(pole) * 20)) / 2;

    // output stage
    I(out, ref) <+ -copy * tail * V(pole) * (side * source + (1 - side) * sink);
    I(out, ref) <+ gout * V(out, ref);
    I(out, ref) <+ cout * ddt(V(out, ref));

    // input gates
    I(inp, ref) <+ cinp * ddt(V(inp, ref));
    I(inn, ref) <+ cinn * ddt(V(inn, ref));

  end

endmodule
