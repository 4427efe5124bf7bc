# Design failures

Each failure met while building krait, with its cause and the fix that went in. The figures before a fix come from the run named with it, made while designing. Those runs were not kept, and the figures after each fix are in doc/results.md where a bench measures them.

## Comparator

- **No gain at the summing node.** The first clamp bias sat in triode and both clamps conducted within about 0.1 V of the trip point, so X had a gain near 1.2 and LO tripped 45 to 49 mV off balance, 30 ns early at 10 kOhm (DC sweeps of the comparator alone and the `comparator` bench, tt). The lower clamp now runs at 1/24 of its bias diode and the upper clamp's gate sits on the trip-point replica.
- **Wide current sources did not scale from the bias unit.** A 36 um single-finger PMOS tail gave 5.6 uA instead of 45 uA, and an 8 um NMOS tail 30 uA instead of 20 uA (operating point of the comparator alone, tt), because narrow and wide devices differ in threshold. Every current source is now built from unit-width fingers (ng).
- **Idle fold diode pulled below ground.** With its pair off, the diode's Cgd coupled the falling CX into its drain (-0.2 V in a transient of the comparator alone, tt), so LO started its transition cold. A 2.5 uA bleed now keeps each fold diode conducting.
- **Channel-length modulation in the fold mirror.** The NMOS fold copy ran 22% high (drain at 0.69 V against 0.37 V on the diode), about 12 mV of LO offset, and at fast its mirrors fell near triode (DC sweeps of the comparator alone, tt and fast). Diode and copy are now cascoded alike from their own cascode bias.

- **Comparators over the current budget.** The first cut drew about 125 uA in each comparator at tt (`comparator` bench, tt, 10 kOhm), so the two alone exceeded the 240 uA of the whole macro. Both pairs conducted for much of every interval (the NMOS pair of LO while CX was high, the PMOS pair of HI once CX was low), and each pair's current was mirrored twice more. Each comparator now selects its pair from the level of its reference input and switches the other tail off, the tails are halved (10 and 22.5 uA) with 1:1 mirrors onto X, and the upper clamp is gone. The macro averages 166 uA over a conversion at tt (`conversion` bench, `make test`).

- **Crowbar current and high outputs with EN low.** The ladder was opened at both ends, so its two tap capacitors shared their charge through the string and both taps settled near mid-supply (0.617 V at tt), at the switching point of each comparator's pair-select inverter. Each summing node X floated up with the bias off until the second stage won over XMOFF. 150 to 200 us after EN fell, the macro drew 6.78 uA at tt, 0.97 uA at slow, 5.77 uA at fast and 22.2 uA at ff, 1.32 V, -40 C, with HI and LO high (LO alone at slow), where the timed model holds both low (`powerdown` bench on the extracted core, `signoff sim signoff/krait.toml powerdown --corner tt,slow,fast` and `--corner fast --at temp=-40` on a copy of 63ba44e with the bench added, design review D2). A small NMOS on ENB now holds the ladder's bottom at VSS, and a pull-down at X turns on once the bias is off. The same runs on 7dc1de6 read 20.3 nA, 18.4 nA, 4.10 uA and 15.2 nA, with both outputs low.
- **A summing-node hold from VDD drew current with EN low.** A weak PMOS (0.15/10 um) from VDD into the nsnk diode, gated by IBN, makes the XMXN copy sink X while the bias is off. It draws its full current into the diode whenever IBN is low, so the macro drew 1.17 uA with EN low at tt against 20.5 nA without it. While the bias ran, 55 to 336 nA flowed into each diode over the three corners, which lengthened the delays by 0.20 to 0.55 ns (`powerdown` and `comparator` benches on copies of the schematics of 4b07331, `tclsh scripts/sim.tcl`). It was not kept.
- **The first X hold held X low while the bias ran.** Its xoff inverter had a pull-up from VDD and a minimum-length pull-down, both gated by ncas. At ff, 1.32 V, -40 C ncas sits at 0.46 V with the bias running, under the short device's threshold, so xoff stood at 1.22 V and pinned X to VSS (`powerdown` bench on a copy of the schematics, `tclsh scripts/sim.tcl` at ff, bcs, 1.32 V, -40 C). The pull-up's source was moved to pcas, which sits within a threshold of ncas while the bias runs and near VDD without it. That hold latched once pcas was also held at VDD (below), and EN drives it now.
- **The pcas pull-up slowed the taps after EN.** With pcas at VDD while the bias was off, the PMOS cascodes started fully off at wake-up, and XMPCOFF held pcas up until ncas rose far enough to pull xoff low. Meanwhile the fold nodes were pulled close to VSS, and they swung back by about 0.8 V when pcas fell, which disturbed the taps through the input pairs. The taps came within 0.1% 130, 210 and 90 ns after EN at tt, slow and fast, against 56, 116 and 77 ns without the pull-up (`signoff sim signoff/krait.toml startup --corner tt,slow,fast --schematic` on 966a942 and on 1bf64bb). A pull-up ten times weaker (0.15/5 um), a 5 um XMXOFFP and an xon inverter pulled up from IBP each left the settling over 100 ns at tt (copies of the startup deck, tt). The pull-up was kept, since the taps still settled within a fifth of the 1.02 us wake-up. It is gated by EN now (below), and the taps settle in 81, 141 and 74 ns at tt, slow and fast (`make crossings GRID=full BENCHES=startup` on 1b99444, schematics).
- **The bias-off holds latched after EN when cold.** xoff, which clamps X, was made by an inverter on ncas supplied from pcas, and xon, its inverse, pulled pcas to VDD while the bias was off. With pcas at VDD the inverter's PMOS had about 0.7 V of drive over ncas, so once the bias ran cold (ncas near 0.5 V) it held xoff high against its NMOS, xon stayed low and pcas stayed at VDD. From power-down with CX at 0 V, HI and LO never rose after EN at 1.32 V, -40 C with typical, slow and fast transistors, and in 8 of 10 mismatch samples at tt, 1.2 V, -40 C (`wake` bench, `signoff sim` on the extracted core of 1cbeb99). A whole conversion at tt, 1.32 V, -40 C and 10 kOhm ended in FAULT at 9.39 us with no interval (`make sim` on 1cbeb99). The operating point with EN high finds the working state, so the ratio, shift and comparator benches, which start there, never saw it, and the benches that start from 0 V ran only at the sign-off corners. EN now enters each comparator. An inverter on EN makes xoff and EN gates the pcas pull-up itself, so neither hold depends on the bias. The same `wake` runs on 1d05cf0 rise within 35 to 136 ns, the mismatch samples within 59 to 87 ns, and the conversion completes with a count-ratio error of 0.111% (`make sim` on a28d3e9). The first attempt held.

## Bias

- **Bias leaked when off.** With EN low, 323 nA flowed at ff, 125 C (bias alone, fast, a scratch deck), because the 1 um devices have a low threshold and the resistor-side NMOS conducted with its gate at 0 V. A series NMOS switch now opens that branch and the start-up device is minimum length; the off current is 23 nA in the same run.

## Switch network

- **Precharge too slow at the slow corner.** With a 40 um thick-oxide PMOS, CX was 1.75 mV short of VDD after 128 ns (`switch` bench, slow), because the device is current-limited for the first 80 ns and its time constant alone understated the settling. The device is now 64 um wide (7 uV short, settled by 88 ns), which raised the fast-corner leakage from 4.5 to 6.7 nA (`switch` bench, fast).
- **Driver skew reversed.** In the first sizing, turn-off at half VDD was slower than turn-on (`switch` bench, tt), so break-before-make inside the block failed. The last driver stages were reskewed (turn-off about 0.15 ns, turn-on about 0.5 ns).
- **Power-down current at fast over 2 uA.** With the ladder and summing-node holds in place the macro still drew 4.10 uA with EN low at fast, against 0.020 uA at tt (`powerdown` bench, `.ci/run` of a43b774). An operating point of the blocks with EN low at ff, 1.32 V, 125 C (a scratch deck of the schematics, run once) put 3.19 uA in krait_switch, of which the two T-switches' lower devices took 2.1 uA, because each middle node was pulled to VDD while the switch was off, and the release line's inverters 0.81 uA, then 0.41 uA in each comparator, where pcas sat 0.18 V below VDD and left the PMOS cascodes near conduction. EN now enters the switch network, and a PMOS header that ENB opens feeds each middle-node pull-up, so with EN low no lower device has the supply across it. Each comparator pulls pcas to VDD while EN is low. The `powerdown` bench read 2.05 uA at fast with the header alone and 1.72 uA with both (`signoff sim signoff/krait.toml powerdown --corner fast,tt,slow` on 511b482 and 4773034). The release line's 0.81 uA is left, since gating it would move the release steps.

## Release delay

- **Steps twice too long.** The first cut, 1u/2u inverters on about 20 kOhm of rppd with a 3 um square of MIM on each node, gave steps of 0.81 to 0.94 ns at tt and 1.14 to 1.40 ns at slow (`release` bench), because each small inverter spent about 250 ps crossing a slow RC edge, and 2.2 times that at ss and -40 C. Each stage is now a short rppd into a large two-finger inverter whose gate is most of the node's capacitance.
- **Unequal steps.** Step 1 was 80 ps longer than the others and step 3 shorter (`release` bench, tt), since tap 0 came from a sharp logic edge and tap 3 had no load after it. A half stage now leads tap 0, and a dummy stage loads tap 3.
- **MIM widened the corner spread.** rppd and MIM move together at the wcs and bcs corners, so the step's spread over the corners grew with the MIM: 1.69 to 1 with a 4 um square, 1.49 with 2 um, 1.42 with none (chains of stages run at the three corners while designing). Each node has the smallest MIM that the kit allows.
- **Long RC nodes in the first drawing.** With the resistors drawn in one block, each RC node ran 13 to 20 um and carried 7 to 11 fF, and the extracted step at slow was 0.637 ns against 0.576 ns on the schematic (`release` bench on the extracted cell). Each resistor now sits beside its inverter under its MIM, which brings a node down to 3.6 fF.
- **Schematic inverters of one finger.** They had 12% more drain capacitance than the drawn two-finger devices. The schematic now has ng=2, and the resistors were recentred to 12 um.
- **Convergence at the crossings.** An intermediate version of the delay line, with 10 um resistors and the resistors drawn in a block, stopped the `ratio` bench with "Timestep too small" on the supply node at four of fourteen crossing runs (`make crossings BENCHES=ratio` on afde2c7). The same four runs complete with the final cell (f911cdf), and the crossings were run again on it (doc/results.md).
- **Phase sums more than one count off.** The release steps are RC delays of 0.61 ns at slow and 0.39 ns at fast on the extracted macro, not the 0.5 ns eighth that the one-count claim assumed. With those delays the control around the model, noise off, read sums up to 1.27 counts (slow) and 1.43 counts (fast) from their edge-timed sums over 202 sensor values from 10 to 12 kOhm (`tclsh scripts/logic.tcl` in the work tree of 2f651d2), and a 5 ohm sweep of the same range reached 1.45 and 1.58 (a copy of that testbench at 5 ohm and 2 ns steps, run once). The steps are kept, since the comparator noise dithers the counts by more. The datasheet states the least bound of a sum at each corner instead, 1 + 8 E / T with E the spread of d_j - d_0 - j T/8 over the four codes (1.31, 1.64 and 1.68 counts at tt, slow and fast from the characterisation of the CI run of 63ba44e), and the logic bench holds every sum to it.

## Layout

- **Devices landed in the wrong cell.** In batch Magic, `magic::gencell` drew the first device into its own new cell, with no box and the edit cell unset ("The box is in cell sg13_lv_nmos_..., not in the edit cell", a scratch script under /tmp). Each drawing script now loads its cell and makes it the edit cell first, and sets the box before every call to a device generator.
- **Comparator pads shorted to inner nets.** Early versions of the comparator cell failed LVS with INM and OUT shorted to internal nets, and DRC on Metal2 spacing (M2.b), and the first core inherited both (`signoff run` on a scratch configuration of the comparator alone, and `make layout`). Vertical Metal2 stubs of different nets ran too close to each other and to the pads. The device positions and the channel's track order were then chosen with a Metal2 clearance check, and the cell passes DRC and LVS alone and in the core.
- **The reference path was 5 Ohm longer than the sensor path.** On an RC extraction RREF read 4.97 Ohm more than RSNS from port through its switch to VSS (`make rc-paths` on a404cff), because RREF left the switch cell through a 4-cut Via2 and Via3 stack and 0.92 um of Metal4, while RSNS left through an 18-cut Via2 array on Metal3 to the left edge. The extraction that the sign-off simulates is capacitance only, so no row saw it. Both pins now leave through mirrored 18-cut Via2 and Via3 arrays and 2 um of Metal4 to the bottom edge (design review C3).
- **Via areas that gave no cut.** The release cell's port column first had 0.19 um via areas, for which Magic writes no cut, so LVS saw six extra nets with the release ports open (`make layout`). Every via area is now 0.2 um or more.
- **Stacked Via2 cuts (V2.b).** The core lays a Via2 strip along the switch's VSS label, and it landed on the release cell's own Via2 at its MIM stack (`make layout`). The switch's VSS label now stops at the reference channel, while its Metal2 rail runs the full width.
- **Metal3 pads under minimum area (M3.d).** Lone 0.31 um Metal3 pads of stacked vias failed DRC; they are 0.4 um squares.
- **The pcas pull-up's first drawing failed DRC.** As a 0.15/0.5 um device its contact strip sat 0.145 um from the gate strap passing under it (M1.b), one tier higher its implant met XMXPC's in a 0.06 um sliver (pSD.a), and the lone xon track was under the Metal1 area (M1.d) (`make layout` on drafts of layout/comparator.tcl). XMPCOFF is now 0.3/1 um, the same W/L, in the tier above XMXOFFP, XMXONP stands in the row beside XMPCB, and a track with one landing is drawn 0.5 um long.
- **The release cell coupled into RREF.** With the cell 3 um from the reference channel, RREF picked up about 0.17 fF from the delay line's nodes and c_pin_difference_ff read 0.136 fF (`loads` bench, tt). An 8 um gap, beyond the extraction's coupling halo, brings it to 0.02 fF.
- **The final release cell did not fit under the select tracks.** The tracks were set at fixed heights for an earlier, lower cell, and the final one (18.2 um tall) stopped layout/core.tcl. The tracks now follow the cell's own height.
- **Blank layout picture.** Magic's `plot pnm` under `-dnull` drew only the cell's outline and scattered contacts, without the display styles that give its layers their colours (`plot pnm` on the comparator cell). The picture in the README comes from KLayout with the kit's layer properties instead (`make layout-plot`).

## Benches and co-simulation

- **Measures evaluated twice.** The ratio bench first ran its transient from a `.control` block, and ngspice evaluated the `.meas ... param` lines a second time after the run, failing with "insertnumber fails" (`ratio` bench, tt, 10 kOhm). The ratio and shift benches now run their `.tran` without a `.control` block.
- **Conversion bench too slow for CI.** The first whole-circuit run simulated 1.5 us in 9 minutes (a copy of the `conversion` deck at tt, cut to 1.5 us, run once). ngspice cuts trtol to 1 where XSPICE parts are present, and the clocked flip-flop loads and the clock buffer put every clock edge into the analog solution. The bench restores trtol 7 (`set xtrtol=7`), drives the logic's clock from the source through 50 Ohm, and holds the load flip-flops' clocks low.
- **Operating point at the slow corner.** With the macro powered down at the start of a conversion, the operating point at -40 C did not converge (`conversion` bench, slow), and the co-simulation's event loop repeated it without end. The shift bench failed its operating point once at -40 C in the same way (`shift` bench, 30 kOhm, -40 C, in a `make test` run). The conversion, ratio and shift benches now start from 0 V on every node (`uic`), as at power-up, and the bias settles within their first microsecond.
- **The first interval was misread after power-up.** Starting from 0 V, PRE passes VDD/2 once at 22 ps, which the measure took as the first release (`conversion` bench, slow). Releases are now counted from 60 ns, after the reset.
- **The slow conversion ended after the run.** The run's length was set from the tt interval lengths, and at the slow corner DONE came after it (`conversion` bench, slow). The run is now 6 us plus 0.5 us and 26 ps an ohm for each of the eight interval pairs.
- **The ideal ratio was not a vector.** A `.meas ... param` result is printed but cannot be read in the `.control` block, so the first conversion run printed no ratio error (`conversion` bench, tt). The ideal ratio is now a source's voltage.
- **Parameters are not expanded inside `.control`.** The start-up bench's ramp end and EN edge, written as parameters in its `.control` block, were not expanded (`startup` bench, tt). They are written there as numbers, with a comment beside them.
- **A d_cosim output wider than 32 bits never completed.** The Icarus shim passes one 32-bit word a port, so the wrapper has an input vector and two output vectors (status and counts). A single 39-bit output never completed a conversion (`tests/cases/cosim_smoke.sp`, run once).
- **The specification's `make sim` line failed, or printed partial figures.** Make passed the command line's TEMP=-40 on to iverilog, which took it as its folder for temporary files, and with the logic built first the slow 75 kOhm conversion ran past its fixed run length and printed a count-ratio error from partial counts (design review W1). The Makefile now keeps CORNER, VDD, TEMP and RSENS from the tools, the `conversion` bench stops 100 ns after DONE under a bound from the control's own time-outs, and it prints ratio, count and current figures only for a complete conversion. `scripts/sim.tcl` prints no figures from a run that failed, and `make sim` prints none when DONE never came.

- **"Timestep too small" in the ratio and shift benches.** With the release delay in the extracted core, three runs of `make test` on 919c829 stopped with "Timestep too small" on the supply node or on LO's summing node, at a comparator edge or in the first nanoseconds of a precharge (mismatch sample 19, the shift run at 10 kOhm and -40 C, and the narrow-switch fault's 30 kOhm run), and so did one crossing run. A teraohm from every node to ground (346634b) made it worse, three of the twenty mismatch samples stopping, and was reverted. A truncation-error bound of trtol=1 in both benches completes every one of those runs, the twenty mismatch samples and the six shift runs (`signoff sim` on 64d37ee), at about 15% more run time.
- **The specification's make sim line stopped late in its conversion.** `make sim CORNER=ss VDD=1.08 TEMP=-40 RSENS=75k` stopped with "Timestep too small" at 24.24 us of 28 us, in a fresh clone of a5921ce after 24 minutes. The conversion bench restored the analog trtol of 7 that its XSPICE parts would cut. It now keeps their trtol of 1, and the same line completes: DONE at 27.56 us with no FAULT, COUNT_S / COUNT_R 3719 / 993, count-ratio error 0.128%, edge-timed 0.195%, every interval's count within 0.919 clock of its edges and 104.1 uA (fresh clone of 8c7d420, 32 min 0 s with a `.ci/run` beside it). At tt and 10 kOhm the tighter bound takes 9% more time points and gives the same counts.
- **The path bench's operating point failed at slow.** With the release cell in the core, `make rc-paths` stopped at slow with "Transient op failed" (c326bce's parent). The bench starts every node at 0 V, as the other benches do.
- **The power-down bench stopped at slow.** With a 1 us largest step for the 200 us with EN low, the first cut stopped with "Timestep too small" on EN about 0.3 us after EN fell, at ss, 1.08 V, -40 C (`tclsh scripts/sim.tcl bench/powerdown.sp` on a copy of the schematics). trtol=1, as in the ratio and shift benches, completes it, and so does a 100 ns largest step, the two within 0.2% of each other in supply current.
- **The reset test missed dly.** tests/logic/krait_control_reset_tb.sv left dly unconnected, so a copy of the control with dly's reset deleted still read unknown_outputs = 0. The test now connects dly, and the same copy reads 1 (run once on 671cf45).

## Model and its benches

- **The model's parameter file was never read.** Icarus 13 stops a `case` on a string variable with "%cmp/u operand width mismatch", so the first model ignored +krait_parameters and, with its stepping loop dead, left CX at 0 V. The control then ended the first conversion in the CX-short fault (`bench/model_enob_tb.sv`, five sensor values, run once). The names are now matched by an if-else chain.
- **Gauss-Seidel coupling slowed the discharge.** Each idle end was first settled towards the old CX, and CX then towards the new idle end, which lags the idle current by one step. At a 0.1 ns step the 10 kOhm interval came out 0.012% long with no idle capacitance at all (a plain RC case, run once). CX and the idle end are now solved as an exact linear pair over each step, and the same case reads within 10 fs.
- **A shorted idle resistor held CX back in precharge.** With both selects off, the idle ends were settled first and held over the step, so a 1 Ohm sensor slowed the precharge to a time constant of about the step times r_precharge over the resistor. At a 0.5 ns step CX reached only 54% of VDD in 128 ns, and the control testbench's shorted-sensor case ended in the CX-short fault. The end on the smaller resistor is now solved as a pair with CX, and `make model` checks the precharge with a 1 Ohm sensor.
- **A power law of the slope could not take an early trip.** The first model took each comparator's delay as d10 (s10/s)^p through the two characterised points. At fast both comparators trip ahead of their resting taps with the 75 kOhm slope (HI -7.6 ns, LO -21.2 ns), so the law had no real exponent and the `model` bench stopped (`make test` on 1adc175). Where it did run it agreed within 0.068% at tt. Each comparator is now an input offset and a fixed delay, d = fixed + offset / s, which takes either sign and agrees within 0.02% at every corner.
- **Every 75 kOhm characterisation ran at 10 kOhm.** The run's `.param rsens=75k` was written ahead of the deck, whose own `.param rsens=10k` came later and won (`model` bench, tt, first run). The run's parameters now follow the deck body, as the sign-off writes them.
- **The ENOB bench failed after its model run.** The record reader returns every field as a real, and `format %d` refused "500.0" after ten minutes of simulation (`enob` bench, slow, `signoff sim`). The counts are written with `%.0f`.
- **The CX leakage was read while it still settled.** The loads deck started from 0 V and took the standing CX current 1.3 to 1.5 us later, when a current of about 150 pA at tt was still decaying (438 pA at 0.5 us and 143 pA at 1.5 us, a copy of bench/model_loads.sp on the schematics at tt, run once). The `model` bench's i_leak at tt read 145 pA against 1.8 pA at the operating point. The deck now starts at its operating point.
- **The old control testbench counted from the wrong LO edge.** After the falling-edge release, four late reference intervals of the 75 kOhm chatter case counted 111 against 110 clock edges. The stand-in's LO rose 0.55 ns after a clock edge and its injected chatter pulled it low again before the next one, so the synchroniser first took LO one edge later, and the logic counted to that edge correctly. The testbench around the model records the first clock edge that samples each input high.

## Noise

- **ngspice's integrated noise is not the integral of its spectrum.** At tt to 100 MHz, `inoise_total` read 0.451 mV against 0.431 mV for the integral of the same run's `inoise_spectrum` squared, and a `dec` sweep stops short of its end frequency. bench/model_noise.sp integrates the spectrum itself, by trapezoids, and cuts the last interval at the band edge.
- **The jitter bench stepped at 20 ps.** With no largest step, `.tran 20p` ran 1.7 us in 5 minutes (bench/comparator_jitter.sp, tt). The noise source already breaks the run every 0.5 ns, which is now the largest step.
- **A repeated ramp's last point fell on its period,** and ngspice warned of times that do not increase. The ramp now settles 10 ns before its period ends.
- **Slow noise was counted as edge jitter.** bench/model_noise.sp integrated the input-referred density from 1 kHz, so flicker that is common to a whole conversion, and cancels in the ratio, entered the jitter of each edge. The integral now starts at 18 kHz, 1/(2 x 27.7 us) of the longest conversion. At slow on the extracted core the four noise figures (HI and LO at the 10 and 75 kOhm slopes) fell from 0.3954, 0.3157, 0.2090 and 0.1686 mV to 0.3913, 0.3106, 0.2054 and 0.1642 mV, and ENOB rose from 8.62 to 8.644 bit (`signoff sim signoff/krait.toml enob --corner slow` on 63ba44e, then with the deck of 1077e00 in the work tree). On the schematics the estimates of `make jitter` fell by 1 to 2% (at tt, 10 kOhm, HI from 117 to 116 ps), the measured jitter did not move, and measured over estimate reads 0.71 to 0.98 (`make jitter` on 5a1df9d, 31 min 44 s), inside the band of 0.55 to 1.4 that the target now holds. Most of the gap to 1 is the band of 1/(2 t_d), not the flicker.

## Speed

- **A characterisation deck with four macros ran for over ten minutes.** The first release-delay deck held one krait_macro for each DLY code at a 20 ps largest step (bench/model_release.sp, tt, stopped before it ended). One macro now takes the four codes in turn, with DLY changed while the selects are low, and the run takes two minutes.

- **A digital clock broke the co-simulation.** To take the clock's analog breakpoints out of the `conversion` bench, the clock was made an XSPICE d_osc in the digital domain (a copy of the bench at tt, run once). The Icarus shim then stopped with "time reversal" errors, since ngspice backs up rejected analog steps past events that Icarus has already taken. The bench keeps its analog clock through 50 Ohm. Tried again with trtol 1 on 63ba44e, both a d_osc clock and a clock made in the d_cosim wrapper gave the same errors at 1.505 us, the end of the first interval (`signoff sim signoff/krait.toml conversion --corner tt` on copies of the bench).
- **A clock inside the logic simulation broke it too.** With the 250 MHz clock generated in the d_cosim wrapper itself, the analog solver lost the clock's breakpoints and 3 us of the `conversion` bench ran in 18 s against 122 s (copies of the bench at tt on the schematics, run once). A whole conversion gave the same counts in every interval, but the shim reported 33 "time reversal" errors, and a run with errors is void. The bench keeps its analog clock.

- **The bias woke in every run.** Each ratio, shift and model run started from 0 V and woke the bias for 1 us at its largest step, and the comparator benches waited 2.5 us for it. That was about 2000 of the 6697 time points of the ratio bench at tt and 10 kOhm, 12500 of the comparator bench's 17742 and 24000 of the release deck's 33307 (`.ci/run` of 63ba44e). The startup and conversion benches show the wake-up, so the others now start at their operating point with EN high. Each ratio, shift and comparator run prints its supply current at the start and its drift until the first precharge: at tt, slow and fast the current at the start is 144.10, 94.18 and 234.98 uA, against 144.10, 94.18 and 234.28 uA after a microsecond's wake-up from 0 V (`signoff sim` on copies of the ratio bench, 10 kOhm), and it drifts by at most 0.01%.
- **The clock's breakpoints set the conversion bench's run time.** Each corner of the PULSE clock is a breakpoint, after which ngspice cuts the step to a tenth and lets it double again, so every clock edge takes 12 time points and a 4 ns period 24, where the 1 ns largest step alone would take 4 (a copy of the bench at tt on the schematics, 300 ns, run once). A clock drawn as a PWL with its corners a quarter period apart and on its crossings of VDD/2 took 21% fewer time points, but one interval of a whole conversion counted 59 against 56.59 edge-timed clocks (count_error_clk 2.41 at tt, `signoff sim` on a copy of the bench), which was not understood. The bench keeps its PULSE clock.
- **The planted PMOS-tail fault stopped the comparator bench.** With the bench's first step raised from 20 ps to 0.2 ns along with its largest step, the faulty comparator's run at tt ended in "Timestep too small" at the start of precharge, so the fault gave no figure and counted as not caught (`make test` on 1adde60). The first step went back to 20 ps, and the fault's runs completed at every corner.
- **The 0.5 ns step failed at a crossing.** With a largest step of 0.5 ns, the `comparator` bench stopped with "Timestep too small" near the end of the 75 kOhm discharge at ss, wcs passives, 1.08 V and 125 C (`make crossings` in a fresh clone of b549c5f). The same case completed at 0.4, 0.3 and 0.2 ns with the same delay. The bench is back at its 0.2 ns step, which passed every crossing before, and CI gives back the minute or two it had saved.

- **make resolution stopped on the exit status of its conversion runs.** signoff sim holds every row at the corners it is asked for, so the supply-current row, set at tt, missed its 240 uA at fast and the run exited 1 after 24 minutes (`make resolution` on bc4b4f4). The script now reads and checks every figure that it records and does not use that status, and `--record-only` writes the record again from the last runs.
- **The drift testbench did not compile.** It still named the model's single switch resistance after the model took one for each channel, and `make drift` is not part of `make test` (caught by running `make drift` in the work tree). It takes each channel's resistance.

- **Characterisation runs crowded the conversion runs.** The `model` and `enob` benches run their characterisation decks side by side on the one core that the sign-off gives a command bench, so in a `.ci/run` of 8c7d420 sixteen such processes shared the machine with the three conversion runs, which took 24 to 27 minutes each (37 min 4 s in all, with a `make sim` beside it). The characterisation runs now go at nice 10, and the conversion runs kept their cores in the `.ci/run` of a43b774 (16.4 to 18.4 minutes each). Running the decks one at a time instead made each `model` bench take about 20 minutes and finish last (a `.ci/run` of a side branch, 32 min 55 s with another run beside it), and was not kept.

## Build

- **Magic crashed without HOME.** In a fresh clone with HOME unset, `make layout` and `make pex CORNER=ff` stopped with a segmentation fault in Magic (on a5921ce). With HOME set to any folder both complete. `.ci/run` sets HOME to a new folder when it is unset, and the README says that the commands need it.

- **make test built no layout in a fresh clone.** The first `.ci/run` of the drawn core (commit d3fc061) ended SIGNOFF FAIL with "there is no file build/layout/krait_core.gds" in every row that holds the core, because the Makefile defined the GDS's path after the `test` rule that names it, and make expands a rule's prerequisites as it reads them. The work tree had a GDS from an earlier `make layout`, which hid it. The layout paths are now defined with the other paths at the top.
