* krait_macro
.include krait_bias.sp
.include krait_ladder.sp
.include krait_capacitor.sp
.include krait_core.sp

.subckt krait_macro VDD VSS EN PRE SEL_S SEL_R DLY0 DLY1 CX RSNS RREF HI LO

* REFERENCES
XBIAS VDD VSS EN IBN IBP krait_bias
XLADDER VDD VSS EN VH VL krait_ladder

* CORE AND TIMING CAPACITOR
XCORE VDD VSS EN PRE SEL_S SEL_R DLY0 DLY1 CX RSNS RREF VH VL IBN IBP HI LO krait_core
XCAP CX VSS krait_capacitor

* WIRING
* Bias and tap routes from the reference corner to the core, and the strap
* from the capacitor array to the core.
XCWIBN IBN VSS cparasitic c=20f
XCWIBP IBP VSS cparasitic c=20f
XCWVH VH VSS cparasitic c=15f
XCWVL VL VSS cparasitic c=15f
XCWCX CX VSS cparasitic c=30f
.ends krait_macro
