krait core paths: resistance from RSNS and RREF through the T-switches to VSS
.include ../spice/krait_core.sp

* SUPPLY AND IDLE INPUTS
* The comparators stay unbiased, since the switch network needs only VDD.
VSUP vdd 0 {vdd}
RPRE pre 0 1k
RIBN ibn 0 1k
RIBP ibp vdd 1k
RVH vh 0 1k
RVL vl 0 1k
RCX cx 0 1k

* SELECTS
* SEL_S is on from 0.1 to 0.5 us and SEL_R from 0.6 to 1.0 us, each through
* 100 Ohm with 1 ns edges.
VSELS sel_s_source 0 PWL(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
RSELS sel_s_source sel_s 100
VSELR sel_r_source 0 PWL(0 0 600n 0 601n {vdd} 1000n {vdd} 1001n 0)
RSELR sel_r_source sel_r 100

* TEST CURRENTS
* Two steps of 50 uA into each pin while its switch is on. The 10 MOhm shunt
* keeps the idle pin from floating and takes 2.5e-6 of the current.
IRSNS 0 rsns PWL(0 0 200n 0 201n 50u 300n 50u 301n 100u 400n 100u 401n 0)
RRSNS rsns 0 10Meg
IRREF 0 rref PWL(0 0 700n 0 701n 50u 800n 50u 801n 100u 900n 100u 901n 0)
RRREF rref 0 10Meg

XCORE vdd 0 vdd pre sel_s sel_r 0 0 cx rsns rref vh vl ibn ibp hi lo krait_core

* Every node starts at 0 V, because the operating point with the release
* delay's inverter chain does not converge at the slow corner. Every switch
* has settled long before the first current step.
.tran 1n 1.1u 0 2n uic

.control
set num_threads=1
run

* Each level is read at the end of its 100 ns, and the resistance is the
* step in voltage over the step in current, so leakage drops out.
meas tran v_sensor_low find v(rsns) at=295n
meas tran v_sensor_high find v(rsns) at=395n
meas tran v_reference_low find v(rref) at=795n
meas tran v_reference_high find v(rref) at=895n

let r_sensor_path_ohm = (v_sensor_high - v_sensor_low) / 50u
let r_reference_path_ohm = (v_reference_high - v_reference_low) / 50u
let r_path_difference_ohm = abs(r_sensor_path_ohm - r_reference_path_ohm)
print r_sensor_path_ohm r_reference_path_ohm r_path_difference_ohm
.endc
.end
