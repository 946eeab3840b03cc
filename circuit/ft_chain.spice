* Bias, threshold DAC, core and output stage, with the core's inn and sense brought out
.subckt ft_chain vdda vss ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap
Xbias vdda vss ibias pd pdb vbp vbpc ft_bias
Xdac vdda vss vbp vbpc pdb sel0 sel1 sel2 sel3 tap ft_dac
Xstep vdda vss vbp vbpc pdb vbu ft_step
* out closes the hysteresis loop through dec
Xcore vdda vss vbp vbu sense tap inn cal calb trim_p0 trim_p1 trim_p2 trim_p3
+ trim_n0 trim_n1 trim_n2 trim_n3 out da db ft_core
Xout vdda vss pdb da db out ft_out

* WIRE ESTIMATES
Cw_vbp vbp vss 20f
Cw_vbpc vbpc vss 5f
Cw_tap tap vss 15f
Cw_out out vss 5f
.ends ft_chain
