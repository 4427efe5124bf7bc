* krait_core
.include krait_comparator.sp
.include krait_switch.sp

.subckt krait_core VDD VSS EN PRE SEL_S SEL_R DLY0 DLY1 CX RSNS RREF VH VL IBN IBP HI LO

* COMPARATORS
XHI VDD VSS CX VH IBN IBP EN HI krait_comparator
XLO VDD VSS CX VL IBN IBP EN LO krait_comparator

* SWITCH NETWORK
XSW VDD VSS EN PRE SEL_S SEL_R DLY0 DLY1 CX RSNS RREF krait_switch
.ends krait_core
