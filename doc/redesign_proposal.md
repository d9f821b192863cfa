# Proposal: adaptor comparator and supply-step tracking

Two changes to the first cut, written before they are built so that they can be broken on paper first.

## Adaptor comparator

The first comparator was a single latch behind a PMOS pair whose drains were the latch's own nodes. Its offset reached 2.7 mV sigma at code 0, and each decision swung the pair's drains by volts, which kicked both inputs by about 55 mV at slow. The trip at code 0 has only 9.1 mV of margin on a 100 mV sense voltage, so the total random sigma must stay below about 1.4 mV.

The new comparator is a two-stage dynamic (double-tail) comparator, still static-current-free and still evaluating while comp_clk_h is high.

| stage | device | size | reason |
|---|---|---|---|
| preamplifier | tail, sg13_hv_pmos, gate clk_b | w=1u l=6u | about 8 uA at full drive, keeps the pair in weak inversion |
| | input pair, sg13_hv_pmos | w=40u l=5u ng=8 each | 200 um2, 0.32 mV sigma a device, 0.45 mV for the pair |
| | drain resets, sg13_hv_nmos, gate clk_b | w=0.5u l=0.6u | hold both integration nodes at ground while clk is low |
| latch | tail, sg13_hv_nmos, gate comp_clk_h | w=2u l=0.6u | on only while evaluating |
| | cross-coupled inverters | n w=4u l=2u, p w=4u l=1u | 8 um2 NMOS pair, divided by the preamplifier gain |
| | preset PMOS, gates on the integration nodes | w=2u l=0.5u | hold both outputs at VDDA while the integration nodes are low, release them in the order of the input currents |
| | flag latch | as before | FLAG high when the sense input is the lower |

During evaluation each integration node charges from ground with its half of the tail current. The node that rises first turns its preset PMOS off first, so the latch output on that side falls first and the latch regenerates. The preamplifier gain before the latch acts is about (gm/Id) x Vt, or 15 to 25 in weak inversion, which divides the latch's offset. Both integration nodes end near the common source, so the pair's drains move together and the differential kick back into the inputs is only the transient difference during integration. The latch's full-swing nodes reach the inputs only through two stages. The input network stays as it is (Rsense plus 45 kOhm of series rppd against the 50 kOhm replica resistor, 2 pF cap_cmim on each input), so what remains is common-mode and decays with about 100 ns before the next decision 1 us later.

Offset budget at code 0, 1 sigma, referred to the comparator input:

| source | mV |
|---|---|
| input pair, 200 um2 a device | 0.45 |
| latch pair, 2.5 mV a device, divided by a gain of 10 | 0.35 |
| reset charge injection and preset mismatch | 0.1 |
| replica ratio, ten replica fingers at code 0 (to be measured from the DC crossing) | 0.5 |
| Rsense against Rrep, 0.17% of 100 mV | 0.17 |
| total | 0.78 |

This leaves about 0.6 mV of the 1.4 mV for model error. The systematic part is held by trip_dc_gap (at most 1%) at every corner. The common-mode kick on an evaluation edge is the pair's gate charge over 2 pF, estimated at 30 to 60 mV and equal on both inputs. The differential kick at the moment of decision must stay under 0.5 mV. The average current stays near 1 uA at 1 MHz (8 uA for a few tens of ns, then the latch's switching charge).

## Supply steps in the reference

A 300 mV step of VDDA in 1 us moves the load current by 41% at typ. The branch PMOS gates (the gate line) are driven by the second-stage NMOS into a PMOS diode, so the gate line would follow VDDA on its own. But the 2 pF Miller capacitor runs from the gate line to the first-stage output o1, which is referred to ground. A step on VDDA lifts the gate line, the Miller capacitor carries about 0.26 V of it onto o1, and the second stage then pulls the gate line by tens of percent of its current. The same capacitor carries the start-up's lift of o1 onto the gate line at wake-up, which is the 0.5 V kick above VDDA.

The fix keeps a two-stage Miller OTA but moves the capacitor off the gate line.

| change | device | size | reason |
|---|---|---|---|
| Miller node | NMOS copy of the second stage, gate o1, drain m | w=2u l=16u | a quarter of the output stage, about 0.5 uA |
| | PMOS load on m, gate on the gate line | w=0.5u l=5u | high-impedance node m, so the copy has a gain of about 100 |
| | Miller capacitor, o1 to m | cap_cmim, about 1 pF | pole splitting as before, now referred to ground on both sides |
| start-up | NMOS from the gate line, on while det is high, gated by pd_b | w=0.5u l=20u | pulls the gate line down by about 2 uA instead of lifting o1 |
| power-down | PMOS pull-up on m, gate pd_b | w=1u l=0.5u | m and the capacitor start from a known state at each wake |

With the capacitor on m, nothing but small junction and overlap capacitances ties o1 to VDDA, and the gate line is a PMOS diode node whose capacitance is mostly gate-source capacitance to VDDA, so it follows a fast VDDA edge. VBP and VBC in the bias block are diode nodes too, and get cap_cmim to VDDA sized so that their capacitance to ground (wire and junction estimates) is under a tenth of the total. The start-up no longer moves o1, so no node of the reference leaves the rails at wake-up. The loop bench, the startup bench and a new supply-step bench check the result at every corner.
