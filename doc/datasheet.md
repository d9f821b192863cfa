# gopstimbias datasheet

gopstimbias is the stimulus-current reference and bias macro of an implantable closed-loop seizure-suppression chip in IHP SG13G2. It drives a programmable biphasic current of 20 + 2·code uA into an electrode pair of 10 to 30 kOhm, from an analog supply of 2.8 to 3.6 V over -20 to 85 C, with no trim. It powers down between seizure-triggered bursts and wakes in a few microseconds. A current-mode adaptor compares the delivered current with a 91% replica of the programmed current and raises FLAG when the chip's supply generator must give more voltage.

The current comes from a summing reference (dVBE/R plus VBE/R on npn13G2 and rppd, held by a two-stage OTA), is mirrored by a cascoded bias block into a wide-swing cascode PMOS array of 25 units of 2 uA, and is steered to the electrodes by an H-bridge that grounds both electrodes and dumps the array current into the return leg between phases. The return leg runs through a 5 kOhm rppd sense resistor, which a static-current-free clocked comparator compares with a 1/11 replica of the array in ten times that resistance. A synthesised sequencer on the 1.2 V logic supply counts the wake-up, checks the flag and passes the phase requests.

## Block diagram

```
          VDDA 2.8-3.6 V                                           VDDL 1.2 V
              |                                                        |
  reference --IREF 5 uA--> bias --VBP, VBC--> output_array --OUT--> h_bridge --E1, E2--> electrodes
  (dVBE/R + VBE/R,            |                                |        |                 10-30 kOhm
   two-stage OTA, start-up)   +--VBP, VBC--> adaptor            |       RET
                                             1/11 replica, Rrep |        |
                                             Rsense <-----------+--------+
                                             latch comparator --FLAG-->
  level_up x8 (pd, phase_a, phase_b, comp_clk, code[3:0])   level_down (flag, phase_on)   vddl_monitor
                  ^                                              |
                  +------ sequencer (rtl/sequencer.sv) <---------+
                          clk, rst_n, enable, phase requests, code_in  --> ready, flag_out
```

## Design notes

The reference is a Banba summing reference. Each branch carries dVBE/R1 + VBE/R2 on npn13G2 unit devices, 16 in the area-1 branch and 128 in the area-8 branch, a ratio of 8, since the kit gives every instance its own emitter-area error whatever its size. R1 is 3 and each R2 20 segments of one rppd unit (w=1u l=37.6u, about 9.8 kOhm). That mix leaves about 37% of the current in the PTAT part, a little short of the 43% that a flat current needs, so the code-10 current falls by about 4.5% from -20 to 85 C and current_drift reads up to 2.8% against its 5% limit. A re-centred mix (26-segment R2 strings of 32.55 um) gave 0.45 to 0.50% but is not in the design, since the larger PTAT share also raises the current's spread over mismatch to the edge of its 1% row (doc/design_review.rst, row 34).

The reference's OTA is a two-stage OTA whose 3 pF compensation capacitor runs from the first-stage output to ground, with the dominant pole there. A Miller capacitor between that ground-referred node and the gate line, which follows VDDA, carried every VDDA step into the loop and moved the load current by 41% for a 300 mV step, while the supply generator steps VDDA in normal operation (doc/design_review.rst, faults 12 and 19).

The adaptor's comparator is a double-tail dynamic comparator. A PMOS pair of 200 um2 a device integrates onto two nodes reset to ground, and these drive NMOS feet under a latch precharged to VDDA. A NAND of the latch outputs cuts the pair's tail once it has decided, so neither the pair nor the latch draws static current and the kick on the inputs stays common-mode. The sense and replica inputs see matched 50 kOhm and 2 pF.

The reference is drawn by layout/reference.py, 273 by 251 um. The 144 branch HBTs sit in one 14 by 14 array with shorted dummies in its free places and the detector's 16 units beside it. The three resistor strings are interleaved in one row of 47 unit segments with their centroids together and two dummies at each end, and the OTA pair, the branch and output sources (100 um2 each) and the first-stage loads are in common centroid. Every bench of the macro simulates the netlist that Magic extracts from it (capacitance only), with the schematic's selft=0 put back on the HBTs (layout/hbt_parameters.py). Antenna and density rules are not run on it.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | | analog supply, 2.8 to 3.6 V |
| vddl | supply | | logic and level-shifter input supply, 1.08 to 1.32 V whenever VDDA is up, power-down included |
| vss | supply | | the one ground of the macro |
| e1, e2 | inout | VDDA | electrodes; grounded in power-down and between phases |
| clk | input | VDDL | 1 MHz clock of the sequencer and the comparator |
| rst_n | input | VDDL | asynchronous reset of the sequencer, active low |
| enable | input | VDDL | wake request, synchronous to clk; low powers the macro down at once |
| phase_a_req, phase_b_req | input | VDDL | anodic (E1 to E2) and cathodic (E2 to E1) phase requests, synchronous to clk |
| code_in[3:0] | input | VDDL | amplitude code, sampled on the clock edge that sees enable high |
| ready | output | VDDL | current settled and checked, phase requests obeyed |
| flag_out | output | VDDL | delivered current below 91% of the programmed current, through a two-stage synchroniser, asserted only while a phase is on in the bridge |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 2.8 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| electrode load | 10 | 20 | 30 | kOhm |
| clk | | 1 | | MHz |
| code | 0 | 10 | 15 | |

## Electrical characteristics

Every figure below comes from the CI run of commit 87f863d on a clean clone (`.ci/run`, which runs `signoff run signoff/gopstimbias.toml` and `signoff run signoff/reference.toml`), unless its row names another run. The source is the transistor netlist with the reference core extracted from its layout (capacitance only) and every other block as its schematic with estimated wire loads, written "extracted reference" below, except where the row says model or logic. Minimum and maximum are taken over the corners typ (tt, 3.3 V, 27 C), slow (ss with wcs passives and HBT, 2.8 V, -20 C) and fast (ff with bcs, 3.6 V, 85 C), and over the mismatch seeds where the row names them, and typ is the typical corner's figure. No trim is applied anywhere. Rows that name `make curves` come from its run on commit 4977649.

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| output current | code 10, phase A, 20 kOhm | 37.22 | 40.02 | 43.11 | uA | 34 to 46 | output bench, extracted reference |
| current at code 0 | 20 kOhm | 18.61 | 20.01 | 21.55 | uA | | make curves (4977649), extracted reference |
| current at code 15 | 20 kOhm | 46.53 | 50.02 | 53.88 | uA | | make curves (4977649), extracted reference |
| drift | -20 to 85 C and 2.8 to 3.6 V (8 by 3 grid), against 27 C and 3.3 V | 2.693 | 2.693 | 2.785 | % | at most 5 | drift bench, extracted reference |
| compliance | code 10, 2.8 V, 30 against 10 kOhm | 0.00105 | 0.00108 | 0.00118 | % | at most 3 | compliance bench, extracted reference |
| compliance knee | code 10, 2.8 V, 1% below the 10 kOhm current | 2.254 | 2.295 | 2.324 | V load | | make curves (4977649), extracted reference |
| wake-up | pd release to within 2% of final | 4.74 | 4.88 | 5.51 | us | at most 25 | wakeup bench, extracted reference |
| start-up, 1 us VDDA ramp | from VDDA at 2.8 V | 4.21 | 4.31 | 4.88 | us | at most 25 | startup bench, extracted reference |
| start-up, 1 ms VDDA ramp | from VDDA at 2.8 V | 0 | 0 | 0 | us | at most 25 | startup bench, extracted reference |
| adaptor trip | code 10, share of the delivered current, mismatch off | 90.875 | 90.878 | 90.878 | % | 85 to 97 | trip bench, extracted reference |
| adaptor trip, 40 seeds | code 10, typ, sigma 0.43% | 90.12 | | 92.12 | % | 85 to 97 | trip bench, extracted reference |
| adaptor trip, 40 seeds | code 0, typ, sigma 0.69%, the same runs after a code change between phases | 89.62 | | 92.88 | % | 85 to 97, sigma at most 1.4 | trip bench, extracted reference |
| current before the trip search, 40 seeds | code 10, typ, sigma/mean 0.94% | 39.16 | | 40.59 | uA | 34 to 46, sigma/mean at most 1% | trip bench, extracted reference |
| trip against the inputs' DC crossing | code 10, mismatch off | 0.037 | 0.037 | 0.046 | % | at most 1 | trip bench, extracted reference |
| phase current error | one 50 us biphasic pulse, against 40 uA | 0.041 | 0.041 | 7.77 | % | at most 15 | macro bench with the sequencer, extracted reference |
| charge balance | anodic against cathodic phase | 0.00015 | 0.00023 | 0.00066 | % | at most 1 (stretch) | macro bench, extracted reference |
| flag pulses in a phase | | 0 | 0 | 0 | | 0 | macro bench, extracted reference |
| active power | typ, less the delivered current | | 135.7 | | uW | at most 230 | macro bench, extracted reference |
| power-down current | VDDA supply | 1.55 | 4.72 | 19.9 | nA | at most 100 at fast | powerdown bench, extracted reference |
| reference loop phase margin | | 57.5 | 57.8 | 57.8 | deg | at least 45 | loop bench, extracted reference |
| reference current | reference alone | 4.65 | 5.00 | 5.39 | uA | 4.25 to 5.75 | signoff/reference.toml, extracted |
| supply step, departure | 300 mV in 1 us, down and up, code 10, phase A | 2.91 | 3.31 | 3.65 | % | at most 10 | supply_step bench, extracted reference |
| supply step, recovery to 1% | same | 1.88 | 1.92 | 1.99 | us | at most 5 | supply_step bench, extracted reference |
| model against transistors | code 10, 20 kOhm | 0.00013 | 0.0017 | 0.0087 | % | at most 2 | model bench, model and extracted reference |
| electrode current, VDDL absent | VDDA ramp | | 5.5e-7 | | nA | at most 1 | vddl bench, extracted reference (largest of the corners) |
| electrode current, VDDL 100 us late | VDDA ramp | | 0.0072 | | nA | at most 1 | vddl bench, extracted reference (largest of the corners) |
| VDDL lost in phase A, to under 1 nA | | | 0.076 | | us | at most 5 | vddl bench, extracted reference (largest of the corners) |

With VDDL absent the electrodes stay grounded, but the level shifters' inputs float and the VDDA current fails the power-down limit by far.

## Sequencer timing

The sequencer is reset to power-down. The clock edge that sees enable high samples code_in and releases pd. The sequencer then counts 30 cycles while the bridge dumps the array current into the return leg, and ready rises once two flag samples through the synchroniser are clear, on the 32nd rising edge after the wake edge when the flag is clear from the start. With ready high, each phase request passes on the next rising edge of clk, one cycle late, and the two phases are never on together. A phase therefore lasts exactly as many cycles as its request.

The controller must leave at least one idle cycle between the two phases of a pulse. A B request raised on the cycle that A is dropped starts a cycle late and ends on time, so phase B loses one cycle (0.2% of the charge of a 500 us phase). enable and the phase requests are synchronous to clk and hold each level for at least one clock period. enable low powers the macro down in the same instant, and rst_n low does the same asynchronously. comp_clk, the comparator's clock inside the macro, is the inverted clk while the macro is awake, so the comparator decides half a cycle away from every bridge change.

| figure | value | limit | source |
|---|---|---|---|
| sequencer bench failures | 0 | 0 | sequencer bench around the model, Icarus |
| outputs unknown after reset | 0 | 0 | reset test with every input unknown, Icarus |
| route violations | 0 | 0 | stock OpenROAD flow, ihp-sg13g2, slow and fast corners |
| worst setup slack | 299.7 ns | at least 0 | same, 1 MHz, 5% derate |
| worst hold slack | 0.119 ns | at least 0 | same |

The clock-gate latch that makes comp_clk borrows time on every cycle, since its enable starts on the edge that opens it, and OpenSTA reports a borrowing latch with a slack of zero. The setup figure counts that latch by the time that it can still borrow before it closes, and every other endpoint by its plain slack.

## Phase guard

A phase lasts as long as its request, so a stopped clock or a stuck request would hold the current in the tissue. The bridge therefore carries a guard of its own that needs no clock. A copy of the array's gate line VBP (one PMOS of the array finger's 0.5 um width and 160 um length, about 5 nA) charges a 5 pF cap_cmim while either phase request is on at the bridge, and a switch empties it whenever both requests are off or the macro is powered down. Once the timer is about 0.15 V below VBP the guard takes the place of pd_b in the request gates, so the bridge goes idle as it does between phases (dump closed, electrodes grounded, phase switches open) and stays idle until both requests have fallen. Because the timer resets on the raw requests and not the guarded ones, an expired phase does not restart. The bridge draws 147, 135 and 160 nA from VDDA while awake at typ, slow and fast, the guard included (scratch runs of the guard bench's deck for 200 us with an ammeter on the bridge's supply, extracted reference), and nothing flows in the guard in power-down, where VBP sits at VDDA. A 1 us interphase gap is enough to empty the timer.

| figure | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| guard time, phase A held, clock stopped | 1.797 | 2.037 | 2.037 | ms | 1 to 4 | guard bench, extracted reference |
| electrode current once the guard has acted | | 9.0e-12 | | nA | at most 1 | guard bench (largest of the corners) |

The guard time is at least three times the therapy's 0.5 ms phase, and a normal phase is untouched (the macro bench's phase error, charge balance and flag pulses). The model carries the guard with the time that its bench measures at the corner (guard_time_us), and the sequencer bench runs a stuck request with the clock running for 5 ms and a clock stopped in mid-phase on it.

## Supply generator

flag_out tells the chip's supply generator that the delivered current is short. It is the synchronised flag gated by phase_on, the bridge's own phase state brought back through two down-shifters, and by the sequencer's awake state, so flag_out is low in power-down, during the settling count and the flag check, between phases and once the guard has ended a phase, and it falls without a clock edge. The sequencer's ready check reads the flag before that gate. The flag is decided at each falling clock edge.

The flag clears at 91% of the programmed current, so a generator that stops at the first clear sample leaves the current anywhere between 91 and 100%. The generator should therefore follow this rule. It starts from the lowest supply and looks at flag_out once every few clock cycles (a decision, the shifter and the synchroniser take four). It raises VDDA by one step while flag_out is high, takes one more step after the first clear sample, and never goes above 3.6 V. A flag still set at 3.6 V means that the load is out of compliance at that code.

`make closed-loop` runs this generator (100 mV steps from 2.8 V, a sample every 5 cycles) around the model and the sequencer, with the model's parameters at typ, for one long phase A at each load from 10 to 90 kOhm. It also searches the largest load that each code drives at 3.6 V. Inside 10 to 30 kOhm the flag never sets at 2.8 V. Beyond the knee the rule leaves the current at 93.6 to 96.4% of its 10 kOhm value while VDDA can still rise, and at the ceiling it falls to the 91% trip, past which the flag stays set (code 10 at 90 kOhm, 89.0%).

| code | largest load within 3% at 3.6 V (kOhm) | largest load with the flag clear at 3.6 V (kOhm) |
|---|---|---|
| 0 | 166.6 | 180.4 |
| 1 | 151.0 | 163.5 |
| 2 | 138.0 | 149.5 |
| 3 | 127.0 | 137.6 |
| 4 | 117.6 | 127.4 |
| 5 | 109.4 | 118.6 |
| 6 | 102.3 | 110.9 |
| 7 | 95.9 | 104.1 |
| 8 | 90.3 | 98.0 |
| 9 | 85.3 | 92.6 |
| 10 | 80.8 | 87.7 |
| 11 | 76.7 | 83.3 |
| 12 | 73.0 | 79.3 |
| 13 | 69.6 | 75.6 |
| 14 | 66.5 | 72.3 |
| 15 | 63.6 | 69.2 |

![closed loop on the model](closed_loop.png)

These figures are the model's, at typ, from `make closed-loop` with the parameters of model/params/typ.txt (commit 38705ef). The model's array needs 0.32 V of headroom at typ where the hand estimate (3.6 V - I x 5 kOhm - 0.1 V - 0.5 V) / I allows 0.5 V, so they lie about 15% above that estimate, which gives 70 kOhm at 40 uA and 55 kOhm at 50 uA. A system design should use the hand estimate, which also covers the slow corner.

## Curves

The curves were drawn by `make curves` (datasheet/draw.py) at the three corners with the reference extracted, on commit 4977649; its drift sweep takes an operating point at each temperature and supply, as the drift bench does. The therapy train is the model, drawn by `make therapy` on ed51dc4, and the layout picture of the present reference comes from `make layout-png`.

| | |
|---|---|
| ![current against code](current_vs_code.png) | ![current against temperature and VDDA](current_drift.png) |
| ![compliance](compliance.png) | ![wake-up](wakeup.png) |
| ![adaptor trip search](trip.png) | ![supply step](supply_step.png) |
| ![therapy train on the model](therapy_train.png) | ![reference layout](reference_layout.png) |

Current against code rises in equal steps of 1.861, 2.001 and 2.155 uA at slow, typ and fast, and departs from 20 + 2·code by up to 7.8% at fast, the untrimmed spread of the rppd sheet resistance. Against temperature the current falls almost linearly, from +1.9% at -20 C to -2.7% at 85 C against its value at 27 C, and against VDDA it moves by less than 0.1%. The supply curve is not monotonic in its last digits: most of its operating points converged only through ngspice's transient fallback, which leaves about 0.03% of scatter. The compliance knee lies at 53 to 63 kOhm at 2.8 V, well beyond the 30 kOhm load. At wake-up the dumped current peaks at 217 to 231% of its final value before it settles, which happens before any phase can start (the earlier design peaked at 106 to 123%). The trip plot shows the bench's search by halving at typ, the supply-step plot the load current through the 300 mV steps, and the therapy plot the 200 pulses of `make therapy` with the first one enlarged.

## Therapy train

`make therapy` runs the model, with the sequencer driving it, through 200 biphasic pulses of 500 us phases at a 2.5 ms period (0.5 s), code 10 into 20 kOhm at 3.3 V and 27 C, with the model's parameters from the model bench at typ (model/params/typ.txt, written by `make model-params`). On commit ed51dc4 it gave 20.0085 nC in every phase, a largest charge mismatch below 1e-11%, no flag events and a run of 1.7 s of wall time. The model's stepwise current makes the two charges equal by construction, so the train checks the sequencing (phase lengths, the interphase gap, no overlap), and the charge balance of the circuit is the macro bench's row above.

## Real-number model

model/gopstimbias_model.sv reads like its equations. The current at a code is the straight line through the array's currents at codes 0 and 15 into the sense resistor, scaled by the reference current's dependence on temperature (a parabola through -20, 32.5 and 85 C) and on VDDA (a straight line through 2.8 and 3.6 V), lowered by the array's output conductance and cut by a square-law knee below its saturation headroom. The delivered current solves the load line through the load, the sense resistor and the switches. It wakes as a delayed first-order step from pd release, and FLAG is decided on each rising edge of comp_clk by comparing the return-leg current with the replica's share of the programmed current. The model bench (measure/model.py) fits every parameter from block runs at the corner being judged and compares the model with the output bench's macro run at code 10 into 20 kOhm, a point that no fit uses. The model leaves out the wake-up overshoot of the dumped current, the comparator's own offset (the trip's gap to the DC crossing, at most 0.048%) and any noise.

## Device stress

The stress bench runs a wake-up and both phase edges at code 15 into 30 kOhm at fast (3.6 V, 85 C) and prints the largest terminal voltages of any MOS device over every time point that the simulator takes. They are 4.20 V |VGS|, 4.20 V |VGD| and 4.20 V |VDS| (`signoff sim signoff/gopstimbias.toml stress --corner fast` on commit 055c26d and the CI run of 981fe15, extracted reference), against the 3.3 V rating of the process and the 3.6 V at which the kit's IO cells use the same devices. All three arise at the bridge's phase-switch enables a_sw_n and b_sw_n. When a phase ends, the enable is held low only by one 0.5 um NMOS of its stack while the electrode grounds and the dump switch pull the electrodes and the array output down from about 1.9 V, and the 20 um top switch that it drives couples that fall onto it. The enable is pulled about 0.6 V below ground for about a nanosecond (-0.597 V after phase A, -0.604 V after phase B), until the drain junction of its NMOS stack conducts. That puts 4.20 V between gate and source of the enable drivers Xa_sw_p and Xb_sw_p and across drain and source of Xa_sw_n_p3 and Xb_sw_n_p3. Devices that hold the full supply for long times use the rated lengths. These rows are stretch rows and stay open (signoff/pending).

## Not verified

- Noise. ngspice has no periodic noise analysis, its devices are silent in transient, and no .noise estimate of the clocked comparator was made.
- Mismatch at the slow and fast corners in CI. CI runs the 40 seeds at typ only. `make yield` on 8db827f ran the output and trip benches over 40 seeds at slow and fast outside CI (doc/yield.md): every run completed, every seed lies inside 34 to 46 uA and 85 to 97%, and the current spread is 0.90% at slow and 1.02% at fast. It ran the one-search trip bench, so it has no code-0 trip at slow and fast, and it was not run again with the bench that searches both codes.
- The model's compliance knee and output conductance against a DC sweep. They come from a 30 us ramp of the load voltage, whose charging current biases them: a 10 us ramp gave 3.8e-5/V and 0.365 V against 2.3e-5/V and 0.325 V at typ, and the compliance bench's droop implies about 1.3e-5/V.
- The trip bench at the crossings of process, passives, supply and temperature (doc/crossings.md ran every other short bench there, with the first comparator).
- The VDDA collapse and return with a phase held is recorded but not bounded: the current peaks at 1.6 to 1.8 times its value on the way up (`make vdda-return`, doc/design_review.rst row 35).
- A supply step from the flagged state, with the array out of compliance.
- An enable pulse shorter than one clock period, and a direct A-to-B handover on the transistors.
- Antenna and density rules of the reference layout, and any layout of the other blocks, which are simulated as schematics with estimated wire loads.
- DRC and LVS of the sequencer's routed layout, and an equivalence check of its netlist.
- Electrode models other than a resistor (no double-layer capacitance).
- Ageing and the long-term stress of devices above their 3.3 V rating.
