// Timed real-number model of the krait readout macro.
`timescale 1ns / 1fs

module krait_model (
  input  real  vdd,
  input  logic en,
  input  logic pre,
  input  logic sel_s,
  input  logic sel_r,
  input  logic [1:0] dly,
  input  real  r_sensor,     // CX to RSNS, routes included (ohm)
  input  real  r_reference,  // CX to RREF, routes included (ohm)
  input  real  c_sensor,     // outside capacitance on RSNS (F)
  input  real  c_reference,  // outside capacitance on RREF (F)
  output real  cx,
  output logic hi,
  output logic lo
);

  // PARAMETERS
  // The typical corner's characterisation (the `model` and `enob` benches at
  // tt, extracted core). A characterisation run passes its own with
  // +krait_parameters=FILE, one "name value" pair a line.
  real c_x            = 20.52e-12; // capacitance on CX, comparator inputs included (F)
  real r_precharge    = 224.8;     // precharge gate (ohm)
  real r_switch_s     = 17.57;     // sensor select switch, port to VSS (ohm)
  real r_switch_r     = 17.57;     // reference select switch (ohm)
  real release_0      = 1.141;     // select rise to switch on, at each DLY code (ns)
  real release_1      = 1.590;
  real release_2      = 2.040;
  real release_3      = 2.485;
  real c_idle         = 51.4e-15;  // the macro's own capacitance on RSNS and RREF (F)
  real i_leak         = 0.145e-9;  // drawn from CX with every switch off (A)
  real k_hi           = 0.7475;    // HI threshold over VDD
  real k_lo           = 0.2518;    // LO threshold over VDD
  real hi_delay_10k   = 5.637;     // delay at the 10 kOhm slope (ns)
  real hi_slope_10k   = 4.307e-3;  // CX slope at 0.75 VDD, 10 kOhm (V/ns)
  real hi_delay_75k   = 12.51;
  real hi_slope_75k   = 0.5758e-3;
  real lo_delay_10k   = 5.243;
  real lo_slope_10k   = 1.450e-3;
  real lo_delay_75k   = 8.302;
  real lo_slope_75k   = 0.1934e-3;
  real hi_noise_10k   = 0.444e-3;  // comparator input noise, rms, at the 10 kOhm slope (V)
  real hi_noise_75k   = 0.369e-3;
  real lo_noise_10k   = 0.250e-3;
  real lo_noise_75k   = 0.213e-3;
  real step_ns        = 0.1;       // integration step (ns)
  integer seed        = 1;

  task automatic load_parameters;
    string  path, name;
    integer handle, found;
    real    value;
    if (!$value$plusargs("krait_parameters=%s", path))
      return;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "krait_model: cannot open %s", path);
    while (!$feof(handle)) begin
      found = $fscanf(handle, "%s %f\n", name, value);
      if (found != 2)
        $fatal(1, "krait_model: unreadable line in %s", path);
      if (name == "c_x") c_x = value;
      else if (name == "r_precharge") r_precharge = value;
      else if (name == "r_switch_s") r_switch_s = value;
      else if (name == "r_switch_r") r_switch_r = value;
      else if (name == "release_0") release_0 = value;
      else if (name == "release_1") release_1 = value;
      else if (name == "release_2") release_2 = value;
      else if (name == "release_3") release_3 = value;
      else if (name == "c_idle") c_idle = value;
      else if (name == "i_leak") i_leak = value;
      else if (name == "k_hi") k_hi = value;
      else if (name == "k_lo") k_lo = value;
      else if (name == "hi_delay_10k") hi_delay_10k = value;
      else if (name == "hi_slope_10k") hi_slope_10k = value;
      else if (name == "hi_delay_75k") hi_delay_75k = value;
      else if (name == "hi_slope_75k") hi_slope_75k = value;
      else if (name == "lo_delay_10k") lo_delay_10k = value;
      else if (name == "lo_slope_10k") lo_slope_10k = value;
      else if (name == "lo_delay_75k") lo_delay_75k = value;
      else if (name == "lo_slope_75k") lo_slope_75k = value;
      else if (name == "hi_noise_10k") hi_noise_10k = value;
      else if (name == "hi_noise_75k") hi_noise_75k = value;
      else if (name == "lo_noise_10k") lo_noise_10k = value;
      else if (name == "lo_noise_75k") lo_noise_75k = value;
      else if (name == "step_ns") step_ns = value;
      else if (name == "seed") seed = integer'(value);
      else $fatal(1, "krait_model: unknown parameter %s in %s", name, path);
    end
    $fclose(handle);
  endtask

  // COMPARATOR DELAY
  // Each comparator trips where CX crosses its threshold less an input
  // offset, and its output follows a fixed delay later. Against a ramp of
  // slope s that is a delay d = fixed + offset / s, and the two are solved
  // from the delays characterised at the 10 and 75 kOhm slopes. A positive
  // offset trips late on a falling CX. A large negative one trips before the
  // threshold is reached, as at the fast corner with the 75 kOhm slope.
  function automatic real offset_v(input real d10, input real s10, input real d75,
                                   input real s75);
    return (d10 - d75) / (1.0 / s10 - 1.0 / s75);
  endfunction

  function automatic real fixed_ns(input real d10, input real s10, input real d75,
                                   input real s75);
    return d10 - offset_v(d10, s10, d75, s75) / s10;
  endfunction

  // COMPARATOR NOISE
  // The rms input noise is a power law of the slope through the two
  // characterised points, held at the nearer one outside them, since a
  // precharge edge is far steeper than any discharge. It becomes a timing
  // jitter of noise over slope at the crossing.
  function automatic real noise_at(input real slope, input real n10, input real s10,
                                   input real n75, input real s75);
    real position;
    if (n10 <= 0.0 && n75 <= 0.0)
      return 0.0;
    if (n10 <= 0.0 || n75 <= 0.0)
      $fatal(1, "krait_model: comparator noise of %g and %g V cannot follow a power law", n10, n75);
    position = $ln(slope / s10) / $ln(s75 / s10);
    if (position < 0.0)
      position = 0.0;
    if (position > 1.0)
      position = 1.0;
    return n10 * $exp(position * $ln(n75 / n10));
  endfunction

  function automatic real jitter_ns(input logic high, input real slope);
    real noise;
    if (slope < 1e-9)
      slope = 1e-9;
    if (high)
      noise = noise_at(slope, hi_noise_10k, hi_slope_10k, hi_noise_75k, hi_slope_75k);
    else
      noise = noise_at(slope, lo_noise_10k, lo_slope_10k, lo_noise_75k, lo_slope_75k);
    if (noise <= 0.0)
      return 0.0;
    return noise / slope * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // NODES
  // CX and the bottom ends of both resistors. The selected bottom end sits
  // on the switch resistance, whose time constant with its node capacitance
  // is picoseconds, so it is taken as a divider. The idle one floats and
  // follows CX through its resistor (the idle branch).
  real v_cx = 0.0;
  real v_s  = 0.0;
  real v_r  = 0.0;

  function automatic real conductance(input real resistance);
    return 1.0 / ((resistance > 1e-3) ? resistance : 1e-3);
  endfunction

  // One step of each node towards its local target, exactly exponential for
  // the node's own conductance.
  function automatic real settle(input real v, input real target, input real g, input real c,
                                 input real h);
    return target + (v - target) * $exp(-h * g / c);
  endfunction

  // Switch states over the step being taken. They are copied from the
  // ports only after the step up to the port's change.
  logic pre_on = 1'b0, sel_s_on = 1'b0, sel_r_on = 1'b0;

  // With one resistor selected, CX and the idle end form a linear pair
  // with constant coefficients over the step, which is solved exactly:
  // x(t + h) = x_end + exp(A h) (x(t) - x_end), from the eigenvalues of A.
  task automatic step_pair(inout real v, inout real u, input real g_ground, input real drive,
                           input real g_idle, input real c_far, input real h);
    real a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, v_end, u_end, dv, du;
    if (c_far < 1e-18)
      c_far = 1e-18;
    a11   = -(g_ground + g_idle) / c_x;
    a12   = g_idle / c_x;
    a21   = g_idle / c_far;
    a22   = -g_idle / c_far;
    trace = a11 + a22;
    det   = a11 * a22 - a12 * a21;
    root  = $sqrt(trace * trace / 4.0 - det);
    l1    = trace / 2.0 + root;
    l2    = trace / 2.0 - root;
    e1    = $exp(l1 * h);
    e2    = $exp(l2 * h);

    // Both nodes end where the drive and the ground path leave them
    v_end = drive / g_ground;
    u_end = v_end;
    dv    = v - v_end;
    du    = u - u_end;
    v = v_end + (e1 * ((a11 - l2) * dv + a12 * du) - e2 * ((a11 - l1) * dv + a12 * du)) / (l1 - l2);
    u = u_end + (e1 * (a21 * dv + (a22 - l2) * du) - e2 * (a21 * dv + (a22 - l1) * du)) / (l1 - l2);
  endtask

  task automatic step(input real h);
    real g_pre, g_s, g_r, g_sel, g_total, drive, seconds;
    seconds = h * 1e-9;
    g_pre   = pre_on ? 1.0 / r_precharge : 0.0;
    g_s     = conductance(r_sensor);
    g_r     = conductance(r_reference);
    drive   = g_pre * vdd - i_leak;

    if (sel_s_on != sel_r_on) begin
      // Discharge
      if (sel_s_on)
        step_pair(v_cx, v_r, g_pre + 1.0 / (1.0 / g_s + r_switch_s), drive, g_r,
                  c_idle + c_reference, seconds);
      else
        step_pair(v_cx, v_s, g_pre + 1.0 / (1.0 / g_r + r_switch_r), drive, g_s,
                  c_idle + c_sensor, seconds);
    end else begin
      // Precharge, gaps and faults
      if (!sel_s_on && !sel_r_on) begin
        // The idle end on the smaller resistor is solved with CX as a pair,
        // and the other is settled first and held over the step. A shorted
        // resistor's end held over a step would slow the precharge to a time
        // constant of about step_ns times r_precharge over the resistor.
        if (g_s >= g_r) begin
          v_r = settle(v_r, v_cx, g_r, c_idle + c_reference, seconds);
          step_pair(v_cx, v_s, g_pre + g_r, drive + g_r * v_r, g_s, c_idle + c_sensor, seconds);
        end else begin
          v_s = settle(v_s, v_cx, g_s, c_idle + c_sensor, seconds);
          step_pair(v_cx, v_r, g_pre + g_s, drive + g_s * v_s, g_r, c_idle + c_reference, seconds);
        end
      end else begin
        g_sel   = 1.0 / (1.0 / g_s + r_switch_s) + 1.0 / (1.0 / g_r + r_switch_r);
        g_total = g_pre + g_sel;
        v_cx    = settle(v_cx, drive / g_total, g_total, c_x, seconds);
      end
    end

    // Selected ends on the switch
    if (sel_s_on)
      v_s = v_cx * r_switch_s / (r_switch_s + 1.0 / g_s);
    if (sel_r_on)
      v_r = v_cx * r_switch_r / (r_switch_r + 1.0 / g_r);

    cx = v_cx;
  endtask

  // CROSSINGS
  // The crossing instant is interpolated inside the step, and the output
  // moves one comparator delay later. HI is high while CX is below the HI
  // threshold, LO while it is below the LO threshold.
  real hi_last, lo_last;  // CX less each trip level, at the last step

  function automatic real hi_level_v;
    return k_hi * vdd - offset_v(hi_delay_10k, hi_slope_10k, hi_delay_75k, hi_slope_75k);
  endfunction

  function automatic real lo_level_v;
    return k_lo * vdd - offset_v(lo_delay_10k, lo_slope_10k, lo_delay_75k, lo_slope_75k);
  endfunction

  // Output edge of a crossing inside the last step, from now: the
  // interpolated crossing, the fixed delay and the jitter.
  function automatic real edge_after(input logic high, input real last, input real now,
                                     input real h, input real fixed);
    real fraction, slope;
    fraction = last / (last - now);
    slope    = ((last > now) ? last - now : now - last) / h;
    return (fraction - 1.0) * h + fixed + jitter_ns(high, slope);
  endfunction

  task automatic compare(input real h);
    real hi_now, lo_now;
    hi_now = v_cx - hi_level_v();
    lo_now = v_cx - lo_level_v();
    if ((hi_last >= 0.0) != (hi_now >= 0.0))
      schedule_hi(hi_now < 0.0, edge_after(1'b1, hi_last, hi_now, h,
                  fixed_ns(hi_delay_10k, hi_slope_10k, hi_delay_75k, hi_slope_75k)));
    if ((lo_last >= 0.0) != (lo_now >= 0.0))
      schedule_lo(lo_now < 0.0, edge_after(1'b0, lo_last, lo_now, h,
                  fixed_ns(lo_delay_10k, lo_slope_10k, lo_delay_75k, lo_slope_75k)));
    hi_last = hi_now;
    lo_last = lo_now;
  endtask

  logic hi_level = 1'b0, lo_level = 1'b0;

  task automatic schedule_hi(input logic level, input real delay);
    hi_level <= #((delay > 0.0) ? delay : 0.0) level;
  endtask

  task automatic schedule_lo(input logic level, input real delay);
    lo_level <= #((delay > 0.0) ? delay : 0.0) level;
  endtask

  // The comparators need their bias, so both outputs are low while EN is.
  assign hi = en & hi_level;
  assign lo = en & lo_level;

  // TIME STEPS
  // Steps are taken every step_ns, and also at each switch edge, so a
  // release is never rounded to the step grid.
  real t_last = 0.0;

  task automatic advance;
    real h;
    h = $realtime - t_last;
    if (h > 0.0) begin
      step(h);
      compare(h);
      t_last = $realtime;
    end
  endtask

  // SWITCH EDGES
  // A select switch turns on its release delay after its input rises, at
  // the delay of the DLY code then applied, and turns off at once.
  function automatic real release_delay(input logic [1:0] code);
    if ($isunknown(code))
      $fatal(1, "krait_model: DLY is unknown at a release");
    case (code)
      2'd0:    return release_0;
      2'd1:    return release_1;
      2'd2:    return release_2;
      default: return release_3;
    endcase
  endfunction

  always @(pre) begin
    advance();
    pre_on = pre;
  end

  always @(posedge sel_s) begin
    #(release_delay(dly));
    if (sel_s === 1'b1) begin
      advance();
      sel_s_on = 1'b1;
    end
  end

  always @(posedge sel_r) begin
    #(release_delay(dly));
    if (sel_r === 1'b1) begin
      advance();
      sel_r_on = 1'b1;
    end
  end

  always @(negedge sel_s) begin
    advance();
    sel_s_on = 1'b0;
  end

  always @(negedge sel_r) begin
    advance();
    sel_r_on = 1'b0;
  end

  initial begin
    load_parameters();
    cx       = v_cx;
    hi_last  = v_cx - hi_level_v();
    lo_last  = v_cx - lo_level_v();
    hi_level = (hi_last < 0.0);
    lo_level = (lo_last < 0.0);
    forever begin
      #(step_ns);
      advance();
    end
  end

endmodule
