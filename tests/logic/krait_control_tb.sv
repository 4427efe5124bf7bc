`timescale 1ns / 1fs

module krait_control_tb;

  localparam real PERIOD        = 4.0;
  localparam real TOLERANCE     = 0.01;
  localparam int  MESSAGE_LIMIT = 40;
  localparam bit [15:0] ORDER   = 16'h6666;  // bit i set: interval i+1 is a reference interval
  localparam real OPEN          = 1e15;      // ohm
  localparam real CHATTER       = 10.0;      // ns, length of the injected chatter

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        hi, lo;                       // as the control sees them
  wire         hi_model, lo_model;
  logic        en, pre, sel_s, sel_r, busy, done, fault;
  logic [1:0]  dly;
  logic [15:0] count_s, count_r;

  real vdd         = 1.2;
  real r_sensor    = 10e3;
  real r_reference = 20e3;
  real c_route     = 0.2e-12;                // on RSNS and on RREF
  real cx;

  bit  chatter = 1'b0;
  logic hi_chatter = 1'b0, lo_chatter = 1'b0;

  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  krait_control dut (
    .clk, .rst_n, .start, .hi, .lo,
    .en, .pre, .sel_s, .sel_r, .dly, .count_s, .count_r, .busy, .done, .fault
  );

  krait_model analog (
    .vdd, .en, .pre, .sel_s, .sel_r, .dly, .r_sensor, .r_reference,
    .c_sensor(c_route), .c_reference(c_route), .cx, .hi(hi_model), .lo(lo_model)
  );

  // COMPARATOR CHATTER
  // With chatter set, each output toggles three times in its first 10 ns.
  assign hi = hi_model ^ hi_chatter;
  assign lo = lo_model ^ lo_chatter;

  always @(posedge hi_model) if (chatter) begin
    #3 hi_chatter = 1'b1;
    #3 hi_chatter = 1'b0;
    #2 hi_chatter = 1'b1;
    #2 hi_chatter = 1'b0;
  end

  always @(posedge lo_model) if (chatter) begin
    #3 lo_chatter = 1'b1;
    #3 lo_chatter = 1'b0;
    #2 lo_chatter = 1'b1;
    #2 lo_chatter = 1'b0;
  end

  // SCRIPTED COMPARATORS
  // With scripted set, the model's outputs are forced: HI rises on a falling
  // clock edge soon after each release, and LO exactly scripted_counts
  // rising edges later, so each interval counts scripted_counts.
  bit scripted = 1'b0;
  int scripted_counts;

  always @(posedge sel_s or posedge sel_r) if (scripted) begin
    repeat (3) @(posedge clk);
    @(negedge clk) force hi_model = 1'b1;
    repeat (scripted_counts) @(posedge clk);
    @(negedge clk) force lo_model = 1'b1;
  end

  always @(negedge sel_s or negedge sel_r) if (scripted) begin
    force hi_model = 1'b0;
    force lo_model = 1'b0;
  end

  // REPORTING
  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGE_LIMIT)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOLERANCE) && (b - a < TOLERANCE);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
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
  real t_en_rise, t_done, t_pre_rise, t_pre_fall, t_sel_rise, t_sel_fall, t_hi, t_lo, t_clock;
  bit  first_precharge, hi_taken, lo_taken, hi_sampled, lo_sampled, phase_r;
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
      if (!near(t_pre_rise - t_en_rise, 256 * PERIOD))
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

  // RELEASE PHASES
  // The k-th sensor and reference intervals (k = interval / 2) are released
  // (5k mod 8) eighths of a period late: half a period from the falling
  // clock edge, the rest from the model's release delay at the DLY code.
  // Outside the release-delay cases the model's delays are exact eighths.
  localparam real RELEASE_0 = 1.0;  // ns, model's delay at DLY = 0

  function automatic real model_release(input int code);
    case (code)
      0:       return analog.release_0;
      1:       return analog.release_1;
      2:       return analog.release_2;
      default: return analog.release_3;
    endcase
  endfunction

  real t_dly_change;
  int  phase_expected;

  always @(dly) begin
    t_dly_change = $realtime;
    if (rst_n && (sel_s || sel_r))
      fail($sformatf("dly moved to %0d while a select is high", dly));
  end

  always @(posedge sel_s or posedge sel_r) if (rst_n) begin
    real off;
    t_sel_rise = $realtime;
    hi_taken   = 1'b0;
    lo_taken   = 1'b0;
    hi_sampled = 1'b0;
    lo_sampled = 1'b0;
    phase_expected = (5 * (intervals / 2)) % 8;
    if (t_sel_rise - t_dly_change < PERIOD - TOLERANCE)
      fail($sformatf("interval %0d: dly settled %0.1f ns before release", intervals + 1,
                     t_sel_rise - t_dly_change));
    if (dly !== phase_expected % 4)
      fail($sformatf("interval %0d: dly %0d at release, %0d expected", intervals + 1, dly,
                     phase_expected % 4));
    #0.1;
    phase_r = sel_r;
    off = (phase_expected >= 4) ? 1.5 * PERIOD : PERIOD;
    if (!near(t_sel_rise - t_pre_fall, off))
      fail($sformatf("interval %0d: %0.1f ns off before release, %0.1f ns expected", intervals + 1,
                     t_sel_rise - t_pre_fall, off));
    if (intervals < 16 && phase_r != ORDER[intervals])
      fail($sformatf("interval %0d selects %s", intervals + 1, phase_r ? "R" : "S"));
  end

  always @(posedge analog.sel_s_on or posedge analog.sel_r_on) if (rst_n) begin
    real expected;
    expected = PERIOD + ((phase_expected >= 4) ? PERIOD / 2.0 : 0.0) + model_release(phase_expected % 4);
    if (!near($realtime - t_pre_fall, expected))
      fail($sformatf("interval %0d: model switch on %0.3f ns after precharge, %0.3f ns expected",
                     intervals + 1, $realtime - t_pre_fall, expected));
  end

  // First edges of the model's own outputs, for the edge-timed interval
  always @(posedge hi_model) if ((sel_s || sel_r) && !hi_taken) begin
    t_hi     = $realtime;
    hi_taken = 1'b1;
  end

  always @(posedge lo_model) if ((sel_s || sel_r) && !lo_taken) begin
    t_lo     = $realtime;
    lo_taken = 1'b1;
  end

  // First rising clock edge that samples each input high. With chatter this
  // can be later than the first edge of the input, because a short first
  // pulse may fall between two clock edges.
  always @(posedge clk) begin
    clock_edges++;
    t_clock = $realtime;
    if (sel_s || sel_r) begin
      if (hi === 1'b1 && !hi_sampled) begin
        hi_sampled  = 1'b1;
        edges_at_hi = clock_edges;
      end
      if (lo === 1'b1 && !lo_sampled) begin
        lo_sampled  = 1'b1;
        edges_at_lo = clock_edges;
      end
    end
  end

  // INTERVAL COUNTS
  always @(negedge sel_s or negedge sel_r) if (rst_n) begin
    real edge_count, error, allowed;
    int  increment;
    t_sel_fall = $realtime;
    if (!near(t_sel_fall, t_clock))
      fail($sformatf("select fell %0.2f ns after a rising clock edge", t_sel_fall - t_clock));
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
      error = magnitude(increment - edge_count);
      if (error > worst_error) worst_error = error;

      // Chatter can move either sampled edge by up to its own length.
      allowed = chatter ? 1.0 + CHATTER / PERIOD : 1.0;
      if (!hi_taken || !lo_taken || error >= allowed)
        fail($sformatf("interval %0d counts %0d against %0.2f edge-timed", intervals, increment,
                       edge_count));

      // Both synchronisers are two flops deep, so the count is exactly the
      // number of clock edges between the edges that first sample HI and LO.
      if (!hi_sampled || !lo_sampled || increment != edges_at_lo - edges_at_hi)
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
    r_sensor    = sensor;
    r_reference = reference;
    chatter     = 1'b0;
  endtask

  task automatic check_reset_values(input string name);
    if (en !== 1'b0 || pre !== 1'b0 || sel_s !== 1'b0 || sel_r !== 1'b0 || busy !== 1'b0
        || done !== 1'b0 || fault !== 1'b0 || count_s !== 16'd0 || count_r !== 16'd0)
      fail($sformatf("%s: outputs not at their reset values", name));
  endtask

  // The eight intervals of a phase sum are released at eight evenly spread
  // phases, so the sum stays within one count of the summed edge times.
  task automatic normal_conversion(input string name, input real sensor, input bit with_chatter,
                                   input bit start_level, input bit restart_while_busy);
    bit finished;
    logic [15:0] held_s, held_r;
    set_analog(sensor, 20e3);
    chatter = with_chatter;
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
    if (!with_chatter) begin
      if (magnitude(count_s - edge_sum_s) >= 1.0)
        fail($sformatf("%s: sensor sum %0d against %0.2f edge-timed", name, count_s, edge_sum_s));
      if (magnitude(count_r - edge_sum_r) >= 1.0)
        fail($sformatf("%s: reference sum %0d against %0.2f edge-timed", name, count_r,
                       edge_sum_r));
    end
    $write("%s: count_s = %0d (%0.2f edge-timed) count_r = %0d (%0.2f)", name, count_s, edge_sum_s,
           count_r, edge_sum_r);
    $display(" count ratio = %0.5f edge ratio = %0.5f worst_interval_error = %0.3f",
             real'(count_s) / real'(count_r), edge_sum_s / edge_sum_r, worst_error);

    // Results hold, and neither a held start nor a start taken while busy restarts.
    held_s = count_s;
    held_r = count_r;
    repeat (300) @(posedge clk);
    #0.5;
    if (busy || en_rises != 1) fail($sformatf("%s: conversion restarted", name));
    if (count_s != held_s || count_r != held_r || !done) fail($sformatf("%s: results not held", name));
    @(negedge clk) start = 1'b0;
    chatter = 1'b0;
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

  // The shortest interval that counts is 8 cycles, and 7 is a shorted sensor.
  task automatic minimum_interval;
    bit finished;
    set_analog(10e3, 20e3);
    force hi_model = 1'b0;
    force lo_model = 1'b0;
    scripted        = 1'b1;
    scripted_counts = 7;
    fault_conversion("interval_7_counts", FROM_LO, 1 * PERIOD, 3 * PERIOD);
    if (intervals != 0) fail($sformatf("interval_7_counts: %0d intervals counted", intervals));

    scripted_counts = 8;
    clear_record();
    pulse_start();
    wait_done(20000, finished);
    check_idle(1'b0);
    if (intervals != 16 || count_s != 16'd64 || count_r != 16'd64)
      fail($sformatf("interval_8_counts: %0d intervals, count_s %0d, count_r %0d", intervals,
                     count_s, count_r));
    $display("interval_8_counts: fault = %0b, count_s = %0d, count_r = %0d", fault, count_s,
             count_r);
    scripted = 1'b0;
    release hi_model;
    release lo_model;
    repeat (300) @(posedge clk);
  endtask

  // A reset in the middle of the fifth interval's discharge
  task automatic reset_in_conversion;
    set_analog(10e3, 20e3);
    clear_record();
    pulse_start();
    wait (intervals == 4 && (sel_s || sel_r));
    repeat (20) @(posedge clk);
    #1 rst_n = 1'b0;
    #0.5;
    check_reset_values("reset in a conversion");
    repeat (3) @(posedge clk);
    #0.5;
    check_reset_values("reset held");
    $display("reset_in_conversion: outputs at reset values after %0d intervals", intervals);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // BOUND OF A PHASE SUM
  // The bound that the datasheet states, from the release delay at each DLY
  // code (records::phase_bound in scripts/records.tcl derives it): one count
  // plus eight times the spread of d_j - j T/8 over the codes, in periods.
  function automatic real phase_bound(input real delay_0, input real delay_1, input real delay_2,
                                      input real delay_3);
    real error_1, error_2, error_3, high, low;
    error_1 = delay_1 - delay_0 - PERIOD / 8.0;
    error_2 = delay_2 - delay_0 - 2.0 * PERIOD / 8.0;
    error_3 = delay_3 - delay_0 - 3.0 * PERIOD / 8.0;
    high = 0.0;
    low  = 0.0;
    high = (error_1 > high) ? error_1 : high;
    high = (error_2 > high) ? error_2 : high;
    high = (error_3 > high) ? error_3 : high;
    low  = (error_1 < low) ? error_1 : low;
    low  = (error_2 < low) ? error_2 : low;
    low  = (error_3 < low) ? error_3 : low;
    return 1.0 + 8.0 * (high - low) / PERIOD;
  endfunction

  // CHARACTERISED RELEASE DELAYS
  // The model takes a corner's release delays in place of exact eighths,
  // and every phase sum must stay within that corner's bound. The named
  // sensor value is the design review's example at that corner. Between its
  // jumps a sum's error falls by about 0.045 counts an ohm, and the jumps
  // come every 20 ohm or so, so the sweep steps 10 ohm.
  // The model steps 4 ns here to keep the sweep to about a minute. That moves
  // a crossing by under 10 ps, and the sums are held to the model's own edges.
  localparam real SWEEP_FIRST  = 10e3;  // ohm
  localparam real SWEEP_STEP   = 10.0;
  localparam int  SWEEP_POINTS = 201;
  localparam real SWEEP_MODEL_STEP = 4.0;  // ns

  task automatic release_corner(input string name, input real delay_0, input real delay_1,
                                input real delay_2, input real delay_3, input real named_sensor);
    bit  finished;
    real bound, sensor, error_s, error_r, worst_s, worst_r, worst_s_at, worst_r_at, step;
    int  over_one;
    step = analog.step_ns;
    analog.step_ns   = SWEEP_MODEL_STEP;
    analog.release_0 = delay_0;
    analog.release_1 = delay_1;
    analog.release_2 = delay_2;
    analog.release_3 = delay_3;
    bound    = phase_bound(delay_0, delay_1, delay_2, delay_3);
    worst_s  = 0.0;
    worst_r  = 0.0;
    over_one = 0;

    for (int point = -1; point < SWEEP_POINTS; point++) begin
      sensor = (point < 0) ? named_sensor : SWEEP_FIRST + point * SWEEP_STEP;
      set_analog(sensor, 20e3);
      clear_record();
      pulse_start();
      wait_done(20000, finished);
      check_idle(1'b0);
      if (intervals != 16)
        fail($sformatf("%s at %0.2f kOhm: %0d intervals", name, sensor / 1e3, intervals));

      error_s = count_s - edge_sum_s;
      error_r = count_r - edge_sum_r;
      if (magnitude(error_s) > bound)
        fail($sformatf("%s at %0.2f kOhm: sensor sum %0d against %0.3f edge-timed, bound %0.3f",
                       name, sensor / 1e3, count_s, edge_sum_s, bound));
      if (magnitude(error_r) > bound)
        fail($sformatf("%s at %0.2f kOhm: reference sum %0d against %0.3f edge-timed, bound %0.3f",
                       name, sensor / 1e3, count_r, edge_sum_r, bound));
      if (point < 0)
        $display("%s at %0.2f kOhm: count_s = %0d (%0.3f edge-timed) count_r = %0d (%0.3f)", name,
                 sensor / 1e3, count_s, edge_sum_s, count_r, edge_sum_r);

      if (magnitude(error_s) >= 1.0) over_one++;
      if (magnitude(error_r) >= 1.0) over_one++;
      if (magnitude(error_s) > magnitude(worst_s)) begin
        worst_s    = error_s;
        worst_s_at = sensor;
      end
      if (magnitude(error_r) > magnitude(worst_r)) begin
        worst_r    = error_r;
        worst_r_at = sensor;
      end
      repeat (10) @(posedge clk);
    end

    $display("%s: release %0.3f %0.3f %0.3f %0.3f ns, bound %0.3f counts, %0d sensor values", name,
             delay_0, delay_1, delay_2, delay_3, bound, SWEEP_POINTS + 1);
    $display("%s: worst sensor sum error %0.3f at %0.2f kOhm, worst reference sum error %0.3f at %0.2f kOhm, %0d sums off by one count or more",
             name, worst_s, worst_s_at / 1e3, worst_r, worst_r_at / 1e3, over_one);

    analog.step_ns   = step;
    analog.release_0 = RELEASE_0;
    analog.release_1 = RELEASE_0 + PERIOD / 8.0;
    analog.release_2 = RELEASE_0 + 2.0 * PERIOD / 8.0;
    analog.release_3 = RELEASE_0 + 3.0 * PERIOD / 8.0;
  endtask

  // TEST SEQUENCE
  // The model's comparators are noiseless, so every count follows its edges.
  // Its step is widened from 0.1 ns to keep the run short. It sets only
  // where a crossing is interpolated, well under 1 ps here.
  initial begin
    analog.hi_noise_10k = 0.0;
    analog.hi_noise_75k = 0.0;
    analog.lo_noise_10k = 0.0;
    analog.lo_noise_75k = 0.0;
    analog.step_ns   = 0.5;
    analog.release_0 = RELEASE_0;
    analog.release_1 = RELEASE_0 + PERIOD / 8.0;
    analog.release_2 = RELEASE_0 + 2.0 * PERIOD / 8.0;
    analog.release_3 = RELEASE_0 + 3.0 * PERIOD / 8.0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.5;
    check_reset_values("after reset");

    normal_conversion("sensor_10k", 10e3, 1'b0, 1'b0, 1'b1);
    normal_conversion("sensor_75k_chatter", 75e3, 1'b1, 1'b0, 1'b0);
    normal_conversion("sensor_30k_level", 30e3, 1'b0, 1'b1, 1'b0);
    normal_conversion("sensor_75k", 75e3, 1'b0, 1'b0, 1'b0);

    // CX held at 0 V, so HI is still high at the end of precharge
    set_analog(10e3, 20e3);
    force analog.v_cx = 0.0;
    fault_conversion("cx_short", FROM_PRECHARGE, 32 * PERIOD, 32 * PERIOD);
    release analog.v_cx;

    set_analog(OPEN, 20e3);
    fault_conversion("sensor_open", FROM_RELEASE, 2048 * PERIOD, 2048 * PERIOD);

    set_analog(10e3, OPEN);
    fault_conversion("reference_open", FROM_RELEASE, 2048 * PERIOD, 2048 * PERIOD);

    set_analog(10e3, 20e3);
    force lo_model = 1'b0;
    fault_conversion("no_lo", FROM_RELEASE, 8192 * PERIOD, 8192 * PERIOD);
    release lo_model;

    set_analog(1.0, 20e3);
    fault_conversion("sensor_short", FROM_LO, 1 * PERIOD, 3 * PERIOD);
    minimum_interval();

    reset_in_conversion();
    normal_conversion("after_reset", 10e3, 1'b0, 1'b0, 1'b0);

    // Release delays characterised on the extracted macro at slow and fast
    release_corner("release_slow", 1.850, 2.459, 3.067, 3.668, 11.17e3);
    release_corner("release_fast", 0.787, 1.176, 1.563, 1.949, 10.92e3);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
