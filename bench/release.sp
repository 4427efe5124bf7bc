krait release bench: select turn-on delay at each DLY code, turn-off and break-before-make, at the switch pins
.include ../spice/krait_switch.sp
.include pins.sp

* TIMING
* Precharge, one cycle with every switch off, the sensor, and the same for
* the reference. Every edge is 100 ps through 100 Ohm, as from a logic output.
.param tedge=100p
.param tpre1=20n tsels=24n tsels_end=40n
.param tpre2=44n tpre2_end=60n tselr=64n tselr_end=80n
.param tstop=90n

* SUPPLY AND CONTROL
VSUP src 0 {vdd}
VPRE pre_src 0 PWL(0 0 2n 0 {2n+tedge} {vdd} {tpre1} {vdd} {tpre1+tedge} 0
+ {tpre2} 0 {tpre2+tedge} {vdd} {tpre2_end} {vdd} {tpre2_end+tedge} 0)
VSELS sels_src 0 PWL(0 0 {tsels} 0 {tsels+tedge} {vdd} {tsels_end} {vdd} {tsels_end+tedge} 0)
VSELR selr_src 0 PWL(0 0 {tselr} 0 {tselr+tedge} {vdd} {tselr_end} {vdd} {tselr_end+tedge} 0)
VHIGH high 0 {vdd}

* ONE SWITCH NETWORK FOR EACH CODE
* Each has its own supply pin, and CX is held at mid-supply at its pin, so
* the precharge current shows in VCX. Each T-switch pulls its pin down
* through its route and 10 kOhm from the same level as it conducts.
.subckt release_case SRC PRE_SRC SELS_SRC SELR_SRC D0_SRC D1_SRC HALF
+ VDD PRE SELS SELR CX RSNS RREF
XSUP VDD 0 SRC krait_supply
RPRE PRE_SRC PRE 100
RSELS SELS_SRC SELS 100
RSELR SELR_SRC SELR 100
RD0 D0_SRC dly0 100
RD1 D1_SRC dly1 100
XSW VDD 0 VDD PRE SELS SELR dly0 dly1 CX RSNS RREF krait_switch
XPS RSNS rsns_far 0 krait_route
XPR RREF rref_far 0 krait_route
RSENS HALF rsns_far 10k
RREFB HALF rref_far 10k
.ends release_case

VHALF half 0 {0.5*vdd}
XC0 src pre_src sels_src selr_src 0 0 half vdd0 pre0 sels0 selr0 cx0 rsns0 rref0 release_case
XC1 src pre_src sels_src selr_src high 0 half vdd1 pre1 sels1 selr1 cx1 rsns1 rref1 release_case
XC2 src pre_src sels_src selr_src 0 high half vdd2 pre2 sels2 selr2 cx2 rsns2 rref2 release_case
XC3 src pre_src sels_src selr_src high high half vdd3 pre3 sels3 selr3 cx3 rsns3 rref3 release_case
VCX0 cx0 half 0
VCX1 cx1 half 0
VCX2 cx2 half 0
VCX3 cx3 half 0

.save v(vdd0) v(pre0) v(pre1) v(pre2) v(pre3)
.save v(sels0) v(sels1) v(sels2) v(sels3) v(selr0) v(selr1) v(selr2) v(selr3)
.save v(rsns0) v(rsns1) v(rsns2) v(rsns3) v(rref0) v(rref1) v(rref2) v(rref3)
.save i(vcx0) i(vcx1) i(vcx2) i(vcx3)

.tran 5p {tstop} 0 20p

.control
set num_threads=1
run

* EDGES
* Every result is preset to -1, and a measure that finds no event leaves it
* there. The select conducts once its pin has fallen to half its level,
* and has started to at 90%. It is off again once the pin is back above
* 10%, so the turn-off time includes about 0.25 ns of the pin's own
* charging through 10 kOhm. The precharge gate is off once its current is
* under 1% of its on value.
meas tran vdd_v find v(vdd0) at=10n
let vmid = 0.5 * vdd_v
foreach code 0 1 2 3
  let t_s_in$code = -1
  let t_s_out$code = -1
  let t_s_on$code = -1
  let t_s_start$code = -1
  let t_s_off$code = -1
  let t_s_pre$code = -1
  let t_s_preoff$code = -1
  let t_r_in$code = -1
  let t_r_out$code = -1
  let t_r_on$code = -1
  let t_r_start$code = -1
  let t_r_off$code = -1
  let t_r_pre$code = -1
  let t_r_preoff$code = -1

  * SENSOR
  meas tran t_s_in$code when v(sels$code)=vmid rise=1
  meas tran t_s_out$code when v(sels$code)=vmid fall=1
  meas tran t_s_pre$code when v(pre$code)=vmid fall=1
  let v_level = -1
  let i_on = 0
  let t_at = t_s_in$code - 1n
  meas tran v_level find v(rsns$code) at=$&t_at
  let t_at = t_s_pre$code - 1n
  meas tran i_on find i(vcx$code) at=$&t_at
  let levels_s$code = (v_level gt 0) & (abs(i_on) gt 0)
  let half_level = 0.5 * v_level
  let start_level = 0.9 * v_level
  let off_level = 0.1 * v_level
  let pre_level = 0.01 * i_on
  meas tran t_s_on$code when v(rsns$code)=half_level fall=1
  meas tran t_s_start$code when v(rsns$code)=start_level fall=1
  meas tran t_s_off$code when v(rsns$code)=off_level rise=1
  let t_at = t_s_pre$code - 1n
  meas tran t_s_preoff$code when i(vcx$code)=pre_level cross=1 td=$&t_at

  * REFERENCE
  meas tran t_r_in$code when v(selr$code)=vmid rise=1
  meas tran t_r_out$code when v(selr$code)=vmid fall=1
  meas tran t_r_pre$code when v(pre$code)=vmid fall=2
  let v_level = -1
  let i_on = 0
  let t_at = t_r_in$code - 1n
  meas tran v_level find v(rref$code) at=$&t_at
  let t_at = t_r_pre$code - 1n
  meas tran i_on find i(vcx$code) at=$&t_at
  let levels_r$code = (v_level gt 0) & (abs(i_on) gt 0)
  let half_level = 0.5 * v_level
  let start_level = 0.9 * v_level
  let off_level = 0.1 * v_level
  let pre_level = 0.01 * i_on
  meas tran t_r_on$code when v(rref$code)=half_level fall=1
  meas tran t_r_start$code when v(rref$code)=start_level fall=1
  meas tran t_r_off$code when v(rref$code)=off_level rise=1
  let t_at = t_r_pre$code - 1n
  meas tran t_r_preoff$code when i(vcx$code)=pre_level cross=1 td=$&t_at
end

* FIGURES
let found = 1
let turnoff_ns = 0
let gap_ns = 1e3
foreach code 0 1 2 3
  let found = found & (t_s_in$code gt 0) & (t_s_out$code gt 0) & (t_s_on$code gt 0)
  let found = found & (t_s_start$code gt 0) & (t_s_off$code gt 0) & (t_s_pre$code gt 0)
  let found = found & (t_s_preoff$code gt 0) & levels_s$code
  let found = found & (t_r_in$code gt 0) & (t_r_out$code gt 0) & (t_r_on$code gt 0)
  let found = found & (t_r_start$code gt 0) & (t_r_off$code gt 0) & (t_r_pre$code gt 0)
  let found = found & (t_r_preoff$code gt 0) & levels_r$code
  let delay_s$code = (t_s_on$code - t_s_in$code) * 1e9
  let delay_r$code = (t_r_on$code - t_r_in$code) * 1e9
  let turnoff_ns = max(turnoff_ns, (t_s_off$code - t_s_out$code) * 1e9)
  let turnoff_ns = max(turnoff_ns, (t_r_off$code - t_r_out$code) * 1e9)
  let gap_ns = min(gap_ns, (t_s_start$code - t_s_preoff$code) * 1e9)
  let gap_ns = min(gap_ns, (t_r_start$code - t_r_preoff$code) * 1e9)
end

let delay_s0_ns = delay_s0
let delay_s1_ns = delay_s1
let delay_s2_ns = delay_s2
let delay_s3_ns = delay_s3
let delay_r0_ns = delay_r0
let delay_r1_ns = delay_r1
let delay_r2_ns = delay_r2
let delay_r3_ns = delay_r3
let step_s1_ns = delay_s1 - delay_s0
let step_s2_ns = delay_s2 - delay_s1
let step_s3_ns = delay_s3 - delay_s2
let step_r1_ns = delay_r1 - delay_r0
let step_r2_ns = delay_r2 - delay_r1
let step_r3_ns = delay_r3 - delay_r2
let step_min_ns = min(min(min(step_s1_ns, step_s2_ns), min(step_s3_ns, step_r1_ns)), min(step_r2_ns, step_r3_ns))
let step_max_ns = max(max(max(step_s1_ns, step_s2_ns), max(step_s3_ns, step_r1_ns)), max(step_r2_ns, step_r3_ns))

* A run with a missing event prints no figure, so it fails.
if found
  print delay_s0_ns delay_s1_ns delay_s2_ns delay_s3_ns
  print delay_r0_ns delay_r1_ns delay_r2_ns delay_r3_ns
  print step_s1_ns step_s2_ns step_s3_ns step_r1_ns step_r2_ns step_r3_ns
  print step_min_ns step_max_ns turnoff_ns gap_ns
else
  echo "release: an edge was not found, so no figure is printed"
end
.endc
.end
