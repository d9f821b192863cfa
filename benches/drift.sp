gopstimbias code-10 current drift over temperature and supply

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
* A 1000 TOhm shunt on every node lets each sweep point converge from the last.
* Without it ngspice falls back to a transient operating point and can land
* on the reference's zero state. At 1 and 10 TOhm the shunt outweighed the start-up
* keeper's leakage at some points (ff and -10 C, ss and 0 C at 3.6 V) and itself held the
* reference at zero.
option rshunt=1e15
save v(out)

dc Vdda 3.3 3.3 0.1 temp 27 27 1
let iout_ua = mean(v(out)) / 25k * 1e6
echo "iout_27c_ua = $&iout_ua"
set iout_nominal = $&iout_ua

dc Vdda 2.8 3.6 0.1 temp -20 85 5
let deviation = abs(v(out) / 25k * 1e6 / $iout_nominal - 1) * 100
let drift = vecmax(deviation)
echo "drift_pct = $&drift"
let iout_min = vecmin(v(out)) / 25k * 1e6
let iout_max = vecmax(v(out)) / 25k * 1e6
echo "iout_min_ua = $&iout_min"
echo "iout_max_ua = $&iout_max"
.endc
.end
