krait core loads: capacitance on CX, RSNS and RREF with every switch off
.include ../spice/krait_bias.sp
.include ../spice/krait_ladder.sp
.include ../spice/krait_core.sp

* SUPPLY AND REFERENCES
* The bias and ladder run, so the comparators' inputs sit at their working
* points while CX moves.
VSUP vdd 0 {vdd}
XBIAS vdd 0 vdd ibn ibp krait_bias
XLADDER vdd 0 vdd vh vl krait_ladder

* CORE
* Every switch off. Each of CX, RSNS and RREF is held by a source and ramped
* in turn over the range it sees in a conversion, while the other two stay
* put, so each current is the charge of that node's own capacitance.
XCORE vdd 0 vdd 0 0 0 0 0 cx rsns rref vh vl ibn ibp hi lo krait_core
VCX cx 0 PWL(0 {0.25*vdd} 1.1u {0.25*vdd} 1.3u {vdd})
VRSNS rsns 0 PWL(0 {0.25*vdd} 1.5u {0.25*vdd} 1.7u {vdd})
VRREF rref 0 PWL(0 {0.25*vdd} 1.9u {0.25*vdd} 2.1u {vdd})
VHALF half 0 {vdd/2}

* KNOWN LOAD
* A plain 100 fF capacitor on the CX ramp, measured the same way, checks the
* arithmetic.
VCHECK check 0 PWL(0 {0.25*vdd} 1.1u {0.25*vdd} 1.3u {vdd})
CCHECK check 0 100f

* Every node starts at 0 V, and the bias settles within the first 1 us.
.tran 1n 2.2u 0 2n uic

.control
set num_threads=1
run

* CHARGING CURRENTS
* Each ramp is 0.75 VDD in 200 ns. The middle 100 ns of each is averaged,
* less the node's standing current over the 100 ns before its ramp, which
* takes out the switches' leakage.
meas tran half_v find v(half) at=1u
meas tran i_cx avg i(vcx) from=1.15u to=1.25u
meas tran i_cx_rest avg i(vcx) from=1.0u to=1.1u
meas tran i_rsns avg i(vrsns) from=1.55u to=1.65u
meas tran i_rsns_rest avg i(vrsns) from=1.4u to=1.5u
meas tran i_rref avg i(vrref) from=1.95u to=2.05u
meas tran i_rref_rest avg i(vrref) from=1.8u to=1.9u
meas tran i_check avg i(vcheck) from=1.15u to=1.25u
let slope = 2 * half_v * 0.75 / 200e-9

* FIGURES
let c_cx_ff = abs(i_cx - i_cx_rest) / slope * 1e15
let c_rsns_ff = abs(i_rsns - i_rsns_rest) / slope * 1e15
let c_rref_ff = abs(i_rref - i_rref_rest) / slope * 1e15
let c_pin_difference_ff = abs(c_rsns_ff - c_rref_ff)
let c_check_ff = abs(i_check) / slope * 1e15
print c_cx_ff c_rsns_ff c_rref_ff c_pin_difference_ff c_check_ff
.endc
.end
