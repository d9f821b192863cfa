gopstimbias supply step of 300 mV in 1 us, down and back up, in the middle of phase A
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param tpd=2u
.param tphase=12u
.param tdown=20u
.param tup=30u
.param tedge=1u
* Each corner steps towards the middle of the supply range, so typ and fast go down
* by 300 mV and back, and slow goes up from 2.8 V and back.
.param vstep={vdd > 3.05 ? -0.3 : 0.3}

* solver
* KLU in place of Sparse, since Sparse's factorisation made the slow corner five times as
* slow as typ; this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd} {tdown} {vdd} {tdown+tedge} {vdd+vstep} {tup} {vdd+vstep} {tup+tedge} {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {tphase} 0 {tphase+10n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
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
save i(Vmeter) v(vdda)
tran 10n 40u

set wr_singlescale
set wr_vecnames
let vdda = v(vdda)
let iload = i(Vmeter)
wrdata supply_step.dat vdda iload
.endc
.end
