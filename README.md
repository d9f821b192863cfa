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
  level_up x8 (pd, phase_a, phase_b, comp_clk, code[3:0])   level_down (flag)   vddl_monitor
                  ^                                              |
                  +------ sequencer (rtl/sequencer.sv) <---------+
                          clk, rst_n, enable, phase requests, code_in  --> ready, flag_out
```

| block | file | function |
|---|---|---|
| reference | ip/reference.spice, layout/reference.py | summing reference, two-stage OTA, start-up and power-down, 5 uA out; drawn in KLayout |
| bias | ip/bias.spice | cascoded mirror making the array's gate voltages VBP and VBC |
| output_array | ip/output_array.spice | 25 wide-swing cascode units of 2 uA in groups of 10, 1, 2, 4 and 8 |
| h_bridge | ip/h_bridge.spice | phase switches, electrode grounds and the dump switch |
| adaptor | ip/adaptor.spice | Rsense, 1/11 replica into 10 x Rsense, clocked latch comparator, flag latch |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDL to VDDA shifters, flag back to VDDL |
| vddl_monitor | ip/vddl_monitor.spice | forces power-down whenever VDDL is missing |
| gopstimbias | ip/gopstimbias.spice | analog top with estimated wire loads |
| sequencer | rtl/sequencer.sv | wake-up count, flag check, ready, phase timing, comparator clock gate |

## Results

| row | figure | limit | typ | slow | fast | unit | status |
|---|---|---|---|---|---|---|---|
| output_current | output.iout_ua | min 34, max 46 | 39.45 | 35.93 | 43.66 | uA | met |
| current_drift | drift.drift_pct | max 5 | 0.2867 | 0.3407 | 0.2552 | % | met |
| compliance | compliance.droop_pct at vdd=2.8 | max 3 | 0.00104 | 0.00103 | 0.001215 | % | met |
| wakeup_time | wakeup.settle_us | max 25 | 4.658 | 5.543 | 4.474 | us | met |
| startup_fast_ramp | startup.fast_ramp_us | max 25 | 2.367 | 1.959 | 2.671 | us | met |
| startup_slow_ramp | startup.slow_ramp_us | max 25 | 0 | 0 | 0 | us | met |
| powerdown_current | powerdown.idd_na | max 100 | 3.187 | 0.2584 | 17.97 | nA | met |
| adaptor_trip | trip.trip_pct | min 85, max 97 | 90.7 | 94.49 | 90.86 | % | met |
| adaptor_trip_mismatch | trip.trip_pct | min 85, max 97 | 40 seeds: 87.53 to 92.52 |  |  | % | met |
| function_typ | macro.phase_error_pct | max 15 | 1.375 |  |  | % | met |
| function | macro.phase_error_pct | max 15 | 1.375 | 10.19 | 9.131 | % | met |
| active_power | macro.active_uw | max 230 | 83.55 |  |  | uW | met |
| charge_balance | macro.charge_mismatch_pct | max 1, stretch | 0.00021 | 0.001066 | 7.6e-05 | % | met (stretch) |
| reference_loop_stability | loop.phase_margin_deg | min 45 | 102.6 | 100.6 | 104.7 | deg | met |
| model_agreement | model.error_pct | max 2 | not measured |  |  | % | open |
| sequencer_bench | sequencer.failures | max 0 | not measured |  |  |  | open |
| sequencer_reset | sequencer.unknown_outputs | max 0 | not measured |  |  |  | open |
| sequencer_routing | flow.route_violations | max 0 | not measured |  |  |  | open |
| sequencer_setup_slack | flow.setup_slack_ns | min 0 | not measured |  |  | ns | open |
| sequencer_hold_slack | flow.hold_slack_ns | min 0 | not measured |  |  | ns | open |
| flag_pulses | macro.flag_pulses | max 0 | 0 | 0 | 0 |  | met |
| vddl_absent | vddl.absent_na | max 1 | 5.7e-08 | 6.4e-08 | 6.5e-08 | nA | met |
| vddl_late | vddl.late_na | max 1 | 0.002196 | 0.004278 | 0.001561 | nA | met |
| vddl_loss_time | vddl.loss_us | max 5 | 0 | 0.07463 | 0 | us | met |
| vddl_loss_current | vddl.loss_na | max 1 | 1.4e-10 | 7.5e-11 | 4.9e-11 | nA | met |
| trip_dc_gap | trip.dc_gap_pct | max 1 | 0.4275 | 3.455 | 0.05906 | % | open |
| trip_code0_mismatch | trip.trip_pct at code=0 | min 85, max 97 | not measured (39 of 40 seeds ran, 83.83 to 95.43) |  |  | % | open |
| trip_code0_sigma | trip.trip_pct at code=0 | max 1.4, sigma | not measured (39 of 40 seeds ran, sigma 2.712) |  |  | % | open |
| stress_vgs | macro.max_vgs_v | max 3.6, stretch |  |  | 3.639 | V | missed (stretch) |
| stress_vgd | macro.max_vgd_v | max 3.6, stretch |  |  | 4.023 | V | missed (stretch) |
| stress_vds | macro.max_vds_v | max 3.6, stretch |  |  | 4.007 | V | missed (stretch) |

All figures come from the schematic netlists, in the CI run (.ci/run, then `signoff run signoff/gopstimbias.toml`) on a clean clone of commit 8d289bb, which ended SIGNOFF OPEN after 38 minutes on 8 cores. The rows from flag_pulses down are the project's own design-review checks (doc/design_review.rst), and the rows above them are the specification's. A seed count gives the range over the mismatch samples at typ, and 'open' marks a row on the open list.

No block is drawn yet, so every netlist carries estimated wire loads. The open items are in signoff/pending, which CI prints. In short, the trip at code 0 spreads too widely under mismatch (the comparator's own offset dominates), and the real-number model, the sequencer's own bench and reset test, the OpenROAD flow, the drawn reference, the planted faults and the datasheet are not built yet.

doc/design_review.rst holds the review of the plan with the check that covers each fault, and doc/failures.md the failures met while building, with their causes and fixes. doc/macro_pulse.png is the pulse of the macro bench at typ.

## Running it

Two commands do everything on a fresh clone. Both install the Python packages of requirements.txt and build the sequencer with Icarus Verilog first.

```
make macro    # the whole macro at the typical corner: prints its figures, writes build/macro_pulse.png
make test     # pytest on the measurements, then signoff run on every configuration in signoff/
```

The project needs ngspice 45 with its XSPICE code models (d_cosim with ivlng), Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of the design flow on this machine. `signoff run` ends with its verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list, signoff/pending. CI (.ci/run) installs what it uses and runs `make test`.

The macro bench simulates 165 us of the whole macro with the comparator clocked at 1 MHz. In `make macro` on a fresh clone of commit 7c4e6fd it took 9 min 51 s of wall time at typ (7 min 15 s of CPU), while a CI run shared the 8 cores. doc/macro_pulse.png was drawn by `python3 -m measure.plot` from that run's macro.dat.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one a row of the specification, and the sequencer's d_cosim wrapper |
| measure/ | Python measurements run after a bench (settling, trip crossing, phase charge, device stress) |
| tests/ | pytest for the measurements, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | design review table, failures met on the way, plots |
