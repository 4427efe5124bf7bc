krait_control in d_cosim against an ideal RC stand-in

* Run from the repository root after compiling the logic:
*   iverilog -g2012 -s krait_control_cosim -o build/rtl/krait_control_cosim.vvp rtl/krait_control_cosim.sv rtl/krait_control.sv
* The stand-in is ideal, so this deck checks the logic and the co-simulation
* plumbing only.

.param vdd = 1.2
.param period = 4n

* CLOCK, RESET AND START
vclk clk_a 0 pulse(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})
vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
vstart start_a 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)

* CAPACITOR, SWITCHES AND RESISTORS
vsupply vdd 0 {vdd}
cx cx 0 20p
sprecharge vdd cx pre 0 switch_pre
rsensor cx sensor_bottom 10k
ssensor sensor_bottom 0 sel_s 0 switch_sel
rreference cx reference_bottom 20k
sreference reference_bottom 0 sel_r 0 switch_sel
.model switch_pre sw(vt={vdd/2} ron=500 roff=1e12)
.model switch_sel sw(vt={vdd/2} ron=1 roff=1e12)

* COMPARATORS
* Steep tanh in place of a step keeps the crossings on the timestep control.
bhi hi_a 0 v = {vdd/2} * (1 + tanh(2000 * ({0.75*vdd} - v(cx))))
blo lo_a 0 v = {vdd/2} * (1 + tanh(2000 * ({0.25*vdd} - v(cx))))

* LOGIC
* The shim maps the first node of each bracket to the top bit of the first
* port: in[4:0], then status[8:0] and counts[31:0].
ain [lo_a hi_a start_a rst_a clk_a] [lo_d hi_d start_d rst_d clk_d] to_logic
acontrol [lo_d hi_d start_d rst_d clk_d]
+ [dly1_d dly0_d fault_d done_d busy_d sel_r_d sel_s_d pre_d en_d
+  cr15_d cr14_d cr13_d cr12_d cr11_d cr10_d cr9_d cr8_d cr7_d cr6_d cr5_d cr4_d cr3_d cr2_d cr1_d cr0_d
+  cs15_d cs14_d cs13_d cs12_d cs11_d cs10_d cs9_d cs8_d cs7_d cs6_d cs5_d cs4_d cs3_d cs2_d cs1_d cs0_d]
+ control
aout [dly1_d dly0_d fault_d done_d busy_d sel_r_d sel_s_d pre_d en_d] [dly1 dly0 fault done busy sel_r sel_s pre en] to_analog
acount [cr15_d cr14_d cr13_d cr12_d cr11_d cr10_d cr9_d cr8_d cr7_d cr6_d cr5_d cr4_d cr3_d cr2_d cr1_d cr0_d
+  cs15_d cs14_d cs13_d cs12_d cs11_d cs10_d cs9_d cs8_d cs7_d cs6_d cs5_d cs4_d cs3_d cs2_d cs1_d cs0_d]
+ [cr15 cr14 cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+  cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0] to_bit
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model control d_cosim(simulation="ivlng" sim_args=["build/rtl/krait_control_cosim.vvp"] delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model to_bit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

* COUNT DECODING
bcount_s count_s 0 v = 1*v(cs0) + 2*v(cs1) + 4*v(cs2) + 8*v(cs3) + 16*v(cs4) + 32*v(cs5)
+ + 64*v(cs6) + 128*v(cs7) + 256*v(cs8) + 512*v(cs9) + 1024*v(cs10) + 2048*v(cs11)
+ + 4096*v(cs12) + 8192*v(cs13) + 16384*v(cs14) + 32768*v(cs15)
bcount_r count_r 0 v = 1*v(cr0) + 2*v(cr1) + 4*v(cr2) + 8*v(cr3) + 16*v(cr4) + 32*v(cr5)
+ + 64*v(cr6) + 128*v(cr7) + 256*v(cr8) + 512*v(cr9) + 1024*v(cr10) + 2048*v(cr11)
+ + 4096*v(cr12) + 8192*v(cr13) + 16384*v(cr14) + 32768*v(cr15)

.save v(cx) v(hi_a) v(lo_a) v(pre) v(sel_s) v(sel_r) v(en) v(busy) v(done) v(fault)
+ v(count_s) v(count_r)

.control
set num_threads=1
tran 20p 11u 0 100p

* END OF CONVERSION
let t_stop = time[length(time) - 1]
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
let last = length(time) - 1
let count_s_end = v(count_s)[last]
let count_r_end = v(count_r)[last]
let done_end = v(done)[last] gt 0.6
let fault_end = v(fault)[last] gt 0.6
let ratio = count_s_end / max(count_r_end, 1)

* COUNT AGAINST EDGE TIMES
* Each interval's increment is read 60 ns after its LO edge, well before the
* next HI edge, and compared with the HI-to-LO time in clock periods.
let worst = 0
let missing = 0
let index = 1
while index le 16
  let t_hi = -1
  let t_lo = -1
  meas tran t_hi when v(hi_a)=0.6 rise=$&index
  meas tran t_lo when v(lo_a)=0.6 rise=$&index
  if t_hi lt 0 or t_lo le t_hi
    let missing = missing + 1
  else
    let before = -1
    let after = -1
    meas tran before find v(count_s) at=$&t_hi
    meas tran sum_before find v(count_r) at=$&t_hi
    let t_read = t_lo + 60n
    meas tran after find v(count_s) at=$&t_read
    meas tran sum_after find v(count_r) at=$&t_read
    let increment = (after + sum_after) - (before + sum_before)
    let edge_clk = (t_lo - t_hi) / 4n
    let error = abs(increment - edge_clk)
    echo "interval $&index: increment = $&increment edge_clk = $&edge_clk"
    if error gt worst
      let worst = error
    end
  end
  let index = index + 1
end

* RESULTS
echo "count_s = $&count_s_end"
echo "count_r = $&count_r_end"
echo "done = $&done_end"
echo "fault = $&fault_end"
echo "ratio = $&ratio"
let t_done_us = t_done * 1e6
let t_stop_us = t_stop * 1e6
echo "t_done_us = $&t_done_us"
echo "t_stop_us = $&t_stop_us"
echo "missing_intervals = $&missing"
echo "count_error_clk = $&worst"
if done_end eq 1 and fault_end eq 0 and missing eq 0 and abs(ratio - 0.5) lt 0.01 and worst lt 1
  echo "cosim_smoke = pass"
else
  echo "cosim_smoke = fail"
end
.endc

.end
