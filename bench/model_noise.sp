krait model characterisation: comparator input noise over each comparator's bandwidth, from .noise
.param hi_delay_10k=4.3 hi_slope_10k=4.3e-3 hi_delay_75k=9.7 hi_slope_75k=0.58e-3
.param lo_delay_10k=3.8 lo_slope_10k=1.46e-3 lo_delay_75k=5.3 lo_slope_75k=0.195e-3
.include ../spice/krait_macro.sp
.include pins.sp

* The delays (ns) and slopes (V/ns) are those of bench/model_comparator.sp,
* each delay taken from CX crossing its resting tap.
.csparam hi_delay_10k={hi_delay_10k} hi_slope_10k={hi_slope_10k}
.csparam hi_delay_75k={hi_delay_75k} hi_slope_75k={hi_slope_75k}
.csparam lo_delay_10k={lo_delay_10k} lo_slope_10k={lo_slope_10k}
.csparam lo_delay_75k={lo_delay_75k} lo_slope_75k={lo_slope_75k}

* SUPPLY AND INPUT
VSUP vsrc 0 {vdd}
XSUP vdd 0 vsrc krait_supply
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

* TAPS AT EACH TRIP POINT
alter vcx dc = $trip_hi
op
let tap = v(xdut.vh)
set tap_hi = "$&tap"
alter vcx dc = $trip_lo
op
let tap = v(xdut.vl)
set tap_lo = "$&tap"

* BANDWIDTHS
* A comparator crossing a ramp sees its input noise up to 1/(2 t_d), where
* t_d runs from CX crossing the comparator's own DC trip point to its output
* edge. The characterised delays run from the resting tap and carry the
* offset over the slope, which is negative at the fast corner, so the time
* CX takes from the tap to the trip point is taken off. Unlike the model's
* fixed delay, one figure for both slopes, this t_d grows at the slower
* slope as the comparator's response does.
let td_hi_10k = hi_delay_10k - ($tap_hi - $trip_hi) / hi_slope_10k
let td_hi_75k = hi_delay_75k - ($tap_hi - $trip_hi) / hi_slope_75k
let td_lo_10k = lo_delay_10k - ($tap_lo - $trip_lo) / lo_slope_10k
let td_lo_75k = lo_delay_75k - ($tap_lo - $trip_lo) / lo_slope_75k
let found = (td_hi_10k gt 0.1) & (td_hi_75k gt 0.1) & (td_lo_10k gt 0.1) & (td_lo_75k gt 0.1)
let band = 0.5e9 / td_hi_10k
set band_hi_10k = "$&band"
let band = 0.5e9 / td_hi_75k
set band_hi_75k = "$&band"
let band = 0.5e9 / td_lo_10k
set band_lo_10k = "$&band"
let band = 0.5e9 / td_lo_75k
set band_lo_75k = "$&band"
let td = td_hi_10k
set td_hi_10k = "$&td"
let td = td_hi_75k
set td_hi_75k = "$&td"
let td = td_lo_10k
set td_lo_10k = "$&td"
let td = td_lo_75k
set td_lo_75k = "$&td"
set found = "$&found"

* NOISE AT EACH TRIP POINT
* The input-referred density is integrated from 18 kHz to each band, in
* trapezoids on 50 points a decade with the last one cut at the band. Its
* rms over the upper half of the band sizes the transient noise of
* bench/comparator_jitter.sp.
* Noise below about 1/(2 x conversion time) moves every interval of a
* conversion alike, as an offset or a drift that the order S R R S cancels,
* so it is no edge jitter. The start is 1/(2 x 27.7 us), from the longest
* conversion (75 kOhm at slow), so a shorter one, such as 10.4 us at
* 10 kOhm, is given a little more noise than it sees.
alter vcx dc = $trip_hi
noise v(hi) vcx dec 50 18k 10g
setplot previous
let cuts = vector(4)
let cuts[0] = $band_hi_10k
let cuts[1] = $band_hi_10k / 2
let cuts[2] = $band_hi_75k
let cuts[3] = $band_hi_75k / 2
let count = length(frequency)
let f_low = real(frequency[0, count - 2])
let f_high = real(frequency[1, count - 1])
let d_low = inoise_spectrum[0, count - 2]^2
let d_high = inoise_spectrum[1, count - 1]^2
let power = vector(4)
let item = 0
dowhile item < 4
  let cut = cuts[item]
  let inside = f_high le cut
  let across = (f_low lt cut) & (f_high gt cut)
  let d_cut = d_low + (d_high - d_low) * (cut - f_low) / (f_high - f_low)
  let parts = inside * (d_low + d_high) * (f_high - f_low) + across * (d_low + d_cut) * (cut - f_low)
  let power[item] = 0.5 * mean(parts) * length(parts)
  let item = item + 1
end
let found_here = (vecmax(f_high) gt cuts[0]) & (vecmax(f_high) gt cuts[2])
let figure = sqrt(power[0])
set hi_noise_10k_v = "$&figure"
let figure = sqrt(power[2])
set hi_noise_75k_v = "$&figure"
let figure = sqrt((power[0] - power[1]) / cuts[1])
set hi_density_10k = "$&figure"
let figure = sqrt((power[2] - power[3]) / cuts[3])
set hi_density_75k = "$&figure"
set found_hi = "$&found_here"

alter vcx dc = $trip_lo
noise v(lo) vcx dec 50 18k 10g
setplot previous
let cuts = vector(4)
let cuts[0] = $band_lo_10k
let cuts[1] = $band_lo_10k / 2
let cuts[2] = $band_lo_75k
let cuts[3] = $band_lo_75k / 2
let count = length(frequency)
let f_low = real(frequency[0, count - 2])
let f_high = real(frequency[1, count - 1])
let d_low = inoise_spectrum[0, count - 2]^2
let d_high = inoise_spectrum[1, count - 1]^2
let power = vector(4)
let item = 0
dowhile item < 4
  let cut = cuts[item]
  let inside = f_high le cut
  let across = (f_low lt cut) & (f_high gt cut)
  let d_cut = d_low + (d_high - d_low) * (cut - f_low) / (f_high - f_low)
  let parts = inside * (d_low + d_high) * (f_high - f_low) + across * (d_low + d_cut) * (cut - f_low)
  let power[item] = 0.5 * mean(parts) * length(parts)
  let item = item + 1
end
let found_here = (vecmax(f_high) gt cuts[0]) & (vecmax(f_high) gt cuts[2])
let figure = sqrt(power[0])
set lo_noise_10k_v = "$&figure"
let figure = sqrt(power[2])
set lo_noise_75k_v = "$&figure"
let figure = sqrt((power[0] - power[1]) / cuts[1])
set lo_density_10k = "$&figure"
let figure = sqrt((power[2] - power[3]) / cuts[3])
set lo_density_75k = "$&figure"
set found_lo = "$&found_here"

* FIGURES
* A delay that leaves no positive t_d prints no figure, so the
* characterisation fails.
echo "Comparator noise: estimates from .noise at each DC trip point, since ngspice has"
echo "no periodic noise analysis and its devices are silent in a transient."
if $found & $found_hi & $found_lo
  let hi_trip_v = $trip_hi
  let lo_trip_v = $trip_lo
  let hi_tap_v = $tap_hi
  let lo_tap_v = $tap_lo
  let hi_td_10k_ns = $td_hi_10k
  let hi_td_75k_ns = $td_hi_75k
  let lo_td_10k_ns = $td_lo_10k
  let lo_td_75k_ns = $td_lo_75k
  let hi_band_10k_hz = $band_hi_10k
  let hi_band_75k_hz = $band_hi_75k
  let lo_band_10k_hz = $band_lo_10k
  let lo_band_75k_hz = $band_lo_75k
  let hi_noise_10k_v = $hi_noise_10k_v
  let hi_noise_75k_v = $hi_noise_75k_v
  let lo_noise_10k_v = $lo_noise_10k_v
  let lo_noise_75k_v = $lo_noise_75k_v
  let hi_density_10k = $hi_density_10k
  let hi_density_75k = $hi_density_75k
  let lo_density_10k = $lo_density_10k
  let lo_density_75k = $lo_density_75k
  print hi_trip_v hi_tap_v lo_trip_v lo_tap_v
  print hi_td_10k_ns hi_td_75k_ns lo_td_10k_ns lo_td_75k_ns
  print hi_band_10k_hz hi_band_75k_hz lo_band_10k_hz lo_band_75k_hz
  print hi_noise_10k_v hi_noise_75k_v lo_noise_10k_v lo_noise_75k_v
  print hi_density_10k hi_density_75k lo_density_10k lo_density_75k
else
  echo "model noise: a delay from the trip point is not positive, or a band is past the sweep"
  echo "t_d of $td_hi_10k, $td_hi_75k, $td_lo_10k and $td_lo_75k ns"
end
.endc
.end
