`timescale 1ns / 1ps

module krait_control_tb;

  localparam real PERIOD = 4.0;
  localparam real TOLERANCE = 0.01;
  localparam int  MESSAGE_LIMIT = 40;
  localparam bit [15:0] ORDER = 16'h6666;  // bit i set: interval i+1 is a reference interval

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        hi, lo;
  logic        en, pre, sel_s, sel_r, busy, done, fault;
  logic [15:0] count_s, count_r;

  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  krait_control dut (
    .clk, .rst_n, .start, .hi, .lo,
    .en, .pre, .sel_s, .sel_r, .count_s, .count_r, .busy, .done, .fault
  );

  krait_rc_stub analog (.pre, .sel_s, .sel_r, .hi, .lo);

  // REPORTING
  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGE_LIMIT)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOLERANCE) && (b - a < TOLERANCE);
  endfunction

  // OUTPUT INVARIANTS
  always @(posedge clk) begin
    #0.5;
    if (rst_n) begin
      if (pre && (sel_s || sel_r)) fail("precharge overlaps a select");
      if (sel_s && sel_r)          fail("both selects on");
      if ((pre || sel_s || sel_r) && !(en && busy)) fail("switch on outside a conversion");
      if (en != busy)              fail("en and busy differ");
      if (done && busy)            fail("done while busy");
    end
  end

  // EDGE TIMES
  real t_en_rise, t_done, t_pre_rise, t_pre_fall, t_sel_rise, t_sel_fall, t_hi, t_lo;
  bit  first_precharge, hi_taken, lo_taken, phase_r;
  int  intervals, en_rises;
  int  clock_edges, edges_at_hi, edges_at_lo;
  real worst_error;
  real edge_sum_s, edge_sum_r;
  logic [15:0] last_count_s, last_count_r;

  always @(posedge done) t_done = $realtime;

  always @(posedge en) begin
    en_rises++;
    t_en_rise = $realtime;
    first_precharge = 1'b1;
  end

  always @(posedge pre) if (rst_n) begin
    t_pre_rise = $realtime;
    if (first_precharge) begin
      if (!near(t_pre_rise - t_en_rise, 1024 * PERIOD))
        fail($sformatf("wake-up of %0.1f ns", t_pre_rise - t_en_rise));
    end else if (!near(t_pre_rise - t_sel_fall, PERIOD)) begin
      fail($sformatf("%0.1f ns off before precharge", t_pre_rise - t_sel_fall));
    end
    first_precharge = 1'b0;
  end

  always @(negedge pre) if (rst_n) begin
    t_pre_fall = $realtime;
    if (!near(t_pre_fall - t_pre_rise, 32 * PERIOD))
      fail($sformatf("precharge of %0.1f ns", t_pre_fall - t_pre_rise));
  end

  always @(posedge sel_s or posedge sel_r) if (rst_n) begin
    t_sel_rise = $realtime;
    hi_taken   = 1'b0;
    lo_taken   = 1'b0;
    #0.1;
    phase_r = sel_r;
    if (!near(t_sel_rise - t_pre_fall, PERIOD))
      fail($sformatf("%0.1f ns off before release", t_sel_rise - t_pre_fall));
    if (intervals < 16 && phase_r != ORDER[intervals])
      fail($sformatf("interval %0d selects %s", intervals + 1, phase_r ? "R" : "S"));
  end

  always @(posedge clk) clock_edges++;

  always @(posedge hi) if ((sel_s || sel_r) && !hi_taken) begin
    t_hi        = $realtime;
    edges_at_hi = clock_edges;
    hi_taken    = 1'b1;
  end

  always @(posedge lo) if ((sel_s || sel_r) && !lo_taken) begin
    t_lo        = $realtime;
    edges_at_lo = clock_edges;
    lo_taken    = 1'b1;
  end

  // INTERVAL COUNTS
  always @(negedge sel_s or negedge sel_r) if (rst_n) begin
    real  edge_count, error;
    int   increment;
    t_sel_fall = $realtime;
    #0.5;
    if (!fault) begin
      intervals++;
      edge_count = (t_lo - t_hi) / PERIOD;
      if (phase_r) begin
        increment  = count_r - last_count_r;
        edge_sum_r += edge_count;
        if (count_s != last_count_s) fail("sensor count moved in a reference interval");
      end else begin
        increment  = count_s - last_count_s;
        edge_sum_s += edge_count;
        if (count_r != last_count_r) fail("reference count moved in a sensor interval");
      end
      error = increment - edge_count;
      if (error < 0.0) error = -error;
      if (error > worst_error) worst_error = error;
      if (!hi_taken || !lo_taken || error >= 1.0)
        fail($sformatf("interval %0d counts %0d against %0.2f edge-timed", intervals, increment, edge_count));

      // Both synchronisers are two flops deep, so the count is exactly the
      // number of clock edges from HI to LO.
      if (increment != edges_at_lo - edges_at_hi)
        fail($sformatf("interval %0d counts %0d against %0d clock edges", intervals, increment,
                       edges_at_lo - edges_at_hi));
    end
    last_count_s = count_s;
    last_count_r = count_r;
  end

  // SEQUENCES
  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic clear_record;
    intervals    = 0;
    en_rises     = 0;
    worst_error  = 0.0;
    edge_sum_s   = 0.0;
    edge_sum_r   = 0.0;
    last_count_s = 16'd0;
    last_count_r = 16'd0;
  endtask

  task automatic wait_done(input int limit, output bit finished);
    int cycles = 0;
    while (!busy && cycles < 8) begin
      @(posedge clk);
      cycles++;
    end
    if (!busy) fail("start did not raise busy");
    cycles = 0;
    while (!done && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    #0.5;
    finished = done;
    if (!finished) fail($sformatf("no done within %0d cycles", limit));
  endtask

  task automatic check_idle(input bit expect_fault);
    if (pre || sel_s || sel_r) fail("switches on at the end");
    if (en || busy)            fail("en or busy high at the end");
    if (!done)                 fail("done low at the end");
    if (fault != expect_fault) fail($sformatf("fault %0b, expected %0b", fault, expect_fault));
  endtask

  task automatic set_analog(input real sensor, input real reference);
    analog.r_sensor    = sensor;
    analog.r_reference = reference;
    analog.v_floor     = 0.0;
    analog.cx_short    = 1'b0;
    analog.chatter     = 1'b0;
  endtask

  task automatic normal_conversion(input string name, input real sensor, input bit chatter,
                                   input bit start_level, input bit restart_while_busy);
    bit finished;
    logic [15:0] held_s, held_r;
    set_analog(sensor, 20e3);
    analog.chatter = chatter;
    clear_record();
    if (start_level) begin
      @(negedge clk) start = 1'b1;
    end else begin
      pulse_start();
    end

    if (restart_while_busy) begin
      repeat (500) @(posedge clk);
      pulse_start();
      repeat (1500) @(posedge clk);
      pulse_start();
    end

    wait_done(20000, finished);
    check_idle(1'b0);
    if (intervals != 16) fail($sformatf("%s: %0d intervals", name, intervals));
    if (en_rises != 1)   fail($sformatf("%s: %0d wake-ups", name, en_rises));
    if (edge_sum_s - count_s >= 8.0 || count_s - edge_sum_s >= 8.0) fail($sformatf("%s: sensor sum", name));
    if (edge_sum_r - count_r >= 8.0 || count_r - edge_sum_r >= 8.0) fail($sformatf("%s: reference sum", name));
    $display("%s: count_s = %0d count_r = %0d ratio = %0.4f worst_interval_error = %0.3f",
             name, count_s, count_r, real'(count_s) / real'(count_r), worst_error);

    // Results hold, and neither a held start nor a start taken while busy restarts.
    held_s = count_s;
    held_r = count_r;
    repeat (300) @(posedge clk);
    #0.5;
    if (busy || en_rises != 1) fail($sformatf("%s: conversion restarted", name));
    if (count_s != held_s || count_r != held_r || !done) fail($sformatf("%s: results not held", name));
    @(negedge clk) start = 1'b0;
  endtask

  typedef enum {FROM_PRECHARGE, FROM_RELEASE, FROM_LO} fault_event_t;

  task automatic fault_conversion(input string name, input fault_event_t from,
                                  input real earliest_ns, input real latest_ns);
    bit  finished;
    real elapsed;
    clear_record();
    pulse_start();
    wait_done(50000, finished);
    check_idle(1'b1);
    case (from)
      FROM_PRECHARGE: elapsed = t_done - t_pre_rise;
      FROM_LO:        elapsed = t_done - t_lo;
      default:        elapsed = t_done - t_sel_rise;
    endcase
    if (elapsed > latest_ns + TOLERANCE || elapsed < earliest_ns - TOLERANCE)
      fail($sformatf("%s: fault %0.1f ns after its event", name, elapsed));
    repeat (300) @(posedge clk);
    #0.5;
    check_idle(1'b1);
    $display("%s: fault = %0b after %0.1f ns, intervals = %0d", name, fault, elapsed, intervals);
  endtask

  // TEST SEQUENCE
  initial begin
    set_analog(10e3, 20e3);
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.5;
    if (en || pre || sel_s || sel_r || busy || done || fault || count_s != 0 || count_r != 0)
      fail("outputs not idle after reset");

    normal_conversion("sensor_10k", 10e3, 1'b0, 1'b0, 1'b1);
    normal_conversion("sensor_75k_chatter", 75e3, 1'b1, 1'b0, 1'b0);
    normal_conversion("sensor_30k_level", 30e3, 1'b0, 1'b1, 1'b0);

    set_analog(10e3, 20e3);
    analog.cx_short = 1'b1;
    fault_conversion("cx_short", FROM_PRECHARGE, 32 * PERIOD, 32 * PERIOD);

    set_analog(-1.0, 20e3);
    fault_conversion("sensor_open", FROM_RELEASE, 2048 * PERIOD, 2048 * PERIOD);

    set_analog(10e3, -1.0);
    fault_conversion("reference_open", FROM_RELEASE, 2048 * PERIOD, 2048 * PERIOD);

    set_analog(10e3, 20e3);
    analog.v_floor = 0.5;
    fault_conversion("no_lo", FROM_RELEASE, 8192 * PERIOD, 8192 * PERIOD);

    set_analog(1e3, 20e3);
    fault_conversion("short", FROM_LO, 1 * PERIOD, 3 * PERIOD);

    normal_conversion("after_faults", 10e3, 1'b0, 1'b0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
