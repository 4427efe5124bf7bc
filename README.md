# krait

krait is a resistive-sensor readout macro on IHP SG13G2. It measures the ratio of a thermistor-type sensor (10 to 75 kOhm) to an external 20 kOhm reference by timing RC discharges of one 20 pF capacitor. The capacitor node CX is precharged to VDD and released into the selected resistor, and two matched comparators fire where CX crosses 0.75 VDD (HI) and 0.25 VDD (LO). Each interval is R C ln 3, so the ratio of the sensor and reference counts is Rsens/Rref. Supply, thresholds, comparator offsets and any charge kicked into CX at a fixed instant cancel in the ratio. There is no trim.

The analog blocks are hand-written SPICE, the control logic is SystemVerilog and the benches are ngspice decks. The [datasheet](doc/datasheet.md) is generated from the sign-off, [doc/results.md](doc/results.md) has every figure with its run, and [doc/model.md](doc/model.md) describes the timed model.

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

| Block | Source | Layout | Contents |
|---|---|---|---|
| krait_ladder | spice/krait_ladder.sp | | Four rppd units, MIM on each tap, opened by EN with its bottom held at VSS |
| krait_bias | spice/krait_bias.sp | | Beta multiplier (K = 4, rppd) with start-up and power-down |
| krait_comparator | spice/krait_comparator.sp | layout/comparator.tcl | Complementary pairs folded onto a clamped summing node, second stage, inverter |
| krait_release | spice/krait_release.sp | layout/release.tcl | Release delay, rppd and MIM steps read by inverters |
| krait_switch | spice/krait_switch.sp | layout/switch.tcl | Precharge gate, low-side T-switches, drivers, krait_release |
| krait_capacitor | spice/krait_capacitor.sp | | 16 cap_cmim units of 28.8 um square |
| krait_core | spice/krait_core.sp | layout/core.tcl | Both comparators and the switch network |
| krait_macro | spice/krait_macro.sp | | All five blocks |
| krait_control | rtl/krait_control.sv | flow/ | Sequencer and counters, with a wrapper for d_cosim |
| krait_model | model/krait_model.sv | | Timed real-number model of krait_macro |

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | Powers up the bias, the ladder, the comparators and the T-switch pull-ups |
| PRE | input | Precharges CX to VDD |
| SEL_S, SEL_R | input | Connects the sensor or the reference to VSS, the release delay after rising, and disconnects it at once on falling |
| DLY0, DLY1 | input | Release delay, 0 to 3 steps of about an eighth of a clock period. Settled before a select rises and held while it is high |
| CX | analog | Capacitor node, joined to the top ends of both resistors |
| RSNS, RREF | analog | Bottom ends of the sensor and the reference |
| HI, LO | output | High while CX is below 0.75 VDD or 0.25 VDD, low while EN is low |

## Conversion

`start` raises EN, and after 256 cycles (1.02 us) the control runs sixteen intervals in the order S R R S, repeated: 32 cycles of precharge, one cycle with every switch off, and the discharge, counted from the first synchronised HI to the first synchronised LO. The k-th sensor and reference intervals are released (5k mod 8) eighths of a clock period late, the half period from the falling edge and the rest from DLY. COUNT_S and COUNT_R hold the sums at DONE, each within the bound that the datasheet gives for the measured release steps.

FAULT ends a conversion with every switch off when HI is still high at the end of precharge (CX shorted), when HI or LO does not come within 2048 or 8192 cycles of release (open), or when an interval counts fewer than 8 cycles (shorted). The counts then hold the partial sums of the intervals completed before it.

| Port | Direction | Function |
|---|---|---|
| clk | input | 250 MHz, 50% duty |
| rst_n | input | Asynchronous reset, released on clk |
| start | input | A rising level starts a conversion, ignored while busy |
| hi, lo | input | Comparator outputs, each through two flip-flops |
| en, pre, sel_s, sel_r | output | To the macro. The selects rise on either clock edge |
| dly[1:0] | output | To the macro's DLY, changed only at the end of a precharge |
| count_s, count_r | output | 16-bit sums of the sensor and reference intervals, valid at done |
| busy, done, fault | output | busy from start to the end, done at the end, fault as above |

Every output is defined in reset. The chip's logic must drive `start` and release `rst_n` on clk, because the control has no synchroniser for them.

## Integration

- The sensor and the reference join CX at their top ends and RSNS and RREF at their bottom ends. The benches model each as a route of 5 Ohm with 0.1 pF at each end.
- The capacitance on RSNS and RREF enters the ratio as (C_RREF - C_RSNS)/C. Keep the two routes within 20 fF of each other (0.2 pF moves the ratio by about 1%), and each under 0.2 pF at each end.
- A 10 mV supply ramp across a 10 kOhm conversion moves the ratio by about +0.02%, because the thresholds follow VDD. A drift common to both resistors, such as the capacitor's, cancels in the order S R R S.
- The clock must have a 50% duty, because half of the release phases come from the falling edge.
- With EN low the macro draws leakage only and HI and LO are low (Results). After EN rises the taps settle within 0.1% in 157 ns and HI and LO rise with CX at 0 V in 136 ns at slow (the worst corner), inside the 1.02 us wake-up (`.ci/run` of 7287e4d).

## Layout

krait_core is drawn in Magic with the kit's device generators (layout/core.tcl, with shared procedures in layout/draw.tcl). The comparator is one cell placed twice in the same orientation, its input pairs split into A B B A units with dummies. The switch network, with the release delay inside, has its sensor and reference T-switches mirrored about the CX strap, so RSNS and RREF leave it the same way.

![krait_core layout](doc/krait_core.png)

## Results

Worst figure over each row's corners and conditions, from `.ci/run` of 7287e4d in a fresh clone. krait_core is extracted from its layout, the bias, ladder and capacitor are schematic, and the model is characterised in the same run at each corner.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Interval-ratio error at 10, 30 and 75 kOhm, typical | 0.5 % | 0.192 % | tt, 10k |
| The same, every corner, extracted core | 1 % (stretch 0.6 %) | 0.229 % | fast, 10k |
| The same, worst of 20 mismatch samples at 10 kOhm | 1.2 % | 0.230 % | tt, sample 4 |
| Ratio shift from 1.08 to 1.32 V at -40 and 125 C | 0.4 % | 0.042 % | 10k, -40 C |
| Comparator delay, 10 kOhm slope, every corner | 12 ns | 9.28 ns | slow |
| Supply current over a 10 kOhm conversion, typical | 240 uA | 174 uA | tt |
| Resistance ENOB from the model at slow-corner parameters | at least 7 bit (stretch 8) | 8.674 bit | slow |
| Whole-circuit edge-timed ratio error at 10 kOhm, typical / every corner | 0.5 / 1 % | 0.195 / 0.228 % | tt / fast |
| Each interval's count against its edges, every corner | 1 clock | 0.98 clock | tt |
| Bias settling after a supply ramp or an EN step | 2 us | 0.25 us | slow |
| Model against transistors, interval ratio | 0.3 % | 0.025 % | slow |
| Control testbench failures, outputs unknown after reset | 0, 0 | 0, 0 | |
| Routed control slack at slow and fast, 5% derate; violations | at least 0 ns; 0 | 0.218 and 0.064 ns; 0 | hold |
| core_delay, on krait_core alone | 12 ns | 9.29 ns | slow |
| Own: bias settling, half the wake-up | 0.5 us | 0.25 us | slow |
| Own: COUNT_S / COUNT_R against Rsens / Rref at 10 kOhm | 0.6 % | 0.332 % | tt |
| Own: RSNS-RREF capacitance of the extracted core | 5 fF | 0.024 fF | every corner |
| Own: power-down current, last 100 of 200 us with EN low | 2 uA | 1.71 uA (0.009 at tt, 0.029 at slow) | fast |
| Own: HI and LO high with EN low | 0 | 0 | every corner |
| Own: HI and LO high after EN from power-down, CX at 0 V, 21 conditions | 1020 ns | 135.5 ns | slow |

Rows marked Own are the project's own, not the specification's. Every row is met.

## Benches

| Bench | Deck or script | Holds | Figures | Run by |
|---|---|---|---|---|
| ratio | bench/ratio.sp, bench/channel.sp | krait_macro with pins from its operating point, one sensor and one reference interval | error_pct, precharge_hi_ns | ratio_typ, ratio_corners, ratio_mismatch; `make pex` |
| shift | bench/shift.sp | Two macros at 0.9 and 1.1 of the supply | shift_pct | supply_shift |
| comparator | bench/comparator.sp | krait_core on the real bias, ladder and capacitor, one discharge | delay_ns, taps, current | comparator_delay, core_delay |
| startup | bench/startup.sp | Bias and ladder loaded by krait_core, a supply ramp and an EN step | settle_us, tap settling | bias_startup, bias_settling |
| powerdown | bench/powerdown.sp | krait_macro, one interval, then 200 us with EN low | current_ua, HI and LO levels | powerdown_current, powerdown_outputs |
| wake | bench/wake.sp | krait_macro from a supply ramp, EN raised 250 ns later with CX at 0 V | wake_ns, outputs_low | wake, wake_cold, wake_supply, wake_mismatch |
| conversion | bench/conversion.sp | krait_macro with krait_control in d_cosim, sixteen intervals | counts, ratio errors, count_error_clk, idd_ua, energy_nj | conversion_typ, conversion_corners, count_agreement, supply_current, count_ratio; `make sim` |
| loads | bench/core_loads.sp | krait_core, each pin ramped in turn | pin capacitances and their difference | core_pin_difference |
| release, switch, paths, jitter | bench/release.sp, switch.sp, core_paths.sp, comparator_jitter.sp | krait_switch alone, an RC extraction of krait_core, each comparator with seeded noise | release delays, Ron, leakage, path resistances, jitter | `make crossings`, `make rc-paths`, `make jitter` |
| model | scripts/model_bench.tcl | Characterisation decks bench/model_*.sp, then the model against the ratio bench | error_pct | model_agreement |
| enob | scripts/enob_bench.tcl | Characterisation and .noise, then the control around the model over 200 sensor values | bits | enob, enob_stretch |
| logic | scripts/logic.tcl | The control's testbench around the model, and its reset test | failures, unknown_outputs | logic_bench, logic_reset |
| flow | scripts/flow.tcl | The stock OpenROAD flow for krait_control | slack, violations | flow_slack_slow, flow_slack_fast, flow_violations |

## Using it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the SG13G2 PDK under `PDK_ROOT` (default /opt/pdk) and the sign-off tool `signoff`. `.ci/run` installs make, Tcl, patch and gnuplot from Debian. HOME must be set, because Magic crashes without it.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | The whole circuit on the schematics with the control through d_cosim: counts, each interval's count against its edges, ratio errors, current and energy. It stops 100 ns after DONE and fails with its own message when DONE never comes or the conversion ends in FAULT. CORNER is tt, ss, ff, sf or fs |
| `make layout` | Magic draws krait_core into build/layout, KLayout adds EXTBlock over the release cell's rppd, and the sign-off checks DRC and LVS alone, so it ends with SIGNOFF PARTIAL |
| `make pex CORNER=ff` | The `ratio` bench at 10, 30 and 75 kOhm on the extracted core at one sign-off corner (tt, ss or ff) |
| `make model` | The model's testbench against closed forms, and a parameter file with an unknown name, which must stop the run |
| `make flow` | The stock OpenROAD flow for krait_control into build/flow, then the worst slack at slow and fast with a 5% derate and the violations |
| `make test` | Builds the logic and layout, runs `make check`, the logic and model testbenches and the co-simulation smoke test, then `signoff run` on each configuration, and prints signoff/pending |
| `make datasheet` | Writes doc/datasheet.md and its plots from the last `make test` |
| `make check`, `make logic` | Tests of the project's measurements; the logic testbenches and co-simulation smoke test |
| `make resolution` | The model over 200 sensor values and the whole circuit at 10 kOhm at tt, slow and fast, into doc/resolution.md |
| `make jitter` | Comparator edge jitter with seeded noise at tt, slow and fast, which must lie within 0.6 to 1.1 of the .noise estimate |
| `make rc-paths` | The RSNS and RREF path resistances on an RC extraction, which must agree within 1 Ohm |
| `make review`, `make crossings`, `make drift` | Design-review runs, each block's shortest bench at the crossings of the ranges (`BENCHES=...` picks some, `GRID=full` takes all 45 of five transistor corners, three supplies and three temperatures, `JOBS=N` runs N at a time), the model's drift run |
| `make layout-plot` | Redraws doc/krait_core.png from the built GDS |

## Sign-off

`signoff` is the project's sign-off tool (`signoff help`). It runs the benches at the typical, slow and fast corners, holds each figure to its limit and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and SIGNOFF PARTIAL that some checks were left out on purpose, as `make layout` does when it runs DRC and LVS alone.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/krait.toml | models | Every row of the specification with krait_core extracted from its layout, the rows of the project's own on bias settling, count ratio, power-down and wake-up, and three planted faults |
| signoff/krait_core.toml | analog | DRC, LVS and extraction of krait_core, its row core_delay, the row core_pin_difference of the project's own, and two layout faults |

Rows of the project's own are never locked. CI (`.ci/run`) installs its Debian packages, builds the logic with `TEMP=-40` on make's command line, runs `make test` and then `make datasheet`. It fails on SIGNOFF FAIL, SIGNOFF ERROR and any test that can't run. `.ci/run` took 13 min 19 s on 8 cores in a fresh clone of 7ff442e with shared/ beside it, HOME unset and nothing else running, on a day when the machine ran benches twice as fast (doc/results.md, Run times).

## Open items

signoff/pending lists no item.

Outside the sign-off:

- The design review's drift run (R6) misses its 0.01% on a 10 mV supply ramp, in either interval order (doc/results.md, Drift).
- The planted narrow-switch layout is not DRC-clean, which the models configuration does not check.
- The layout fault reference_exit_beside_cx is caught at 5.13 fF against the 5 fF row, so a shorter route of its kind would pass.
- The flow's extraction corners are nominal rules scaled in capacitance only.
- The core has no guard rings yet (design review C6), and the ladder, bias and capacitor are not drawn.
- `make resolution` misses the 9 bit of ENOB and the 2.8 pJ a conversion step that we aim at, because of the comparator noise (doc/results.md).
- The specification's `make sim` line at ss, 75 kOhm took 19 min 38 s on 8c38f92, over the 15 minutes that we aim at, and 10 min 59 s on 7ff442e on that faster day (Run times).
