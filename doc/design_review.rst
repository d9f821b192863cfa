Design review
=============

The plan was reviewed before any design work by reading and hand calculation.
Each fault below was shown with a concrete failing case and the plan was fixed
before the circuits were drawn. No limit of the specification was eased. The
last column names the bench, row or run that covers the fault, and says plainly
where that coverage is still missing. Figures come from the configuration
``signoff/gopstimbias.toml`` and are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FLAG inverted at the down-shifter. At typical, code 10, current dumped
       and settled, sense 200 mV against replica 182 mV gives flag_h low, and a
       single inverter on VDDL would then read as a short current for ever, so
       ready never rises.
     - high
     - The down-shifter takes the latch's complementary output (flag_h_b), so
       FLAG is high for a short current at every level and pin.
     - trip bench reads the flag at the VDDL pin; macro bench shows ready
       rising (row function_typ).
   * - 2
     - Trip taken as a share of a fixed 40 uA. The untrimmed array current
       moves by about 10% over the corners, so a working adaptor reads 83% at
       slow and 101% at fast.
     - high
     - The trip is a share of the current that the same run delivers at the
       40 uA code within compliance before the load rises.
     - ``measure/trip.py`` and its test with a comparator that flags below
       90.95% of 44 uA, which the bench's search brackets within 0.25%;
       trip bench at every corner.
   * - 3
     - Comparator kickback into unequal source resistances. Each decision
       kicks about 20 fC into each input, and unequal resistances leave the
       inputs 5 to 50 mV apart at the next decision.
     - high
     - Both comparator inputs see the same source resistance (a series rppd on
       the sense side) and equal cap_cmim to ground, so the kick is
       common-mode.
     - project row ``trip_dc_gap``: trip with mismatch off within 1% of the DC
       crossing of the two comparator inputs at every corner, then the
       40-seed row adaptor_trip_mismatch. The first comparator's own kick
       of about 55 mV left a 3.5% gap at slow; the double-tail comparator
       read 0.20% at every corner with a load falling 0.4% a cycle (faults
       16 to 18), and 0.01 to 0.04% with the search by halving that replaced
       it (doc/failures.md).
   * - 4
     - Comparator decides on the bridge's switching edge, so RET dips below 91%
       during each phase start and FLAG is set for a whole cycle twice a
       pulse.
     - medium
     - The comparator evaluates on the falling edge of clk, half a cycle from
       every bridge change (comp_clk is the inverted gated clock).
     - project row ``flag_pulses``: macro bench counts flag pulses during both
       phases, zero at every corner.
   * - 5
     - Start-up released before the diode knee. Below 45% of final current
       the branch nodes differ by under 0.7 mV, so an OTA offset of the wrong
       sign drives the reference back to zero once a weak start-up lets go.
     - high
     - The start-up injects until the branch current is above the knee (about
       70% of final at -20 C) and releases with hysteresis.
     - startup and wakeup benches at every corner. The run of the startup
       bench over 40 seeds and with branch devices skewed by 2% is not made
       yet and is on the pending list.
   * - 6
     - OTA power-down state conducts. Pulling the OTA output to VDDA and
       discharging the Miller capacitor puts the second stage's gate at VDDA,
       drawing tens of uA against a 100 nA limit.
     - high
     - In power-down the first-stage output is grounded, the OTA output held
       at VDDA and the Miller capacitor stays charged.
     - powerdown bench at every corner; wakeup bench prints the peak supply
       current after release.
   * - 7
     - Level shifters undefined with VDDL absent. With both inputs low the
       DCVS latches settle at random, and pd low with phase_a high drives
       20 to 50 uA DC into tissue.
     - high
     - A VDDL monitor on VDDA (under 10 nA) holds the pd shifter's output at
       power-down whenever VDDL is absent or low, and everything that can
       source current is gated by pd, so the electrodes stay grounded. The
       other shifters' inputs then float, so VDDA draws far more than the
       power-down current, and VDDL must stay up whenever VDDA is.
     - project rows ``vddl_absent`` and ``vddl_late`` (vddl bench, largest
       electrode current at most 1 nA at every corner).
   * - 8
     - Devices see 3.6 V, above the 3.3 V rating, in power-down and in the
       shifters at the fast corner.
     - medium
     - 3.6 V is inside the specification's supply range and the kit's IO
       cells use the same devices at 3.6 V. Long-stress devices use at least
       0.6 um (NMOS) and 0.5 um (PMOS). No clamp is added.
     - project rows ``stress_vgs``, ``stress_vgd`` and ``stress_vds``: the
       stress bench prints the largest \|VGS\|, \|VGD\| and \|VDS\| over
       every MOS device at fast (faults 14 and 15).
   * - 9
     - Wrong PTAT mix for npn13G2. VBE falls about 1.3 mV/K, not 1.8, so a 47%
       PTAT mix drifts 2 to 3% hot and puts the fast corner near +14%.
     - medium
     - About 40% PTAT, tuned so that the current at -20 C equals the current
       at 85 C.
     - drift bench at every corner, then output bench at fast.
   * - 10
     - VDDL lost during a phase. VDDA steady, code 10, phase A on, then VDDL
       collapses. The DCVS latches keep their last state, and a coupling
       capacitor or a leakage imbalance would take hundreds of ms to flip the
       pd latch, delivering microcoulombs into the electrodes.
     - high
     - The capacitor-and-leakage option is dropped. The VDDL monitor forces pd
       within microseconds of VDDL falling.
     - project rows ``vddl_loss_time`` and ``vddl_loss_current`` (vddl bench, VDDL
       collapse during phase A, with the phase pin falling and held).
       In CI the current stopped within 0.075 us of VDDL crossing 0.5 V at
       every corner.

   * - 11
     - Trip budget set at the 40 uA code only. At code 0 FLAG is clear by only
       9.1 mV, so a comparator offset budgeted at 2.7 mV sigma leaves some
       untrimmed chips with FLAG held high and ready never raised at 20 uA.
     - high
     - The comparator's random offset is budgeted at code 0, with a total
       sigma below about 1.4 mV after the 2 mV systematic part. The trip at
       code 0 is recorded over the same 40 seeds.
     - project rows ``trip_code0_mismatch`` (every seed inside 85 to 97%) and
       ``trip_code0_sigma`` at the typical corner. The first comparator
       spread from 83.8 to 95.4% (sigma 2.7%) and lost a seed; the
       double-tail comparator is below (faults 16 to 21).

First cut measured
------------------

The first cut was run at the three corners, at the crossings of ss and ff
MOS with bcs and wcs passives, at codes 0 and 15 and through four mode
changes. The faults below stood. Figures are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A supply step collapses the current. With VDDA stepped by 300 mV in
       1 us in the middle of phase A, the load current fell by 41% at typ and
       sat near 18 uA for 9 us at slow. The supply generator steps VDDA
       because of FLAG, so this is normal operation.
     - high
     - The reference's compensation capacitor moved from across the second
       stage (gate line to o1) to o1 and ground, so no VDDA edge reaches o1.
       The gate line is a PMOS diode node and follows VDDA by itself.
     - project rows ``supply_step_departure`` (at most 10%) and
       ``supply_step_recovery`` (back within 1% in at most 5 us) at every
       corner. The supply-step bench reads 1.05, 1.16 and 0.96% at typ, slow
       and fast, each back within 1% in under 0.75 us.
   * - 13
     - Simulator stall hides a row. The output bench at code 0, ff MOS with
       wcs passives, 2.8 V, -20 C, stopped with 'timestep too small' in the
       area-1 HBT, as did one trip sample at code 0.
     - medium
     - Each branch node carries a 100 fF cap_cmim, and the VDDL bench, which
       powers the cold reference down, integrates at first order. No bench
       edge was slowed, and the VDDL bench's step limit was removed
       (doc/failures.md).
     - every sample of every mismatch row counts; the crossing runs
       (doc/crossings.md).
   * - 14
     - CI outgrows its machine. About 289 minutes of run time summed over
       the runs of one CI, against 120 minutes on a machine that may have
       2 cores.
     - high
     - Device stress comes from its own 26 us bench at fast, the macro and
       power-down benches save only what their figures read, and every
       transient-only bench solves with KLU. The VDDL bench runs at first
       order only in the case that needs it, with a 100 ns largest step,
       and takes the VDDL-absent figure from the first 100 us of the late
       case. The trip bench holds the load still at each decision and
       halves its step between decisions, so six decisions 2 us after the
       load has swung bracket the trip within 0.25%, with the clock stopped
       while the load swings and settles. The macro bench requests each
       phase 2.5 us after ready and ends 4 us after phase B.
     - the README records the wall and CPU time of the final CI run.
   * - 15
     - Gate line kicked 0.5 V above VDDA at each wake-up through the Miller
       capacitor (largest VGD 4.02 V at fast).
     - medium
     - Removed with fault 12: the start-up still lifts o1, but o1 no longer
       has a capacitor to the gate line.
     - project rows ``stress_vgs``, ``stress_vgd`` and ``stress_vds`` at fast.
       What is left is the undershoot of the bridge's phase-switch enables at
       each phase end (see below), so the rows stay stretch.

The stress figures and where they arise are in the datasheet's Device stress
section. The rows stay stretch, since the specification sets no limit on
device stress, and stay open in signoff/pending. No circuit change has been
made for the enables' undershoot.

Comparator and supply-step proposal
-----------------------------------

The proposal for the new adaptor comparator and the supply-step fix
(doc/redesign_proposal.md, kept as it was written) was given, with the
specification and the plan only, to a reviewer who had no part in it. The
reviewer worked cases by hand and in short transistor-level runs of the
proposed core. The findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - 16
     - The proposed latch decides before the preamplifier acts. Its preset
       PMOS let go only when the integration nodes reach VDDA - \|Vthp\|
       (2.0 to 2.9 V), but the pair leaves saturation near 1.1 V, so the
       latch resolved from the preset fight in about 20 ns and its polarity
       flipped with corner (the same +10 mV input gave opposite outputs at
       typ and fast).
     - high
     - The integration nodes drive NMOS feet in series under the latch's
       cross-coupled NMOS, which switch near 0.6 V. The latch outputs are
       precharged to VDDA by PMOS that are off while evaluating, and there is
       no separate latch tail. The latch decides 60 to 80 ns after the edge,
       with the integration nodes near 1 V.
     - comparator-only runs over 10 seeds: the feet and latch mismatch
       (2.2 and 4.9 mV sigma) reach the input divided by about 13; rows
       adaptor_trip and trip_dc_gap at every corner.
   * - 17
     - Static current in evaluation: presets, latch NMOS and tail conducting
       together, 240 to 415 uA while they fight and 10 to 24 uA averaged.
     - high
     - Removed by the topology of 16. A NAND of the two latch outputs also
       cuts the preamplifier tail once one output falls.
     - comparator-only bench: 1.21 uA average at typ, 0.57 at slow, 1.25 at
       fast, all of it switching charge.
   * - 18
     - Kickback three to eight times the estimate. The pair's source and
       drains ended at VDDA, moving about 2 pC of gate charge per device, so
       the inputs rose to 0.27 V in evaluation and fell to -0.46 V at reset.
     - medium
     - The tail cut of 17 and a long tail limiter (about 3 uA) stop the
       pair's nodes at the decision. The input networks stay matched.
     - trip bench: the kick is +8 to +13 mV and -3 to -4 mV, common-mode,
       0.01 mV differential before the next edge; trip_dc_gap 0.23% at
       every corner.
   * - 19
     - A Miller capacitor on a copy stage outside the signal path no longer
       sets the crossover, and leaves a doublet of about 50 us that breaks
       the 25 us wake-up at 3.6 V.
     - high
     - The copy stage was not built. The compensation capacitor (3 pF) runs
       from o1 to ground, as the reviewer proposed. The OTA is therefore a
       two-stage OTA with its dominant pole on the first stage, not a Miller
       OTA as the specification's description has it, because a Miller
       capacitor between a ground-referred o1 and the VDDA-referred gate line
       carries every supply edge into the loop.
     - loop bench, 80 degrees at about 0.26 MHz at every corner (76 degrees
       extracted); wakeup bench, under 3.4 us at every corner and crossing.
   * - 20
     - The start-up sink of the proposal (w=0.5u l=20u at VGS = VDDA) passes
       6 to 8 uA, not 2 uA, and can start a relaxation cycle at release.
     - medium
     - The sink was not built. The start-up still lifts o1, which no longer
       has a capacitor to the gate line, so the wake-up kick is gone without
       it.
     - stress rows at fast; startup bench over 40 seeds with the branch
       sources skewed by 2% of either sign (doc/crossings.md).
   * - 21
     - The adaptor margin was quoted against 97%; the binding one is the 85%
       limit, 5.9 mV from the 90.9 mV trip at code 0. The budget also left
       out the latch PMOS and the precharge devices.
     - low
     - Target of 1.1 mV total at code 0, with every latch device counted.
     - trip_code0_mismatch and trip_code0_sigma over 40 seeds: all 40 ran,
       88.95 to 92.17%, sigma 0.67% (local sign-off run of commit 7a539b6,
       extracted reference).
   * - 22
     - Capacitance from VBP and VBC to VDDA does not bound their tracking
       error, which is the capacitance to ground times the slew over gm.
     - low
     - No capacitor was added. VBP and VBC are diode nodes with tens of fF
       to ground, which the supply-step rows show is enough.
     - supply_step_departure and supply_step_recovery at every corner, in
       compliance. A step from the flagged state, with the array out of
       compliance, was not run.
   * - 23
     - enable pulsed low for less than a clock period, falling and rising
       between two rising edges of clk. pd rises and falls again while the
       state stays Ready, so the array restarts with ready high and a phase
       still on, without the 30-cycle settle.
     - medium
     - No change to the sequencer. enable is an input synchronous to clk: the
       flow times it as one, and the datasheet requires it to hold each level
       for at least one clock period.
     - sequencer bench (every case holds enable for at least a period); the
       short pulse itself is not run.
   * - 24
     - Phase B requested on the very cycle that A is dropped. The sequencer
       breaks before it makes, so B starts two cycles after its request and
       ends one cycle after it, one cycle (0.2% of the charge) short of A.
     - medium
     - The controller leaves one idle cycle between the phases, as an
       interphase gap, and the datasheet states the rule. The sequencer is
       unchanged.
     - therapy train on the model (make therapy), 200 pulses with equal
       charges; sequencer bench case of the direct handover.
   * - 25
     - The dumped current overshoots at wake-up, to 106, 116 and 123% of its
       final value at slow, typ and fast, which the model's first-order
       wake-up leaves out.
     - low
     - None needed: the overshoot goes into RET before any phase can start,
       since the sequencer waits 30 cycles.
     - doc/wakeup.png (make curves); wakeup_time at every corner.

Yield and single-fault safety
-----------------------------

With the specification met, runs outside the project found the faults below,
and the plan's next step was read by a reviewer with the specification and the
netlists. The rows carry the plan's numbers 15 to 21 in their text.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - (15) Output current spread over mismatch. The trip bench's 40 seeds at
       typ gave 36.93 to 41.54 uA at code 10, 2.87% sigma, the same share at
       code 0. With the corner offsets, 4 of 40 seeds at slow fell below
       34 uA and 1 of 40 at fast rose above 46 uA.
     - high
     - Each device group's share was measured with mismatch on in that
       group alone (doc/mismatch_budget.md). The reference now has 16 and 128
       HBT units, branch and output sources of 100 um2 at the unit's W/L, a
       larger OTA, and the bias copies at L = 32 um with the VBP diode as four
       array units; the layout is redrawn. The drift bench takes an operating
       point at each point of an 8 by 3 grid, and the model bench's block runs
       are wake-up transients, since neither found the running state with a
       DC sweep (doc/failures.md).
     - project rows ``trip_current_mismatch`` (every seed 34 to 46 uA at
       typ) and ``trip_current_sigma`` (at most 1%), read from the trip
       bench's own 40 seeds; ``make yield`` at slow and fast (doc/yield.md).
   * - 27
     - (16) A stopped clock keeps a phase on. With clk held in the middle of
       phase A, run_a keeps its value and the bridge drives 40 uA DC into the
       electrodes until enable falls.
     - high
     - A guard in the bridge that needs no clock: a VBP copy of about 5 nA
       (one 0.5 by 160 um PMOS) charges 5 pF while either raw request is on,
       and at expiry the bridge goes idle until both requests have fallen.
       Its first charge stack of eight fingers in series rang in the solver
       and stopped 11 of 80 trip runs at typ; one long device ended that
       (doc/failures.md).
     - rows ``guard_time`` and ``guard_current`` from a clock-free bench at
       every corner, the planted fault
       tests/faults/guard_reset_on_guarded_requests.patch, and the sequencer
       bench's stuck request on the model, with the guard time from the
       model bench.
   * - 28
     - (17) flag_out high between bursts. flag_sync resets to 1 and the flag
       latch powers up at random, so a generator following flag_out pumps
       VDDA in power-down, before the first decision and, with the clock
       stopped, after the guard has ended a phase.
     - medium
     - flag_out is the synchronised flag gated by phase_on, the bridge's
       guarded phase state brought back through two down-shifters, and by
       awake. The gate is combinational, so it clears without a clock edge.
       The ready check reads the flag before the gate.
     - sequencer bench cases for flag_out in reset, power-down, settling,
       check, between phases, after the guard with the clock held and in a
       phase with a short current; the reset test; the flow.
   * - 29
     - (18) A generator that stops at the first clear sample leaves the
       current anywhere from 91 to 100% of its value, and a margin beyond
       compliance asks for more than 3.6 V.
     - medium
     - The datasheet gives the generator's rule (one more step after the
       clear, never above 3.6 V), the largest load of each code at 3.6 V and
       the settled current against load.
     - ``make closed-loop`` on the model with a generator model
       (doc/closed_loop.png).
   * - 30
     - (19) Trip seed lost to 'timestep too small' in the reference's area-1
       HBT at fast (seed 8 at 16.5 us). CI runs the seeds at typ only.
     - medium
     - Most stops came from the guard's series stack and ended with it. The
       rest came from the adaptor's tail stack node, which floated below
       ground at power-up with no wire load; it now carries its estimated
       wire load (doc/failures.md).
     - ``make yield`` at slow and fast on 8db827f, 80 of 80 trip runs
       complete (doc/yield.md); the trip bench's 80 runs at typ in CI.
   * - 31
     - (20) The quad's power-down limit against one site's budget.
     - low
     - Carried to the four-site variant, which is not built yet.
     - not yet covered, since the four-site variant is not built.
   * - 32
     - (21) CI cannot afford a clocked 4 ms guard run or a long quad pulse.
     - medium
     - The guard's bench is clock-free with a 2 us step (about 30 s a
       corner), and the stuck request with the clock runs on the model.
     - doc/ci_cost.md.

Bench cost and drift margin
---------------------------

The yield and safety work was read again with its CI record and the runs
outside the project. The rows carry the plan's numbers 22 to 25 in their text.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - (22) CI past its CPU budget before the core is drawn and four sites
       are added: 122.2 CPU-minutes on an idle machine for 2dcb9dc, about
       half of it the trip bench's 83 runs.
     - medium
     - One wake-up serves the code-10 and code-0 searches, so the trip bench
       runs 43 times in place of 83. A combined run costs 1.8 times a
       one-search run, since the twelve comparator cycles take 63% of its
       solver iterations and the wake-up only 10%, so the bench saves about
       a tenth. Trapezoidal integration (18% fewer iterations) and the
       extracted reference without its dummies (20% off the drift bench) were
       measured and not taken (doc/ci_cost.md). Not met.
     - doc/ci_cost.md, the bench-by-bench table from clean-clone runs of
       2dcb9dc and 87f863d; the item ci-cpu-budget in signoff/pending.
   * - 34
     - (23) The 16:128 redesign spent the drift margin on R2: current_drift
       2.69, 2.70 and 2.79% at typ, slow and fast against 5%.
     - medium
     - R2 strings of 26 segments of 32.55 um raise the PTAT share from 0.37
       to 0.43 and gave 0.45 to 0.50% at every corner, in a trial not
       merged. The same share raises the current's sensitivity to
       dVBE errors. With branch and output sources of 150 um2 and an
       eight-unit VBP diode, two draws of the 40 seeds gave 0.909% and
       1.010% against the 1% row, so its true spread is about 0.95% and the
       row would pass or fail with the draw. Larger OTA devices cost the
       loop margin and the wake-up (doc/failures.md). The design keeps the
       signed-off mix until the HBT or OTA term is smaller. Not met.
     - row ``current_drift``; item drift-margin in signoff/pending.
   * - 35
     - (24) Current surge when VDDA returns with a phase held. VDDA falls
       to 0 V in 10 us during phase A at code 10 into 20 kOhm, stays there
       20 us and returns in 10 us.
     - low
     - Recorded. ``make vdda-return`` (benches/vdda_return.sp,
       measure/vdda_return.py) on the design of 2dcb9dc gives a peak of
       68.4 uA at typ, slow and fast, 1.71, 1.84 and 1.59 times the settled
       current, 11.7, 11.9 and 11.8 pC more than the phase would carry, and
       a return within 2% 0.27, 1.16 and 0.76 us after VDDA is back. The
       peak comes while VDDA is still rising, and VDDA less VBP rises by
       107 to 113 mV over its settled value. No change here brings the peak
       below 1.2 times the current. The gate-line hold of the drawn core is
       the next candidate.
     - ``make vdda-return`` outside CI; no row.
   * - 36
     - (25) The records outgrew their readers: README.md 19.8 k characters
       with the CI history, doc/failures.md 43 k characters of
       investigations.
     - low
     - The README keeps the IP, its diagram, its results and how to run it.
       The CI history, the cost by bench and the solver trials are in
       doc/ci_cost.md, the design notes in the datasheet, and each failure
       is a short note with its run, cause and fix.
     - read at the next review.
   * - 37
     - A 10 ns stress grid missed the bridge enables' 0.6 V undershoot at
       phase ends. VDDL absent was called power-down.
     - low
     - The stress bench reads every time point. VDDL must stay up with VDDA.
     - stress rows at fast.
