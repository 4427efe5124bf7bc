* krait_release
.subckt krait_release VDD VSS SEL_S SEL_R DLY0 DLY1 SEL_S_D SEL_R_D

* LINE INPUT
* The selects are never high together, so one line serves both.
XNP1 selb SEL_S nor_mid VDD sg13_lv_pmos w=2u l=0.13u
XNP2 nor_mid SEL_R VDD VDD sg13_lv_pmos w=2u l=0.13u
XNN1 selb SEL_S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNN2 selb SEL_R VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XT0N tap0 selb VSS VSS sg13_lv_nmos w=1u l=0.13u
XT0P tap0 selb VDD VDD sg13_lv_pmos w=2u l=0.13u

* DELAY LINE
* Each step is one rising and one falling RC edge read by the same
* inverter, so a shift of its threshold cancels to first order.
XR1 tap0 line1 VSS rppd w=0.5u l=38u
XC1 line1 VSS cap_cmim w=3u l=3u
XI1N n1 line1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI1P n1 line1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XR2 n1 line2 VSS rppd w=0.5u l=38u
XC2 line2 VSS cap_cmim w=3u l=3u
XI2N tap1 line2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI2P tap1 line2 VDD VDD sg13_lv_pmos w=2u l=0.13u

XR3 tap1 line3 VSS rppd w=0.5u l=38u
XC3 line3 VSS cap_cmim w=3u l=3u
XI3N n3 line3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI3P n3 line3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XR4 n3 line4 VSS rppd w=0.5u l=38u
XC4 line4 VSS cap_cmim w=3u l=3u
XI4N tap2 line4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI4P tap2 line4 VDD VDD sg13_lv_pmos w=2u l=0.13u

XR5 tap2 line5 VSS rppd w=0.5u l=38u
XC5 line5 VSS cap_cmim w=3u l=3u
XI5N n5 line5 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI5P n5 line5 VDD VDD sg13_lv_pmos w=2u l=0.13u
XR6 n5 line6 VSS rppd w=0.5u l=38u
XC6 line6 VSS cap_cmim w=3u l=3u
XI6N tap3 line6 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI6P tap3 line6 VDD VDD sg13_lv_pmos w=2u l=0.13u

* TAP SELECTION
XD0N dly0b DLY0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD0P dly0b DLY0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD1N dly1b DLY1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD1P dly1b DLY1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XM0N tap0 dly0b low VSS sg13_lv_nmos w=0.5u l=0.13u
XM0P tap0 DLY0 low VDD sg13_lv_pmos w=1u l=0.13u
XM1N tap1 DLY0 low VSS sg13_lv_nmos w=0.5u l=0.13u
XM1P tap1 dly0b low VDD sg13_lv_pmos w=1u l=0.13u
XM2N tap2 dly0b high VSS sg13_lv_nmos w=0.5u l=0.13u
XM2P tap2 DLY0 high VDD sg13_lv_pmos w=1u l=0.13u
XM3N tap3 DLY0 high VSS sg13_lv_nmos w=0.5u l=0.13u
XM3P tap3 dly0b high VDD sg13_lv_pmos w=1u l=0.13u
XMLN low dly1b tap VSS sg13_lv_nmos w=0.5u l=0.13u
XMLP low DLY1 tap VDD sg13_lv_pmos w=1u l=0.13u
XMHN high DLY1 tap VSS sg13_lv_nmos w=0.5u l=0.13u
XMHP high dly1b tap VDD sg13_lv_pmos w=1u l=0.13u

* GATING
* Each output is its select AND the selected tap, so it falls with the
* select at once.
XGSN1 gs_b SEL_S gs_mid VSS sg13_lv_nmos w=1u l=0.13u
XGSN2 gs_mid tap VSS VSS sg13_lv_nmos w=1u l=0.13u
XGSP1 gs_b SEL_S VDD VDD sg13_lv_pmos w=1u l=0.13u
XGSP2 gs_b tap VDD VDD sg13_lv_pmos w=1u l=0.13u
XOSN SEL_S_D gs_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XOSP SEL_S_D gs_b VDD VDD sg13_lv_pmos w=2u l=0.13u
XGRN1 gr_b SEL_R gr_mid VSS sg13_lv_nmos w=1u l=0.13u
XGRN2 gr_mid tap VSS VSS sg13_lv_nmos w=1u l=0.13u
XGRP1 gr_b SEL_R VDD VDD sg13_lv_pmos w=1u l=0.13u
XGRP2 gr_b tap VDD VDD sg13_lv_pmos w=1u l=0.13u
XORN SEL_R_D gr_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XORP SEL_R_D gr_b VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends krait_release
