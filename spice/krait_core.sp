* krait_core
.include krait_comparator.sp
.include krait_switch.sp

.subckt krait_core VDD VSS PRE SEL_S SEL_R CX RSNS RREF VH VL IBN IBP HI LO

* COMPARATORS
XHI VDD VSS CX VH IBN IBP HI krait_comparator
XLO VDD VSS CX VL IBN IBP LO krait_comparator

* SWITCH NETWORK
XSW VDD VSS PRE SEL_S SEL_R CX RSNS RREF krait_switch

* WIRING
* Estimated loads until the core is drawn: CX runs past both comparators
* and the switch, the taps run across the comparator pair.
XCWCX CX VSS cparasitic c=25f
XCWVH VH VSS cparasitic c=8f
XCWVL VL VSS cparasitic c=8f
.ends krait_core
