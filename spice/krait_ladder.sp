* krait_ladder
.subckt krait_ladder VDD VSS EN VH VL

* ENABLE
* The ladder is opened at both ends with equal on-resistance, so the taps
* stay at 0.75 and 0.25 of VDD. Each switch is about 1% of a unit.
XMINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMTOP VDD ENB ntop VDD sg13_lv_pmos w=8u l=0.13u
XMBOT nbot EN VSS VSS sg13_lv_nmos w=3u l=0.13u

* Holds the bottom at VSS while EN is low. Left open, the two tap
* capacitors share charge through the string and both taps settle near
* VDD/2, the switching point of each comparator's pair-select inverter.
XMHOLD nbot ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* DIVIDER
* 53 squares of 260 Ohm: four units draw 20 uA at 1.2 V, so the tap
* impedance at VL is about 10.5 kOhm.
XR1 ntop VH VSS rppd w=1u l=53u
XR2 VH nmid VSS rppd w=1u l=53u
XR3 nmid VL VSS rppd w=1u l=53u
XR4 VL nbot VSS rppd w=1u l=53u

* TAP DECOUPLING
* 0.45 pF keeps the tap time constant near 5 ns, well inside the 10 ns
* that keeps the comparator kickback resistive at every slope.
XCH VH VSS cap_cmim w=17.3u l=17.3u
XCL VL VSS cap_cmim w=17.3u l=17.3u
.ends krait_ladder
