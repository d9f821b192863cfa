# gopstimbias

gopstimbias is the stimulus-current reference and bias macro of an implantable closed-loop seizure-suppression chip in IHP SG13G2. It drives a biphasic current of 20 + 2·code uA (40 uA at code 10) into an electrode pair of 10 to 30 kOhm from an analog supply of 2.8 to 3.6 V, powers down between bursts and wakes without trim. A current-mode adaptor compares the delivered current with a 91% replica of the programmed one and raises FLAG when the chip's supply generator must give more voltage. The adaptor follows "Implantable Stimulator for Epileptic Seizure Suppression With Loading Impedance Adaptability" (section II.B) and the thesis on bi-phase stimulus drivers with adaptive loading (section 4.2), moved to a 3.3 V process.

Every analog device is a kit device (sg13_hv MOS, npn13G2, rppd, cap_cmim). The sequencer is SystemVerilog on its own 1.2 V supply. doc/datasheet.md has the pins, the timing, the design notes and every figure with its minimum and maximum.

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
| reference | ip/reference.spice, layout/reference.py | summing reference on 16 and 128 HBT unit devices (a ratio of 8), two-stage OTA, start-up and power-down, 5 uA out; drawn in KLayout |
| bias | ip/bias.spice | cascoded mirror making the array's gate voltages VBP and VBC |
| output_array | ip/output_array.spice | 25 wide-swing cascode units of 2 uA in groups of 10, 1, 2, 4 and 8 |
| h_bridge | ip/h_bridge.spice | phase switches, electrode grounds, the dump switch and a clock-free phase guard |
| adaptor | ip/adaptor.spice | Rsense, 1/11 replica into 10 x Rsense, double-tail clocked comparator, flag latch |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDL to VDDA shifters, flag and phase state back to VDDL |
| vddl_monitor | ip/vddl_monitor.spice | holds the macro powered down, with the electrodes grounded, whenever VDDL is missing. VDDA then draws far more than the power-down current, so VDDL must stay up whenever VDDA is. |
| gopstimbias | ip/gopstimbias.spice | analog top with estimated wire loads |
| sequencer | rtl/sequencer.sv | wake-up count, flag check, ready, phase timing, comparator clock gate, flag_out gated by the phase state |

## Results

| row | limit | typ | slow | fast | unit | status |
|---|---|---|---|---|---|---|
| output_current | min 34, max 46 | 40.02 | 37.22 | 43.11 | uA | met |
| current_drift | max 5 | 2.693 | 2.697 | 2.785 | % | met |
| compliance | max 3 | 0.001075 | 0.001048 | 0.001184 | % | met |
| wakeup_time | max 25 | 4.877 | 5.509 | 4.743 | us | met |
| startup_fast_ramp | max 25 | 4.313 | 4.879 | 4.214 | us | met |
| startup_slow_ramp | max 25 | 0 | 0 | 0 | us | met |
| powerdown_current | max 100 | 4.724 | 1.547 | 19.92 | nA | met |
| adaptor_trip | min 85, max 97 | 90.88 | 90.88 | 90.87 | % | met |
| adaptor_trip_mismatch | min 85, max 97 | 40 seeds: 90.12 to 92.12, sigma 0.428 |  |  | % | met |
| function_typ | max 15 | 0.04072 |  |  | % | met |
| function | max 15 | 0.04072 | 6.946 | 7.766 | % | met |
| active_power | max 230 | 135.7 |  |  | uW | met |
| charge_balance | max 1, stretch | 0.0002301 | 0.0006605 | 0.0001497 | % | met (stretch) |
| reference_loop_stability | min 45 | 57.75 | 57.52 | 57.75 | deg | met |
| model_agreement | max 2 | 0.001679 | 0.0001263 | 0.008662 | % | met |
| sequencer_bench | max 0 | 0 |  |  |  | met |
| sequencer_reset | max 0 | 0 |  |  |  | met |
| sequencer_routing | max 0 | 0 |  |  |  | met |
| sequencer_setup_slack | min 0 | 299.7 |  |  | ns | met |
| sequencer_hold_slack | min 0 | 0.119 |  |  | ns | met |
| flag_pulses | max 0 | 0 | 0 | 0 |  | met |
| vddl_absent | max 1 | 1.204e-07 | 5.529e-07 | 1.319e-07 | nA | met |
| vddl_late | max 1 | 0.005006 | 0.00721 | 0.004736 | nA | met |
| vddl_loss_time | max 5 | 0 | 0.07563 | 0 | us | met |
| vddl_loss_current | max 1 | 1.334e-10 | 7.869e-11 | 3.969e-11 | nA | met |
| guard_time | min 1, max 4 | 2.037 | 1.797 | 1.98 | ms | met |
| guard_current | max 1 | 8.957e-12 | 1.684e-13 | 5.296e-12 | nA | met |
| supply_step_departure | max 10 | 3.308 | 3.651 | 2.913 | % | met |
| supply_step_recovery | max 5 | 1.917 | 1.876 | 1.992 | us | met |
| trip_dc_gap | max 1 | 0.03718 | 0.03944 | 0.04645 | % | met |
| trip_code0_mismatch | min 85, max 97 | 40 seeds: 89.62 to 92.88 |  |  | % | met |
| trip_code0_sigma | max 1.4, sigma | 40 seeds: 0.6888 |  |  | % | met |
| trip_current_mismatch | min 34, max 46 | 40 seeds: 39.16 to 40.59 |  |  | uA | met |
| trip_current_sigma | max 1%, sigma/mean | 40 seeds: 0.9437 |  |  | % | met |
| stress_vgs | max 3.6, stretch |  |  | 4.204 | V | missed (stretch) |
| stress_vgd | max 3.6, stretch |  |  | 4.200 | V | missed (stretch) |
| stress_vds | max 3.6, stretch |  |  | 4.204 | V | missed (stretch) |
| reference_current | min 4.25, max 5.75 | 5.002 | 4.653 | 5.386 | uA | met |

Every figure comes from the CI run of commit 545c2e6 on a clean clone (86 tests passed, SIGNOFF PASS on both configurations, every planted fault caught). The stress rows arise at the bridge's phase-switch enables (a_sw_n, b_sw_n), pulled about 0.6 V below ground for about a nanosecond at each phase end, which forward-biases their NMOS stack's drain junction. The source is the transistor netlist with the reference drawn and extracted (capacitance only) and every other block as its schematic with estimated wire loads, which signoff's table calls schematic figures. model_agreement compares the real-number model with that netlist, and the sequencer rows run rtl/sequencer.sv in Icarus or through the OpenROAD flow. A seed count gives the range over the fixed mismatch seeds at typ, all from one set of 41 trip runs. The rows from flag_pulses down are the project's own (doc/design_review.rst), the rest the specification's, and reference_current is the reference alone in signoff/reference.toml. signoff/pending, which CI prints, lists the stress rows, the CPU budget and the drift margin.

The spread of the code-10 current, 0.943% against its 1% row, has no margin to spare, and the drift, 2.8% against 5%, spends most of its limit on the R1:R2 mix. A re-centred mix brought the drift to 0.5% but raised the spread to about 0.95%, so it waits for a smaller HBT or OTA term (doc/failures.md).

## Running it

Two commands do everything on a fresh clone. Both first install requirements.txt, build the sequencer and draw and extract the reference.

```
make macro    # the whole macro at the typical corner: prints its figures, writes build/macro_pulse.png
make test     # pytest on the measurements, then signoff run on every configuration in signoff/
```

The project needs ngspice 45 with its XSPICE code models (d_cosim with ivlng), Icarus Verilog, KLayout with its Python module, Magic and Netgen, OpenROAD-flow-scripts under $FLOW_HOME with openroad and Yosys, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of the design flow on this machine. `signoff run` ends with its verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list, signoff/pending. CI (.ci/run) installs what it uses, prints signoff/pending and runs `make test`.

The last CI run, on a clean clone of 545c2e6 (`/usr/bin/time -v bash .ci/run`, CI=true, empty HOME, machine otherwise idle), took 23 min 24 s of wall time on 8 cores, within the 25-minute budget, and 141.3 CPU-minutes (8,430 s user, 46 s system), over the 120-minute budget. The same benches have cost 113 to 169 CPU-minutes on different days. signoff/pending keeps the item, and doc/ci_cost.md has the cost of each bench.

Other targets, outside CI unless named:

```
make layout           # the reference's GDS and its simulated netlist; layout-png redraws doc/reference_layout.png
make model-params     # the model bench at typ, into model/params/typ.txt
make sequencer-bench  # the sequencer's self-checking bench around the model and its reset test (also in CI)
make flow             # the sequencer through the stock OpenROAD flow at slow and fast (also in CI)
make therapy          # the 0.5 s therapy train on the model with the sequencer
make closed-loop      # a supply generator around the model: settled current against load
make curves           # the datasheet's curves at typ, slow and fast
make crossings        # each block's short benches at four crossings of process, passives, supply and temperature
make startup-seeds    # the start-up over 40 seeds with the branch sources skewed by +-2%
make vdda-return      # VDDA collapsing to 0 V and returning with phase A held, at typ, slow and fast
make yield            # the output and trip benches over 40 seeds at slow and fast, into doc/yield.md
```

Benches are in benches/, measurements in measure/ with their tests in tests/, and the configurations in signoff/. doc/crossings.md, doc/yield.md and doc/design_review.rst record the runs outside CI, and doc/failures.md the failures met on the way.
