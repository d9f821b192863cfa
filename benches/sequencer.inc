* sequencer in Icarus through XSPICE bridges, outputs at VDDL with real edges

.subckt sequencer_cosim clk rst_n enable phase_a_req phase_b_req code_in3 code_in2 code_in1 code_in0 flag
+ phase_on
+ pd phase_a phase_b comp_clk code3 code2 code1 code0 ready flag_out

* inputs sampled at the middle of the VDDL swing
Ain [clk rst_n enable phase_a_req phase_b_req code_in3 code_in2 code_in1 code_in0 flag phase_on]
+ [d_clk d_rst_n d_enable d_req_a d_req_b d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag d_phase_on]
+ to_logic
.model to_logic adc_bridge(in_low={0.3*vdd_logic} in_high={0.7*vdd_logic})

Aseq [d_clk d_rst_n d_enable d_req_a d_req_b d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag
+ d_phase_on] [d_pd d_phase_a d_phase_b d_comp_clk d_code3 d_code2 d_code1 d_code0 d_ready d_flag_out] sequencer_vvp
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* output drivers, 2 ns edges and 1 kOhm as a standard cell would give
Aout [d_pd d_phase_a d_phase_b d_comp_clk d_code3 d_code2 d_code1 d_code0 d_ready d_flag_out]
+ [pd_drive phase_a_drive phase_b_drive comp_clk_drive code3_drive code2_drive code1_drive code0_drive
+ ready_drive flag_out_drive] to_vddl
.model to_vddl dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=2n t_fall=2n)
Rpd       pd_drive       pd       1k
Rphase_a  phase_a_drive  phase_a  1k
Rphase_b  phase_b_drive  phase_b  1k
Rcomp_clk comp_clk_drive comp_clk 1k
Rcode3    code3_drive    code3    1k
Rcode2    code2_drive    code2    1k
Rcode1    code1_drive    code1    1k
Rcode0    code0_drive    code0    1k
Rready    ready_drive    ready    1k
Rflag_out flag_out_drive flag_out 1k

.ends sequencer_cosim
