krait core comparator bench: HI and LO in krait_core on the real ladder and capacitor, one discharge
.param rsens=10k
.include ../spice/krait_bias.sp
.include ../spice/krait_ladder.sp
.include ../spice/krait_capacitor.sp
.include ../spice/krait_core.sp
.include pins.sp

* TIMING
* The run starts at the operating point with EN high and the sensor holding
* CX at VSS. PRE then precharges CX for 0.5 us, and SEL_S releases it one
* cycle after PRE falls.
.param tedge=100p tpre=20n trel={tpre + 0.5u}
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

* CORE
* Both comparators and the switch network. The sensor holds CX at VSS until
* tpre, then PRE precharges CX, and SEL_S releases it one cycle after PRE
* falls, as the control does.
XCORE vdd 0 en pre sel_s sel_r 0 0 cx rsns rref vh vl ibn ibp hi lo krait_core
VPRE pre_src 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
RPRE pre_src pre 100
VSELS sels_src 0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {trel+4n} 0 {trel+4n+tedge} {vdd})
RSELS sels_src sel_s 100
VSELR selr_src 0 0
RSELR selr_src sel_r 100

* LOGIC LOAD
XFHI qhi qhin 0 hi vdd vdd 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vdd vdd 0 sg13g2_dfrbp_1

* TIMING CAPACITOR AND RESISTORS
XCAP cx 0 krait_capacitor
XCWCX cx 0 cparasitic c=30f
XPCX cx cx_far 0 krait_route cpin=0.1p
RSENS cx_far rsns_far {rsens}
XPRS rsns rsns_far 0 krait_route cpin=0.1p
RREF cx_far rref_far 20k
XPRR rref rref_far 0 krait_route cpin=0.1p

VHALF half 0 {vdd/2}

.tran 20p {tstop} 0 0.2n

.control
set num_threads=1
save v(cx) v(vh) v(vl) v(hi) v(lo) v(half) v(pre) i(vsup)
run

* OPERATING POINT
* The supply current at the start, and its drift until just before PRE
* rises at 20 ns (tpre), which shows that the operating point converged.
meas tran idd_start find i(vsup) at=0
meas tran idd_settled find i(vsup) at=19n
let idd_start_ua = abs(idd_start) * 1e6
let idd_drift_pct = abs(idd_settled / idd_start - 1) * 100

* CROSSINGS
* Every time is preset to -1 so that a measure which misses its event
* cannot leave an old value behind.
let trel = -1
let tch = -1
let tcl = -1
let toh = -1
let tol = -1
meas tran trel when v(pre)=v(half) fall=1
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

if found
  meas tran vh_cross find v(vh) at=$&tch
  meas tran vl_cross find v(vl) at=$&tcl
  meas tran isup avg i(vsup) from=$&trel to=$&tcl
end

* FIGURES
* A missed event prints 1e9 in every timing figure so that each row fails.
if found
  let d_hi_ns = (toh - tch) * 1e9
  let d_lo_ns = (tol - tcl) * 1e9
  let diff_ns = d_lo_ns - d_hi_ns
  let diff_abs_ns = abs(diff_ns)
  let delay_ns = max(abs(d_hi_ns), abs(d_lo_ns))
  let i_supply_ua = abs(isup) * 1e6
else
  echo "comparator bench: an edge was not found (tch tcl toh tol follow)"
  print tch tcl toh tol
  let d_hi_ns = 1e9
  let d_lo_ns = 1e9
  let diff_ns = 1e9
  let diff_abs_ns = 1e9
  let delay_ns = 1e9
  let i_supply_ua = 1e9
end
let vh_rest = abs(vh_rest)
let vl_rest = abs(vl_rest)
let vh_cross = abs(vh_cross)
let vl_cross = abs(vl_cross)
print delay_ns d_hi_ns d_lo_ns diff_ns diff_abs_ns
print vh_rest vh_cross vl_rest vl_cross i_supply_ua
print idd_start_ua idd_drift_pct
.endc
.end
