# Mismatch budget of the output current

The output current at code 10 is the reference's 5 uA, copied by the bias block's NMOS mirror onto the VBP diode and from there onto the output array's units. Every device in that chain adds its own mismatch, and the sum must stay at or below 1% sigma so that the slow and fast corners keep every part inside 34 to 46 uA.

## Method

Each group below had its mismatch switched on alone, with the kit's mismatch libraries at typ (tt, 3.3 V, 27 C), over 40 seeds. The deck is a DC operating point of the reference, bias and output array schematics at code 10 with the output held at 0.8 V, written by a scratch script outside the project (one deck a group and seed, the kit's mismatch flag set per device). The last row has every group on at once.

## Shares in the present design

Sizes of commit 44d2e17: 16 area-1 and 128 area-8 HBT units, branch and output sources of 100 um2 at the unit's W/L, a larger OTA, bias copies at L = 32 um and the VBP diode as four array units. The start-up change that followed (an always-on hold source in place of the keeper) touches only the "other reference devices" group.

| group | devices | sigma/mean of the output (%) |
|---|---|---|
| HBT pair | 16 area-1 and 128 area-8 npn13G2 units | 0.495 |
| R1 | three rppd segments | 0.063 |
| R2 | two strings of 20 rppd segments | 0.068 |
| OTA input pair | Xin1, Xin2 | 0.245 |
| OTA first-stage loads | Xld1, Xld2 | 0.306 |
| branch sources | Xpa, Xpb | 0.273 |
| output source | Xpout | 0.154 |
| other reference devices | tail, second stage, start-up, power-down | 0.013 |
| bias input | Xn1, Xnc1, Rshift | 0.129 |
| VBP copy | Xn2, Xnc2 | 0.142 |
| VBC copy | Xn3, Xnc3, Xpbc | 0.000 |
| VBP mirror | Xpm | 0.249 |
| VBP cascode | Xpc | 0.001 |
| output array | unit sources and cascodes | 0.119 |


The root-sum-square of the shares is 0.79%. With every group on, the 40 seeds gave 0.91%, and the reference current alone 0.83%. The two totals differ by about the uncertainty of a sigma from 40 seeds, which is near 11%. The sum stays at or below 1%. The figure that CI judges is the trip bench's own 40 seeds at code 10 with the reference extracted from its layout (row trip_current_sigma); the README gives its value from the last CI run.

The HBT pair and the OTA still lead. A further halving of the spread would need the OTA's offset and the HBT area error together, so the next step would be a larger pair and loads, or chopping, rather than more HBT units.

## Shares in the earlier design

The same method on the design of commit 1126a25, one area-1 HBT against eight area-8 units:

| group | devices | sigma/mean of the output (%) | of the reference current (%) |
|---|---|---|---|
| HBT pair | Xqa (area 1) and Xqb0 to Xqb7 (area 8) | 2.239 | 2.241 |
| R1 | three rppd segments | 0.061 | 0.061 |
| R2 | two strings of 23 rppd segments | 0.062 | 0.062 |
| OTA input pair | Xin1, Xin2 | 0.475 | 0.476 |
| OTA first-stage loads | Xld1, Xld2 | 0.587 | 0.588 |
| branch sources | Xpa, Xpb | 0.547 | 0.548 |
| output source | Xpout | 0.315 | 0.315 |
| other reference devices | tail, second stage, start-up, power-down | 0.010 | 0.010 |
| bias input | Xn1, Xnc1, Rshift | 0.740 | |
| VBP copy | Xn2, Xnc2 | 1.636 | |
| VBC copy | Xn3, Xnc3, Xpbc | 0.000 | |
| VBP mirror | Xpm | 0.459 | |
| VBP cascode | Xpc | 0.001 | |
| output array | unit sources and cascodes | 0.120 | |
| every group | | 3.484 | 3.274 |


The root-sum-square of those shares is 3.07%, against 3.48% with every group on. The trip bench, with that reference extracted, gave 2.87% over its own seeds.

The kit draws an emitter-area error for every npn13G2 instance whatever its size, so the area-1 device against the eight area-8 units moved dVBE: the 2.24% share means a sigma of about 3 mV on its 54 mV, carried by the PTAT part of about 40% of the current. The bias block's NMOS copies came next: Xn2 had 8 um2 and copied onto a single VBP diode, whose error every array unit inherits. The OTA, the branch sources and the VBP diode followed at about half a percent each. Reaching 1% needed the HBT term below about 0.5% (16:128 units), the bias copies at several times their area at unchanged W/L, and each of the OTA, branch-source and diode terms near 0.3%, which is what the present design does.
