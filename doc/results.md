# Results

The sign-off runs simulate krait_core as extracted from its layout (capacitance only), with the bias, ladder and capacitor still schematic and carrying their estimated wire loads. Runs named `make test` are `signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml` on commit e2a3e7f in the work tree (2026-12-21), whose logs are under build/signoff/NAME/spec/BENCH/POINT/. The interval-ratio, shift and start-up figures of that run equal, to the last digit, those of the run on b03c90d before the model was built, since their netlists and decks did not change. Runs named `make review-*` are recorded runs outside CI, one bench at one corner each through `scripts/sim.tcl`, on the schematics of commit b03c90d. The crossings were run on an earlier commit, named in their section. The schematics carry no estimated wire loads in krait_core any more, since the layout gives them.

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs).

## Interval ratio

Signed ratio error of one sensor and one reference interval, timed from the HI and LO edges (`ratio` bench, `make test`, extracted core).

| Corner | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| tt | +0.202% | -0.071% | -0.187% |
| slow | +0.225% | -0.084% | -0.223% |
| fast | +0.235% | -0.073% | -0.164% |

The error changes sign between 10 and 75 kOhm, as the budget expects, since every term vanishes at Rsens = Rref. At 10 kOhm most of it is series resistance: the select switch and the pins' 10 Ohm add to the sensor's 10 kOhm a larger share than to the reference's 20 kOhm.

`make pex CORNER=ff` repeats the fast row from a fresh clone (0.2346%, 0.0728% and 0.1641% in magnitude), as it should, since it runs the same bench on the same extraction.

Mismatch, 20 fixed-seed samples at tt and 10 kOhm (`ratio` bench, `make test`): 0.184% to 0.221% (sample 7), limit 1.2%.

Supply shift, ratio at 1.32 V against 1.08 V, tt process (`shift` bench, `make test`):

| Temperature | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| -40 C | 0.040% | 0.015% | 0.033% |
| 125 C | 0.025% | 0.008% | 0.016% |

The ratio and shift benches take a largest time step of 0.5 ns. At tt and 75 kOhm on the schematic, the signed error read -0.1540% with the earlier 0.2 ns, -0.1544% with 0.5 ns, -0.1538% with 0.1 ns and -0.1613% with 1 ns (copies of the `ratio` bench with the step changed, run once by `scripts/sim.tcl`), so 0.5 ns costs under 0.001%.

## Whole circuit

krait_macro with krait_control in d_cosim, sixteen intervals at 10 kOhm (`conversion` bench, `make test`). The edge-timed ratio error comes from the summed interval lengths between HI and LO edges. The count ratio is COUNT_S / COUNT_R against Rsens / Rref. The third and fourth interval of every four are released on the falling clock edge (design review W3), so each phase sum holds four intervals at either clock phase.

| Corner | Ratio error (edges) | Count-ratio error | COUNT_S / COUNT_R | Worst count against edges | Supply current | DONE at |
|---|---|---|---|---|---|---|
| tt | 0.202% | 0.000% | 452 / 904 | 0.53 clock | 165.8 uA | 13.48 us |
| slow | 0.228% | 0.402% | 500 / 996 | 0.67 clock | 115.5 uA | 14.23 us |
| fast | 0.237% | 0.990% | 408 / 808 | 0.32 clock | 248.2 uA | 12.69 us |

With every release on the rising edge (commit b03c90d), the same runs read 0.885%, 1.613% and 0.990%. The falling-edge release bounds each phase sum's quantisation to four counts where it was eight, but at a given sensor value it can still sit at the bound: at fast, the sensor interval (50.68 clocks) rounds up at both clock phases and the reference interval (101.12 clocks) rounds down at both, so the counts are those of the synchronous release. The model's record over 200 sensor values (ENOB, below) shows the effect on average.

The supply-current row is set at tt (240 uA). At the fast corner the bias reference runs at 8.35 uA against 5.15 uA at tt (startup table below), as a constant-gm bias does, and the average is 248 uA (design review W5).

The late release was read from the waveforms once, at tt and 10 kOhm on the schematics (a copy of the `conversion` bench cut to 6 us, saving the switch gates, both summing nodes, both taps and the idle pins, through `scripts/sim.tcl` on commit b549c5f, outside the repository):

| Interval | PRE falls to SEL rises | Precharge gate off to select gate on | SEL against the clock | Idle pin above CX at the HI edge | X of HI at the crossing |
|---|---|---|---|---|---|
| 1, S, rising edge | 4.00 ns | 4.31 ns | 0.16 ns after a rising edge | RREF 19.7 mV | 0.382 V |
| 2, R, rising edge | 4.00 ns | 4.31 ns | 0.16 ns after a rising edge | RSNS 4.8 mV | 0.390 V |
| 3, R, falling edge | 6.00 ns | 6.31 ns | 0.16 ns after a falling edge | RSNS 4.8 mV | 0.390 V |

The late interval keeps its break-before-make, only longer by half a cycle, and the selected pin sat within 1.6 mV of VSS in each. The idle pin lags CX by the charge of its node through its own resistor, more through the 20 kOhm reference than through the 10 kOhm sensor.

The specification's own line, `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k`, was run once in a fresh clone of commit 4aff9b5, on the schematics. It took 13 min 15 s on one core of 8 with other runs beside it and ended with DONE at 30.61 us and no FAULT. COUNT_S / COUNT_R read 3720 / 992, every interval's count was within 0.23 clock of its edge-timed length, the edge-timed ratio error was 0.201%, and the macro drew 102.8 uA. The sensor interval (464.92 clocks) rounds up and the reference interval (124.23 clocks) rounds down at both clock phases, and the count ratio falls on 3.75 exactly, so its error reads 0.000%.

Bad inputs at tt (`make bad-inputs` on commit b03c90d, before the falling-edge release, and again within `make review` in a fresh clone of b549c5f, with the same times):

| Sensor | Result |
|---|---|
| 1 GOhm (open) | FAULT and DONE at 12.46 us, 2048 cycles after the first release. PRE, SEL_S and SEL_R low at the end. |
| 1 Ohm (shorted) | FAULT and DONE at 4.28 us, in the first interval, which counted 0. PRE, SEL_S and SEL_R low at the end. |

Both runs now stop at DONE, so neither runs on to the bound.

## Comparators

HI and LO inside krait_core, on the real bias and ladder with the 10 kOhm discharge, each loaded by a flip-flop's D input (`comparator` bench, `make test`, extracted core). Delays run from CX crossing the tap to OUT crossing VDD/2. The current is the macro core's and the references' supply current from release to the LO crossing.

| Corner | d_HI | d_LO | d_LO - d_HI | VL at rest / at crossing | Supply current |
|---|---|---|---|---|---|
| tt | 5.47 ns | 5.01 ns | -0.46 ns | 302.1 / 301.7 mV | 139.7 uA |
| slow | 7.67 ns | 9.23 ns | +1.56 ns | 271.9 / 271.6 mV | 92.9 uA |
| fast | 2.13 ns | 0.43 ns | -1.71 ns | 333.3 / 332.8 mV | 216.2 uA |

These come from `.ci/run` in a fresh clone of 111e89c, after the bench went back to its 0.2 ns step (doc/failures.md). The run on e2a3e7f, with a 0.5 ns step, read each delay 10 to 40 ps shorter.

The same bench in signoff/krait_core.toml (row core_delay, `make test`) runs on the same extraction, with the flip-flop loads extracted too, and its delays agree within 0.01 ns (worst 9.23 ns, LO at slow, same run).

With the 75 kOhm slope (`signoff sim signoff/krait.toml comparator --corner tt,slow,fast --at rsens=75k` on commit b03c90d, with the bench's earlier 0.2 ns step, extracted core, outside CI), where the slope at VL is 0.2 mV/ns and 1 mV of offset moves an edge by 5 ns:

| Corner | d_HI | d_LO | d_LO - d_HI |
|---|---|---|---|
| tt | 12.30 ns | 7.84 ns | -4.46 ns |
| slow | 21.61 ns | 31.35 ns | +9.74 ns |
| fast | -7.81 ns | -21.59 ns | -13.78 ns |

These are mostly the comparators' offsets divided by the slope. Such a term grows in proportion to R, as a threshold shift does, and cancels in the ratio. The 75 kOhm ratio errors above (-0.16% to -0.22%) include it. The delay row is set at the 10 kOhm slope.

A negative delay is a trip before the crossing: the comparator's own offset divided by the slope. It acts as a threshold shift and cancels in the ratio. d_LO - d_HI is over the 1 ns of the plan's budget at slow and fast, but the ratio rows hold with margin, so the plan's split of the budget is not followed there.

The summing nodes were read once at tt and 10 kOhm on the extracted core (a copy of the `comparator` bench that also saves X, the second-stage output, the trip-point replica, the idle pin and the switch gates, run by `signoff sim` under build/, outside the repository). Both comparators behave alike:

| Comparator | X 5 ns before the crossing | X at the crossing | Trip-point replica | X / second stage when OUT switches |
|---|---|---|---|---|
| HI | 0.340 V | 0.379 V | 0.422 V | 0.467 / 0.554 V |
| LO | 0.355 V | 0.393 V | 0.423 V | 0.459 / 0.566 V |

X rests below the trip point, passes it a few ns after CX crosses its tap, and OUT follows once the second stage reaches the inverter's threshold. In the same run, at the HI crossing of the sensor interval, the idle RREF pin stood 21.5 mV above CX, the lag of its node's capacitance charged through the 20 kOhm reference, and the selected RSNS stood 1.57 mV above VSS, the drop across the select switch. The select gate rose 4.39 ns after the precharge gate turned off.

Design review R1, both comparators at tt process with 1.32 V and 125 C (`make review-comparator`, schematic):

| Slope | d_HI | d_LO | Both trip |
|---|---|---|---|
| 10 kOhm | 1.98 ns | 0.54 ns | yes |
| 75 kOhm | -4.96 ns | -15.45 ns | yes |

## Bias and ladder

From a 10 us supply ramp with every node at 0 V, and from an EN step at steady supply, with krait_core as load (`startup` bench, `make test`).

| Corner | Settling (ramp, EN step) | Reference current | Start-up device, settled | VH / VL |
|---|---|---|---|---|
| tt | 0, 0.19 us | 5.15 uA | 3.4e-17 A | 0.897 / 0.302 V |
| slow | 0, 0.25 us | 3.39 uA | 7.7e-24 A | 0.807 / 0.272 V |
| fast | 0, 0.17 us | 8.35 uA | 5.4e-13 A | 0.988 / 0.333 V |

The bias current tracks the 10 us ramp and is inside its 2% band when the ramp ends, so the ramp's settling reads 0.

## Core loads

Capacitance on CX, RSNS and RREF with every switch off, extracted core (`signoff sim signoff/krait_core.toml loads --corner tt,slow,fast`, bench/core_loads.sp). A plain 100 fF capacitor on the same ramp read 100.0 fF at every corner.

| Corner | CX | RSNS | RREF | RSNS - RREF |
|---|---|---|---|---|
| tt | 138.2 fF | 49.2 fF | 50.1 fF | 0.84 fF |
| slow | 139.5 fF | 50.0 fF | 50.8 fF | 0.84 fF |
| fast | 135.2 fF | 48.6 fF | 49.5 fF | 0.84 fF |

The schematic's devices alone give 33.4 fF on RSNS and RREF (the same bench through `scripts/sim.tcl` at tt), so the drawn wiring adds about 16 fF to each. Most of RREF's extra 0.84 fF is where its Metal4 riser crosses the VSS strap. Both stay well inside the 20 fF that the integration notes allow between the routes.

## Switch network

The `switch` bench holds krait_switch alone on its schematic and is a design bench outside the sign-off. Its figures at the crossings are in the last section. At the sign-off corners it was last run on commit a531be7, with the estimated wire loads of that time (`signoff sim signoff/krait.toml switch`, one run a corner):

| Corner | Select Ron | Precharge Ron | CX settled to 1 mV | Net leakage on CX | Switch capacitance on RSNS | Gap between PRE and SEL |
|---|---|---|---|---|---|---|
| tt | 17.8 Ohm | 222 Ohm | 45 ns | 0.13 nA | 38 fF | 3.93 ns |
| slow | 20.3 Ohm | 344 Ohm | 88 ns | 0.01 nA | 40 fF | 3.92 ns |
| fast | 20.0 Ohm | 180 Ohm | 32 ns | 6.7 nA | 37 fF | 4.03 ns |

## Timed model

The `model` bench characterises the blocks at its corner through the sign-off's header and netlist, so with krait_core extracted, writes the model's parameters, runs the model in Icarus with the `ratio` bench's timing, and runs the transistor `ratio` bench at 10, 30 and 75 kOhm (`make test`, build/signoff/krait/spec/model/CORNER/). Its figure is the worst difference between the two signed ratio errors.

| Corner | 10 kOhm, transistors / model | 30 kOhm | 75 kOhm | Worst difference |
|---|---|---|---|---|
| tt | +0.202% / +0.204% | -0.071% / -0.073% | -0.187% / -0.188% | 0.0026% |
| slow | +0.225% / +0.242% | -0.084% / -0.085% | -0.223% / -0.208% | 0.0174% |
| fast | +0.235% / +0.228% | -0.073% / -0.075% | -0.164% / -0.160% | 0.0068% |

The characterised parameters (parameters.txt in each run folder). The offset and fixed delay of each comparator are solved by the model from the two delays and slopes:

| Parameter | tt | slow | fast |
|---|---|---|---|
| k_hi, k_lo | 0.7475, 0.2518 | 0.7471, 0.2518 | 0.7482, 0.2525 |
| HI delay at the 10 / 75 kOhm slope | 5.63 / 12.50 ns | 7.82 / 21.79 ns | 2.30 / -7.56 ns |
| LO delay at the 10 / 75 kOhm slope | 5.24 / 8.30 ns | 9.45 / 31.61 ns | 0.70 / -21.15 ns |
| HI offset, fixed delay | +4.57 mV, 4.57 ns | +7.62 mV, 5.66 ns | -7.97 mV, 3.82 ns |
| LO offset, fixed delay | +0.68 mV, 4.77 ns | +4.07 mV, 6.03 ns | -5.96 mV, 4.07 ns |
| c_x (CX route included) | 20.50 pF | 22.50 pF | 18.49 pF |
| c_idle | 50.0 fF | 50.7 fF | 49.5 fF |
| i_leak (drawn from CX) | +0.145 nA | +0.001 nA | -6.031 nA |
| r_precharge | 225 Ohm | 356 Ohm | 181 Ohm |
| r_switch | 17.6 Ohm | 19.8 Ohm | 19.9 Ohm |

The offsets include each comparator's own offset and the kickback on its tap. At fast they are negative, so both comparators trip ahead of their resting taps, as the comparator table at 75 kOhm shows. A first model took the delay as a power law of the slope through the same two points. It agreed within 0.068% at tt and 0.044% at slow but could not take the negative delays at fast (`make test` on 1adc175), so the model now has the offset and fixed delay, which agree within 0.02% at every corner.

`make model` checks the model against closed forms (tests/model/krait_model_tb.sv): each interval, leakage, delay law (an early trip included), precharge, idle branch, supply change and seeded jitter. It ran in 17 s in `make test`, with no failure.

## ENOB

The `enob` bench at slow characterises the blocks as the `model` bench does, estimates comparator noise from .noise at each comparator's DC trip point, and runs krait_control around the model over 200 sensor values from 10 to 75 kOhm, with eight intervals a phase, counter quantisation and seeded jitter (`make test`, build/signoff/krait/spec/enob/slow/). The measured resistance is 20 kOhm times COUNT_S / COUNT_R. ENOB is log2 of the 65 kOhm span over sqrt(12) times the rms error left after a best-fit line, referred to the input through the line's slope (scripts/enob.tcl, tested by tests/enob_test.tcl).

| Figure | Value |
|---|---|
| ENOB | 9.53 bit (limit 7.0, stretch 8.0) |
| RMS error after the best-fit line | 25.4 Ohm |
| Worst count-ratio error over the 200 values | 0.739% |
| Comparator noise, rms, an estimate from .noise | 0.139 mV |

The noise is an estimate, since ngspice has no periodic noise analysis: the output noise from 1 kHz to 10 GHz at each trip point over the low-frequency gain. At the 10 kOhm slope it is a jitter of a few tens of ps, small beside the 4 ns clock, so the ENOB is set by the counts' quantisation. With every release on the rising edge (the control of commit b03c90d, compiled with the same model and parameters, run once by hand with bench/model_enob_tb.sv), the same record gave 8.51 bits and 51.3 Ohm rms, so the falling-edge release is worth about one bit.

## Drift

`make drift` runs the model at its typical parameters over one conversion at 10 kOhm, with the control's timing, in the order S R R S and, for comparison, S R S R (design review R6). Intervals are edge-timed, with no quantisation or noise.

| Drift across the conversion | S R R S | S R S R |
|---|---|---|
| Supply, +10 mV linear | +0.0185% | +0.0185% |
| Timing capacitor, +0.1% linear | -0.0003% | -0.0065% |

A drift common to both resistors, as of the capacitor, cancels in S R R S to 1/20 of what it leaves in S R S R. A supply ramp does not cancel in either order. The thresholds rise while CX falls, so each interval shortens by its own time constant times the supply's relative slope, and the sensor and reference intervals have different time constants. Its size, +0.0183% from (tau_R - tau_S) (dV/dt)/V, matches the run. The review asked for S R R S to hold the ratio within 0.01% on this ramp, and it does not: the miss is the ramp's own slope, which no order of intervals removes. It is written in the README's integration notes.

## Control logic

| Figure | Value | Run |
|---|---|---|
| logic_bench: failures of the control's testbench around the model | 0 | `logic` bench, `make test` |
| logic_reset: outputs unknown after reset | 0 | `logic` bench, `make test` |
| flow_slack_slow: worst setup or hold slack, slow corner, 5% derate | 0.233 ns (hold) | `flow` bench, `make test` |
| flow_slack_fast: the same, fast corner | 0.069 ns (hold) | `flow` bench, `make test` |
| flow_violations: routing and antenna violations | 0 | `flow` bench, `make test` |

The control's testbench (tests/logic/krait_control_tb.sv) runs krait_control around the timed model: three conversions at 10, 30 and 75 kOhm (the last with comparator chatter injected on the model's outputs, and the 30 kOhm one with `start` held high), the order S R R S with the late release of the third and fourth interval of every four, each interval's count against the model's edge-timed interval within one clock (one clock plus the 10 ns of chatter in the chatter case), each phase sum within 4 counts of its edge-timed sum, DONE and BUSY, FAULT at its time-out for an open sensor, an open reference, a shorted sensor, a shorted CX and a missing LO, `start` while busy, and a reset in the middle of a conversion.

The flow (`make flow`, flow/) runs the stock OpenROAD flow on sg13g2_stdcell with the slow and fast Liberty corners, then times the routed design one corner at a time with a 5% derate on cell and wire delays. Its nominal extraction is scaled by 1.12 at slow and 0.88 at fast, a little beyond the kit's minimum and maximum rule sets. The worst slack at both corners is a hold path (lo_meta to lo_sync at fast); setup has 0.28 ns at slow and 0.82 ns at fast.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Precharge one cycle short, in the control | tests/faults/short_precharge.patch | logic_bench |
| Comparator PMOS tail of one bias unit where nine are meant, schematic and layout alike | tests/faults/pmos_tail_one_unit.patch | comparator_delay |
| Lower device of the sensor T-switch at a tenth of its width, schematic and layout alike | tests/faults/narrow_sensor_switch.patch | ratio_typ |
| Ladder taps swapped at the comparators in the top cell's wiring (krait_core.toml) | tests/faults/swapped_taps.patch | LVS |

The narrow switch reaches the model through its characterisation. In a copy of e2a3e7f with the patch applied, the `model` bench at tt (`signoff sim signoff/krait.toml model --corner tt`, run once by hand) characterised r_switch at 98.0 Ohm against 17.6 Ohm, and the model's ratio error at 10 kOhm moved from +0.204% to +0.602%. The transistors read +1.000%, since only the sensor's switch is narrow while the model puts one r_switch on both sides, so the model's agreement fell to 0.401%, past its 0.3% limit. The patched layout passes LVS but has four Metal1 spacing errors next to the narrow device, which the models configuration does not check.

## Design-review runs

All at tt on the schematics, with the `ratio` bench through `tclsh scripts/sim.tcl`, run by the make targets named.

Design review R2, the ladder units scaled so that its current and tap impedance change by a factor of 2 each way, at 10 kOhm (`make review-ladder`). The error moves by under 0.02% over the whole range, against 0.06% allowed:

| Ladder units | 0.5 x | 1 x | 2 x |
|---|---|---|---|
| Ratio error | +0.176% | +0.182% | +0.194% |

Design review R3, 0.5 pF at each end of every route in place of 0.1 pF, at 75 kOhm (`make review-pins`): -0.491%, against -0.154% with the bench's routes. The idle node's quadratic term grows by about a third of a percent.

Second review, case 1: 0.2 pF at each end of one route in place of 0.1 pF, so 0.2 pF more on its node, at 10 and 75 kOhm (`make review-pins`). The shift is about 1% at every sensor value, with the sign of C_RREF - C_RSNS, as the first-order term (C_RREF - C_RSNS)/C predicts for 20 pF:

| Routes | 10 kOhm | 75 kOhm |
|---|---|---|
| As in the bench | +0.182% | -0.154% |
| RSNS with 0.2 pF more | -0.798% | -1.227% |
| RREF with 0.2 pF more | +1.218% | +0.820% |

So a difference of 20 fF between the two routes costs about 0.1%, which is why the integration notes in the README limit it there.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI (`make crossings`, 2026-12-20, on the netlists and benches of commit 1ce4a37, 42 runs in 15 minutes, four at a time, under build/crossings/). The crossings are each transistor extreme with the opposite passives, ss hot, ff at low supply and hot, ff at high supply and cold, and sf and fs at 1.2 V and 27 C, since HI works on its NMOS pair and LO on its PMOS pair. A crossing is named by its MOS corner, its passive corner (res, cap and hbt alike), the supply and the temperature. The diodes take dio_tt at sf and fs, as in the sign-off.

These figures are from the schematics, with no estimated wire loads in krait_core. Its comparators and switch network carry none any more, because the drawn layout will supply them. The macro's own wiring outside the core and the benches' pin models are in place.

Every row and budget that we hold at the sign-off corners also holds at every crossing:

| Row or budget | Limit | Worst at the crossings | Where |
|---|---|---|---|
| Interval-ratio error, every corner | 1.0% | 0.225% | ff_bcs_1.08V_125C, 10 kOhm |
| Comparator delay, 10 kOhm slope | 12 ns | 6.19 ns | ss_bcs_1.08V_-40C, LO |
| Bias settling | 2 us | 0.22 us | ss_wcs_1.08V_125C, EN step |
| Start-up device, settled | 1% of the reference current | 1.2e-12 A against 6.46 uA | ff_wcs_1.32V_125C |
| Select Ron | 40 Ohm at slow | 26.7 Ohm | ss_wcs_1.08V_125C |
| Net off leakage on CX | 20 nA at fast | 7.6 nA | ff_bcs_1.08V_125C |
| CX precharged to VDD | within the 128 ns precharge | 75 ns to 1 mV | ss_wcs_1.08V_125C |

### Interval ratio

Ratio error from the HI and LO edges (`ratio` bench).

| Crossing | 10 kOhm | 10 kOhm, signed | 75 kOhm | 75 kOhm, signed |
|---|---|---|---|---|
| ss_wcs_1.08V_125C | 0.210% | +0.210% | 0.160% | -0.160% |
| ff_bcs_1.08V_125C | 0.225% | +0.225% | 0.112% | -0.112% |
| ff_bcs_1.32V_-40C | 0.183% | +0.183% | 0.184% | -0.184% |
| ss_bcs_1.08V_-40C | 0.219% | +0.219% | 0.208% | -0.208% |
| ff_wcs_1.32V_125C | 0.210% | +0.210% | 0.089% | -0.089% |
| sf_typ_1.2V_27C | 0.196% | +0.196% | 0.170% | -0.170% |
| fs_typ_1.2V_27C | 0.179% | +0.179% | 0.145% | -0.145% |

The error keeps the sign change between 10 and 75 kOhm that it has at the sign-off corners.

`make crossings` was run again in a fresh clone of 111e89c (2026-12-21, 42 runs in 13 min 3 s with a CI run beside it), and every run completed. The ratio figures moved by under 0.01%, since the `ratio` bench took its 0.5 ns step after 1ce4a37, and the worst interval-ratio error is now 0.223% at ss_bcs_1.08V_-40C and 10 kOhm. The other worst figures in the first table are unchanged to the digits shown. An earlier attempt on b549c5f, with the `comparator` bench at a 0.5 ns step, failed one run (doc/failures.md).

### Comparators

HI and LO in krait_core on the real bias and ladder (`comparator` bench). Each cell gives the figure with the 10 kOhm slope, then with the 75 kOhm one. The delay is the larger of |d_HI| and |d_LO|, and the current is the bench's supply current from release to the LO crossing.

| Crossing | Delay | d_HI | d_LO | d_LO - d_HI | VL at rest | VL at crossing | Supply current |
|---|---|---|---|---|---|---|---|
| ss_wcs_1.08V_125C | 3.80 / 5.61 ns | +3.80 / +5.61 ns | +3.45 / +3.32 ns | -0.35 / -2.29 ns | 272.6 / 272.6 mV | 272.4 / 272.6 mV | 145.9 / 144.6 uA |
| ff_bcs_1.08V_125C | 1.37 / 20.34 ns | +1.37 / -8.78 ns | -0.19 / -20.34 ns | -1.56 / -11.56 ns | 273.3 / 273.3 mV | 273.1 / 273.3 mV | 190.1 / 188.4 uA |
| ff_bcs_1.32V_-40C | 4.11 / 10.39 ns | +4.11 / +10.39 ns | +3.03 / +1.47 ns | -1.08 / -8.92 ns | 332.3 / 332.3 mV | 332.1 / 332.3 mV | 144.6 / 142.7 uA |
| ss_bcs_1.08V_-40C | 6.19 / 22.63 ns | +4.95 / +14.36 ns | +6.19 / +22.63 ns | +1.24 / +8.27 ns | 272.4 / 272.4 mV | 272.2 / 272.3 mV | 118.2 / 116.7 uA |
| ff_wcs_1.32V_125C | 1.78 / 26.02 ns | +1.78 / -8.48 ns | -0.57 / -26.02 ns | -2.35 / -17.54 ns | 332.7 / 332.7 mV | 332.4 / 332.7 mV | 173.0 / 171.4 uA |
| sf_typ_1.2V_27C | 4.30 / 10.45 ns | +4.30 / +10.45 ns | +3.91 / +6.94 ns | -0.38 / -3.51 ns | 302.3 / 302.3 mV | 302.1 / 302.3 mV | 141.7 / 140.2 uA |
| fs_typ_1.2V_27C | 4.15 / 9.07 ns | +4.15 / +9.07 ns | +3.46 / +3.99 ns | -0.69 / -5.08 ns | 302.0 / 302.0 mV | 301.7 / 301.9 mV | 138.4 / 136.8 uA |

With the 10 kOhm slope, d_LO - d_HI exceeds the plan's 1 ns at four crossings, most at ff_wcs_1.32V_125C (-2.35 ns). As at the slow and fast corners, the ratio holds there with margin (+0.210% at 10 kOhm). The 75 kOhm delays, up to 26 ns, are mostly the comparators' offsets divided by the slope, and they cancel in the ratio like a threshold shift.

### Bias and ladder

From a 10 us supply ramp and from an EN step (`startup` bench). The ramp's settling read 0 at every crossing, so the settling given is the EN step's.

| Crossing | Settling | Reference current | Start-up device, settled | VH / VDD | VL / VDD |
|---|---|---|---|---|---|
| ss_wcs_1.08V_125C | 0.221 us | 5.81 uA | 5.4e-16 A | 0.7468 | 0.2524 |
| ff_bcs_1.08V_125C | 0.176 us | 7.59 uA | 5.0e-13 A | 0.7478 | 0.2531 |
| ff_bcs_1.32V_-40C | 0.138 us | 4.89 uA | 4.3e-18 A | 0.7483 | 0.2518 |
| ss_bcs_1.08V_-40C | 0.216 us | 4.37 uA | 3.5e-24 A | 0.7464 | 0.2522 |
| ff_wcs_1.32V_125C | 0.160 us | 6.46 uA | 1.2e-12 A | 0.7485 | 0.2521 |
| sf_typ_1.2V_27C | 0.175 us | 5.22 uA | 1.9e-18 A | 0.7479 | 0.2519 |
| fs_typ_1.2V_27C | 0.173 us | 5.05 uA | 2.6e-16 A | 0.7472 | 0.2517 |

### Switch network

krait_switch alone (`switch` bench). Precharge settling is counted from the PRE edge, and the gap is the shortest of the three between one switch reaching off and the next reaching on.

| Crossing | Select Ron (sensor / reference) | Precharge Ron | CX settled to 1 mV | Net leakage on CX | Switch capacitance on RSNS / RREF | Gap between PRE and SEL |
|---|---|---|---|---|---|---|
| ss_wcs_1.08V_125C | 26.7 / 26.7 Ohm | 342 Ohm | 75 ns | 0.75 nA | 34.3 / 34.3 fF | 3.90 ns |
| ff_bcs_1.08V_125C | 24.5 / 24.5 Ohm | 243 Ohm | 42 ns | 7.6 nA | 33.7 / 33.7 fF | 3.97 ns |
| ff_bcs_1.32V_-40C | 14.3 / 14.3 Ohm | 144 Ohm | 27 ns | 0.36 nA | 32.6 / 32.6 fF | 3.96 ns |
| ss_bcs_1.08V_-40C | 20.3 / 20.3 Ohm | 344 Ohm | 73 ns | 0.011 nA | 34.1 / 34.1 fF | 3.91 ns |
| ff_wcs_1.32V_125C | 20.0 / 20.0 Ohm | 180 Ohm | 37 ns | 6.7 nA | 32.8 / 32.8 fF | 4.03 ns |
| sf_typ_1.2V_27C | 18.1 / 18.1 Ohm | 203 Ohm | 41 ns | 0.067 nA | 33.5 / 33.5 fF | 3.93 ns |
| fs_typ_1.2V_27C | 17.8 / 17.8 Ohm | 242 Ohm | 50 ns | 0.25 nA | 33.2 / 33.2 fF | 3.94 ns |

At the end of precharge CX was within 1 uV of VDD at every crossing, and every switching edge of the bench was found. The select Ron is highest with slow transistors at 125 C, not at the slow corner itself (20.3 Ohm in the switch table above), and stays under the 40 Ohm budget. The leakage is highest with fast transistors at 125 C and 1.08 V.
