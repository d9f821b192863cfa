# Mismatch budget of the output current

The output current at code 10 is the reference's 5 uA, copied by the bias block's NMOS mirror onto the VBP diode and from there onto the output array's units. Every device in that chain adds its own mismatch, and the sum must stay at or below 1% sigma so that the slow and fast corners keep every part inside 34 to 46 uA.

## Method

Each group below had its mismatch switched on alone, with the kit's mismatch libraries at typ (tt, 3.3 V, 27 C), over 40 seeds. The deck is a DC operating point of the reference, bias and output array schematics at code 10 with the output held at 0.8 V, written by a scratch script outside the project (one deck a group and seed, the kit's mismatch flag set per device). The last row has every group on at once. The figures are those of the present design (commit 1126a25).

## Shares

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

The root-sum-square of the shares is 3.07%, against 3.48% with every group on, which is within the uncertainty of a sigma from 40 seeds (about 11%). The trip bench, with the reference extracted, gives 2.87% over its own seeds.

## Where the spread comes from

The kit draws an emitter-area error for every npn13G2 instance whatever its size, so the area-1 device against the eight area-8 units moves dVBE, and the 2.24% share means a sigma of about 3 mV on its 54 mV, carried by the PTAT part of about 40% of the current. The bias block's NMOS copies come next: Xn2 has 8 um² and copies onto the single VBP diode, whose error every array unit inherits. The OTA, the branch sources and the VBP diode follow at about half a percent each, and the array itself, averaged over its units, adds little.

Reaching 1% needs the HBT term below about 0.5% (16:128 units, or a larger ratio), the bias copies at several times their area at unchanged W/L, and each of the OTA, branch-source and diode terms near 0.3%. A redesign along those lines reached 0.94% on the trip bench, with the HBT pair at 0.495% and every other group at or below 0.31%, and is described with the reasons it is not merged in doc/failures.md.
