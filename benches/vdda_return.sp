gopstimbias analog supply collapse to 0 V and return in the middle of phase A, request held
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param tpd=2u
.param tphase=12u
.param tdown=20u
.param tedge=10u
.param tlow=20u

* solver
* KLU in place of Sparse, as in the supply step deck; this transient-only deck has no .noise.
.option klu

* supplies
* VDDL and the phase request stay up while VDDA collapses, as when the supply generator
* browns out under a running sequencer.
Vdda vdda 0 pwl(0 0 1u {vdd} {tdown} {vdd} {tdown+tedge} 0 {tdown+tedge+tlow} 0 {tdown+2*tedge+tlow} {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {tphase} 0 {tphase+10n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
* The comparator clock is held low. A 1 MHz clock here moved the peak by under 0.1% and the
* return by under 1 ns at typ and slow, and made the run nearly four times as long.
Rclk     comp_clk 0 1k

* code pins from the code parameter
Vcode3 code3_src 0 {vdd_logic*floor(code/8)}
Vcode2 code2_src 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_src 0 {vdd_logic*(code-2*floor(code/2))}
Rcode3 code3_src code3 1k
Rcode2 code2_src code2 1k
Rcode1 code1_src code1 1k
Rcode0 code0_src code0 1k

* electrode pair with its ammeter
Rload e1 load_mid 20k
Vmeter load_mid e2 0

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save i(Vmeter) v(vdda) v(xdut.vbp) v(xdut.iref)
tran 10n 70u

set wr_singlescale
set wr_vecnames
let vdda = v(vdda)
let iload = i(Vmeter)
let vbp = v(xdut.vbp)
let iref = v(xdut.iref)
wrdata vdda_return.dat vdda iload vbp iref
.endc
.end
