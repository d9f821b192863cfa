gopstimbias adaptor trip: code-10 current in compliance, then the load share searched by halving until the flag trips
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param tpd=1.5u
.param trise=13u
.param tfirst={trise+2.5u}
.param first_share=0.91
.param first_step=0.04
.param slew=5meg
.param width=0.03

* solver
* KLU in place of Sparse, since Sparse's factorisation took 60% of a slow-corner run and
* this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu
* The absolute current tolerance is 1e-13 A in place of ngspice's 1e-12 A. With the default,
* 5 of 160 runs over mismatch (trip bench at typ, slow and fast) stopped with 'timestep too
* small' at a comparator decision; each of them ran to its end with 1e-13 A, which backward
* Euler, a relative tolerance of 5e-5 and trtol=3 did not all do (doc/failures.md).
.option abstol=1e-13

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
* The active macro has no operating point that ngspice finds unaided, so the run wakes it up.
* The phase A request is high from the start: the bridge holds it off until power-down is
* released, so the switch-on and the wake-up are one event, and the current has 6.5 us to
* settle before the reference window. The comparator clock starts 0.5 us before the load
* rises, so that one decision clears the flag before the rise, and then stops, low, until
* the first decision of the search: its edges cost most of a run, and no decision is read
* while the load swings to the first target and settles.
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 {vdd_logic}
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
Vclk     clk_free    0 pulse(0 {vdd_logic} {trise-0.5u} 5n 5n 495n 1u)
Vclk_on  clk_on      0 pwl(0 1 {trise+0.2u} 1 {trise+0.201u} 0 {tfirst-0.3u} 0 {tfirst-0.299u} 1)
Bclk     clk_src     0 V={v(clk_free)*v(clk_on)}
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
* The mean over the 5 us before the rise, the same window as the measurement's reference, so
* that the servo's share and the measured share are the same.
Vrefwin refwin 0 pwl(0 0 {trise-5u-0.5n} 0 {trise-5u+0.5n} 1 {trise-0.5n} 1 {trise+0.5n} 0)
Vraise raising 0 pwl(0 0 {trise} 0 {trise+1n} 1)
Bhold  0 iload_hold I={v(refwin)*i(Vmeter)*1e4*1p/5u}
Chold  iload_hold 0 1p
Rhold  iload_hold 0 1T
Brel   rel 0 V={i(Vmeter)*1e4/max(v(iload_hold), 1e-3)}

* search of the share by halving
* Decision k is the comparator's at the clock edge tfirst + k us. In the 50 ns from 500 ns after
* that edge the target share moves by first_step / 2^k, up if the flag is high (the current
* is short of the trip) and down if it is low. The load servo follows it from 550 to 950 ns
* and holds still from 50 ns before each decision to 550 ns after it, so every decision sees
* a fixed load.
* Six decisions from 91% cover 83.25 to 98.75% and end on a bracket of 0.25%.
Vsearch searching 0 pwl(0 0 {tfirst-0.45u} 0 {tfirst-0.45u+1n} 1)
Vupdate update 0 pulse(0 1 {tfirst+500n} 1n 1n 48n 1u)
Vstep   step   0 pwl(0 {first_step} {tfirst+0.9u} {first_step} {tfirst+1.1u} {first_step/2}
+ {tfirst+1.9u} {first_step/2} {tfirst+2.1u} {first_step/4} {tfirst+2.9u} {first_step/4} {tfirst+3.1u} {first_step/8}
+ {tfirst+3.9u} {first_step/8} {tfirst+4.1u} {first_step/16} {tfirst+4.9u} {first_step/16} {tfirst+5.1u} {first_step/32})
Bmove  0 moved I={v(searching)*v(update)*tanh((v(flag)-0.5*vdd_logic)/0.05)*v(step)*1p/49n}
Cmove  moved 0 1p
Rmove  moved 0 1T
Btarget target 0 V={first_share+v(moved)}
Vservo servo 0 pwl(0 0 {trise} 0 {trise+1n} 1 {trise+450n} 1 {trise+451n} 0)
Vwindow window 0 pulse(0 1 {tfirst-1.45u} 1n 1n 398n 1u)

* load servo
* The series voltage moves at up to 5 V/us toward the target share, in the 450 ns after the
* rise and then only inside each window, the first two of which come before the first decision.
* The load is still over every clock edge. The first decision comes 2 us after the load has
* swung by some 2 V, which disturbs the shared gate lines and the replica for about a
* microsecond (a decision 1 us after the swing read the inputs 1 mV off their settled difference).
* Inside 3% of the target the rate falls in proportion, which makes the servo a first-order
* loop of some 10 ns.
Bramp  0 ramp I={1n*slew*max(v(servo), v(window))*tanh((v(rel)-v(target))/width)}
Cramp  ramp 0 1n
Rramp  ramp 0 100G

* electrode pair with its ammeter
Rload  e1 load_rise 20k
Erise  load_rise load_mid ramp 0 1
Vmeter load_mid e2 0

* sequencer input on the flag pin
Cflag flag 0 10f
Cphase_on phase_on 0 10f

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save i(Vmeter) v(flag) v(xdut.xadaptor.vsense) v(xdut.xadaptor.vreplica) v(raising) v(searching) v(comp_clk) v(target) v(ramp)
* to 5.6 us after tfirst: the flag of the sixth decision is read 400 ns after its edge.
* The largest step is 100 ns, since the quiet wake-up does not need the 20 ns that the print
* step would impose; every edge is a breakpoint of its source.
tran 20n 21.1u 0 100n

set wr_singlescale
set wr_vecnames
let iload = i(Vmeter)
let flag = v(flag)
let vsense = v(xdut.xadaptor.vsense)
let vreplica = v(xdut.xadaptor.vreplica)
let raising = v(raising)
let searching = v(searching)
let clock = v(comp_clk)
let target = v(target)
let ramp = v(ramp)
wrdata trip.dat iload flag vsense vreplica raising searching clock target ramp
.endc
.end
