switch network: on-resistance, precharge, leakage, drain capacitance and edges
.include ../spice/krait_switch.sp
.include ../spice/krait_capacitor.sp
.include pins.sp

VSRC src 0 {vdd}

* PHASE SEQUENCE
* CX starts at 0.25 VDD. Precharge for 128 ns, one 4 ns cycle off, the
* sensor for 600 ns, off, precharge again, then the reference.
XSUP vddm 0 src krait_supply
VPRE prein 0 PWL(0 0 2n 0 2.1n {vdd} 130n {vdd} 130.1n 0 738n 0 738.1n {vdd} 866n {vdd} 866.1n 0)
VSELS selsin 0 PWL(0 0 134n 0 134.1n {vdd} 734n {vdd} 734.1n 0)
VSELR selrin 0 PWL(0 0 870n 0 870.1n {vdd})
RPRE prein pre 500
RSELS selsin sels 500
RSELR selrin selr 500
XSW vddm 0 vddm pre sels selr 0 0 cx rsns rref krait_switch
XCAP cx 0 krait_capacitor
XRCX cx cxfar 0 krait_route
XRRS rsns rsfar 0 krait_route
XRRR rref rrfar 0 krait_route
RSENS cxfar rsfar 20k
RREFB cxfar rrfar 20k
.ic v(cx)={0.25*vdd}

* ON-RESISTANCE
* Every switch on. 1 mA into each select stack, 10 uA out of CX near VDD.
RONT vddon src 0.5
XON vddon 0 vddon vddon vddon vddon 0 0 cxon rsnson rrefon krait_switch
ISNS 0 rsnson 1m
IREF 0 rrefon 1m
IPRE cxon 0 10u

* LEAKAGE
* Every switch off, CX held by a source at four levels, the idle
* resistors in place so the select leakage reaches CX.
.subckt leak_case VDD CXH
XSW VDD 0 VDD 0 0 0 0 0 cx rs rr krait_switch
XRCX cx far 0 krait_route
XRRS rs rsfar 0 krait_route
XRRR rr rrfar 0 krait_route
RSENS far rsfar 20k
RREFB far rrfar 20k
VHOLD CXH cx 0
.ends leak_case
VL1 cxh1 0 {0.25*vdd}
VL2 cxh2 0 {0.5*vdd}
VL3 cxh3 0 {0.75*vdd}
VL4 cxh4 0 {vdd}
XL1 src cxh1 leak_case
XL2 src cxh2 leak_case
XL3 src cxh3 leak_case
XL4 src cxh4 leak_case

* DRAIN CAPACITANCE
* Every switch off. RSNS and RREF are ramped from 0.25 to 1 VDD in 200 ns
* and C is taken from the charging current.
VCXC cxc 0 {0.5*vdd}
VRSC rsc 0 PWL(0 {0.25*vdd} 100n {0.25*vdd} 300n {vdd})
VRRC rrc 0 PWL(0 {0.25*vdd} 100n {0.25*vdd} 300n {vdd})
XCSW src 0 src 0 0 0 0 0 cxc rsc rrc krait_switch

.save v(vddm) v(cx) v(xsw.gpre) v(xsw.gsel_s) v(xsw.gsel_r) v(pre) v(sels) v(selr)
.save v(vddon) v(cxon) v(rsnson) v(rrefon)
.save i(vl1) i(vl2) i(vl3) i(vl4) i(vrsc) i(vrrc)

.tran 0.1n 1000n 0 0.2n

.control
set num_threads=1
run

* SUPPLY
meas tran vdd_v find v(vddm) at=1n
let vmid = 0.5 * vdd_v
let vlo = 0.3 * vdd_v
let vhi = 0.9 * vdd_v

* ON-RESISTANCE
meas tran v_s avg v(rsnson) from=900n to=1000n
meas tran v_r avg v(rrefon) from=900n to=1000n
meas tran v_pre avg v(cxon) from=900n to=1000n
meas tran v_on avg v(vddon) from=900n to=1000n
let ron_s = abs(v_s) / 1e-3
let ron_r = abs(v_r) / 1e-3
let ron_pre = abs(v_on - v_pre) / 10e-6

* PRECHARGE
meas tran v_end find v(cx) at=130n
meas tran vdd_end find v(vddm) at=130n
let pre_err_mv = abs(vdd_end - v_end) * 1e3
let t_pre_1mv = -1
let v_band = vdd_end - 1e-3
meas tran t_pre_1mv when v(cx)=v_band rise=1
let pre_settle_ns = (t_pre_1mv - 2e-9) * 1e9

* Charge kicked into CX as the precharge gate opens, before the sensor
* switch closes.
meas tran v_rel find v(cx) at=133.5n
let kick_pre_mv = abs(v_rel - v_end) * 1e3

* LEAKAGE
meas tran il1 avg i(vl1) from=900n to=1000n
meas tran il2 avg i(vl2) from=900n to=1000n
meas tran il3 avg i(vl3) from=900n to=1000n
meas tran il4 avg i(vl4) from=900n to=1000n
let leak_025_na = abs(il1) * 1e9
let leak_050_na = abs(il2) * 1e9
let leak_075_na = abs(il3) * 1e9
let leak_100_na = abs(il4) * 1e9
let leak_na = max(max(leak_025_na, leak_050_na), max(leak_075_na, leak_100_na))

* DRAIN CAPACITANCE
* The ramp rises 0.75 VDD in 200 ns.
meas tran i_rsc avg i(vrsc) from=150n to=250n
meas tran i_rrc avg i(vrrc) from=150n to=250n
let slope = 0.75 * vdd_v / 200e-9
let c_rsns_ff = abs(i_rsc) / slope * 1e15
let c_rref_ff = abs(i_rrc) / slope * 1e15

* EDGES
* Each switching instant is preset to -1, so a crossing that is never
* found stays negative and shows in events_found.
let t_pre_off = -1
let t_sels_on = -1
let t_sels_off = -1
let t_pre_on = -1
let t_pre_off2 = -1
let t_selr_on = -1
let t_gpre_r10 = -1
let t_gpre_r90 = -1
let t_gpre_f90 = -1
let t_gpre_f10 = -1
let t_gsel_r10 = -1
let t_gsel_r90 = -1
let t_gsel_f90 = -1
let t_gsel_f10 = -1
meas tran t_pre_off when v(xsw.gpre)=vhi rise=1
meas tran t_sels_on when v(xsw.gsel_s)=vlo rise=1
meas tran t_sels_off when v(xsw.gsel_s)=vlo fall=1
meas tran t_pre_on when v(xsw.gpre)=vhi fall=2
meas tran t_pre_off2 when v(xsw.gpre)=vhi rise=2
meas tran t_selr_on when v(xsw.gsel_r)=vlo rise=1
meas tran t_gpre_r10 when v(xsw.gpre)='0.1*vdd_v' rise=1
meas tran t_gpre_r90 when v(xsw.gpre)='0.9*vdd_v' rise=1
meas tran t_gpre_f90 when v(xsw.gpre)='0.9*vdd_v' fall=2
meas tran t_gpre_f10 when v(xsw.gpre)='0.1*vdd_v' fall=2
meas tran t_gsel_r10 when v(xsw.gsel_s)='0.1*vdd_v' rise=1
meas tran t_gsel_r90 when v(xsw.gsel_s)='0.9*vdd_v' rise=1
meas tran t_gsel_f90 when v(xsw.gsel_s)='0.9*vdd_v' fall=1
meas tran t_gsel_f10 when v(xsw.gsel_s)='0.1*vdd_v' fall=1
let t_in_pre_fall = -1
let t_in_sels_rise = -1
let t_in_sels_fall = -1
let t_in_pre_rise = -1
meas tran t_in_pre_fall when v(pre)=vmid fall=1
meas tran t_in_sels_rise when v(sels)=vmid rise=1
meas tran t_in_sels_fall when v(sels)=vmid fall=1
meas tran t_in_pre_rise when v(pre)=vmid rise=2
let found_inputs = (t_in_pre_fall gt 0) & (t_in_sels_rise gt 0) & (t_in_sels_fall gt 0) & (t_in_pre_rise gt 0)
let found = found_inputs & (t_pre_off gt 0) & (t_sels_on gt 0) & (t_sels_off gt 0) & (t_pre_on gt 0) & (t_pre_off2 gt 0) & (t_selr_on gt 0)
let found_edges = (t_gpre_r10 gt 0) & (t_gpre_r90 gt 0) & (t_gpre_f90 gt 0) & (t_gpre_f10 gt 0) & (t_gsel_r10 gt 0) & (t_gsel_r90 gt 0) & (t_gsel_f90 gt 0) & (t_gsel_f10 gt 0)
let events_found = found & found_edges & (t_pre_1mv gt 0)

* Gaps between one switch reaching off and the next reaching on: the
* precharge gate above 0.9 VDD, a select gate below 0.3 VDD.
let gap_pre_sel_ns = (t_sels_on - t_pre_off) * 1e9
let gap_sel_pre_ns = (t_pre_on - t_sels_off) * 1e9
let gap_pre_ref_ns = (t_selr_on - t_pre_off2) * 1e9
let gap_min_ns = min(min(gap_pre_sel_ns, gap_sel_pre_ns), gap_pre_ref_ns)
* Driver delays, input to gate, both at half VDD.
let t_gpre_r50 = -1
let t_gpre_f50 = -1
let t_gsel_r50 = -1
let t_gsel_f50 = -1
meas tran t_gpre_r50 when v(xsw.gpre)=vmid rise=1
meas tran t_gpre_f50 when v(xsw.gpre)=vmid fall=2
meas tran t_gsel_r50 when v(xsw.gsel_s)=vmid rise=1
meas tran t_gsel_f50 when v(xsw.gsel_s)=vmid fall=1
let found_delays = (t_gpre_r50 gt 0) & (t_gpre_f50 gt 0) & (t_gsel_r50 gt 0) & (t_gsel_f50 gt 0)
let events_found = events_found & found_delays
let delay_pre_off_ps = (t_gpre_r50 - t_in_pre_fall) * 1e12
let delay_pre_on_ps = (t_gpre_f50 - t_in_pre_rise) * 1e12
let delay_sel_on_ps = (t_gsel_r50 - t_in_sels_rise) * 1e12
let delay_sel_off_ps = (t_gsel_f50 - t_in_sels_fall) * 1e12
let pre_off_ps = abs(t_gpre_r90 - t_gpre_r10) * 1e12
let pre_on_ps = abs(t_gpre_f10 - t_gpre_f90) * 1e12
let sel_on_ps = abs(t_gsel_r90 - t_gsel_r10) * 1e12
let sel_off_ps = abs(t_gsel_f10 - t_gsel_f90) * 1e12

* FIGURES
print ron_s ron_r ron_pre pre_err_mv pre_settle_ns kick_pre_mv
print leak_na leak_025_na leak_050_na leak_075_na leak_100_na
print c_rsns_ff c_rref_ff
print events_found gap_min_ns gap_pre_sel_ns gap_sel_pre_ns gap_pre_ref_ns
print pre_off_ps pre_on_ps sel_on_ps sel_off_ps
print delay_pre_off_ps delay_pre_on_ps delay_sel_on_ps delay_sel_off_ps
.endc
.end
