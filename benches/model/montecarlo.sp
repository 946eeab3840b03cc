Fieldtrim montecarlo record: the fitted model and the calibration logic through a batch of drawn offsets
.include @HEADER@
.options reltol=1e-3

* SUPPLIES AND BENCH CLOCK
* As in the logic harness, but the logic drives the model through its bridges alone. The kit
* buffers of the harness cost some 95% of the run time here and do not move the code.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vclk_control clk_control 0 0
Aosc clk_control clk_free clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180.36
+ rise_delay=1p fall_delay=1p
Arun done_d done_n clock_inverter
.model clock_inverter d_inverter rise_delay=1p fall_delay=1p
Apd pd_d pd_n clock_inverter
Aenable [done_n pd_n] enable clock_enable
.model clock_enable d_and rise_delay=1p fall_delay=1p
Afree clk_free clk_free_n clock_inverter
Aenable_flop enable clk_free_n null null enable_q null enable_flop
.model enable_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
Agate [clk_free enable_q] clk_run clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
Aclk [clk_run] [clk_src] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
Rclk clk_src clk 1k
Cclk clk 0 5f

* POWER-DOWN BETWEEN WAKE-UPS
Vpd pd_src 0 PWL(@POWERDOWN@)
Rpd pd_src pd 1k
Cpd pd 0 5f

* LOGIC
Aadc [clk pd out] [clk_d pd_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
Alogic [clk_d pd_d cmp_d] [cal_d tp0_d tp1_d tp2_d tp3_d tn0_d tn1_d tn2_d tn3_d done_d
+ code0_d code1_d code2_d code3_d code4_d] ft_logic
.model ft_logic d_cosim simulation="@ROOT@/build/cosim/ft_calib_cosim.so" delay=1n
Adac [cal_d tp0_d tp1_d tp2_d tp3_d tn0_d tn1_d tn2_d tn3_d done_d code0_d code1_d code2_d code3_d code4_d]
+ [cal trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 done code0 code1 code2 code3 code4] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* DRAWN OFFSETS
* Each draw is the part's whole offset before trim, so the model's own offset is zero.
Vtap tap_src 0 0.233
Rtap tap_src tap 10k
Voffset inn tap PWL(@OFFSETS@)

* MODEL
Ncmp tap inn trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out vdda 0 fitted
.model fitted ft_comparator @PARAMETERS@
Cload out 0 20f

.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 50n @STOP@ 0 0.5u
wrdata codes.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
quit
.endc
.end
