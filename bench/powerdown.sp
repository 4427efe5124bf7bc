krait power-down bench: one precharge and one sensor discharge, then EN low for 200 us
.param rsens=10k
.include ../spice/krait_macro.sp
.include pins.sp

* TIMING
* The bias wakes for 1 us, then precharge, one cycle off and the sensor
* until CX is well below VL. EN and SEL_S fall together, as at the end of a
* conversion, with HI and LO both high.
.param tedge=100p twake=1u tpre=128n toff=4n
.param t1={twake}
.param t2={t1 + tpre}
.param t3={t2 + toff}
.param t4={t3 + 1.8*rsens*20p}
.param tstop={t4 + 201u}

* SUPPLY AND CONTROL
* Control edges of 100 ps through 100 Ohm, as from a logic output.
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
VEN en_src 0 PWL(0 {vdd} {t4} {vdd} {t4+tedge} 0)
REN en_src en 100
VPRE pre_src 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
RPRE pre_src pre 100
VSELS sels_src 0 PWL(0 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
RSELS sels_src sel_s 100
VSELR selr_src 0 0
RSELR selr_src sel_r 100

* MACRO AND RESISTORS
XDUT vdd 0 en pre sel_s sel_r 0 0 cx rsns rref hi lo krait_macro
XPCX cx cx_far 0 krait_route
XPS rsns rsns_far 0 krait_route
XPR rref rref_far 0 krait_route
RSENS cx_far rsns_far {rsens}
RREF cx_far rref_far 20k

* LOGIC LOAD
* The flip-flops have a supply of their own, so that their leakage stays out
* of the macro's current.
VLOG vlog 0 {vdd}
XFHI qhi qhin 0 hi vlog vlog 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vlog vlog 0 sg13g2_dfrbp_1

VHALF half 0 {vdd/2}

* Every node starts at 0 V, as in the ratio bench. Once EN is low nothing
* moves faster than the leakage, so the largest step is long and the
* truncation-error bound holds the active part. The bound is tightened as in
* the ratio bench, since the slow corner stopped with "Timestep too small"
* shortly after EN fell without it.
.option trtol=1
.tran 1n {tstop} 0 1u uic

.control
set num_threads=1
save i(vsup) v(en) v(half) v(cx) v(hi) v(lo) v(xdut.vh) v(xdut.vl)
run

* WINDOW
* The last 100 us of the 200 us after EN falls. Each figure is preset, so
* that a missed event cannot leave an old value behind.
let ten = -1
meas tran ten when v(en)=v(half) fall=1
let from = ten + 100e-6
let to = ten + 200e-6
let found = ten gt 0

* FIGURES
* A missed EN edge prints 1e9 in every figure, so that each row fails.
if found
  meas tran idd avg i(vsup) from=$&from to=$&to
  meas tran vh_avg avg v(xdut.vh) from=$&from to=$&to
  meas tran vl_avg avg v(xdut.vl) from=$&from to=$&to
  meas tran hi_max max v(hi) from=$&from to=$&to
  meas tran lo_max max v(lo) from=$&from to=$&to
  meas tran cx_end find v(cx) at=$&to
  meas tran vhalf avg v(half) from=$&from to=$&to
  let current_ua = abs(idd) * 1e6
  let vh_off_mv = abs(vh_avg) * 1e3
  let vl_off_mv = abs(vl_avg) * 1e3
  let cx_off_mv = abs(cx_end) * 1e3
  let hi_off_mv = abs(hi_max) * 1e3
  let lo_off_mv = abs(lo_max) * 1e3
  let outputs_high = (hi_max gt vhalf) + (lo_max gt vhalf)
  let high = (v(hi) gt v(half)) | (v(lo) gt v(half))
  let outputs_low_us = max(vecmax(time * high) - ten, 0) * 1e6
else
  echo "powerdown bench: EN did not fall"
  let current_ua = 1e9
  let vh_off_mv = 1e9
  let vl_off_mv = 1e9
  let cx_off_mv = 1e9
  let hi_off_mv = 1e9
  let lo_off_mv = 1e9
  let outputs_high = 2
  let outputs_low_us = 1e9
end
print current_ua outputs_high outputs_low_us
print hi_off_mv lo_off_mv vh_off_mv vl_off_mv cx_off_mv
.endc
.end
