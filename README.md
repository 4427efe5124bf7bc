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

| Block | File | Contents |
|---|---|---|
| krait_ladder | spice/krait_ladder.sp | Four rppd units of 53 squares, a 17.3 um square of MIM on each tap, opened at both ends by EN |
| krait_bias | spice/krait_bias.sp | Beta multiplier (K = 4, rppd) with start-up and power-down, gate-voltage outputs IBN and IBP |
| krait_comparator | spice/krait_comparator.sp | Complementary input pairs folded onto a clamped summing node, common-source second stage, output inverter |
| krait_switch | spice/krait_switch.sp | Thick-oxide precharge transmission gate, low-side NMOS T-switches, drivers with break-before-make |
| krait_capacitor | spice/krait_capacitor.sp | 16 cap_cmim units of 28.8 um square, 20 pF nominal |
| krait_core | spice/krait_core.sp | Both comparators and the switch network (the part to be drawn) |
| krait_macro | spice/krait_macro.sp | All five blocks |
| krait_control | rtl/krait_control.sv | Sequencer and counters, with a vector wrapper for ngspice's d_cosim |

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

A conversion is started by `start`. The control raises EN, waits 1024 cycles, and runs sixteen intervals in the order S R R S, repeated. Each interval is 32 cycles of precharge, one cycle with every switch off, and the discharge of the phase, counted from the first synchronised HI to the first synchronised LO. COUNT_S and COUNT_R hold the sums at DONE. FAULT ends a conversion with every switch off when CX stays high after precharge, when HI or LO does not come within 2048 or 8192 cycles of release, or when an interval counts fewer than 8 cycles.

## Integration

- The sensor and the reference are joined at their top ends to CX, and at their bottom ends to RSNS and RREF. The bench models each connection as a short on-die route of 5 Ohm with 0.1 pF at each end, and the figures below are taken with it. Route resistance counts against the ratio error.
- The idle resistor's bottom node loads CX, so the capacitance on RSNS and on RREF enters the ratio to first order as (C_RREF - C_RSNS)/C. Keep the two routes within 20 fF of each other. In `make review-pins`, 0.2 pF more on one side moved the ratio error by about 1% (doc/results.md).
- Keep each route under 0.2 pF at each end. With 0.5 pF at each end of both routes the 75 kOhm error grew by 0.33% in `make review-pins`.
- Each comparator selects its input pair from the level of its reference input: the NMOS pair at 0.75 VDD, the PMOS pair at 0.25 VDD. Both instances are the same circuit.

## Results

Figures from `make test` on commit a531be7 (the sign-off runs `signoff run signoff/krait.toml` and `signoff run signoff/krait_core.toml`, 2026-12-20). Every figure is from the transistor schematics with estimated wire loads. No block is drawn yet, so none is extracted. The worst case over the row's corners and conditions is given. doc/results.md has the figures behind each row.

| Row of the specification | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Interval-ratio error at 10, 30 and 75 kOhm, typical | 0.5% | 0.196% | tt, 10 kOhm | met |
| The same, every corner, extracted core | 1.0% | 0.230% | slow, 10 kOhm | met on the schematic, open for the extracted core |
| Worst of 20 mismatch samples at 10 kOhm, typical | 1.2% | 0.235% | tt, sample 20 | met |
| Ratio shift between 1.08 and 1.32 V, at -40 and 125 C | 0.4% | 0.044% | 10 kOhm, -40 C | met |
| Comparator delay at either threshold, 10 kOhm slope, every corner, extracted | 12 ns | 8.55 ns (8.61 ns in krait_core) | slow, LO | met on the schematic, open for the extracted core |
| Average supply current over a conversion, 10 kOhm, typical | 240 uA | 165.9 uA | tt | met |
| Resistance ENOB from the model, slow corner | 7.0 bit | | | open: the model is not built |
| Whole-circuit conversion, edge-timed ratio error, typical | 0.5% | 0.193% | tt, 10 kOhm | met |
| The same, every corner | 1.0% | 0.229% | slow, 10 kOhm | met |
| Each interval's count against its edge-timed interval | 1 clock | 0.63 clock | slow, 10 kOhm | met |
| Bias settling after a supply ramp or an EN step, every corner | 2 us | 0.23 us | slow, EN step | met |
| Model against transistors | 0.3% | | | open: the model is not built |
| Logic bench around the model (Icarus) | 0 failures | | | open: the bench runs around a behavioural stand-in |
| Outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Flow slack at slow and fast, routing violations | 0 ns, 0 | | | open: the flow is not set up |
| Stretch: extracted-core ratio error, every corner | 0.6% | 0.230% | slow, 10 kOhm | met on the schematic |
| Stretch: ENOB | 8.0 bit | | | open: the model is not built |

Two planted faults are caught by `signoff run` (faults check of the `.ci/run` of commit 96b55f2): a precharge one cycle short (tests/faults/short_precharge.patch), caught by the control's testbench, and a comparator PMOS tail of one bias unit where nine are meant (tests/faults/pmos_tail_one_unit.patch), caught by the comparator_delay row.

## Using it

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`. `make` and Tcl come from Debian and are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VDD=1.2 TEMP=27 RSENS=10k` | The whole circuit in ngspice with the control logic through d_cosim (Icarus). Prints both counts, each interval's count against its edge-timed length, the edge-timed ratio error and the supply current. CORNER is tt, ss or ff; passives follow it. |
| `make test` | Builds the logic, runs its Icarus testbenches and the co-simulation smoke test, then `signoff run` on each configuration in signoff/, then prints signoff/pending. |
| `make review` | The recorded design-review runs, one bench at one corner each (doc/results.md). |
| `make logic` | The Icarus testbench, the reset test and the co-simulation smoke test. |

`make layout`, `make pex`, `make model`, `make flow` and `make datasheet` are not built yet and fail with a message. They are listed in signoff/pending.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine (`signoff help`). It runs the benches at the typical, slow and fast corners, holds each figure to the specification, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/krait.toml | models | Every row of the specification on the transistor schematics, the logic rows, and the planted faults |
| signoff/krait_core.toml | analog | The extracted-core rows on krait_core, open until the core is drawn |

CI (`.ci/run`) installs the Debian packages it uses and runs `make test`. It fails on SIGNOFF FAIL, on SIGNOFF ERROR and on any test that can't run.

`.ci/run` took 16 min 53 s on 8 cores in a fresh clone of commit 96b55f2, with shared/ beside it and an empty HOME. Its sign-off figures equal those above to the last digit, and both configurations ended SIGNOFF OPEN.

## Open items

signoff/pending lists every row that is not met and every part not built yet, each with its reason. In short:

- The timed real-number model is not built, so ENOB, the model's agreement, the logic bench around the model and the drift run of design review R6 are open.
- krait_core is not drawn, so the extracted-core rows stand in signoff/krait_core.toml as open, with the schematic judged beside them.
- `make layout`, `make pex`, `make flow` and `make datasheet` are not built.
- Two of the four planted faults are not built: the circuit fault that must move a figure of the model, and the layout fault.
