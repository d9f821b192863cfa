gopstimbias code-10 current against temperature at 3.3 V and against supply at 27 C

* supplies and power-down pins at VDDA levels
Vdda vdda 0 {vdd}
Rpd  pd   0    1k
Rpdb pd_b vdda 1k

* code 10, the shifted bits held through the shifters' source resistance
Rcode3   codeh3   vdda 1k
Rcode2   codeh2   0    1k
Rcode1   codeh1   vdda 1k
Rcode0   codeh0   0    1k
Rcode3_b codeh3_b 0    1k
Rcode2_b codeh2_b vdda 1k
Rcode1_b codeh1_b 0    1k
Rcode0_b codeh0_b vdda 1k

Xref   vdda 0 pd pd_b iref gate gate reference
Xbias  vdda 0 pd pd_b iref vbp vbc bias
Xarray vdda vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b out output_array

* 20 kOhm load and 5 kOhm sense
Rload out 0 25k

.control
set num_threads=1
* The drift bench's shunt, so that each sweep point converges from the last and the
* reference cannot land on its zero state.
option rshunt=1e15
save v(out)
set wr_singlescale
set wr_vecnames

* temperature at 3.3 V
dc temp -20 85 2.5 Vdda 3.3 3.3 0.1
let iout_ua = v(out) / 25k * 1e6
wrdata temp_sweep.dat iout_ua
let low = vecmin(iout_ua)
let high = vecmax(iout_ua)
echo "temp_min_ua = $&low"
echo "temp_max_ua = $&high"

* supply at 27 C
dc Vdda 2.8 3.6 0.02 temp 27 27 1
let iout_ua = v(out) / 25k * 1e6
wrdata supply_sweep.dat iout_ua
let low = vecmin(iout_ua)
let high = vecmax(iout_ua)
echo "supply_min_ua = $&low"
echo "supply_max_ua = $&high"
.endc
.end
