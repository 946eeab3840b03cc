* Supplies, bench clock, the co-simulated calibration logic, its bridges and kit drivers
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* BENCH CLOCK
* The clock stops after clk_cycles periods, once the calibration is long done. Each deck
* sets clk_base, which can carry a second burst.
Vclk clk_src clk_base PULSE(0 {vdd} 0 2n 2n 498n 1u {clk_cycles})
Rclk clk_src clk_pad 1k
Xclk clk clk_pad vddd 0 sg13g2_buf_1
Xpdl pd_logic pd vddd 0 sg13g2_buf_1
Xcmp cmp out vddd 0 sg13g2_buf_1

* LOGIC
Aadc [clk pd_logic cmp] [clk_d pd_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
Alogic [clk_d pd_d cmp_d] [cal_d tp0_d tp1_d tp2_d tp3_d tn0_d tn1_d tn2_d tn3_d done_d
+ code0_d code1_d code2_d code3_d code4_d] ft_logic
.model ft_logic d_cosim simulation="$ROOT/build/cosim/ft_calib_cosim.so" delay=1n
Adac [cal_d tp0_d tp1_d tp2_d tp3_d tn0_d tn1_d tn2_d tn3_d done_d code0_d code1_d code2_d code3_d code4_d]
+ [cal_in tp0_in tp1_in tp2_in tp3_in tn0_in tn1_in tn2_in tn3_in done code0 code1 code2 code3 code4] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* KIT DRIVERS
Xdrv vddd 0 pd_in cal_in tp0_in tp1_in tp2_in tp3_in tn0_in tn1_in tn2_in tn3_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers
Cw_out_logic out 0 2f
