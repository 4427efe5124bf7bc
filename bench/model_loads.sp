krait model characterisation: capacitance, switch resistance and leakage
.include ../spice/krait_macro.sp
.include pins.sp

* SUPPLY
VSUP vdd 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VHALF half 0 {vdd/2}

* CX CAPACITANCE, IDLE-END CAPACITANCE AND LEAKAGE
* Every switch off. CX is held at mid-supply, through its route as in the
* benches, and its standing current is the leakage.
* It is then ramped from 0.75 to 0.25 VDD, the range timed, and RSNS is
* ramped after it over the same range.
XLOAD vdd 0 on off off off off off cx_a rsns_a rref_a hi_a lo_a krait_macro
XPCX cx_a cx_a_far 0 krait_route cpin=0.1p
VCXA cx_a_far 0 PWL(0 {0.5*vdd} 0.3u {0.5*vdd} 0.4u {0.75*vdd} 0.6u {0.75*vdd} 0.8u {0.25*vdd})
VRSNSA rsns_a 0 PWL(0 {0.75*vdd} 1.0u {0.75*vdd} 1.2u {0.25*vdd})
VRREFA rref_a 0 {0.5*vdd}

* PRECHARGE GATE
* PRE on, CX loaded by 20 kOhm to VSS.
XPRE vdd 0 on on off off off off cx_b rsns_b rref_b hi_b lo_b krait_macro
RLOADB cx_b 0 20k
VRSNSB rsns_b 0 {0.5*vdd}
VRREFB rref_b 0 {0.5*vdd}

* SELECT SWITCH
* SEL_S on, 10 kOhm from mid-supply into RSNS, as early in a 10 kOhm
* discharge.
XSEL vdd 0 on off on off off off cx_c rsns_c rref_c hi_c lo_c krait_macro
VCXC cx_c 0 {0.5*vdd}
RSENSC cx_c rsns_c 10k
VRREFC rref_c 0 {0.5*vdd}

* The same with SEL_R on, into RREF, so each switch and its route to the
* pin get a figure of their own.
XSELR vdd 0 on off off on off off cx_d rsns_d rref_d hi_d lo_d krait_macro
VCXD cx_d 0 {0.5*vdd}
RREFD cx_d rref_d 10k
VRSNSD rsns_d 0 {0.5*vdd}

* The run starts at the operating point with EN high.
.tran 1n 1.3u 0 2n

.control
set num_threads=1
run

* STANDING VALUES
meas tran vdd_pin avg v(vdd) from=0.1u to=0.3u
meas tran i_cx_rest avg i(vcxa) from=0.1u to=0.3u
meas tran v_cx_b avg v(cx_b) from=0.1u to=0.3u
meas tran v_rsns_c avg v(rsns_c) from=0.1u to=0.3u
meas tran v_rref_d avg v(rref_d) from=0.1u to=0.3u

* CHARGING CURRENTS
* Each ramp is 0.5 VDD in 200 ns. The middle 100 ns is averaged, less the
* node's standing current just before its ramp.
meas tran i_cx avg i(vcxa) from=0.65u to=0.75u
meas tran i_cx_held avg i(vcxa) from=0.5u to=0.6u
meas tran i_rsns avg i(vrsnsa) from=1.05u to=1.15u
meas tran i_rsns_held avg i(vrsnsa) from=0.9u to=1.0u
let slope = 0.5 * vdd_pin / 200e-9

* FIGURES
* The source current flows out of its positive node, so a current drawn
* from CX to VSS reads negative.
let c_x = abs(i_cx - i_cx_held) / slope
let c_idle = abs(i_rsns - i_rsns_held) / slope
let i_leak = -i_cx_rest
let r_precharge = (vdd_pin - v_cx_b) / (v_cx_b / 20e3)
let r_switch_s = v_rsns_c / ((0.5 * vdd_pin - v_rsns_c) / 10e3)
let r_switch_r = v_rref_d / ((0.5 * vdd_pin - v_rref_d) / 10e3)
print c_x c_idle i_leak r_precharge r_switch_s r_switch_r
.endc
.end
