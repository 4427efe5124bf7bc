krait comparator bench: HI and LO on the real ladder and capacitor, one discharge
.param rsens=10k
.include ../spice/krait_bias.sp
.include ../spice/krait_ladder.sp
.include ../spice/krait_capacitor.sp
.include ../spice/krait_comparator.sp
.include pins.sp

* TIMING
* The sensor holds CX at VSS for the first 2.5 us, as in the wake-up of a
* conversion, while the bias settles. Precharge follows for 0.5 us.
.param tedge=100p tpre=2.5u trel=3u
.param tstop={trel + 1.5*rsens*20p + 200n}

* SUPPLY AND REFERENCES
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
VEN en_src 0 {vdd}
REN en_src en 100
XBIAS vdd 0 en ibn ibp krait_bias
XLADDER vdd 0 en vh vl krait_ladder
XCWIBN ibn 0 cparasitic c=20f
XCWIBP ibp 0 cparasitic c=20f
XCWVH vh 0 cparasitic c=23f
XCWVL vl 0 cparasitic c=23f

* COMPARATORS
VIHI vdd vdd_hi 0
VILO vdd vdd_lo 0
XHI vdd_hi 0 cx vh ibn ibp hi krait_comparator
XLO vdd_lo 0 cx vl ibn ibp lo krait_comparator

* LOGIC LOAD
XFHI qhi qhin 0 hi vdd_ff vdd 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vdd_ff vdd 0 sg13g2_dfrbp_1
RRST vdd vdd_ff 100

* TIMING CAPACITOR AND PRECHARGE
XCAP cx 0 krait_capacitor
XCWCX cx 0 cparasitic c=55f
VPRE pre_src 0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {trel} 0 {trel+tedge} {vdd})
RPRE pre_src pre 100
XMPRE cx pre vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* SENSOR AND SELECT SWITCH
XPCX cx cx_far 0 krait_route cpin=0.1p
RSENS cx_far rsns_far {rsens}
XPRS rsns rsns_far 0 krait_route cpin=0.1p
VSEL sel_src 0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {trel} 0 {trel+tedge} {vdd})
RSEL sel_src sel 100
XMSEL rsns sel 0 0 sg13_lv_nmos w=40u l=0.13u ng=8

VHALF half 0 {vdd/2}

.tran 20p {tstop} 0 0.2n

.control
set num_threads=1
save v(cx) v(vh) v(vl) v(hi) v(lo) v(half) v(pre) i(vihi) i(vilo)
run

* CROSSINGS
* Every time is preset to -1 so that a measure which misses its event
* cannot leave an old value behind.
let trel = -1
let tch = -1
let tcl = -1
let toh = -1
let tol = -1
meas tran trel when v(pre)=v(half) rise=1
meas tran tch when v(cx)=v(vh) fall=1 td=$&trel
meas tran tcl when v(cx)=v(vl) fall=1 td=$&trel
meas tran toh when v(hi)=v(half) rise=1 td=$&trel
meas tran tol when v(lo)=v(half) rise=1 td=$&trel
let found = (trel gt 0) & (tch gt trel) & (tcl gt tch) & (toh gt trel) & (tol gt trel)

* TAPS
let vh_cross = -1
let vl_cross = -1
let trest = trel - 100e-9
meas tran vh_rest avg v(vh) from=$&trest to=$&trel
meas tran vl_rest avg v(vl) from=$&trest to=$&trel

* IDLE CURRENTS
* With CX at VDD before release, and at VSS over the last 0.4 us before
* precharge.
meas tran ihi_rest avg i(vihi) from=$&trest to=$&trel
meas tran ilo_rest avg i(vilo) from=$&trest to=$&trel
meas tran ihi_low avg i(vihi) from=2.1u to=2.5u
meas tran ilo_low avg i(vilo) from=2.1u to=2.5u
if found
  meas tran vh_cross find v(vh) at=$&tch
  meas tran vl_cross find v(vl) at=$&tcl
  meas tran ihi avg i(vihi) from=$&trel to=$&tcl
  meas tran ilo avg i(vilo) from=$&trel to=$&tcl
end

* FIGURES
* A missed event prints 1e9 in every timing figure so that each row fails.
if found
  let d_hi_ns = (toh - tch) * 1e9
  let d_lo_ns = (tol - tcl) * 1e9
  let diff_ns = d_lo_ns - d_hi_ns
  let diff_abs_ns = abs(diff_ns)
  let delay_ns = max(abs(d_hi_ns), abs(d_lo_ns))
  let i_hi_ua = abs(ihi) * 1e6
  let i_lo_ua = abs(ilo) * 1e6
else
  echo "comparator bench: an edge was not found (tch tcl toh tol follow)"
  print tch tcl toh tol
  let d_hi_ns = 1e9
  let d_lo_ns = 1e9
  let diff_ns = 1e9
  let diff_abs_ns = 1e9
  let delay_ns = 1e9
  let i_hi_ua = 1e9
  let i_lo_ua = 1e9
end
let vh_rest = abs(vh_rest)
let vl_rest = abs(vl_rest)
let vh_cross = abs(vh_cross)
let vl_cross = abs(vl_cross)
let i_hi_rest_ua = abs(ihi_rest) * 1e6
let i_lo_rest_ua = abs(ilo_rest) * 1e6
let i_hi_low_ua = abs(ihi_low) * 1e6
let i_lo_low_ua = abs(ilo_low) * 1e6
print delay_ns d_hi_ns d_lo_ns diff_ns diff_abs_ns
print vh_rest vh_cross vl_rest vl_cross i_hi_ua i_lo_ua
print i_hi_rest_ua i_lo_rest_ua i_hi_low_ua i_lo_low_ua
.endc
.end
