# Results

Every figure here comes from the transistor schematics with the kit's models and the wire loads estimated in the netlists. No block is drawn yet, so nothing here is extracted. Each table names the run that printed it. Runs named `make test` are the sign-off runs of commit a531be7 in the work tree (`signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml`), whose logs are under build/signoff/krait/spec/BENCH/POINT/run.log. Runs named `make review-*` are the recorded runs outside CI, one bench at one corner, under build/review/.

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs).

## Interval ratio

Signed ratio error of one sensor and one reference interval, timed from the HI and LO edges (`ratio` bench, `make test`).

| Corner | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| tt | +0.196% | -0.073% | -0.176% |
| slow | +0.230% | -0.088% | -0.215% |
| fast | +0.225% | -0.074% | -0.137% |

The error changes sign between 10 and 75 kOhm, as the budget expects, since every term vanishes at Rsens = Rref. At 10 kOhm most of it is series resistance: the switch's 18 Ohm (switch table below) and the pins' 10 Ohm add to the sensor's 10 kOhm a larger share than to the reference's 20 kOhm.

Mismatch, 20 fixed-seed samples at tt and 10 kOhm (`ratio` bench, `make test`): 0.162% to 0.235%, limit 1.2%.

Supply shift, ratio at 1.32 V against 1.08 V, tt process (`shift` bench, `make test`):

| Temperature | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| -40 C | 0.044% | 0.016% | 0.034% |
| 125 C | 0.021% | 0.007% | 0.012% |

## Whole circuit

krait_macro with krait_control in d_cosim, sixteen intervals at 10 kOhm (`conversion` bench, `make test`). The ratio error is taken from the summed edge-timed intervals. The count ratio carries the clock quantisation, which repeats in every interval of a phase because releases are synchronous.

| Corner | Ratio error (edges) | Worst count against edges | Supply current | COUNT_S / COUNT_R | DONE at |
|---|---|---|---|---|---|
| tt | 0.193% | 0.61 clock | 165.9 uA | 456 / 896 | 13.45 us |
| slow | 0.229% | 0.63 clock | 115.6 uA | 504 / 1000 | 14.21 us |
| fast | 0.225% | 0.54 clock | 248.3 uA | 400 / 808 | 12.65 us |

The supply-current row is set at tt (240 uA). At the fast corner the bias reference runs at 8.35 uA against 5.15 uA at tt (startup table below), as a constant-gm bias does, and the average is 248 uA.

Bad inputs at tt (`make bad-inputs`):

| Sensor | Result |
|---|---|
| 1 GOhm (open) | FAULT and DONE at 12.46 us, 2048 cycles after the first release. PRE, SEL_S and SEL_R low at the end. |
| 1 Ohm (shorted) | FAULT and DONE at 4.29 us, in the first interval, which counted 0. PRE, SEL_S and SEL_R low at the end. |

## Comparators

HI and LO on the real bias and ladder with the 10 kOhm discharge, each loaded by a flip-flop's D input (`comparator` bench, `make test`). Delays run from CX crossing the tap to OUT crossing VDD/2. Currents are each comparator's average from release to the LO crossing, with CX at VDD before release, and with CX at 0 V.

| Corner | d_HI | d_LO | d_LO - d_HI | VL at rest / at crossing | I_HI (discharge, at VDD, at 0 V) | I_LO (discharge, at VDD, at 0 V) |
|---|---|---|---|---|---|---|
| tt | 4.93 ns | 4.44 ns | -0.49 ns | 302.1 / 301.9 mV | 41.7, 55.0, 38.1 uA | 64.5, 64.0, 73.6 uA |
| slow | 7.02 ns | 8.55 ns | +1.53 ns | 271.9 / 271.7 mV | 25.5, 33.9, 23.2 uA | 41.6, 41.4, 45.9 uA |
| fast | 1.70 ns | -0.08 ns | -1.78 ns | 333.3 / 333.0 mV | 71.2, 90.4, 65.1 uA | 98.8, 95.4, 122.2 uA |

The same delays with both comparators and the switch network inside krait_core (`comparator` bench of signoff/krait_core.toml, `make test`) are at most 8.61 ns, at slow.

The summing nodes were read at tt and 10 kOhm (a copy of the `comparator` bench that also saves X, the second-stage output and the trip-point replica, run once by `scripts/sim.tcl` outside the repository). Both comparators behave alike:

| Comparator | X 5 ns before the crossing | X at the crossing | Trip-point replica | X / second stage when OUT switches |
|---|---|---|---|---|
| HI | 0.340 V | 0.381 V | 0.422 V | 0.462 / 0.549 V |
| LO | 0.356 V | 0.395 V | 0.422 V | 0.454 / 0.562 V |

X rests below the trip point, passes it a few ns after CX crosses its tap, and OUT follows once the second stage reaches the inverter's threshold.

A negative delay is a trip before the crossing: the comparator's own offset divided by the slope. It acts as a threshold shift and cancels in the ratio. d_LO - d_HI is over the 1 ns of the plan's budget at slow and fast, but the ratio rows hold with margin, so the plan's split of the budget is not followed there.

With the 75 kOhm slope (`signoff sim signoff/krait.toml comparator --at rsens=75k`, one run a corner, outside CI), where the slope at VL is 0.2 mV/ns and 1 mV of offset moves an edge by 5 ns:

| Corner | d_HI | d_LO | d_LO - d_HI |
|---|---|---|---|
| tt | 11.11 ns | 6.72 ns | -4.40 ns |
| slow | 20.40 ns | 29.83 ns | +9.43 ns |
| fast | -8.64 ns | -23.41 ns | -14.77 ns |

These are mostly the comparators' offsets divided by the slope. Such a term grows in proportion to R, as a threshold shift does, and cancels in the ratio. The 75 kOhm ratio errors above (-0.14% to -0.22%) include it. The delay row is set at the 10 kOhm slope.

Design review R1, both comparators at tt process with 1.32 V and 125 C (`make review-comparator`):

| Slope | d_HI | d_LO | Both trip |
|---|---|---|---|
| 10 kOhm | 2.67 ns | 1.33 ns | yes |
| 75 kOhm | -3.58 ns | -14.08 ns | yes |

## Bias and ladder

From a 10 us supply ramp with every node at 0 V, and from an EN step at steady supply, with both comparators as load (`startup` bench, `make test`).

| Corner | Settling (ramp, EN step) | Reference current | Start-up device, settled | VH / VL |
|---|---|---|---|---|
| tt | 0, 0.17 us | 5.15 uA | 3.4e-17 A | 0.897 / 0.302 V |
| slow | 0, 0.23 us | 3.39 uA | 7.7e-24 A | 0.807 / 0.272 V |
| fast | 0, 0.15 us | 8.35 uA | 5.4e-13 A | 0.988 / 0.333 V |

The bias current tracks the 10 us ramp and is inside its 2% band when the ramp ends, so the ramp's settling reads 0.

## Switch network

Switch bench, one run a corner (`signoff sim signoff/krait.toml switch`, after the NMOS half of the precharge gate was added). It is not a sign-off row.

| Corner | Select Ron | Precharge Ron | CX settled to 1 mV | Net leakage on CX | Switch capacitance on RSNS | Gap between PRE and SEL |
|---|---|---|---|---|---|---|
| tt | 17.8 Ohm | 222 Ohm | 45 ns | 0.13 nA | 38 fF | 3.93 ns |
| slow | 20.3 Ohm | 344 Ohm | 88 ns | 0.01 nA | 40 fF | 3.92 ns |
| fast | 20.0 Ohm | 180 Ohm | 32 ns | 6.7 nA | 37 fF | 4.03 ns |

The idle channel was read once at tt and 75 kOhm, 2.5 us into the sensor interval with CX near 0.5 V (a copy of the `ratio` bench that also reads the route nodes, run by `scripts/sim.tcl` outside the repository). RREF follows CX 1.5 mV above it, the lag of the idle node's capacitance charged through Rref. The selected RSNS sits at 0.12 mV above VSS, the drop across the switch.

## Design-review runs

All at tt with the `ratio` bench through `tclsh scripts/sim.tcl`, run by the make targets named.

Design review R2, the ladder units scaled so that its current and tap impedance change by a factor of 2 each way, at 10 kOhm (`make review-ladder`). The error moves by 0.023% over the whole range, against 0.06% allowed:

| Ladder units | 0.5 x | 1 x | 2 x |
|---|---|---|---|
| Ratio error | +0.187% | +0.196% | +0.210% |

Design review R3, 0.5 pF at each end of every route in place of 0.1 pF, at 75 kOhm (`make review-pins`): -0.510%, against -0.176% with the bench's routes. The idle node's quadratic term is 0.33% larger.

Second review, case 1: 0.2 pF at each end of one route in place of 0.1 pF, so 0.2 pF more on its node, at 10 and 75 kOhm (`make review-pins`). The shift is about 1% at every sensor value, with the sign of C_RREF - C_RSNS, as the first-order term (C_RREF - C_RSNS)/C predicts for 20 pF:

| Route with 0.2 pF more | 10 kOhm | 75 kOhm | Shift from the plain bench |
|---|---|---|---|
| RSNS | -0.776% | -1.247% | -0.97%, -1.07% |
| RREF | +1.227% | +0.796% | +1.03%, +0.97% |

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
