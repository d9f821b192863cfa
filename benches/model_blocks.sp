gopstimbias model parameters from block runs
* The command in measure/model.py puts the corner's models and cells after this title line.

* supplies
* The DC runs are powered up. The transient ramps VDDA in power-down and releases pd at 3 us.
Vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})

* power-down pins
Vpd  pd_src   0    dc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
Rpd  pd_src   pd   1k
Vpdb pd_b_src vdda dc 0 pwl(0 0 1u {-vdd} 3u {-vdd} 3.01u 0)
Rpdb pd_b_src pd_b 1k

* code 15; the control section moves code_high to ground and code_low to VDDA for code 0
Vhigh    code_high vdda 0
Vlow     code_low  0    0
Rcode3   codeh3    code_high 1k
Rcode2   codeh2    code_high 1k
Rcode1   codeh1    code_high 1k
Rcode0   codeh0    code_high 1k
Rcode3_b codeh3_b  code_low  1k
Rcode2_b codeh2_b  code_low  1k
Rcode1_b codeh1_b  code_low  1k
Rcode0_b codeh0_b  code_low  1k

* comparator idle
Rclk     comp_clk_h 0   1k

* current path, the array into the sense resistor through Vload, the load voltage
* The bridge stays out: in DC its gate drivers leave nodes that only capacitors hold.
Xref     vdda 0 pd pd_b iref_ref gate gate reference
Viref    iref_ref iref 0
Xbias    vdda 0 pd pd_b iref vbp vbc bias
Xarray   vdda vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b out output_array
Vload    out ret 0
Xadaptor vdda 0 ret vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b comp_clk_h flag_h flag_h_b adaptor

* wire loads as in the top
Cw_iref iref 0 10f
Cw_vbp  vbp  0 40f
Cw_vbc  vbc  0 40f
Cw_out  out  0 50f
Cw_ret  ret  0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* As in the drift bench, a 1000 TOhm shunt lets each DC point start from the last
* instead of a transient operating point that can hold the reference at zero.
option rshunt=1e15
let vdd_value = @vdda[dc]
let vdd_negative = -vdd_value

* code 15 and code 0 into the short
dc Vdda $&vdd_value $&vdd_value 0.1
let current = i(Vload)
let out = v(out)
let sense = v(xadaptor.vsense)
let replica = v(xadaptor.vreplica)
echo "fit current15 = $&current"
echo "fit out15 = $&out"
echo "fit sense15 = $&sense"
echo "fit replica15 = $&replica"

alter Vhigh dc = $&vdd_negative
alter Vlow dc = $&vdd_value
dc Vdda $&vdd_value $&vdd_value 0.1
let current = i(Vload)
let out = v(out)
let sense = v(xadaptor.vsense)
let replica = v(xadaptor.vreplica)
echo "fit current0 = $&current"
echo "fit out0 = $&out"
echo "fit sense0 = $&sense"
echo "fit replica0 = $&replica"
alter Vhigh dc = 0
alter Vlow dc = 0

* load voltage swept through the compliance knee at code 15
dc Vload 0 $&vdd_value 10m
let load = v(out) - v(ret)
let current = i(Vload)
wrdata knee.dat load v(out) current

* reference current at three temperatures and two supplies, one sweep continuing from the last
dc Vdda 2.8 3.6 0.8 temp -20 85 52.5
let reference = i(Viref)
let cold_low = reference[0]
let cold_high = reference[1]
let middle_low = reference[2]
let middle_high = reference[3]
let hot_low = reference[4]
let hot_high = reference[5]
echo "fit reference_cold_low = $&cold_low"
echo "fit reference_cold_high = $&cold_high"
echo "fit reference_middle_low = $&middle_low"
echo "fit reference_middle_high = $&middle_high"
echo "fit reference_hot_low = $&hot_low"
echo "fit reference_hot_high = $&hot_high"

* wake-up at code 15, from an operating point with every supply at zero
alter Vdda dc = 0
tran 20n 14u
let current = i(Vload)
let pd = v(pd)
wrdata wake.dat pd current
.endc
.end
