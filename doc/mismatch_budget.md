# Mismatch budget of the output current

The output current at code 10 is the reference's 5 uA, copied by the bias block onto the gates of the output array. Every device in that chain adds its own mismatch, and the reference and bias were sized so that the sum stays below 1% sigma.

## Method

Each group below had its mismatch switched on alone, with the kit's mismatch libraries at typ (tt, 3.3 V, 27 C), over 40 seeds. The deck was a DC operating point of the reference, bias and output array schematics at code 10, with the output held at 0.8 V. The last row had every group on at once. The figures are for the sizes of commit 44d2e17. The start-up change that followed touches only devices in the "other reference devices" group.

## Shares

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

The root-sum-square of the shares is 0.79%. With every group on, the 40 seeds gave 0.91%, and the reference current alone 0.83%. The two totals differ by about the uncertainty of a sigma from 40 seeds, which is near 11%. The trip bench, with the reference extracted from its layout, gives 0.94% over its own 40 seeds at code 10, so the margin to the 1% row is small.

The HBT pair and the OTA still lead. A further halving of the spread would need the OTA's offset and the HBT area error together, so the next step is a larger pair and loads, or chopping, rather than more HBT units.
