krait model characterisation: comparator noise at its trip point, from .noise
.include ../spice/krait_macro.sp

* The noise is a small-signal estimate at the DC trip point of each
* comparator, since ngspice has no periodic noise analysis and its devices
* are silent in a transient.

* SUPPLY AND INPUT
VSUP vdd 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VHALF half 0 {vdd/2}
VCX cx 0 DC {0.75*vdd} AC 1
VRSNS rsns 0 {0.5*vdd}
VRREF rref 0 {0.5*vdd}

* MACRO
* Bias and ladder on, every switch off. The ladder's own noise reaches the
* comparators through the taps, so it is included.
XDUT vdd 0 on off off off off off cx rsns rref hi lo krait_macro
XFHI qhi qhin 0 hi vdd vdd 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 lo vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* Each analysis opens a plot of its own, so values carried from one to the
* next are kept as variables.
op
let vh_guess = 0.75 * 2 * v(half)
let vl_guess = 0.25 * 2 * v(half)
set vh_guess = "$&vh_guess"
set vl_guess = "$&vl_guess"

* TRIP POINTS
* A coarse sweep and then a fine one about each threshold. The output falls
* as CX rises through its tap.
let start = $vh_guess - 40m
let stop = $vh_guess + 40m
dc vcx $&start $&stop 0.5m
meas dc coarse_hi when v(hi)=v(half) fall=1
let start = coarse_hi - 1m
let stop = coarse_hi + 1m
dc vcx $&start $&stop 2u
meas dc trip_hi when v(hi)=v(half) fall=1
set trip_hi = "$&trip_hi"

let start = $vl_guess - 40m
let stop = $vl_guess + 40m
dc vcx $&start $&stop 0.5m
meas dc coarse_lo when v(lo)=v(half) fall=1
let start = coarse_lo - 1m
let stop = coarse_lo + 1m
dc vcx $&start $&stop 2u
meas dc trip_lo when v(lo)=v(half) fall=1
set trip_lo = "$&trip_lo"

* NOISE AT EACH TRIP POINT
* The output noise from 1 kHz to 10 GHz, over the low-frequency gain,
* is the equivalent input noise.
alter vcx dc = $trip_hi
ac dec 10 1k 1k
let gain = mag(v(hi))
set gain_hi = "$&gain"
noise v(hi) vcx dec 20 1k 10g
let noise = onoise_total
set noise_hi = "$&noise"

alter vcx dc = $trip_lo
ac dec 10 1k 1k
let gain = mag(v(lo))
set gain_lo = "$&gain"
noise v(lo) vcx dec 20 1k 10g
let noise = onoise_total
set noise_lo = "$&noise"

* FIGURES
let trip_hi = $trip_hi
let trip_lo = $trip_lo
let gain_hi = $gain_hi
let gain_lo = $gain_lo
let noise_hi_v = $noise_hi / $gain_hi
let noise_lo_v = $noise_lo / $gain_lo
print trip_hi trip_lo gain_hi gain_lo noise_hi_v noise_lo_v
.endc
.end
