* krait_switch
.include krait_release.sp

.subckt krait_switch VDD VSS EN PRE SEL_S SEL_R DLY0 DLY1 CX RSNS RREF

* RELEASE DELAY
* The selects turn on DLY steps late and turn off at once.
XREL VDD VSS SEL_S SEL_R DLY0 DLY1 sel_s_d sel_r_d krait_release

* POWER-DOWN
* The middle-node pull-ups draw from a header that EN opens, so with EN low
* no T-switch has the supply across its 80 um lower device.
XENN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* PRECHARGE DRIVER
* Three stages give gpre = not PRE for the PMOS, and npre2 = PRE drives the
* NMOS. The last stage pulls up hard and down softly, so the PMOS turns off
* faster than it turns on.
XPD1N npre1 PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD1P npre1 PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD2N npre2 npre1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPD2P npre2 npre1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XPD3N gpre npre2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
XPD3P gpre npre2 VDD VDD sg13_lv_pmos w=6u l=0.13u ; fast turn-off

* PRECHARGE TRANSMISSION GATE
* Thick oxide, because a thin-oxide PMOS of the same Ron leaks about
* 0.6 uA at 125 C. The PMOS carries the precharge. The NMOS half, with a
* 0.7 V threshold, conducts only while CX is below about 0.35 V, at the
* start of a precharge.
XMPRE CX gpre VDD VDD sg13_hv_pmos w=64u l=0.4u ng=8 ; 220 Ohm at tt
XMPREN VDD npre2 CX VSS sg13_hv_nmos w=10u l=0.45u ng=2

* SENSOR SELECT DRIVER
* Two stages give gsel_s = sel_s_d, with a strong pull-down for a fast
* turn-off.
XSS1N nsel_s sel_s_d VSS VSS sg13_lv_nmos w=1u l=0.13u
XSS1P nsel_s sel_s_d VDD VDD sg13_lv_pmos w=2u l=0.13u
XSS2N gsel_s nsel_s VSS VSS sg13_lv_nmos w=6u l=0.13u ; fast turn-off
XSS2P gsel_s nsel_s VDD VDD sg13_lv_pmos w=2u l=0.13u ; slower turn-on

* SENSOR T-SWITCH
* The upper device has shared-drain fingers, so RSNS sees one narrow
* drain stripe per finger pair. When off, mid_s is pulled to VDD and the
* upper device sits at negative Vgs.
XMSU RSNS gsel_s mid_s VSS sg13_lv_nmos w=60u l=0.13u ng=8 ; 10 Ohm
XMSL mid_s gsel_s VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; 7.5 Ohm
XMSM mid_s gsel_s sup_s VDD sg13_lv_pmos w=1u l=0.13u
XMSE sup_s enb VDD VDD sg13_lv_pmos w=2u l=0.13u

* REFERENCE SELECT DRIVER
XSR1N nsel_r sel_r_d VSS VSS sg13_lv_nmos w=1u l=0.13u
XSR1P nsel_r sel_r_d VDD VDD sg13_lv_pmos w=2u l=0.13u
XSR2N gsel_r nsel_r VSS VSS sg13_lv_nmos w=6u l=0.13u ; fast turn-off
XSR2P gsel_r nsel_r VDD VDD sg13_lv_pmos w=2u l=0.13u ; slower turn-on

* REFERENCE T-SWITCH
XMRU RREF gsel_r mid_r VSS sg13_lv_nmos w=60u l=0.13u ng=8 ; 10 Ohm
XMRL mid_r gsel_r VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; 7.5 Ohm
XMRM mid_r gsel_r sup_r VDD sg13_lv_pmos w=1u l=0.13u
XMRE sup_r enb VDD VDD sg13_lv_pmos w=2u l=0.13u

.ends krait_switch
