* cascode bias for the output array and the adaptor replica

.subckt bias vdda vss pd pd_b iref vbp vbc

* NMOS input, 1 uA per w=4u l=24u unit
* The drop of iref across Rshift lifts the cascode gates above the mirror
* gates, so the wide-swing mirror needs no bias leg of its own.
Xrshift iref nbg vss rppd w=1u l=240u b=0  ; 62 kOhm, 0.3 V at 5 uA
Xnc1 nbg iref n1 vss sg13_hv_nmos w=20u l=1u ng=5
Xn1  n1  nbg  vss vss sg13_hv_nmos w=20u l=24u ng=5  ; long units, the copies' mismatch scales as 1/L

* VBP, a copy of the array's units under their cascode
* Four array units at four times their current, so that their mismatch against the array
* is half that of one unit.
Xnc2 vbp iref n2 vss sg13_hv_nmos w=32u l=1u ng=8
Xn2  n2  nbg  vss vss sg13_hv_nmos w=32u l=24u ng=8
Xpc  vbp vbc sp vdda sg13_hv_pmos w=22u l=1u ng=44
Xpm  sp  vbp vdda vdda sg13_hv_pmos w=22u l=5u ng=44

* VBC
Xnc3 vbc iref n3 vss sg13_hv_nmos w=4u l=1u ng=1
Xn3  n3  nbg  vss vss sg13_hv_nmos w=4u l=24u ng=1
Xpbc vbc vbc vdda vdda sg13_hv_pmos w=1u l=8u ng=1  ; leaves 0.45 V on the array mirror

* power-down
Xpdvbp vbp pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdvbc vbc pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpdnbg nbg pd   vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1

* estimated wire loads
Cw_nbg nbg vss 10f
Cw_iref iref vss 5f

.ends bias
