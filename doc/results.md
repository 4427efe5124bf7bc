# Results

The sign-off runs simulate krait_core as extracted from its layout (capacitance only), with the bias, ladder and capacitor still schematic and carrying their estimated wire loads. Runs named `make test` are the `signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml` of `.ci/run` in a fresh clone of 7287e4d with nothing else running (Run times), whose logs are under build/signoff/NAME/spec/BENCH/POINT/. Runs named `make review-*` are recorded runs outside CI, one bench at one corner each through `scripts/sim.tcl`, on the schematics of the commit named with them.

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs).

## Interval ratio

Signed ratio error of one sensor and one reference interval, timed from the HI and LO edges (`ratio` bench, `make test`, extracted core).

| Corner | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| tt | +0.192% | -0.073% | -0.189% |
| slow | +0.215% | -0.085% | -0.222% |
| fast | +0.229% | -0.075% | -0.168% |

The error changes sign between 10 and 75 kOhm, as the budget expects, since every term vanishes at Rsens = Rref. At 10 kOhm most of it is series resistance: the select switch and the pins' 10 Ohm add to the sensor's 10 kOhm a larger share than to the reference's 20 kOhm.

Mismatch, 20 fixed-seed samples at tt and 10 kOhm (`make test`): 0.142% to 0.230% (sample 4), limit 1.2%.

Supply shift, ratio at 1.32 V against 1.08 V, tt process (`make test`):

| Temperature | 10 kOhm | 30 kOhm | 75 kOhm |
|---|---|---|---|
| -40 C | 0.042% | 0.016% | 0.037% |
| 125 C | 0.023% | 0.009% | 0.016% |

The ratio and shift benches start at the operating point with EN high and CX at 0 V, and precharge 20 ns later, since the `startup` and `conversion` benches show the bias waking (design review E2). Each run prints the supply current at its start and its drift until the first precharge, which shows that the operating point converged: 144.10, 94.18 and 235.00 uA at tt, slow and fast at 10 kOhm, drifting by at most 0.010% (`make test`), against 144.10, 94.18 and 234.28 uA a microsecond after a wake-up from 0 V (copies of the ratio bench, run once). The largest time step, tmax, is 2 ns, where it was 0.5 ns. At tt and 10 kOhm, with the operating-point start, the error read +0.19302% at 2 ns, +0.19632% at 0.5 ns and +0.19539% at 0.1 ns, and at 75 kOhm -0.18965% at 2 ns against -0.19085% at 0.5 ns (`signoff sim` on copies of the bench, run once each), so the 2 ns step costs under 0.003%. The signed errors above moved by 0.005% or less from those of the `.ci/run` of 63ba44e at 0.5 ns with the wake-up (+0.196%, -0.075% and -0.191% at tt, +0.219% at slow and 10 kOhm), with the comparators' power-down hold (under 0.002%) included. Both benches run with trtol=1, since the comparators' edges stopped some runs at the default (doc/failures.md).

## Whole circuit

krait_macro with krait_control in d_cosim, sixteen intervals at 10 kOhm (`conversion` bench, `make test`). The edge-timed ratio error comes from the summed interval lengths between HI and LO edges. The count ratio is COUNT_S / COUNT_R against Rsens / Rref. The k-th sensor and reference intervals are released (5k mod 8) eighths of a period late (design review C1), half a period from the falling clock edge and the rest from the release delay. The energy is the supply current times VDD times the time from start to DONE.

| Corner | Ratio error (edges) | Count-ratio error | COUNT_S / COUNT_R | Worst count against edges | Supply current | Energy | DONE at |
|---|---|---|---|---|---|---|---|
| tt | 0.195% | 0.332% | 453 / 903 | 0.98 clock | 173.6 uA | 2.16 nJ | 10.43 us |
| slow | 0.218% | 0.200% | 500 / 998 | 0.81 clock | 122.2 uA | 1.47 nJ | 11.21 us |
| fast | 0.229% | 0.124% | 405 / 809 | 0.75 clock | 257.4 uA | 3.26 nJ | 9.64 us |

At tt the tenth interval, a reference interval of 112.98 clocks by its edges, counted 112, and COUNT_R read 903 where the `.ci/run` of ec4133a read 904. Each interval's count lies within one clock of its edges by construction, and the sum within the bound that the datasheet gives (1.31 counts at tt), so an edge this close to a count boundary moves the count-ratio error by about 0.1% at 10 kOhm. The EN line to the comparators adds 2.8 fF to CX (Core loads), which lengthens each interval by about 0.014%.

The bench now runs its analog part at the trtol of 1 that ngspice sets where XSPICE parts are present, in place of 7 (design review D3). At slow the reference sum moved from 999 to 998 and the count-ratio error from 0.100% to 0.200%, against the `.ci/run` of 63ba44e at trtol 7, and the other figures moved by under 0.002% or 0.01 clock. The count-ratio row of the project's own (0.6%) holds with room at every corner, where the two release phases of an earlier landing read 0.000%, 0.402% and 0.990% (design review C1). At tt the average current is 173.6 uA against 165.8 uA in an earlier landing, over a conversion that the shorter wake-up makes 3.0 us shorter (DONE at 10.43 us against 13.48 us). The supply-current row is set at tt (240 uA). At the fast corner the constant-gm bias runs at 8.35 uA against 5.15 uA at tt, and the average is 257 uA (design review W5).

### Precharge

The control's CX-short check reads HI through two flip-flops at the precharge's last edge, so HI must fall within 30 cycles of PRE rising. With CX starting from 0 V, as after power-up, the `conversion` bench's first interval gives (`make test`):

| Corner | HI falls after PRE rises | Margin to the check |
|---|---|---|
| tt | 26.2 ns | 23.5 cycles |
| slow | 57.0 ns | 15.7 cycles |
| fast | 16.2 ns | 25.9 cycles |

At the crossings the `ratio` bench's first precharge, also from 0 V, gives 44.5 ns at ss_bcs_1.08V_-40C and 39.6 ns at ss_wcs_1.08V_125C (`make crossings BENCHES="ratio release"` on bf5f5ce), so the slow corner itself is the worst case (design review B2). A precharge of 19 cycles would keep the two cycles of margin there. It stays 32 cycles: the 13 cycles that a shorter one would save are 5% of a 10 kOhm conversion, and at 32 cycles CX is within 1 mV of VDD at every crossing before the release.

The two-phase release of the last landing was read from the waveforms once, at tt and 10 kOhm on the schematics of b549c5f (the conversion bench cut to 6 us, saving the switch gates, both summing nodes, both taps and the idle pins):

| Interval | PRE falls to SEL rises | Precharge gate off to select gate on | Idle pin above CX at the HI edge | X of HI at the crossing |
|---|---|---|---|---|
| 1, S, rising edge | 4.00 ns | 4.31 ns | RREF 19.7 mV | 0.382 V |
| 3, R, falling edge | 6.00 ns | 6.31 ns | RSNS 4.8 mV | 0.390 V |

The release delay now adds 0.7 to 3.4 ns after SEL rises, and the `release` bench reads the gap from the precharge gate off to the select conducting at every code (Release delay, below). The waveforms of the eight-phase release were not read beyond those measures.

The specification's own line, `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k`, ran in a fresh clone of 39a6e24 on the schematics in 22 min 20 s, with the other command runs of Run times beside it for its first 12 minutes. It ended with DONE at 27.56 us and no FAULT. COUNT_S / COUNT_R read 3719 / 993, a count-ratio error of 0.128%, the edge-timed ratio error was 0.195%, every interval's count was within 0.919 clock of its edge-timed length, HI fell 53.5 ns after the first PRE (16.6 cycles of margin), and the macro drew 104.1 uA. On a5921ce, with the conversion bench's trtol of 7, it had stopped with "Timestep too small" at 24.24 us (design review D3). The same line on 8c38f92, with the switch network's power-down header and the comparators' pcas hold, took 19 min 38 s with other command runs beside it and read the same counts and figures (Run times, Other runs). The 15 minutes that we aim at for this line are not met.

Bad inputs at tt (`make bad-inputs` on commit b03c90d, before the falling-edge release, and again within `make review` in a fresh clone of b549c5f, with the same times):

| Sensor | Result |
|---|---|
| 1 GOhm (open) | FAULT and DONE at 12.46 us, 2048 cycles after the first release. PRE, SEL_S and SEL_R low at the end. |
| 1 Ohm (shorted) | FAULT and DONE at 4.28 us, in the first interval, which counted 0. PRE, SEL_S and SEL_R low at the end. |

Both runs now stop at DONE, so neither runs on to the bound.

## Release delay

krait_release turns each select on 0 to 3 steps late, chosen by DLY, and off at once (`release` bench, bench/release.sp, on krait_switch). A delay runs from the select crossing VDD/2 to its pin falling halfway, with CX held at mid-supply and 10 kOhm on each pin. The gap is the time from the precharge gate reaching off to the select starting to conduct, with PRE falling 4 ns before the select rises. The sensor and reference selects agree within 8 ps everywhere, so the sensor's delays are given, and the step range covers both. Runs through `scripts/sim.tcl` at the sign-off corners and `make crossings BENCHES="ratio release"` (scripts/crossings.tcl) at the crossings, on the schematics of bf5f5ce:

| Condition | DLY = 0 | 1 | 2 | 3 | Steps | Turn-off | Gap |
|---|---|---|---|---|---|---|---|
| tt | 0.992 ns | 1.450 ns | 1.913 ns | 2.371 ns | 0.458 to 0.463 ns | 0.94 ns | 4.66 ns |
| slow | 1.565 ns | 2.159 ns | 2.763 ns | 3.358 ns | 0.594 to 0.604 ns | 1.04 ns | 5.09 ns |
| fast | 0.707 ns | 1.119 ns | 1.532 ns | 1.943 ns | 0.411 to 0.413 ns | 0.84 ns | 4.45 ns |
| ss_wcs_1.08V_125C | 1.450 ns | | | 3.078 ns | 0.540 to 0.547 ns | 1.02 ns | 4.95 ns |
| ff_bcs_1.08V_125C | 0.918 ns | | | 2.200 ns | 0.426 to 0.429 ns | 0.92 ns | 4.58 ns |
| ff_bcs_1.32V_-40C | 0.698 ns | | | 1.906 ns | 0.402 to 0.404 ns | 0.89 ns | 4.47 ns |
| ss_bcs_1.08V_-40C | 1.507 ns | | | 3.013 ns | 0.499 to 0.507 ns | 1.04 ns | 5.03 ns |
| ff_wcs_1.32V_125C | 0.754 ns | | | 2.268 ns | 0.503 to 0.506 ns | 0.84 ns | 4.50 ns |
| sf_typ_1.2V_27C | 0.939 ns | | | 2.323 ns | 0.460 to 0.465 ns | 0.93 ns | 4.63 ns |
| fs_typ_1.2V_27C | 1.043 ns | | | 2.421 ns | 0.457 to 0.463 ns | 0.95 ns | 4.70 ns |

Every step lies within 0.35 to 0.65 ns, so the eight release phases keep their order and spread at every corner and crossing (design review B5). The turn-off includes about 0.25 ns of the pin recharging through 10 kOhm in the bench. The step follows the rppd and MIM corners (RC 1.21 and 0.81 times typical at wcs and bcs) more than the MOS corners, which is why slow and fast are the extremes and the skewed MOS corners sit near tt.

On the extracted macro, the `model` bench's characterisation (bench/model_release.sp, from the select pin to its pin falling halfway, the mean of both selects) gives the release delays that the model takes, in `make test`:

| Corner | DLY = 0 | 1 | 2 | 3 | Steps |
|---|---|---|---|---|---|
| tt | 1.141 ns | 1.590 ns | 2.040 ns | 2.485 ns | 0.445 to 0.450 ns |
| slow | 1.850 ns | 2.459 ns | 3.067 ns | 3.668 ns | 0.601 to 0.609 ns |
| fast | 0.787 ns | 1.176 ns | 1.563 ns | 1.949 ns | 0.385 to 0.389 ns |

The extracted steps stay within the 0.35 to 0.65 ns window. The drawn cell was also simulated alone on its extraction while it was designed, with steps of 0.375 ns at ff_bcs_1.32V_-40C and 0.603 ns at slow.

## Comparators

HI and LO inside krait_core, on the real bias and ladder with the 10 kOhm discharge, each loaded by a flip-flop's D input (`comparator` bench, `make test`, extracted core). Delays run from CX crossing the tap to OUT crossing VDD/2. The current is the macro core's and the references' supply current from release to the LO crossing.

| Corner | d_HI | d_LO | d_LO - d_HI | VL at rest / at crossing | Supply current |
|---|---|---|---|---|---|
| tt | 5.51 ns | 5.05 ns | -0.47 ns | 302.1 / 301.7 mV | 141.4 uA |
| slow | 7.72 ns | 9.28 ns | +1.55 ns | 271.9 / 271.6 mV | 94.0 uA |
| fast | 2.15 ns | 0.44 ns | -1.71 ns | 333.3 / 332.8 mV | 221.1 uA |

The summing node's power-down hold (Power-down, below) adds its drain and wiring to X, and the delays grew by 20 to 46 ps, alike in HI and LO, against the `.ci/run` of 63ba44e. The bench starts at its operating point and precharges 20 ns later, where it waited 2.5 us for the bias before.

The same bench in signoff/krait_core.toml (row core_delay, `make test`) runs on the same extraction, with the flip-flop loads extracted too, and its delays agree within 0.01 ns (worst 9.29 ns, LO at slow, same run).

With the 75 kOhm slope (`signoff sim signoff/krait.toml comparator --corner tt,slow,fast --at rsens=75k` on commit b03c90d, with the bench's earlier 0.2 ns step, extracted core, outside CI), where the slope at VL is 0.2 mV/ns and 1 mV of offset moves an edge by 5 ns:

| Corner | d_HI | d_LO | d_LO - d_HI |
|---|---|---|---|
| tt | 12.30 ns | 7.84 ns | -4.46 ns |
| slow | 21.61 ns | 31.35 ns | +9.74 ns |
| fast | -7.81 ns | -21.59 ns | -13.78 ns |

These are mostly the comparators' offsets divided by the slope. Such a term grows in proportion to R, as a threshold shift does, and cancels in the ratio. The 75 kOhm ratio errors above (-0.16% to -0.22%) include it. The delay row is set at the 10 kOhm slope.

A negative delay is a trip before the crossing: the comparator's own offset divided by the slope. It acts as a threshold shift and cancels in the ratio. d_LO - d_HI is over the 1 ns of the plan's budget at slow and fast, but the ratio rows hold with margin, so the plan's split of the budget is not followed there.

The summing nodes were read once at tt and 10 kOhm on the extracted core of the last landing, before the release delay (a copy of the `comparator` bench that also saves X, the second-stage output, the trip-point replica, the idle pin and the switch gates, run by `signoff sim` under build/, outside the repository). Both comparators behave alike:

| Comparator | X 5 ns before the crossing | X at the crossing | Trip-point replica | X / second stage when OUT switches |
|---|---|---|---|---|
| HI | 0.340 V | 0.379 V | 0.422 V | 0.467 / 0.554 V |
| LO | 0.355 V | 0.393 V | 0.423 V | 0.459 / 0.566 V |

X rests below the trip point, passes it a few ns after CX crosses its tap, and OUT follows once the second stage reaches the inverter's threshold. In the same run, at the HI crossing of the sensor interval, the idle RREF pin stood 21.5 mV above CX, the lag of its node's capacitance charged through the 20 kOhm reference, and the selected RSNS stood 1.57 mV above VSS, the drop across the select switch. The select gate rose 4.39 ns after the precharge gate turned off.

With the power-down hold on X, the nodes were read once more at tt and 10 kOhm on the schematics of a37bc3e (a copy of the `ratio` bench saving X, the taps, the idle pin and the switch gates, `tclsh scripts/sim.tcl`, not kept): X stood at 0.448 V (HI) and 0.443 V (LO) when each output crossed VDD/2, VL at 301.9 mV at the LO crossing, the idle RREF pin 19.7 mV above CX at the HI edge, and the select gate rose 4.74 ns after the precharge gate turned off. The hold leaves the crossing as it was. With the holds on EN, the same reading on the schematics of 062f038 (a copy of the `ratio` bench, not kept) gave X at 0.448 V (HI) and 0.443 V (LO) at each output edge, VL at 301.9 mV at the LO crossing, the idle RREF pin 19.7 mV above CX and the selected RSNS 1.54 mV above VSS at the HI edge, pcas at 0.604 V and xoff under 20 uV throughout. With the switch network's power-down header and the comparators' pcas hold, the nodes of the switch were read at tt and 10 kOhm on the schematics of 7214b7a (a copy of the `ratio` bench saving them, `tclsh scripts/sim.tcl`, not kept): the idle reference channel's middle node stood at 1.1999 V through the sensor interval, the sensor's middle node crossed VDD/2 0.68 ns after its gate fell and reached 90% of VDD in 1.17 ns, with its header's drain dipping to 1.05 V meanwhile, ENB sat at 0 V, and each comparator's xon stood at VDD with pcas at 0.604 V, where it sits without the hold.

Design review R1, both comparators at tt process with 1.32 V and 125 C (`make review-comparator`, schematic):

| Slope | d_HI | d_LO | Both trip |
|---|---|---|---|
| 10 kOhm | 1.98 ns | 0.54 ns | yes |
| 75 kOhm | -4.96 ns | -15.45 ns | yes |

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator noise is an estimate from .noise. bench/model_noise.sp finds each comparator's DC trip point, takes the input-referred density there, and integrates it from 18 kHz to B = 1/(2 t_d), where t_d is the comparator's delay from CX crossing its own DC trip point to the output edge at the 10 or the 75 kOhm slope. The lower end is 1/(2 x 27.7 us), the longest conversion (75 kOhm at slow). Noise slower than that is common to a whole conversion, and it cancels in the ratio like a threshold shift, so it is not counted as edge jitter (design review D5). The integral started at 1 kHz before, and the move lowered the four figures by 1 to 3% (`enob` bench at slow, below). The deck integrates the spectrum itself, since ngspice's integrated figure is not the integral of its own spectrum (doc/failures.md).

The transient check (bench/comparator_jitter.sp, `make jitter`, scripts/jitter.tcl) drives each comparator, on the real bias and ladder and loaded by a flip-flop, with 30 ramps of the CX slope at its threshold, with seeded trrandom noise of the .noise density in series with its input, and takes the rms spread of the output edges. The estimate is the noise over the slope. `make jitter` on 5a1df9d (schematics, 31 min 44 s alone, two runs at a time):

| Corner | Slope | HI noise, band | LO noise, band | HI, estimate / measured | LO, estimate / measured |
|---|---|---|---|---|---|
| tt | 10 kOhm | 0.503 mV, 139 MHz | 0.287 mV, 137 MHz | 116 / 94 ps | 197 / 162 ps |
| tt | 75 kOhm | 0.442 mV, 108 MHz | 0.260 mV, 113 MHz | 764 / 592 ps | 1338 / 1130 ps |
| slow | 10 kOhm | 0.446 mV, 109 MHz | 0.241 mV, 103 MHz | 126 / 124 ps | 202 / 189 ps |
| slow | 75 kOhm | 0.364 mV, 72 MHz | 0.199 mV, 71 MHz | 768 / 606 ps | 1247 / 1010 ps |
| fast | 10 kOhm | 0.565 mV, 168 MHz | 0.333 mV, 161 MHz | 107 / 76 ps | 187 / 139 ps |
| fast | 75 kOhm | 0.513 mV, 139 MHz | 0.302 mV, 132 MHz | 727 / 577 ps | 1272 / 1064 ps |

The measured jitter is 0.71 to 0.98 of the estimate, so B = 1/(2 t_d) sets the band a little wide, and the estimate that the `enob` bench uses is on the pessimistic side. With 30 edges each measured figure is good to about 13%. `make jitter` now fails when any ratio leaves 0.6 to 1.1, a band that every ratio of that run meets (the run itself held the wider 0.55 to 1.4 of its commit). With the noise source off the edges move by 0.2 to 0.8 ps, and with the noise doubled the jitter grows by 1.78 to 2.11 times (both at tt, in the same target, which fails when either check is missed).

On the extracted core the delays are longer and the bands narrower. The `enob` bench at slow (`signoff sim signoff/krait.toml enob --corner slow`, once on 63ba44e and once with the 18 kHz start of 1077e00) read:

| Integral from | ENOB | HI, 10 kOhm | HI, 75 kOhm | LO, 10 kOhm | LO, 75 kOhm |
|---|---|---|---|---|---|
| 1 kHz | 8.62 bit | 0.3954 mV | 0.3157 mV | 0.2090 mV | 0.1686 mV |
| 18 kHz | 8.644 bit | 0.3913 mV | 0.3106 mV | 0.2054 mV | 0.1642 mV |

The model takes the four noise figures at each corner from the `enob` bench. At a crossing of slope s it interpolates the comparator's noise between its two figures as a power law of the slope, and its jitter is that noise over s.

## Bias and ladder

From a 10 us supply ramp with every node at 0 V, and from an EN step at steady supply, with krait_core as load and its EN the bias's own (`startup` bench, `make test`).

| Corner | Settling (ramp, EN step) | Taps within 0.1% after EN | Reference current | Start-up device, settled | VH / VL |
|---|---|---|---|---|---|
| tt | 0, 0.19 us | 91 ns | 5.15 uA | 3.4e-17 A | 0.897 / 0.302 V |
| slow | 0, 0.25 us | 157 ns | 3.39 uA | 7.7e-24 A | 0.807 / 0.272 V |
| fast | 0, 0.17 us | 77 ns | 8.35 uA | 5.4e-13 A | 0.988 / 0.333 V |

The bias current tracks the 10 us ramp and is inside its 2% band when the ramp ends, so the ramp's settling reads 0. The worst settling, 0.25 us at slow, is under the 0.5 us of the project's own row bias_settling and a quarter of the 256-cycle wake-up (design review B1). The release delay draws nothing from IBN and IBP, so the bias's load is unchanged. With EN low the ladder's bottom is held at VSS, so both taps start from 0 V at wake-up, and they are within 0.1% of their final values 157 ns after EN at the worst corner, under a sixth of the wake-up. Until 1b99444 the bench tied the comparators' EN to VDD, and the EN step now also releases their holds and the switch network's header, which moved the settling at slow from 0.23 to 0.25 us.

## Power-down

With EN low the ladder was opened at both ends, so its tap capacitors shared their charge through the string and both taps settled near VDD/2, the switching point of each comparator's pair-select inverter, and each comparator's summing node floated up until HI and LO read high (design review D2). An NMOS on ENB (0.3/0.13 um) now holds the ladder's bottom at VSS, and each comparator holds its summing node at VSS while EN is low, through a small pull-down on X driven by an inverter on EN.

That left 4.10 uA at fast (`.ci/run` of a43b774). An operating point of the blocks with EN low at ff, 1.32 V, 125 C (a scratch deck of the schematics, run once) put 2.1 uA in the lower devices of the two T-switches, whose middle nodes were pulled to VDD while off, so each 80 um device had the supply across it, 0.81 uA in the release line's inverters, and 0.41 uA in each comparator, where pcas sat 0.18 V below VDD with the bias off and left the PMOS cascodes near conduction. EN now enters the switch network: a PMOS header (2/0.13 um) that ENB opens feeds each middle-node pull-up, so with EN low the middle nodes float down to VSS. Each comparator pulls pcas to VDD (0.3/1 um) while EN is low, which brings it to 0.25 uA in the same deck. The release line's inverters are left as they are, since gating them would move the release steps.

The `powerdown` bench (bench/powerdown.sp) precharges CX, runs one sensor interval with EN high, and lets EN and SEL_S fall together, as at the end of a conversion. It averages the supply current over the last 100 us of the 200 us after EN falls and reads HI and LO there. It ran once on the schematics of 63ba44e, before the repair (`tclsh scripts/sim.tcl bench/powerdown.sp` with the deck of 39a6e24), in the `.ci/run` of a43b774 with the ladder and summing-node holds, in the `.ci/run` of ec4133a with the switch header and the pcas hold as well, and in `make test` with the comparators' holds on EN, each time on the extracted core:

| Corner | Before: current, HI and LO, taps | Ladder and X holds (a43b774) | All holds (ec4133a) | Holds on EN (7287e4d) | HI, LO | Taps |
|---|---|---|---|---|---|---|
| tt | 7.29 uA, both high, 0.607 V | 0.020 uA | 0.009 uA | 0.009 uA | both low | 0.01 mV |
| slow | 1.12 uA, both high, 0.537 V | 0.027 uA | 0.027 uA | 0.029 uA | both low | 0.00 mV |
| fast | 5.78 uA, both high, 1.271 V | 4.100 uA | 1.719 uA | 1.709 uA | both low | 3.9 mV |

The row powerdown_current of the project's own holds the current to 2 uA at every corner, the ceiling that we hold a power-down to, since twice the worst corner (3.4 uA) is higher. The holds on EN left the current within 0.002 uA of the ec4133a figures. The row powerdown_outputs holds HI and LO low. The release line's 0.81 uA is now most of what is left at fast. HI and LO fall 0.05, 0.63 and 0.03 us after EN at tt, slow and fast (ec4133a, 0.47 us at slow on a43b774), where the timed model drops them at once.

At the crossings of the specification's ranges (`make crossings BENCHES=powerdown`, schematics, four runs at a time), in a fresh clone of 39a6e24 with the crossings script of 64bb542 (ladder and X holds, 49 s) and in the fresh clone of ec4133a (all holds, 36 s):

| Crossing | Current, 39a6e24 | Current, ec4133a | HI, LO | Taps VH / VL, ec4133a |
|---|---|---|---|---|
| ss_wcs_1.08V_125C | 0.206 uA | 0.107 uA | both low | 0.15 / 0.06 mV |
| ff_bcs_1.08V_125C | 3.573 uA | 1.474 uA | both low | 3.3 / 1.3 mV |
| ff_bcs_1.32V_-40C | 0.016 uA | 0.013 uA | both low | 0.01 / 0.00 mV |
| ss_bcs_1.08V_-40C | 0.009 uA | 0.009 uA | both low | 0.00 / 0.00 mV |
| ff_wcs_1.32V_125C | 4.105 uA | 1.723 uA | both low | 4.7 / 1.7 mV |
| sf_typ_1.2V_27C | 0.017 uA | 0.014 uA | both low | 0.04 / 0.01 mV |
| fs_typ_1.2V_27C | 0.040 uA | 0.012 uA | both low | 0.00 / 0.00 mV |

HI and LO are low at every crossing. The current is highest with fast transistors at 125 C, as at the fast corner, and stays under 2 uA at every crossing. At ff, 1.32 V, -40 C, where the review found 20.6 uA before the repair, it is 13 nA.

## Wake-up

The `wake` bench (bench/wake.sp) ramps the supply from 0 V in 50 ns, holds EN low for 250 ns and raises it through a logic buffer, with PRE, the selects and DLY low from buffers of their own, so CX stays at 0 V below both taps. HI and LO load a flip-flop each. Its figure is the last instant after EN with HI or LO below VDD/2, and an output that never rises reads the 1200 ns record. Rows of the project's own hold it under the 256-cycle (1.02 us) wake-up at every corner, with typical and fast transistors at -40 C and 1.2 and 1.32 V, with typical transistors at 1.08 and 1.32 V and -40 and 125 C, and over 10 mismatch samples at tt, 1.2 V, -40 C (`make test`, extracted core):

| Condition | Before, 1cbeb99 | With the holds on EN, 7287e4d |
|---|---|---|
| tt | 120.4 ns | 63.8 ns |
| slow | 216.9 ns | 135.5 ns |
| fast | 73.5 ns | 35.4 ns |
| tt, 1.2 V, -40 C | 194.9 ns | 69.4 ns |
| tt, 1.32 V, -40 C | never | 54.1 ns |
| ff, 1.2 V, -40 C (fast passives) | 193.7 ns | 52.8 ns |
| ff, 1.32 V, -40 C (fast passives) | never | 42.7 ns |
| tt, 1.08 V, -40 C | 178.2 ns | 94.5 ns |
| tt, 1.08 V, 125 C | 108.7 ns | 66.5 ns |
| tt, 1.32 V, 125 C | 85.6 ns | 45.4 ns |
| 10 mismatch samples, tt, 1.2 V, -40 C | 8 never, two within 168.7 ns | 59.3 to 86.7 ns |

"Never" means that HI and LO both stayed low to the end of the record. The before column comes from `signoff sim signoff/krait.toml wake` on the extracted core of 1cbeb99, whose comparators sensed their bias-off holds from the cascode bias and latched cold (doc/failures.md). The same runs also put ss at 1.32 V, -40 C among the stuck cases. With the holds on EN, `signoff sim` on 1d05cf0 read 46.2 to 62.7 ns over 10 mismatch samples at tt, 1.32 V, 0 C and 42.2 ns at ff, 1.32 V, -20 C, and the bench at tt, 1.32 V, -40 C with 20 us of power-down before EN read 46.3 ns (`tclsh scripts/sim.tcl ... tdown=20u`, schematics of a28d3e9). At the 45 crossings of the ranges the longest is 121.1 ns (Crossings, below).

The HI comparator's nodes were read once through the wake-up at tt, 1.32 V, -40 C and at ss, 1.08 V, -40 C (a copy of the `wake` bench saving them, `tclsh scripts/sim.tcl` on the schematics of 062f038, not kept). 10 ns before EN, xoff and pcas stand at VDD and X at 0 V. 10 ns after EN, xoff is at 0 V and pcas has stepped 42 mV (tt) and 38 mV (ss) above VDD, the EN edge coupled through XMPCOFF's gate, before the bias pulls it down. IBN passes 0.2 V 7.7 and 17.9 ns after EN and pcas falls through 0.9 V 39.5 and 59.8 ns after EN. At the end of the record ncas sits at 0.50 and 0.52 V, pcas at 0.73 and 0.48 V and xoff within 2 nV of VSS, and X of both comparators is above 1 V with y near VSS, so HI and LO are high with CX below both taps, the working state that the operating point finds.

The whole circuit from power-down at tt, 1.32 V, -40 C and 10 kOhm (`make sim CORNER=tt VDD=1.32 TEMP=-40 RSENS=10k`, schematics) ended in FAULT at 9.39 us with no interval on 1cbeb99 (3 min 22 s). With the holds on EN (a28d3e9, 5 min 37 s) it ended with DONE at 10.38 us and no FAULT, COUNT_S / COUNT_R 450 / 899, a count-ratio error of 0.111%, an edge-timed error of 0.169%, every count within 0.701 clock of its edges, and 163.8 uA.

## Core loads

Capacitance on CX, RSNS and RREF with every switch off, extracted core (`loads` bench, bench/core_loads.sp, in `signoff run signoff/krait_core.toml`, `make test`). Each node is ramped over the range it sees in a conversion while the others are held. A plain 100 fF capacitor on the same ramp read 100.0 fF at every corner.

| Corner | CX | RSNS | RREF | RREF - RSNS |
|---|---|---|---|---|
| tt | 163.4 fF | 50.57 fF | 50.60 fF | 0.024 fF |
| slow | 164.7 fF | 51.33 fF | 51.35 fF | 0.024 fF |
| fast | 160.5 fF | 49.97 fF | 50.00 fF | 0.024 fF |

The Metal5 line that takes EN from the switch network to both comparators runs along the top edge, beside the CX strap, and adds 2.8 fF to CX against the `.ci/run` of ec4133a. EN is static during a conversion, so this is a fixed load common to both intervals. RSNS and RREF are unchanged.

RSNS and RREF now leave the core as mirror images (design review C3), and the row core_pin_difference of the project's own holds their difference under 5 fF at every corner (C4). The last landing's core, whose RREF left through a Via2 and Via3 stack and Metal4 while RSNS left on Metal3, read 0.84 fF. The release cell sits 8 um from the reference channel, beyond the extraction's coupling halo, and CX carries 21 fF more than before, from the select tracks and the longer CX strap over the wider core.

The planted fault reference_exit_beside_cx takes RREF across on Metal3 and down on Metal4 beside the CX riser, 0.21 um from it, to a pin next to CX, and the row reads 5.13 to 5.14 fF at every corner under it (`.ci/run` of ec4133a). That is only 3% over the row's 5 fF: shorter or wider-spaced versions of the same route read 3.4 to 4.8 fF (2 to 3.12 um wide, 0.21 to 0.3 um from the riser, copies of the patch on 5a1df9d) and pass, so a route of that kind beside CX is caught only when it runs the riser's whole height at minimum spacing (design review D6).

### Pin paths

`make rc-paths` extracts krait_core with wire resistance (a copy of its configuration with parasitics = "rc") and measures, with each select on, the resistance from the RSNS or RREF port through its T-switch to VSS (bench/core_paths.sp, the voltage change for a current step from 50 to 100 uA):

| Layout | Corner | RSNS path | RREF path | Difference |
|---|---|---|---|---|
| last landing (a404cff) | tt | 24.89 Ohm | 29.86 Ohm | 4.97 Ohm |
| last landing (a404cff) | slow | 27.21 Ohm | 32.18 Ohm | 4.97 Ohm |
| last landing (a404cff) | fast | 27.18 Ohm | 32.15 Ohm | 4.97 Ohm |
| mirrored exits, release cell placed | tt | 27.867 Ohm | 27.867 Ohm | 0.0004 Ohm |
| mirrored exits, release cell placed | slow | 30.193 Ohm | 30.192 Ohm | 0.0004 Ohm |
| mirrored exits, release cell placed | fast | 30.150 Ohm | 30.150 Ohm | 0.0004 Ohm |

The last two rows are from `make rc-paths` in the work tree on the commit after 64d37ee, whose core_paths deck starts every node at 0 V (1 min 26 s). The difference is well under the 1 Ohm that the target holds. The paths are longer than the 1.2 and 6.2 Ohm from port to T-switch that the review measured, since these run through the switch to VSS.

## Switch network

The `switch` bench holds krait_switch alone on its schematic and is a design bench outside the sign-off. Its figures at the crossings are in the last section. At the sign-off corners it was last run on commit a531be7, with the estimated wire loads of that time (`signoff sim signoff/krait.toml switch`, one run a corner):

| Corner | Select Ron | Precharge Ron | CX settled to 1 mV | Net leakage on CX | Switch capacitance on RSNS | Gap between PRE and SEL |
|---|---|---|---|---|---|---|
| tt | 17.8 Ohm | 222 Ohm | 45 ns | 0.13 nA | 38 fF | 3.93 ns |
| slow | 20.3 Ohm | 344 Ohm | 88 ns | 0.01 nA | 40 fF | 3.92 ns |
| fast | 20.0 Ohm | 180 Ohm | 32 ns | 6.7 nA | 37 fF | 4.03 ns |

## Timed model

The `model` bench characterises the blocks at its corner through the sign-off's header and netlist, so with krait_core extracted, writes the model's parameters, runs the model in Icarus with the `ratio` bench's timing, and runs the transistor `ratio` bench at 10, 30 and 75 kOhm and once more at 10 kOhm with 0.2 pF in place of 0.1 pF at each end of the RSNS route (design review C5), the decks of each step side by side (`make test`, build/signoff/krait/spec/model/CORNER/). Its figure is the worst difference between the two signed ratio errors.

| Corner | 10 kOhm, transistors / model | 30 kOhm | 75 kOhm | 10 kOhm, RSNS route 0.2 pF | Worst difference |
|---|---|---|---|---|---|
| tt | +0.192% / +0.203% | -0.073% / -0.072% | -0.189% / -0.185% | -0.778% / -0.769% | 0.0103% |
| slow | +0.215% / +0.240% | -0.085% / -0.084% | -0.222% / -0.207% | -0.670% / -0.645% | 0.0250% |
| fast | +0.229% / +0.228% | -0.075% / -0.075% | -0.168% / -0.160% | -0.845% / -0.848% | 0.0080% |

The unequal route moves the ratio by about -1%, the -dC/C of 0.2 pF on 20 pF, and the model follows the transistors within 0.02% there.

The characterised parameters (parameters.txt in each run folder). The offset and fixed delay of each comparator are solved by the model from the two delays and slopes:

| Parameter | tt | slow | fast |
|---|---|---|---|
| k_hi, k_lo | 0.7475, 0.2518 | 0.7471, 0.2518 | 0.7482, 0.2525 |
| HI delay at the 10 / 75 kOhm slope | 5.67 / 12.55 ns | 7.88 / 21.88 ns | 2.33 / -7.54 ns |
| LO delay at the 10 / 75 kOhm slope | 5.27 / 8.34 ns | 9.50 / 31.70 ns | 0.72 / -21.14 ns |
| HI offset, fixed delay | +4.57 mV, 4.60 ns | +7.63 mV, 5.72 ns | -7.97 mV, 3.84 ns |
| LO offset, fixed delay | +0.69 mV, 4.80 ns | +4.07 mV, 6.07 ns | -5.96 mV, 4.09 ns |
| c_x (CX route included) | 20.52 pF | 22.52 pF | 18.51 pF |
| c_idle | 51.4 fF | 52.1 fF | 50.8 fF |
| i_leak (drawn from CX) | -0.002 nA | -0.000 nA | -6.031 nA |
| r_precharge | 225 Ohm | 356 Ohm | 181 Ohm |
| r_switch_s, r_switch_r | 17.57, 17.57 Ohm | 19.85, 19.85 Ohm | 19.88, 19.88 Ohm |
| release_0 to release_3 | 1.14, 1.59, 2.04, 2.49 ns | 1.85, 2.46, 3.07, 3.67 ns | 0.79, 1.18, 1.56, 1.95 ns |

The two switch resistances are equal to the digits shown because the capacitance-only extraction carries no wire resistance and the two T-switches are the same devices. Their paths differ by the wiring, which `make rc-paths` measures (Core loads, above). The release steps are 0.45 ns at tt, 0.61 ns at slow and 0.39 ns at fast on the extracted macro. The characterisation decks start at their operating point with EN high, and i_leak at tt, which read +0.145 nA while CX still settled after a start from 0 V, now reads -0.002 nA (doc/failures.md).

The offsets include each comparator's own offset and the kickback on its tap. At fast they are negative, so both comparators trip ahead of their resting taps. The model's defaults are the tt column, and its noise defaults the `enob` bench's at tt (`make resolution`).

`make model` checks the model against closed forms (tests/model/krait_model_tb.sv): each interval, each channel's switch resistance, each DLY code's release delay (and a select that falls inside its delay), 0.2 pF more on either pin in both orders against -dC/C within 20% (-0.975% and +1.036% against 0.980%), leakage, delay law (an early trip included), precharge, idle branch, supply change, seeded jitter and its law at two slopes. It ran in 43 s in `make test`, with no failure.

## ENOB

The `enob` bench at slow characterises the blocks as the `model` bench does, estimates the comparator noise (Comparator noise, above), and runs krait_control around the model over 200 sensor values from 10 to 75 kOhm, with eight intervals a phase, counter quantisation and seeded jitter (`make test`, build/signoff/krait/spec/enob/slow/). The measured resistance is 20 kOhm times COUNT_S / COUNT_R. ENOB is log2 of the 65 kOhm span over sqrt(12) times the rms error left after a best-fit line, referred to the input through the line's slope (scripts/enob.tcl, tested by tests/enob_test.tcl).

| Figure | Value |
|---|---|
| ENOB | 8.67 bit (limit 7.0, stretch 8.0) |
| RMS error after the best-fit line | 45.8 Ohm |
| Worst count-ratio error over the 200 values | 0.370% |
| Comparator noise, rms, HI and LO at the 10 kOhm slope | 0.390 and 0.205 mV |

The ENOB is now set by the comparator noise. With the same parameters and the noise set to zero (bench/model_enob_tb.sv compiled once with the control of 919c829, outside the sign-off), the record gives 10.35 bit and 14.3 Ohm rms, and with the two release phases of the last landing (its control, given a dly output held at 0) 9.15 bit noiseless and 8.50 bit with the noise. The eight phases are worth 1.2 bit of quantisation, and the noise, about twice the last landing's estimate, takes most of it back: an edge within the jitter of a clock edge flips a whole count, and with eight phases some edge of every sum sits near one.

### Resolution

`make resolution` runs the `enob` bench and the `conversion` bench at 10 kOhm at tt, slow and fast (design review B3) and writes doc/resolution.md:

| Corner | ENOB | Worst count-ratio error, model | At | Count-ratio error, whole circuit, 10 kOhm | Supply current | Energy of a conversion | Energy a step |
|---|---|---|---|---|---|---|---|
| tt | 8.62 bit | 0.373% | 12.0 kOhm | 0.221% | 173.7 uA | 2162 pJ | 5.49 pJ |
| slow | 8.62 bit | 0.400% | 65.2 kOhm | 0.100% | 122.3 uA | 1472 pJ | 3.74 pJ |
| fast | 8.60 bit | 0.443% | 13.3 kOhm | 0.124% | 257.4 uA | 3255 pJ | 8.40 pJ |

From `make resolution` on bc4b4f4 (24 min 5 s in the work tree, with the mismatch and shift runs beside it). Its record was written again with `--record-only` after the script stopped on the exit status of the conversion runs, which signoff sim gives as 1 because the supply-current row, set at tt, misses its 240 uA at fast. The script now reads every figure and ignores that status.

The worst count-ratio error is under the 0.5% that we aimed at at every corner. ENOB misses the 9 bit aimed at, at every corner, and the energy a conversion step misses 2.8 pJ at tt, both because of the comparator noise above. The noise figure is an estimate that the transient check finds 0.70 to 0.97 times pessimistic, and lowering it means lowering the comparators' input noise, which has not been done.

## Drift

`make drift` runs the model at its typical parameters, with its noise off, over one conversion at 10 kOhm in the order S R R S and, for comparison, S R S R (design review R6). Intervals are edge-timed, with no quantisation. On 64d37ee:

| Drift across the conversion | S R R S | S R S R |
|---|---|---|
| Supply, +10 mV linear | +0.0185% | +0.0184% |
| Timing capacitor, +0.1% linear | -0.0004% | -0.0065% |

A drift common to both resistors, as of the capacitor, cancels in S R R S to 1/18 of what it leaves in S R S R. A supply ramp does not cancel in either order. The thresholds rise while CX falls, so each interval shortens by its own time constant times the supply's relative slope, and the sensor and reference intervals have different time constants. Its size, +0.0183% from (tau_R - tau_S) (dV/dt)/V, matches the run. The review asked for S R R S to hold the ratio within 0.01% on this ramp, and it does not: the miss is the ramp's own slope, which no order of intervals removes. It is written in the README's integration notes.

## Control logic

| Figure | Value | Run |
|---|---|---|
| logic_bench: failures of the control's testbench around the model | 0 | `logic` bench, `make test` |
| logic_reset: outputs unknown after reset | 0 | `logic` bench, `make test` |
| flow_slack_slow: worst setup or hold slack, slow corner, 5% derate | 0.218 ns (hold) | `flow` bench, `make test` |
| flow_slack_fast: the same, fast corner | 0.064 ns (hold) | `flow` bench, `make test` |
| flow_violations: routing and antenna violations | 0 | `flow` bench, `make test` |

The control's testbench (tests/logic/krait_control_tb.sv) runs krait_control around the timed model, with the model's noise off: three conversions at 10, 30 and 75 kOhm (the last with comparator chatter injected on the model's outputs, and the 30 kOhm one with `start` held high), the order S R R S, the 256-cycle wake-up, the release of every interval at its phase of (5k mod 8) eighths (half a period late from the falling edge where the phase is four eighths or more, dly equal to the rest at each release, dly settled a cycle or more before it and never moving while a select is high, and the model's switch turning on at exactly that phase, with its release delays set to exact eighths), each interval's count against the model's edge-timed interval within one clock (one clock plus the 10 ns of chatter in the chatter case), each phase sum within one count of its edge-timed sum, DONE and BUSY, FAULT at its time-out for an open sensor, an open reference, a shorted sensor, a shorted CX and a missing LO, intervals of exactly 7 counts (FAULT) and 8 counts (a whole conversion of 64 counts a phase) from scripted comparator edges (design review C5), `start` while busy, and a reset in the middle of a conversion. With the shortest interval set to 7 the testbench reports failures (a copy of the control run once).

With the release delays characterised on the extracted macro at slow (1.850, 2.459, 3.067 and 3.668 ns) and fast (0.787, 1.176, 1.563 and 1.949 ns), the testbench also runs the control around the model over 202 sensor values from 10 to 12 kOhm at each corner and holds every phase sum to the bound of that corner, 1 + 8E/T clock periods, where E is the spread of the delays about exact eighths (records::phase_bound, design review D1). On 2f651d2 (`tclsh scripts/logic.tcl`) no sum missed its bound:

| Corner | Bound | Worst sensor sum | Sums one count or more off |
|---|---|---|---|
| slow | 1.636 counts | -1.271 at 10.69 kOhm | 11 of 202 |
| fast | 1.676 counts | -1.427 at 10.76 kOhm | 15 of 202 |

The reference sum stays within 0.065 count of its edge-timed sum, since the reference stays at 20 kOhm. A copy of the control with the release phase computed as k in place of 5k mod 8 fails the per-interval checks (6564 failures, time off before release and switch-on time), but not the bound, since the eight intervals of a sum are released at the same eight eighths in another order. With the interval index in place of k, and the testbench's expectations changed to match, the bound check and the exact-eighths check report 64 failures (copies run once). The reset test connects dly, and a copy of the control without dly's reset reads one unknown output (design review D5).

The flow (`make flow`, flow/) runs the stock OpenROAD flow on sg13g2_stdcell with the slow and fast Liberty corners, then times the routed design one corner at a time with a 5% derate on cell and wire delays. Its nominal extraction is scaled by 1.12 at slow and 0.88 at fast, a little beyond the kit's minimum and maximum rule sets. The worst slack at both corners is a hold path.

## Planted faults

| Fault | Patch | Caught by | Figure under the fault (`make test`) |
|---|---|---|---|
| Precharge one cycle short, in the control | tests/faults/short_precharge.patch | logic_bench | 6573 failures |
| Comparator PMOS tail of one bias unit where nine are meant, schematic and layout alike | tests/faults/pmos_tail_one_unit.patch | comparator_delay | 21.3 ns at slow |
| Lower device of the sensor T-switch at a tenth of its width, schematic and layout alike | tests/faults/narrow_sensor_switch.patch | ratio_typ | 0.995% at 10 kOhm |
| Ladder taps swapped at the comparators in the top cell's wiring (krait_core.toml) | tests/faults/swapped_taps.patch | LVS | |
| RREF exit taken the short way down beside the CX riser, connected and LVS-clean (krait_core.toml) | tests/faults/reference_exit_beside_cx.patch | core_pin_difference | 5.13 fF |

Each fault reruns the shortest bench whose row sees its slip: the logic testbench, the one-discharge comparator bench, the ratio bench at tt and the loads bench, and LVS for the swapped taps.

In the `make test` on 919c829 the narrow-switch fault's 30 kOhm run stopped with "Timestep too small", so the fault was not counted as caught there. A patched copy of 346634b, which tried a teraohm shunt on every node before trtol=1 replaced it, completed all three runs (`signoff sim signoff/krait.toml ratio --corner tt --at rsens=10k,30k,75k`, run once) and read 0.998%, 0.192% and 0.085%, so ratio_typ fails at 10 kOhm.

The narrow switch reaches the model through its characterisation. In a copy of e2a3e7f with the patch applied, the `model` bench at tt characterised the switch at 98.0 Ohm against 17.6 Ohm, and the model's ratio error at 10 kOhm moved from +0.204% to +0.602%, so that fault moves a figure of the model. The model now takes each channel's switch apart, and that run was not repeated. The patched layout passes LVS but has four Metal1 spacing errors next to the narrow device, which the models configuration does not check.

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

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI (`make crossings`, 2026-12-20, on the netlists and benches of commit 1ce4a37, 42 runs in 15 minutes, four at a time, under build/crossings/, where `make crossings` now writes build/crossings-extremes/). The crossings are each transistor extreme with the opposite passives, ss hot, ff at low supply and hot, ff at high supply and cold, and sf and fs at 1.2 V and 27 C, since HI works on its NMOS pair and LO on its PMOS pair. A crossing is named by its MOS corner, its passive corner (res, cap and hbt alike), the supply and the temperature. The diodes take dio_tt at sf and fs, as in the sign-off.

These figures are from the schematics, with no estimated wire loads in krait_core. Its comparators and switch network carry none any more, because the drawn layout will supply them. The macro's own wiring outside the core and the benches' pin models are in place.

In that run every row and budget that we hold at the sign-off corners held at every one of the seven crossings:

| Row or budget | Limit | Worst at the crossings | Where |
|---|---|---|---|
| Interval-ratio error, every corner | 1.0% | 0.225% | ff_bcs_1.08V_125C, 10 kOhm |
| Comparator delay, 10 kOhm slope | 12 ns | 6.19 ns | ss_bcs_1.08V_-40C, LO |
| Bias settling | 2 us | 0.22 us | ss_wcs_1.08V_125C, EN step |
| Start-up device, settled | 1% of the reference current | 1.2e-12 A against 6.46 uA | ff_wcs_1.32V_125C |
| Select Ron | 40 Ohm at slow | 26.7 Ohm | ss_wcs_1.08V_125C |
| Net off leakage on CX | 20 nA at fast | 7.6 nA | ff_bcs_1.08V_125C |
| CX precharged to VDD | within the 128 ns precharge | 75 ns to 1 mV | ss_wcs_1.08V_125C |

### Full grid with the comparators' EN holds

Since the comparators changed, the `wake`, `startup`, `comparator` and `ratio` benches ran once more at all 45 crossings of tt, ss, ff, sf and fs with 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, passives following the transistors (`make crossings GRID=full JOBS=6 BENCHES="wake startup comparator ratio"` in a fresh clone of 1b99444, schematics, 270 runs in 13 min 58 s with two layout runs beside it, every run with its figures, under build/crossings-full/). The worst of each figure:

| Figure | Limit | Worst at the 45 crossings | Where |
|---|---|---|---|
| HI and LO high after EN from power-down, CX at 0 V | 1020 ns | 121.1 ns | ss_wcs_1.08V_-40C |
| Interval-ratio error, 10 kOhm | 1.0% | 0.223% | sf_typ_1.08V_-40C |
| Interval-ratio error, 75 kOhm | 1.0% | 0.212% | sf_typ_1.08V_-40C |
| Ratio shift between 1.08 and 1.32 V at one transistor corner and temperature | 0.4% | 0.048% | ss, -40 C, 10 kOhm |
| Comparator delay, 10 kOhm slope | 12 ns | 7.48 ns | ss_wcs_1.08V_-40C, LO |
| Bias settling after an EN step | 0.5 us | 0.228 us | ss_wcs_1.08V_-40C |
| Taps within 0.1% after EN | | 141.3 ns | ss_wcs_1.08V_-40C |
| HI falls after PRE, CX from 0 V | 32 cycles (128 ns) | 53.7 ns | ss_wcs_1.08V_-40C |

Every wake-up run raised both outputs, in 26.4 to 121.1 ns. The shift is taken from the `ratio` runs at 1.32 and 1.08 V of one transistor corner and temperature, not from the `shift` bench, and at tt it reads 0.042% at -40 C and 0.018% at 125 C with 10 kOhm, where the `shift` bench reads 0.042% and 0.023%. The comparator delays with the 75 kOhm slope reach 27.5 ns at ss_wcs_1.08V_-40C, mostly offset over slope, which cancels in the ratio. These are schematic figures. On the extracted core the `wake` rows of `make test` cover the sign-off corners, tt and fast at -40 C with 1.2 and 1.32 V, tt at 1.08 and 1.32 V with -40 and 125 C, and 10 mismatch samples at tt, 1.2 V, -40 C (Wake-up, above). The mismatch run was not repeated at every crossing.

### Release delay and interval ratio on the release delay

`make crossings BENCHES="ratio release"` ran the `ratio` and `release` benches at every crossing on the schematics of bf5f5ce (21 runs, two at a time, 16 min 41 s with other runs beside it). The release steps are in the section Release delay above. The ratio runs gave:

| Crossing | 10 kOhm | 75 kOhm | HI falls after PRE, CX from 0 V |
|---|---|---|---|
| ss_wcs_1.08V_125C | +0.209% | -0.161% | 39.6 ns |
| ff_bcs_1.08V_125C | +0.228% | -0.111% | 20.6 ns |
| ff_bcs_1.32V_-40C | stopped, then +0.183% | -0.183% | 14.5 ns |
| ss_bcs_1.08V_-40C | +0.223% | -0.211% | 44.5 ns |
| ff_wcs_1.32V_125C | +0.211% | -0.089% | 17.7 ns |
| sf_typ_1.2V_27C | +0.199% | -0.172% | 22.3 ns |
| fs_typ_1.2V_27C | +0.180% | -0.146% | 26.2 ns |

The 10 kOhm run at ff_bcs_1.32V_-40C stopped with "Timestep too small" on the supply node at 2.26 us, near the reference interval's LO crossing. With the bench's trtol=1 of 64d37ee it completes (`tclsh scripts/sim.tcl bench/ratio.sp ... ff 1.32 -40 passive=bcs rsens=10k`) and reads +0.183%. Every ratio stays within 0.23%, as before the release delay.

### Interval ratio

Ratio error from the HI and LO edges (`ratio` bench, on 1ce4a37 and again on 111e89c as below).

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

## Run times

### make test

Each bench's minutes are summed over its runs in `.ci/run`, from the time each run's command was written (run.log.cmd or command.log.cmd) to the last write of its log, a fault's build counting as one run. Both rows of figures come from `.ci/run` in a fresh clone with shared/ beside it, HOME unset and nothing else running on 8 cores: before the changes on 63ba44e (43 min 42 s), after them on a43b774 (28 min 36 s), and on ec4133a (27 min 7 s) with the switch network's power-down header and the comparators' pcas hold. The last column is from 7287e4d (13 min 50 s), with the `wake` bench added, on a day when the machine ran every bench in about half its earlier time: the conversion bench, which did not change, summed 25.6 minutes against 56.1 on ec4133a. That column is therefore not comparable with the others. A run inside `make test` takes longer than alone, since the two configurations run side by side.

| Bench | Holds | Runs before / after | Minutes before | Minutes after | Minutes, ec4133a | Minutes, 7287e4d |
|---|---|---|---|---|---|---|
| ratio | Three sensors at three corners and 20 mismatch samples at tt | 29 / 29 | 68.9 | 33.0 | 27.2 | 14.5 |
| conversion | Sixteen intervals with the control, three corners | 3 / 3 | 64.4 | 52.5 | 56.1 | 25.6 |
| model | Characterisation and four ratio points on transistors, three corners | 3 / 3 | 33.9 | 19.3 | 19.4 | 8.9 |
| shift | Two macros, two temperatures, three sensors | 6 / 6 | 29.7 | 16.6 | 12.0 | 8.8 |
| comparator, krait_core.toml | One discharge on the extracted core, three corners | 3 / 3 | 16.9 | 4.6 | 4.1 | 1.9 |
| enob | Characterisation, .noise and 200 model conversions at slow | 1 / 1 | 13.3 | 9.8 | 10.3 | 4.8 |
| comparator | One discharge, three corners | 3 / 3 | 11.2 | 3.6 | 2.6 | 1.7 |
| flow | The OpenROAD flow of krait_control | 1 / 1 | 6.6 | 4.1 | 4.1 | 1.7 |
| startup | Supply ramp and EN step, three corners | 3 / 3 | 4.0 | 3.0 | 3.1 | 1.4 |
| powerdown | One interval, then 200 us with EN low, three corners | 0 / 3 | 0 | 1.6 | 2.2 | 0.7 |
| loads | Each pin ramped, three corners | 3 / 3 | 1.7 | 1.0 | 0.7 | 0.5 |
| logic | The control's testbench and reset test | 1 / 1 | 0.6 | 1.2 | 1.1 | 0.5 |
| Fault pmos_tail_one_unit | Build and the comparator bench at three corners | 4 / 4 | 10.1 | 3.0 | 2.3 | 1.4 |
| Fault narrow_sensor_switch | Build and the ratio bench at tt, three sensors | 4 / 4 | 6.0 | 2.7 | 2.0 | 1.2 |
| Layout fault (long_reference_route, then reference_exit_beside_cx) | Build and the loads bench at three corners | 4 / 4 | 1.3 | 1.7 | 1.2 | 0.7 |
| Fault short_precharge | The logic bench | 1 / 1 | 0.3 | 1.1 | 1.0 | 0.5 |
| Fault swapped_taps | Build and LVS | 1 / 1 | 0.2 | 0.3 | 0.1 | 0.1 |
| wake | From a supply ramp, EN after 250 ns, 20 runs for 21 conditions (tt at 1.2 V, -40 C serves two rows) | 0 / 0 | 0 | 0 | 0 | 4.2 |
| Sum | | 74 / 77 | 269.1 | 159.2 | 149.5 | 79.1 |

The sum fell to 59% of the first table's on a43b774, and to 56% on ec4133a, with every row, figure, corner, mismatch sample and fault kept, and three power-down runs added. The cuts (design review D4 and E2):

- The ratio, shift and comparator benches and the model's characterisation decks start at their operating point with EN high, since the `startup` and `conversion` benches show the wake-up. The wake-up had taken about 2000 of the 6697 time points of a ratio run at tt and 10 kOhm, and 12500 of the comparator bench's 17742.
- The ratio and shift benches step at up to 2 ns in place of 0.5 ns (Interval ratio, above, gives the figures before and after).
- `make test` runs the drawn core's configuration on a quarter of the cores beside the models configuration, so the two no longer ask for twice the cores, and `.ci/run` builds the logic, layout and testbenches ahead of the sign-off four at a time. The model's and enob's characterisation runs take a lower priority, so the conversion runs keep their cores.
- The conversion bench fell from 64.4 to 52.5 minutes, although it now runs at trtol 1 (design review D3), which takes 9% more time points at tt (doc/failures.md): its runs start 6 minutes into the sign-off, not 12, and no longer share their cores. The slow conversion (18.4 minutes, from 6.3 to 24.7 minutes into the sign-off) is still the long pole, and the faults run after it.

Two attempts at a faster conversion bench failed and are in doc/failures.md: a clock made in the digital domain (d_osc or the d_cosim wrapper) broke the co-simulation with "time reversal" errors, and a PWL clock with fewer breakpoints counted one interval 2.4 clocks off.

### Other runs

Recorded in fresh clones on 8 cores unless said otherwise.

| Run | Commit | Time | Ended |
|---|---|---|---|
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | 7287e4d | 13 min 50 s | exit 0, both configurations SIGNOFF PASS, signoff/pending empty, five faults caught |
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | 773020d | 18 min 21 s | exit 0, both configurations SIGNOFF PASS, signoff/pending empty, five faults caught, the datasheet as committed but for its commit. The machine was slower than for 7ff442e an hour earlier (the faults took 83 and 43 s against 56 and 30 s) |
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | 7ff442e | 13 min 19 s | exit 0, both configurations SIGNOFF PASS, signoff/pending empty, five faults caught, the datasheet as committed but for its commit |
| `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` | 7ff442e | 10 min 59 s, the tt line beside it for 5 minutes | DONE at 27.56 us, no FAULT, 3719 / 993, count-ratio error 0.128%, edge-timed 0.195%, every count within 0.919 clock, 104.1 uA |
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | 7ff442e | 5 min 10 s | DONE at 10.37 us, no FAULT, 450 / 898, count-ratio error 0.223%, edge-timed 0.184%, every count within 0.716 clock, 173.6 uA |
| `make datasheet` before `make test`, `make layout`, `make pex CORNER=ff`, `make model`, `make check`, `make logic`, `make flow`, `make layout-plot` | 7ff442e | 0 s, 12 s, 28 s, 14 s, 0 s, 40 s, 1 min 54 s, 2 s | stops with "build/signoff.commit is missing (make test writes it)"; SIGNOFF PARTIAL with DRC and LVS clean at 7433.6 um2; 0.229%, 0.075% and 0.168%; no failure; every test passes; no failure; slack 0.218 and 0.064 ns, no violation; doc/krait_core.png unchanged |
| `make crossings` (the seven extreme crossings, every bench), then `make rc-paths` | 062f038 | 5 min 11 s, 57 s | 63 runs, every one with its figures: worst ratio error 0.221% (ff_bcs_1.08V_125C, 10 kOhm), comparator delay 6.19 ns at 10 kOhm, power-down 1.714 uA with HI and LO low, wake-up 115.5 ns (ss_bcs_1.08V_-40C); paths within 0.001 Ohm (27.949, 30.275 and 30.232 Ohm at tt, slow and fast) |
| `make crossings GRID=full JOBS=6 BENCHES="wake startup comparator ratio"` | 1b99444 | 13 min 58 s, two layout runs beside it | 270 runs, every one with its figures (Crossings) |
| `make sim CORNER=tt VDD=1.32 TEMP=-40 RSENS=10k` | 1cbeb99 | 3 min 22 s, work tree | FAULT at 9.39 us, no interval (Wake-up) |
| `make sim CORNER=tt VDD=1.32 TEMP=-40 RSENS=10k` | a28d3e9 | 5 min 37 s, work tree, other runs beside it | DONE at 10.38 us, no FAULT, 450 / 899, count-ratio error 0.111% (Wake-up) |
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | 8c38f92 | 24 min 32 s | exit 0, both configurations SIGNOFF PASS, signoff/pending empty, five faults caught, the datasheet as committed but for its commit |
| `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` | 8c38f92 | 19 min 38 s, the runs below beside it | DONE at 27.56 us, no FAULT, 3719 / 993, count-ratio error 0.128%, edge-timed 0.195%, every count within 0.919 clock, 104.1 uA |
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | 8c38f92 | 9 min 9 s | DONE at 10.37 us, no FAULT, 450 / 898, count-ratio error 0.223%, edge-timed 0.184%, every count within 0.716 clock, 173.6 uA |
| `make layout`, `make pex CORNER=ff`, `make model`, `make rc-paths`, `make logic`, `make flow` | 8c38f92 | 24 s, 56 s, 24 s, 67 s, 65 s, 3 min 20 s | SIGNOFF PARTIAL with DRC and LVS clean at 7433.6 um2; 0.229%, 0.075% and 0.168%; no failure; paths within 0.001 Ohm; no failure; slack 0.218 and 0.064 ns, no violation |
| `make datasheet` before `make test`, `make layout-plot` | 8c38f92 | 0 s, 4 s | stops with "build/signoff.commit is missing (make test writes it)"; doc/krait_core.png unchanged |
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | ec4133a | 27 min 7 s | exit 0, both configurations SIGNOFF PASS, signoff/pending empty, five faults caught |
| `.ci/run`, HOME unset, shared/ beside the clone, nothing else running | a43b774 | 28 min 36 s | exit 0, krait_core.toml SIGNOFF PASS, krait.toml SIGNOFF OPEN on powerdown_current at fast (signoff/pending), five faults caught |
| `.ci/run`, HOME unset, shared/ beside the clone, with another `make test` beside it for about 27 minutes | 5d344ba | 34 min 26 s | exit 0, the same verdicts, five faults caught, and `make datasheet` with the power-down section |
| `.ci/run`, the same way | 63ba44e | 43 min 42 s | exit 0, both configurations SIGNOFF PASS, five faults caught |
| `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` | 39a6e24 | 22 min 20 s, the runs below beside it for its first 12 minutes | DONE at 27.56 us, no FAULT, 3719 / 993, count-ratio error 0.128% (Whole circuit) |
| `make layout` | 39a6e24 | 22 s | DRC 0 errors, LVS match, 7356.9 um2, SIGNOFF PARTIAL as it runs DRC and LVS alone |
| `make pex CORNER=ff` | 39a6e24 | 1 min 9 s | 0.229%, 0.075% and 0.167% at 10, 30 and 75 kOhm, as in `.ci/run` |
| `make model` | 39a6e24 | 25 s | no failure |
| `make flow` | 39a6e24 | 3 min 50 s | slack 0.218 ns at slow and 0.064 ns at fast, no violation |
| `make datasheet` | 39a6e24 | 0 s | stops with "build/signoff.commit is missing (make test writes it)", as it must before a `make test` |
| `make crossings BENCHES=powerdown` | 39a6e24, crossings script of 64bb542 | 49 s | 7 runs with figures (Power-down) |
| `make crossings BENCHES=powerdown` | ec4133a, fresh clone | 36 s | 7 runs with figures (Power-down) |
| `make jitter` | 5a1df9d | 31 min 44 s, work tree, alone | every measured over estimate within 0.71 to 0.98 |
| `make rc-paths` | 974419e | 1 min 26 s, work tree | paths within 0.0004 Ohm |
| `make resolution` | bc4b4f4 | 24 min 5 s, work tree, other runs beside it | doc/resolution.md |
| `make crossings BENCHES="ratio release"` | bf5f5ce | 16 min 41 s, work tree, other runs beside it | 20 of 21 runs complete, one stopped (Crossings) |

Earlier runs, for comparison: `.ci/run` took 20 min 58 s on 4aff9b5, 28 min 57 s on 751f6b4, 35 min 6 s on 111e89c and 45 min 1 s on c916ca4, each with other runs beside it for part of its time. The specification's `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` took 13 min 15 s on 4aff9b5 with the 1024-cycle wake-up and trtol 7 of that time, and stopped with "Timestep too small" at 24.24 us on a5921ce after 24 min 48 s.
