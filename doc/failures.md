# Design failures

Each failure met while building gopstimbias, in the order it was met, with the run that showed it, its cause and its fix. "Schematic" means every block as its schematic, and "extracted reference" the schematic with the reference drawn and extracted. The solver and tolerance trials behind the trip bench's cost are in doc/ci_cost.md.

## Macro bench record ran to gigabytes

The first macro run at typ (schematic) passed 1 GB within 7 minutes, since every vector was saved at every step of a 165 us transient. The bench sets `.options interp` and keeps a 50 ns grid, which still sees a 1 us flag pulse.

## VDDL monitor slow on a slow supply ramp

On a 1 ms ramp with VDDL absent the first monitor released only at VDDA 1.8 V (typ) and 2.35 V (slow), and took 4.5 us at slow to see VDDL fall (scratch decks, schematic). Its sense node was fed through three long diodes. It is now fed through two, with a 40 fF cap_cmim for the flip charge, and ends in a latch that powers up in the VDDL-absent state.

## VDDL-loss run stopped at the reference power-down

Case c of the VDDL bench stopped with 'timestep too small' at 40.39 us in the area-1 HBT as the reference powered down, and the aborted run printed loss_na = 0. Each figure of the bench is now printed only if its run reached the end, and the case runs at first order (see "HBT stall at a control edge and at power-down").

## Phase switches on during the supply ramp

With VDDL 100 us late the electrode current read 1.5 to 2.0 nA at every corner (vddl bench, schematic) against 1 nA. The bridge's delay nodes start at 0 V, so both phase drivers were on for the first 3 us of the ramp. Both phase enables are now gated by pd_b, and the figure fell to 0.0022 nA at typ.

## Reference found its zero state in DC sweeps

The first reference's start-up switched off completely once running, so the drift sweeps landed in the zero state or near 18 uA and the loop bench found the gate line near ground (schematic). The start-up keeps a small hold current once running, which removes those states from the DC solutions.

## Start-up stalled on the 1 ms ramp

The 1 ms ramp of the startup bench stopped with 'timestep too small' near 1.1 V at typ and fast and in 2 of 20 seeds (schematic). The release inverter toggled while the supply crept up. A 216 fF cap_cmim on its output slows the release, and every run completes.

## HBT self-heating stalled the sweeps

The npn13G2 thermal node stalled the reference's DC sweeps at low current. The devices dissipate about 1 uW, so every reference HBT sets `selft=0`.

## Trip sample stalled at the phase switch-on

Code-0 seeds 2 and 38 of the trip bench at typ (schematic) stopped with 'timestep too small' a few ns into the 10 ns phase request edge. The configuration sets gmin=1e-11, and the trip bench raises the phase request from the start, so the switch-on and the wake-up are one event.

## Trip DC crossing read on the kicks

trip_dc_gap read 2.4, 1.9 and 3.2% at typ, slow and fast (schematic) while the flag tripped at 90.7 to 90.9%. The crossing was read from the instantaneous inputs, which every decision kicks. The inputs are now held still before each decision and averaged there, and a test with 20 mV kicks guards it.

## Comparator offset under mismatch

The first comparator tripped at 87.8 to 94.5% at code 10 over 5 seeds, up to 99.3% at code 0, and 3 of 10 runs gave no figure. Its tail was a plain switch to VDDA, so the latch's offset reached the input almost undivided. A long tail device of a few uA and larger devices helped, and the double-tail comparator below replaced it.

## Gate line kicked above VDDA at wake-up

At each wake-up the gate line rose to 3.79 V at typ, 0.49 V above VDDA, for about 1 us (macro bench, schematic). The Miller capacitor carried the first stage's lift onto it. The compensation capacitor now runs from the first-stage output to ground.

## Comparator kickback at slow

In the CI run of 7c4e6fd trip_dc_gap read 3.455% at slow against 1%. Each decision moved both inputs by about 55 mV, through the gate capacitance of 40 um² input devices whose source swung by volts. The double-tail comparator replaced it (below).

## Supply step collapsed the load current

A 300 mV VDDA step in 1 us moved the load current by 40.9% at typ (supply-step bench, schematic). The Miller capacitor ran from the gate line, which follows VDDA, to the ground-referred first-stage output. The capacitor now goes from that output to ground, and the departure fell to about 1%.

## Loop bench read the output diode as a loop

With the compensation moved, the loop bench read 36.7 degrees at 126 MHz at typ. The break between ota_out and gate turned the output diode into a transconductor inside the loop. The diode now has its gate on ota_out, and the bench reads 80 degrees at 0.26 MHz.

## HBT stall at a control edge and at power-down

The output bench at code 0 stopped 4.9 ns into the phase request edge in the area-1 HBT, at ff MOS with wcs passives, 2.8 V and -20 C (schematic of 2b97b22), and case c of the VDDL bench stopped just after pd rose at slow. Both branch nodes now carry about 100 fF of cap_cmim, and the VDDL bench runs case c at first order (maxord=1), which ran through every case tried. A lower abstol was tried for the project and dropped, since it made the macro bench 15% slower.

## Supply-step measurement repeated its first edge

measure/supply_step.py never returned on the test records, since each search restarted at the crossing it had just found. The search now starts at the sample after each crossing, and a test reads a two-edge record.

## Reference layout

These came up while drawing the reference (kit DRC and signoff's LVS).

- A `raise SystemExit` in a `klayout -zz -r` script exits with status 0, so a refused device table looked finished. The script raises an ordinary exception.
- A size function took metres for micrometres, and KLayout ran out of memory. It takes micrometres.
- 712 cont_drw_Offgrid errors. Every coordinate snaps to 5 nm and every PCell origin to 10 nm.
- NW.e1 and TM1.a. The well margin is 1 um and the capacitor's top-plate tab is 2 um wide and flush with the plate.
- The reference bench read 0 uA, because a `meas` named iref shadowed the node. The measures were renamed.
- The first resistor interleave put the R2 centroids off the centre. The script refuses any string whose centroid is off it.
- Magic's extraction drops the HBTs' selft=0. `make layout` puts the schematic's HBT parameters back (layout/hbt_parameters.py).

## Macro bench lost to a time reversal in d_cosim

Without the reference's wire loads, the macro bench at typ stopped with 'time reversal in Icarus Shim VPI' at about 7 us, when ngspice retried a rejected step. The sequencer's time precision is 1 ns, so a retry stays inside one Icarus step.

## Double-tail comparator

These came up while building the adaptor's double-tail comparator (trip bench and a comparator-only bench, schematic).

- The flag latch loaded the two latch outputs unequally, and the comparator showed 3.4 mV of hysteresis (trip_dc_gap 1.36% at typ). Identical buffer inverters with a NOR latch behind them brought it to 0.2 mV.
- A long tail device with its gate on the clock lifted the node below it 1 V above VDDA at every reset. The long device has its gate on ground and sits next to VDDA, with short switches below it.
- A w=1u l=6u tail gave about 20 uA and the integration nodes rose to 1.58 V before the latch acted. The tail is w=0.5u l=20u, about 3 uA.
- A 100 ns largest step stalled the trip bench at clock breakpoints after a 75 ns step, and the sparse solver took 24 of 40 s factorising at slow. The bench solves with KLU and, once its phase request was high from the start, ran with the 100 ns step.
- A relative tolerance of 1e-3 stopped the trip bench at comp_clk. The bench keeps 1e-4.

## Drift sweep held at zero by its own shunt

With the extracted reference, current_drift read 99.99% at fast. The bench's 1 TOhm shunt on every node drew more from the start-up's det node than its keeper gave and held the reference in its zero state. The shunt is 1000 TOhm.

## Macro bench slow at the slow corner

The macro bench took over 20 CPU-minutes at slow against 10 at typ, mostly in the sparse solver's factorisation. With KLU it took 428 s at slow and 443 s at typ, with the same figures. The macro, VDDL and stress benches solve with KLU.

## Trip bench by halving

The trip bench took about 100 s a run, since the load fell by 0.4% a comparator cycle. It now holds the load still at each decision and moves it by halving steps from 91%. On the way (typ, extracted reference):

- A first decision 450 ns after the load's 2 V swing read the inputs 1 to 2 mV off, and code-0 seed 2 gave no DC crossing. The first decision now comes 2 us after the swing.
- The servo took its share against a 1 us running mean while the measurement took the 5 us mean, and the two differed by 0.06 to 0.09%. The servo uses the measurement's window.
- The edge finder looped for ever when an interpolated crossing fell before its search start. It finds every edge in one pass.

## VDDL bench: first-order integration lost at reset

Case c stopped at fast 0.3 us after VDDL fell, although the deck set maxord=1 before it. The `reset` before the run had put the options back. The option now comes after the reset, and the bench at fast went from 359 to 88 s.

## Model block runs lost the reference at slow

The model bench's block deck printed no reference current at -20 and 85 C at slow, and ngspice reported a singular matrix at the bridge's gate-driver nodes. The bridge left the block runs, and the reference points came from one nested sweep.

## Model parameter file refused by Icarus

The model stopped at the parameter file's comment line with 'unknown parameter #', and a `case` on a string failed in Icarus 13. The model reads each line with `$fgets` and `$sscanf`, skips comments and compares names with `==`.

## comp_clk stayed high after enable fell

The sequencer bench found comp_clk high until the next rising clk edge after enable fell while clk was low, so the comparator evaluated in power-down. comp_clk is also gated by awake and falls with pd.

## Phase B one cycle short in the therapy train

The first therapy run gave cathodic charge 0.2% below anodic (19.69 against 19.73 nC). Its controller raised the B request on the cycle it dropped A, and the sequencer, which never lets both phases on, started B a cycle late. The train leaves one idle cycle between phases, and the datasheet states the rule.

## Therapy charge halved by repeated instants

The therapy measurement read 9.86 nC a phase, half the true figure, since np.interp at an instant written twice can return either value. The charge is the trapezoid over the record's own rows, exact for a stepwise current.

## Flow's latch gives no setup slack in OpenSTA

OpenSTA reports the clock-gate latch, which always borrows, with a slack of exactly zero. flow/final_timing.tcl counts that latch by the time it can still borrow and every other endpoint by its plain slack.

## CI over its CPU budget on a slow day

The clean-clone CI run of d989e78 took 127.6 CPU-minutes against 97.9 for 177f29c, with the same benches and figures, because the machine was slower. The VDDL bench's absent and late cases became one run, the trip search lost its seventh decision and the macro transient went from 165 to 140 us (doc/ci_cost.md).

## Phase guard too short

The guard's first charge stack gave 10.9 nA and 1.07 ms at typ (guard bench, schematic), too near the 1 ms floor. Doubling every length gave 2.01 ms at typ and 1.82 ms at slow.

## Solver stopped at the guard's expiry

The clock-free guard bench stopped at the expiry at every corner, with every step limit and solver tried, since no source edge marks it. The guard bench alone sets `trtol=1`, so the solver shortens its steps ahead of the expiry.

## Guard figures voided on the planted fault

With the planted guard fault the `.meas` for the current's fall found nothing and signoff voided both figures. The bench searches the vectors instead and prints the run's length, so the fault fails both rows.

## Model's guard run on the blocks alone

A guard deck on the blocks alone stopped at the fast corner's request edge and took over 12 CPU-minutes with KLU. The model bench runs the guard bench's deck on the whole macro, about 30 s a corner.

## Current spread redesign left the DC benches without a solution

The 16:128 reference for the current spread (doc/mismatch_budget.md) first broke three DC benches. The loop bench found the zero state, since gmin across 16 detector HBTs outweighed the start-up keeper, and an always-on hold source replaced the keeper. The drift bench's DC sweep carried states that no operating point gives, so it takes a fresh operating point at each point of an 8 by 3 grid. The model bench's block runs became wake-up transients. The same redesign moved the drift from 0.3 to 2.7%, since R2 went from 23 to 20 segments (see "Drift margin spent on R2").

## Guard's series stacks rang in the solver

The CI run of 51fba40 lost 11 of 80 trip runs at typ and the VDDL bench to 'timestep too small' once the guard was in. Replaying a stopped deck showed the internal nodes of the guard's series stacks jumping by up to 1.2 V a step with only femtofarads on them. Each stack is now one long device, and 19 of the 20 stopped decks ran to their end.

## Model block runs found no operating point with the 16:128 reference

The model bench's block deck found no operating point, and the transient fallback returned every node near ground. Every block run is now a transient that wakes the blocks up from zero supplies.

## Reference fits at one temperature

The block deck's three temperature runs gave the same currents, because `reset` put the deck's options back after the temperature was set. The temperature is set after the reset.

## Trip stops at slow and fast

Over 40 seeds at slow and fast, 2 to 4 trip runs stopped with 'timestep too small' at the VDDA ramp, the pd release or a comparator decision, naming an HBT of the reference (`make yield` and screens on 38705ef). An absolute current tolerance of 1e-13 A ran the five stopped decks of one screen through, and the trip and output benches keep it, but other options only moved the stops to other seeds (doc/ci_cost.md lists the trials). The cause was the adaptor's tail stack node (below).

## Adaptor tail stack floated at power-up

Typ seeds 8 and 24 of a trip screen stopped at 0.34 us in the VDDA ramp. The saved nodes show the adaptor's tail_s drifting to -2.4 V with nothing driving it, since it had only its devices' femtofarad. 3 fF estimated wire loads on tail_s and tail_m ran both seeds through, and `make yield` on 8db827f completed all 80 trip and 80 output runs at slow and fast. The stress bench's 4.01 V VDS, set by the same node, fell to 3.736 V.

## One wake-up for both trip codes cost nearly as much as two runs

The trip bench that searches code 10 and then code 0 in one run took 26,836 solver iterations and 92.2 CPU-seconds at typ, against 13,696 and 50.8 s for the one-search run of 2dcb9dc (`/usr/bin/time -v signoff sim signoff/gopstimbias.toml trip --corner typ --samples 0`, side by side). The wake-up that the second search no longer needs took only 2,760 iterations, while the phase end, code change and phase start between the searches take 3,100 and the twelve comparator cycles 16,900. Returning the load's series voltage while phase A is off saved 450.

## Drift margin spent on R2 (not merged)

The 16:128 redesign cut R2 from 23 to 20 segments, and current_drift went from 0.34% to 2.69, 2.70 and 2.79% at typ, slow and fast (drift bench, extracted reference). The CTAT part had too large a share, and the current fell by 4.5% from -20 to 85 C. In a trial, R2 strings of 26 segments with every segment 32.55 um long raise the PTAT share and give 0.45 to 0.50%. It is not in the design, for the spread below. The trial's sizes are given here and below so that it can be drawn again.

## Current spread at its limit after the drift re-centring

On the re-centred reference the trip bench's 40 seeds at typ gave a code-10 spread of 1.035% sigma/mean against 1% (0.943% before). Flat drift needs a PTAT share of about 0.43 in place of 0.37, and every error on dVBE (HBT area, OTA offset, branch sources) moves the current in proportion to that share. Branch and output sources of 150 um2, an eight-unit VBP diode and longer bias copies gave 0.909% on the extracted netlist with its dummies and 1.010% in the clean-clone CI run of fd3ad82, whose extracted reference had left out its dummies and so drew every seed afresh (seeds moved by up to 2.6%). Two draws put the true spread near 0.95%, too close to the row to land. The HBT term (about 0.58%) or the OTA term must come down first.

## Bias copy node above VDDA at wake-up

In the same CI run of fd3ad82 the stress bench at fast read 5.42 V |VDS| on the bias block's Xn2, whose drain node n2 between Xnc2 and Xn2 rose from 0 to 5.4 V during the wake-up and back within 0.2 us. The doubled VBP copy (Xnc2 w=64u, Xn2 w=96u l=36u) brought it, and the earlier copy keeps the stress figures at 3.71 to 3.74 V. It stays with the trial.

## Loop bench without an operating point at one segment length

With 32.6 um segments the loop bench at slow found no operating point, every node at NaN. The same netlist with 32.4 to 32.8 um in other steps converged to 4.5 uA and 60 degrees, so the stop belongs to that one value.

## Larger OTA loads cost the loop margin and the wake-up

OTA loads of 288 um2 and a pair of 720 um2 at unchanged W/L took the loop to 32.8 degrees at typ (loop bench, re-centred reference), since their gate area brings the mirror pole towards the 0.32 MHz crossover. A second 2.4 pF compensation capacitor gave 52 to 54 degrees, but the wake-up went from 4.9 to 9.3 us and the drift bench lost points to a false state.

## Larger OTA pair lost the drift bench's cold points

With the pair at 500 um2 the 40 trip seeds gave 0.769%, but the drift bench read 14.3% at fast and 1.12% at typ. Its operating points at -20 C that take ngspice's transient fallback stopped short of the running state, since every gate added to the loop nodes lengthens the start-up overshoot. With the pair back at 320 um2 every cold point lay within 0.05%.

## Loop bench operating point lost for some pair sizes

The loop bench's operating point failed for pair lengths of 12 and 12.8 um at one corner each and converged at 11.8 to 12.4 um, so it belongs to the value.

## Stress read on a 10 ns grid

The stress bench interpolated every node onto its 10 ns output grid (`.options interp` and `linearize`), so the bridge's phase-switch enables, which fall to about -0.6 V for about a nanosecond at each phase end, fell between its points, and the rows read 3.71 to 3.74 V at fast (the same bench of 77de2e2, run again beside the new one). The bench now writes every time point that the simulator takes, and the rows read 4.20 V (stress bench at fast on 055c26d). Its raw file is 314 MB.

## VDDL absent described as power-down

The documents said that the VDDL monitor forces power-down whenever VDDL is missing. It holds pd_h at VDDA and the electrodes grounded, but seven shifters have their hold input on vss, so their set nodes float and VDDA draws far more than the power-down current. The vddl bench reads only the electrode current. The documents now say that VDDL must stay up whenever VDDA is.
