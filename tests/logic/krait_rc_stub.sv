// Timed real-number stand-in for the capacitor, switches and comparators.
`timescale 1ns / 1ps

module krait_rc_stub (
  input  logic pre,
  input  logic sel_s,
  input  logic sel_r,
  output logic hi,
  output logic lo
);

  // SETTINGS
  real vdd         = 1.2;
  real capacitance = 20e-12;
  real r_precharge = 500.0;
  real r_sensor    = 10e3;   // 0 shorts CX, a negative value leaves it open
  real r_reference = 20e3;   // a negative value leaves it open
  real v_floor     = 0.0;    // sensor branch returns here, not to VSS
  bit  cx_short    = 0;
  bit  chatter     = 0;      // extra comparator toggles at each crossing

  localparam real STEP = 0.1;  // ns

  real cx = 0.0;
  real target;
  real resistance;
  bit  hi_level, lo_level;

  // CAPACITOR NODE
  // Steps sit half a step off the 1 ns grid, so a comparator edge never
  // coincides with a clock edge.
  initial #(STEP / 2) forever begin
    #(STEP);
    resistance = -1.0;
    target     = 0.0;
    if (pre) begin
      resistance = r_precharge;
      target     = vdd;
    end else if (sel_s) begin
      resistance = r_sensor;
      target     = v_floor;
    end else if (sel_r) begin
      resistance = r_reference;
    end

    if (cx_short || (sel_s && r_sensor == 0.0))
      cx = 0.0;
    else if (resistance > 0.0)
      cx = target + (cx - target) * $exp(-STEP * 1e-9 / (resistance * capacitance));

    hi_level = (cx < 0.75 * vdd);
    lo_level = (cx < 0.25 * vdd);
  end

  // COMPARATORS
  // With chatter set, each output toggles three times in its first 10 ns.
  always @(hi_level) begin
    if (chatter && hi_level) begin
      hi = 1'b1; #3 hi = 1'b0; #3 hi = 1'b1; #2 hi = 1'b0; #2 hi = 1'b1;
    end else begin
      hi = hi_level;
    end
  end

  always @(lo_level) begin
    if (chatter && lo_level) begin
      lo = 1'b1; #3 lo = 1'b0; #3 lo = 1'b1; #2 lo = 1'b0; #2 lo = 1'b1;
    end else begin
      lo = lo_level;
    end
  end

endmodule
