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
| adaptor | ip/adaptor.spice | Rsense, 1/11 replica into 10 x Rsense, double-tail clocked comparator, flag latch |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDL to VDDA shifters, flag back to VDDL |
| vddl_monitor | ip/vddl_monitor.spice | forces power-down whenever VDDL is missing |
| gopstimbias | ip/gopstimbias.spice | analog top with estimated wire loads between the blocks |
| sequencer | rtl/sequencer.sv | wake-up count, flag check, ready, phase timing, comparator clock gate |

## Results

The figures of every row come from the CI run, and are entered here once that run has finished.

## Design notes

The reference's OTA is a two-stage OTA whose compensation capacitor (3 pF cap_cmim) runs from the first-stage output to ground, with the dominant pole there. The specification describes a Miller OTA. A Miller capacitor between the ground-referred first-stage output and the gate line, which is a PMOS diode node that follows VDDA, carried every VDDA step into the loop and moved the load current by 41% for a 300 mV step, while the supply generator steps VDDA in normal operation. doc/design_review.rst (faults 12 and 19) has the case and doc/redesign_proposal.md the proposal that led here.

The adaptor's comparator is a double-tail dynamic comparator. A PMOS pair of 200 um² a device integrates onto two nodes reset to ground, and these drive NMOS feet under a latch that is precharged to VDDA. A NAND of the latch outputs cuts the pair's tail once it has decided, so neither the pair nor the latch draws static current and the kick on the inputs stays common-mode. The sense and replica inputs keep their matched 50 kOhm and 2 pF.

The reference is drawn (layout/reference.py, doc/reference_layout.png). The area-1 HBT sits in the middle of a 3x3 array of the eight area-8 units inside a ring of dummies, the three resistor strings are interleaved in one row of 53 unit segments with their centroids at its centre, and the OTA pair, the branch sources and the first-stage loads are in common centroid. The block is 140 x 174 um. Every bench of the macro simulates the netlist that Magic extracts from it (capacitance only, 1141 fF of wiring), with the schematic's selft=0 restored on the HBTs. signoff/reference.toml holds its DRC, LVS and one row on the reference alone. Antenna and density rules are not run on it.

## Running it

Two commands do everything on a fresh clone. Both install the Python packages of requirements.txt, build the sequencer with Icarus Verilog and draw the reference with KLayout first.

```
make macro    # the whole macro at the typical corner: prints its figures, writes build/macro_pulse.png
make test     # pytest on the measurements, then signoff run on every configuration in signoff/
```

The project needs ngspice 45 with its XSPICE code models (d_cosim with ivlng), Icarus Verilog, KLayout with its Python module, Magic and Netgen, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of the design flow on this machine. `signoff run` ends with its verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list, signoff/pending. CI (.ci/run) installs what it uses and runs `make test`.

The wall and CPU time of the CI run are entered here once that run has finished.

Two more targets run outside CI, and doc/crossings.md records what they gave.

```
make crossings       # each block's short benches at four crossings of process, passives, supply and temperature
make startup-seeds   # the start-up over 40 seeds at every corner with the branch sources skewed by +-2%
```

`make layout` draws build/gds/reference.gds and writes the simulated netlist build/pex/reference.spice, and `make layout-png` redraws doc/reference_layout.png.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist |
| layout/ | the KLayout script of the reference, its picture script and the netlist fix-up after extraction |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one a row of the specification, and the sequencer's d_cosim wrapper |
| measure/ | Python measurements run after a bench (settling, trip crossing, phase charge, supply step, device stress) |
| tests/ | pytest for the measurements, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the open list |
| crossings/ | the configuration and script of the runs outside CI |
| doc/ | design review table, failures met on the way, crossing record, proposal, plots |
