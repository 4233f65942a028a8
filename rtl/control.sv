// -----------------------------------------------------------------------------
// control.sv   Setting decode, tuning sequence and clock gate
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module control (
  input  logic sel1,
  input  logic sel0,
  input  logic pd_n,
  input  logic tune,
  input  logic clk,
  input  logic bias_ok,
  input  logic comp,
  output logic en3,
  output logic en2,
  output logic en1,
  output logic en0,
  output logic hold,
  output logic run,
  output logic awake,
  output logic ready,
  output logic tm,
  output logic trimb7,
  output logic trimb6,
  output logic trimb5,
  output logic trimb4,
  output logic trimb3,
  output logic trimb2,
  output logic trimb1,
  output logic trimb0,
  output logic men,
  output logic rst,
  output logic az1,
  output logic az2,
  output logic ca,
  output logic cb,
  output logic pol,
  output logic intg,
  output logic thr3,
  output logic thr2,
  output logic thr1,
  output logic thr0
);

  localparam int         WAIT   = 160;
  localparam int         TRIAL  = 30;
  localparam int         WAITS  = (WAIT + TRIAL - 1) / TRIAL;
  localparam logic [7:0] UNITY  = 8'd100;
  localparam logic [3:0] SETTLE = 4'd8;

  logic       select_mid;
  logic       select_high;
  logic       tune_sampled;
  logic       tuner_reset_n;
  logic       gate_enable;
  logic       gated_clock;
  logic [4:0] period;
  logic [3:0] trial;
  logic [7:0] code;
  logic       done;
  logic       tog;
  logic [8:0] trial_bit;
  logic       settle;
  logic       last_period;
  logic       finished;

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
  assign awake = pd_n;
  assign run   = pd_n & bias_ok;
  assign hold  = ~run;

  // tuned mode
  // tune passes while the macro is not running, in power-down and during the
  // power-on reset, and is held once it runs. A supply ramp with pd_n high
  // then takes tune as well, and tm is settled before run rises, so ready
  // cannot pulse. The kit's latch is placed by hand, like the clock gate.
  sky130_fd_sc_hd__dlxtn_1 tune_latch (
    .D      (tune),
    .GATE_N (run),
    .Q      (tune_sampled)
  );

  assign tm = tune & tune_sampled & pd_n;

  // The tuner is held at reset whenever tm is low as well, so a tune pin
  // dropped during a tuning leaves no phase signal high.
  assign tuner_reset_n = tm & bias_ok;
  assign gate_enable   = tuner_reset_n & ~done;

  // ready is tm ? done : run, written so that it never pulses when bias_ok
  // rises in the tuned mode. done is low whenever tm is low.
  assign ready = done | (run & ~tm);

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (gate_enable),
    .GCLK (gated_clock)
  );

  // sequence
  // trial counts down from SETTLE + WAITS - 1 to SETTLE during the wait and 7
  // to 0 over the trials. The period counter starts so that the wait ends on
  // the wrap that leaves trial SETTLE.
  assign settle      = trial >= SETTLE;
  assign last_period = period == 5'(TRIAL - 1);
  assign finished    = last_period && trial == 4'd0;

  always_ff @(posedge gated_clock or negedge tuner_reset_n)
    if (!tuner_reset_n) begin
      period <= 5'(WAITS * TRIAL - WAIT - 1);
      trial  <= SETTLE + 4'(WAITS - 1);
      done   <= 1'b0;
      men    <= 1'b0;
    end else begin
      period <= last_period ? 5'd0 : period + 5'd1;
      done   <= finished;
      men    <= !finished;
      if (last_period)
        trial <= trial - 4'd1;
    end

  // successive approximation
  // The edge that ends a trial keeps or clears its bit and sets the next
  // one. The bits below are already clear, except at the end of the wait,
  // which clears unity.
  assign trial_bit = 9'd1 << trial;

  always_ff @(posedge gated_clock or negedge tuner_reset_n)
    if (!tuner_reset_n)
      code <= UNITY;
    else if (last_period && trial <= SETTLE)
      code <= (trial_bit[7:0] & {8{comp}}) | trial_bit[8:1]
            | (code & ~trial_bit[7:0] & {8{!settle}});

  // phase signals
  // Each register takes the value of the period that the edge starts.
  always_ff @(posedge gated_clock or negedge tuner_reset_n)
    if (!tuner_reset_n)
      {rst, az1, az2, ca, cb, pol, intg, tog} <= '0;
    else begin
      rst  <= !finished && (settle || last_period || period <= 5'd8);
      az1  <= !finished && (settle || last_period || period <= 5'd9);
      az2  <= !finished && (settle || last_period || period <= 5'd10);
      ca   <= !finished && (settle || last_period || period <= 5'd15);
      // pol falls back for the decision, so the master's current into vcm, and
      // with it vcm, is the one of the auto-zero.
      pol  <= !settle && !last_period && period >= 5'd16 && period <= 5'd26;
      cb   <= !settle && !last_period && period >= 5'd17;
      intg <= !settle && ((period >= 5'd11 && period <= 5'd15)
                       || (period >= 5'd22 && period <= 5'd26));
      tog  <= !settle && !last_period && period >= 5'd27;
    end

  // trim switches and threshold plates
  assign {trimb7, trimb6, trimb5, trimb4, trimb3, trimb2, trimb1, trimb0} = ~({8{tm}} & code);
  // The selected plates are high while the tuner runs and fall for the
  // threshold step, so the step comes after the comparator's auto-zero.
  assign {thr3, thr2, thr1, thr0} = {en3, en2, en1, en0} & {4{men & ~tog}};

endmodule
