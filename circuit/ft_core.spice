.subckt ft_core vdda vss vbp sense tap inn cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 dec da db

* INPUT SWITCH
XMsense_n sense calb inp vss sg13_lv_nmos w=1u l=0.13u
XMsense_p sense cal inp vdda sg13_lv_pmos w=1u l=0.13u
XMtap_n tap cal inp vss sg13_lv_nmos w=1u l=0.13u
XMtap_p tap calb inp vdda sg13_lv_pmos w=1u l=0.13u

* TAIL AND PAIR
XMtail common vbp vdda vdda sg13_lv_pmos w=12u l=2u ng=6          ; six bias units, 6 uA, VSD,sat near 0.1 V
* The pair runs close to strong inversion, so its 1/gm and the trim step grow only
* about 1.3 times from -40 C to 95 C.
XMinp da inp common common sg13_lv_pmos w=8u l=2u ng=2            ; gm/Id near 13 at 3 uA
XMinn db inn common common sg13_lv_pmos w=8u l=2u ng=2

* LOADS
XMdiode_a da da vss vss sg13_lv_nmos w=3u l=1u                     ; 1.8 uA at balance
XMdiode_b db db vss vss sg13_lv_nmos w=3u l=1u
XMcross_a da db vss vss sg13_lv_nmos w=2u l=1u                     ; 2/3 of the diode, gain boost without a latch
XMcross_b db da vss vss sg13_lv_nmos w=2u l=1u

* STEERING INVERTERS
XMsteer_p0_n steer_p0 trim_p0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_p0_p steer_p0 trim_p0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_p1_n steer_p1 trim_p1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_p1_p steer_p1 trim_p1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_p2_n steer_p2 trim_p2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_p2_p steer_p2 trim_p2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_p3_n steer_p3 trim_p3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_p3_p steer_p3 trim_p3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_n0_n steer_n0 trim_n0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_n0_p steer_n0 trim_n0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_n1_n steer_n1 trim_n1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_n1_p steer_n1 trim_n1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_n2_n steer_n2 trim_n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_n2_p steer_n2 trim_n2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_n3_n steer_n3 trim_n3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_n3_p steer_n3 trim_n3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMsteer_h_n steer_h dec vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsteer_h_p steer_h dec vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* Each unit current is steered between its trim transistor and vss and is never
* switched off. A switch in the trim drain would dump charge into da or db.

* TRIM P
XMsource_p0_0 su_p0_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u    ; 70 nA unit, 17 um2 for matching
XMtrim_p0_0 da inp su_p0_0 common sg13_lv_pmos w=0.5u l=1u  ; small overlap keeps the turn-on kick small
XMdump_p0_0 su_p0_0 steer_p0 vss vss sg13_lv_nmos w=0.15u l=2u    ; weak, so a unit turning off pulls su slowly
XMsource_p1_0 su_p1_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p1_0 da inp su_p1_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_p1_0 su_p1_0 steer_p1 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p1_1 su_p1_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p1_1 da inp su_p1_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_p1_1 su_p1_1 steer_p1 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p2_0 su_p2_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p2_0 da inp su_p2_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_p2_0 su_p2_0 steer_p2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p2_1 su_p2_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p2_1 da inp su_p2_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_p2_1 su_p2_1 steer_p2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p2_2 su_p2_2 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p2_2 da inp su_p2_2 common sg13_lv_pmos w=0.5u l=1u
XMdump_p2_2 su_p2_2 steer_p2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p2_3 su_p2_3 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p2_3 da inp su_p2_3 common sg13_lv_pmos w=0.5u l=1u
XMdump_p2_3 su_p2_3 steer_p2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_0 su_p3_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_0 da inp su_p3_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_0 su_p3_0 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_1 su_p3_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_1 da inp su_p3_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_1 su_p3_1 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_2 su_p3_2 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_2 da inp su_p3_2 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_2 su_p3_2 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_3 su_p3_3 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_3 da inp su_p3_3 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_3 su_p3_3 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_4 su_p3_4 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_4 da inp su_p3_4 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_4 su_p3_4 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_5 su_p3_5 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_5 da inp su_p3_5 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_5 su_p3_5 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_6 su_p3_6 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_6 da inp su_p3_6 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_6 su_p3_6 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_p3_7 su_p3_7 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_p3_7 da inp su_p3_7 common sg13_lv_pmos w=0.5u l=1u
XMdump_p3_7 su_p3_7 steer_p3 vss vss sg13_lv_nmos w=0.15u l=2u

* TRIM N
XMsource_n0_0 su_n0_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n0_0 db inn su_n0_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_n0_0 su_n0_0 steer_n0 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n1_0 su_n1_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n1_0 db inn su_n1_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_n1_0 su_n1_0 steer_n1 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n1_1 su_n1_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n1_1 db inn su_n1_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_n1_1 su_n1_1 steer_n1 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n2_0 su_n2_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n2_0 db inn su_n2_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_n2_0 su_n2_0 steer_n2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n2_1 su_n2_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n2_1 db inn su_n2_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_n2_1 su_n2_1 steer_n2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n2_2 su_n2_2 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n2_2 db inn su_n2_2 common sg13_lv_pmos w=0.5u l=1u
XMdump_n2_2 su_n2_2 steer_n2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n2_3 su_n2_3 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n2_3 db inn su_n2_3 common sg13_lv_pmos w=0.5u l=1u
XMdump_n2_3 su_n2_3 steer_n2 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_0 su_n3_0 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_0 db inn su_n3_0 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_0 su_n3_0 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_1 su_n3_1 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_1 db inn su_n3_1 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_1 su_n3_1 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_2 su_n3_2 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_2 db inn su_n3_2 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_2 su_n3_2 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_3 su_n3_3 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_3 db inn su_n3_3 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_3 su_n3_3 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_4 su_n3_4 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_4 db inn su_n3_4 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_4 su_n3_4 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_5 su_n3_5 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_5 db inn su_n3_5 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_5 su_n3_5 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_6 su_n3_6 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_6 db inn su_n3_6 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_6 su_n3_6 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u
XMsource_n3_7 su_n3_7 vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_n3_7 db inn su_n3_7 common sg13_lv_pmos w=0.5u l=1u
XMdump_n3_7 su_n3_7 steer_n3 vss vss sg13_lv_nmos w=0.15u l=2u

* HYSTERESIS UNIT
* A matched unit beside the inn device, on while dec is high, gives one trim step of hysteresis.
XMsource_h su_h vbp vdda vdda sg13_lv_pmos w=1u l=17u
XMtrim_h db inn su_h common sg13_lv_pmos w=0.5u l=1u
XMdump_h su_h steer_h vss vss sg13_lv_nmos w=0.15u l=2u

* WIRE ESTIMATES
Cw_inp inp vss 5f         ; estimated wire load
Cw_common common vss 5f   ; estimated wire load
Cw_da da vss 5f           ; estimated wire load
Cw_db db vss 5f           ; estimated wire load
Cw_su_p0_0 su_p0_0 vss 1f
Cw_su_p1_0 su_p1_0 vss 1f
Cw_su_p1_1 su_p1_1 vss 1f
Cw_su_p2_0 su_p2_0 vss 1f
Cw_su_p2_1 su_p2_1 vss 1f
Cw_su_p2_2 su_p2_2 vss 1f
Cw_su_p2_3 su_p2_3 vss 1f
Cw_su_p3_0 su_p3_0 vss 1f
Cw_su_p3_1 su_p3_1 vss 1f
Cw_su_p3_2 su_p3_2 vss 1f
Cw_su_p3_3 su_p3_3 vss 1f
Cw_su_p3_4 su_p3_4 vss 1f
Cw_su_p3_5 su_p3_5 vss 1f
Cw_su_p3_6 su_p3_6 vss 1f
Cw_su_p3_7 su_p3_7 vss 1f
Cw_su_n0_0 su_n0_0 vss 1f
Cw_su_n1_0 su_n1_0 vss 1f
Cw_su_n1_1 su_n1_1 vss 1f
Cw_su_n2_0 su_n2_0 vss 1f
Cw_su_n2_1 su_n2_1 vss 1f
Cw_su_n2_2 su_n2_2 vss 1f
Cw_su_n2_3 su_n2_3 vss 1f
Cw_su_n3_0 su_n3_0 vss 1f
Cw_su_n3_1 su_n3_1 vss 1f
Cw_su_n3_2 su_n3_2 vss 1f
Cw_su_n3_3 su_n3_3 vss 1f
Cw_su_n3_4 su_n3_4 vss 1f
Cw_su_n3_5 su_n3_5 vss 1f
Cw_su_n3_6 su_n3_6 vss 1f
Cw_su_n3_7 su_n3_7 vss 1f
Cw_su_h su_h vss 1f
Cw_steer_p0 steer_p0 vss 1.5f
Cw_steer_p1 steer_p1 vss 2f
Cw_steer_p2 steer_p2 vss 3f
Cw_steer_p3 steer_p3 vss 5f
Cw_steer_n0 steer_n0 vss 1.5f
Cw_steer_n1 steer_n1 vss 2f
Cw_steer_n2 steer_n2 vss 3f
Cw_steer_n3 steer_n3 vss 5f
Cw_steer_h steer_h vss 1.5f
.ends ft_core
