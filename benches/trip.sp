gopstimbias adaptor trip: the load share searched by halving until the flag trips, at code 10 and then at code 0
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param second_code=0
.param tpd=1.5u
.param hold_window=2u
.param trise=11.5u
.param tfirst={trise+2.5u}
.param tlast={tfirst+5u}
.param tphase_off={tlast+1u}
.param tphase_on={tphase_off+1u}
.param tcode={tphase_off+0.5u}
.param trise2={trise+13u}
.param tfirst2={trise2+2.5u}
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
* released, so the switch-on and the wake-up are one event. The comparator clock runs only
* for the decision that clears the flag 0.5 us before each rise of the load, and from 0.3 us
* before each search's first decision to 0.7 us after its last: its edges cost most of a run,
* and no decision is read while the load swings to the first target and settles.
* Between the searches phase A ends 1 us after the last decision, the code changes 0.5 us
* later with phase A off, and phase A starts again 0.5 us after that.
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 {vdd_logic} {tphase_off} {vdd_logic} {tphase_off+10n} 0 {tphase_on} 0
+ {tphase_on+10n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
Vclk     clk_free    0 pulse(0 {vdd_logic} {trise-0.5u} 5n 5n 495n 1u)
Vclk_on  clk_on      0 pwl(0 1 {trise+0.2u} 1 {trise+0.201u} 0 {tfirst-0.3u} 0 {tfirst-0.299u} 1
+ {tlast+0.7u} 1 {tlast+0.701u} 0 {trise2-0.8u} 0 {trise2-0.799u} 1 {trise2+0.2u} 1 {trise2+0.201u} 0
+ {tfirst2-0.3u} 0 {tfirst2-0.299u} 1)
Bclk     clk_src     0 V={v(clk_free)*v(clk_on)}
Rclk     clk_src     comp_clk 1k

* code pins, from code to second_code with phase A off
Vcode3 code3_src 0 pwl(0 {vdd_logic*floor(code/8)} {tcode} {vdd_logic*floor(code/8)}
+ {tcode+10n} {vdd_logic*floor(second_code/8)})
Vcode2 code2_src 0 pwl(0 {vdd_logic*(floor(code/4)-2*floor(code/8))} {tcode} {vdd_logic*(floor(code/4)-2*floor(code/8))}
+ {tcode+10n} {vdd_logic*(floor(second_code/4)-2*floor(second_code/8))})
Vcode1 code1_src 0 pwl(0 {vdd_logic*(floor(code/2)-2*floor(code/4))} {tcode} {vdd_logic*(floor(code/2)-2*floor(code/4))}
+ {tcode+10n} {vdd_logic*(floor(second_code/2)-2*floor(second_code/4))})
Vcode0 code0_src 0 pwl(0 {vdd_logic*(code-2*floor(code/2))} {tcode} {vdd_logic*(code-2*floor(code/2))}
+ {tcode+10n} {vdd_logic*(second_code-2*floor(second_code/2))})
Rcode3 code3_src code3 1k
Rcode2 code2_src code2 1k
Rcode1 code1_src code1 1k
Rcode0 code0_src code0 1k

* current held just before each rise of the load
* The mean over the hold_window before the rise, the same window as the measurement's
* reference, so that the servo's share and the measured share are the same. Each search
* has its own hold.
Vrefwin  refwin  0 pwl(0 0 {trise-hold_window-0.5n} 0 {trise-hold_window+0.5n} 1 {trise-0.5n} 1 {trise+0.5n} 0)
Vrefwin2 refwin2 0 pwl(0 0 {trise2-hold_window-0.5n} 0 {trise2-hold_window+0.5n} 1 {trise2-0.5n} 1 {trise2+0.5n} 0)
Vsecond  second  0 pwl(0 0 {tphase_off} 0 {tphase_off+1n} 1)
Vraise   raising 0 pwl(0 0 {trise} 0 {trise+1n} 1 {tlast+0.5u} 1 {tlast+0.5u+1n} 0 {trise2} 0 {trise2+1n} 1)
Bhold   0 iload_hold  I={v(refwin)*i(Vmeter)*1e4*1p/hold_window}
Chold   iload_hold 0 1p
Rhold   iload_hold 0 1T
Bhold2  0 iload_hold2 I={v(refwin2)*i(Vmeter)*1e4*1p/hold_window}
Chold2  iload_hold2 0 1p
Rhold2  iload_hold2 0 1T
Brel    rel 0 V={i(Vmeter)*1e4/max((1-v(second))*v(iload_hold)+v(second)*v(iload_hold2), 1e-3)}

* search of the share by halving
* Decision k is the comparator's at the clock edge tfirst + k us. In the 50 ns from 500 ns after
* that edge the target share moves by first_step / 2^k, up if the flag is high (the current
* is short of the trip) and down if it is low. The load servo follows it from 550 to 950 ns
* and holds still from 50 ns before each decision to 550 ns after it, so every decision sees
* a fixed load. The second search repeats the first from tfirst2 with a target of its own.
* Six decisions from 91% cover 83.25 to 98.75% and end on a bracket of 0.25%.
Vsearch searching 0 pwl(0 0 {tfirst-0.45u} 0 {tfirst-0.45u+1n} 1 {tlast+0.45u} 1 {tlast+0.45u+1n} 0
+ {tfirst2-0.45u} 0 {tfirst2-0.45u+1n} 1)
Vupdate update 0 pulse(0 1 {tfirst+500n} 1n 1n 48n 1u)
Vstep   step   0 pwl(0 {first_step} {tfirst+0.9u} {first_step} {tfirst+1.1u} {first_step/2}
+ {tfirst+1.9u} {first_step/2} {tfirst+2.1u} {first_step/4} {tfirst+2.9u} {first_step/4} {tfirst+3.1u} {first_step/8}
+ {tfirst+3.9u} {first_step/8} {tfirst+4.1u} {first_step/16} {tfirst+4.9u} {first_step/16} {tfirst+5.1u} {first_step/32}
+ {tfirst2-0.1u} {first_step/32} {tfirst2+0.1u} {first_step}
+ {tfirst2+0.9u} {first_step} {tfirst2+1.1u} {first_step/2} {tfirst2+1.9u} {first_step/2} {tfirst2+2.1u} {first_step/4}
+ {tfirst2+2.9u} {first_step/4} {tfirst2+3.1u} {first_step/8} {tfirst2+3.9u} {first_step/8} {tfirst2+4.1u} {first_step/16}
+ {tfirst2+4.9u} {first_step/16} {tfirst2+5.1u} {first_step/32})
Bmove  0 moved I={(1-v(second))*v(searching)*v(update)*tanh((v(flag)-0.5*vdd_logic)/0.05)*v(step)*1p/49n}
Cmove  moved 0 1p
Rmove  moved 0 1T
Bmove2 0 moved2 I={v(second)*v(searching)*v(update)*tanh((v(flag)-0.5*vdd_logic)/0.05)*v(step)*1p/49n}
Cmove2 moved2 0 1p
Rmove2 moved2 0 1T
Btarget target 0 V={first_share+(1-v(second))*v(moved)+v(second)*v(moved2)}
Vservo servo 0 pwl(0 0 {trise} 0 {trise+1n} 1 {trise+450n} 1 {trise+451n} 0
+ {trise2} 0 {trise2+1n} 1 {trise2+450n} 1 {trise2+451n} 0)
Vwindow window 0 pulse(0 1 {tfirst-1.45u} 1n 1n 398n 1u)

* load servo
* The series voltage moves at up to 5 V/us toward the target share, in the 450 ns after each
* rise and then only inside each window while the load is raised, the first two of which come
* before the first decision. The load is still over every clock edge. The first decision comes
* 2 us after the load has swung by some 2 V, which disturbs the shared gate lines and the
* replica for about a microsecond (a decision 1 us after the swing read the inputs 1 mV off
* their settled difference). Inside 3% of the target the rate falls in proportion, which makes
* the servo a first-order loop of some 10 ns. After the first search the series voltage
* returns to zero at the same rate while phase A is off, which costs fewer solver iterations
* than the same swing with the phase on.
Bramp  0 ramp I={1n*slew*max(v(servo), v(window)*v(raising))*tanh((v(rel)-v(target))/width)}
Bback  0 ramp I={-1n*slew*v(returning)*tanh(v(ramp)/0.1)}
Vback  returning 0 pwl(0 0 {tphase_off+50n} 0 {tphase_off+51n} 1 {tphase_on-0.1u} 1 {tphase_on-0.1u+1n} 0)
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
+ v(code3) v(code2) v(code1) v(code0)
* to 0.45 us after tfirst2 + 5 us: the flag of the last decision is read 400 ns after its edge,
* and the run ends before the clock falls again.
* The largest step is 100 ns, since the quiet wake-up does not need the 20 ns that the print
* step would impose; every edge is a breakpoint of its source.
tran 20n 32.45u 0 100n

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
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
wrdata trip.dat iload flag vsense vreplica raising searching clock target ramp code3 code2 code1 code0
.endc
.end
