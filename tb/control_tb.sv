// -----------------------------------------------------------------------------
// control_tb.sv   Self-checking testbench for control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module control_tb;

  localparam int SETTLE = 10;

  logic sel1, sel0, pd_n;
  wire  en3, en2, en1, en0, hold, run;

  int failures = 0;
  int unknowns = 0;
  bit watch    = 0;

  control dut (
    .sel1 (sel1),
    .sel0 (sel0),
    .pd_n (pd_n),
    .en3  (en3),
    .en2  (en2),
    .en1  (en1),
    .en0  (en0),
    .hold (hold),
    .run  (run)
  );

  wire [5:0] outputs = {en3, en2, en1, en0, hold, run};

  // expected outputs
  function automatic logic [5:0] expected(logic pd_n, logic sel1, logic sel0);
    if (pd_n !== 1'b1)
      return 6'b0000_10;
    case ({sel1, sel0})
      2'b00:   return 6'b0010_01;
      2'b01:   return 6'b0101_01;
      default: return 6'b1010_01;
    endcase
  endfunction

  task automatic apply(logic pd_n_value, logic sel1_value, logic sel0_value);
    pd_n = pd_n_value;
    sel1 = sel1_value;
    sel0 = sel0_value;
    #SETTLE;
    if (outputs !== expected(pd_n_value, sel1_value, sel0_value)) begin
      failures++;
      $display("FAIL pd_n=%b sel=%b%b: en3..en0 hold run = %b, expected %b",
               pd_n_value, sel1_value, sel0_value, outputs,
               expected(pd_n_value, sel1_value, sel0_value));
    end
  endtask

  // unknown watch
  // Every change of an output is checked while the watch is on, so a glitch
  // to x between the sampled points is counted as well.
  always @(outputs) begin
    if (watch && $isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN at %0t: en3..en0 hold run = %b", $time, outputs);
    end
  end

  logic levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};

  initial begin
    // power-down reset with unknown select
    pd_n = 1'b0;
    sel1 = 1'bx;
    sel0 = 1'bx;
    #SETTLE;
    watch = 1;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN after settling: en3..en0 hold run = %b", outputs);
    end
    foreach (levels[i])
      foreach (levels[j])
        apply(1'b0, levels[i], levels[j]);
    watch = 0;

    // table walk
    for (int code = 0; code < 8; code++)
      apply(code[2], code[1], code[0]);

    // power-down entry and exit from every code
    for (int code = 0; code < 4; code++) begin
      apply(1'b1, code[1], code[0]);
      apply(1'b0, code[1], code[0]);
      apply(1'b0, 1'bx, 1'bx);
      apply(1'b1, code[1], code[0]);
    end

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
