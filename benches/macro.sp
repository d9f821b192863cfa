gopstimbias whole macro: wake-up, then one biphasic pulse of 50 us per phase into 20 kOhm
.include $ROOT/ip/gopstimbias.spice
.include $ROOT/benches/sequencer.inc

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* bench clock and requests at VDDL levels
Vclk      clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk      clk_src clk 1k
Vrst      rst_src 0 pwl(0 0 2u 0 2.01u {vdd_logic})
Rrst      rst_src rst_n 1k
Venable   enable_src 0 pwl(0 0 5u 0 5.01u {vdd_logic})
Renable   enable_src enable 1k
Vreq_a    req_a_src 0 pwl(0 0 34u 0 34.01u {vdd_logic} 84u {vdd_logic} 84.01u 0)
Rreq_a    req_a_src phase_a_req 1k
Vreq_b    req_b_src 0 pwl(0 0 85u 0 85.01u {vdd_logic} 135u {vdd_logic} 135.01u 0)
Rreq_b    req_b_src phase_b_req 1k

* code_in = 10
Rcode_in3 code_in3 vddl 1k
Rcode_in2 code_in2 0 1k
Rcode_in1 code_in1 vddl 1k
Rcode_in0 code_in0 0 1k

Xseq clk rst_n enable phase_a_req phase_b_req code_in3 code_in2 code_in1 code_in0 flag phase_on
+ pd phase_a phase_b comp_clk code3 code2 code1 code0 ready flag_out sequencer_cosim

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

* electrode pair
Rload e1 e2 20k

* every vector kept on the 50 ns output grid
.options interp

* The comparator and the shifters cut the step to a fraction of a ns at every clock edge. The default
* relative tolerance halves the run time, and at typ the phase currents and active power agreed with
* a run at 1e-4 to within 0.02%.
.options reltol=1e-3

* KLU, because the sparse solver spent most of the slow corner's run time factorising. No
* analysis here is a .noise, which KLU would break.
.option klu

.control
set num_threads=1
save v(vdda) i(Vdda) v(e1) v(e2) v(flag) v(ready) v(phase_a) v(phase_b)
tran 50n 140u

set wr_singlescale
set wr_vecnames
let vdda = v(vdda)
let idd = -i(Vdda)
let iload = (v(e1) - v(e2)) / 20k
let flag = v(flag)
let ready = v(ready)
let phase_a = v(phase_a)
let phase_b = v(phase_b)
wrdata macro.dat vdda idd iload flag ready phase_a phase_b
.endc
.end
