.subckt ft_core vdda vss vbp vbu sense tap inn cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 dec da db

* INPUT SWITCH
XMsense_n sense calb inp vss sg13_lv_nmos w=1u l=0.13u   ; NMOS carries the 0.1 V to 0.39 V input
XMsense_p sense cal inp vdda sg13_lv_pmos w=1u l=0.13u   ; equal width, so the injected charges roughly cancel
XMtap_n tap cal inp vss sg13_lv_nmos w=1u l=0.13u       ; same gate as the sense path, so both kick alike
XMtap_p tap calb inp vdda sg13_lv_pmos w=1u l=0.13u

* TAIL AND PAIR
XMtail common vbp vdda vdda sg13_lv_pmos w=12u l=2u ng=6   ; six bias units, 6 uA
* The pair runs near strong inversion, where 1/gm and so the trim step grow only
* about 1.3 times from -40 C to 95 C.
XMinp da inp common common sg13_lv_pmos w=8u l=2u ng=2     ; gm/Id near 13
XMinn db inn common common sg13_lv_pmos w=8u l=2u ng=2

* LOADS
* The loads sit near weak inversion, where their gm falls faster with temperature than
* the pair's, so their threshold mismatch referred through gm_n / gm_p drifts. The sinks
* take 2/3 of each side's current at a low gm. The loads keep their VGS (and the pair its
* VSD at SEL 0) at a third of the gm.
XMdiode_a da da vss vss sg13_lv_nmos w=4.5u l=4.5u        ; about 0.6 uA at balance, 0.6 uA/sq
XMdiode_b db db vss vss sg13_lv_nmos w=4.5u l=4.5u
XMcross_a da db vss vss sg13_lv_nmos w=3u l=4.5u          ; 2/3 of the diode, no latch
XMcross_b db da vss vss sg13_lv_nmos w=3u l=4.5u

* SINKS
XMsink_a da vbs vss vss sg13_lv_nmos w=6u l=12u           ; 2 uA, drain at the loads' VGS, 0.17 V at fast_hot
XMsink_b db vbs vss vss sg13_lv_nmos w=6u l=12u
XMsink_bias vbs vbs vss vss sg13_lv_nmos w=3u l=12u
XMsink_feed vbs vbp vdda vdda sg13_lv_pmos w=2u l=2u      ; one tail unit, off with vbp in power-down

* BIT BUFFERS
XMbar_p0_n bar_p0 trim_p0 vss vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum, static load of two gates
XMbar_p0_p bar_p0 trim_p0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_p0_n hold_p0 bar_p0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_p0_p hold_p0 bar_p0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_p1_n bar_p1 trim_p1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_p1_p bar_p1 trim_p1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_p1_n hold_p1 bar_p1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_p1_p hold_p1 bar_p1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_p2_n bar_p2 trim_p2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_p2_p bar_p2 trim_p2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_p2_n hold_p2 bar_p2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_p2_p hold_p2 bar_p2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_p3_n bar_p3 trim_p3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_p3_p bar_p3 trim_p3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_p3_n hold_p3 bar_p3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_p3_p hold_p3 bar_p3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_n0_n bar_n0 trim_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_n0_p bar_n0 trim_n0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_n0_n hold_n0 bar_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_n0_p hold_n0 bar_n0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_n1_n bar_n1 trim_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_n1_p bar_n1 trim_n1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_n1_n hold_n1 bar_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_n1_p hold_n1 bar_n1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_n2_n bar_n2 trim_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_n2_p bar_n2 trim_n2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_n2_n hold_n2 bar_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_n2_p hold_n2 bar_n2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMbar_n3_n bar_n3 trim_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbar_n3_p bar_n3 trim_n3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
XMhold_n3_n hold_n3 bar_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_n3_p hold_n3 bar_n3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* DEC SCHMITT TRIGGER
* The hysteresis unit kicks inn and inp by up to 0.7 mV while it switches. A plain
* inverter on dec switched it below mid-supply, so a rising trip was read during the
* kick and the band shrank to 0.7 to 0.9 step. The Schmitt trigger (about 0.8 V and
* 0.4 V at 1.2 V) switches the unit only after out has passed mid-supply on either edge.
XMschmitt_n1 schmitt_n dec vss vss sg13_lv_nmos w=0.3u l=0.13u   ; half the feedback device, thresholds near 2/3 and 1/3 vdda
XMschmitt_n2 bar_h dec schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u
XMschmitt_nf vdda bar_h schmitt_n vss sg13_lv_nmos w=0.6u l=0.13u   ; twice the stack, sets the upper threshold
XMschmitt_p1 schmitt_p dec vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMschmitt_p2 bar_h dec schmitt_p vdda sg13_lv_pmos w=0.3u l=0.13u
XMschmitt_pf vss bar_h schmitt_p vdda sg13_lv_pmos w=0.6u l=0.13u   ; twice the stack, sets the lower threshold
XMhold_h_n hold_h bar_h vss vss sg13_lv_nmos w=0.15u l=0.13u
XMhold_h_p hold_h bar_h vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* A unit current is never switched off. A disabled unit closes its transmission gate,
* which puts its dump transistor beside the trim transistor on the same input, so 6/7
* of the current goes to vss and su moves only about 50 mV between states. A plain switch
* to vss would leave su at 0 V, and its recharge at 94 nA opened a gap of some 100 ns
* at a carry that flipped the output. The keeper holds the open dump source near its
* working point for the same reason. A disabled unit leaks the same share into
* either side, so the trim stays linear with a step of about 0.78 unit.

* TRIM P
XMsource_p0_0 su_p0_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u   ; unit current, 12.5 um2 for matching, length sets the step at ff -40 C
XMtrim_p0_0 da inp su_p0_0 common sg13_lv_pmos w=1u l=2u
XMgate_p0_0_p su_p0_0 hold_p0 sd_p0_0 common sg13_lv_pmos w=1.5u l=0.13u   ; wide, a drop here moves the split at slow_cold
XMgate_p0_0_n su_p0_0 bar_p0 sd_p0_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p0_0 vss inp sd_p0_0 common sg13_lv_pmos w=6u l=2u   ; six trim widths
XMkeep_p0_0 sd_p0_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u   ; half a unit, same length so the ratio holds over corners
XMsource_p1_0 su_p1_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p1_0 da inp su_p1_0 common sg13_lv_pmos w=1u l=2u
XMgate_p1_0_p su_p1_0 hold_p1 sd_p1_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p1_0_n su_p1_0 bar_p1 sd_p1_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p1_0 vss inp sd_p1_0 common sg13_lv_pmos w=6u l=2u
XMkeep_p1_0 sd_p1_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p1_1 su_p1_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p1_1 da inp su_p1_1 common sg13_lv_pmos w=1u l=2u
XMgate_p1_1_p su_p1_1 hold_p1 sd_p1_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p1_1_n su_p1_1 bar_p1 sd_p1_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p1_1 vss inp sd_p1_1 common sg13_lv_pmos w=6u l=2u
XMkeep_p1_1 sd_p1_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p2_0 su_p2_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p2_0 da inp su_p2_0 common sg13_lv_pmos w=1u l=2u
XMgate_p2_0_p su_p2_0 hold_p2 sd_p2_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p2_0_n su_p2_0 bar_p2 sd_p2_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p2_0 vss inp sd_p2_0 common sg13_lv_pmos w=6u l=2u
XMkeep_p2_0 sd_p2_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p2_1 su_p2_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p2_1 da inp su_p2_1 common sg13_lv_pmos w=1u l=2u
XMgate_p2_1_p su_p2_1 hold_p2 sd_p2_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p2_1_n su_p2_1 bar_p2 sd_p2_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p2_1 vss inp sd_p2_1 common sg13_lv_pmos w=6u l=2u
XMkeep_p2_1 sd_p2_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p2_2 su_p2_2 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p2_2 da inp su_p2_2 common sg13_lv_pmos w=1u l=2u
XMgate_p2_2_p su_p2_2 hold_p2 sd_p2_2 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p2_2_n su_p2_2 bar_p2 sd_p2_2 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p2_2 vss inp sd_p2_2 common sg13_lv_pmos w=6u l=2u
XMkeep_p2_2 sd_p2_2 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p2_3 su_p2_3 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p2_3 da inp su_p2_3 common sg13_lv_pmos w=1u l=2u
XMgate_p2_3_p su_p2_3 hold_p2 sd_p2_3 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p2_3_n su_p2_3 bar_p2 sd_p2_3 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p2_3 vss inp sd_p2_3 common sg13_lv_pmos w=6u l=2u
XMkeep_p2_3 sd_p2_3 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_0 su_p3_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_0 da inp su_p3_0 common sg13_lv_pmos w=1u l=2u
XMgate_p3_0_p su_p3_0 hold_p3 sd_p3_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_0_n su_p3_0 bar_p3 sd_p3_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_0 vss inp sd_p3_0 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_0 sd_p3_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_1 su_p3_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_1 da inp su_p3_1 common sg13_lv_pmos w=1u l=2u
XMgate_p3_1_p su_p3_1 hold_p3 sd_p3_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_1_n su_p3_1 bar_p3 sd_p3_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_1 vss inp sd_p3_1 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_1 sd_p3_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_2 su_p3_2 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_2 da inp su_p3_2 common sg13_lv_pmos w=1u l=2u
XMgate_p3_2_p su_p3_2 hold_p3 sd_p3_2 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_2_n su_p3_2 bar_p3 sd_p3_2 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_2 vss inp sd_p3_2 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_2 sd_p3_2 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_3 su_p3_3 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_3 da inp su_p3_3 common sg13_lv_pmos w=1u l=2u
XMgate_p3_3_p su_p3_3 hold_p3 sd_p3_3 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_3_n su_p3_3 bar_p3 sd_p3_3 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_3 vss inp sd_p3_3 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_3 sd_p3_3 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_4 su_p3_4 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_4 da inp su_p3_4 common sg13_lv_pmos w=1u l=2u
XMgate_p3_4_p su_p3_4 hold_p3 sd_p3_4 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_4_n su_p3_4 bar_p3 sd_p3_4 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_4 vss inp sd_p3_4 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_4 sd_p3_4 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_5 su_p3_5 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_5 da inp su_p3_5 common sg13_lv_pmos w=1u l=2u
XMgate_p3_5_p su_p3_5 hold_p3 sd_p3_5 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_5_n su_p3_5 bar_p3 sd_p3_5 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_5 vss inp sd_p3_5 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_5 sd_p3_5 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_6 su_p3_6 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_6 da inp su_p3_6 common sg13_lv_pmos w=1u l=2u
XMgate_p3_6_p su_p3_6 hold_p3 sd_p3_6 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_6_n su_p3_6 bar_p3 sd_p3_6 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_6 vss inp sd_p3_6 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_6 sd_p3_6 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_p3_7 su_p3_7 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_p3_7 da inp su_p3_7 common sg13_lv_pmos w=1u l=2u
XMgate_p3_7_p su_p3_7 hold_p3 sd_p3_7 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_p3_7_n su_p3_7 bar_p3 sd_p3_7 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_p3_7 vss inp sd_p3_7 common sg13_lv_pmos w=6u l=2u
XMkeep_p3_7 sd_p3_7 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u

* TRIM N
XMsource_n0_0 su_n0_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n0_0 db inn su_n0_0 common sg13_lv_pmos w=1u l=2u
XMgate_n0_0_p su_n0_0 hold_n0 sd_n0_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n0_0_n su_n0_0 bar_n0 sd_n0_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n0_0 vss inn sd_n0_0 common sg13_lv_pmos w=6u l=2u
XMkeep_n0_0 sd_n0_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n1_0 su_n1_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n1_0 db inn su_n1_0 common sg13_lv_pmos w=1u l=2u
XMgate_n1_0_p su_n1_0 hold_n1 sd_n1_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n1_0_n su_n1_0 bar_n1 sd_n1_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n1_0 vss inn sd_n1_0 common sg13_lv_pmos w=6u l=2u
XMkeep_n1_0 sd_n1_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n1_1 su_n1_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n1_1 db inn su_n1_1 common sg13_lv_pmos w=1u l=2u
XMgate_n1_1_p su_n1_1 hold_n1 sd_n1_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n1_1_n su_n1_1 bar_n1 sd_n1_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n1_1 vss inn sd_n1_1 common sg13_lv_pmos w=6u l=2u
XMkeep_n1_1 sd_n1_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n2_0 su_n2_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n2_0 db inn su_n2_0 common sg13_lv_pmos w=1u l=2u
XMgate_n2_0_p su_n2_0 hold_n2 sd_n2_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n2_0_n su_n2_0 bar_n2 sd_n2_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n2_0 vss inn sd_n2_0 common sg13_lv_pmos w=6u l=2u
XMkeep_n2_0 sd_n2_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n2_1 su_n2_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n2_1 db inn su_n2_1 common sg13_lv_pmos w=1u l=2u
XMgate_n2_1_p su_n2_1 hold_n2 sd_n2_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n2_1_n su_n2_1 bar_n2 sd_n2_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n2_1 vss inn sd_n2_1 common sg13_lv_pmos w=6u l=2u
XMkeep_n2_1 sd_n2_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n2_2 su_n2_2 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n2_2 db inn su_n2_2 common sg13_lv_pmos w=1u l=2u
XMgate_n2_2_p su_n2_2 hold_n2 sd_n2_2 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n2_2_n su_n2_2 bar_n2 sd_n2_2 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n2_2 vss inn sd_n2_2 common sg13_lv_pmos w=6u l=2u
XMkeep_n2_2 sd_n2_2 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n2_3 su_n2_3 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n2_3 db inn su_n2_3 common sg13_lv_pmos w=1u l=2u
XMgate_n2_3_p su_n2_3 hold_n2 sd_n2_3 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n2_3_n su_n2_3 bar_n2 sd_n2_3 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n2_3 vss inn sd_n2_3 common sg13_lv_pmos w=6u l=2u
XMkeep_n2_3 sd_n2_3 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_0 su_n3_0 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_0 db inn su_n3_0 common sg13_lv_pmos w=1u l=2u
XMgate_n3_0_p su_n3_0 hold_n3 sd_n3_0 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_0_n su_n3_0 bar_n3 sd_n3_0 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_0 vss inn sd_n3_0 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_0 sd_n3_0 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_1 su_n3_1 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_1 db inn su_n3_1 common sg13_lv_pmos w=1u l=2u
XMgate_n3_1_p su_n3_1 hold_n3 sd_n3_1 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_1_n su_n3_1 bar_n3 sd_n3_1 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_1 vss inn sd_n3_1 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_1 sd_n3_1 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_2 su_n3_2 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_2 db inn su_n3_2 common sg13_lv_pmos w=1u l=2u
XMgate_n3_2_p su_n3_2 hold_n3 sd_n3_2 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_2_n su_n3_2 bar_n3 sd_n3_2 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_2 vss inn sd_n3_2 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_2 sd_n3_2 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_3 su_n3_3 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_3 db inn su_n3_3 common sg13_lv_pmos w=1u l=2u
XMgate_n3_3_p su_n3_3 hold_n3 sd_n3_3 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_3_n su_n3_3 bar_n3 sd_n3_3 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_3 vss inn sd_n3_3 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_3 sd_n3_3 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_4 su_n3_4 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_4 db inn su_n3_4 common sg13_lv_pmos w=1u l=2u
XMgate_n3_4_p su_n3_4 hold_n3 sd_n3_4 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_4_n su_n3_4 bar_n3 sd_n3_4 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_4 vss inn sd_n3_4 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_4 sd_n3_4 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_5 su_n3_5 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_5 db inn su_n3_5 common sg13_lv_pmos w=1u l=2u
XMgate_n3_5_p su_n3_5 hold_n3 sd_n3_5 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_5_n su_n3_5 bar_n3 sd_n3_5 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_5 vss inn sd_n3_5 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_5 sd_n3_5 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_6 su_n3_6 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_6 db inn su_n3_6 common sg13_lv_pmos w=1u l=2u
XMgate_n3_6_p su_n3_6 hold_n3 sd_n3_6 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_6_n su_n3_6 bar_n3 sd_n3_6 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_6 vss inn sd_n3_6 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_6 sd_n3_6 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
XMsource_n3_7 su_n3_7 vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_n3_7 db inn su_n3_7 common sg13_lv_pmos w=1u l=2u
XMgate_n3_7_p su_n3_7 hold_n3 sd_n3_7 common sg13_lv_pmos w=1.5u l=0.13u
XMgate_n3_7_n su_n3_7 bar_n3 sd_n3_7 vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_n3_7 vss inn sd_n3_7 common sg13_lv_pmos w=6u l=2u
XMkeep_n3_7 sd_n3_7 vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u

* HYSTERESIS UNIT
* One more matched unit beside the inn device, enabled while dec is high, sets the
* hysteresis to exactly one trim step.
XMsource_h su_h vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
XMtrim_h db inn su_h common sg13_lv_pmos w=1u l=2u
XMgate_h_p su_h hold_h sd_h common sg13_lv_pmos w=1.5u l=0.13u
XMgate_h_n su_h bar_h sd_h vss sg13_lv_nmos w=1.5u l=0.13u
XMdump_h vss inn sd_h common sg13_lv_pmos w=6u l=2u
XMkeep_h sd_h vbu vdda vdda sg13_lv_pmos w=0.5u l=12.5u
.ends ft_core
