# Datasheet curves

The curves are simulations of the macro with the reference core extracted from its layout (capacitance only) and every other block as its schematic with estimated wire loads, schematic, reference extracted for short. Each is run at the three process corners of the specification, typ (tt, 3.3 V, 27 C), slow (ss and wcs passives, 2.8 V, -20 C) and fast (ff and bcs passives, 3.6 V, 85 C), with mismatch off. The therapy train and the reference layout are drawn elsewhere.

`make curves` runs everything and draws the PNGs into doc/. It runs two `signoff sim` calls on datasheet/curves.toml, which includes signoff/gopstimbias.toml and adds the three sweeps of this folder, and then `python3 -m datasheet.draw build/curves doc`. The run folders are build/curves/corners and build/curves/compliance. On this machine it took 2 min 12 s of wall time and 388 s of CPU time with three runs at once (`/usr/bin/time -v make curves`), and 2 min 36 s and 449 s of user time at commit c2a4087, whose trip bench searches with six decisions. Every curve but the trip's came out the same at c2a4087, and doc/trip.png is that run's.

## Curves

| PNG | what it shows | bench, corners |
|---|---|---|
| doc/current_vs_code.png | delivered current against code 0 to 15, phase A into 20 kOhm, settled, with the ideal 20 + 2·code uA line | code_sweep, typ slow fast |
| doc/current_drift.png | code-10 current against temperature at 3.3 V and against VDDA at 27 C, as a change from 27 C and 3.3 V | drift_sweep, process of typ slow fast |
| doc/compliance.png | code-10 current against the load voltage at VDDA = 2.8 V, load 0 to 80 kOhm, with 10 and 30 kOhm marked and the 1% knee | compliance_sweep, typ slow fast at 2.8 V |
| doc/wakeup.png | dumped current (RET voltage as a share of its final value) against time from pd release, code 10 | wakeup, typ slow fast |
| doc/trip.png | the adaptor's trip search: load current with each decision and the trip, the sense and replica inputs, flag and comparator clock | trip, typ |
| doc/supply_step.png | VDDA and the change of the load current through a 300 mV step in 1 us and back, code 10 into 20 kOhm | supply_step, typ slow fast |

The code sweep wakes the macro once and steps the code pins every 5 us while phase A stays on. Sixteen separate wake-ups at typ gave the same currents to 20 pA. The temperature and supply curves come from the reference, bias and array at DC into 25 kOhm (the 20 kOhm load and the 5 kOhm sense resistor), as the drift bench does, because ngspice finds no DC operating point of the whole macro unaided. They apply only the process of each corner. At 27 C and 3.3 V they agree with the macro's transient current at typ (39.45 uA both). The compliance sweep raises the load by 2.5 kOhm every 3 us and reads each step over its last 500 ns. Past the knee the points crowd towards 2.5 V, since the load voltage hardly rises there.

## Figures read from the curves

All figures are from `make curves` (schematic, reference extracted). The source column names the run folder's bench, and the PNG that shows it.

| figure | slow | typ | fast | unit | source |
|---|---|---|---|---|---|
| current at code 0 | 17.96 | 19.73 | 21.83 | uA | code_sweep, current_vs_code.png |
| current at code 10 | 35.93 | 39.45 | 43.66 | uA | code_sweep, current_vs_code.png |
| current at code 15 | 44.91 | 49.32 | 54.57 | uA | code_sweep, current_vs_code.png |
| step per code | 1.796 | 1.973 | 2.183 | uA | code_sweep, current_vs_code.png |
| largest departure from 20 + 2·code | 10.18 | 1.37 | 9.14 | % | code_sweep, current_vs_code.png |
| code-10 current at 27 C, 3.3 V | 36.05 | 39.45 | 43.68 | uA | drift_sweep, current_drift.png |
| change over -20 to 85 C at 3.3 V | -0.29 to +0.04 | -0.24 to +0.02 | -0.21 to +0.01 | % | drift_sweep, current_drift.png |
| change over 2.8 to 3.6 V at 27 C | -0.05 to +0.04 | -0.05 to +0.04 | -0.05 to +0.05 | % | drift_sweep, current_drift.png |
| current at 10 kOhm, 2.8 V | 35.927 | 39.434 | 43.615 | uA | compliance_sweep, compliance.png |
| droop from 10 to 30 kOhm, 2.8 V | 0.0010 | 0.0010 | 0.0012 | % | compliance_sweep, compliance.png |
| knee, 1% below the 10 kOhm current, 2.8 V | 2.335 | 2.293 | 2.249 | V | compliance_sweep, compliance.png |
| load at the knee | 65.7 | 58.7 | 52.1 | kOhm | compliance_sweep, compliance.png |
| wake-up to within 2% | 3.61 | 2.84 | 2.62 | us | wakeup, wakeup.png |
| peak of the dumped current | 106 | 116 | 123 | % of final | wakeup, wakeup.png |
| adaptor trip | 90.88 | 90.88 | 90.88 | % | trip (c2a4087) |
| current at the trip | 32.65 | 35.85 | 39.67 | uA | trip (c2a4087), trip.png at typ |
| largest departure through the supply step | 1.93 | 1.76 | 1.62 | % | supply_step, supply_step.png |
| recovery to within 1% | 1.88 | 1.80 | 1.06 | us | supply_step |

Every curve is monotonic where it should be. The current rises with code in equal steps, falls with the load only past the knee and rises with VDDA. Against temperature it is a bow with its top between 40 and 55 C, the curvature that the first-order summing reference leaves. The knee sits lowest at fast, where the current is largest. At slow the supply step goes up from 2.8 V and back, so its current moves the other way from typ and fast. The wake-up overshoot is in the dumped current, before any phase can start, since the sequencer waits 30 us.
