# krait

krait is a resistive-sensor readout macro on IHP SG13G2. It measures the ratio of a thermistor-type sensor (10 to 75 kOhm) to an external 20 kOhm reference by timing RC discharges of one 20 pF capacitor. The capacitor node CX is precharged to VDD and released into the selected resistor, and two matched comparators fire where CX crosses 0.75 VDD (HI) and 0.25 VDD (LO). Each interval is R C ln 3, so the ratio of the sensor and reference counts is Rsens/Rref. Supply, thresholds, comparator offsets and any charge kicked into CX at a fixed instant cancel in the ratio. There is no trim.

The analog blocks are hand-written SPICE on the kit's devices, the control logic is synthesisable SystemVerilog, and the benches are plain ngspice decks. Measured figures, with the run behind each, are in [doc/results.md](doc/results.md), and the generated datasheet is [doc/datasheet.md](doc/datasheet.md).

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
                     │ EN, PRE, SEL_S, SEL_R, DLY[1:0]
                     └──► krait_switch (release delay, drivers, precharge gate, select switches)
```

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| krait_ladder | spice/krait_ladder.sp | | Four rppd units of 53 squares, a 17.3 um square of MIM on each tap, opened at both ends by EN |
| krait_bias | spice/krait_bias.sp | | Beta multiplier (K = 4, rppd) with start-up and power-down, gate-voltage outputs IBN and IBP |
| krait_comparator | spice/krait_comparator.sp | layout/comparator.tcl | Complementary input pairs folded onto a clamped summing node, common-source second stage, output inverter |
| krait_release | spice/krait_release.sp | layout/release.tcl | Release delay of the selects: a line of rppd and MIM steps read by inverters, a tap chosen by DLY, turn-off at once |
| krait_switch | spice/krait_switch.sp | layout/switch.tcl | Thick-oxide precharge transmission gate, low-side NMOS T-switches, drivers with break-before-make, krait_release |
| krait_capacitor | spice/krait_capacitor.sp | | 16 cap_cmim units of 28.8 um square, 20 pF nominal |
| krait_core | spice/krait_core.sp | layout/core.tcl | Both comparators and the switch network, the drawn part of the macro |
| krait_macro | spice/krait_macro.sp | | All five blocks |
| krait_control | rtl/krait_control.sv | OpenROAD, flow/ | Sequencer and counters, with a vector wrapper for ngspice's d_cosim |
| krait_model | model/krait_model.sv | | Timed real-number model of krait_macro for the chip's simulations |

The ladder, bias and capacitor stay schematic, with estimated wire loads, until the whole macro is drawn.

### Macro ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | Powers up the bias and the ladder |
| PRE | input | Precharges CX to VDD |
| SEL_S, SEL_R | input | Connects the sensor or the reference to VSS at its bottom end, the release delay after the select rises. A select turns off as soon as it falls |
| DLY0, DLY1 | input | Release delay, 0 to 3 steps of about an eighth of a clock period. Must be settled before a select rises and held while it is high |
| CX | analog | Capacitor node, joined to the top ends of both resistors |
| RSNS, RREF | analog | Bottom ends of the sensor and the reference |
| HI, LO | output | High while CX is below 0.75 VDD or 0.25 VDD |

## Conversion

A conversion is started by `start`. The control raises EN, waits 256 cycles (1.02 us) for the bias, and runs sixteen intervals in the order S R R S, repeated. Each interval is 32 cycles of precharge, one cycle with every switch off, and the discharge of the phase, counted from the first synchronised HI to the first synchronised LO. The k-th sensor and the k-th reference interval (k = 0 to 7) are released (5k mod 8) eighths of a clock period late: the half period comes from the falling clock edge, and the quarter and eighth from DLY. The eight intervals of each sum are then spread evenly over the clock period, so each sum is less than one count from its edge-timed sum when the delay's steps are exact eighths. COUNT_S and COUNT_R hold the sums at DONE.

FAULT ends a conversion with every switch off when HI is still high at the end of precharge (CX shorted), when HI or LO does not come within 2048 or 8192 cycles of release (sensor or reference open), or when an interval counts fewer than 8 cycles (shorted). After FAULT the counts hold the partial sums of the intervals completed before it.

### Control logic

| Port | Direction | Function |
|---|---|---|
| clk | input | 250 MHz, 50% duty |
| rst_n | input | Asynchronous reset, released on clk |
| start | input | A rising level starts a conversion, sampled on clk; ignored while busy |
| hi, lo | input | Comparator outputs, asynchronous, each through two flip-flops |
| en, pre, sel_s, sel_r | output | To the macro. sel_s and sel_r rise on either clock edge and fall on the rising one |
| dly[1:0] | output | To the macro's DLY. Changes only at the end of a precharge, one cycle or more before the release |
| count_s, count_r | output | 16-bit sums of the sensor and reference intervals, valid at done |
| busy, done, fault | output | busy from start to the end, done at the end, fault as above |

Every output has a defined value in reset. The chip's logic must drive `start` and release `rst_n` on clk, since the control has no synchroniser of its own for them. flow/ puts the control through the stock OpenROAD flow on sg13g2_stdcell with these budgets (flow/krait_control.sdc).

### Timed model

model/krait_model.sv is a real-number SystemVerilog model of krait_macro for the chip's simulations. CX is precharged through the gate's resistance and discharged through the selected resistor with its switch's resistance in series. Each select turns its switch on after the release delay of the DLY code applied, and off at once. The idle resistor's bottom end floats with its capacitance (design review R3), and a leakage current is drawn from CX. Each comparator trips where CX crosses its threshold, a fraction of VDD, less an input offset, and its output follows a fixed delay later, so its delay against a ramp of slope s is fixed + offset / s. Comparator noise is a seeded timing jitter, the comparator's input noise at that slope over the slope. VDD is a real input, so the thresholds follow a supply ramp.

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

## Integration

- The sensor and the reference are joined at their top ends to CX, and at their bottom ends to RSNS and RREF. The bench models each connection as a short on-die route of 5 Ohm with 0.1 pF at each end, and the figures are taken with it. Route resistance counts against the ratio error.
- The idle resistor's bottom node loads CX, so the capacitance on RSNS and on RREF enters the ratio to first order as (C_RREF - C_RSNS)/C. Keep the two routes within 20 fF of each other: 0.2 pF more on one side moves the ratio by about 1%. The drawn core adds 0.021 fF more on RREF than on RSNS (doc/results.md).
- Keep each route under 0.2 pF at each end. With 0.5 pF at each end of both routes the 75 kOhm error grows by about a third of a percent.
- A supply that moves during a conversion shifts the ratio, because the thresholds follow VDD while CX falls: each interval shortens by its time constant times the supply's relative slope. A 10 mV ramp across a 10 kOhm conversion moves the ratio by about +0.02%, in either interval order. A drift common to both resistors, such as the capacitor's, is what the order S R R S cancels (design review R6).
- The clock must have a 50% duty. Half of the release phases come from the falling edge, so at 45/55 four of the eight phases move by 0.2 ns.
- Each comparator selects its input pair from the level of its reference input: the NMOS pair at 0.75 VDD, the PMOS pair at 0.25 VDD. Both instances are the same circuit.

## Layout

krait_core is drawn in Magic with the kit's device generators (`make layout`, which runs layout/core.tcl and then the sign-off's DRC and LVS). The drawing scripts share their rounding, painting, via, port and placement procedures in layout/draw.tcl. The comparator is drawn once as its own cell and placed twice in the same orientation, so HI and LO see the same gradients and the same wiring. Its NMOS sit in one row over the VSS rail and its PMOS in one NWell under the VDD rail. Each input pair is split into four units in A B B A order, with a dummy at each end, and each mirror diode sits beside its copy. The switch network is a cell of its own, at the left, whose sensor and reference T-switches are mirror images about the CX strap, and RSNS and RREF leave it the same way, through 18-cut Via2 and Via3 arrays and Metal4 to the bottom edge. The release delay is a cell inside the switch network. The cells are joined on Metal3 and Metal4, and every port is labelled on metal at the cell's edge.

![krait_core layout](doc/krait_core.png)

The picture is made by `make layout-plot` (layout/plot.py in KLayout, with the kit's layer colours) from the GDS of `make layout`. Area, DRC and LVS are in the datasheet, and the capacitance on each port and the resistance of the two pin paths are in doc/results.md.

## Results

Worst figures over each row's corners and conditions from the `.ci/run` of c916ca4 in a fresh clone (`signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml`). Every figure that holds krait_core comes from its extracted layout, with the bias, ladder and capacitor still schematic. Model figures come from the timed model with parameters characterised in the same run at the same corner. doc/results.md has the figures behind each row.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Interval-ratio error at 10, 30 and 75 kOhm, typical, transistors | 0.5 % | 0.196 % | tt rsens=10k | met |
| Interval-ratio error at 10, 30 and 75 kOhm, every corner, extracted core | 1 % | 0.233 % | fast rsens=10k | met |
| Interval-ratio error, worst of 20 mismatch samples at 10 kOhm, typical, transistors | 1.2 % | 0.226 % | tt rsens=10k sample 17 | met |
| Ratio shift between 1.08 and 1.32 V at -40 and 125 C, 10 to 75 kOhm, transistors | 0.4 % | 0.0416 % | tt rsens=10k temp=-40 | met |
| Comparator delay at either threshold with the 10 kOhm slope, every corner, extracted | 12 ns | 9.23 ns | slow | met |
| Average supply current over a conversion with a 10 kOhm sensor, typical, 1.2 V, 27 C, transistors | 240 uA | 174 uA | tt rsens=10k | met |
| Resistance ENOB over 10 to 75 kOhm from the model at slow-corner parameters | at least 7 bit | 8.62 bit | slow | met |
| Whole-circuit conversion at 10 kOhm, edge-timed ratio error, typical | 0.5 % | 0.196 % | tt rsens=10k | met |
| Whole-circuit conversion at 10 kOhm, edge-timed ratio error, every corner | 1 % | 0.229 % | fast rsens=10k | met |
| Each interval's count against its edge-timed interval, whole circuit, every corner | 1 clocks | 0.791 clocks | slow rsens=10k | met |
| Bias current within 2% of its final value, worst of a supply ramp and an EN step, every corner | 2 us | 0.246 us | slow | met |
| Model against transistors, interval ratio at 10, 30 and 75 kOhm, every corner | 0.3 % | 0.0214 % | slow | met |
| Self-checking bench of the control logic around the model, Icarus | 0 failures | 0 failures | tt | met |
| Outputs unknown after reset, Icarus | 0 outputs | 0 outputs | tt | met |
| Worst setup or hold slack of the routed control logic, slow corner, 5% derate | at least 0 ns | 0.218 ns | tt | met |
| Worst setup or hold slack of the routed control logic, fast corner, 5% derate | at least 0 ns | 0.0636 ns | tt | met |
| Routing and antenna violations of the control logic after the stock flow | 0 violations | 0 violations | tt | met |
| Stretch: ENOB | at least 8 bit | 8.62 bit | slow | met (stretch) |
| Stretch: extracted-core ratio error, every corner | 0.6 % | 0.233 % | fast rsens=10k | met (stretch) |
| Row of the project's own, not the specification's: bias settling after a supply ramp or an EN step, every corner, half of the 256-cycle (1.02 us) wake-up | 0.5 us | 0.246 us | slow | met |
| Row of the project's own, not the specification's: COUNT_S / COUNT_R against Rsens / Rref at 10 kOhm, whole circuit, every corner | 0.6 % | 0.221 % | tt rsens=10k | met |
| core_delay: the same on krait_core alone, extracted core | 12 ns | 9.24 ns | slow | met |
| Row of the project's own, not the specification's: RSNS-RREF capacitance of the extracted core, every corner | 5 fF | 0.0211 fF | slow | met |

Every row is met. signoff/pending lists one open item, the specification's own `make sim` line at ss, 1.08 V, -40 C and 75 kOhm, which stops with "Timestep too small" (Open items). The datasheet is generated by that same run. ENOB, the worst count-ratio error and the energy a conversion step at every corner are in doc/resolution.md (`make resolution`).

## Benches

| Bench | Deck or script | Holds | Figures | Run by |
|---|---|---|---|---|
| ratio | bench/ratio.sp with bench/channel.sp | krait_macro with pins, one sensor and one reference interval from sources with real edges | error_pct, error_signed_pct, precharge_hi_ns | ratio_typ, ratio_corners, ratio_mismatch; `make pex`, `make review`, `make crossings` |
| shift | bench/shift.sp | Two macros at 0.9 and 1.1 of the supply in one run | shift_pct | supply_shift |
| comparator | bench/comparator.sp | krait_core on the real bias, ladder and capacitor, one discharge | delay_ns, d_hi_ns, d_lo_ns, taps at rest and at the crossing, current | comparator_delay, core_delay; `make crossings` |
| startup | bench/startup.sp | Bias and ladder loaded by krait_core, from a supply ramp and from an EN step | settle_us, reference and start-up currents | bias_startup, bias_settling; `make crossings` |
| conversion | bench/conversion.sp | krait_macro with krait_control in d_cosim, sixteen intervals | counts, ratio_error_pct, count_ratio_error_pct, count_error_clk, idd_ua, energy_nj, precharge_hi_ns | conversion_typ, conversion_corners, count_agreement, supply_current, count_ratio; `make sim`, `make resolution` |
| loads | bench/core_loads.sp | krait_core, every switch off, each pin ramped in turn | c_cx_ff, c_rsns_ff, c_rref_ff, c_pin_difference_ff | core_pin_difference |
| release | bench/release.sp | krait_switch, each DLY code for both selects | release delays and steps, turn-off, break-before-make gap | `make crossings` |
| switch | bench/switch.sp | krait_switch alone | Ron, leakage, pin capacitance, gaps | `make crossings` |
| paths | bench/core_paths.sp | RC extraction of krait_core, each select on | r_sensor_path_ohm, r_reference_path_ohm | `make rc-paths` |
| jitter | bench/comparator_jitter.sp | Each comparator with seeded input noise of the .noise density, repeated ramps | edge jitter against the estimate | `make jitter` |
| model | scripts/model_bench.tcl | Characterisation decks bench/model_*.sp, then the model against the ratio bench | error_pct | model_agreement |
| enob | scripts/enob_bench.tcl | Characterisation and .noise, then the control around the model over 200 sensor values | bits | enob, enob_stretch; `make resolution` |
| logic | scripts/logic.tcl | The control's testbench around the model, and its reset test | failures, unknown_outputs | logic_bench, logic_reset |
| flow | scripts/flow.tcl | The stock OpenROAD flow for krait_control | slack_slow_ns, slack_fast_ns, violations | flow_slack_slow, flow_slack_fast, flow_violations |

## Using it

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`. `make`, `patch`, Tcl and gnuplot come from Debian and are installed by `.ci/run`. HOME must be set to a folder, because Magic crashes without one.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | The whole circuit on the schematics in ngspice, with the control logic through d_cosim (Icarus). Prints both counts, each interval's count against its edge-timed length, the edge-timed and count-ratio errors, the supply current and the energy. The run stops 100 ns after DONE, and fails with its own message when DONE never comes or the conversion ends in FAULT. A conversion that did not complete prints no ratio, count or current figure. CORNER is tt, ss, ff, sf or fs, and the passives follow it. |
| `make layout` | Magic draws krait_core from layout/core.tcl into build/layout/core, KLayout adds the EXTBlock layer over the release cell's rppd (layout/extblock.py), and the sign-off's DRC (KLayout) and LVS (netgen) check build/layout/krait_core.gds. |
| `make pex CORNER=ff` | The `ratio` bench at 10, 30 and 75 kOhm with krait_core extracted from its layout, at one sign-off corner (tt, ss or ff). |
| `make model` | The timed model's own testbench in Icarus: each interval, delay, switch resistance, release delay, route capacitance, leakage, precharge, idle-branch, supply and noise case against its closed form, and a parameter file with an unknown name, which must stop the run. |
| `make flow` | The stock OpenROAD flow on sg13g2_stdcell for krait_control at 250 MHz into build/flow, then the routed design's worst slack at the slow and fast Liberty corners with a 5% derate, and its routing and antenna violations. |
| `make datasheet` | Writes doc/datasheet.md and its plots from the runs of the last `make test` and doc/resolution.md. |
| `make test` | Builds the logic and the layout, runs `make check`, the Icarus testbenches, the model's testbench and the co-simulation smoke test, then `signoff run` on each configuration in signoff/, then prints signoff/pending. |
| `make check` | The tests of the project's own measurements: ENOB arithmetic, report and record reading. |
| `make logic` | The Icarus testbench, the reset test and the co-simulation smoke test. |
| `make resolution` | The model over 200 sensor values and the whole circuit at 10 kOhm, at tt, slow and fast: ENOB, worst count-ratio error and energy a conversion step. Writes doc/resolution.md. |
| `make jitter` | The comparators' edge jitter with seeded input noise at tt, slow and fast, against the estimate from .noise. |
| `make rc-paths` | An RC extraction of krait_core and the resistance of the RSNS and RREF paths with each select on, which must agree within 1 Ohm. |
| `make review` | The recorded design-review runs, one bench at one corner each. |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, four runs at a time (`make crossings BENCHES=release` runs one bench). |
| `make drift` | One conversion of the model at 10 kOhm in both interval orders, with a 10 mV supply ramp and with a 0.1% drift of the timing capacitor across it (design review R6). |
| `make layout-plot` | Redraws the layout picture doc/krait_core.png from the built GDS, with KLayout. |

Every recorded run and its time are in doc/results.md.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine (`signoff help`). It runs the benches at the typical, slow and fast corners, holds each figure to the specification, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

| Configuration | Kind | Holds | Verdict in `make test` |
|---|---|---|---|
| signoff/krait.toml | models | Every row of the specification, with krait_core extracted from its layout: the transistor benches, the `model` and `enob` benches of the timed model, the logic bench and reset test, the OpenROAD flow, three planted faults, and the rows bias_settling and count_ratio of the project's own | SIGNOFF PASS, three faults caught |
| signoff/krait_core.toml | analog | DRC, LVS and extraction of krait_core, its row core_delay on the extracted core alone, the row core_pin_difference of the project's own, and two layout faults | SIGNOFF PASS, two faults caught |

The rows of the project's own are not limits of the specification, and they are never locked. CI (`.ci/run`) installs the Debian packages it uses, builds the logic once with `TEMP=-40` on make's command line, runs `make test`, and then `make datasheet` from the runs just made. It fails on SIGNOFF FAIL, on SIGNOFF ERROR and on any test that can't run. `.ci/run` took 45 min 1 s on 8 cores in a fresh clone of c916ca4 with shared/ beside it and HOME unset, with nothing else running for its first 34 minutes and the fresh-clone command runs of doc/results.md (Run times) beside it after that. Both configurations ended SIGNOFF PASS. That is over the 30 minutes that CI aims at: the `conversion` bench starts about 11 minutes in, behind the ratio, mismatch and shift runs, and its slow corner on the extracted core runs for 24 min 36 s, with the planted faults' runs after it.

## Open items

signoff/pending lists one item:

- make_sim_ss_75k: the specification's `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` stops with "Timestep too small" at 24.24 us of its 28 us conversion, in a fresh clone of a5921ce after 24 min 48 s, so that line does not complete a conversion on this design. The `conversion` bench of the sign-off runs 10 kOhm at every corner and completes. The same stop in the ratio and shift benches was mended by trtol=1, which the conversion bench does not take, since its XSPICE parts set the analog trtol to 7.

Each check that stays outside the sign-off is written down where it is used:

- The design review's drift run (R6) misses its 0.01% on a 10 mV supply ramp, in either interval order, for the reason given in doc/results.md.
- The planted narrow-switch layout is not DRC-clean, which the models configuration does not check.
- The flow's extraction corners are nominal rules scaled in capacitance only.
- The core has no guard rings yet (design review C6), and the ladder, bias and capacitor are not drawn.
- `.ci/run` takes 45 minutes, over the 30 that CI aims at (Sign-off).
- `make resolution` misses the 9 bit of ENOB and the 2.8 pJ a conversion step at tt that we aimed at, because of the comparator noise (doc/results.md).
