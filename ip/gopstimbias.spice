* gopstimbias analog top

.subckt gopstimbias vdda vddl vss e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on

* control into the VDDA domain
Xlu_pd      vddl vdda vss pd       pd_h       pd_b_h       vddl_low level_up
Xlu_phase_a vddl vdda vss phase_a  phase_a_h  phase_a_h_b  vss      level_up
Xlu_phase_b vddl vdda vss phase_b  phase_b_h  phase_b_h_b  vss      level_up
Xlu_clk     vddl vdda vss comp_clk comp_clk_h comp_clk_h_b vss      level_up
Xlu_code3   vddl vdda vss code3    codeh3     codeh3_b     vss      level_up
Xlu_code2   vddl vdda vss code2    codeh2     codeh2_b     vss      level_up
Xlu_code1   vddl vdda vss code1    codeh1     codeh1_b     vss      level_up
Xlu_code0   vddl vdda vss code0    codeh0     codeh0_b     vss      level_up
Xmonitor    vdda vddl vss vddl_low vddl_monitor

* current path
Xref    vdda vss pd_h pd_b_h iref ota_out ota_out reference
Xbias   vdda vss pd_h pd_b_h iref vbp vbc bias
Xarray  vdda vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b out output_array
Xbridge vdda vss pd_b_h phase_a_h phase_b_h out e1 e2 ret active_h vbp h_bridge

* adaptor and flag back to VDDL
Xadaptor vdda vss ret vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b comp_clk_h flag_h flag_h_b adaptor
Xld_flag vddl vss flag_h_b flag level_down

* phase state back to VDDL
* Two inverters, so that phase_on is low with VDDA absent and active_h low.
Xld_active   vddl vss active_h active_l level_down
Xld_phase_on vddl vss active_l phase_on level_down

* estimated wire loads
Cw_pd_h     pd_h       vss 20f
Cw_pd_b_h   pd_b_h     vss 20f
Cw_phase_a  phase_a_h  vss 15f
Cw_phase_b  phase_b_h  vss 15f
Cw_clk_h    comp_clk_h vss 15f
Cw_code3    codeh3     vss 15f
Cw_code2    codeh2     vss 15f
Cw_code1    codeh1     vss 15f
Cw_code0    codeh0     vss 15f
Cw_iref     iref       vss 10f
Cw_vbp      vbp        vss 40f
Cw_vbc      vbc        vss 40f
Cw_out      out        vss 50f
Cw_ret      ret        vss 30f
Cw_flag_h   flag_h_b   vss 10f
Cw_active_h active_h   vss 10f
Cw_e1       e1         vss 20f
Cw_e2       e2         vss 20f

.ends gopstimbias
