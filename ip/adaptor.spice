* current adaptor: sense resistor, 1/11 replica, clocked comparator and flag latch

.subckt adaptor vdda vss ret vbp vbc codeh3 codeh2 codeh1 codeh0 codeh3_b codeh2_b codeh1_b codeh0_b comp_clk_h flag_h flag_h_b

* sense resistor
* All 20 resistor segments share one rppd unit, so the 1 to 10 ratio and the source match track.
Xrsense ret vss vss rppd w=2u l=38.4u b=0 $ one unit segment, about 5 kOhm

* sense side source resistance
* Nine more segments in series bring the sense input to the 50 kOhm of the replica node,
* so the comparator kickback settles alike on both inputs.
Xrseries1 ret sser1 vss rppd w=2u l=38.4u b=0
Xrseries2 sser1 sser2 vss rppd w=2u l=38.4u b=0
Xrseries3 sser2 sser3 vss rppd w=2u l=38.4u b=0
Xrseries4 sser3 sser4 vss rppd w=2u l=38.4u b=0
Xrseries5 sser4 sser5 vss rppd w=2u l=38.4u b=0
Xrseries6 sser5 sser6 vss rppd w=2u l=38.4u b=0
Xrseries7 sser6 sser7 vss rppd w=2u l=38.4u b=0
Xrseries8 sser7 sser8 vss rppd w=2u l=38.4u b=0
Xrseries9 sser8 vsense vss rppd w=2u l=38.4u b=0

* replica resistor, ten segments
Xrrep1 vreplica srep1 vss rppd w=2u l=38.4u b=0
Xrrep2 srep1 srep2 vss rppd w=2u l=38.4u b=0
Xrrep3 srep2 srep3 vss rppd w=2u l=38.4u b=0
Xrrep4 srep3 srep4 vss rppd w=2u l=38.4u b=0
Xrrep5 srep4 srep5 vss rppd w=2u l=38.4u b=0
Xrrep6 srep5 srep6 vss rppd w=2u l=38.4u b=0
Xrrep7 srep6 srep7 vss rppd w=2u l=38.4u b=0
Xrrep8 srep7 srep8 vss rppd w=2u l=38.4u b=0
Xrrep9 srep8 srep9 vss rppd w=2u l=38.4u b=0
Xrrep10 srep9 vss vss rppd w=2u l=38.4u b=0

* input filter capacitors
Xcsense   vsense   vss cap_cmim w=37u l=37u $ about 2 pF, 100 ns with the source
Xcreplica vreplica vss cap_cmim w=37u l=37u

* replica cascode gate switches
Xrup0   rcg0 codeh0   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrpass0 rcg0 codeh0_b vbc  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrup1   rcg1 codeh1   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrpass1 rcg1 codeh1_b vbc  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrup2   rcg2 codeh2   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrpass2 rcg2 codeh2_b vbc  vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrup3   rcg3 codeh3   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xrpass3 rcg3 codeh3_b vbc  vdda sg13_hv_pmos w=1u l=0.5u ng=1

* replica always-on group, 10 units
Xrm00 rs00 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1 $ one finger of the output unit
Xrc00 vreplica vbc rs00 vdda sg13_hv_pmos w=0.5u l=1u ng=1 $ one finger of the output cascode
Xrm01 rs01 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc01 vreplica vbc rs01 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm02 rs02 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc02 vreplica vbc rs02 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm03 rs03 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc03 vreplica vbc rs03 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm04 rs04 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc04 vreplica vbc rs04 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm05 rs05 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc05 vreplica vbc rs05 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm06 rs06 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc06 vreplica vbc rs06 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm07 rs07 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc07 vreplica vbc rs07 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm08 rs08 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc08 vreplica vbc rs08 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm09 rs09 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc09 vreplica vbc rs09 vdda sg13_hv_pmos w=0.5u l=1u ng=1

* replica bit 0, 1 unit
Xrm10 rs10 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc10 vreplica rcg0 rs10 vdda sg13_hv_pmos w=0.5u l=1u ng=1

* replica bit 1, 2 units
Xrm20 rs20 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc20 vreplica rcg1 rs20 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm21 rs21 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc21 vreplica rcg1 rs21 vdda sg13_hv_pmos w=0.5u l=1u ng=1

* replica bit 2, 4 units
Xrm40 rs40 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc40 vreplica rcg2 rs40 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm41 rs41 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc41 vreplica rcg2 rs41 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm42 rs42 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc42 vreplica rcg2 rs42 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm43 rs43 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc43 vreplica rcg2 rs43 vdda sg13_hv_pmos w=0.5u l=1u ng=1

* replica bit 3, 8 units
Xrm80 rs80 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc80 vreplica rcg3 rs80 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm81 rs81 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc81 vreplica rcg3 rs81 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm82 rs82 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc82 vreplica rcg3 rs82 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm83 rs83 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc83 vreplica rcg3 rs83 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm84 rs84 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc84 vreplica rcg3 rs84 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm85 rs85 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc85 vreplica rcg3 rs85 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm86 rs86 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc86 vreplica rcg3 rs86 vdda sg13_hv_pmos w=0.5u l=1u ng=1
Xrm87 rs87 vbp vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1
Xrc87 vreplica rcg3 rs87 vdda sg13_hv_pmos w=0.5u l=1u ng=1

* comparator clock
Xclk_b_p clk_b comp_clk_h vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ drives the tail and both resets
Xclk_b_n clk_b comp_clk_h vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1

* preamplifier, integrates while comp_clk_h is high
* The tail is cut as soon as the latch has decided, so the pair's source and drains stop
* well below VDDA and the pair's channel charge is not pumped into the inputs every cycle.
* The long current-limiting device has its gate tied and sits next to VDDA. With its large
* gate on the clock it lifted a floating node 1 V above VDDA at every reset.
Xtail      tail_s   vss      vdda     vdda sg13_hv_pmos w=0.5u l=20u ng=1 $ about 3 uA, pair near weak inversion
Xtail_cut  tail_m   decided  tail_s   vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 $ switch, off once either output falls
Xtail_clk  tail     clk_b    tail_m   vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 $ switch, on while evaluating
Xin_s      int_s    vsense   tail     vdda sg13_hv_pmos w=40u l=5u ng=8 $ 200 um2, 0.45 mV sigma for the pair
Xin_r      int_r    vreplica tail     vdda sg13_hv_pmos w=40u l=5u ng=8 $ 200 um2, 0.45 mV sigma for the pair
Xreset_s   int_s    clk_b    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1 $ holds the integration node at ground
Xreset_r   int_r    clk_b    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1 $ holds the integration node at ground

* latch, precharged high, decides when an integration node passes the NMOS threshold
* The latch decides with the integration nodes near 1 V, half a volt below the pair's common
* source, so the pair is still in saturation and amplifying when the latch acts.
Xfoot_s    foot_s   int_s    vss      vss  sg13_hv_nmos w=5u l=4u ng=1 $ 20 um2, its threshold offset is divided by the preamplifier gain
Xfoot_r    foot_r   int_r    vss      vss  sg13_hv_nmos w=5u l=4u ng=1 $ 20 um2, its threshold offset is divided by the preamplifier gain
Xlatch_s   out_s    out_r    foot_s   vss  sg13_hv_nmos w=2u l=2u ng=1 $ 4 um2, fully on until regeneration starts
Xlatch_r   out_r    out_s    foot_r   vss  sg13_hv_nmos w=2u l=2u ng=1 $ 4 um2, fully on until regeneration starts
Xcross_s   out_s    out_r    vdda     vdda sg13_hv_pmos w=2u l=2u ng=1 $ 4 um2, off until an output has fallen by a threshold
Xcross_r   out_r    out_s    vdda     vdda sg13_hv_pmos w=2u l=2u ng=1 $ 4 um2, off until an output has fallen by a threshold
Xpre_s     out_s    comp_clk_h vdda   vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ precharge, off while evaluating
Xpre_r     out_r    comp_clk_h vdda   vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ precharge, off while evaluating

* tail cut, high once either output has fallen
Xdec_p_s   decided  out_s    vdda     vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
Xdec_p_r   decided  out_r    vdda     vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
Xdec_n_s   decided  out_s    dec_m    vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xdec_n_r   dec_m    out_r    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* output buffers
* Both latch outputs see the same load whatever the flag holds. The flag latch's own gates
* on the outputs made the comparator remember its last decision by about 2 mV.
Xbuf_p_s   set      out_s    vdda     vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
Xbuf_n_s   set      out_s    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xbuf_p_r   clear    out_r    vdda     vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
Xbuf_n_r   clear    out_r    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* flag latch of two NOR gates, set when out_s falls, which is when the sense input is the lower
Xflag_p1   flag_m   clear    vdda     vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xflag_p2   flag_h   flag_h_b flag_m   vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xflag_n1   flag_h   clear    vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xflag_n2   flag_h   flag_h_b vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xflag_b_p1 flag_b_m set      vdda     vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xflag_b_p2 flag_h_b flag_h   flag_b_m vdda sg13_hv_pmos w=1u l=0.5u ng=1
Xflag_b_n1 flag_h_b set      vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1
Xflag_b_n2 flag_h_b flag_h   vss      vss  sg13_hv_nmos w=0.5u l=0.6u ng=1

* estimated wire loads
* The tail stack's inner nodes carry their share as well. With only their devices' femtofarad
* or so, tail_s drifted to -2.4 V in the simulation while VDDA ramped, though nothing drives it
* below ground, and the solver stopped there in some runs.
Cw_int_s   int_s   vss 3f
Cw_int_r   int_r   vss 3f
Cw_out_s   out_s   vss 5f
Cw_out_r   out_r   vss 5f
Cw_set     set     vss 3f
Cw_clear   clear   vss 3f
Cw_flag_h  flag_h  vss 5f
Cw_tail    tail    vss 5f
Cw_tail_s  tail_s  vss 3f
Cw_tail_m  tail_m  vss 3f
Cw_decided decided vss 3f
Cw_clk_b   clk_b   vss 10f

.ends adaptor
