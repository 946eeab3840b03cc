* Supplies, bench clock, the co-simulated calibration logic, its bridges and kit drivers
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* BENCH CLOCK
* The clock runs only while pd is low and done is not yet high. Idle edges of a free-running
* clock cost as many time points as the calibration's own, so the gate sits in the bench's
* digital domain, where a held clock makes no analog edge. The logic holds every flop once done
* is high, so the stopped clock changes nothing there. The phase puts each rising edge 1 ns
* before the microsecond, one period after a release of pd at the microsecond.
* The enable is taken on the falling edge of the free clock, as in a clock-gating cell. A plain
* AND would pass the high half that is under way at the release, an edge 2 ns after it.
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
* The clock pin takes the source's edge through 1 kohm into the pin and wire load of the logic's
* clock net. A kit buffer here cost about two thirds of the time points of every idle period, and
* it drove nothing analog.
Rclk clk_src clk 1k
Cclk clk 0 10f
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
