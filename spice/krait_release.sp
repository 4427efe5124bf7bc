* krait_release
.subckt krait_release VDD VSS SEL_S SEL_R DLY0 DLY1 SEL_S_D SEL_R_D

* LINE INPUT
* The selects are never high together, so one line serves both.
XNN1 selb SEL_S VSS VSS sg13_lv_nmos w=2u l=0.13u ; sharp first edge
XNN2 selb SEL_R VSS VSS sg13_lv_nmos w=2u l=0.13u
XNP1 selb SEL_S nor_mid VDD sg13_lv_pmos w=4u l=0.13u ; reset only, not timed
XNP2 nor_mid SEL_R VDD VDD sg13_lv_pmos w=4u l=0.13u

* DELAY LINE
* Each stage is rppd into one inverter, so a step is one rising and one
* falling RC edge read at the same threshold, and a shift of that threshold
* cancels to first order. The inverter's gate is most of the stage's
* capacitance, and the MIM is kept small because its corner moves with the
* rppd corner and widens the spread of the step. Its top plate is on VSS,
* so one TopMetal1 sheet covers every MIM. The first half step gives tap 0
* the same edge as the later taps.
XR0 selb line0 VSS rppd w=0.5u l=12u ; 6.2 kOhm, sets the step
XC0 VSS line0 cap_cmim w=2u l=2u ; 6 fF, smallest MIM
XI0N tap0 line0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; fast crossing at ss, -40 C
XI0P tap0 line0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

XR1 tap0 line1 VSS rppd w=0.5u l=12u
XC1 VSS line1 cap_cmim w=2u l=2u
XI1N odd1 line1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI1P odd1 line1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XR2 odd1 line2 VSS rppd w=0.5u l=12u
XC2 VSS line2 cap_cmim w=2u l=2u
XI2N tap1 line2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI2P tap1 line2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

XR3 tap1 line3 VSS rppd w=0.5u l=12u
XC3 VSS line3 cap_cmim w=2u l=2u
XI3N odd3 line3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI3P odd3 line3 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XR4 odd3 line4 VSS rppd w=0.5u l=12u
XC4 VSS line4 cap_cmim w=2u l=2u
XI4N tap2 line4 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI4P tap2 line4 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

XR5 tap2 line5 VSS rppd w=0.5u l=12u
XC5 VSS line5 cap_cmim w=2u l=2u
XI5N odd5 line5 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI5P odd5 line5 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XR6 odd5 line6 VSS rppd w=0.5u l=12u
XC6 VSS line6 cap_cmim w=2u l=2u
XI6N tap3 line6 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI6P tap3 line6 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

* DUMMY STAGE
* It loads tap 3 as the next stage loads taps 0 to 2.
XR7 tap3 line7 VSS rppd w=0.5u l=12u
XC7 VSS line7 cap_cmim w=2u l=2u
XI7N spare line7 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI7P spare line7 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

* TAP SELECTION
* Two levels of transmission gates, so every tap passes through the same
* two gates.
XD0N dly0b DLY0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD0P dly0b DLY0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD1N dly1b DLY1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD1P dly1b DLY1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XM0N tap0 dly0b low VSS sg13_lv_nmos w=1u l=0.13u
XM0P tap0 DLY0 low VDD sg13_lv_pmos w=2u l=0.13u
XM1N tap1 DLY0 low VSS sg13_lv_nmos w=1u l=0.13u
XM1P tap1 dly0b low VDD sg13_lv_pmos w=2u l=0.13u
XM2N tap2 dly0b high VSS sg13_lv_nmos w=1u l=0.13u
XM2P tap2 DLY0 high VDD sg13_lv_pmos w=2u l=0.13u
XM3N tap3 DLY0 high VSS sg13_lv_nmos w=1u l=0.13u
XM3P tap3 dly0b high VDD sg13_lv_pmos w=2u l=0.13u
XMLN low dly1b tap VSS sg13_lv_nmos w=1u l=0.13u
XMLP low DLY1 tap VDD sg13_lv_pmos w=2u l=0.13u
XMHN high DLY1 tap VSS sg13_lv_nmos w=1u l=0.13u
XMHP high dly1b tap VDD sg13_lv_pmos w=2u l=0.13u

* GATING
* Each output is its select AND the selected tap, so it falls with its
* select at once. The tap, which comes last, drives the upper NMOS.
XGSN1 gate_s tap mid_s VSS sg13_lv_nmos w=1u l=0.13u
XGSN2 mid_s SEL_S VSS VSS sg13_lv_nmos w=1u l=0.13u
XGSP1 gate_s tap VDD VDD sg13_lv_pmos w=1u l=0.13u
XGSP2 gate_s SEL_S VDD VDD sg13_lv_pmos w=1u l=0.13u
XOSN SEL_S_D gate_s VSS VSS sg13_lv_nmos w=1u l=0.13u
XOSP SEL_S_D gate_s VDD VDD sg13_lv_pmos w=2u l=0.13u

XGRN1 gate_r tap mid_r VSS sg13_lv_nmos w=1u l=0.13u
XGRN2 mid_r SEL_R VSS VSS sg13_lv_nmos w=1u l=0.13u
XGRP1 gate_r tap VDD VDD sg13_lv_pmos w=1u l=0.13u
XGRP2 gate_r SEL_R VDD VDD sg13_lv_pmos w=1u l=0.13u
XORN SEL_R_D gate_r VSS VSS sg13_lv_nmos w=1u l=0.13u
XORP SEL_R_D gate_r VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends krait_release
