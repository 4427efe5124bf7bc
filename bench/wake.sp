krait wake bench: EN rises after a power-down with CX below both taps
.param rsens=10k tdown=250n
.include ../spice/krait_macro.sp
.include pins.sp

* TIMING
* The supply ramps from 0 V, EN stays low for tdown and then rises. The
* record runs past the 256-cycle (1.02 us) wake-up that the control allows.
.param tramp=50n tedge=100p
.param ten={tramp + tdown}
.param tstop={ten + 1.2u}

* SUPPLIES
* The drivers and the flip-flop loads sit on a logic supply of their own
* that ramps with the macro's.
VSUP vsrc 0 PWL(0 0 {tramp} {vdd})
XSUP vdd 0 vsrc krait_supply
VLOG vlog 0 PWL(0 0 {tramp} {vdd})
VHALF half 0 {vdd/2}

* CONTROL
* Every control input comes from a logic buffer. PRE, the selects and DLY
* stay low, so CX stays at 0 V.
VEN en_src 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
XBEN en en_src vlog 0 sg13g2_buf_1
XBPRE pre 0 vlog 0 sg13g2_buf_1
XBSELS sel_s 0 vlog 0 sg13g2_buf_1
XBSELR sel_r 0 vlog 0 sg13g2_buf_1
XBDLY0 dly0 0 vlog 0 sg13g2_buf_1
XBDLY1 dly1 0 vlog 0 sg13g2_buf_1

* MACRO AND RESISTORS
XDUT vdd 0 en pre sel_s sel_r dly0 dly1 cx rsns rref hi lo krait_macro
XPCX cx cx_far 0 krait_route
XPS rsns rsns_far 0 krait_route
XPR rref rref_far 0 krait_route
RSENS cx_far rsns_far {rsens}
RREF cx_far rref_far 20k

* LOGIC LOAD
XFHI qhi qhin 0 hi vlog vlog 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vlog vlog 0 sg13g2_dfrbp_1

* Every node starts at 0 V. The tight truncation-error bound, as in the
* ratio bench, carries the supply ramp through at every corner.
.option trtol=1
.tran 0.1n {tstop} 0 1n uic

.control
set num_threads=1
save v(en) v(half) v(cx) v(hi) v(lo) v(xdut.vh) v(xdut.vl)
run

* EN EDGE
* Preset, so that a missed edge cannot leave an old value behind.
let ten = -1
meas tran ten when v(en)=v(half) rise=1
let found = ten gt 0

* FIGURES
* wake_ns is the last instant after EN with HI or LO below VDD/2. An output
* that never rises reads the length of the record after EN, 1200 ns.
if found
  let after = time gt ten
  let low = after & ((v(hi) lt v(half)) | (v(lo) lt v(half)))
  let wake_ns = max(vecmax(time * low) - ten, 0) * 1e9
  let last = length(time) - 1
  let hi_end = v(hi)[$&last]
  let lo_end = v(lo)[$&last]
  let cx_end = v(cx)[$&last]
  let vl_end = v(xdut.vl)[$&last]
  let vhalf = v(half)[$&last]
  let outputs_low = (hi_end lt vhalf) + (lo_end lt vhalf)
  let cx_mv = abs(cx_end) * 1e3
  let cx_below_vl_mv = (vl_end - cx_end) * 1e3
else
  echo "wake bench: EN did not rise"
  let wake_ns = 1e9
  let outputs_low = 2
  let cx_mv = 1e9
  let cx_below_vl_mv = -1e9
end
print wake_ns outputs_low cx_mv cx_below_vl_mv
.endc
.end
