* electrode H-bridge with dump switch and phase decode

.subckt h_bridge vdda vss pd_b phase_a_h phase_b_h out e1 e2 ret active vbp

* input inverters
Xpa_n_p pa_n phase_a_h vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ logic PMOS, rated length for full supply
Xpa_n_n pa_n phase_a_h vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic NMOS, rated length for full supply
Xpb_n_p pb_n phase_b_h vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xpb_n_n pb_n phase_b_h vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase guard
* The timer runs while either raw request is on and resets only when both are off, so a
* guarded phase stays idle until its request falls instead of restarting.
Xany_p1   any   pa_n vdda  vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ request gate sizes, static logic
Xany_p2   any   pb_n vdda  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xany_n1   any   pa_n any_s vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xany_n2   any_s pb_n vss   vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xrun_n_p1 run_n any  vdda  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrun_n_p2 run_n pd_b vdda  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrun_n_n1 run_n any  run_s vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xrun_n_n2 run_s pd_b vss   vss  sg13_hv_nmos w=1u l=0.6u ng=1

* timer, a VBP copy charging a MIM capacitor
* Every PMOS here is an array finger's width (0.5u), so the currents follow the array over the
* corners, and VBP at VDDA in power-down turns them all off. Each is one long device: a
* series stack of fingers left internal nodes with only femtofarads and nanoamperes on
* them, which rang in the solver and stopped runs (doc/failures.md).
Xchg   timer vbp vdda vdda sg13_hv_pmos w=0.5u l=160u ng=1 $ one 160u channel, about 5 nA
Xtimer timer vss cap_cmim w=58u l=58u $ about 5 pF, 2 ms to the threshold at 5 nA
Xreset timer run_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 $ empties the capacitor in tens of ns between phases

* expiry, the timer against VBP
* The sinks take twice the reference current, so det falls when the timer is about 0.15 V
* below VBP. VBP, VDDA less the array's gate voltage, is lowest at the slow corner, which
* offsets that corner's smaller current and larger capacitor.
Xref   nref  vbp   vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 $ one 20u channel, about 40 nA
Xnref  nref  nref  vss  vss  sg13_hv_nmos w=1u l=4u ng=1 $ long for matched sinks at 40 nA
Xsink1 det   nref  vss  vss  sg13_hv_nmos w=1u l=4u ng=1 $ two sinks, twice the reference
Xsink2 det   nref  vss  vss  sg13_hv_nmos w=1u l=4u ng=1
Xdet   det   timer vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 $ the reference's size, gate on the timer

* allow, high while awake and unexpired
Xallow_n_p1 allow_n det   vdda    vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ request gate sizes, det swings to both rails
Xallow_n_p2 allow_n pd_b  vdda    vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xallow_n_n1 allow_n det   allow_s vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xallow_n_n2 allow_s pd_b  vss     vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xallow_p    allow   allow_n vdda  vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ drives the two request gates
Xallow_n    allow   allow_n vss   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase A request, gated by allow and blocked by phase B
Xa_req_n_p1 a_req_n allow     vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_req_n_p2 a_req_n phase_a_h vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_req_n_p3 a_req_n pb_n      vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_req_n_n1 a_req_n allow     a_s1 vss  sg13_hv_nmos w=1u l=0.6u ng=1 $ three in series
Xa_req_n_n2 a_s1    phase_a_h a_s2 vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xa_req_n_n3 a_s2    pb_n      vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xa_req_p    a_req   a_req_n   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_req_n    a_req   a_req_n   vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase B request, gated by allow and blocked by phase A
Xb_req_n_p1 b_req_n allow     vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_req_n_p2 b_req_n phase_b_h vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_req_n_p3 b_req_n pa_n      vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_req_n_n1 b_req_n allow     b_s1 vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_req_n_n2 b_s1    phase_b_h b_s2 vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_req_n_n3 b_s2    pa_n      vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_req_p    b_req   b_req_n   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_req_n    b_req   b_req_n   vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* request delays
* A starved inverter into a MIM capacitor gives about 20 ns both ways, which orders the dump
* against the phase switches without any static current.
Xa_slow_p  a_slow_n a_req    vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 $ starved pull-up
Xa_slow_n  a_slow_n a_req    vss  vss  sg13_hv_nmos w=0.5u l=10u ng=1 $ starved pull-down
Xa_slow_c  a_slow_n vss      cap_cmim w=10u l=10u $ about 150 fF
Xa_del_p   a_del    a_slow_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_del_n   a_del    a_slow_n vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xb_slow_p  b_slow_n b_req    vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
Xb_slow_n  b_slow_n b_req    vss  vss  sg13_hv_nmos w=0.5u l=10u ng=1
Xb_slow_c  b_slow_n vss      cap_cmim w=10u l=10u
Xb_del_p   b_del    b_slow_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_del_n   b_del    b_slow_n vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase switch enables, on at the request and off after the delay
Xa_sw_n_p1 a_sw_n_m a_req  vdda     vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ two in series
Xa_sw_n_p2 a_sw_n   a_del  a_sw_n_m vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xa_sw_n_n1 a_sw_n   a_req  a_sw_s   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xa_sw_n_n2 a_sw_n   a_del  a_sw_s   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xa_sw_n_n3 a_sw_s   pd_b   vss      vss  sg13_hv_nmos w=1u l=0.6u ng=1 $ off in power-down
Xa_sw_n_p3 a_sw_n   pd_b   vdda     vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_sw_p    a_sw     a_sw_n vdda     vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ drives two switch gates
Xa_sw_n    a_sw     a_sw_n vss      vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_sw_n_p1 b_sw_n_m b_req  vdda     vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xb_sw_n_p2 b_sw_n   b_del  b_sw_n_m vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xb_sw_n_n1 b_sw_n   b_req  b_sw_s   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xb_sw_n_n2 b_sw_n   b_del  b_sw_s   vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xb_sw_n_n3 b_sw_s   pd_b   vss      vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_sw_n_p3 b_sw_n   pd_b   vdda     vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_sw_p    b_sw     b_sw_n vdda     vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xb_sw_n    b_sw     b_sw_n vss      vss  sg13_hv_nmos w=1u l=0.6u ng=1

* dump enable, off only after the request has passed the delay
Xa_late_n_p1 a_late_n a_req    vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_late_n_p2 a_late_n a_del    vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xa_late_n_n1 a_late_n a_req    a_l1 vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xa_late_n_n2 a_l1     a_del    vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_late_n_p1 b_late_n b_req    vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_late_n_p2 b_late_n b_del    vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xb_late_n_n1 b_late_n b_req    b_l1 vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xb_late_n_n2 b_l1     b_del    vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xbusy_p1     busy     a_late_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xbusy_p2     busy     b_late_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xbusy_n1     busy     a_late_n busy1 vss sg13_hv_nmos w=1u l=0.6u ng=1
Xbusy_n2     busy1    b_late_n vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
Xdump_en_p   dump_en  busy     vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xdump_en_n   dump_en  busy     vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* ground enable, high whenever no phase is requested
Xidle_p1 idle_m a_req vdda   vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xidle_p2 idle   b_req idle_m vdda sg13_hv_pmos w=2u l=0.5u ng=1
Xidle_n1 idle   a_req vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xidle_n2 idle   b_req vss    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase state back to the logic, high while a phase switch is requested
Xactive_p active idle vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xactive_n active idle vss  vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* phase A path, out to e1 and e2 to ret
* The top switch is a transmission gate because out sits below 1 V at light loads,
* where a PMOS alone has almost no overdrive.
Xtop_a_p e1  a_sw_n out  vdda sg13_hv_pmos w=20u l=0.5u ng=4 $ conducts at high out
Xtop_a_n out a_sw   e1   vss  sg13_hv_nmos w=12u l=0.6u ng=2 $ conducts at low out, rated length
Xbot_a   e2  a_sw   ret  vss  sg13_hv_nmos w=12u l=0.6u ng=2 $ about 0.1 kOhm near ret, full gate drive for a phase

* phase B path, out to e2 and e1 to ret
Xtop_b_p e2  b_sw_n out  vdda sg13_hv_pmos w=20u l=0.5u ng=4
Xtop_b_n out b_sw   e2   vss  sg13_hv_nmos w=12u l=0.6u ng=2
Xbot_b   e1  b_sw   ret  vss  sg13_hv_nmos w=12u l=0.6u ng=2

* idle grounds and dump
Xgnd_1 e1  idle    vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ holds full supply in power-down
Xgnd_2 e2  idle    vss vss sg13_hv_nmos w=2u l=0.6u ng=1
Xdump  out dump_en ret vss sg13_hv_nmos w=4u l=0.6u ng=1 $ carries the array current at idle

.ends h_bridge
