krait model characterisation: each comparator's delay against the CX slope
.param rsens=10k
.include ../spice/krait_macro.sp
.include pins.sp

* TIMING
* The run starts at the operating point with EN high and the sensor holding
* CX at VSS. PRE then precharges CX for 0.5 us, and SEL_S releases it one
* cycle after PRE falls.
.param tedge=100p tpre=20n trel={tpre + 0.5u}
.param tstop={trel + 1.5*rsens*20p + 200n}

* SUPPLY AND CONTROL
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
VEN en_src 0 {vdd}
REN en_src en 100
VPRE pre_src 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
RPRE pre_src pre 100
VSELS sels_src 0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {trel+4n} 0 {trel+4n+tedge} {vdd})
RSELS sels_src sel_s 100
VSELR selr_src 0 0
RSELR selr_src sel_r 100

* MACRO, ROUTES AND RESISTORS
XDUT vdd 0 en pre sel_s sel_r 0 0 cx rsns rref hi lo krait_macro
XPCX cx cx_far 0 krait_route cpin=0.1p
XPRS rsns rsns_far 0 krait_route cpin=0.1p
XPRR rref rref_far 0 krait_route cpin=0.1p
RSENS cx_far rsns_far {rsens}
RREF cx_far rref_far 20k

* LOGIC LOAD
XFHI qhi qhin 0 hi vdd vdd 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vdd vdd 0 sg13g2_dfrbp_1

VHALF half 0 {vdd/2}

.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
save v(cx) v(vdd) v(xdut.vh) v(xdut.vl) v(hi) v(lo) v(half) v(pre)
run

* RESTING TAPS
* The model's thresholds are the taps at rest, over the 100 ns before
* release, so the kickback as CX passes a tap is part of the delay.
let trel = -1
meas tran trel when v(pre)=v(half) fall=1
let trest = trel - 100e-9
meas tran vh_rest avg v(xdut.vh) from=$&trest to=$&trel
meas tran vl_rest avg v(xdut.vl) from=$&trest to=$&trel
meas tran vdd_rest avg v(vdd) from=$&trest to=$&trel

* CROSSINGS
* Each slope is taken over 10 mV about its tap.
let tch = -1
let tch_above = -1
let tch_below = -1
let tcl = -1
let tcl_above = -1
let tcl_below = -1
let toh = -1
let tol = -1
let vh_above = vh_rest + 5m
let vh_below = vh_rest - 5m
let vl_above = vl_rest + 5m
let vl_below = vl_rest - 5m
meas tran tch when v(cx)=$&vh_rest fall=1 td=$&trel
meas tran tch_above when v(cx)=$&vh_above fall=1 td=$&trel
meas tran tch_below when v(cx)=$&vh_below fall=1 td=$&trel
meas tran tcl when v(cx)=$&vl_rest fall=1 td=$&trel
meas tran tcl_above when v(cx)=$&vl_above fall=1 td=$&trel
meas tran tcl_below when v(cx)=$&vl_below fall=1 td=$&trel
meas tran toh when v(hi)=v(half) rise=1 td=$&trel
meas tran tol when v(lo)=v(half) rise=1 td=$&trel

* FIGURES
* A missed event prints no figure, so the characterisation fails.
let found = (trel gt 0) & (tch_above gt trel) & (tch gt tch_above) & (tch_below gt tch)
let found = found & (tcl_above gt tch_below) & (tcl gt tcl_above) & (tcl_below gt tcl)
let found = found & (toh gt trel) & (tol gt toh)
if found
  let k_hi = vh_rest / vdd_rest
  let k_lo = vl_rest / vdd_rest
  let hi_delay_ns = (toh - tch) * 1e9
  let lo_delay_ns = (tol - tcl) * 1e9
  let hi_slope_v_per_ns = 10m / ((tch_below - tch_above) * 1e9)
  let lo_slope_v_per_ns = 10m / ((tcl_below - tcl_above) * 1e9)
  print k_hi k_lo hi_delay_ns lo_delay_ns hi_slope_v_per_ns lo_slope_v_per_ns
else
  echo "model characterisation: a crossing or an edge was not found"
  print trel tch_above tch tch_below tcl_above tcl tcl_below toh tol
end
.endc
.end
