# krait

krait is a resistive-sensor readout macro on IHP SG13G2. It measures the ratio of a thermistor-type sensor (10 to 75 kOhm) to an external 20 kOhm reference by timing RC discharges of one 20 pF capacitor. The capacitor node CX is precharged to VDD and released into the selected resistor, and two matched comparators fire where CX crosses 0.75 VDD (HI) and 0.25 VDD (LO). Each interval is R C ln 3, so the ratio of the sensor and reference counts is Rsens/Rref. Supply, thresholds, comparator offsets and any charge kicked into CX at a fixed instant cancel in the ratio. There is no trim.

The analog blocks are hand-written SPICE on the kit's devices, the control logic is synthesisable SystemVerilog, and the benches are plain ngspice decks.

## Block diagram

```
VDD ─┬──────────────┬──────────────────[precharge TG]─┐
     │              │                                 │ CX (pin)
 [krait_bias]  [krait_ladder]                         ├── [krait_capacitor 20 pF] ── VSS
     │ IBN/IBP     │ VH=0.75 VDD  VL=0.25 VDD         ├── Rsens ── RSNS (pin) ──[SEL_S T-switch]── VSS
     │             ▼              ▼                   └── Rref  ── RREF (pin) ──[SEL_R T-switch]── VSS
     └────────► [comparator HI]  [comparator LO] ◄── CX
                     │ HI             │ LO
                     ▼                ▼
          krait_control (clk 250 MHz) ──► COUNT_S[15:0], COUNT_R[15:0], DONE, FAULT
                     │ EN, PRE, SEL_S, SEL_R
                     └──► krait_switch (drivers, precharge gate, select switches)
```

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| krait_ladder | spice/krait_ladder.sp | | Four rppd units of 53 squares, a 17.3 um square of MIM on each tap, opened at both ends by EN |
| krait_bias | spice/krait_bias.sp | | Beta multiplier (K = 4, rppd) with start-up and power-down, gate-voltage outputs IBN and IBP |
| krait_comparator | spice/krait_comparator.sp | layout/comparator.tcl | Complementary input pairs folded onto a clamped summing node, common-source second stage, output inverter |
| krait_switch | spice/krait_switch.sp | layout/switch.tcl | Thick-oxide precharge transmission gate, low-side NMOS T-switches, drivers with break-before-make |
| krait_capacitor | spice/krait_capacitor.sp | | 16 cap_cmim units of 28.8 um square, 20 pF nominal |
| krait_core | spice/krait_core.sp | layout/core.tcl | Both comparators and the switch network, the drawn part of the macro |
| krait_macro | spice/krait_macro.sp | | All five blocks |
| krait_control | rtl/krait_control.sv | OpenROAD, flow/ | Sequencer and counters, with a vector wrapper for ngspice's d_cosim |
| krait_model | model/krait_model.sv | | Timed real-number model of krait_macro for the chip's simulations |

The ladder, bias and capacitor stay schematic, with estimated wire loads, until the drawn core is signed off.

### Macro ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | Powers up the bias and the ladder |
| PRE | input | Precharges CX to VDD |
| SEL_S, SEL_R | input | Connects the sensor or the reference to VSS at its bottom end |
| CX | analog | Capacitor node, joined to the top ends of both resistors |
| RSNS, RREF | analog | Bottom ends of the sensor and the reference |
| HI, LO | output | High while CX is below 0.75 VDD or 0.25 VDD |

A conversion is started by `start`. The control raises EN, waits 1024 cycles, and runs sixteen intervals in the order S R R S, repeated. Each interval is 32 cycles of precharge, one cycle with every switch off, and the discharge of the phase, counted from the first synchronised HI to the first synchronised LO. The third and fourth interval of every four are released on the falling clock edge, half a cycle late, so each phase has four intervals at either clock phase and the quantisation of its sum is halved. COUNT_S and COUNT_R hold the sums at DONE. FAULT ends a conversion with every switch off when CX stays high after precharge, when HI or LO does not come within 2048 or 8192 cycles of release, or when an interval counts fewer than 8 cycles.

### Control logic

| Port | Direction | Function |
|---|---|---|
| clk | input | 250 MHz |
| rst_n | input | Asynchronous reset, released on clk |
| start | input | A rising level starts a conversion, sampled on clk; ignored while busy |
| hi, lo | input | Comparator outputs, asynchronous, each through two flip-flops |
| en, pre, sel_s, sel_r | output | To the macro. sel_s and sel_r rise on either clock edge and fall on the rising one |
| count_s, count_r | output | 16-bit sums of the sensor and reference intervals, valid at done |
| busy, done, fault | output | busy from start to the end, done at the end, fault as above |

Every output has a defined value in reset. The chip's logic must drive `start` and release `rst_n` on clk, since the control has no synchroniser of its own for them. flow/ puts the control through the stock OpenROAD flow on sg13g2_stdcell with these budgets (flow/krait_control.sdc).

### Timed model

model/krait_model.sv is a real-number SystemVerilog model of krait_macro for the chip's simulations. CX is precharged through the gate's resistance and discharged through the selected resistor with the switch resistance in series. The idle resistor's bottom end floats with its capacitance, so the idle branch of design review R3 is in the model, and so is a leakage current on CX. Each comparator trips where CX crosses its threshold, a fraction of VDD, less an input offset, and its output follows a fixed delay later, so its delay against a ramp of slope s is fixed + offset / s. Comparator noise is a seeded timing jitter of noise_v over the slope. VDD is a real input, so the thresholds follow a supply ramp.

| Port | Type | Function |
|---|---|---|
| vdd | real input | Supply, V |
| en, pre, sel_s, sel_r | input | As on the macro |
| r_sensor, r_reference | real input | Resistance from CX to RSNS and to RREF, routes included, Ohm |
| c_sensor, c_reference | real input | Capacitance outside the macro on RSNS and on RREF, F |
| cx | real output | CX, V |
| hi, lo | output | As on the macro |

Its parameters default to the typical corner and are read from a file given as `+krait_parameters=FILE`, one name and value a line. The `model` bench of the sign-off writes such a file at every corner from its own block runs (scripts/characterise.tcl):

| Parameter | Block run |
|---|---|
| k_hi, k_lo | Ladder taps at rest over VDD, loaded by both comparators (bench/model_comparator.sp) |
| hi_delay_10k, hi_slope_10k, lo_delay_10k, lo_slope_10k, and the same at 75k | Each comparator's delay from CX crossing its resting tap, and CX's slope there, in a 10 and a 75 kOhm discharge (bench/model_comparator.sp) |
| c_x | CX ramped from 0.75 to 0.25 VDD with every switch off, the CX route included (bench/model_loads.sp) |
| c_idle | RSNS ramped the same way |
| i_leak | Current drawn from CX at mid-supply, every switch off |
| r_precharge, r_switch | PRE on with 20 kOhm on CX, SEL_S on with 10 kOhm from mid-supply. One r_switch serves both select switches, which are drawn as mirror images |
| noise_v | Output noise over the low-frequency gain at each comparator's DC trip point, from .noise (bench/model_noise.sp, `enob` bench only). An estimate, since ngspice has no periodic noise analysis |

## Integration

- The sensor and the reference are joined at their top ends to CX, and at their bottom ends to RSNS and RREF. The bench models each connection as a short on-die route of 5 Ohm with 0.1 pF at each end, and the figures below are taken with it. Route resistance counts against the ratio error.
- The idle resistor's bottom node loads CX, so the capacitance on RSNS and on RREF enters the ratio to first order as (C_RREF - C_RSNS)/C. Keep the two routes within 20 fF of each other. In `make review-pins`, 0.2 pF more on one side moved the ratio error by about 1% (doc/results.md). The core itself adds 0.84 fF more on RREF than on RSNS (Layout, below).
- Keep each route under 0.2 pF at each end. With 0.5 pF at each end of both routes the 75 kOhm error grew by about a third of a percent in `make review-pins`.
- A supply that moves during a conversion shifts the ratio, because the thresholds follow VDD while CX falls: each interval shortens by its time constant times the supply's relative slope. In `make drift` a 10 mV ramp across a 10 kOhm conversion (9.3 us) moved the model's ratio by +0.018%, in either interval order. A drift common to both resistors, such as the capacitor's, is what the order S R R S cancels (design review R6).
- Each comparator selects its input pair from the level of its reference input: the NMOS pair at 0.75 VDD, the PMOS pair at 0.25 VDD. Both instances are the same circuit.

## Layout

krait_core is drawn in Magic with the kit's device generators (`make layout`, which runs layout/core.tcl and then the sign-off's DRC and LVS). The comparator is drawn once as its own cell and placed twice in the same orientation, so HI and LO see the same gradients and the same wiring. Its NMOS sit in one row over the VSS rail and its PMOS in one NWell under the VDD rail. Each input pair is split into four units in A B B A order, with a dummy at each end, and each mirror diode sits beside its copy. The switch network is a cell of its own, at the left, whose sensor and reference T-switches are mirror images about the CX strap. The cells are joined on Metal3 and Metal4, and every port is labelled on metal at the cell's edge.

![krait_core layout](doc/krait_core.png)

The picture is made by `make layout-plot` (layout/plot.py in KLayout, with the kit's layer colours) from the GDS of `make layout`.

| Figure | Value | Run |
|---|---|---|
| Area | 4888.2 um2 | `make layout` |
| DRC, kit deck | 0 errors | `make layout` |
| LVS | match | `make layout` |

The capacitance on each port with every switch off comes from the extracted core (`signoff sim signoff/krait_core.toml loads --corner tt,slow,fast`, bench/core_loads.sp). Each node is ramped over the range it sees in a conversion while the others are held, and a plain 100 fF capacitor on the same ramp reads 100.0 fF at every corner.

| Corner | CX | RSNS | RREF | RSNS - RREF |
|---|---|---|---|---|
| tt | 138.2 fF | 49.2 fF | 50.1 fF | 0.84 fF |
| slow | 139.5 fF | 50.0 fF | 50.8 fF | 0.84 fF |
| fast | 135.2 fF | 48.6 fF | 49.5 fF | 0.84 fF |

The difference between RSNS and RREF is well inside the 20 fF that the integration notes allow between the two routes.

## Results

Figures from `make test` on commit e2a3e7f in the work tree (`signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml`, 2026-12-21). Every figure that holds krait_core comes from its extracted layout, with the bias, ladder and capacitor still schematic. Model figures come from the timed model with parameters characterised in the same run at the same corner. The worst case over the row's corners and conditions is given. doc/results.md has the figures behind each row. The datasheet ([doc/datasheet.md](doc/datasheet.md)) is generated from the `.ci/run` of 111e89c, whose figures equal these except the comparator delay given in the table.

| Row of the specification | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Interval-ratio error at 10, 30 and 75 kOhm, typical | 0.5% | 0.202% | tt, 10 kOhm | met |
| The same, every corner, extracted core | 1.0% | 0.235% | fast, 10 kOhm | met |
| Worst of 20 mismatch samples at 10 kOhm, typical | 1.2% | 0.221% | tt, sample 7 | met |
| Ratio shift between 1.08 and 1.32 V, at -40 and 125 C | 0.4% | 0.040% | 10 kOhm, -40 C | met |
| Comparator delay at either threshold, 10 kOhm slope, every corner, extracted | 12 ns | 9.23 ns | slow, LO | met (also as core_delay on krait_core alone); from `.ci/run` on 111e89c, after the bench went back to a 0.2 ns step |
| Average supply current over a conversion, 10 kOhm, typical | 240 uA | 165.8 uA | tt | met |
| Resistance ENOB over 10 to 75 kOhm, model at slow-corner parameters | 7.0 bit | 9.53 bit | slow | met |
| Whole-circuit conversion, edge-timed ratio error, typical | 0.5% | 0.202% | tt, 10 kOhm | met |
| The same, every corner | 1.0% | 0.237% | fast, 10 kOhm | met |
| Each interval's count against its edge-timed interval | 1 clock | 0.67 clock | slow, 10 kOhm | met |
| Bias settling after a supply ramp or an EN step, every corner | 2 us | 0.25 us | slow, EN step | met |
| Model against transistors, interval ratio at 10, 30 and 75 kOhm, every corner | 0.3% | 0.017% | slow, 10 kOhm | met |
| Logic bench around the model (Icarus) | 0 failures | 0 | | met |
| Outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Flow: worst setup or hold slack, slow corner, 5% derate | 0 ns | 0.233 ns | hold | met |
| Flow: worst setup or hold slack, fast corner, 5% derate | 0 ns | 0.069 ns | hold | met |
| Flow: routing and antenna violations | 0 | 0 | | met |
| Stretch: extracted-core ratio error, every corner | 0.6% | 0.235% | fast, 10 kOhm | met |
| Stretch: ENOB | 8.0 bit | 9.53 bit | slow | met |

Every row is met, and signoff/pending lists nothing.

The counts carry the clock's quantisation. The third and fourth interval of every four are released on the falling clock edge, which bounds each phase sum to four counts from its edge-timed sum where synchronous releases allowed eight. At 10 kOhm, COUNT_S / COUNT_R is 0.000% from Rsens / Rref at tt, 0.402% at slow and 0.990% at fast, against 0.202%, 0.228% and 0.237% for the edge-timed ratio of the same runs (`conversion` bench). With synchronous releases (commit b03c90d) the counts read 0.885%, 1.613% and 0.990%. At fast both figures are the same because the 10 kOhm intervals round alike at either clock phase. Over the model's 200 sensor values at slow the worst count-ratio error is 0.739% (at 12.0 kOhm), and the datasheet plots it against Rsens.

The average supply current is 115.5 uA at slow and 248.2 uA at fast, in the same runs. The row is set at tt. The constant-gm bias reference runs at 8.35 uA at fast against 5.15 uA at tt (doc/results.md).

Four planted faults are caught in `make test`, each a patch applied by the sign-off to a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| Precharge one cycle short, in the control | tests/faults/short_precharge.patch | logic_bench |
| Comparator PMOS tail of one bias unit where nine are meant, in schematic and layout alike | tests/faults/pmos_tail_one_unit.patch | comparator_delay |
| Lower device of the sensor T-switch at a tenth of its width, in schematic and layout alike | tests/faults/narrow_sensor_switch.patch | ratio_typ. It also moves the model's characterised switch resistance and its ratio (doc/results.md) |
| Ladder taps swapped at the comparators in the top cell's wiring | tests/faults/swapped_taps.patch | LVS of krait_core |

## Using it

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`. `make`, `patch`, Tcl and gnuplot come from Debian and are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | The whole circuit on the schematics in ngspice, with the control logic through d_cosim (Icarus). Prints both counts, each interval's count against its edge-timed length, the edge-timed and count-ratio errors and the supply current. The run stops 100 ns after DONE, and fails with its own message when DONE never comes or the conversion ends in FAULT. A conversion that did not complete prints no ratio, count or current figure. CORNER is tt, ss, ff, sf or fs, and the passives follow it. |
| `make layout` | Magic draws krait_core from layout/core.tcl into build/layout, then the sign-off's DRC (KLayout) and LVS (netgen) check it. |
| `make pex CORNER=ff` | The `ratio` bench at 10, 30 and 75 kOhm with krait_core extracted from its layout, at one sign-off corner (tt, ss or ff). |
| `make test` | Builds the logic and the layout, runs `make check`, the Icarus testbenches, the model's testbench and the co-simulation smoke test, then `signoff run` on each configuration in signoff/, then prints signoff/pending. |
| `make logic` | The Icarus testbench, the reset test and the co-simulation smoke test. |
| `make review` | The recorded design-review runs, one bench at one corner each (doc/results.md). |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, four runs at a time (doc/results.md). |
| `make layout-plot` | Redraws the layout picture doc/krait_core.png from the built GDS, with KLayout. |
| `make model` | The timed model's own testbench in Icarus: each interval, delay, leakage, precharge, idle-branch, supply and noise case against its closed form, and a parameter file with an unknown name, which must stop the run. |
| `make drift` | One conversion of the model at 10 kOhm in both interval orders, with a 10 mV supply ramp and with a 0.1% drift of the timing capacitor across it (design review R6). |
| `make flow` | The stock OpenROAD flow on sg13g2_stdcell for krait_control at 250 MHz into build/flow, then the routed design's worst slack at the slow and fast Liberty corners with a 5% derate, and its routing and antenna violations. |
| `make datasheet` | Writes doc/datasheet.md and its plots from the runs of the last `make test`. |
| `make check` | The tests of the project's own measurements: ENOB arithmetic, report and record reading. |

Recorded in fresh clones of commit 4aff9b5 on 8 cores, with other runs beside them: the specification's `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` took 13 min 15 s and ended with DONE at 30.61 us and no FAULT (COUNT_S / COUNT_R 3720 / 992, edge-timed ratio error 0.201%, every count within 0.23 clock of its interval), `make layout` 13 s, `make pex CORNER=ff` 1 min 6 s, `make model` 18 s (no failure), `make drift` 31 s and `make flow` 3 min 30 s (slack 0.233 ns at slow and 0.069 ns at fast, no violation). On the next commit, whose flow script reads its reports through the shared record reader, `make flow` in the work tree took 4 min 6 s with the same figures. `make datasheet` takes under a second after `make test`, and `.ci/run` ran it in its clone from that clone's own runs.


## Sign-off

`signoff` is the project's sign-off tool, installed on the machine (`signoff help`). It runs the benches at the typical, slow and fast corners, holds each figure to the specification, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

| Configuration | Kind | Holds | Verdict in `make test` |
|---|---|---|---|
| signoff/krait.toml | models | Every row of the specification, with krait_core extracted from its layout: the transistor benches, the `model` and `enob` benches of the timed model, the logic bench and reset test, the OpenROAD flow, and three planted faults | SIGNOFF PASS |
| signoff/krait_core.toml | analog | DRC, LVS and extraction of krait_core, its row core_delay on the extracted core alone, and the layout fault | SIGNOFF PASS |

CI (`.ci/run`) installs the Debian packages it uses, builds the logic once with `TEMP=-40` on make's command line, runs `make test`, and then `make datasheet` from the runs just made. It fails on SIGNOFF FAIL, on SIGNOFF ERROR and on any test that can't run.

`.ci/run` took 20 min 58 s on 8 cores in a fresh clone of commit 4aff9b5, with shared/ beside it and HOME unset. Both configurations ended SIGNOFF PASS, the planted faults were all caught, and every sign-off figure equals that of the work-tree run above to the last digit. The long pole is the `conversion` bench at the slow corner, which starts about 5 minutes into the run behind the ratio, shift and comparator runs (the locked row order) and runs for 13 min 22 s, with the planted faults after it. The `model`, `enob` and `flow` benches run beside the conversions. The work-tree `make test` on e2a3e7f took 25 min 41 s with other runs beside it. A second `.ci/run`, in a fresh clone of 751f6b4 (whose changes from 4aff9b5 are the flow script's file reading and documents), took 28 min 57 s with the same verdicts and the same figures to the last digit. Its slow conversion ran 18 min 16 s against 13 min 22 s, on the same machine with the same netlists, so CI time on this machine varies by about a third from run to run. The last `.ci/run`, in a fresh clone of 111e89c after the `comparator` bench went back to its 0.2 ns step, took 35 min 6 s, with `make crossings` (four runs at a time) beside it for its first 8 minutes. Both configurations ended SIGNOFF PASS with every figure equal to the work-tree run's except comparator_delay (9.227 ns against 9.188 ns). Its slow conversion ran 19 min 42 s, and the PMOS-tail fault's comparator runs took 4 min 44 s after it. That run is over the 30 minutes that CI aims at, and no run of this commit without other load beside it was made.

## Open items

signoff/pending lists nothing: every row of the specification is met and every part is built. Each check that stays outside the sign-off is written down where it is used:

- The design review's drift run (R6) misses its 0.01% on a 10 mV supply ramp, in either interval order, for the reason given in doc/results.md.
- The planted narrow-switch layout is not DRC-clean, which the models configuration does not check.
- The flow's extraction corners are nominal rules scaled in capacitance only.
