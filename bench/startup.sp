bias and ladder start-up from a supply ramp and from an EN step
.include ../spice/krait_bias.sp
.include ../spice/krait_ladder.sp
.include ../spice/krait_core.sp
.include pins.sp

.param tramp=10u ten=5u tstop=14u

* COMPARATOR LOAD
* Both comparators in krait_core on the ladder taps, with CX held near VDD
* as in precharge and every switch off. EN is the bias's own.
.subckt comparator_pair VDD VSS EN VH VL IBN IBP
RCX VDD cx 10k
XCORE VDD VSS EN VSS VSS VSS VSS VSS cx rsns rref VH VL IBN IBP hi lo krait_core
.ends comparator_pair

* SUPPLY RAMP
* EN follows the pin supply through 1 kOhm, as from a tie-high cell.
VRAMP srcr 0 PWL(0 0 {tramp} {vdd})
XSUPR vddr 0 srcr krait_supply
REN_R vddr enr 1k
XBIASR vddr 0 enr ibnr ibpr krait_bias
XLADR vddr 0 enr vhr vlr krait_ladder
XLOADR vddr 0 enr vhr vlr ibnr ibpr comparator_pair
VMONR vddr dmonr 0
XMONR dmonr ibnr 0 0 sg13_lv_nmos w=1u l=1u

* EN STEP
VSUPE srce 0 {vdd}
XSUPE vdde 0 srce krait_supply
VEN enin 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
REN_E enin ene 1k
VBIASE vdde vddbe 0
XBIASE vddbe 0 ene ibne ibpe krait_bias
XLADE vdde 0 ene vhe vle krait_ladder
XLOADE vdde 0 ene vhe vle ibne ibpe comparator_pair
VMONE vdde dmone 0
XMONE dmone ibne 0 0 sg13_lv_nmos w=1u l=1u

.save i(vmonr) i(vmone) v(vdde) i(vbiase) v(vhr) v(vlr) v(vhe) v(vle) i(vramp) i(vsupe)
.save @n.xbiase.xmsu.nsg13_lv_nmos[ids] @n.xbiasr.xmsu.nsg13_lv_nmos[ids]
.save @n.xbiase.xmn1a.nsg13_lv_nmos[ids] @n.xbiase.xmn1b.nsg13_lv_nmos[ids]

* Every node starts at 0 V.
.tran 1n {tstop} 0 5n uic

.control
set num_threads=1
run

* FINAL VALUES
meas tran fin_r avg i(vmonr) from=13u to=14u
meas tran fin_e avg i(vmone) from=13u to=14u
meas tran iref_a avg @n.xbiase.xmn1a.nsg13_lv_nmos[ids] from=13u to=14u
meas tran iref_b avg @n.xbiase.xmn1b.nsg13_lv_nmos[ids] from=13u to=14u
meas tran isu_e avg @n.xbiase.xmsu.nsg13_lv_nmos[ids] from=13u to=14u
meas tran isu_r avg @n.xbiasr.xmsu.nsg13_lv_nmos[ids] from=13u to=14u
meas tran vh_v avg v(vhe) from=13u to=14u
meas tran vl_v avg v(vle) from=13u to=14u
meas tran idd_e avg i(vsupe) from=13u to=14u
meas tran vdd_v avg v(vdde) from=13u to=14u
meas tran ib_on avg i(vbiase) from=13u to=14u
meas tran ib_off avg i(vbiase) from=4u to=5u

* SETTLING
* The last sample outside the 2% band, taken from the whole record, so a
* current that never leaves the band after the event gives zero. The ramp
* end (10 us) and the EN edge (5 us) are repeated here because the control
* block cannot read .param values.
let out_r = abs(i(vmonr) - fin_r) gt 0.02 * abs(fin_r)
let out_e = abs(i(vmone) - fin_e) gt 0.02 * abs(fin_e)
let tlast_r = vecmax(time * out_r)
let tlast_e = vecmax(time * out_e)
* tramp and ten again, as numbers, because .control does not expand {param}.
let settle_ramp_us = max(tlast_r - 10e-6, 0) * 1e6
let settle_en_us = max(tlast_e - 5e-6, 0) * 1e6
let settle_us = max(settle_ramp_us, settle_en_us)

* TAP SETTLING
* The taps start at 0 V, where the ladder holds them while EN is low, and
* are settled once both stay within 0.1% of their final values after the EN
* step, a third of a millivolt at VL.
let out_taps = (abs(v(vhe) - vh_v) gt 1e-3 * vh_v) | (abs(v(vle) - vl_v) gt 1e-3 * vl_v)
let tap_settle_ns = max(vecmax(time * out_taps) - 5e-6, 0) * 1e9

* FIGURES
let i_bias_ua = abs(iref_a + iref_b) * 1e6
let i_mon_ua = abs(fin_e) * 1e6
let i_mon_ramp_ua = abs(fin_r) * 1e6
let i_startup_na = max(abs(isu_e), abs(isu_r)) * 1e9
let startup_pct = 100 * i_startup_na * 1e-9 / (i_bias_ua * 1e-6)
let vh_ratio = vh_v / vdd_v
let vl_ratio = vl_v / vdd_v
let i_supply_ua = abs(idd_e) * 1e6
let i_bias_supply_ua = abs(ib_on) * 1e6
let i_bias_off_na = abs(ib_off) * 1e9
print settle_us settle_ramp_us settle_en_us tap_settle_ns
print i_bias_ua i_mon_ua i_mon_ramp_ua i_startup_na startup_pct
print vh_v vl_v vh_ratio vl_ratio i_supply_ua i_bias_supply_ua i_bias_off_na
.endc
.end
