`timescale 1ns / 1ps

module krait_control_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        hi = 1'b0;
  logic        lo = 1'b0;
  logic        en, pre, sel_s, sel_r, busy, done, fault;
  logic [1:0]  dly;
  logic [15:0] count_s, count_r;

  krait_control dut (
    .clk, .rst_n, .start, .hi, .lo,
    .en, .pre, .sel_s, .sel_r, .dly, .count_s, .count_r, .busy, .done, .fault
  );

  bit [9:0] unknown;  // one bit an output port

  task automatic sample(input string when);
    logic [9:0] seen;
    seen = {$isunknown(en), $isunknown(pre), $isunknown(sel_s), $isunknown(sel_r), $isunknown(dly),
            $isunknown(count_s), $isunknown(count_r), $isunknown(busy), $isunknown(done),
            $isunknown(fault)};
    if (seen != 0)
      $display("unknown at %s: en pre sel_s sel_r dly count_s count_r busy done fault = %b", when,
               seen);
    unknown |= seen;
  endtask

  // The reset is asynchronous, so the outputs must be defined before any
  // clock edge.
  initial begin
    #1 rst_n = 1'b0;
    #1 sample("reset asserted, no clock");

    repeat (4) begin
      #2 clk = 1'b1;
      #2 clk = 1'b0;
    end
    sample("reset held, clocked");

    rst_n = 1'b1;
    repeat (8) begin
      #2 clk = 1'b1;
      #2 clk = 1'b0;
    end
    sample("reset released, inputs idle");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
