gopstimbias model parameters from block runs
* The command in measure/model.py puts the corner's models and cells after this title line.

* All runs are transients that wake the blocks up, since the 16:128 reference has no
* operating point that ngspice finds from a cold start: gmin and source stepping fail, and
* its transient fallback returns every node near zero volts. VDDA ramps to v_start in
* power-down, pd is released at 3 us, and VDDA moves to v_end from 14 to 15 us.
.param v_start={vdd} v_end={vdd} code0_at=1 knee_at=1
Vdda vdda 0 pwl(0 0 1u {v_start} 14u {v_start} 15u {v_end})

* power-down pins
Vpd  pd_src   0    pwl(0 0 1u {v_start} 3u {v_start} 3.01u 0)
Rpd  pd_src   pd   1k
Vpdb pd_b_src vdda pwl(0 0 1u {-v_start} 3u {-v_start} 3.01u 0)
Rpdb pd_b_src pd_b 1k

* code 15, and code 0 from code0_at: code_high moves to ground and code_low to VDDA
Vhigh    code_high vdda pwl(0 0 {code0_at} 0 {code0_at+10n} {-v_end})
Vlow     code_low  0    pwl(0 0 {code0_at} 0 {code0_at+10n} {v_end})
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
* Vload ramps from a short to VDDA in 30 us from knee_at: at 0.11 V/us the output node's
* charging current is about 20 nA, 0.04% of the code-15 current.
* The bridge stays out: its gate drivers add edges and nodes that the fits do not need.
Xref     vdda 0 pd pd_b iref_ref gate gate reference
Viref    iref_ref iref 0
Xbias    vdda 0 pd pd_b iref vbp vbc bias
Xarray   vdda vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b out output_array
Vload    out ret pwl(0 0 {knee_at} 0 {knee_at+30u} {v_end})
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

* wake-up at code 15, from every supply at zero; its last 2 us give the code-15 fits
tran 20n 14u
let current = i(Vload)
let pd = v(pd)
wrdata wake.dat pd current
meas tran current15 avg i(Vload) from=12u to=14u
meas tran out15 avg v(out) from=12u to=14u
meas tran sense15 avg v(xadaptor.vsense) from=12u to=14u
meas tran replica15 avg v(xadaptor.vreplica) from=12u to=14u
echo "fit current15 = $&current15"
echo "fit out15 = $&out15"
echo "fit sense15 = $&sense15"
echo "fit replica15 = $&replica15"

* code 0 from 14 us, read over 22 to 24 us
alterparam code0_at=14u
reset
tran 20n 24u
meas tran current0 avg i(Vload) from=22u to=24u
meas tran out0 avg v(out) from=22u to=24u
meas tran sense0 avg v(xadaptor.vsense) from=22u to=24u
meas tran replica0 avg v(xadaptor.vreplica) from=22u to=24u
echo "fit current0 = $&current0"
echo "fit out0 = $&out0"
echo "fit sense0 = $&sense0"
echo "fit replica0 = $&replica0"

* load voltage ramped through the compliance knee at code 15 from 14 us
alterparam code0_at=1
alterparam knee_at=14u
reset
tran 20n 44u
let load = v(out) - v(ret)
let current = i(Vload)
wrdata knee.dat load v(out) current

* reference current at -20, 32.5 and 85 C, at 2.8 V over 12 to 14 us and at 3.6 V over 22 to 24 us
alterparam knee_at=1
alterparam v_start=2.8
alterparam v_end=3.6
* The temperature is set after the reset, which puts the deck's own options back.
foreach temp_c -20 32.5 85
  reset
  option temp=$temp_c
  tran 20n 24u
  meas tran reference_low avg i(Viref) from=12u to=14u
  meas tran reference_high avg i(Viref) from=22u to=24u
  if $temp_c = -20
    echo "fit reference_cold_low = $&reference_low"
    echo "fit reference_cold_high = $&reference_high"
  end
  if $temp_c = 32.5
    echo "fit reference_middle_low = $&reference_low"
    echo "fit reference_middle_high = $&reference_high"
  end
  if $temp_c = 85
    echo "fit reference_hot_low = $&reference_low"
    echo "fit reference_hot_high = $&reference_high"
  end
end
.endc
.end
