* krait_bias
.subckt krait_bias VDD VSS EN IBN IBP

* ENABLE
XMINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFN IBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFP IBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* NMOS REFERENCE
* The diode is built from two comparator mirror units (1u/1u), so each
* mirror unit copies 2.5 uA at tt with its drain at the diode voltage.
* At 1 um the NMOS output conductance is high, and a unit with its drain
* at VDD carries about 3.4 uA.
XMN1A IBN IBN VSS VSS sg13_lv_nmos w=1u l=1u
XMN1B IBN IBN VSS VSS sg13_lv_nmos w=1u l=1u
XMN2 ndrain IBN nres VSS sg13_lv_nmos w=8u l=1u ng=4 ; K = 4
XRB nres VSS VSS rppd w=1u l=66u ; 2.5 uA a unit at tt

* The long devices have a low threshold and XMN2 leaks a few hundred nA
* at 125 C with its gate at VSS, so its drain is opened when EN is low.
XMEN IBP EN ndrain VSS sg13_lv_nmos w=2u l=0.13u

* PMOS MIRROR
* Two comparator mirror units (2u/1u) on IBP.
XMP1A IBP IBP VDD VDD sg13_lv_pmos w=2u l=1u
XMP1B IBP IBP VDD VDD sg13_lv_pmos w=2u l=1u
XMP2A IBN IBP VDD VDD sg13_lv_pmos w=2u l=1u
XMP2B IBN IBP VDD VDD sg13_lv_pmos w=2u l=1u

* START-UP
* nsense rises through the long pull-up while IBN is low and XMSU drives
* IBN up from IBP. Once the reference runs, XMSEN (an interface unit on
* IBN) sinks its full mirror current against a pull-up of a few hundred nA,
* so nsense sits near VSS and XMSU sees a negative Vgs.
XMPU nsense ENB VDD VDD sg13_lv_pmos w=0.3u l=20u
XMSEN nsense IBN VSS VSS sg13_lv_nmos w=1u l=1u
XMSOFF nsense ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSU IBP nsense IBN VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum length for low leakage at EN low

* WIRING
* IBN and IBP run to both comparators.
XCWN IBN VSS cparasitic c=20f
XCWP IBP VSS cparasitic c=20f
.ends krait_bias
