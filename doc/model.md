# Timed model

krait_model (model/krait_model.sv) is a real-number SystemVerilog model of krait_macro for the chip's simulations. CX is precharged through the gate's resistance and discharged through the selected resistor with its switch's resistance in series. Each select turns its switch on after the release delay of the DLY code applied, and off at once. The idle resistor's bottom end floats with its capacitance (design review R3), and a leakage current is drawn from CX. Each comparator trips where CX crosses its threshold, a fraction of VDD, less an input offset, and its output follows a fixed delay later, so its delay against a ramp of slope s is fixed + offset / s. Comparator noise is a seeded timing jitter, the comparator's input noise at that slope over the slope. VDD is a real input, so the thresholds follow a supply ramp. With EN low, HI and LO are low, as on the macro, where they take up to 0.47 us to fall after EN at slow (`powerdown` bench, outputs_low_us) while the model drops them at once.

| Port | Type | Function |
|---|---|---|
| vdd | real input | Supply, V |
| en, pre, sel_s, sel_r, dly | input | As on the macro |
| r_sensor, r_reference | real input | Resistance from CX to RSNS and to RREF, routes included, Ohm |
| c_sensor, c_reference | real input | Capacitance outside the macro on RSNS and on RREF, F |
| cx | real output | CX, V |
| hi, lo | output | As on the macro |

Its parameters default to the typical corner's characterisation and are read from a file given as `+krait_parameters=FILE`, one name and value a line. The `model` bench of the sign-off writes such a file at every corner from its own block runs (scripts/characterise.tcl):

| Parameter | Block run |
|---|---|
| k_hi, k_lo | Ladder taps at rest over VDD, loaded by both comparators (bench/model_comparator.sp) |
| hi_delay_10k, hi_slope_10k, lo_delay_10k, lo_slope_10k, and the same at 75k | Each comparator's delay from CX crossing its resting tap, and CX's slope there, in a 10 and a 75 kOhm discharge (bench/model_comparator.sp) |
| c_x | CX ramped from 0.75 to 0.25 VDD with every switch off, the CX route included (bench/model_loads.sp) |
| c_idle | RSNS ramped the same way |
| i_leak | Current drawn from CX at mid-supply, every switch off |
| r_precharge, r_switch_s, r_switch_r | PRE on with 20 kOhm on CX; SEL_S, then SEL_R, on with 10 kOhm from mid-supply |
| release_0 to release_3 | From a select crossing VDD/2 to its pin falling halfway, at each DLY code, the mean of both selects (bench/model_release.sp) |
| hi_noise_10k, hi_noise_75k, lo_noise_10k, lo_noise_75k | Input-referred noise from .noise at each comparator's trip point, integrated over a bandwidth set by its delay at that slope (bench/model_noise.sp, `enob` bench only). An estimate, since ngspice has no periodic noise analysis |

