# gopstimbias

gopstimbias is the stimulus-current reference and bias macro of an implantable closed-loop seizure-suppression chip in IHP SG13G2. It drives a biphasic current of 20 + 2·code uA (40 uA at code 10) into an electrode pair of 10 to 30 kOhm from an analog supply of 2.8 to 3.6 V, powers down between bursts and wakes without trim. A current-mode adaptor compares the delivered current with a 91% replica of the programmed one and raises FLAG when the chip's supply generator must give more voltage. The adaptor follows the current-mode adaptor of "Implantable Stimulator for Epileptic Seizure Suppression With Loading Impedance Adaptability" (section II.B) and of the thesis on bi-phase stimulus drivers with adaptive loading (section 4.2), moved from a high-voltage process to a 3.3 V one.

Every analog device is a kit device (sg13_hv MOS, npn13G2, rppd, cap_cmim). The sequencer is SystemVerilog on its own 1.2 V supply.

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

| block | file | function |
|---|---|---|
| reference | ip/reference.spice, layout/reference.py | summing reference on 16 and 128 HBT units, two-stage OTA, start-up and power-down, 5 uA out; drawn in KLayout |
| bias | ip/bias.spice | cascoded mirror making the array's gate voltages VBP and VBC |
| output_array | ip/output_array.spice | 25 wide-swing cascode units of 2 uA in groups of 10, 1, 2, 4 and 8 |
| h_bridge | ip/h_bridge.spice | phase switches, electrode grounds, the dump switch and a clock-free phase guard |
| adaptor | ip/adaptor.spice | Rsense, 1/11 replica into 10 x Rsense, double-tail clocked comparator, flag latch |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDL to VDDA shifters, flag and phase state back to VDDL |
| vddl_monitor | ip/vddl_monitor.spice | forces power-down whenever VDDL is missing |
| gopstimbias | ip/gopstimbias.spice | analog top with estimated wire loads between the blocks |
| sequencer | rtl/sequencer.sv | wake-up count, flag check, ready, phase timing, comparator clock gate, flag_out gated by the phase state |

## Results

| row | figure | limit | typ | slow | fast | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| output_current | output.iout_ua | min 34, max 46 | 40.02 | 37.22 | 43.11 | uA | extracted reference | met |
| current_drift | drift.drift_pct | max 5 | 2.693 | 2.697 | 2.785 | % | extracted reference | met |
| compliance | compliance.droop_pct at vdd=2.8 | max 3 | 0.001075 | 0.001048 | 0.001184 | % | extracted reference | met |
| wakeup_time | wakeup.settle_us | max 25 | 4.877 | 5.509 | 4.743 | us | extracted reference | met |
| startup_fast_ramp | startup.fast_ramp_us | max 25 | 4.313 | 4.879 | 4.214 | us | extracted reference | met |
| startup_slow_ramp | startup.slow_ramp_us | max 25 | 0 | 0 | 0 | us | extracted reference | met |
| powerdown_current | powerdown.idd_na | max 100 | 4.724 | 1.547 | 19.92 | nA | extracted reference | met |
| adaptor_trip | trip.trip_pct | min 85, max 97 | 90.87 | 90.88 | 90.87 | % | extracted reference | met |
| adaptor_trip_mismatch | trip.trip_pct | min 85, max 97 | 40 seeds: 90.12 to 92.12, sigma 0.437 |  |  | % | extracted reference | met |
| function_typ | macro.phase_error_pct | max 15 | 0.04072 |  |  | % | extracted reference | met |
| function | macro.phase_error_pct | max 15 | 0.04072 | 6.946 | 7.766 | % | extracted reference | met |
| active_power | macro.active_uw | max 230 | 135.7 |  |  | uW | extracted reference | met |
| charge_balance | macro.charge_mismatch_pct | max 1, stretch | 0.0002301 | 0.0006605 | 0.0001497 | % | extracted reference | met (stretch) |
| reference_loop_stability | loop.phase_margin_deg | min 45 | 57.75 | 57.52 | 57.75 | deg | extracted reference | met |
| model_agreement | model.error_pct | max 2 | 0.001679 | 0.0001263 | 0.008662 | % | model against extracted reference | met |
| sequencer_bench | sequencer.failures | max 0 | 0 |  |  |  | logic (Icarus, around the model) | met |
| sequencer_reset | sequencer.unknown_outputs | max 0 | 0 |  |  |  | logic (Icarus) | met |
| sequencer_routing | flow.route_violations | max 0 | 0 |  |  |  | logic (OpenROAD, slow and fast) | met |
| sequencer_setup_slack | flow.setup_slack_ns | min 0 | 299.7 |  |  | ns | logic (OpenROAD, slow and fast) | met |
| sequencer_hold_slack | flow.hold_slack_ns | min 0 | 0.119 |  |  | ns | logic (OpenROAD, slow and fast) | met |
| flag_pulses | macro.flag_pulses | max 0 | 0 | 0 | 0 |  | extracted reference | met |
| vddl_absent | vddl.absent_na | max 1 | 1.204e-07 | 5.529e-07 | 1.319e-07 | nA | extracted reference | met |
| vddl_late | vddl.late_na | max 1 | 0.005006 | 0.00721 | 0.004736 | nA | extracted reference | met |
| vddl_loss_time | vddl.loss_us | max 5 | 0 | 0.07563 | 0 | us | extracted reference | met |
| vddl_loss_current | vddl.loss_na | max 1 | 1.334e-10 | 7.869e-11 | 3.969e-11 | nA | extracted reference | met |
| guard_time | guard.guard_time_ms | min 1, max 4 | 2.037 | 1.797 | 1.98 | ms | extracted reference | met |
| guard_current | guard.guard_current_na | max 1 | 8.957e-12 | 1.684e-13 | 5.296e-12 | nA | extracted reference | met |
| supply_step_departure | supply_step.departure_pct | max 10 | 3.308 | 3.651 | 2.913 | % | extracted reference | met |
| supply_step_recovery | supply_step.recovery_us | max 5 | 1.917 | 1.876 | 1.992 | us | extracted reference | met |
| trip_dc_gap | trip.dc_gap_pct | max 1 | 0.03247 | 0.04943 | 0.03738 | % | extracted reference | met |
| trip_code0_mismatch | trip.trip_pct at code=0 | min 85, max 97 | 40 seeds: 89.63 to 92.87, sigma 0.687 |  |  | % | extracted reference | met |
| trip_code0_sigma | trip.trip_pct at code=0 | max 1.4, sigma | 40 seeds: 0.687 |  |  | % | extracted reference | met |
| stress_vgs | stress.max_vgs_v | max 3.6, stretch |  |  | 3.706 | V | extracted reference | missed (stretch) |
| stress_vgd | stress.max_vgd_v | max 3.6, stretch |  |  | 3.706 | V | extracted reference | missed (stretch) |
| stress_vds | stress.max_vds_v | max 3.6, stretch |  |  | 3.736 | V | extracted reference | missed (stretch) |
| trip_current_mismatch | trip.iref_ua | min 34, max 46 | 40 seeds: 39.16 to 40.6 |  |  | uA | extracted reference | met |
| trip_current_sigma | trip.iref_ua | max 1, sigma/mean | 40 seeds: 0.943 |  |  | % | extracted reference | met |
| reference_current (signoff/reference.toml) | reference.iref_ua | min 4.25, max 5.75 | 5.002 | 4.653 | 5.386 | uA | extracted reference alone | met |

Every figure comes from the CI run of commit 918d7dd on a clean clone (.ci/run, which ran pytest, 74 tests passed, and then `signoff run` on both configurations). `signoff run signoff/gopstimbias.toml` ended SIGNOFF PASS: all 33 rows met, including the spread rows (every code-10 seed between 39.16 and 40.60 uA, sigma/mean 0.94%) and the guard rows, and its four planted faults caught (the swapped array bits by model_agreement, the compensation capacitor on the gate line by supply_step_departure, the guard's timer reset on the guarded requests by guard_current, and the registered power-down by sequencer_bench). `signoff run signoff/reference.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the reference_current row and its planted layout fault, caught by LVS). The source column says what was simulated. "Extracted reference" is the transistor netlist with the reference drawn and extracted (capacitance only) and every other block as its schematic with estimated wire loads; signoff's own table calls these figures schematic figures, since only the reference is extracted. The model row compares the real-number model with that netlist, and the logic rows run rtl/sequencer.sv in Icarus or through the OpenROAD flow. A seed count gives the range over the mismatch samples at typ. The rows from flag_pulses down are the project's own checks (doc/design_review.rst), and the rows above them are the specification's. signoff noted that some of the drift bench's operating points converged only through ngspice's transient fallback (14, 15 and 6 of the 25 at typ, slow and fast, counted in the run logs); every one of them lies inside the 2.8% band, and the slow corner's figure equals that of a 22 by 9 grid run earlier. signoff/pending, which CI prints, lists the stress rows, which are stretch rows and gate nothing, and the CPU time of CI, which follows the machine's speed. `make yield` on 8db827f completed all 80 trip runs and all 80 output runs over mismatch at slow and fast (doc/yield.md). doc/datasheet.md carries the same figures with their minimum, typical and maximum.

The stress rows stay stretch rows. The figures are nodes that control edges kick 20 to 140 mV beyond a rail for a few nanoseconds, the largest VDS now on a bridge device (doc/design_review.rst has the reason). The 4.01 V of earlier runs was the adaptor's tail node, which floated to -0.4 V and below in the simulation while VDDA ramped; it now carries an estimated wire load (doc/failures.md). The 0.5 V wake-up kick of the gate line that the first cut had is gone.

## Design notes

The reference's OTA is a two-stage OTA whose compensation capacitor (3 pF cap_cmim) runs from the first-stage output to ground, with the dominant pole there. The specification describes a Miller OTA. A Miller capacitor between the ground-referred first-stage output and the gate line, which is a PMOS diode node that follows VDDA, carried every VDDA step into the loop and moved the load current by 41% for a 300 mV step, while the supply generator steps VDDA in normal operation. doc/design_review.rst (faults 12 and 19) has the case and doc/redesign_proposal.md the proposal that led here.

The adaptor's comparator is a double-tail dynamic comparator. A PMOS pair of 200 um² a device integrates onto two nodes reset to ground, and these drive NMOS feet under a latch that is precharged to VDDA. A NAND of the latch outputs cuts the pair's tail once it has decided, so neither the pair nor the latch draws static current and the kick on the inputs stays common-mode. The sense and replica inputs keep their matched 50 kOhm and 2 pF.

The redesign for the spread (the 16:128 reference, its larger OTA and sources, the longer bias copies and the four-unit VBP diode) raised the active power at typ from 80.7 to 135.7 uW (macro bench, within the 230 uW limit), its wake-up from 2.8 to 4.9 us at typ and 5.5 us at slow, and its drift from 0.3 to 2.8%, and lowered the loop's phase margin from 76 to 57.5 degrees; every one of these stays inside its row.

The bridge carries a phase guard that needs no clock: a VBP copy of about 5 nA charges 5 pF while either phase request is on, and once it expires, after about 2 ms, the bridge stays idle until both requests have fallen. flag_out is the synchronised flag gated by the bridge's own phase state (phase_on, through two down-shifters), so it is low outside a phase and falls without a clock edge. The datasheet gives both, the supply generator's rule and the largest load of each code at 3.6 V from `make closed-loop`, and doc/mismatch_budget.md the share of each device in the current's spread.

The reference is drawn (layout/reference.py, doc/reference_layout.png). Every npn13G2 instance draws its own emitter-area error whatever its size, so the reference uses 16 area-1 and 128 area-8 units in one 14 by 14 array with shorted dummies in its free places, and the detector's 16 units in a block beside it; the branch and output sources are 100 um2 each, the three resistor strings are interleaved in one row of unit segments, and the OTA pair, the branch sources and the first-stage loads are in common centroid. The block is 273 x 251 um. Every bench of the macro simulates the netlist that Magic extracts from it (capacitance only), with the schematic's selft=0 restored on the HBTs. signoff/reference.toml holds its DRC, LVS and one row on the reference alone. Antenna and density rules are not run on it.

The real-number model (model/gopstimbias_model.sv) takes every parameter from block runs at the corner being judged. The model bench (measure/model.py, deck benches/model_blocks.sp) wakes the reference, bias, array and adaptor up into the sense resistor in transient runs, reads them at codes 15 and 0, ramps the load voltage through the compliance knee, reads the reference at three temperatures and two supplies and times the wake-up, writes the parameter file, and compares the model in Icarus with the output bench's run of the whole macro at code 10 into 20 kOhm, a point that no fit uses. The sequencer bench (tb/) drives rtl/sequencer.sv around the model with the parameters at typ. doc/datasheet.md gives the model's equations, the sequencer's timing rules and every figure with its run.

## Running it

Two commands do everything on a fresh clone. Both install the Python packages of requirements.txt, build the sequencer with Icarus Verilog and draw the reference with KLayout first.

```
make macro    # the whole macro at the typical corner: prints its figures, writes build/macro_pulse.png
make test     # pytest on the measurements, then signoff run on every configuration in signoff/
```

The project needs ngspice 45 with its XSPICE code models (d_cosim with ivlng), Icarus Verilog, KLayout with its Python module, Magic and Netgen, OpenROAD-flow-scripts under $FLOW_HOME with openroad and Yosys, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of the design flow on this machine. `signoff run` ends with its verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list, signoff/pending. CI (.ci/run) installs what it uses and runs `make test`.

The last CI run, on a clean clone of commit 46fd58c (`/usr/bin/time -v bash .ci/run` with CI=true and an empty HOME), was green with the same figures as the run of 918d7dd to every digit (74 tests passed, SIGNOFF PASS for both configurations). It took 20 min 27 s of wall time on 8 cores and 126.9 minutes of CPU time (7,570 s user and 47 s system): within the 25-minute wall budget but over the 120-minute CPU budget, and signoff/pending carries it. The run of 918d7dd, with the same benches, took 18 min 6 s and 113.1 minutes (6,745 s user and 40 s system), and runs of the same benches on f99e1e7, 253c8f8 and ed51dc4 took 139.2, 135.8 and 120.0 minutes, so the machine's speed alone moves the figure by a fifth. The cheaper trip runs that were tried, by looser tolerances, merged search edges and a start from an operating point, are in doc/failures.md; none was taken.

The trip bench finds the trip by halving. The load is held still at each comparator decision and moved between decisions, up by the step after a decision that raised the flag and down after one that did not, with the step halving from 4% each time. Six decisions from 91%, the first 2 us after the load has swung to it, bracket the trip within 0.25%, and the trip is the middle of that bracket. The DC crossing of the two comparator inputs is the zero of a line fitted to their difference, held still just before each decision. The bench it replaced lowered the load by 0.4% a cycle and read the first cycle that flagged, 0.3% below the middle of the bracket that the search gives, so adaptor_trip moved from 90.61 to 90.94% and trip_dc_gap from 0.20 to 0.01 to 0.04%. With six decisions in place of seven the bracket doubled, and the trip reads 90.88% at every corner.

The model, the sequencer and the datasheet have targets of their own. CI runs the model bench, the sequencer bench and the flow as benches of signoff/gopstimbias.toml.

```
make therapy          # the 0.5 s therapy train on the model with the sequencer: charges, mismatch, flag events, build/therapy_train.png
make model-params     # the model bench at typ, written to model/params/typ.txt for the sequencer bench and the therapy train
make sequencer-bench  # the sequencer's self-checking bench around the model and its reset test, in Icarus
make flow             # the sequencer through the stock OpenROAD flow at the slow and fast corners
make curves           # the datasheet's curves at typ, slow and fast, drawn into doc/
make closed-loop      # a supply generator around the model: settled current against load, largest load per code, build/closed_loop.png
```

Three more targets run outside CI. doc/crossings.md records what the first two gave, and doc/yield.md the third.

```
make crossings       # each block's short benches at four crossings of process, passives, supply and temperature
make startup-seeds   # the start-up over 40 seeds at every corner with the branch sources skewed by +-2%
make yield           # the output and trip benches over 40 seeds at slow and fast, summarised into doc/yield.md
```

`make macro` on a fresh clone of commit 46fd58c took 7 min 37 s of wall time and 458 s of CPU at typ and printed the same figures as CI (phase error 0.041%, 135.7 uW, no flag pulse, ready at 31.5 us). doc/macro_pulse.png is the build/macro_pulse.png of the same command on ed51dc4; its flag trace is the macro's raw flag pin, which the sequencer gates into flag_out. `make therapy` on ed51dc4 took about 3 s and printed 20.0085 nC in each of the 200 phases of either sign, no flag event and 1.7 s for the model run. doc/therapy_train.png is its build/therapy_train.png.

`make layout` draws build/gds/reference.gds and writes the simulated netlist build/pex/reference.spice, and `make layout-png` redraws doc/reference_layout.png.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist |
| layout/ | the KLayout script of the reference, its picture script and the netlist fix-up after extraction |
| rtl/ | the sequencer |
| tb/ | the sequencer's self-checking bench around the model, its reset test and their runner |
| flow/ | the sequencer's OpenROAD flow script, its settings and constraints |
| model/ | the real-number model, its agreement, therapy and closed-loop benches, the sequencer-and-model wiring that those and the sequencer bench include (sequenced_model.svh), and the parameters at typ |
| benches/ | ngspice decks, one a row of the specification, the model's block runs and the sequencer's d_cosim wrapper |
| measure/ | Python measurements run after a bench (settling, trip crossing, phase charge, supply step, device stress, model fit, therapy charges) |
| tests/ | pytest for the measurements and the model, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the open list |
| crossings/ | the configuration and script of the runs outside CI |
| datasheet/ | the decks, configuration and drawing script of the datasheet's curves |
| doc/ | datasheet, design review table, failures met on the way, crossing record, proposal, plots |
