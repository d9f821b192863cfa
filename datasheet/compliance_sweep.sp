gopstimbias compliance: code-10 current against load, 0 to 80 kOhm in steps of 2.5 kOhm
.include $ROOT/ip/gopstimbias.spice

.param code=10
.param tpd=2u
.param tphase=12u
.param tstart=20u
.param thold=3u
.param tedge=200n
.param rstep=2.5
.param steps=32

* solver
* KLU in place of Sparse, as in the compliance bench; this transient-only deck has no .noise.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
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

* load staircase in kOhm
* Zero until tstart, then one step of rstep in the first tedge of every thold, held for the
* rest of it. Each step is read over the 500 ns that end 50 ns before the next one.
Bstair rload_k 0 V={rstep*min(steps, floor(max(0, time-tstart)/thold)
+ + min(1, (max(0, time-tstart)/thold - floor(max(0, time-tstart)/thold))*thold/tedge))}

* electrode pair: the staircase as a current-controlled resistor, with its ammeter
Bload  e1 load_mid V={i(Vmeter)*v(rload_k)*1k}
Vmeter load_mid e2 0

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save i(Vmeter) v(e1) v(e2) v(rload_k)
tran 20n 116u 0 100n

meas tran i10k avg i(Vmeter) from=31.45u to=31.95u
meas tran i30k avg i(Vmeter) from=55.45u to=55.95u
let i10k_ua = i10k * 1e6
let i30k_ua = i30k * 1e6
let droop_pct = (i10k_ua - i30k_ua) / i10k_ua * 100
echo "i10k_ua = $&i10k_ua"
echo "i30k_ua = $&i30k_ua"
echo "droop_pct = $&droop_pct"

set wr_singlescale
set wr_vecnames
let iload = i(Vmeter)
let vload = v(e1) - v(e2)
let rload_k = v(rload_k)
wrdata compliance_sweep.dat iload vload rload_k
.endc
.end
