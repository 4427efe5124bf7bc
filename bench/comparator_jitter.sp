krait comparator jitter bench: HI and LO on repeated CX ramps with seeded input noise from .noise
.param k_hi=0.7475 k_lo=0.2518
.param slope_hi=4.33e-3 slope_lo=1.46e-3
.param noise_hi=0.5e-3 noise_lo=0.5e-3
.param density_hi=42n density_lo=42n
.param noise_scale=1
.param edges=30 tnoise=0.5n
.include ../spice/krait_bias.sp
.include ../spice/krait_ladder.sp
.include ../spice/krait_capacitor.sp
.include ../spice/krait_comparator.sp
.include pins.sp

* Slopes in V/ns and taps over VDD as bench/model_comparator.sp gives them,
* rms noise in V and densities in V/sqrt(Hz) as bench/model_noise.sp gives
* them at the same slope.
.csparam edges={edges}
.csparam slope_hi={slope_hi} slope_lo={slope_lo}
.csparam noise_hi={noise_hi*noise_scale} noise_lo={noise_lo*noise_scale}

* RAMPS
* Each cycle holds CX above its tap, falls through it at the characterised
* slope and comes back up in 10 ns. The ramp starts at least 15 mV and 30 ns
* above the tap (or at VDD) and runs 50 ns past it, which covers every
* comparator's delay from its tap, early trips at the fast corner included.
.param tstart=1u thold=30n trise=10n tsettle=10n
.param vt_hi={k_hi*vdd} vt_lo={k_lo*vdd}
.param vtop_hi={min(vdd, vt_hi + max(0.015, slope_hi*30))} vbot_hi={vt_hi - slope_hi*50}
.param vtop_lo={min(vdd, vt_lo + max(0.015, slope_lo*30))} vbot_lo={vt_lo - slope_lo*50}
.param tfall_hi={(vtop_hi - vbot_hi)/slope_hi*1n} tfall_lo={(vtop_lo - vbot_lo)/slope_lo*1n}
.param period={thold + max(tfall_hi, tfall_lo) + trise + tsettle}
.param tstop={tstart + (edges + 1)*period}
.csparam tstart={tstart} period={period} vt_hi={vt_hi} vt_lo={vt_lo}

* NOISE
* trrandom holds each draw for tnoise, which is white noise of one-sided
* density sigma sqrt(2 tnoise) out to about 1/(2 tnoise), 1 GHz here, well
* past either comparator's band (its sinc^2 is 0.97 at 170 MHz). sigma sets
* that density to the .noise density near the band, its rms over the upper
* half of the band. The draws start 50 ns before the first ramp, which is
* left out.
.param sigma_hi={density_hi*noise_scale/sqrt(2*tnoise)}
.param sigma_lo={density_lo*noise_scale/sqrt(2*tnoise)}

* SUPPLY AND REFERENCES
* EN rises at 50 ns, and the bias and ladder settle (0.25 us at worst) well
* before the first ramp.
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
VEN en_src 0 PWL(0 0 50n 0 {50n+100p} {vdd})
REN en_src en 100
XBIAS vdd 0 en ibn ibp krait_bias
XLADDER vdd 0 en vh vl krait_ladder
XCWIBN ibn 0 cparasitic c=20f
XCWIBP ibp 0 cparasitic c=20f
XCWVH vh 0 cparasitic c=15f
XCWVL vl 0 cparasitic c=15f

* CX SOURCES
* Each ramp reaches its comparator through 200 Ohm into a timing capacitor
* of its own, so the input's kickback meets 20 pF as on CX, and the source
* settles in 4 ns, well inside the ramp's lead. The noise source sits in
* series with INP.
VRHI ramp_hi 0 PWL(0 {vtop_hi} {thold} {vtop_hi} {thold+tfall_hi} {vbot_hi}
+ {thold+tfall_hi+trise} {vtop_hi} {period} {vtop_hi}) r=0 td={tstart}
RRHI ramp_hi cx_hi 200
XCHI cx_hi 0 krait_capacitor
XCWHI cx_hi 0 cparasitic c=30f
VNHI inp_hi cx_hi DC 0 TRRANDOM(2 {tnoise} {tstart-50n} {sigma_hi} 0)

VRLO ramp_lo 0 PWL(0 {vtop_lo} {thold} {vtop_lo} {thold+tfall_lo} {vbot_lo}
+ {thold+tfall_lo+trise} {vtop_lo} {period} {vtop_lo}) r=0 td={tstart}
RRLO ramp_lo cx_lo 200
XCLO cx_lo 0 krait_capacitor
XCWLO cx_lo 0 cparasitic c=30f
VNLO inp_lo cx_lo DC 0 TRRANDOM(2 {tnoise} {tstart-50n} {sigma_lo} 0)

* COMPARATORS
XHI vdd 0 inp_hi vh ibn ibp en hi krait_comparator
XLO vdd 0 inp_lo vl ibn ibp en lo krait_comparator

* LOGIC LOAD
XFHI qhi qhin 0 hi vdd vdd 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vdd vdd 0 sg13g2_dfrbp_1

VHALF half 0 {vdd/2}

.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(cx_hi) v(cx_lo) v(hi) v(lo) v(half) v(vh) v(vl)
run

* EDGES
* Each cycle's delay runs from its noiseless CX crossing the tap to the
* first output edge after the cycle starts, so a chattering output counts
* once. The first cycle is left out.
let delay_hi = vector(edges)
let delay_lo = vector(edges)
let found = 1
let cycle = 0
dowhile cycle < edges
  let t0 = tstart + (cycle + 1) * period
  let tch = -1
  let tcl = -1
  let toh = -1
  let tol = -1
  meas tran tch when v(cx_hi)=$&vt_hi fall=1 td=$&t0
  meas tran tcl when v(cx_lo)=$&vt_lo fall=1 td=$&t0
  meas tran toh when v(hi)=v(half) rise=1 td=$&t0
  meas tran tol when v(lo)=v(half) rise=1 td=$&t0
  let limit = t0 + period
  let found = found & (tch gt t0) & (tch lt limit) & (toh gt t0) & (toh lt limit)
  let found = found & (tcl gt t0) & (tcl lt limit) & (tol gt t0) & (tol lt limit)
  let delay_hi[cycle] = toh - tch
  let delay_lo[cycle] = tol - tcl
  let cycle = cycle + 1
end

* FIGURES
* The estimate is the .noise figure over the slope.
if found
  let hi_delay_ns = mean(delay_hi) * 1e9
  let lo_delay_ns = mean(delay_lo) * 1e9
  let hi_jitter_ps = sqrt(mean((delay_hi - mean(delay_hi))^2)) * 1e12
  let lo_jitter_ps = sqrt(mean((delay_lo - mean(delay_lo))^2)) * 1e12
  let hi_estimate_ps = noise_hi / slope_hi * 1e3
  let lo_estimate_ps = noise_lo / slope_lo * 1e3
  print hi_delay_ns lo_delay_ns hi_jitter_ps hi_estimate_ps lo_jitter_ps lo_estimate_ps
else
  echo "comparator jitter: a crossing or an edge was not found in a cycle"
end
.endc
.end
