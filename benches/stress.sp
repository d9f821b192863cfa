gopstimbias device stress: wake-up, then both phase edges with the comparator clocked
.include $ROOT/ip/gopstimbias.spice

.param code=15
.param tpd=2u
.param ta_on=12u
.param ta_off=17u
.param tb_on=19u
.param tb_off=24u

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins with logic edges through the driver's source resistance
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+2n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {ta_on} 0 {ta_on+2n} {vdd_logic} {ta_off} {vdd_logic} {ta_off+2n} 0)
Rphase_a phase_a_src phase_a 1k
Vphase_b phase_b_src 0 pwl(0 0 {tb_on} 0 {tb_on+2n} {vdd_logic} {tb_off} {vdd_logic} {tb_off+2n} 0)
Rphase_b phase_b_src phase_b 1k
Vclk     clk_src     0 pulse(0 {vdd_logic} {tpd+1u} 2n 2n 498n 1u)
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

* electrode pair at its highest load
Rload e1 e2 30k
Cflag flag 0 10f
Cphase_on phase_on 0 10f

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

* KLU, because the sparse solver spent most of the slow corner's run time factorising. No
* analysis here is a .noise, which KLU would break.
.option klu

.control
set num_threads=1
save all
tran 10n 26u

* every device's terminals at every time point the simulator took, since an undershoot at a
* phase end lasts about 1 ns and falls between the points of a 10 ns grid
listing e > listing.txt
write stress.raw
.endc
.end
