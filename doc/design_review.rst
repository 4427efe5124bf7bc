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
