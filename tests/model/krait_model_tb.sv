`timescale 1ns / 1fs

module krait_model_tb;

  localparam real GAP          = 4.0;     // ns, every switch off before a release
  localparam real PRECHARGE    = 200.0;   // ns, about 30 precharge time constants
  localparam real EXACT        = 1e-5;    // relative, interval against its closed form
  localparam real EDGE         = 2e-3;    // ns, an edge against its expected time
  localparam int  JITTER_RUNS  = 400;
  localparam real RMS_TOLERANCE = 0.15;   // relative, about 4 sigma of an rms over 400 samples

  real  vdd         = 1.2;
  logic en          = 1'b0;
  logic pre         = 1'b0;
  logic sel_s       = 1'b0;
  logic sel_r       = 1'b0;
  logic [1:0] dly   = 2'd0;
  real  r_sensor    = 10e3;
  real  r_reference = 20e3;
  real  c_sensor    = 0.0;
  real  c_reference = 0.0;
  real  cx;
  logic hi, lo;

  krait_model analog (
    .vdd, .en, .pre, .sel_s, .sel_r, .dly, .r_sensor, .r_reference, .c_sensor, .c_reference,
    .cx, .hi, .lo
  );

  int failures = 0;

  // REPORTING
  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance, input string unit);
    real error;
    error = value - expected;
    $display("%-26s %14.6f %s, expected %14.6f, error %10.3e", name, value, unit, expected, error);
    if (error > tolerance || -error > tolerance)
      fail($sformatf("%s: %0.6f %s against %0.6f, tolerance %0.3g", name, value, unit, expected,
                     tolerance));
  endtask

  task automatic check_relative(input string name, input real value, input real expected,
                                input real tolerance, input string unit);
    check(name, value, expected, tolerance * (expected > 0.0 ? expected : -expected), unit);
  endtask

  // EDGE RECORD
  // First HI and LO edge after each release
  real t_release, t_hi, t_lo, v_release;
  bit  armed, hi_taken, lo_taken;
  int  edges_while_disabled;

  always @(posedge hi) if (armed && !hi_taken) begin
    t_hi     = $realtime;
    hi_taken = 1'b1;
  end

  always @(posedge lo) if (armed && !lo_taken) begin
    t_lo     = $realtime;
    lo_taken = 1'b1;
  end

  always @(hi or lo) if (!en) edges_while_disabled++;

  // STIMULUS
  task automatic precharge(input real length);
    pre = 1'b1;
    #(length);
    pre = 1'b0;
    #(GAP);
  endtask

  // Releases one side and holds it until LO or the limit.
  task automatic discharge(input bit reference_side, input real limit);
    hi_taken  = 1'b0;
    lo_taken  = 1'b0;
    armed     = 1'b1;
    v_release = cx;
    t_release = $realtime;
    if (reference_side)
      sel_r = 1'b1;
    else
      sel_s = 1'b1;
    while (!lo_taken && $realtime - t_release < limit)
      #1;
    #1;
    sel_s = 1'b0;
    sel_r = 1'b0;
    armed = 1'b0;
    if (!hi_taken || !lo_taken)
      fail($sformatf("no %s edge within %0.0f ns of release", hi_taken ? "LO" : "HI", limit));
  endtask

  // One interval, HI to LO, in ns
  task automatic interval(input bit reference_side, input real resistance, output real length);
    if (reference_side)
      r_reference = resistance;
    else
      r_sensor = resistance;
    precharge(PRECHARGE);
    discharge(reference_side, 10.0 * tau(resistance));
    length = t_lo - t_hi;
  endtask

  // EXPECTED VALUES
  function automatic real tau(input real resistance);
    return (resistance + analog.r_switch_s) * analog.c_x * 1e9;
  endfunction

  // Crossing of k VDD on a plain RC discharge, from the release
  function automatic real crossing(input real resistance, input real k);
    return tau(resistance) * $ln(v_release / (k * vdd));
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // A comparator with offset b and fixed delay a has d = a + b / s against a
  // ramp of slope s, through (s10, d10) and (s75, d75). Its edge on an RC
  // discharge comes a after CX crosses k VDD - b.
  function automatic real trip(input real resistance, input real k, input real d10,
                               input real s10, input real d75, input real s75);
    real offset, fixed;
    offset = (d10 - d75) / (1.0 / s10 - 1.0 / s75);
    fixed  = d10 - offset / s10;
    return tau(resistance) * $ln(v_release / (k * vdd - offset)) + fixed;
  endfunction

  // SETTINGS
  // Plain RC: no idle capacitance, no leakage, no noise, equal constant delays.
  task automatic set_plain;
    analog.c_x          = 20.4e-12;
    analog.r_precharge  = 330.0;
    analog.r_switch_s   = 16.0;
    analog.r_switch_r   = 16.0;
    analog.release_0    = 0.0;
    analog.release_1    = 0.0;
    analog.release_2    = 0.0;
    analog.release_3    = 0.0;
    dly                 = 2'd0;
    analog.c_idle       = 0.0;
    analog.i_leak       = 0.0;
    analog.k_hi         = 0.75;
    analog.k_lo         = 0.25;
    analog.hi_delay_10k = 5.0;
    analog.hi_slope_10k = 4.5e-3;
    analog.hi_delay_75k = 5.0;
    analog.hi_slope_75k = 0.6e-3;
    analog.lo_delay_10k = 5.0;
    analog.lo_slope_10k = 1.5e-3;
    analog.lo_delay_75k = 5.0;
    analog.lo_slope_75k = 0.2e-3;
    analog.hi_noise_10k = 0.0;
    analog.hi_noise_75k = 0.0;
    analog.lo_noise_10k = 0.0;
    analog.lo_noise_75k = 0.0;
    analog.step_ns      = 0.1;
    analog.seed         = 1;
    vdd                 = 1.2;
    en                  = 1'b1;
    r_sensor            = 10e3;
    r_reference         = 20e3;
    c_sensor            = 0.0;
    c_reference         = 0.0;
    precharge(PRECHARGE);
  endtask

  // Distinct delay laws for the two comparators, so a swap shows.
  task automatic set_characterised;
    analog.hi_delay_10k = 5.0;
    analog.hi_slope_10k = 4.5e-3;
    analog.hi_delay_75k = 9.0;
    analog.hi_slope_75k = 0.6e-3;
    analog.lo_delay_10k = 6.0;
    analog.lo_slope_10k = 1.5e-3;
    analog.lo_delay_75k = 11.0;
    analog.lo_slope_75k = 0.2e-3;
  endtask

  // PARAMETER FILE
  task automatic check_parameter(input string name, input real value, input real expected);
    if (magnitude(value - expected) > 1e-9 * magnitude(expected))
      fail($sformatf("parameter file: %s is %g, the file gives %g", name, value, expected));
  endtask

  task automatic check_parameter_file;
    string path;
    int    failures_before;
    failures_before = failures;
    if (!$value$plusargs("krait_parameters=%s", path)) begin
      fail("parameter file: no +krait_parameters given");
      return;
    end
    check_parameter("c_x",          analog.c_x,          19.5e-12);
    check_parameter("r_precharge",  analog.r_precharge,  410.0);
    check_parameter("r_switch_s",   analog.r_switch_s,   22.0);
    check_parameter("r_switch_r",   analog.r_switch_r,   23.5);
    check_parameter("release_0",    analog.release_0,    0.9);
    check_parameter("release_1",    analog.release_1,    1.42);
    check_parameter("release_2",    analog.release_2,    1.95);
    check_parameter("release_3",    analog.release_3,    2.47);
    check_parameter("c_idle",       analog.c_idle,       70e-15);
    check_parameter("i_leak",       analog.i_leak,       3e-9);
    check_parameter("k_hi",         analog.k_hi,         0.74);
    check_parameter("k_lo",         analog.k_lo,         0.26);
    check_parameter("hi_delay_10k", analog.hi_delay_10k, 5.5);
    check_parameter("hi_slope_10k", analog.hi_slope_10k, 4.4e-3);
    check_parameter("hi_delay_75k", analog.hi_delay_75k, 9.5);
    check_parameter("hi_slope_75k", analog.hi_slope_75k, 0.55e-3);
    check_parameter("lo_delay_10k", analog.lo_delay_10k, 5.7);
    check_parameter("lo_slope_10k", analog.lo_slope_10k, 1.45e-3);
    check_parameter("lo_delay_75k", analog.lo_delay_75k, 9.9);
    check_parameter("lo_slope_75k", analog.lo_slope_75k, 0.18e-3);
    check_parameter("hi_noise_10k", analog.hi_noise_10k, 0.45e-3);
    check_parameter("hi_noise_75k", analog.hi_noise_75k, 0.4e-3);
    check_parameter("lo_noise_10k", analog.lo_noise_10k, 0.28e-3);
    check_parameter("lo_noise_75k", analog.lo_noise_75k, 0.25e-3);
    check_parameter("step_ns",      analog.step_ns,      0.2);
    check_parameter("seed",         analog.seed,         7);
    $display("%-26s %0d of 26 values taken from %s", "parameter_file",
             26 - (failures - failures_before), path);
  endtask

  // INTERVALS
  task automatic check_intervals;
    real length;
    set_plain();
    interval(1'b0, 10e3, length);
    check_relative("interval_sensor_10k", length, tau(10e3) * $ln(3.0), EXACT, "ns");
    interval(1'b0, 75e3, length);
    check_relative("interval_sensor_75k", length, tau(75e3) * $ln(3.0), EXACT, "ns");
    interval(1'b1, 20e3, length);
    check_relative("interval_reference_20k", length, tau(20e3) * $ln(3.0), EXACT, "ns");

    analog.k_hi = 0.7;
    analog.k_lo = 0.2;
    precharge(PRECHARGE);
    interval(1'b0, 10e3, length);
    check_relative("interval_thresholds_0.7_0.2", length, tau(10e3) * $ln(3.5), EXACT, "ns");
  endtask

  // The leakage current lifts the end point of the discharge to -I R.
  task automatic check_leakage;
    real length, offset;
    set_plain();
    analog.i_leak = 1e-6;
    interval(1'b0, 75e3, length);
    offset = analog.i_leak * (75e3 + analog.r_switch_s);
    check_relative("leakage_1uA_75k", length,
                   tau(75e3) * $ln((0.75 * vdd + offset) / (0.25 * vdd + offset)), EXACT, "ns");
    analog.i_leak = 5e-6;
    interval(1'b0, 10e3, length);
    offset = analog.i_leak * (10e3 + analog.r_switch_s);
    check_relative("leakage_5uA_10k", length,
                   tau(10e3) * $ln((0.75 * vdd + offset) / (0.25 * vdd + offset)), EXACT, "ns");
  endtask

  // COMPARATOR DELAY
  task automatic check_delays;
    real resistances[3];
    real length;
    resistances = '{10e3, 30e3, 75e3};
    set_plain();
    set_characterised();
    foreach (resistances[i]) begin
      interval(1'b0, resistances[i], length);
      check($sformatf("hi_edge_%0dk", int'(resistances[i] / 1e3)), t_hi - t_release,
            trip(resistances[i], 0.75, 5.0, 4.5e-3, 9.0, 0.6e-3), EDGE, "ns");
      check($sformatf("lo_edge_%0dk", int'(resistances[i] / 1e3)), t_lo - t_release,
            trip(resistances[i], 0.25, 6.0, 1.5e-3, 11.0, 0.2e-3), EDGE, "ns");
    end

    // A negative delay at the slow slope is an early trip
    analog.hi_delay_75k = -7.5;
    interval(1'b0, 75e3, length);
    check("hi_edge_75k_early", t_hi - t_release, trip(75e3, 0.75, 5.0, 4.5e-3, -7.5, 0.6e-3),
          EDGE, "ns");
    set_characterised();
  endtask

  // SELECT SWITCHES
  // Each channel has its own switch resistance, and each DLY code its own
  // release delay. A release is timed by the switch turning on, so the HI
  // edge moves by the delay and the interval does not.
  task automatic check_switches;
    real length, delays[4];
    set_plain();
    analog.r_switch_s = 16.0;
    analog.r_switch_r = 40.0;
    interval(1'b1, 20e3, length);
    check_relative("interval_reference_40ohm", length, (20e3 + 40.0) * analog.c_x * 1e9 * $ln(3.0),
                   EXACT, "ns");
    interval(1'b0, 20e3, length);
    check_relative("interval_sensor_16ohm", length, (20e3 + 16.0) * analog.c_x * 1e9 * $ln(3.0),
                   EXACT, "ns");

    r_sensor    = 10e3;
    r_reference = 10e3;
    delays = '{0.9, 1.42, 1.95, 2.47};
    analog.release_0 = delays[0];
    analog.release_1 = delays[1];
    analog.release_2 = delays[2];
    analog.release_3 = delays[3];
    for (int code = 0; code < 4; code++) begin
      dly = code;
      precharge(PRECHARGE);
      discharge(code % 2, 10.0 * tau(10e3));
      check($sformatf("release_dly%0d_%s", code, (code % 2) ? "r" : "s"), t_hi - t_release,
            (code % 2 ? (10e3 + 40.0) * analog.c_x * 1e9 : tau(10e3)) * $ln(v_release / (0.75 * vdd))
            + 5.0 + delays[code], EDGE, "ns");
    end

    // A select that falls inside its release delay never turns on.
    dly = 2'd3;
    precharge(PRECHARGE);
    sel_s = 1'b1;
    #(delays[3] / 2.0);
    sel_s = 1'b0;
    #(10.0);
    if (analog.sel_s_on || cx < 0.99 * vdd)
      fail($sformatf("select pulse shorter than its release delay: switch %b, CX %0.4f V",
                     analog.sel_s_on, cx));
    dly = 2'd0;
    set_plain();
  endtask

  // ROUTE CAPACITANCE
  // Unequal capacitance on RSNS and RREF moves the ratio by about
  // -(c_sensor - c_reference) / C, in either order.
  task automatic route_ratio(input real sensor_route, input real reference_route, output real ratio);
    real length_s, length_r;
    c_sensor    = sensor_route;
    c_reference = reference_route;
    interval(1'b0, 10e3, length_s);
    interval(1'b1, 20e3, length_r);
    ratio = length_s / length_r;
  endtask

  task automatic check_routes;
    real equal, sensor_high, reference_high, expected;
    set_plain();
    analog.c_idle = 50e-15;
    route_ratio(0.2e-12, 0.2e-12, equal);
    route_ratio(0.4e-12, 0.2e-12, sensor_high);
    route_ratio(0.2e-12, 0.4e-12, reference_high);
    expected = -100.0 * 0.2e-12 / analog.c_x;
    check_relative("routes_rsns_0.2pF_more", 100.0 * (sensor_high / equal - 1.0), expected, 0.2, "%");
    check_relative("routes_rref_0.2pF_more", 100.0 * (reference_high / equal - 1.0), -expected, 0.2,
                   "%");
    set_plain();
  endtask

  // PRECHARGE
  // CX is emptied through a small resistor, and the precharge starts on the
  // model's step grid, so every sample lands just after a step. With a
  // shorted sensor, its idle end charges with CX and adds its capacitance.
  task automatic precharge_from_empty(input string name, input real idle_resistance,
                                      input real idle_capacitance);
    real samples[5];
    real t_start, time_constant;
    samples = '{2.0, 5.0, 10.0, 20.0, 40.0};
    set_plain();
    r_sensor = 100.0;
    sel_s    = 1'b1;
    #100;
    sel_s    = 1'b0;
    r_sensor = idle_resistance;
    c_sensor = idle_capacitance;
    #(GAP);
    #($ceil($realtime) + 1.0 - $realtime);
    time_constant = analog.r_precharge * (analog.c_x + idle_capacitance) * 1e9;
    t_start = $realtime;
    pre = 1'b1;
    foreach (samples[i]) begin
      #(t_start + samples[i] + 0.05 - $realtime);
      check($sformatf("%s_%0.0fns", name, samples[i]), cx,
            vdd * (1.0 - $exp(-samples[i] / time_constant)), 1e-3, "V");
    end
    pre      = 1'b0;
    r_sensor = 10e3;
    c_sensor = 0.0;
  endtask

  task automatic check_precharge;
    precharge_from_empty("precharge", 10e3, 0.0);
    precharge_from_empty("precharge_sensor_1ohm", 1.0, 0.5e-12);
  endtask

  // IDLE BRANCH
  // The ratio error from the idle end's capacitance against the same runs
  // without it. The first-order law is only a guide, so sign and size
  // within a factor of 2 are held. The reference interval is taken with the
  // same sensor, because the sensor is the idle branch there.
  task automatic idle_ratio_error(input real sensor, output real error);
    real plain_sensor, plain_reference, loaded_sensor, loaded_reference;
    analog.c_idle = 0.0;
    c_sensor      = 0.0;
    c_reference   = 0.0;
    interval(1'b0, sensor, plain_sensor);
    interval(1'b1, 20e3, plain_reference);

    analog.c_idle = 0.05e-12;
    c_sensor      = 0.5e-12;
    c_reference   = 0.5e-12;
    interval(1'b0, sensor, loaded_sensor);
    interval(1'b1, 20e3, loaded_reference);
    error = 100.0 * ((loaded_sensor / loaded_reference) / (plain_sensor / plain_reference) - 1.0);
  endtask

  task automatic check_idle_branch;
    real measured, predicted, capacitance;
    set_plain();
    capacitance = 0.55e-12;
    idle_ratio_error(10e3, measured);
    predicted = 100.0 * $pow(capacitance / analog.c_x, 2.0) * (20e3 / 10e3 - 10e3 / 20e3);
    check_idle_figure("idle_branch_10k", measured, predicted);
    idle_ratio_error(75e3, measured);
    predicted = 100.0 * $pow(capacitance / analog.c_x, 2.0) * (20e3 / 75e3 - 75e3 / 20e3);
    check_idle_figure("idle_branch_75k", measured, predicted);
    analog.c_idle = 0.0;
    c_sensor      = 0.0;
    c_reference   = 0.0;
  endtask

  task automatic check_idle_figure(input string name, input real measured, input real predicted);
    $display("%-26s %14.6f %%, (Cp/C)^2 (Rref/Rs - Rs/Rref) gives %0.6f %%", name, measured,
             predicted);
    if (measured / predicted < 0.5 || measured / predicted > 2.0)
      fail($sformatf("%s: ratio error %0.4f %% against %0.4f %% from the first-order law", name,
                     measured, predicted));
  endtask

  // SUPPLY
  // With the supply moved between precharge and release, each edge must
  // follow the new thresholds and not the old ones.
  task automatic check_supply;
    real supplies[2];
    real length;
    supplies = '{1.08, 1.32};
    set_plain();
    foreach (supplies[i]) begin
      vdd = supplies[i];
      interval(1'b0, 10e3, length);
      check($sformatf("hi_edge_at_%0.2fV", vdd), t_hi - t_release, crossing(10e3, 0.75) + 5.0,
            EDGE, "ns");
      check($sformatf("lo_edge_at_%0.2fV", vdd), t_lo - t_release, crossing(10e3, 0.25) + 5.0,
            EDGE, "ns");
    end

    vdd = 1.2;
    precharge(PRECHARGE);
    vdd = 1.32;
    #(GAP);
    discharge(1'b0, 2000.0);
    check("hi_edge_after_supply_step", t_hi - t_release, crossing(10e3, 0.75) + 5.0, EDGE, "ns");
    check("lo_edge_after_supply_step", t_lo - t_release, crossing(10e3, 0.25) + 5.0, EDGE, "ns");
    if (v_release < 1.19)
      fail($sformatf("supply step: CX was %0.4f V at release, not held at 1.2 V", v_release));
    vdd = 1.2;
  endtask

  // ENABLE
  task automatic check_enable;
    int edges;
    set_plain();
    en = 1'b0;
    edges_while_disabled = 0;
    precharge(PRECHARGE);
    sel_s = 1'b1;
    #2000;
    sel_s = 1'b0;
    edges = edges_while_disabled;
    if (edges != 0 || hi !== 1'b0 || lo !== 1'b0)
      fail($sformatf("enable low: %0d output edges, hi %b, lo %b", edges, hi, lo));
    en = 1'b1;
    #0.01;
    if (hi !== 1'b1 || lo !== 1'b1)
      fail($sformatf("enable high with CX at %0.3f V: hi %b, lo %b", cx, hi, lo));
    en = 1'b0;
    #0.01;
    if (hi !== 1'b0 || lo !== 1'b0)
      fail($sformatf("enable low again: hi %b, lo %b", hi, lo));
    $display("%-26s %0d output edges over a conversion interval with enable low", "enable", edges);
    en = 1'b1;
  endtask

  // NOISE
  // Fast intervals (1 kOhm) give many crossings. Each edge is compared with
  // the noiseless crossing plus the constant delay.
  real jitter_hi[JITTER_RUNS];
  real jitter_lo[JITTER_RUNS];
  real resistances[2] = '{1e3, 4e3};

  // The seed is set with CX precharged, so every run draws the same
  // sequence of crossings from it: one falling and one rising each.
  task automatic noisy_intervals(input int count, input int seed);
    precharge(PRECHARGE);
    analog.seed = seed;
    for (int i = 0; i < count; i++) begin
      discharge(1'b0, 10.0 * tau(r_sensor));
      jitter_hi[i] = t_hi - t_release - crossing(r_sensor, 0.75) - 5.0;
      jitter_lo[i] = t_lo - t_release - crossing(r_sensor, 0.25) - 5.0;
      precharge(PRECHARGE / 2.0);
    end
  endtask

  task automatic check_seed;
    real first_hi[10], first_lo[10];
    int  same, moved;
    set_plain();
    r_sensor            = 1e3;
    analog.hi_noise_10k = 3e-3;
    analog.hi_noise_75k = 3e-3;
    analog.lo_noise_10k = 3e-3;
    analog.lo_noise_75k = 3e-3;
    noisy_intervals(10, 11);
    for (int i = 0; i < 10; i++) begin
      first_hi[i] = jitter_hi[i];
      first_lo[i] = jitter_lo[i];
    end

    noisy_intervals(10, 11);
    same = 0;
    for (int i = 0; i < 10; i++)
      if (magnitude(jitter_hi[i] - first_hi[i]) < 1e-5 && magnitude(jitter_lo[i] - first_lo[i]) < 1e-5)
        same++;

    noisy_intervals(10, 12);
    moved = 0;
    for (int i = 0; i < 10; i++)
      if (magnitude(jitter_hi[i] - first_hi[i]) > 1e-3 || magnitude(jitter_lo[i] - first_lo[i]) > 1e-3)
        moved++;

    $display("%-26s %0d of 10 intervals repeat with seed 11, %0d of 10 move with seed 12",
             "seed", same, moved);
    if (same != 10)
      fail($sformatf("seed: %0d of 10 intervals repeat with the same seed", same));
    if (moved != 10)
      fail($sformatf("seed: only %0d of 10 intervals move with another seed", moved));
  endtask

  // Closed form of the noise law, a power law of the slope through its two points
  function automatic real noise_law(input real slope, input real n10, input real s10,
                                    input real n75, input real s75);
    return n10 * (n75 / n10) ** ($ln(slope / s10) / $ln(s75 / s10));
  endfunction

  task automatic check_jitter_side(input string name, input real k, input real expected);
    real sum, squares, mean, rms;
    sum     = 0.0;
    squares = 0.0;
    for (int i = 0; i < JITTER_RUNS; i++) begin
      sum     += (k > 0.5) ? jitter_hi[i] : jitter_lo[i];
      squares += (k > 0.5) ? jitter_hi[i] ** 2 : jitter_lo[i] ** 2;
    end
    mean = sum / JITTER_RUNS;
    rms  = $sqrt(squares / JITTER_RUNS);
    check_relative($sformatf("%s_jitter_rms", name), rms, expected, RMS_TOLERANCE, "ns");
    if (magnitude(mean) > 4.0 * expected / $sqrt(JITTER_RUNS))
      fail($sformatf("%s jitter: mean %0.4f ns over %0d crossings", name, mean, JITTER_RUNS));
  endtask

  // The characterised points bracket the slopes at 1 and 4 kOhm, with HI's
  // noise falling and LO's rising towards the slower slope, so a constant
  // noise or a swapped side misses by more than the tolerance. The step
  // only sets where a crossing is interpolated (about 1 ps at 1 kOhm), so it
  // is widened here to keep the run short.
  task automatic check_jitter;
    real slope;
    set_plain();
    analog.hi_slope_10k = 60e-3;
    analog.hi_slope_75k = 6e-3;
    analog.hi_noise_10k = 6e-3;
    analog.hi_noise_75k = 2e-3;
    analog.lo_slope_10k = 20e-3;
    analog.lo_slope_75k = 2e-3;
    analog.lo_noise_10k = 3e-3;
    analog.lo_noise_75k = 4.5e-3;
    analog.step_ns      = 0.5;
    foreach (resistances[j]) begin
      r_sensor = resistances[j];
      noisy_intervals(JITTER_RUNS, 21 + j);
      slope = 0.75 * vdd / tau(r_sensor);
      check_jitter_side($sformatf("hi_%0.0fk", r_sensor / 1e3), 0.75,
                        noise_law(slope, 6e-3, 60e-3, 2e-3, 6e-3) / slope);
      slope = 0.25 * vdd / tau(r_sensor);
      check_jitter_side($sformatf("lo_%0.0fk", r_sensor / 1e3), 0.25,
                        noise_law(slope, 3e-3, 20e-3, 4.5e-3, 2e-3) / slope);
    end
    set_plain();
  endtask

  // TEST SEQUENCE
  initial begin
    #1;
    check_parameter_file();
    check_intervals();
    check_leakage();
    check_delays();
    check_switches();
    check_routes();
    check_precharge();
    check_idle_branch();
    check_supply();
    check_enable();
    check_seed();
    check_jitter();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "testbench did not finish");
  end

endmodule
