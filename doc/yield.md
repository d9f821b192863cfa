# Yield over mismatch at the slow and fast corners

The output current and the adaptor trip were simulated over the same 40 fixed mismatch seeds at the slow corner (ss, 2.8 V, -20 C, worst-case passives) and the fast corner (ff, 3.6 V, 85 C, best-case passives), with the reference extracted from its layout and every other block as its schematic. The run is `make yield` on commit 1126a25 (branch wt-safety), whose reference, bias, array and adaptor are those of this design and whose bridge also carried the phase guard, so the stops listed below belong to that netlist. `make yield` runs `signoff sim yield/yield.toml output trip --corner slow,fast --samples 40 --at code=10` and then `python3 yield/summary.py build/yield doc/yield.md`. The trip bench's iref_ua is the code-10 current held before the load rises.

| figure | corner | seeds | min | max | sigma/mean (%) | unit |
|---|---|---|---|---|---|---|
| output.iout_ua | slow | 40 of 40 | 33.4 | 37.73 | 2.901 | uA |
| output.iout_ua | fast | 39 of 40 | 40.83 | 46.18 | 3.041 | uA |
| trip.iref_ua | slow | 37 of 40 | 33.37 | 37.7 | 2.843 | uA |
| trip.iref_ua | fast | 37 of 40 | 40.8 | 46.16 | 3.040 | uA |
| trip.trip_pct | slow | 37 of 40 | 90.12 | 92.61 | 0.516 | % |
| trip.trip_pct | fast | 37 of 40 | 90.38 | 92.62 | 0.446 | % |

The current must stay within 34 to 46 uA and the trip within 85 to 97% at every seed.

## Misses

- output.iout_ua at slow outside 34 to 46 uA at seeds 7 (33.4), 8 (33.94), 14 (33.83), 40 (33.96)
- output.iout_ua at fast outside 34 to 46 uA at seeds 25 (46.18), 32 (46.16)
- trip.iref_ua at slow outside 34 to 46 uA at seeds 7 (33.37), 8 (33.91), 14 (33.8), 40 (33.93)
- trip.iref_ua at fast outside 34 to 46 uA at seeds 25 (46.16), 32 (46.14)

## Runs that gave no figure

These runs stopped in ngspice. Device names are those of the extracted netlist, build/pex/reference.spice.

- output bench, fast, seed 5: timestep too small at 2.00 us, at xdut.xref.x118
- trip bench, fast, seed 28: timestep too small at 15.50 us, at xdut.xref.x118
- trip bench, fast, seed 2: timestep too small at 3.40 us, at node "rel"
- trip bench, fast, seed 38: timestep too small at 3.66 us, at xdut.xref.xqa
- trip bench, slow, seed 20: timestep too small at 4.64 us, at xdut.xref.x118
- trip bench, slow, seed 25: timestep too small at 4.90 us, at xdut.xref.xqa
- trip bench, slow, seed 34: timestep too small at 4.67 us, at xdut.xref.x118
