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

* A start near the running state. From the kit's junction guesses alone Newton fails at
* most points and the transient fallback either stalls on the HBT array or stops short
* of the settled state.
.nodeset v(xref.va)=0.6 v(xref.vb)=0.6 v(xref.vx)=0.55 v(xref.det)=0.01 v(xref.o1)=1.2 v(xref.mir)=1.2
.nodeset v(gate)={vdd-1.26} v(xref.tail)={vdd-1.35}

.control
set num_threads=1
* A fresh operating point at each supply and temperature, not a DC sweep. Continuation
* from the last point, across a temperature step, carried the 16:128 reference into states
* that no operating point at the same supply and temperature gives, and the states changed
* with the analysis run before: 101 uA at typ, 30 C and 2.8 V against 40.0 uA, and 33.6 uA
* at ss, 27 C and 3.3 V against 36.6 uA.
* A 1000 TOhm shunt on every node helps Newton before the transient fallback.
option rshunt=1e15
save v(out)

option temp=27
alter Vdda dc=3.3
op
let iout_ua = v(out) / 25k * 1e6
echo "iout_27c_ua = $&iout_ua"
set iout_nominal = $&iout_ua
set iout_min = $&iout_ua
set iout_max = $&iout_ua

* VDDA at 2.8, 3.2 and 3.6 V at eight temperatures from -20 to 85 C
* Each operating point costs about 4.5 s of CPU with 144 HBTs, so the grid is 8 by 3. At slow
* a 22 by 9 grid of 5 C and 0.1 V steps, in an earlier run of the same reference, bias and
* array, and this grid both gave a largest drift of 2.6967%.
foreach temp_c -20 -5 10 25 40 55 70 85
  option temp=$temp_c
  foreach supply 2.8 3.2 3.6
    alter Vdda dc=$supply
    op
    let iout_ua = v(out) / 25k * 1e6
    if iout_ua < $iout_min
      set iout_min = $&iout_ua
    end
    if iout_ua > $iout_max
      set iout_max = $&iout_ua
    end
  end
end

let low = abs($iout_min / $iout_nominal - 1) * 100
let high = abs($iout_max / $iout_nominal - 1) * 100
let drift = low
if high > low
  let drift = high
end
echo "drift_pct = $&drift"
echo "iout_min_ua = $iout_min"
echo "iout_max_ua = $iout_max"
.endc
.end
