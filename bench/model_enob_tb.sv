// Conversions of the control logic around the timed model over a sweep of sensor values.
`timescale 1ns / 1fs

module model_enob_tb;

  localparam real PERIOD = 4.0;
  localparam real ROUTE  = 5.0;      // each pin route (ohm)
  localparam real CPIN   = 0.2e-12;  // both ends of an RSNS or RREF route (F)
  localparam real RREF   = 20e3;

  real  vdd = 1.2;
  real  r_sensor = 10e3 + 2.0 * ROUTE, r_reference = RREF + 2.0 * ROUTE;
  real  c_sensor = CPIN, c_reference = CPIN;
  real  cx;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic en, pre, sel_s, sel_r, hi, lo, busy, done, fault;
  logic [1:0]  dly;
  logic [15:0] count_s, count_r;

  always #(PERIOD / 2) clk = ~clk;

  krait_control control (
    .clk, .rst_n, .start, .hi, .lo,
    .en, .pre, .sel_s, .sel_r, .dly, .count_s, .count_r, .busy, .done, .fault
  );

  krait_model model (
    .vdd, .en, .pre, .sel_s, .sel_r, .dly, .r_sensor, .r_reference, .c_sensor, .c_reference,
    .cx, .hi, .lo
  );

  // SWEEP
  // Sensor values are spaced evenly from first to last. Each conversion is
  // started on a falling clock edge, and its record is written at DONE.
  initial begin
    real    first, last, rsens, t_start;
    integer points, handle;
    string  path;
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("first=%f", first)
        || !$value$plusargs("last=%f", last) || !$value$plusargs("points=%d", points)
        || !$value$plusargs("records=%s", path))
      $fatal(1, "model_enob_tb: +vdd= +first= +last= +points= +records= are needed");
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "model_enob_tb: cannot write %s", path);
    $fdisplay(handle, "rsens_ohm,count_s,count_r,conversion_us");

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    for (int index = 0; index < points; index++) begin
      rsens = first + (last - first) * index / (points - 1);
      r_sensor = rsens + 2.0 * ROUTE;
      @(negedge clk) start = 1'b1;
      t_start = $realtime;
      @(negedge clk) start = 1'b0;
      @(posedge done);
      #(PERIOD / 4);
      if (fault)
        $fatal(1, "model_enob_tb: FAULT at %0.1f ohm", rsens);
      $fdisplay(handle, "%0.3f,%0d,%0d,%0.4f", rsens, count_s, count_r,
                ($realtime - t_start) * 1e-3);
      repeat (8) @(posedge clk);
    end
    $fclose(handle);
    $display("conversions = %0d", points);
    $finish;
  end

endmodule
