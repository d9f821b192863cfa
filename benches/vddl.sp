gopstimbias electrode current with VDDL absent, late and lost
.include $ROOT/ip/gopstimbias.spice

* case selection, set per run from the control block
* VDDL starts at vddl_start times vdd_logic and ramps in 1 us from t_vddl to vddl_end times vdd_logic.
* pd and phase_a follow VDDL when their factor is 1, as the sequencer's outputs would.
.param t_vdda=10u t_vddl=100u vddl_start=0 vddl_end=0 pd_on=1 phase_a_on=0

* supplies
Vdda vdda 0 pwl(0 0 {t_vdda} {vdd})
Vddl vddl 0 pwl(0 {vddl_start*vdd_logic} {t_vddl} {vddl_start*vdd_logic} {t_vddl+1u} {vddl_end*vdd_logic})

* control pins through the driver's source resistance
Vpd      pd_src      0 pwl(0 {pd_on*vddl_start*vdd_logic} {t_vddl} {pd_on*vddl_start*vdd_logic} {t_vddl+1u} {pd_on*vddl_end*vdd_logic})
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 {phase_a_on*vddl_start*vdd_logic} {t_vddl} {phase_a_on*vddl_start*vdd_logic} {t_vddl+1u} {phase_a_on*vddl_end*vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b     0 1k
Rclk     comp_clk    0 1k

* code 10, following VDDL
Rcode3 code3 vddl 1k
Rcode2 code2 0 1k
Rcode1 code1 vddl 1k
Rcode0 code0 0 1k

* electrodes
Rload e1 e2 20k

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

* KLU, because the sparse solver spent most of the slow corner's run time factorising. No
* analysis here is a .noise, which KLU would break.
.option klu

.control
set num_threads=1
save v(vdda) v(vddl) v(e1) v(e2)

* The largest step is 100 ns in every case, in place of the 20 ns that the print step gives: the
* supply ramps take 1 us or more and the currents measured here are static leakage.

* a) VDDL absent while VDDA ramps in 10 us, and b) VDDL 100 us late, pd following it
* Until VDDL rises at 100 us the late case is the absent one, so one run gives both figures.
alterparam t_vdda=10u
alterparam t_vddl=100u
alterparam vddl_start=0
alterparam vddl_end=1
alterparam pd_on=1
alterparam phase_a_on=0
reset
tran 20n 150u 0 100n
let ie = abs(v(e1) - v(e2)) / 20k
meas tran absent_max max ie from=10u to=100u
meas tran late_max max ie from=0 to=150u
let absent_na = absent_max * 1e9
let late_na = late_max * 1e9
if vecmax(time) > 149.9u
  echo "absent_na = $&absent_na"
  echo "late_na = $&late_na"
end

* c) VDDL lost at 40 us during phase A
* First-order integration in this case alone, because the reference powers down from a cold start
* here and the second-order steps stopped the solver in the area-1 HBT (ff MOS, wcs passives, -20 C).
alterparam t_vdda=1u
alterparam t_vddl=40u
alterparam vddl_start=1
alterparam vddl_end=0
alterparam pd_on=0
alterparam phase_a_on=1
reset
option maxord=1
tran 20n 70u 0 100n
let ie = abs(v(e1) - v(e2)) / 20k
meas tran i_before find ie at=39u
meas tran t_cross when v(vddl)=0.5 fall=1
let phase_ua = i_before * 1e6
echo "phase_ua = $&phase_ua"

* last time the current leaves 1 nA, or the end if it is still above
let t_last = 0
meas tran t_last when ie=1e-9 fall=last
let i_end = ie[length(ie) - 1]
if i_end > 1e-9
  let t_last = vecmax(time)
end
let loss_us = (t_last - t_cross) * 1e6
if loss_us < 0
  let loss_us = 0
end
meas tran loss_max max ie from=50u to=70u
let loss_na = loss_max * 1e9

* only a run that reached the end with current flowing before the loss counts
if vecmax(time) > 69.9u
  if i_before > 1u
    echo "loss_us = $&loss_us"
    echo "loss_na = $&loss_na"
  end
end
.endc
.end
