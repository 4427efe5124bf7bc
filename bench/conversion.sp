krait conversion bench: the macro with its control logic, eight intervals a phase
.param rsens=10k rref=20k
.param period=4n

* RUN LENGTH
* The run stops 100 ns after DONE. Its bound is the control's own worst
* case: the wake-up, then sixteen intervals of precharge, two gaps and the
* LO time-out.
.param tstop={100n + (256 + 16*(32 + 2 + 8192))*period}
.include ../spice/krait_macro.sp
.include pins.sp

* SUPPLIES
* The macro has its own supply, so idd is the macro's alone. The clock
* buffer, the drivers and the flip-flop loads sit on the logic supply.
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
VLOGIC vddl 0 {vdd}
VHALF half 0 {vdd/2}
VIDEAL ideal 0 {rsens/rref}

* CLOCK, RESET AND START
* 250 MHz with 100 ps edges through 50 Ohm. The clock reaches the logic
* alone, so no clock buffer switches in the analog solution.
VCLK clk_src 0 PULSE(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 20n 0 20.1n {vdd})
VSTART start_src 0 PWL(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)

* MACRO AND RESISTORS
XDUT vdd 0 en pre sel_s sel_r dly0 dly1 cx rsns rref hi lo krait_macro
XPCX cx cx_far 0 krait_route
XPS rsns rsns_far 0 krait_route
XPR rref rref_far 0 krait_route
RSENS cx_far rsns_far {rsens}
RREF cx_far rref_far {rref}

* COMPARATOR LOADS
* The synchroniser's first flip-flop on each comparator output. Its clock
* is held low, since a clocked load would put every clock edge into the
* analog solution and make the run several times longer.
XFHI qhi qhin 0 hi vddl vddl 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vddl vddl 0 sg13g2_dfrbp_1

* CONTROL LOGIC
* The shim maps the first node of each bracket to the top bit of the first
* port: in[4:0], then status[8:0] and counts[31:0].
AIN [lo hi start_src rst_src clk] [lo_d hi_d start_d rst_d clk_d] to_logic
ACONTROL [lo_d hi_d start_d rst_d clk_d]
+ [dly1_d dly0_d fault_d done_d busy_d sel_r_d sel_s_d pre_d en_d
+  cr15_d cr14_d cr13_d cr12_d cr11_d cr10_d cr9_d cr8_d cr7_d cr6_d cr5_d cr4_d cr3_d cr2_d cr1_d cr0_d
+  cs15_d cs14_d cs13_d cs12_d cs11_d cs10_d cs9_d cs8_d cs7_d cs6_d cs5_d cs4_d cs3_d cs2_d cs1_d cs0_d]
+ control
AOUT [dly1_d dly0_d fault_d done_d busy_d sel_r_d sel_s_d pre_d en_d] [dly1_l dly0_l fault done busy sel_r_l sel_s_l pre_l en_l] to_analog
ACOUNT [cr15_d cr14_d cr13_d cr12_d cr11_d cr10_d cr9_d cr8_d cr7_d cr6_d cr5_d cr4_d cr3_d cr2_d cr1_d cr0_d
+  cs15_d cs14_d cs13_d cs12_d cs11_d cs10_d cs9_d cs8_d cs7_d cs6_d cs5_d cs4_d cs3_d cs2_d cs1_d cs0_d]
+ [cr15 cr14 cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+  cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0] to_bit
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model control d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/krait_control_cosim.vvp"] delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model to_bit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

* OUTPUT DRIVERS
* Register outputs reach the macro through ordinary logic buffers.
XDEN en en_l vddl 0 sg13g2_buf_2
XDPRE pre pre_l vddl 0 sg13g2_buf_2
XDSELS sel_s sel_s_l vddl 0 sg13g2_buf_2
XDSELR sel_r sel_r_l vddl 0 sg13g2_buf_2
XDDLY0 dly0 dly0_l vddl 0 sg13g2_buf_2
XDDLY1 dly1 dly1_l vddl 0 sg13g2_buf_2

* COUNT DECODING
BCOUNTS count_s 0 V = 1*v(cs0) + 2*v(cs1) + 4*v(cs2) + 8*v(cs3) + 16*v(cs4) + 32*v(cs5)
+ + 64*v(cs6) + 128*v(cs7) + 256*v(cs8) + 512*v(cs9) + 1024*v(cs10) + 2048*v(cs11)
+ + 4096*v(cs12) + 8192*v(cs13) + 16384*v(cs14) + 32768*v(cs15)
BCOUNTR count_r 0 V = 1*v(cr0) + 2*v(cr1) + 4*v(cr2) + 8*v(cr3) + 16*v(cr4) + 32*v(cr5)
+ + 64*v(cr6) + 128*v(cr7) + 256*v(cr8) + 512*v(cr9) + 1024*v(cr10) + 2048*v(cr11)
+ + 4096*v(cr12) + 8192*v(cr13) + 16384*v(cr14) + 32768*v(cr15)

.save v(cx) v(hi) v(lo) v(pre) v(sel_s) v(sel_r) v(dly0) v(dly1) v(en) v(busy) v(done) v(fault) v(half) v(vsrc)
+ v(count_s) v(count_r) i(vsup) v(rsns) v(rref) v(ideal)

* Every node starts at 0 V, as at power-up. With the macro powered down,
* the slow corner's operating point does not converge, and the event loop of
* the co-simulation repeats it without end. The truncation-error bound is
* the trtol of 1 that ngspice sets where XSPICE parts are present. At 7 the
* slow corner stopped with "Timestep too small" at 75 kOhm.
.tran 50p {tstop} 0 1n uic

.control
set num_threads=1
stop when v(done) > 0.5
run
if v(done)[length(time) - 1] gt 0.5
  let t_end = time[length(time) - 1] + 100n
  delete all
  stop when time > $&t_end
  resume
end

* END OF CONVERSION
let last = length(time) - 1
let t_done = -1
meas tran t_done when v(done)=v(half) rise=1
let count_s_end = v(count_s)[last]
let count_r_end = v(count_r)[last]
let done_end = v(done)[last] gt v(half)[last]
let fault = v(fault)[last] gt v(half)[last]
let pre_end = v(pre)[last] gt v(half)[last]
let sel_s_end = v(sel_s)[last] gt v(half)[last]
let sel_r_end = v(sel_r)[last] gt v(half)[last]
let ideal = v(ideal)[0]
let t_start = 60n

* FIRST PRECHARGE
* CX starts from 0 V. The CX-short check reads HI through two flip-flops at
* the precharge's last edge, so HI must fall within 30 cycles of PRE rising.
let t_pre_first = -1
let t_hi_first = -1
meas tran t_pre_first when v(pre)=v(half) rise=1 td=$&t_start
if t_pre_first gt 0
  meas tran t_hi_first when v(hi)=v(half) fall=1 td=$&t_pre_first
end
let precharge_hi_ns = (t_hi_first - t_pre_first) * 1e9
let precharge_margin_clk = 30 - (t_hi_first - t_pre_first) / 4n

* INTERVALS
* Interval k is released at the k-th fall of PRE and ends at the first LO
* edge after it. Its count increment is read at its HI edge, before the
* synchronisers pass it, and 60 ns after its LO edge.
compose sensor values 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1
let sum_s = 0
let sum_r = 0
let worst = 0
let missing = 0
let index = 1
while index le 16
  let t_rel = -1
  let t_hi = -1
  let t_lo = -1
  meas tran t_rel when v(pre)=v(half) fall=$&index td=$&t_start
  if t_rel gt 0
    meas tran t_hi when v(hi)=v(half) rise=1 td=$&t_rel
    meas tran t_lo when v(lo)=v(half) rise=1 td=$&t_rel
  end
  if t_rel lt 0 or t_hi lt 0 or t_lo le t_hi
    let missing = missing + 1
  else
    let t_read = t_lo + 60n
    meas tran before_s find v(count_s) at=$&t_hi
    meas tran before_r find v(count_r) at=$&t_hi
    meas tran after_s find v(count_s) at=$&t_read
    meas tran after_r find v(count_r) at=$&t_read
    let increment = (after_s + after_r) - (before_s + before_r)
    let edge_clk = (t_lo - t_hi) / 4n
    if sensor[index - 1] eq 1
      let sum_s = sum_s + (t_lo - t_hi)
    else
      let sum_r = sum_r + (t_lo - t_hi)
    end
    let error = abs(increment - edge_clk)
    echo "interval $&index: count $&increment edge $&edge_clk"
    if error gt worst
      let worst = error
    end
  end
  let index = index + 1
end

* FIGURES
let ratio_edges = sum_s / max(sum_r, 1e-12)
let ratio_error_pct = abs(ratio_edges / ideal - 1) * 100
let ratio_counts = count_s_end / max(count_r_end, 1)
let count_ratio_error_pct = abs(ratio_counts / ideal - 1) * 100
let count_error_clk = worst
let t_done_us = t_done * 1e6
echo "count_s = $&count_s_end"
echo "count_r = $&count_r_end"
echo "done = $&done_end"
echo "fault = $&fault"
echo "pre_end = $&pre_end"
echo "sel_s_end = $&sel_s_end"
echo "sel_r_end = $&sel_r_end"
echo "missing_intervals = $&missing"
echo "t_done_us = $&t_done_us"
* idd is the macro's average supply current from start to done.
if done_end eq 1 and fault eq 0 and missing eq 0
  meas tran idd_avg avg i(vsup) from=$&t_start to=$&t_done
  let idd_ua = abs(idd_avg) * 1e6
  meas tran vdd_supply find v(vsrc) at=$&t_done
  let energy_nj = abs(idd_avg) * vdd_supply * (t_done - t_start) * 1e9
  echo "ratio_edges = $&ratio_edges"
  echo "count_ratio_error_pct = $&count_ratio_error_pct"
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "count_error_clk = $&count_error_clk"
  echo "precharge_hi_ns = $&precharge_hi_ns"
  echo "precharge_margin_clk = $&precharge_margin_clk"
  echo "idd_ua = $&idd_ua"
  echo "energy_nj = $&energy_nj"
else
  echo "conversion did not complete: no ratio, count or current figures"
end
rusage all
.endc
.end
