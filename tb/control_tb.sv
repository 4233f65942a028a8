// -----------------------------------------------------------------------------
// control_tb.sv   Self-checking testbench for control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module control_tb;

  localparam realtime    HALF    = 488.28125;
  localparam realtime    PERIOD  = 2 * HALF;
  localparam realtime    SETTLE  = 10;
  localparam realtime    SAMPLE  = 100;
  localparam int         WAIT    = 160;
  localparam int         TRIAL   = 30;
  localparam int         LENGTH  = WAIT + 8 * TRIAL;
  localparam int         AFTER   = 40;
  localparam int         PRINTED = 30;
  localparam logic [7:0] UNITY   = 8'd100;

  logic sel1, sel0, pd_n, tune, clk, bias_ok, comp;
  wire  en3, en2, en1, en0, hold, run, awake, ready, tm;
  wire  trimb7, trimb6, trimb5, trimb4, trimb3, trimb2, trimb1, trimb0;
  wire  men, rst, az1, az2, ca, cb, pol, intg, thr3, thr2, thr1, thr0;

  int      failures    = 0;
  int      unknowns    = 0;
  bit      watch       = 0;
  bit      clock_on    = 1;
  int      gated_edges = 0;
  realtime men_rise;
  realtime ready_rise;

  control dut (.*);

  wire [28:0] outputs = {en3, en2, en1, en0, hold, run, awake, ready, tm,
                         trimb7, trimb6, trimb5, trimb4, trimb3, trimb2, trimb1, trimb0,
                         men, rst, az1, az2, ca, cb, pol, intg, thr3, thr2, thr1, thr0};
  wire [7:0]  applied = ~{trimb7, trimb6, trimb5, trimb4, trimb3, trimb2, trimb1, trimb0};

  // ---------------------------------------------------------------------------
  // Clock and gated clock
  // ---------------------------------------------------------------------------

  initial clk = 1'b0;
  always begin
    #HALF;
    clk = clock_on ? ~clk : 1'b0;
  end

  // The gate's own output is counted, so an edge that reaches no flop counts too.
  always @(posedge dut.clock_gate.GCLK)
    gated_edges++;

  // Tuning length, from the outputs themselves
  always @(posedge men)
    men_rise = $realtime;
  always @(posedge ready)
    ready_rise = $realtime;

  // ---------------------------------------------------------------------------
  // Expected outputs
  // ---------------------------------------------------------------------------

  // {rst, az1, az2, ca, cb, pol, intg, tog} in period k of a trial
  function automatic logic [7:0] trial_phases(int k);
    if (k <= 9)  return 8'b1111_0000;
    if (k == 10) return 8'b0111_0000;
    if (k == 11) return 8'b0011_0000;
    if (k <= 16) return 8'b0001_0010;
    if (k == 17) return 8'b0000_0100;
    if (k <= 22) return 8'b0000_1100;
    if (k <= 27) return 8'b0000_1110;
    return 8'b0000_1001;
  endfunction

  function automatic logic [3:0] enables(logic pd_n, logic sel1, logic sel0);
    if (pd_n !== 1'b1)
      return 4'b0000;
    case ({sel1, sel0})
      2'b00:   return 4'b0010;
      2'b01:   return 4'b0101;
      default: return 4'b1010;
    endcase
  endfunction

  // Every output from the pins and the state of the sequence
  function automatic logic [28:0] expected(logic tuned, logic [7:0] code, logic on,
                                           logic [7:0] phases, logic finished);
    logic [3:0] enable  = enables(pd_n, sel1, sel0);
    logic       running = pd_n & bias_ok;
    logic       tog     = phases[0];
    return {enable, ~running, running, pd_n, tuned ? finished : running, tuned,
            ~(code & {8{tuned}}), on, phases[7:1], enable & {4{on & ~tog}}};
  endfunction

  function automatic logic [28:0] idle(logic tuned);
    return expected(tuned, UNITY, 1'b0, 8'b0, 1'b0);
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  function automatic void fail(string text);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0t: %s", $time, text);
  endfunction

  task automatic check(string where, logic [28:0] wanted);
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= PRINTED)
        $display("UNKNOWN at %0t, %s: outputs = %b", $time, where, outputs);
    end
    if (outputs !== wanted)
      fail($sformatf("%s: en hold run awake ready tm = %b %b, trimb = %b, men phases thr = %b %b, expected %b %b, %b, %b %b",
                     where, outputs[28:25], outputs[24:20], outputs[19:12], outputs[11:4], outputs[3:0],
                     wanted[28:25], wanted[24:20], wanted[19:12], wanted[11:4], wanted[3:0]));
  endtask

  task automatic check_gated_edges(string where, int wanted);
    if (gated_edges != wanted)
      fail($sformatf("%s: %0d gated clock edges, expected %0d", where, gated_edges, wanted));
  endtask

  // Outputs stay idle for a number of clock periods while the gate stays shut
  task automatic hold_idle(string where, logic tuned, int periods);
    gated_edges = 0;
    repeat (periods) begin
      #PERIOD;
      check(where, idle(tuned));
    end
    check_gated_edges(where, 0);
  endtask

  // Inputs change in the low phase, so the gate passes the next rising edge
  task automatic low_phase();
    @(negedge clk);
    #SAMPLE;
  endtask

  // ---------------------------------------------------------------------------
  // Tuning against a comparator model
  // ---------------------------------------------------------------------------
  // The threshold sits half a step above the target code, so the comparator
  // reports gm too high (comp = 1) while the applied code is at most the
  // target. It gives the opposite answer outside the last period, where the real
  // comparator has not settled, so a decision taken at another edge is wrong.
  // The schedule is counted here from the clock, starting at the first rising
  // edge after the call.

  task automatic tuning(string where, logic [7:0] target, int stop = -1);
    logic [7:0] phases, code;
    logic on, finished, decision;
    int trial, k, periods;

    gated_edges = 0;
    comp = 1'b0;
    for (int edge_index = 0; edge_index <= LENGTH; edge_index++) begin
      @(posedge clk);
      #SAMPLE;

      k = -1;
      on = 1'b1;
      finished = 1'b0;
      if (edge_index < WAIT) begin
        phases = 8'b1111_0000;
        code   = UNITY;
      end else if (edge_index < LENGTH) begin
        trial  = 7 - (edge_index - WAIT) / TRIAL;
        k      = (edge_index - WAIT) % TRIAL;
        phases = trial_phases(k);
        code   = (target & ~((9'd2 << trial) - 9'd1)) | (8'd1 << trial);
      end else begin
        phases   = 8'b0;
        code     = target;
        on       = 1'b0;
        finished = 1'b1;
      end
      check($sformatf("%s, target %0d, edge %0d", where, target, edge_index),
            expected(1'b1, code, on, phases, finished));

      if (edge_index == stop)
        return;

      decision = applied <= target;
      comp = k == TRIAL - 1 ? decision : ~decision;
    end
    periods = $rtoi((ready_rise - men_rise) / PERIOD + 0.5);
    if (periods != LENGTH)
      fail($sformatf("%s: %0d periods from men to ready, expected %0d", where, periods, LENGTH));
    check_gated_edges($sformatf("%s, target %0d, during tuning", where, target), LENGTH + 1);
    if (applied !== target)
      fail($sformatf("%s: code %0d, target %0d", where, applied, target));

    // after done
    gated_edges = 0;
    repeat (AFTER) begin
      @(posedge clk);
      #SAMPLE;
      check($sformatf("%s, target %0d, after done", where, target),
            expected(1'b1, target, 1'b0, 8'b0, 1'b1));
    end
    check_gated_edges($sformatf("%s, target %0d, after done", where, target), 0);
    $display("%s: target %0d, code %0d, %0d periods from men to ready", where, target, applied,
             periods);
  endtask

  // Power-down, then a wake with the bias starting later
  task automatic wake(logic [1:0] setting, logic tune_value);
    low_phase();
    pd_n    = 1'b0;
    bias_ok = 1'b0;
    #PERIOD;
    {sel1, sel0} = setting;
    tune = tune_value;
    #PERIOD;
    pd_n = 1'b1;
    #(10 * PERIOD);
    check("bias starting", idle(tune_value));
    low_phase();
    bias_ok = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Decode
  // ---------------------------------------------------------------------------

  task automatic apply(logic pd_n_value, logic bias_value, logic sel1_value, logic sel0_value);
    pd_n    = pd_n_value;
    bias_ok = bias_value;
    sel1    = sel1_value;
    sel0    = sel0_value;
    #SETTLE;
    check($sformatf("pd_n=%b bias_ok=%b sel=%b%b", pd_n_value, bias_value, sel1_value, sel0_value),
          idle(1'b0));
  endtask

  // unknown watch
  // Every change of an output is checked while the watch is on, so a glitch
  // to x between the sampled points is counted as well.
  always @(outputs) begin
    if (watch && $isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= PRINTED)
        $display("UNKNOWN at %0t: outputs = %b", $time, outputs);
    end
  end

  logic levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // power-down reset with unknown pins
    pd_n    = 1'b0;
    sel1    = 1'bx;
    sel0    = 1'bx;
    tune    = 1'bx;
    bias_ok = 1'bx;
    comp    = 1'bx;
    #(3 * PERIOD);
    watch = 1;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN after settling: outputs = %b", outputs);
    end
    foreach (levels[i])
      foreach (levels[j])
        foreach (levels[m]) begin
          tune = levels[m];
          apply(1'b0, levels[(i + j) % 4], levels[i], levels[j]);
        end
    watch = 0;

    // table walk, tune low
    tune = 1'b0;
    comp = 1'b0;
    for (int code = 0; code < 16; code++)
      apply(code[3], code[2], code[1], code[0]);

    // power-down entry and exit from every setting
    for (int code = 0; code < 4; code++) begin
      apply(1'b1, 1'b1, code[1], code[0]);
      apply(1'b0, 1'b1, code[1], code[0]);
      apply(1'b0, 1'b1, 1'bx, 1'bx);
      apply(1'b1, 1'b1, code[1], code[0]);
    end

    // untrimmed mode with the clock running
    wake(2'b01, 1'b0);
    hold_idle("tune low", 1'b0, 300);
    low_phase();
    tune = 1'b1;
    hold_idle("tune raised while running", 1'b0, 20);

    // tuned mode with no clock
    low_phase();
    pd_n     = 1'b0;
    bias_ok  = 1'b0;
    clock_on = 0;
    #PERIOD;
    tune = 1'b1;
    #PERIOD;
    pd_n = 1'b1;
    #(10 * PERIOD);
    bias_ok = 1'b1;
    hold_idle("no clock", 1'b1, 200);
    clock_on = 1;
    tuning("clock started", 8'd100);

    // whole tunings
    wake(2'b00, 1'b1);
    tuning("4 kHz", 8'd0);
    wake(2'b10, 1'b1);
    tuning("20 kHz", 8'd255);
    wake(2'b11, 1'b1);
    tuning("20 kHz, code 11", 8'd37);
    wake(2'b01, 1'b1);
    tuning("10 kHz", 8'd201);

    // supply ramp with pd_n high
    low_phase();
    bias_ok = 1'b0;
    #SETTLE;
    check("supply ramp", idle(1'b1));
    hold_idle("supply ramp", 1'b1, 20);
    low_phase();
    bias_ok = 1'b1;
    tuning("after supply ramp", 8'd128);

    // power-down during a tuning, with the bias left running
    wake(2'b10, 1'b1);
    tuning("before power-down", 8'd201, 120);
    low_phase();
    pd_n = 1'b0;
    #SETTLE;
    check("power-down in a tuning", idle(1'b0));
    hold_idle("power-down in a tuning", 1'b0, 20);
    pd_n = 1'b1;
    #SETTLE;
    check("wake after power-down in a tuning", idle(1'b1));
    tuning("after power-down", 8'd55);

    // bias lost during a tuning
    wake(2'b00, 1'b1);
    tuning("before bias lost", 8'd127, 70);
    low_phase();
    bias_ok = 1'b0;
    #SETTLE;
    check("bias lost in a tuning", idle(1'b1));
    hold_idle("bias lost in a tuning", 1'b1, 20);
    low_phase();
    bias_ok = 1'b1;
    tuning("after bias lost", 8'd254);

    // tune dropped during a tuning
    wake(2'b01, 1'b1);
    tuning("before tune dropped", 8'd1, 200);
    low_phase();
    tune = 1'b0;
    #SETTLE;
    check("tune dropped in a tuning", idle(1'b0));
    hold_idle("tune dropped in a tuning", 1'b0, 20);
    low_phase();
    tune = 1'b1;
    tuning("tune raised again", 8'd1);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
