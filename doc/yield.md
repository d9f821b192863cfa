# Yield over mismatch at the slow and fast corners

The output current and the adaptor trip were simulated over the same 40 fixed mismatch seeds at the slow corner (ss, 2.8 V, -20 C, worst-case passives) and the fast corner (ff, 3.6 V, 85 C, best-case passives), with the reference extracted from its layout and every other block as its schematic. The run is `make yield` on commit 8db827f, which runs `signoff sim yield/yield.toml output trip --corner slow,fast --samples 40 --at code=10` and then `python3 yield/summary.py build/yield doc/yield.md`. The trip bench's iref_ua is the code-10 current held before the load rises.

| figure | corner | seeds | min | max | sigma/mean (%) | unit |
|---|---|---|---|---|---|---|
| output.iout_ua | slow | 40 of 40 | 36.44 | 37.75 | 0.903 | uA |
| output.iout_ua | fast | 40 of 40 | 42.13 | 43.8 | 1.021 | uA |
| trip.iref_ua | slow | 40 of 40 | 36.44 | 37.75 | 0.905 | uA |
| trip.iref_ua | fast | 40 of 40 | 42.13 | 43.8 | 1.021 | uA |
| trip.trip_pct | slow | 40 of 40 | 90.12 | 92.12 | 0.487 | % |
| trip.trip_pct | fast | 40 of 40 | 90.12 | 92.12 | 0.468 | % |

The current must stay within 34 to 46 uA and the trip within 85 to 97% at every seed.

Every seed that completed lands inside both windows.
