# Mismatch budget of the output current

The output current at code 10 is the reference's 5 uA, copied by the bias block's NMOS mirror onto the VBP diode and from there onto the output array's units. Every device in that chain adds its own mismatch, and the sum must stay at or below 1% sigma so that the slow and fast corners keep every part inside 34 to 46 uA.

## Method

Each group below had its mismatch switched on alone, with the kit's mismatch libraries at typ (tt, 3.3 V, 27 C), over 40 seeds. The deck is a DC operating point of the reference, bias and output array schematics at code 10 with the output held at 0.8 V, written by a scratch script outside the project (one deck a group and seed, the kit's mismatch flag set per device). The last row has every group on at once.

## Shares measured on the 16:128 design

Sizes of commit 44d2e17: 16 area-1 and 128 area-8 HBT units, branch and output sources of 100 um2 at the unit's W/L, a larger OTA, bias copies at L = 32 um and the VBP diode as four array units. The start-up change that followed (an always-on hold source in place of the keeper) touches only the "other reference devices" group. The resistors were later re-centred for the temperature drift, with R2 strings of 26 segments and every segment 32.55 um long, and their two rows were measured again on that design (0.063 and 0.068% before). R1's share grew because the shorter segments match less well and R1 now carries a larger PTAT share of the current, and R2's fell because its strings have more area in all and carry a smaller share.

| group | devices | sigma/mean of the output (%) |
|---|---|---|
| HBT pair | 16 area-1 and 128 area-8 npn13G2 units | 0.495 |
| R1 | three rppd segments | 0.075 |
| R2 | two strings of 26 rppd segments | 0.059 |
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


The root-sum-square of the shares is 0.79%. With every group on, the 40 seeds gave 0.91%, and the reference current alone 0.83%. The two totals differ by about the uncertainty of a sigma from 40 seeds, which is near 11%. That sum held on the earlier resistor ratio. The figure that CI judges is the trip bench's own 40 seeds at code 10 with the reference extracted from its layout (row trip_current_sigma); the README gives its value from the last CI run.

## Effect of the re-centred temperature coefficient

The HBT pair, the OTA and the branch sources move the current through the error they put on dVBE, and the current's sensitivity to that error is the PTAT share over dVBE. The re-centring raised the PTAT share from about 0.37 to 0.43 of the current, so those rows, measured on the earlier ratio, grow by about 17%, and the root-sum-square by about 14% to near 0.90%. The measurements point the same way, within the noise of 40 seeds. With every group on, the scratch deck gave 0.68% on the earlier ratio and 0.96% on the re-centred one over 40 seeds each, and the trip bench's 40 seeds at typ (`signoff sim signoff/gopstimbias.toml trip --corner typ --samples 40 --at code=10`, reference extracted) gave 1.035% against 0.943% before, every seed between 38.29 and 40.42 uA (1.10 times the earlier figure). The drift and the spread therefore trade against each other through the PTAT share, and the 1% row needs the OTA or the HBT term smaller again.

The HBT pair and the OTA still lead. A further halving of the spread would need the OTA's offset and the HBT area error together, so the next step would be a larger pair and loads, or chopping, rather than more HBT units.

## Shares after the resizing for the spread

The terms inside the reference loop were grown only as far as the wake-up and the DC benches allow. The branch and output sources are 150 um2 (w=12.25u l=12.25u) at their earlier W/L. The bias block's VBP diode is eight array units under an eight-unit cascode, fed by a copy of twice the current, and the NMOS mirror units are w=6u l=36u in place of w=4u l=24u, so that Xn1 has 2.25 times and Xn2 4.5 times its earlier area. The OTA, its compensation and the HBTs are unchanged.

The shares below are estimates, not runs of the scratch deck. Each is the measured share above, times 1.17 where it enters through dVBE, times the square root of the old area over the new one.

| group | change | estimated sigma/mean of the output (%) |
|---|---|---|
| HBT pair | none | 0.579 |
| OTA first-stage loads | none | 0.358 |
| OTA input pair | none | 0.287 |
| branch sources | 100 to 150 um2 | 0.260 |
| VBP mirror | four to eight array units | 0.176 |
| output source | 100 to 150 um2 | 0.126 |
| output array | none | 0.119 |
| bias input | Xn1 480 to 1080 um2 | 0.086 |
| R1 | none | 0.075 |
| VBP copy | Xn2 768 to 3456 um2 | 0.067 |
| R2 | none | 0.059 |
| other reference devices | none | 0.013 |

Their root-sum-square is 0.83%. The trip bench's 40 seeds at typ gave 0.909% sigma/mean, every seed between 38.74 and 40.44 uA (`signoff sim signoff/gopstimbias.toml trip --corner typ --samples 40 --at code=10 -j 3`, reference extracted), against 1.035% before. With the pair at 500 um2 as well the same seeds gave 0.769%, but that design lost operating points in the drift bench. The VBP diode's larger copy adds about 8 uA from VDDA.

Larger sources, a larger pair or larger loads would cut the spread further but slow the wake-up (doc/failures.md). The trip bench averages its reference current from 6.5 us after pd falls, and the drift bench's operating points that fall back to a transient stop short of the running state. The next step on the spread is therefore the HBT term, which none of these sizes touch.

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
