`timescale 1ns / 1fs

module krait_drift_tb;

  localparam real PERIOD  = 4.0;
  localparam real SUPPLY  = 1.2;
  localparam real RAMP    = 0.01;    // V across one conversion
  localparam real C_DRIFT = 1e-3;    // capacitance change across one conversion, relative
  localparam real LIMIT   = 0.01;    // %, ratio change allowed for S R R S
  localparam real SENSOR  = 10e3;

  real  vdd         = SUPPLY;
  logic en          = 1'b1;
  logic pre         = 1'b0;
  logic sel_s       = 1'b0;
  logic sel_r       = 1'b0;
  real  r_sensor    = SENSOR;
  real  r_reference = 20e3;
  real  c_route     = 0.2e-12;
  real  cx;
  logic hi, lo;
  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  krait_model analog (
    .vdd, .en, .pre, .sel_s, .sel_r, .dly(2'd0), .r_sensor, .r_reference,
    .c_sensor(c_route), .c_reference(c_route), .cx, .hi, .lo
  );

  // RAMPS
  // Updated between the model's steps, which fall on multiples of 0.1 ns.
  // The supply ramps by RAMP, or the timing capacitor by C_DRIFT, as a
  // temperature drift would move it.
  typedef enum {SUPPLY_RAMP, CAPACITOR_DRIFT} ramp_t;
  bit    ramping = 1'b0;
  ramp_t ramp_kind = SUPPLY_RAMP;
  real   ramp_start, ramp_length, c_start;

  initial begin
    #0.05;
    c_start = analog.c_x;
    forever begin
      #0.1;
      if (ramping && ramp_kind == SUPPLY_RAMP)
        vdd = SUPPLY + RAMP * ($realtime - ramp_start) / ramp_length;
      if (ramping && ramp_kind == CAPACITOR_DRIFT)
        analog.c_x = c_start * (1.0 + C_DRIFT * ($realtime - ramp_start) / ramp_length);
    end
  end

  // EDGE RECORD
  real t_hi, t_lo;
  bit  armed, hi_taken, lo_taken;

  always @(posedge hi) if (armed && !hi_taken) begin
    t_hi     = $realtime;
    hi_taken = 1'b1;
  end

  always @(posedge lo) if (armed && !lo_taken) begin
    t_lo     = $realtime;
    lo_taken = 1'b1;
  end

  // SEQUENCER
  // The control's timing: 32 cycles of precharge, one cycle off, release
  // (half a cycle late for the third and fourth interval of every four),
  // select off on the rising edge that sees LO through two flip-flops, one
  // cycle off. Order bit i set makes interval i a reference interval.
  task automatic conversion(input bit [15:0] order, input bit ramp, output real sum_s,
                            output real sum_r, output real length);
    logic lo_meta, lo_sync;
    int   cycles;
    real  t_start;
    sum_s = 0.0;
    sum_r = 0.0;
    @(posedge clk);
    t_start    = $realtime;
    ramp_start = t_start;
    ramping    = ramp;
    for (int i = 0; i < 16; i++) begin
      pre = 1'b1;
      repeat (32) @(posedge clk);
      pre = 1'b0;
      @(posedge clk);
      if (i % 4 >= 2)
        @(negedge clk);

      hi_taken = 1'b0;
      lo_taken = 1'b0;
      armed    = 1'b1;
      if (order[i])
        sel_r = 1'b1;
      else
        sel_s = 1'b1;

      lo_meta = 1'b0;
      lo_sync = 1'b0;
      cycles  = 0;
      forever begin
        @(posedge clk);
        if (lo_sync)
          break;
        lo_sync = lo_meta;
        lo_meta = lo;
        cycles++;
        if (cycles > 8192)
          $fatal(1, "drift: no LO within 8192 cycles of release in interval %0d", i + 1);
      end
      sel_s = 1'b0;
      sel_r = 1'b0;
      armed = 1'b0;
      if (!hi_taken)
        $fatal(1, "drift: no HI edge in interval %0d", i + 1);
      if (order[i])
        sum_r += t_lo - t_hi;
      else
        sum_s += t_lo - t_hi;
      length = t_lo - t_start;
      @(posedge clk);
    end
    ramping    = 1'b0;
    vdd        = SUPPLY;
    analog.c_x = c_start;
  endtask

  // RUNS
  // Each order runs once on a flat supply, which also gives the length of
  // the ramp, and once on the ramp.
  task automatic drift(input string name, input bit [15:0] order, input ramp_t kind,
                       output real change);
    real flat_s, flat_r, ramp_s, ramp_r, length, unused;
    ramp_kind = kind;
    conversion(order, 1'b0, flat_s, flat_r, length);
    ramp_length = length;
    conversion(order, 1'b1, ramp_s, ramp_r, unused);
    change = 100.0 * ((ramp_s / ramp_r) / (flat_s / flat_r) - 1.0);
    if (kind == SUPPLY_RAMP) begin
      $write("drift_ratio_change %s = %+0.5f %%", name, change);
      $display(" (flat ratio %0.6f, ramp ratio %0.6f, %0.0f mV over %0.1f ns)", flat_s / flat_r,
               ramp_s / ramp_r, 1e3 * RAMP, length);
    end else begin
      $write("capacitor_drift_ratio_change %s = %+0.5f %%", name, change);
      $display(" (flat ratio %0.6f, drift ratio %0.6f, %0.2f %% over %0.1f ns)", flat_s / flat_r,
               ramp_s / ramp_r, 100.0 * C_DRIFT, length);
    end
  endtask

  // Both intervals shorten while the thresholds rise under a falling CX, by
  // their own time constant times the supply's relative slope. No order of
  // the intervals cancels this term.
  task automatic threshold_estimate(input real length);
    real slope, tau_s, tau_r;
    slope = RAMP / length / SUPPLY;
    tau_s = (SENSOR + analog.r_switch_s) * analog.c_x * 1e9;
    tau_r = (r_reference + analog.r_switch_r) * analog.c_x * 1e9;
    $display("drift_threshold_estimate = %+0.5f %% (both orders)", 100.0 * slope * (tau_r - tau_s));
  endtask

  // Noiseless comparators, so the intervals move with the drift alone
  initial begin
    real srrs, srsr;
    analog.hi_noise_10k = 0.0;
    analog.hi_noise_75k = 0.0;
    analog.lo_noise_10k = 0.0;
    analog.lo_noise_75k = 0.0;
    repeat (10) @(posedge clk);
    drift("S R R S", 16'h6666, SUPPLY_RAMP, srrs);
    drift("S R S R", 16'hAAAA, SUPPLY_RAMP, srsr);
    threshold_estimate(ramp_length);
    $display("drift_srrs_limit = %s (S R R S within %0.2f %%: %+0.5f %%)",
             (srrs < LIMIT && srrs > -LIMIT) ? "met" : "missed", LIMIT, srrs);

    // A drift common to both resistors is where the order counts: the
    // sensor set's mean time leads the reference set's in S R S R.
    drift("S R R S", 16'h6666, CAPACITOR_DRIFT, srrs);
    drift("S R S R", 16'hAAAA, CAPACITOR_DRIFT, srsr);
    $finish;
  end

endmodule
