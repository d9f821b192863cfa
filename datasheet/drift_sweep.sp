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

* A start near the running state, as in the drift bench.
.nodeset v(xref.va)=0.6 v(xref.vb)=0.6 v(xref.vx)=0.55 v(xref.det)=0.01 v(xref.o1)=1.2 v(xref.mir)=1.2
.nodeset v(gate)={vdd-1.26} v(xref.tail)={vdd-1.35}

.control
set num_threads=1
* A fresh operating point at each point, as in the drift bench: a DC sweep continued from
* the last point carried the 16:128 reference into states that no operating point at the
* same supply and temperature gives. Each point prints one line that datasheet/draw.py reads.
option rshunt=1e15
save v(out)

* temperature at 3.3 V
alter Vdda dc=3.3
foreach temp_c -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$temp_c
  op
  let iout_ua = v(out) / 25k * 1e6
  echo "temp_point $temp_c $&iout_ua"
end

* supply at 27 C
option temp=27
foreach supply 2.8 2.85 2.9 2.95 3.0 3.05 3.1 3.15 3.2 3.25 3.3 3.35 3.4 3.45 3.5 3.55 3.6
  alter Vdda dc=$supply
  op
  let iout_ua = v(out) / 25k * 1e6
  echo "supply_point $supply $&iout_ua"
end
.endc
.end
