gopstimbias supply current in power-down, sequencer clocked
.include $ROOT/ip/gopstimbias.spice
.include $ROOT/benches/sequencer.inc

* solver
* KLU in place of Sparse, since Sparse's factorisation made the slow corner five times as
* slow as typ; this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* bench clock and requests at VDDL levels
* enable stays low, so the sequencer holds pd high and its clock gate holds comp_clk low
Vclk    clk_src 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Rclk    clk_src clk 1k
Vrst    rst_src 0 pwl(0 0 2u 0 2.01u {vdd_logic})
Rrst    rst_src rst_n 1k
Renable enable 0 1k
Rreq_a  phase_a_req 0 1k
Rreq_b  phase_b_req 0 1k

* code_in = 10
Rcode_in3 code_in3 vddl 1k
Rcode_in2 code_in2 0 1k
Rcode_in1 code_in1 vddl 1k
Rcode_in0 code_in0 0 1k

Xseq clk rst_n enable phase_a_req phase_b_req code_in3 code_in2 code_in1 code_in0 flag phase_on
+ pd phase_a phase_b comp_clk code3 code2 code1 code0 ready flag_out sequencer_cosim

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

* electrodes
Rload e1 e2 20k

.control
set num_threads=1
save i(Vdda) i(Vddl)
tran 50n 40u

* mean currents once settled
let idd = -i(Vdda)
let iddl = -i(Vddl)
meas tran idd_mean avg idd from=20u to=40u
meas tran iddl_mean avg iddl from=20u to=40u
let idd_na = idd_mean * 1e9
let ivddl_na = iddl_mean * 1e9
echo "idd_na = $&idd_na"
echo "ivddl_na = $&ivddl_na"
.endc
.end
