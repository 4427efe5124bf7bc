* Bench channel: the macro with its supply, pins, resistors and logic load,
* driven by one precharge, one sensor and one reference interval.

* TIMING
.param tedge=100p tpre=128n toff=4n tsettle=20n
.param tlen_s={1.6*rsens*20p + 150n}
.param tlen_r={1.6*rref*20p + 150n}
.param t1={tsettle}
.param t2={t1 + tpre}
.param t3={t2 + toff}
.param t4={t3 + tlen_s}
.param t5={t4 + toff}
.param t6={t5 + tpre}
.param t7={t6 + toff}
.param t8={t7 + tlen_r}
.param tstop={t8 + 50n}

.subckt krait_channel HI LO CX VDD vs=1.2 rs=10k rr=20k cs=0.1p cr=0.1p

* SUPPLY AND CONTROL
* Control edges of 100 ps through 100 Ohm, as from a logic output.
VSUP vsrc 0 {vs}
XSUP VDD 0 vsrc krait_supply
VEN en_src 0 {vs}
REN en_src en 100
VPRE pre_src 0 PWL(0 0 {t1} 0 {t1+tedge} {vs} {t2} {vs} {t2+tedge} 0 {t5} 0 {t5+tedge} {vs} {t6} {vs} {t6+tedge} 0)
RPRE pre_src pre 100
VSELS sels_src 0 PWL(0 0 {t3} 0 {t3+tedge} {vs} {t4} {vs} {t4+tedge} 0)
RSELS sels_src sel_s 100
VSELR selr_src 0 PWL(0 0 {t7} 0 {t7+tedge} {vs} {t8} {vs} {t8+tedge} 0)
RSELR selr_src sel_r 100

* MACRO AND RESISTORS
XDUT VDD 0 en pre sel_s sel_r 0 0 CX rsns rref HI LO krait_macro
XPCX CX cx_far 0 krait_route cpin=0.1p
XPS rsns rsns_far 0 krait_route cpin={cs}
XPR rref rref_far 0 krait_route cpin={cr}
RSENS cx_far rsns_far {rs}
RREF cx_far rref_far {rr}

* LOGIC LOAD
* The synchroniser's first flip-flop on each comparator output.
XFHI qhi qhin 0 HI VDD VDD 0 sg13g2_dfrbp_1
XFLO qlo qlon 0 LO VDD VDD 0 sg13g2_dfrbp_1
.ends krait_channel
