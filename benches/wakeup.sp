gopstimbias wake-up from power-down, current dumped
.include $ROOT/ip/gopstimbias.spice

.param tpd=20u

* solver
* KLU in place of Sparse, since Sparse's factorisation made the slow corner five times as
* slow as typ; this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
Vpd     pd_src     0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd     pd_src     pd 1k
Rphase_a phase_a 0 1k
Rphase_b phase_b 0 1k
Rclk     comp_clk 0 1k
Rcode3 code3 vddl 1k
Rcode2 code2 0 1k
Rcode1 code1 vddl 1k
Rcode0 code0 0 1k

* electrodes, idle and grounded by the bridge
Rload e1 e2 20k

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save v(vdda) v(pd) v(xdut.ret) i(Vdda)
tran 20n 80u
let idd = -i(Vdda)
meas tran peak_idd max idd from=20u to=80u
let peak_ua = peak_idd * 1e6
echo "peak_idd_ua = $&peak_ua"
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let vret = v(xdut.ret)
wrdata wakeup.dat pd vret
.endc
.end
