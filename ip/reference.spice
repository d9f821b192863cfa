* Banba summing current reference, 5 uA out

.subckt reference vdda vss pd pd_b iref ota_out gate

* branch, output and OTA current sources, 1 uA per w=1u l=5u unit
Xpa   va      gate vdda vdda sg13_hv_pmos w=5u l=5u ng=5
Xpb   vb      gate vdda vdda sg13_hv_pmos w=5u l=5u ng=5
Xpout iref    gate vdda vdda sg13_hv_pmos w=5u l=5u ng=5
Xptail tail   gate vdda vdda sg13_hv_pmos w=1u l=5u ng=1
Xpload ota_out ota_out vdda vdda sg13_hv_pmos w=2u l=5u ng=2  ; output diode, kept whole when the loop bench opens ota_out from gate

* Both R2 are 23 segments and R1 is 3, all of one 9.8 kOhm rppd segment.
* Self-heating is off in the HBTs, since they dissipate about 1 uW and the
* thermal node stalls DC sweeps.

* area-1 branch
Xqa  va va vss vss npn13G2 selft=0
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
Xr2a19 r2a_19 r2a_20 vss rppd w=1u l=37.6u b=0
Xr2a20 r2a_20 r2a_21 vss rppd w=1u l=37.6u b=0
Xr2a21 r2a_21 r2a_22 vss rppd w=1u l=37.6u b=0
Xr2a22 r2a_22 vss vss rppd w=1u l=37.6u b=0

* branch node capacitors
* With only wiring on the branch nodes, the area-1 HBT stopped the solver at the minimum step
* during control edges elsewhere in the macro.
Xcva va vss cap_cmim w=8u l=8u  ; about 100 fF, branch pole stays above 100 MHz
Xcvb vb vss cap_cmim w=8u l=8u

* area-8 branch, eight unit devices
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
Xr2b19 r2b_19 r2b_20 vss rppd w=1u l=37.6u b=0
Xr2b20 r2b_20 r2b_21 vss rppd w=1u l=37.6u b=0
Xr2b21 r2b_21 r2b_22 vss rppd w=1u l=37.6u b=0
Xr2b22 r2b_22 vss vss rppd w=1u l=37.6u b=0

* OTA first stage
Xin1 mir va tail vdda sg13_hv_pmos w=20u l=4u ng=4  ; 80 um2 for offset
Xin2 o1  vb tail vdda sg13_hv_pmos w=20u l=4u ng=4
Xld1 mir mir vss vss sg13_hv_nmos w=2u l=16u ng=1
Xld2 o1  mir vss vss sg13_hv_nmos w=2u l=16u ng=1

* OTA second stage and compensation
* The compensation capacitor goes from o1 to ground, not across the second stage. The gate line
* is a PMOS diode node that follows VDDA, and a capacitor from it to o1 carried every VDDA edge
* onto o1 and moved the current by tens of percent.
Xcs  ota_out o1 vss vss sg13_hv_nmos w=8u l=16u ng=4  ; four load units at four times their current
Xcc  o1 vss cap_cmim w=45u l=45u  ; about 3 pF, dominant pole near 0.25 MHz loop crossover

* start-up
* Qdet shares the area-1 diode voltage and pulls det low once the diode
* carries more than the sense current. While det is high the sense current
* is an eighth of the branch current, and the injection lifts the first-stage
* output so that the second stage pulls the gate line down. Once det falls
* only the 1/200 hold copy is left, which sets the hysteresis. The hold copy
* and the keeper's leakage keep the false low state and the zero state out
* of any DC solution.
Xqdet   det va vss vss npn13G2 selft=0
Xpsense sense gate vdda vdda sg13_hv_pmos w=1u l=8u ng=1
Xpsw    det detb sense vdda sg13_hv_pmos w=1u l=1u ng=1
Xphold  det gate vdda vdda sg13_hv_pmos w=0.5u l=100u ng=1  ; 25 nA once running
Xpkeep  det vdda vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1  ; off-state leakage, 10 pA cold
Xinvp   detb det vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xinvn   detb det vss vss sg13_hv_nmos w=0.5u l=2u ng=1
Xcdetb  detb vss cap_cmim w=12u l=12u  ; slows the release edge, which otherwise stalls the solver at low supply
Xccp    vdda det cap_cmim w=6u l=6u  ; holds det high on a fast supply ramp
Xinjen  injs pd vdda vdda sg13_hv_pmos w=1u l=1u ng=1
Xinj    o1 detb injs vdda sg13_hv_pmos w=0.5u l=20u ng=1  ; about 2 uA, twice the tail

* power-down
Xpdout ota_out pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdgate gate   pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdo1  o1      pd   vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xpddet det     pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1

.ends reference
