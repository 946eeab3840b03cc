* Sources, kit drivers, the leaf chain and its load, shared by the chain benches
* SUPPLIES AND BIAS REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref vddd ibias 2u
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p

* STATIC CONTROLS
Vpd pd_src 0 0
Rpd pd_src pd_in 1k
Vcal cal_src 0 0
Rcal cal_src cal_in 1k
Vs0 s0_src 0 0
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Vs3 s3_src 0 0
Rs0 s0_src s0_in 1k
Rs1 s1_src s1_in 1k
Rs2 s2_src s2_in 1k
Rs3 s3_src s3_in 1k
Xsel vddd 0 s0_in s1_in s2_in s3_in sel0 sel1 sel2 sel3 sel_drivers

* TRIM BITS
Vtp0 tp0_src 0 PWL(0 0 1 0)
Vtp1 tp1_src 0 PWL(0 0 1 0)
Vtp2 tp2_src 0 PWL(0 0 1 0)
Vtp3 tp3_src 0 PWL(0 0 1 0)
Vtn0 tn0_src 0 PWL(0 0 1 0)
Vtn1 tn1_src 0 PWL(0 0 1 0)
Vtn2 tn2_src 0 PWL(0 0 1 0)
Vtn3 tn3_src 0 PWL(0 0 1 0)
Rtp0 tp0_src tp0_in 1k
Rtp1 tp1_src tp1_in 1k
Rtp2 tp2_src tp2_in 1k
Rtp3 tp3_src tp3_in 1k
Rtn0 tn0_src tn0_in 1k
Rtn1 tn1_src tn1_in 1k
Rtn2 tn2_src tn2_in 1k
Rtn3 tn3_src tn3_in 1k
Xdrv vddd 0 pd_in cal_in tp0_in tp1_in tp2_in tp3_in tn0_in tn1_in tn2_in tn3_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers

* INPUT RAMP
Vsense sense_src 0 PWL(0 0.2 1 0.2)
Rsense sense_src sense 10k

Xdut vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense tap cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain

* LOAD
Cload out 0 20f
Xnext out_next out vddd 0 sg13g2_buf_1

