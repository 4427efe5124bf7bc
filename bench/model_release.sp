krait model characterisation: select release delay at each DLY code
.include ../spice/krait_macro.sp
.include pins.sp

* SUPPLY
VSUP vdd 0 {vdd}
VON on 0 {vdd}
VHALF half 0 {0.5*vdd}

* SELECTS AND CODES
* From tcodes each code in turn is set, then SEL_S and SEL_R are pulsed for
* 20 ns each, 40 ns apart, as the control does with every switch off
* between. Every edge is 100 ps through 100 Ohm, as from a logic output.
.param tedge=100p tcode=100n tcodes=20n
VDLY0 d0_src 0 PWL(0 0 {tcodes+tcode} 0 {tcodes+tcode+tedge} {vdd} {tcodes+2*tcode} {vdd}
+ {tcodes+2*tcode+tedge} 0 {tcodes+3*tcode} 0 {tcodes+3*tcode+tedge} {vdd})
VDLY1 d1_src 0 PWL(0 0 {tcodes+2*tcode} 0 {tcodes+2*tcode+tedge} {vdd})
VSELS sels_src 0 PULSE(0 {vdd} {tcodes+20n} {tedge} {tedge} 20n {tcode})
VSELR selr_src 0 PULSE(0 {vdd} {tcodes+60n} {tedge} {tedge} 20n {tcode})
RD0 d0_src dly0 100
RD1 d1_src dly1 100
RSELS sels_src sel_s 100
RSELR selr_src sel_r 100

* MACRO
* CX is held at mid-supply, and each pin is fed from mid-supply through
* 10 kOhm, so a T-switch pulls its pin down as it conducts.
XDUT vdd 0 on 0 sel_s sel_r dly0 dly1 half rsns rref hi lo krait_macro
RSENS half rsns 10k
RREF half rref 10k

.save v(vdd) v(half) v(sel_s) v(sel_r) v(rsns) v(rref)

* The run starts at the operating point with EN high. A largest step of
* 0.2 ns reads each delay within 1 ps of a 50 ps step.
.tran 10p {tcodes + 4*tcode} 0 0.2n

.control
set num_threads=1
run

* DELAYS
* From the select pin crossing half the supply to the switch's pin falling
* to half its resting level. A missed event prints no figure, so the
* characterisation fails. The codes start at tcodes, 20 ns, written here
* as a number.
meas tran vmid find v(half) at=10n
meas tran v_rest find v(rsns) at=15n
let pin_half = 0.5 * v_rest
let found = 1
let index = 0
while index lt 4
  let t_from = 20n + index * 100n
  let t_s_in = -1
  let t_s_on = -1
  let t_r_in = -1
  let t_r_on = -1
  meas tran t_s_in when v(sel_s)=vmid rise=1 td=$&t_from
  meas tran t_s_on when v(rsns)=pin_half fall=1 td=$&t_from
  meas tran t_r_in when v(sel_r)=vmid rise=1 td=$&t_from
  meas tran t_r_on when v(rref)=pin_half fall=1 td=$&t_from
  let t_to = t_from + 100n
  if t_s_in gt t_from and t_s_on gt t_s_in and t_r_in gt t_s_on and t_r_on gt t_r_in and t_r_on lt t_to
    let release_s = (t_s_on - t_s_in) * 1e9
    let release_r = (t_r_on - t_r_in) * 1e9
    let release = (release_s + release_r) / 2
    echo "release_s$&index = $&release_s"
    echo "release_r$&index = $&release_r"
    echo "release_$&index = $&release"
  else
    let found = 0
  end
  let index = index + 1
end
if found eq 0
  echo "model characterisation: a release edge was not found"
end
.endc
.end
