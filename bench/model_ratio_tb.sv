// Ratio bench of the timed model, with the transistor ratio bench's timing.
`timescale 1ns / 1fs

module model_ratio_tb;

  // TIMING
  localparam real TSETTLE = 20.0;
  localparam real TPRE  = 128.0;
  localparam real TOFF  = 4.0;
  localparam real ROUTE = 5.0;     // each pin route (ohm)

  real  vdd = 1.2;
  real  rsens = 10e3, rref = 20e3;
  real  r_sensor, r_reference;
  real  c_sensor, c_reference;     // both ends of the RSNS and the RREF route (F)
  real  cx;
  logic en = 1'b1, pre = 1'b0, sel_s = 1'b0, sel_r = 1'b0;
  logic hi, lo;

  krait_model model (
    .vdd, .en, .pre, .sel_s, .sel_r, .dly(2'd0), .r_sensor, .r_reference, .c_sensor, .c_reference,
    .cx, .hi, .lo
  );

  // One interval: precharge, one cycle off, release until a set length.
  task automatic interval(input bit sensor, input real length, output real interval_ns);
    real t_hi = -1.0, t_lo = -1.0;
    pre = 1'b1;
    #(TPRE) pre = 1'b0;
    #(TOFF);
    if (sensor) sel_s = 1'b1; else sel_r = 1'b1;
    fork
      begin
        @(posedge hi) t_hi = $realtime;
        @(posedge lo) t_lo = $realtime;
      end
      #(length);
    join
    sel_s = 1'b0;
    sel_r = 1'b0;
    #(TOFF);
    if (t_hi < 0.0 || t_lo < t_hi)
      $fatal(1, "model_ratio_tb: no HI and LO edge in the %s interval", sensor ? "sensor" : "reference");
    interval_ns = t_lo - t_hi;
  endtask

  initial begin
    real interval_s, interval_r, error_signed_pct;
    if (!$value$plusargs("rsens=%f", rsens))
      $fatal(1, "model_ratio_tb: +rsens= is missing");
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "model_ratio_tb: +vdd= is missing");
    if (!$value$plusargs("c_sensor=%f", c_sensor) || !$value$plusargs("c_reference=%f", c_reference))
      $fatal(1, "model_ratio_tb: +c_sensor= and +c_reference= are needed");
    r_sensor    = rsens + 2.0 * ROUTE;
    r_reference = rref + 2.0 * ROUTE;

    #(TSETTLE);
    interval(1'b1, 1.6 * rsens * 20e-3 + 150.0, interval_s);
    interval(1'b0, 1.6 * rref * 20e-3 + 150.0, interval_r);
    error_signed_pct = (interval_s / interval_r / (rsens / rref) - 1.0) * 100.0;
    $display("interval_s_ns = %0.6f", interval_s);
    $display("interval_r_ns = %0.6f", interval_r);
    $display("error_signed_pct = %0.6f", error_signed_pct);
    $finish;
  end

endmodule
