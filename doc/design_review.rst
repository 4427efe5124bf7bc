Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The table keeps each fault that held, with the
test or run that covers it. Figures from those runs are in the results section
of the README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Complementary pairs with drains tied at the summing node clamp it at
       the active pair's common source, so at 1.32 V and 125 C one comparator
       never trips, and at tt the two delays differ by a factor of 1.8.
     - blocking
     - Each pair loads diode-connected devices that are mirrored onto the
       summing node by current-source outputs. The node is clamped near the
       second stage's trip point.
     - ``comparator`` bench at tt, slow and fast, and at tt with 1.32 V and
       125 C, with the 10 and 75 kOhm slopes. Both comparators must trip.
       Then the ``conversion`` bench at fast.
   * - R2
     - The LO pair's gate charge through the ladder tap gives a delay that
       does not cancel: 3.3 ns with a 10 uA ladder.
     - serious
     - Ladder sized for 20 uA, LO pair of 48 um of gate width, small tap
       decoupling (a 17.3 um square of MIM on each tap).
     - ``comparator`` bench prints VL at rest and at the LO crossing and
       d_LO - d_HI. ``make review-ladder`` runs the ratio bench at 10 kOhm with
       the ladder units scaled by 0.5 and 2.
   * - R3
     - The idle channel's floating node (0.55 pF) gives -0.25% at 75 kOhm,
       budgeted only at 10 kOhm.
     - serious
     - Signed budget at both ends, idle node held near 0.3 pF (the drawn
       core adds about 50 fF on RSNS and on RREF, doc/results.md), route
       capacitance limit in the README's
       integration notes and the datasheet, idle branch in the model.
     - ``ratio`` bench at 10, 30 and 75 kOhm at every corner. ``make
       review-pins`` runs 75 kOhm with 0.5 pF at each pin end.
       ``model_agreement`` at every corner, with the idle branch in the
       model, and ``make model`` checks that branch against the
       first-order law.
   * - R4
     - Comparators sized for 4 ns with the summing node at a rail need 290 to
       400 uA against 240 uA.
     - serious
     - Summing node clamped near the trip point, delay target 6 ns matched by
       the gm-times-slope rule, current budget with the mirrors counted.
     - ``comparator`` bench prints each comparator's delay and current at
       every corner. ``supply_current`` row on the ``conversion`` bench.
   * - R5
     - The wake-up wait (512 cycles) was shorter than the bias start-up
       allowance, and start-up from EN was never tested.
     - serious
     - Bias settles within 2 us of an EN step or a supply ramp. The control
       waits 1024 cycles. The start-up device carries under 1% once settled.
     - ``startup`` bench from a 10 us ramp with every node at 0 V and from an
       EN step, at every corner. The ``conversion`` bench ends with FAULT low,
       so the first interval's HI was low at the end of its precharge.
   * - R6
     - Alternating S R S R leaves a linear drift of 0.59 us times its rate.
     - minor
     - The order S R R S, repeated, gives both phases the same mean time.
     - The control's testbench checks the order on every conversion.
       ``make drift`` runs the model over one conversion at 10 kOhm in both
       orders. A 0.1% drift of the timing capacitor across the conversion
       moves the ratio by -0.0003% in S R R S and -0.0065% in S R S R. A
       10 mV supply ramp moves it by +0.0185% in either order, against the
       0.01% that the review asked of S R R S: the thresholds rise while CX
       falls, which shortens each interval by its own time constant times
       the supply's relative slope, and no order cancels that. The miss is
       written in doc/results.md, and the README's integration notes give
       the sensitivity to a supply ramp.
   * - Second review, case 1
     - Only the idle resistor's bottom node loads CX, so unequal pin
       capacitance on RSNS and RREF gives (C_RREF - C_RSNS)/C at every sensor
       value: -1.0% for 0.5 pF against 0.3 pF.
     - serious
     - The datasheet limits the difference between the RSNS and RREF route
       capacitances as well as the largest one.
     - ``make review-pins`` runs the ratio bench with 0.2 pF more on RSNS,
       then on RREF, at 10 and 75 kOhm.
   * - Second review, case 2
     - No configuration checks the drawn core or simulates its extraction,
       so the extracted-core rows would pass on the schematic.
     - serious
     - krait_core is drawn (``make layout``). ``signoff/krait_core.toml``, of
       kind analog, holds its DRC, LVS and extracted core_delay row, and
       ``signoff/krait.toml`` simulates every bench that holds the core on
       its extraction.
     - ``signoff run`` on both configurations in CI.
   * - W1
     - The specification's ``make sim CORNER=ss VDD=1.08 TEMP=-40
       RSENS=75k`` stopped in iverilog, because make passed TEMP on to it as
       its folder for temporary files. With the logic built first, the run
       ended inside interval 16 at 29.8 us and still printed a count-ratio
       error of 13.2% from partial counts.
     - serious
     - The Makefile keeps CORNER, VDD, TEMP and RSENS from the tools. The
       ``conversion`` bench stops 100 ns after DONE, under a bound taken from
       the control's own time-outs, and prints ratio, count and current
       figures only for a complete conversion. ``make sim`` fails when DONE
       never comes, and says so apart from a conversion that ends in FAULT.
     - The specification's ``make sim`` line, run once from a fresh clone
       (doc/results.md). ``make build TEMP=-40`` in ``.ci/run``.
   * - W2
     - The extracted-core limits stood in an unlocked configuration, so an
       edit there would have eased them unseen.
     - serious
     - ``signoff/krait_core.toml`` includes the locked limits and sets no
       kind, corner or row of its own. Its one row, core_delay, holds
       krait_core alone. The extracted ratio rows run in
       ``signoff/krait.toml`` through krait_core's layout there.
     - ``signoff run`` compares the lock in CI.
   * - W3
     - Releases are synchronous, so every interval of a phase is quantised
       alike and the counts can be eight counts from the summed edge times
       (456/896 at tt and 10 kOhm, 1.8% from 0.5).
     - serious
     - The third and fourth interval of every four are released on the
       falling clock edge, so each phase has four intervals at either clock
       phase. The model does the same through the control, and the README
       and the datasheet give the count ratio beside the edge-timed ratio.
     - ``conversion`` bench at every corner in ``make test``. The ``enob``
       bench's record over 200 sensor values, whose count-ratio error curve
       is in the datasheet. The control's testbench checks the late release
       and holds each phase sum within 4 counts of its edge-timed sum.
   * - W4
     - HI works on its NMOS pair and LO on its PMOS pair, so d_LO - d_HI
       follows the NMOS-PMOS skew, which no sign-off corner moves.
     - minor
     - None needed at 1.2 V and 27 C.
     - sf and fs among the crossings (``make crossings``). Every row and
       budget held there, and d_LO - d_HI reached -0.69 ns at fs and
       -0.38 ns at sf (doc/results.md).
   * - W5
     - The fast corner averages about 248 uA over a conversion against the
       240 uA row, which is set at tt.
     - minor
     - The results and the datasheet give the current at every corner.
     - ``conversion`` bench at every corner in ``make test``.
   * - C1
     - With two release phases each phase sum is a multiple of four counts
       from its edge-timed sum, so the counts can miss 1% at 10 kOhm (1.37%
       from quantisation alone). The conversion bench read 0.990% at fast.
     - serious
     - Eight release phases: the k-th sensor and reference intervals are
       released (5k mod 8) eighths of a period late, half a period from the
       falling clock edge and the rest from the release delay in
       krait_switch, chosen by DLY[1:0]. With exact eighths each sum is
       less than one count from its edge-timed sum (D1 gives the bound of
       the characterised steps).
     - Row count_ratio of the project's own (0.6% at 10 kOhm at every
       corner, ``conversion`` bench). The control's testbench holds each
       phase sum within one count, with the model's release delays set to
       exact eighths. ``make resolution`` records the model's worst
       count-ratio error over 200 sensor values at every corner.
   * - C2
     - The comparator noise was the output noise over the DC gain, which
       stops at the first stage's pole and reads about 2.4 times low.
     - serious
     - The input-referred density from .noise is integrated over a
       bandwidth set by each comparator's delay at its slope, and the model
       takes a noise for each comparator at the 10 and 75 kOhm slopes.
     - ``enob`` row at slow with the new estimate. ``make jitter`` compares
       the edge jitter of a transient with seeded noise of that density with
       the estimate at tt, slow and fast. ``make resolution`` records ENOB
       at every corner.
   * - C3
     - RSNS and RREF left the core by different paths, 1.2 Ohm against
       6.2 Ohm from port to T-switch on an RC extraction, and the model had
       one switch resistance for both.
     - serious
     - RSNS and RREF leave the core the same way, mirrored about CX, on one
       layer and edge, through a dozen cuts or more. The model takes a
       switch resistance for each channel from its characterisation.
     - ``make rc-paths`` measures both paths on an RC extraction of the
       core (recorded in doc/results.md). ``make model`` checks the two
       resistances apart.
   * - C4
     - The layout fault changed a label, and nothing held the core's
       symmetry: a one-cut RREF stack passed DRC and LVS.
     - serious
     - A row of the project's own on the core's RSNS - RREF capacitance
       (5 fF at every corner, a quarter of the integration limit), and a
       planted fault that draws one pin route longer beside CX.
     - ``loads`` bench in ``signoff/krait_core.toml`` at every corner, and
       the fault caught by that row.
   * - C5
     - No model or logic bench gave the pins unequal capacitance, and the
       shorted-sensor threshold of 8 counts was untested.
     - serious
     - Cases with unequal pin capacitance in the model's testbench and the
       ``model`` bench, and control cases at 7 and 8 counts.
     - ``make model`` holds the ratio shift of 0.2 pF on either pin to
       -dC/C within 20%, in both orders. The ``model`` bench adds a point
       at 10 kOhm with 0.1 pF more at each end of the RSNS route. The
       control's testbench ends 7 counts in FAULT and runs 8 counts through.
   * - C6
     - The core has no guard rings, and the switch return shares VSS and
       substrate with the comparators.
     - minor
     - With the whole macro drawing.
     - Not built yet.
   * - C7
     - The README mixed design, results and CI diary, tables appeared twice,
       comments retold history, the layout helpers were written three times,
       two scripts repeated the ngspice launch, and some figures came from
       decks that were not kept.
     - minor
     - One README with one results table, run times in doc/results.md, a
       table of benches, comments that state the hazard, layout/draw.tcl,
       scripts/ngspice.tcl, and a step parameter in the ratio and shift
       benches.
     - Reading the documents and scripts.
   * - C8
     - CI took 43 minutes with other runs beside it.
     - minor
     - The shorter wake-up shortens the ``conversion`` bench.
     - ``.ci/run`` timed once without other load (doc/results.md).
   * - C9
     - The documents did not say that the counts hold partial sums after a
       fault, where an open sensor is detected, or what clock duty the late
       release assumes.
     - minor
     - The datasheet states each, with the quantisation bound.
     - The datasheet.
   * - B1
     - A shorter wake-up reopens R5 unless the bias settling is held tighter
       than the locked 2 us.
     - serious
     - A wake-up of 256 cycles (1.02 us) and a row of the project's own that
       holds the bias settling under 0.5 us at every corner.
     - Row bias_settling on the ``startup`` bench. The ``conversion`` bench
       ends with FAULT low at every corner.
   * - B2
     - A 16-cycle precharge could raise a false CX-short fault at slow.
     - serious
     - The precharge stays 32 cycles, sized from the time HI takes to fall
       with CX starting from 0 V.
     - The ``conversion`` bench prints that time for its first interval
       (precharge_hi_ns) and the margin to the CX-short check in cycles at
       every corner. The ``ratio`` bench prints it too, and ran at the slow
       crossings.
   * - B3
     - ENOB records at 64 intervals and every corner do not fit in CI.
     - serious
     - CI keeps the ``enob`` row at slow with eight intervals. The records
       at every corner are a make target.
     - ``make resolution``, recorded in doc/resolution.md.
   * - B4
     - A sensor idle in both phases adds (Cp/C)^2 Ri (1/Rs - 1/Rref).
     - minor
     - With the second sensor channel.
     - Not built yet.
   * - B5
     - A bias-starved delay goes as VDD/I, 2.24:1 over the corners.
     - minor
     - The release delay's steps are RC delays of rppd and MIM read by CMOS
       inverters.
     - ``release`` bench at every corner and at the crossings.
   * - B6
     - The 64-interval mode repeats the same eight phases, so only the noise
       averages.
     - minor
     - With the interval-count mode.
     - Not built yet.
   * - B7
     - The shorter wake-up cuts the energy of a 10 kOhm conversion by about a
       quarter, not a third.
     - minor
     - None needed.
     - ``make resolution`` records the energy of a conversion at every
       corner.
   * - B8
     - With three pins, the mutual capacitance between pin routes enters the
       ratio, and a loads bench that ramps one pin at a time cannot see it.
     - minor
     - With the second sensor channel and the redrawn core.
     - Not built yet.
   * - B9
     - The new analog configurations would name no locked limits.
     - minor
     - With the whole macro drawing.
     - Not built yet.
   * - D1
     - The release steps are 0.445, 0.61 and 0.39 ns at tt, slow and fast,
       not T/8, so a phase sum can be about 1.7 counts from its edge-timed
       sum, while the documents said under one and the logic bench forced
       exact eighths.
     - serious
     - The datasheet states the bound of each corner, 1 + 8E/T clock
       periods with E the spread of the characterised delays about exact
       eighths (records::phase_bound). With counting on both clock edges it
       is restated in half periods.
     - The control's testbench runs the model with the characterised slow
       and fast release delays over 202 sensor values each and holds every
       phase sum to that corner's bound. ``make check`` tests the bound's
       arithmetic.
   * - D2
     - With EN low the opened ladder let both taps settle near VDD/2, where
       each comparator's pair-select inverter conducts (7.3 uA at tt), and
       the summing nodes floated up until HI and LO read high.
     - serious
     - An NMOS on ENB holds the ladder's bottom at VSS, and each
       comparator holds its summing node at VSS and its PMOS cascode bias
       at VDD while EN is low. EN enters the switch network, where a
       header that ENB opens feeds each T-switch's middle-node pull-up
       (redrawn, DRC and LVS clean).
     - ``powerdown`` bench at every corner with the rows powerdown_current
       (2 uA) and powerdown_outputs of the project's own, run once before
       the repair and at the crossings. The ``startup`` bench prints the
       taps' settling after EN rises.
   * - D3
     - The specification's ``make sim`` line at ss, 75 kOhm stopped with
       "Timestep too small", since the conversion bench ran its analog part
       at trtol 7.
     - serious
     - The conversion bench runs at trtol 1, and its run time is won back
       elsewhere (D4).
     - The specification's line from a fresh clone, recorded in
       doc/results.md. The ``conversion`` bench at every corner.
   * - D4
     - ``.ci/run`` took 45 minutes on 8 cores, and roughly 80 of its 120 on
       two cores before the planned additions.
     - serious
     - The ratio, shift, mismatch and model runs start at an operating
       point with EN high, and each bench's step and run length were cut,
       each cut run both ways once.
     - The run-time tables of ``make test`` before and after, with nothing
       else running, in doc/results.md.
   * - D5
     - The reset test left dly unconnected, ``make jitter`` bounded neither
       side of measured over estimate, and the noise integral from 1 kHz
       counted flicker that is common to a conversion as jitter.
     - minor
     - dly is in the reset test, measured over estimate is held within 0.6
       to 1.1, and the integral starts at 18 kHz, 1/(2 x the longest
       conversion).
     - ``logic_reset``, ``make jitter`` and the ``enob`` bench.
   * - D6
     - The planted layout fault moved the RREF pin and left a dead-end stub
       over CX, not a slip that a designer makes.
     - minor
     - The fault takes the RREF exit the short way beside the CX riser,
       connected and LVS-clean.
     - Caught by core_pin_difference in ``signoff/krait_core.toml``.
   * - D7
     - ``make layout`` ends with "SIGNOFF PARTIAL", which the README did not
       explain, and the README was 24.8 kB.
     - minor
     - The README explains the verdict and stays under 16 kB.
     - Reading the README.
   * - E1
     - Counting on both clock edges folds the eight release phases into
       four, so the falling-edge release does nothing there and the bound
       in time does not halve.
     - serious
     - With counting on both edges, the phases come from DLY alone in the
       order 0, 2, 1, 3, and the gain is quoted from the noise flips.
     - Not built yet.
   * - E2
     - Removing the wake-up alone cannot bring CI to its budget.
     - serious
     - The conversion bench and the model's characterisation get cuts of
       their own, measured the same way before and after.
     - As D4.
   * - E3
     - The second channel's idle-sensor term is +0.084% at tt, not +0.118%.
     - minor
     - Corrected in the plan.
     - Not built yet.
   * - W1
     - The comparators' bias-off holds latched with the bias running cold, so
       HI and LO stayed low after EN.
     - serious
     - EN drives both holds.
     - Rows ``wake``, ``wake_cold``, ``wake_supply`` and ``wake_mismatch``.
