gopstimbias reference alone, output current into the bias block's input device

* supply ramp, pd held low and pd_b following the supply
Vdda vdda 0 pwl(0 0 1u {vdd})
Vpd  pd_src   0 0
Rpd  pd_src   pd 1k
Vpdb pd_b_src 0 pwl(0 0 1u {vdd})
Rpdb pd_b_src pd_b 1k

* ota_out joined to gate as at the top level
Xref vdda 0 pd pd_b iref_src gate gate reference

* load as the bias block's input: its shift resistor over its mirror diode
Vamm   iref_src iref 0
Xshift iref diode 0 rppd w=1u l=240u b=0
Xdiode diode diode 0 0 sg13_hv_nmos w=5u l=4u ng=5

.control
set num_threads=1
save i(Vamm) v(iref)
tran 20n 50u
meas tran current avg i(Vamm) from=40u to=50u
meas tran voltage avg v(iref) from=40u to=50u
let iref_ua = current * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_v = $&voltage"
.endc
.end
