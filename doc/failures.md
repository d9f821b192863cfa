# Design failures

Each failure met while building gopstimbias, with its cause and its fix. Figures name the run that showed them.

## Macro bench record ran to gigabytes

The first run of the macro bench at typ (schematic) saved every vector at every accepted time step and grew past 1 GB of memory within 7 minutes of a 165 us transient. The comparator clock and the bridge edges force steps of a few ns, and the whole netlist is saved for the device stress figures. The bench now sets `.options interp`, so every vector is kept on the 50 ns output grid only. A flag pulse lasts a whole comparator cycle (1 us), so the grid still sees it.

## VDDL monitor slow on a slow supply ramp

The first VDDL monitor left vddl_low low until VDDA had reached 1.8 V (typ) and 2.35 V (slow) on a 1 ms ramp with VDDL absent, and took 4.5 us at slow to respond when VDDL fell (scratch decks at tt, ss and ff, schematic). Its sense node was fed through three long diodes, so the feed stayed below the switching point until VDDA was high. The monitor now feeds its sense inverter through two long PMOS diodes with a 40 fF cap_cmim on the feed node for the charge that flips it, and ends in a latch sized to power up in the VDDL-absent state. The VDDL level alone decides the state.

## VDDL-loss run stopped at the reference power-down

Case c of the VDDL bench (VDDL lost during phase A) once stopped with 'timestep too small' at 40.39 us in the area-1 HBT of the reference, just as the reference powered down. The run now limits the step to 10 ns, and each figure of the bench is printed only if its run reached the end, since an aborted run had printed loss_na = 0.

## Phase switches on during the supply ramp

With VDDL 100 us late, the largest electrode current read 1.5 to 2.0 nA at every corner (vddl bench, schematic) against the 1 nA row. It is a pulse of a few ns at 2.4 to 3.0 us, with VDDA near 1 V. The bridge's delay nodes start at 0 V, so both phase switch drivers are on for the first 3 us of the ramp, and their gate charge kicks across the load when they resolve.

## Reference found its zero state in DC sweeps

The first reference had a start-up that switched off completely once running. The drift sweeps then landed whole rows in the zero state or at about 18 uA, and the loop bench came out with the gate line near ground (drift and loop benches, schematic, plain ngspice). The zero and false-low states were DC solutions, and ngspice fell back to a transient operating point that found them. The start-up now keeps a 1/200 copy of the branch current (about 25 nA) once running, which removes those states from the DC solutions, and the drift and loop decks set `rshunt=1e12`.

## Start-up stalled on the 1 ms ramp

The 1 ms VDDA ramp of the startup bench stopped with 'timestep too small' at VDDA near 1.1 V at typ and fast, and in 2 of 20 mismatch samples at slow and fast (schematic). The start-up's release inverter toggled back and forth while the supply crept up. A 216 fF cap_cmim on its output slows the release and the runs complete at every corner and in every sample.

## HBT self-heating stalled the sweeps

With self-heating on, the npn13G2 thermal node stalled the DC sweeps of the reference at low current. The devices dissipate about 1 uW, so the reference instances set `selft=0`.

The bridge now gates both phase-switch enables with pd_b, so the switches are off whenever the macro is powered down, the monitor included. The largest electrode current with VDDL 100 us late fell to 0.0022 nA at typ (vddl bench, schematic).

## Trip sample stalled at the phase switch-on

Mismatch sample 2 of the trip bench at code 0 stopped with 'timestep too small' at 22.0042 us, just as phase A switched on, naming the area-1 HBT of the reference (trip bench at typ, schematic). It repeated exactly on a rerun of the same deck and with more transient iterations (itl4=50). The node voltages were steady up to the failure. With gmin raised from 1e-12 to 1e-11 S, or with trapezoidal integration, the same deck ran to the end. The configuration now sets gmin=1e-11, which moved the power-down current at fast from 17.907 to 17.985 nA.

With gmin raised, the 40 code-0 samples of the trip bench at typ still lost sample 38 the same way, again 4.3 ns into the 10 ns edge of the phase request. Its deck ran to the end with a 100 ns edge, with trapezoidal integration, and with the phase request high from the start. The trip bench now raises the phase request in 100 ns, since the trip is read tens of microseconds after the switch-on. The macro bench keeps the sequencer's 2 ns edges.

## Trip DC crossing read on the kicks

The project row trip_dc_gap read 2.4% at typ, 1.9% at slow and 3.2% at fast (trip bench, schematic) while the flag itself tripped at 90.7 to 90.9%. The measurement took the crossing of the two comparator inputs from their instantaneous values, and every decision kicks both inputs for some tens of ns, so the crossing came out several cycles early. The measurement now takes the crossing of the inputs averaged over one clock period, and a test case with 20 mV kicks guards it. The gap at typ is 0.42%.

## Comparator offset under mismatch

The first comparator had its tail as a plain switch to VDDA, so the input pair ran at about 2.3 V of overdrive and the latch's offset reached the input almost undivided. Over 5 mismatch samples it tripped at 87.8 to 94.5% at code 10 and up to 99.3% at code 0, and 3 of the 10 runs gave no figure (flag high at the start, or no trip). The tail is now a long device of about 5 uA, the input pair is 40 um² a device and the latch pair 16 um². Over 3 samples at code 0 the trip then spread from 89.6 to 93.9% (sigma 2.3%), while the crossing of the two inputs alone stayed within 90.3 to 90.9%, so the comparator's offset (1.4 to 3 mV) still dominates. A preamplifier phase ahead of the latch is the next step.

## Gate line kicked above VDDA at wake-up

At each wake-up the start-up lifts the OTA's first-stage output from ground to about 0.9 V before the second stage conducts, and the 2 pF Miller capacitor carries that step onto the gate line, which is held at VDDA in power-down. The gate line rises to 3.79 V at typ, 0.49 V above VDDA, for about 1 us until the drain junctions of its pull-ups clamp it (macro bench at typ, schematic: largest VGD 3.80 V on the reference's output PMOS, largest VDS 3.79 V on the second stage). Current and timing are not affected. The compensation capacitor now runs from the first-stage output to ground (see the supply-step note below), so lifting o1 no longer reaches the gate line. The stress bench at fast now reads a largest VGD of 3.64 V, on the reference's output PMOS while the gate line sits 21 mV above VDDA for a few ns at the power-down release (schematic).

## Comparator kickback at slow (open)

In the CI run of commit 7c4e6fd the project row trip_dc_gap read 3.455% at slow against 1% (trip bench, schematic), while typ read 0.43% and fast 0.06%. At slow each comparator decision moves both inputs by about 55 mV, between about 215 mV and 160 mV on the sense side, and one decision set the flag at 94.5% of the current while the one-period means of the inputs still differed by 7.4 mV. The large input devices (40 um² each) see their common source swing by volts at every reset and evaluation, and their gate capacitance carries that onto the 2 pF input capacitors. The locked row adaptor_trip still passed at slow (94.49%), but only just. A preamplifier or a cascode between the input pair and the latch, so that the pair's source and drains no longer swing, is the fix, and it is not made yet.

## Supply step collapsed the load current

A 300 mV VDDA step in 1 us in the middle of phase A moved the load current by 40.9% at typ (supply-step bench, schematic), as the review of the first cut had found. The gate line is a PMOS diode node and follows VDDA by itself, but the 2 pF Miller capacitor ran from it to the first-stage output o1, which is referred to ground. Each VDDA edge carried most of its step onto o1, and the second stage then pulled the gate line by tens of percent of its current. The capacitor (now 3 pF) goes from o1 to ground instead. The departure fell to 1.05% at typ, 1.16% at slow and 0.96% at fast, each back within 1% in under 0.75 us.

## Loop bench read the output diode as a loop

With the compensation on o1, the loop bench first read 36.7 degrees of phase margin with a crossover at 126 MHz at typ. The bench opens the loop between ota_out and gate, and the output PMOS had its gate on the gate side and its drain on ota_out, so the break turned the output diode into a transconductor inside the measured loop. The diode now has its gate on ota_out, the top joins ota_out to gate as before, and the bench reads 80 degrees at 0.26 MHz at every corner.

## HBT stall at a control edge and at power-down

The output bench at code 0 stopped with 'timestep too small' in the reference's area-1 npn13G2 at 22.0049 us, 4.9 ns into the phase request edge, at ff MOS with wcs passives and HBTs, 2.8 V, -20 C and VDDL 1.08 V (schematic of commit 2b97b22). The same deck with VDDL at 1.2 or 1.32 V ran through. Saving the branch nodes showed that the area-1 node moved by only 1.4 uV before the stop, so no large disturbance reached it. The deck ran to the end with 100 fF on each branch node, and also with the absolute current tolerance lowered from 1 pA to 1e-14 A. Both branch nodes now carry a cap_cmim of about 100 fF (the extracted layout gives them about 140 fF of wiring besides). The lower abstol was tried as a project option and dropped again, since it made the macro bench 15% slower (716 s against 625 s of CPU at typ with the extracted reference) and did not carry the power-down case below.

Case c of the VDDL bench, where VDDL is lost and the reference powers down, had carried the same HBTs through with a 10 ns step limit. Without it, case c stopped at slow (40.571 us) and, with abstol at 1e-14 A, still at ff MOS with wcs passives, 2.8 V and -20 C (40.419 us), both just after pd rose. The unchanged circuit ran through at -10 C. Weaker gate-line pull-ups and branch clamps in power-down each ran through at -20 C, but the weaker pull-ups stopped at -10 C, so the stop is a solver event and no circuit change was kept for it. Trapezoidal integration and first-order gear (maxord=1) both ran through every case tried. Our reading, not proven, is that the variable-step second-order formula loses stability when the step grows quickly after the collapse of a cold HBT's current. The VDDL bench now sets maxord=1 for itself. With it, case c at that crossing took 57 s of CPU instead of stopping after 200 s. First-order integration made the other benches two to three times slower (output bench at typ, 36 s against 14 s), so it stays in the VDDL bench only.

## Supply-step measurement repeated its first edge

The first version of measure/supply_step.py never returned on the test records. After finding the supply's falling edge it searched again from the crossing itself, found the same crossing, and appended it without end. The search now starts at the first sample after each crossing and alternates the edge direction. A test reads both edges of a two-edge record.

## Reference layout

The reference is drawn by layout/reference.py from the kit's PCells. These failures came up while drawing it (kit DRC and signoff's LVS).

- A `raise SystemExit("message")` in a `klayout -zz -r` script exits silently with status 0, so a refused device table looked like a finished layout. The script raises an ordinary exception instead, which KLayout prints and exits 1 on.
- A size function took micrometres where it expected metres and asked the PCell for a device 5e6 um wide, and the kernel stopped KLayout for lack of memory. The function now takes micrometres.
- The first DRC found 712 cont_drw_Offgrid errors from gate contacts placed along the poly bars. Every coordinate snaps to the 5 nm grid and every PCell origin to 10 nm.
- NW.e1: the N-well reached only 0.5 um past the tie's active against 0.62 um. The margin is 1 um.
- TM1.a: the TopMetal1 tab to the capacitor's top plate stood 0.05 um past the plate edge and left a notch under the 1.64 um minimum width. The tab is 2 um wide and flush with the plate.
- The reference bench read 0 uA because `meas ... iref` shadowed the node iref. The measures were renamed.
- The first interleave of the resistor strings put the two R2 centroids at slots 25.74 and 26.26 instead of 26. The script now refuses any string whose centroid is off the centre.
- Magic's extraction drops the HBTs' selft=0, which turned self-heating back on in every bench with the extracted reference (ngspice warned that the temperature limiting function received NaN). `make layout` writes build/pex/reference.spice with the schematic's HBT parameters restored (layout/hbt_parameters.py), and both configurations simulate that netlist.

## Macro bench lost to a time reversal in d_cosim

Without the reference's estimated wire loads, the macro bench at typ was thrown away by signoff because ngspice printed `Error: time reversal (...) in Icarus Shim VPI` at about 7.003 us. The shim stops when ngspice asks for a time earlier than the one Icarus has reached, which happens when an analog step is rejected and retried. The sequencer's time precision is now 1 ns instead of 1 ps, so such a retry stays inside one Icarus time step.

## Double-tail comparator

The adaptor's comparator was rebuilt as a double-tail comparator (doc/design_review.rst, faults 16 to 18). These came up on the way, in the trip bench and a comparator-only bench (schematic).

- The comparator set the flag at +1.9 mV and cleared it at -1.5 mV, so trip_dc_gap read 1.36% at typ. The flag latch's gates loaded the two latch outputs differently depending on the flag's state, which is the likely cause. The outputs now drive identical buffer inverters with a NOR latch behind them, and the hysteresis is +0.18 and +0.03 mV. The tail was reordered at the same time, so the cause is not isolated.
- With its gate on the clock, the long tail device coupled its gate charge onto the floating node below it and lifted that node 1 V above VDDA at every reset, and the comparator-only bench stalled. The long device now has its gate tied to ground and sits next to VDDA, with short clock and cut switches below it.
- A tail of w=1u l=6u gave about 20 uA, so the pair ran in strong inversion and the integration nodes rose to 1.58 V before the latch acted. The tail is w=0.5u l=20u, about 3 uA.
- The macro's operating point does not converge with pd low, even with phase A off, and a power-down operating point with VDDA up failed for code-0 seed 15, so the trip bench keeps its short wake-up from a supply ramp.
- A maximum step of 100 ns stalled the trip bench at slow (reference HBT) and at fast (comp_clk) at clock breakpoints that followed a 75 ns step. It is back at 20 ns.
- At slow, the sparse solver spent 24 of 40 s factorising in a wake-up-only run. The trip bench solves with KLU, which cut a slow sample from 405 to 100 s with the same figures (code-0 seed 6 read 89.5817% either way). The bench has no .noise analysis, which KLU would break.
- Code-0 seed 15 stopped with 'timestep too small' in the reference's area-1 HBT 0.18 us into the supply ramp (VDDA 0.6 V), with KLU and with the sparse solver, on the schematic reference. With the extracted reference the same seed ran through its first 3 us with gear, trapezoidal, first-order gear, gmin 1e-10 and the sparse solver alike. The cause was not found.
- A relative tolerance of 1e-3 in the trip bench stopped the run at comp_clk with 'timestep too small', so the bench keeps 1e-4.

## Drift sweep held at zero by its own shunt

With the extracted reference, the first full sign-off run read current_drift at 99.99% at fast (drift bench). At -10 C every supply point of the sweep sat near 6 nA. The bench sets a shunt on every node so that each sweep point converges from the last, and at 1 TOhm that shunt draws a few pA from the start-up's det node, more than the keeper's leakage there, so it pulled det low, removed the start-up and held the reference in its zero state. With 10 TOhm the same happened at ss MOS with bcs passives, 3.6 V and 0 C. At 1000 TOhm every corner and crossing sweeps cleanly (0.25 to 0.34%). The real circuit has no such path: the only pull-down on det is the detector HBT, whose base sits at ground in the zero state.

## Macro bench slow at the slow corner

The macro bench took more than 20 minutes of CPU at slow in that run, against about 10 at typ, and set the wall time of the whole run. As in the trip bench, the sparse solver's factorisation took most of it. With KLU the macro at slow took 428 s and at typ 443 s, with the same phase currents, flag pulses and ready time. The macro, VDDL and stress benches now solve with KLU as well.

## Trip bench by halving

The trip bench took about 100 s a run, 83 runs in CI, because its load fell by 0.4% of the current a comparator cycle and each cycle cost about 2.5 s on the whole macro. It now holds the load still at each comparator decision and moves it between decisions by halving steps from 91% (benches/trip.sp, measure/trip.py). These came up on the way (trip bench at typ unless named, extracted reference).

- The first search deck read its first decision 450 ns after the load had swung by about 2 V to the first target. The held input difference at that decision was 1 to 2 mV off the line through the later decisions, and at code-0 seed 2 every held difference had one sign, so the DC crossing could not be found between decisions. The swing disturbs the shared gate lines and the replica for about a microsecond, and the inputs have 100 ns filters. The first decision now comes 2 us after the swing, with two servo windows before it, and the DC crossing is the zero of a line fitted to the decisions within 2% of the trip.
- The servo's share was taken against a running mean of the current with a 1 us time constant, while the measurement takes the mean of the 5 us before the rise. The two differed by 0.06 to 0.09%, so the load sat that far from each target. The servo now uses the same 5 us mean.
- With the phase request at 5 us, 3.5 us after power-down release, and a 100 ns largest step, code-0 seed 1 stopped with 'timestep too small' in the reference's area-1 HBT 36 ns into the phase edge. The phase request is now high from the start, and the bridge holds it off until power-down is released, so the switch-on and the wake-up are one event. All 83 runs of the final deck ran to their end with the 100 ns largest step (the earlier deck had stalled with it at clock breakpoints that followed a 75 ns step).
- A relative tolerance of 1e-3, which would have cut a run from 40 to 26 s, stopped 6 of 8 code-0 seeds with 'timestep too small' (phase_b at 0.15 us) and moved seed 4's trip from 91.46 to 92.84%. The bench keeps 1e-4.
- The edge finder in measure/trip.py looped for ever on the test record, where an interpolated crossing fell before the point from which it searched for the next one. It now finds every edge in one pass over the record.

## VDDL bench: first-order integration lost at reset

The VDDL bench ran all three of its cases at first order, which made it about 2.5 times as slow, although only case c had stalled at second order. With `option maxord=1` in the control block just before case c, case c stopped at fast with 'timestep too small' at node pd_h 0.3 us after VDDL fell. The `reset` before the run had put the deck's options back, so case c was running at second order. The option now comes after the `reset`, and case c gave the same loss figures as the all-first-order deck at slow and at ff MOS with wcs passives, 2.8 V and -20 C. Its largest step is now 100 ns instead of the 20 ns that the print step gave. The bench at fast went from 359 to 88 s.

## Model block runs lost the reference at slow

The model bench's first block deck (benches/model_blocks.sp) ran the bridge in phase A behind the array, solved with KLU, and took the reference current in separate DC analyses for each temperature and supply. At slow it printed no reference current at -20 and 85 C and about zero at 2.8 V, and the next analysis at 3.6 V came back at 4.66 uA where the nested sweep now gives 4.49 uA. ngspice reported a singular matrix at the bridge's gate-driver nodes, which only capacitors hold in DC. The bridge is now out of the block runs (the array drives the sense resistor through the load-voltage source), the DC analyses use the sparse solver, and the six reference points come from one nested sweep of supply inside temperature, each point starting from the last. All three corners then ran, and model_agreement read 0.0024, 0.00016 and 0.0086% at typ, slow and fast (signoff sim, schematic with the reference extracted).

## Model parameter file refused by Icarus

The model read its parameter file with `$fscanf(fd, "%s %f\n", ...)` and stopped at the file's first line, a comment, with 'unknown parameter #'. A `case` on the name string had failed before that with 'VVP ERROR: %cmp/u operand width mismatch' in Icarus 13. The model now reads each line with `$fgets`, skips comments and blank lines, reads the name and value with `$sscanf`, compares names with `==`, and stops unless it has read all 17 parameters.

## comp_clk stayed high after enable fell

The sequencer bench found that when enable fell while clk was low, pd rose at once but comp_clk stayed high until the next rising edge of clk, because the clock-gate latch only follows awake while clk is high. The comparator then went on evaluating in power-down. comp_clk is now also gated by awake, so it falls with pd. The flow still routes without a violation, and OpenSTA now checks the awake term as a clock-gating check (299.9 ns of slack at slow).

## Phase B one cycle short in the therapy train

The first therapy run on the model gave 200 pulses whose cathodic charge was 0.2% below the anodic (19.69 against 19.73 nC). Its controller raised the B request on the cycle that it dropped A. The sequencer passes a request one cycle late and never lets both phases on at once, so phase B began two cycles after its request and ended one cycle after it, and lost a cycle. The train now leaves one idle cycle between the phases, as a stimulator's interphase gap does, and the two charges agree. The sequencer is unchanged. The datasheet states the rule.

## Therapy charge halved by repeated instants

The first therapy measurement read 9.86 nC a phase, half of 39.45 uA for 500 us. The model's record writes the old and the new current at the same instant at every change, and np.interp at such an instant can return either value, so the trapezoid at each phase end took half the step. The charge is now the trapezoid over the record's own rows from the first to the last row of the phase, which is exact for a stepwise current.

## Larger truncation tolerance in the trip bench

A truncation tolerance of 30 in place of ngspice's 7 cut a trip run at typ from 34 to 25 s, and moved the trip by at most 0.003% at typ, slow, fast and five code-0 seeds. Three of eight code-0 seeds stopped with 'timestep too small' at node pd (samples 2, 4 and 5, scratch runs of the trip bench at typ). The bench keeps the default. On the macro bench, which already runs at a relative tolerance of 1e-3, the same option saved 5 of 408 s.

## Flow's latch gives no setup slack in OpenSTA

OpenSTA reports a latch that borrows time with a slack of exactly zero, and the clock-gate latch always borrows, since its enable starts on the edge that opens it. The flow's own setup metric is therefore 0 at both corners. flow/final_timing.tcl counts that latch by the time it can still borrow before it closes (499.8 ns allowed, 200.1 ns borrowed at slow), and every other endpoint by its plain slack.

## CI over its CPU budget on a slow day

A second clean-clone CI run of the same benches (commit d989e78, whose only change from 177f29c was the datasheet's drawing script) took 127.6 minutes of CPU and 18 min 16 s of wall time, against 97.9 minutes and 14 min 32 s for 177f29c, with the same figures to every digit. Every bench took about 30% longer, so the machine was slower, not the work larger. Three benches were made cheaper:

- The VDDL bench ran the VDDL-absent case on its own, although it is the first 100 us of the late case, whose VDDL stays at zero until then. One run now gives both figures, and they are the same to every digit (typ, slow and fast). A corner now takes about 60 s in place of 70 to 115 s.
- The trip bench searches with six decisions in place of seven, so it ends 1 us sooner. Each decision costs about a tenth of a run's iterations (1,557 of 15,208 at typ). The bracket is 0.25% and still covers 83.25 to 98.75%, and the trip at typ, slow and fast moved from 90.94 to 90.88% (the middle of the wider bracket). A larger truncation tolerance and a slower load servo were also tried. The first stalled seeds, as noted above, and the second saved nothing, since the comparator's clock edges and decisions set the steps.
- The macro bench requests phase A 2.5 us after ready, leaves 1 us between the phases, and ends 4 us after phase B, so its transient is 140 us instead of 165 us. ready rises at 31.5 us at every corner.

## Phase guard too short

The guard's first charge stack, eight array fingers of 0.5u by 10u in series with their gates on VBP, gave 10.9 nA into the 5 pF timer capacitor and a guard of 1.07 ms at typ (guard bench, schematic bridge), too close to the 1 ms floor for the corners. Doubling every length to 20 um gave 5.4 nA and 2.01 ms at typ, 1.82 ms at slow and 1.90 ms at fast.

## Solver stopped at the guard's expiry

The clock-free guard bench stopped with 'timestep too small' at the expiry, naming the reference's HBTs or the nodes e1, vbp and code2, at every corner and for largest steps of 0.5 to 10 us, with first and second order, with and without KLU, with gmin changed, and with a latch or 1 pF on the detector node. No source edge marks the expiry, so the solver reached it with long steps. With `trtol=1` in the guard bench alone the solver shortens its steps ahead of the expiry, and the bench ran to the end at every corner with largest steps of 1, 2 and 5 us. The latches were dropped again, since the charge stack alone holds the timer above its threshold until the request falls.

## Guard figures voided on the planted fault

The first guard bench found the fall of the electrode current with a `.meas`. With the planted fault the current never falls below 1 nA, the measure found nothing, and signoff voided both figures instead of judging them. The bench now searches the vectors and gives the run's length, 4.978 ms, and the phase current, 35.9 to 43.7 uA, so the fault fails both rows.

## Model's guard run on the blocks alone

A guard deck for the model bench with only the reference, bias, array, bridge and adaptor stopped at the fast corner's request edge in the start-up HBT with the Sparse solver, took over 12 CPU-minutes with KLU, and at first order 124 s at typ and over 400 s at slow. The model bench now runs the guard bench's deck on the whole macro, which takes about 30 s a corner and gives guard_time_us (2012 us at typ, 1819 us at slow, 1897 us at fast).

## Trip stalls under mismatch at slow and fast

Over 40 mismatch seeds of the trip bench at code 10 (old reference, `signoff sim signoff/gopstimbias.toml trip --corner fast --samples 40 --at code=10`), 2 of 40 runs stopped with 'timestep too small' at fast (seed 14 at 16.5 us with trouble at node pd, seed 25 at 1.50 us during the pd release, in an area-8 HBT) and 2 of 40 at slow (seeds 2 and 23, at 15.5 and 16.5 us, in the area-1 HBT). The seed 8 that first showed it completes on the current netlist, whose seeds draw differently. At the failure the HBT is at an ordinary operating point (2.29 uA and VBE 0.5965 V at seed 14), self-heating and excess phase are off, and the step collapses to 1.25e-19 s, below the 1e-18 s floor. Every stop is at an edge elsewhere in the macro: the VDDA ramp, the pd release or a comparator decision. No option removes it. pivrel=0.1, rshunt=1e12 and trapezoidal integration each left 1 or 2 of 40 stopped on other seeds, and Sparse in place of KLU, rshunt of 1e13 and 1e15, gmin of 1e-10 and 1e-12, abstol of 1e-11 and 1e-10, and chgtol=1e-12 each still stopped seed 14. A 100 fF capacitor on the area-8 node, tried in a scratch copy, moved the stop to seed 26. The absolute current tolerance lowered to 1e-14 A, which had carried an earlier HBT stall through, ran seed 14 to the end and stopped 4 others of the 40 at fast (seeds 8, 29, 32 and 40). About 4% of the runs at slow and fast stop this way, with no cause found in one seed or one device. The stops are listed in doc/yield.md and the item stays open.

Later: the stops ended with the wire loads on the adaptor's tail stack nodes ("Adaptor tail stack floated at power-up" below).

## Current spread redesign left the DC benches without a solution (not merged)

To bring the code-10 current's spread from 2.87% to 1% sigma, a first redesign (branch wt-mismatch, commits 44d2e17 to db9f025) measured each device group's share with mismatch on in that group alone over 40 seeds (doc/mismatch_budget.md gives the shares of the present design by the same method). The kit gives every npn13G2 instance its own emitter-area error whatever its size, so the 1:8 HBT pair led. The redesign used 16 and 128 HBT units, branch and output sources of 100 um² at the unit's W/L, a larger OTA, bias copies at L = 32 um and the VBP diode as four array units. With the reference extracted, the trip bench's 40 seeds at typ gave 39.16 to 40.60 uA, 0.94% sigma/mean, and every other bench met its row at the three corners. Three failures came with it:

- The loop bench at typ found no unity-gain crossing. Its operating point was the zero state, since gmin across 16 detector HBTs outweighed the start-up keeper's picoamperes. A hold source that is always on (0.34 to 0.69 uA into the detector node) in place of the keeper gave phase margins of 57.5 to 57.8 deg.
- The drift bench's DC sweep gave states that no operating point at the same supply and temperature gives (67.9 uA at slow, -20 C and 2.8 V against 37.2 uA, and 104 uA at fast with a DC sweep of VDDA restarted at each temperature). A cold operating point with nodesets near the running state at each of the 22 by 9 points gave 2.70 to 2.79% at the three corners, but each point costs about 4.5 s of CPU with 144 HBTs, so the bench took 15 minutes a corner. An 8 by 3 grid gave the same largest drift at fast (2.7855%) and 2.6932% against 2.6967% at slow in 2 minutes a corner.
- The model bench's operating points at codes 15 and 0 and at the reference's six temperature and supply points landed in the zero state, even with the same nodesets, so model_agreement gave no figure.

The temperature drift also grew from 0.3% to 2.7%, since R2 went from 23 to 20 segments. The redesign stays on its branch, the present design keeps the 2.87% spread, and the row trip_current_sigma is on the open list. Later: the redesign is merged. The drift bench keeps the operating point at each point on an 8 by 3 grid, and the model bench's block runs became wake-up transients (below); the trip bench's 40 seeds at typ then gave 0.94% in CI (ed51dc4).

## Phase guard and gated flag raised the solver stops at typ (not merged)

The phase guard in the bridge (a VBP copy of about 5 nA into 5 pF, with an expiry detector that takes the place of pd_b in the request gates) gave guard times of 2.01, 1.82 and 1.90 ms at typ, slow and fast and under 1e-11 nA after the guard on its clock-free bench, and its planted fault (the timer reset on the guarded requests) failed both guard rows. flag_out gated by the bridge's phase state, brought back through two down-shifters, passed the sequencer bench with its new cases, the reset test and the flow (setup slack 299.7 ns, hold slack 0.119 ns). The macro bench at typ was unchanged (phase error 1.369%, 81.15 uW). The clean-clone CI run of the tree that carried both (commit 51fba40, kept as branch wt-safety) then lost 11 of the 80 trip runs at typ to 'timestep too small' in the reference's HBTs, 9 of them between 3.7 and 4.3 us, about 2.5 us after pd falls, and the VDDL bench at typ (9.58 us, node comp_clk) and at fast, where the CI run of 93e24c6 lost none. The guard bench itself needed trtol=1 to pass its expiry. The guard's high-impedance nodes (eight series PMOS at 5 nA, a detector at 40 nA) are the suspects, not yet shown. Both changes stay off the design until the stops are understood, and they are on the open list. Later: the series stacks were the cause (below), and both changes are in the design.

## Guard's series stacks rang in the solver

The stops that came with the phase guard were found by saving every node of a stopped run and replaying it: the deck of trip seed 30 at typ from the CI run of 51fba40 stops at 3.99 us every time. Over its last four steps the internal nodes of the guard's charge stack, chg5 and chg6, jumped by up to 1.2 V from step to step (chg6 3.17, 1.93 and 3.07 V) while every other node moved by millivolts. The same two nodes led in two of the three stopped yield runs replayed the same way. They sit between 0.5 um wide fingers that carry a few nanoamperes and have only femtofarads on them. The charge stack is now one PMOS of 0.5 by 160 um, and the detector's two stacks are one 0.5 by 20 um device each, so the guard has no internal node left. With only that change, the saved decks of the 20 runs that had stopped (11 trip runs at typ and the VDDL bench at typ and fast from that CI run, and 7 runs of the yield record) were run again: 19 ran to their end. The VDDL deck at fast then stopped at 2.93 us in its VDDA ramp; on the design with the 16:128 reference the VDDL bench at fast ran to its end. The guard times on the guard bench are now 2.04, 1.80 and 1.98 ms at typ, slow and fast (schematic, `signoff sim signoff/gopstimbias.toml guard`).

## Model block runs found no operating point with the 16:128 reference

With the 16:128 reference the model bench's block deck found no operating point: gmin and source stepping failed, and ngspice's transient fallback returned every node within a few millivolts of ground at VDDA 3.3 V (gate line 0.45 mV). The drift bench's nodesets brought five of the six reference points to the running state, but the code runs still read about -1 pA. Every block run is now a transient that wakes the blocks up from every supply at zero, as the macro benches do: the code-15 figures are the mean over the last 2 us of the wake-up run, code 0 follows a code change at 14 us, the knee comes from a 30 us ramp of the load voltage, and the reference points from one run at each temperature with VDDA at 2.8 V and then 3.6 V. model_agreement then read 0.0017% at typ and 0.00013% at slow (`signoff sim ... model`, schematic with the reference extracted).

## Reference fits at one temperature

The first transient version of the block deck set the temperature and then called `reset` to apply the new VDDA levels. The reset put the deck's own options back, so the three temperature runs gave the same six currents (4.99969 and 5.00175 uA at typ). The temperature is now set after the reset, and at slow the runs give 4.652, 4.560 and 4.451 uA at 2.8 V for -20, 32.5 and 85 C.

## Solver stops at comparator decisions

With the guard's stacks gone, the trip bench still stopped with 'timestep too small' in 4 of 80 runs over mismatch at slow and fast (seeds 16 at slow and 8, 22 and 28 at fast, on the merged design with the 16:128 reference) and in 1 of 80 at typ (seed 28 at code 10). Every stop came at a comparator decision: at the clock edges of 15.5 and 16.5 us, or, for the typ seed, 75 ns after the edge at 19.5 us, where the saved nodes show both latch outputs falling together from 2.54 to 2.12 V, a nearly balanced decision. The element that ngspice names (an HBT of the reference, or the code2 pin) is far from the latch. Tried on the saved decks of these five runs:

- A 1 TOhm shunt on every node (rshunt=1e12) ran two of them through, but a yield run with it stopped 2 of its first 49 runs elsewhere, one of them at its first time point.
- A second run inside the deck with other options after a stop ran to the end, but signoff counts a run whose log holds an aborted analysis as failed, which it is.
- Backward Euler (maxord=1), a relative tolerance of 5e-5 and trtol=3 each left at least one of the five stopped.
- An absolute current tolerance of 1e-13 A in place of 1e-12 A ran all five to their end.

The trip and output benches now run with abstol=1e-13. Over every seed it did not lower the rate: `make yield` on 38705ef stopped 3 of 40 trip runs at fast (seeds 2, 26 and 32, at 15.5 and 16.5 us) and none at slow, against 3 at fast and 1 at slow with the default tolerance, so the stops moved to other seeds. The stopped seed at typ ran through with it, and the README's CI record says how the 80 trip runs at typ ended. A replayed stop of seed 2 at fast with the clock as a smooth expression of time, without breakpoints but with the same 5 ns edges, stopped 0.7 ns before the decision edge at 19.5 us, and switching the device bypass off changed nothing, so neither the breakpoint logic nor the bypass is the cause. The cause was not found then. Later: the stops ended with the wire loads on the adaptor's tail stack nodes ("Adaptor tail stack floated at power-up" below).

## Trip stops and trip cost: solver, tolerance and bench changes tried

Every change below was tried on copies of saved trip decks (schematic with the reference extracted) or in screening runs of `signoff sim ... trip --samples 40 --at code=10` outside CI, and none of them is in the design.

- **Sparse in place of KLU.** Each of the three KLU stops at fast in `make yield` on 38705ef (seeds 2, 26 and 32) was preceded by 3 to 6 'singular matrix' warnings naming the replica node, and each ran to its end with Sparse. Where both solvers finished, they took about the same number of iterations (14,150 with KLU and 14,162 with Sparse at fast, seed 1). ngspice refactorises with KLU in the pivot order of its last full factorisation and uses no absolute pivot tolerance. The warnings are common: 13 of the 40 slow runs of that record also had six of them and ran through, and no typ run in CI has any. Sparse cost 13% more at fast (71.5 against 63.0 s of analysis, seed 1), but at slow its factorisation took 55.3 of the 74.5 s for the first 9 us (KLU 1.2 of 19.6 s), about 6 minutes a run, so it was not taken.
- **The MIM capacitors' series resistor.** The kit's cap_cmim puts 55 mOhm in series with each capacitor. With a copy of the kit's capacitor library without it, kept outside the project, the three KLU stops came at the same time points with the same warnings, so it is not the cause.
- **Looser tolerances, to make the bench cheaper.**
  - A relative tolerance of 3e-4 cut the iterations by 21 to 22% on two typ seeds, with the figures within 0.003%, but stopped 9 of 40 typ runs: four at decisions and five in the supply ramp near 0.135 us.
  - An absolute tolerance of 1e-11 carried the four decision stops of that screen and two of its ramp stops through, but not the other three. It stops slow seed 16 at 16.5 us, which runs with 1e-13.
  - trtol=14 stopped a typ run at its start. With Sparse, chgtol=1e-13 stopped fast seed 2 at 15.5 us, and a relative tolerance of 1e-3 stopped it at 1.5 us.
- **Bench edges merged.** The search's update, servo window and step moved onto the clock's own edges with 5 ns edges, the run ended before the sixth decision's reset, and VDDL ramped with VDDA. Typ seed 1 took 14,096 iterations against 14,148, so the bench's own breakpoints cost almost nothing. The ramp brought a new stop at 0.4975 us (typ seed 11), so all three changes were reverted.
- **That stop as a reproducer.** It stops in about 4 s of CPU. With itl4=100 it stops at the same time point. With trap, gmin=1e-12, a relative tolerance of 1e-5, trtol=1 or vntol=1e-5 it runs through. So from the last accepted point the next step fails for every step size and iteration limit. Which setting avoids a stop depends on the seed. The element that ngspice names changes with the tolerance (a reference HBT, or the flag pin with abstol=1e-11), and every saved node moves smoothly up to the stop.
- **Starting from an operating point.** The wake-up is about 30% of a trip run. An operating point of the active macro, with nodesets on its 811 named nodes taken from a typ run at 12 us, failed gmin stepping at typ, at slow and on two typ seeds, after up to 213 s of CPU. It also needed Sparse, since KLU takes no nodeset on a node that has no diagonal entry.

No setting was found that completes every run. The trip runs at typ in the clean-clone CI runs of ed51dc4 and 253c8f8 completed (0 of 166), and the stops at fast stay on the open list. CI's CPU time, which the trip bench leads, also stays on the open list. Later, the cause of the stops was found in the adaptor's tail stack node (below), and with its wire load every run of `make yield` completed.

## Adaptor tail stack floated at power-up

In a screen of the trip bench's runs at typ on a branch that moved the replica into the output array (`signoff sim signoff/gopstimbias.toml trip --corner typ`, schematic with the reference extracted), seeds 8 and 24 stopped at 0.34 us while VDDA ramped through 1.1 V, and with Sparse in place of KLU seed 8 stopped at the same time point. The saved nodes of the stopped run show the adaptor's tail_s, the node between the always-on tail device and the cut switch, drifting from 0.3 V to -2.4 V between 0.18 and 0.27 us, though nothing in the circuit drives it below ground, and coming back up by 0.4 to 0.8 V a step just before the stop. The same node reached -3.2 V in the stopped fast run of seed 2, and it set the stress bench's 4.01 V VDS. It had only its two devices' femtofarad or so and no estimated wire load, like the guard's series stacks before. With 3 fF estimated wire loads on tail_s and tail_m both seeds ran to their end, with the same currents (40.51 and 39.87 uA), and seed 1's trip stayed at 91.87%. On this design, with the loads, the stress bench at fast gives 3.736 V as the largest VDS, now on a bridge device, and the trip at fast 90.875% with a DC gap of 0.037% (`signoff sim signoff/gopstimbias.toml stress trip --corner fast --samples 0`). The stops at comparator decisions at fast looked like another kind, since no node moves just before them and each KLU stop begins with a singular-matrix warning. But the same node had floated to -3.2 V earlier in those runs, and `make yield` on 8db827f, with the loads, completed all 40 trip runs and all 40 output runs at slow and at fast, seeds 2, 26 and 32 at fast included (doc/yield.md).

## Drift margin spent on the R2 ratio

The 16:128 redesign cut R2 from 23 to 20 segments to bring the current back to 5 uA, and current_drift went from 0.34% to 2.69, 2.70 and 2.79% at typ, slow and fast (drift bench, extracted reference). Each HBT unit carries a sixteenth of the branch current, so VBE is lower and falls faster with temperature, and the shorter R2 gave that CTAT part too large a share: the current fell by 4.5% from -20 to 85 C. R2 is now 26 segments and every segment 32.55 um long instead of 37.6 um, which raises the PTAT share and keeps the current near 5 uA. The drift is 0.49, 0.42 and 0.50%.

A first cut with 32.6 um segments left the loop bench at slow without an operating point: gmin stepping, source stepping and the transient fallback all failed with every node at NaN. The same extracted netlist with 32.4, 32.45, 32.5, 32.55, 32.65, 32.7 or 32.8 um converged to 4.5 uA and 60 deg, so the stop belongs to that one value and not to the circuit.

## Current spread over 1% after the drift re-centring (open)

On the re-centred reference the trip bench's 40 seeds at typ gave a code-10 spread of 1.035% sigma/mean against the 1% row, and 0.943% before (`signoff sim signoff/gopstimbias.toml trip --corner typ --samples 40 --at code=10`, reference extracted). The resistor shares hardly moved (0.075 and 0.059%). The cause is the PTAT share itself: the current's sensitivity to any error on dVBE, from the HBT area, the OTA offset or the branch sources, is the PTAT share over dVBE, and flat drift needs that share at about 0.43 instead of 0.37. A larger OTA pair and loads at unchanged W/L were tried in a scratch deck, but its operating points left the running state in many seeds, so the result says nothing yet. The row stays missed until the OTA or HBT term is made smaller. Later: with larger branch sources and bias copies the same bench gave 0.909% (below, and doc/mismatch_budget.md).

## Larger OTA loads cost the loop margin and the wake-up

A first cut against the spread grew the OTA loads Xld1/Xld2 to 288 um2 and the input pair to 720 um2 at unchanged W/L, and the branch and output sources to 225 um2. The loop bench at typ gave 32.8 degrees (`signoff sim signoff/gopstimbias.toml loop --corner typ`, reference extracted), the reference bench's current from 40 to 50 us was 1.69 to 2.90 uA at the three corners because it had not yet settled, and the wake-up bench gave no figure. In schematic loop decks the loads alone took the margin from 64 to 41 degrees, since their gate area brings the mirror pole at mir down towards the 0.32 MHz crossover. A second compensation capacitor of 2.4 pF brought the margin back to 52 to 54 degrees, but the wake-up at typ went from 4.9 to 9.3 us, the supply-step recovery from 1.9 to 4.1 us, and the drift bench at typ lost operating points to a false state near 86 uA out (116.6%). The trip bench's nominal current still rang at 8 us, inside its reference window, and read 38.33 against 39.66 uA. The loads and the compensation capacitor stay as they were.

## Loop-node area slows the wake-up

The trip bench averages the current from 6.5 to 11.5 us after pd falls, and on the earlier sizes its nominal run had settled by 6 us. On the extracted reference with the old pair, sources of 150 um2 left 39.54 uA at 8 us against 39.66 uA settled. A pair of 819 um2 with the same sources left 41.25 uA at 8 us and a window mean 0.4% high, since every gate added to the branch nodes, the gate line or the mirror node lengthens the start-up overshoot that the loop must recover. A pair of 500 um2 with those sources left 39.38 uA at 8 us and a window mean of 39.63 uA, and its 40 trip seeds at typ gave 0.769% sigma/mean, but it failed the drift bench (below).

## Loop bench operating point lost for some sizes

The loop bench's operating point failed at slow with the pair at w=60u l=12u, and at typ with sources of 150 um2 and the pair at w=64u l=12.8u. Gmin and source stepping failed, and the transient fallback landed near 18 uA with no phase margin. The same extracted netlists with the pair at 11.8, 11.9, 12.4 or 12.8 um converged, so like the 32.6 um segment this belongs to the value and not to the circuit. The sizes in the design converge at all three corners.

## Drift bench lost its cold points with the larger pair

With sources of 150 um2, the pair at 500 um2 and the bias copies at L = 36 um, the drift bench at fast gave 14.3% (`signoff sim signoff/gopstimbias.toml drift --corner fast`, reference extracted) and at typ 1.12%. Printing every point showed the cause: at -20 C the points that took the transient fallback read 42.94 and 37.62 uA at fast against 43.92 uA at 27 C, and 40.10 and 39.35 uA at typ against 39.66 uA, while every other point lay within 0.5%. The same frozen netlist at fast with the bias of the last commit still lost a -20 C point (26.6 uA), and with the pair at 9.6 or 10.4 um long it lost others, so the fallback stops short of the running state whenever the wake-up is slower, whichever point it is. With the pair back at 320 um2 and the sources kept, every -20 and -5 C point at fast lay within 0.05% of the 27 C current. The pair stays at 320 um2.
