gopstimbias adaptor trip: code-10 current in compliance, then the load raised until the flag trips
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param tpd=2u
.param tphase=10u
.param trise=18u
.param tfast=2u
.param start_share=0.975
.param end_share=0.845
.param fast_rate=2meg
.param tstop=52.5u

* solver
* KLU in place of Sparse, since Sparse's factorisation took 60% of a slow-corner run and
* this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
* The active macro has no operating point that ngspice finds unaided, so the run wakes it up,
* with the comparator clock stopped until 1.5 us before the load rises. The phase request
* rises in 100 ns, since a 10 ns edge stalled code-0 mismatch samples at the switch-on.
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {tphase} 0 {tphase+100n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
Vclk     clk_free    0 pulse(0 {vdd_logic} {trise-1.5u} 5n 5n 495n 1u)
Bclk     clk_src     0 V={v(clk_free)*(1-v(tripped))}
Rclk     clk_src     comp_clk 1k

* code pins from the code parameter
Vcode3 code3_src 0 {vdd_logic*floor(code/8)}
Vcode2 code2_src 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_src 0 {vdd_logic*(code-2*floor(code/2))}
Rcode3 code3_src code3 1k
Rcode2 code2_src code2 1k
Rcode1 code1_src code1 1k
Rcode0 code0_src code0 1k

* current held just before the load rises
Vraise raising 0 pwl(0 0 {trise} 0 {trise+1n} 1)
Bhold  0 iload_hold I={(1-v(raising))*(i(Vmeter)*1e4-v(iload_hold))*1u}
Chold  iload_hold 0 1p
Rhold  iload_hold 0 1T
Brel   rel 0 V={i(Vmeter)*1e4/max(v(iload_hold), 1e-3)}

* load rise
* The series voltage follows a target share of the held current: 97.5% for the first 2 us,
* reached at full rate, then down by 0.4% per comparator cycle. The rate falls smoothly to zero
* as the current reaches the target, so the servo never overshoots.
Vtarget target 0 pwl(0 {start_share} {trise+tfast} {start_share} {tstop} {end_share})
Bramp  0 ramp I={1n*v(raising)*fast_rate*0.5*(1+tanh((v(rel)-v(target))/0.002))}
Cramp  ramp 0 1n
Rramp  ramp 0 100G

* clock stopped once the flag has tripped
* Nothing after the first flag is measured, and the idle comparator makes the rest of the run cheap.
Btrip  0 tripped I={5u*v(raising)*0.5*(1+tanh((v(flag)-0.5*vdd_logic)/0.05))*(1-v(tripped))}
Ctrip  tripped 0 1p
Rtrip  tripped 0 1T

* electrode pair with its ammeter
Rload  e1 load_rise 20k
Erise  load_rise load_mid ramp 0 1
Vmeter load_mid e2 0

* sequencer input on the flag pin
Cflag flag 0 10f

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag gopstimbias

.control
set num_threads=1
save i(Vmeter) v(flag) v(xdut.xadaptor.vsense) v(xdut.xadaptor.vreplica) v(raising)
tran 20n 56u

set wr_singlescale
set wr_vecnames
let iload = i(Vmeter)
let flag = v(flag)
let vsense = v(xdut.xadaptor.vsense)
let vreplica = v(xdut.xadaptor.vreplica)
let raising = v(raising)
wrdata trip.dat iload flag vsense vreplica raising
.endc
.end
