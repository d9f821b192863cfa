* Banba summing current reference, 5 uA out

.subckt reference vdda vss pd pd_b iref ota_out gate

* branch, output and OTA current sources, 1 uA per w=1u l=5u unit or its scaled copy
* The branch and output sources are 100 um2 each at the unit's W/L, since their mismatch
* moves the output current one for one.
Xpa   va      gate vdda vdda sg13_hv_pmos w=10u l=10u ng=5
Xpb   vb      gate vdda vdda sg13_hv_pmos w=10u l=10u ng=5
Xpout iref    gate vdda vdda sg13_hv_pmos w=10u l=10u ng=5
Xptail tail   gate vdda vdda sg13_hv_pmos w=4u l=5u ng=4  ; 4 uA, keeps the loop fast with the larger pair and loads
Xpload ota_out ota_out vdda vdda sg13_hv_pmos w=8u l=5u ng=8  ; output diode, kept whole when the loop bench opens ota_out from gate

* Both R2 are 20 segments and R1 is 3, all of one 9.8 kOhm rppd segment.
* Self-heating is off in the HBTs, since they dissipate about 1 uW and the
* thermal node stalls DC sweeps.

* area-1 branch, 16 unit devices
* Every npn13G2 instance draws its own 10% emitter-area error, whatever its size, so the
* branches use 16 and 128 units to bring the dVBE error to a quarter of one pair's.
Xqa0 va va vss vss npn13G2 selft=0
Xqa1 va va vss vss npn13G2 selft=0
Xqa2 va va vss vss npn13G2 selft=0
Xqa3 va va vss vss npn13G2 selft=0
Xqa4 va va vss vss npn13G2 selft=0
Xqa5 va va vss vss npn13G2 selft=0
Xqa6 va va vss vss npn13G2 selft=0
Xqa7 va va vss vss npn13G2 selft=0
Xqa8 va va vss vss npn13G2 selft=0
Xqa9 va va vss vss npn13G2 selft=0
Xqa10 va va vss vss npn13G2 selft=0
Xqa11 va va vss vss npn13G2 selft=0
Xqa12 va va vss vss npn13G2 selft=0
Xqa13 va va vss vss npn13G2 selft=0
Xqa14 va va vss vss npn13G2 selft=0
Xqa15 va va vss vss npn13G2 selft=0
Xr2a0 va r2a_1 vss rppd w=1u l=37.6u b=0
Xr2a1 r2a_1 r2a_2 vss rppd w=1u l=37.6u b=0
Xr2a2 r2a_2 r2a_3 vss rppd w=1u l=37.6u b=0
Xr2a3 r2a_3 r2a_4 vss rppd w=1u l=37.6u b=0
Xr2a4 r2a_4 r2a_5 vss rppd w=1u l=37.6u b=0
Xr2a5 r2a_5 r2a_6 vss rppd w=1u l=37.6u b=0
Xr2a6 r2a_6 r2a_7 vss rppd w=1u l=37.6u b=0
Xr2a7 r2a_7 r2a_8 vss rppd w=1u l=37.6u b=0
Xr2a8 r2a_8 r2a_9 vss rppd w=1u l=37.6u b=0
Xr2a9 r2a_9 r2a_10 vss rppd w=1u l=37.6u b=0
Xr2a10 r2a_10 r2a_11 vss rppd w=1u l=37.6u b=0
Xr2a11 r2a_11 r2a_12 vss rppd w=1u l=37.6u b=0
Xr2a12 r2a_12 r2a_13 vss rppd w=1u l=37.6u b=0
Xr2a13 r2a_13 r2a_14 vss rppd w=1u l=37.6u b=0
Xr2a14 r2a_14 r2a_15 vss rppd w=1u l=37.6u b=0
Xr2a15 r2a_15 r2a_16 vss rppd w=1u l=37.6u b=0
Xr2a16 r2a_16 r2a_17 vss rppd w=1u l=37.6u b=0
Xr2a17 r2a_17 r2a_18 vss rppd w=1u l=37.6u b=0
Xr2a18 r2a_18 r2a_19 vss rppd w=1u l=37.6u b=0
Xr2a19 r2a_19 vss vss rppd w=1u l=37.6u b=0

* branch node capacitors
* With only wiring on the branch nodes, the area-1 HBT stopped the solver at the minimum step
* during control edges elsewhere in the macro.
Xcva va vss cap_cmim w=8u l=8u  ; about 100 fF, branch pole stays above 100 MHz
Xcvb vb vss cap_cmim w=8u l=8u

* area-8 branch, 128 unit devices
Xr10 vb r1_1 vss rppd w=1u l=37.6u b=0
Xr11 r1_1 r1_2 vss rppd w=1u l=37.6u b=0
Xr12 r1_2 vx vss rppd w=1u l=37.6u b=0
Xqb0 vx vx vss vss npn13G2 selft=0
Xqb1 vx vx vss vss npn13G2 selft=0
Xqb2 vx vx vss vss npn13G2 selft=0
Xqb3 vx vx vss vss npn13G2 selft=0
Xqb4 vx vx vss vss npn13G2 selft=0
Xqb5 vx vx vss vss npn13G2 selft=0
Xqb6 vx vx vss vss npn13G2 selft=0
Xqb7 vx vx vss vss npn13G2 selft=0
Xqb8 vx vx vss vss npn13G2 selft=0
Xqb9 vx vx vss vss npn13G2 selft=0
Xqb10 vx vx vss vss npn13G2 selft=0
Xqb11 vx vx vss vss npn13G2 selft=0
Xqb12 vx vx vss vss npn13G2 selft=0
Xqb13 vx vx vss vss npn13G2 selft=0
Xqb14 vx vx vss vss npn13G2 selft=0
Xqb15 vx vx vss vss npn13G2 selft=0
Xqb16 vx vx vss vss npn13G2 selft=0
Xqb17 vx vx vss vss npn13G2 selft=0
Xqb18 vx vx vss vss npn13G2 selft=0
Xqb19 vx vx vss vss npn13G2 selft=0
Xqb20 vx vx vss vss npn13G2 selft=0
Xqb21 vx vx vss vss npn13G2 selft=0
Xqb22 vx vx vss vss npn13G2 selft=0
Xqb23 vx vx vss vss npn13G2 selft=0
Xqb24 vx vx vss vss npn13G2 selft=0
Xqb25 vx vx vss vss npn13G2 selft=0
Xqb26 vx vx vss vss npn13G2 selft=0
Xqb27 vx vx vss vss npn13G2 selft=0
Xqb28 vx vx vss vss npn13G2 selft=0
Xqb29 vx vx vss vss npn13G2 selft=0
Xqb30 vx vx vss vss npn13G2 selft=0
Xqb31 vx vx vss vss npn13G2 selft=0
Xqb32 vx vx vss vss npn13G2 selft=0
Xqb33 vx vx vss vss npn13G2 selft=0
Xqb34 vx vx vss vss npn13G2 selft=0
Xqb35 vx vx vss vss npn13G2 selft=0
Xqb36 vx vx vss vss npn13G2 selft=0
Xqb37 vx vx vss vss npn13G2 selft=0
Xqb38 vx vx vss vss npn13G2 selft=0
Xqb39 vx vx vss vss npn13G2 selft=0
Xqb40 vx vx vss vss npn13G2 selft=0
Xqb41 vx vx vss vss npn13G2 selft=0
Xqb42 vx vx vss vss npn13G2 selft=0
Xqb43 vx vx vss vss npn13G2 selft=0
Xqb44 vx vx vss vss npn13G2 selft=0
Xqb45 vx vx vss vss npn13G2 selft=0
Xqb46 vx vx vss vss npn13G2 selft=0
Xqb47 vx vx vss vss npn13G2 selft=0
Xqb48 vx vx vss vss npn13G2 selft=0
Xqb49 vx vx vss vss npn13G2 selft=0
Xqb50 vx vx vss vss npn13G2 selft=0
Xqb51 vx vx vss vss npn13G2 selft=0
Xqb52 vx vx vss vss npn13G2 selft=0
Xqb53 vx vx vss vss npn13G2 selft=0
Xqb54 vx vx vss vss npn13G2 selft=0
Xqb55 vx vx vss vss npn13G2 selft=0
Xqb56 vx vx vss vss npn13G2 selft=0
Xqb57 vx vx vss vss npn13G2 selft=0
Xqb58 vx vx vss vss npn13G2 selft=0
Xqb59 vx vx vss vss npn13G2 selft=0
Xqb60 vx vx vss vss npn13G2 selft=0
Xqb61 vx vx vss vss npn13G2 selft=0
Xqb62 vx vx vss vss npn13G2 selft=0
Xqb63 vx vx vss vss npn13G2 selft=0
Xqb64 vx vx vss vss npn13G2 selft=0
Xqb65 vx vx vss vss npn13G2 selft=0
Xqb66 vx vx vss vss npn13G2 selft=0
Xqb67 vx vx vss vss npn13G2 selft=0
Xqb68 vx vx vss vss npn13G2 selft=0
Xqb69 vx vx vss vss npn13G2 selft=0
Xqb70 vx vx vss vss npn13G2 selft=0
Xqb71 vx vx vss vss npn13G2 selft=0
Xqb72 vx vx vss vss npn13G2 selft=0
Xqb73 vx vx vss vss npn13G2 selft=0
Xqb74 vx vx vss vss npn13G2 selft=0
Xqb75 vx vx vss vss npn13G2 selft=0
Xqb76 vx vx vss vss npn13G2 selft=0
Xqb77 vx vx vss vss npn13G2 selft=0
Xqb78 vx vx vss vss npn13G2 selft=0
Xqb79 vx vx vss vss npn13G2 selft=0
Xqb80 vx vx vss vss npn13G2 selft=0
Xqb81 vx vx vss vss npn13G2 selft=0
Xqb82 vx vx vss vss npn13G2 selft=0
Xqb83 vx vx vss vss npn13G2 selft=0
Xqb84 vx vx vss vss npn13G2 selft=0
Xqb85 vx vx vss vss npn13G2 selft=0
Xqb86 vx vx vss vss npn13G2 selft=0
Xqb87 vx vx vss vss npn13G2 selft=0
Xqb88 vx vx vss vss npn13G2 selft=0
Xqb89 vx vx vss vss npn13G2 selft=0
Xqb90 vx vx vss vss npn13G2 selft=0
Xqb91 vx vx vss vss npn13G2 selft=0
Xqb92 vx vx vss vss npn13G2 selft=0
Xqb93 vx vx vss vss npn13G2 selft=0
Xqb94 vx vx vss vss npn13G2 selft=0
Xqb95 vx vx vss vss npn13G2 selft=0
Xqb96 vx vx vss vss npn13G2 selft=0
Xqb97 vx vx vss vss npn13G2 selft=0
Xqb98 vx vx vss vss npn13G2 selft=0
Xqb99 vx vx vss vss npn13G2 selft=0
Xqb100 vx vx vss vss npn13G2 selft=0
Xqb101 vx vx vss vss npn13G2 selft=0
Xqb102 vx vx vss vss npn13G2 selft=0
Xqb103 vx vx vss vss npn13G2 selft=0
Xqb104 vx vx vss vss npn13G2 selft=0
Xqb105 vx vx vss vss npn13G2 selft=0
Xqb106 vx vx vss vss npn13G2 selft=0
Xqb107 vx vx vss vss npn13G2 selft=0
Xqb108 vx vx vss vss npn13G2 selft=0
Xqb109 vx vx vss vss npn13G2 selft=0
Xqb110 vx vx vss vss npn13G2 selft=0
Xqb111 vx vx vss vss npn13G2 selft=0
Xqb112 vx vx vss vss npn13G2 selft=0
Xqb113 vx vx vss vss npn13G2 selft=0
Xqb114 vx vx vss vss npn13G2 selft=0
Xqb115 vx vx vss vss npn13G2 selft=0
Xqb116 vx vx vss vss npn13G2 selft=0
Xqb117 vx vx vss vss npn13G2 selft=0
Xqb118 vx vx vss vss npn13G2 selft=0
Xqb119 vx vx vss vss npn13G2 selft=0
Xqb120 vx vx vss vss npn13G2 selft=0
Xqb121 vx vx vss vss npn13G2 selft=0
Xqb122 vx vx vss vss npn13G2 selft=0
Xqb123 vx vx vss vss npn13G2 selft=0
Xqb124 vx vx vss vss npn13G2 selft=0
Xqb125 vx vx vss vss npn13G2 selft=0
Xqb126 vx vx vss vss npn13G2 selft=0
Xqb127 vx vx vss vss npn13G2 selft=0
Xr2b0 vb r2b_1 vss rppd w=1u l=37.6u b=0
Xr2b1 r2b_1 r2b_2 vss rppd w=1u l=37.6u b=0
Xr2b2 r2b_2 r2b_3 vss rppd w=1u l=37.6u b=0
Xr2b3 r2b_3 r2b_4 vss rppd w=1u l=37.6u b=0
Xr2b4 r2b_4 r2b_5 vss rppd w=1u l=37.6u b=0
Xr2b5 r2b_5 r2b_6 vss rppd w=1u l=37.6u b=0
Xr2b6 r2b_6 r2b_7 vss rppd w=1u l=37.6u b=0
Xr2b7 r2b_7 r2b_8 vss rppd w=1u l=37.6u b=0
Xr2b8 r2b_8 r2b_9 vss rppd w=1u l=37.6u b=0
Xr2b9 r2b_9 r2b_10 vss rppd w=1u l=37.6u b=0
Xr2b10 r2b_10 r2b_11 vss rppd w=1u l=37.6u b=0
Xr2b11 r2b_11 r2b_12 vss rppd w=1u l=37.6u b=0
Xr2b12 r2b_12 r2b_13 vss rppd w=1u l=37.6u b=0
Xr2b13 r2b_13 r2b_14 vss rppd w=1u l=37.6u b=0
Xr2b14 r2b_14 r2b_15 vss rppd w=1u l=37.6u b=0
Xr2b15 r2b_15 r2b_16 vss rppd w=1u l=37.6u b=0
Xr2b16 r2b_16 r2b_17 vss rppd w=1u l=37.6u b=0
Xr2b17 r2b_17 r2b_18 vss rppd w=1u l=37.6u b=0
Xr2b18 r2b_18 r2b_19 vss rppd w=1u l=37.6u b=0
Xr2b19 r2b_19 vss vss rppd w=1u l=37.6u b=0

* OTA first stage
Xin1 mir va tail vdda sg13_hv_pmos w=40u l=8u ng=4  ; 320 um2, offset enters dVBE directly
Xin2 o1  vb tail vdda sg13_hv_pmos w=40u l=8u ng=4
Xld1 mir mir vss vss sg13_hv_nmos w=4u l=32u ng=1  ; 128 um2 at the second stage's unit W/L
Xld2 o1  mir vss vss sg13_hv_nmos w=4u l=32u ng=1

* OTA second stage and compensation
* The compensation capacitor goes from o1 to ground, not across the second stage. The gate line
* is a PMOS diode node that follows VDDA, and a capacitor from it to o1 carried every VDDA edge
* onto o1 and moved the current by tens of percent.
Xcs  ota_out o1 vss vss sg13_hv_nmos w=8u l=16u ng=4  ; four load units at four times their current
Xcc  o1 vss cap_cmim w=45u l=45u  ; about 3 pF, dominant pole near 0.25 MHz loop crossover

* start-up
* Qdet shares the area-1 diode voltage and pulls det low once the diode
* carries more than the sense current and the hold current together. While
* det is high the sense current is an eighth of the branch current, and the
* injection lifts the first-stage output so that the second stage pulls the
* gate line down. Once det falls only the hold current is left, which sets
* the hysteresis.
* The hold source has its gate on vss, so it pulls det up whatever the gate
* line does. A gate-line copy with a leakage keeper left the zero state as a
* DC solution, since the simulator's gmin across 16 Qdet junctions outweighed
* the keeper's picoamperes and held det low.
* Qdet is 16 units like the area-1 diode, so that it sees the same current per unit.
Xqdet0 det va vss vss npn13G2 selft=0
Xqdet1 det va vss vss npn13G2 selft=0
Xqdet2 det va vss vss npn13G2 selft=0
Xqdet3 det va vss vss npn13G2 selft=0
Xqdet4 det va vss vss npn13G2 selft=0
Xqdet5 det va vss vss npn13G2 selft=0
Xqdet6 det va vss vss npn13G2 selft=0
Xqdet7 det va vss vss npn13G2 selft=0
Xqdet8 det va vss vss npn13G2 selft=0
Xqdet9 det va vss vss npn13G2 selft=0
Xqdet10 det va vss vss npn13G2 selft=0
Xqdet11 det va vss vss npn13G2 selft=0
Xqdet12 det va vss vss npn13G2 selft=0
Xqdet13 det va vss vss npn13G2 selft=0
Xqdet14 det va vss vss npn13G2 selft=0
Xqdet15 det va vss vss npn13G2 selft=0
Xpsense sense gate vdda vdda sg13_hv_pmos w=1u l=8u ng=1
Xpsw    det detb sense vdda sg13_hv_pmos w=1u l=1u ng=1
Xphold  det vss vdda vdda sg13_hv_pmos w=0.5u l=100u ng=1  ; 0.34 to 0.69 uA, at most 40% of the coldest Qdet current
Xinvp   detb det vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xinvn   detb det vss vss sg13_hv_nmos w=0.5u l=2u ng=1
Xcdetb  detb vss cap_cmim w=12u l=12u  ; slows the release edge, which otherwise stalls the solver at low supply
Xccp    vdda det cap_cmim w=24u l=24u  ; holds det high on a fast supply ramp, against 16 Qdet units
Xinjen  injs pd vdda vdda sg13_hv_pmos w=1u l=1u ng=1
Xinj    o1 detb injs vdda sg13_hv_pmos w=0.5u l=20u ng=1  ; about 2 uA, twice the tail

* power-down
Xpdout ota_out pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdgate gate   pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdo1  o1      pd   vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xpddet det     pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1

.ends reference
