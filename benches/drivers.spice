* Kit cells between the logic or the bench and the analog pins
.subckt kit_drivers vddd vss pd_in cal_in tp0_in tp1_in tp2_in tp3_in tn0_in tn1_in tn2_in tn3_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
Xpd pd pd_in vddd vss sg13g2_buf_1
Xpdb pdb pd_in vddd vss sg13g2_inv_1
Xcal cal cal_in vddd vss sg13g2_buf_1
Xcalb calb cal_in vddd vss sg13g2_inv_1
Xtp0 trim_p0 tp0_in vddd vss sg13g2_buf_1
Xtp1 trim_p1 tp1_in vddd vss sg13g2_buf_1
Xtp2 trim_p2 tp2_in vddd vss sg13g2_buf_1
Xtp3 trim_p3 tp3_in vddd vss sg13g2_buf_1
Xtn0 trim_n0 tn0_in vddd vss sg13g2_buf_1
Xtn1 trim_n1 tn1_in vddd vss sg13g2_buf_1
Xtn2 trim_n2 tn2_in vddd vss sg13g2_buf_1
Xtn3 trim_n3 tn3_in vddd vss sg13g2_buf_1
.ends kit_drivers

.subckt sel_drivers vddd vss s0_in s1_in s2_in s3_in sel0 sel1 sel2 sel3
Xs0 sel0 s0_in vddd vss sg13g2_buf_1
Xs1 sel1 s1_in vddd vss sg13g2_buf_1
Xs2 sel2 s2_in vddd vss sg13g2_buf_1
Xs3 sel3 s3_in vddd vss sg13g2_buf_1
.ends sel_drivers
