* Top of the analog blocks, included by the benches
.subckt fieldtrim_analog vdda vss ipd ibias pd pdb sel0 sel1 sel2 sel3 cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out
Xsense ipd sense vss ft_sense
* inn is joined to tap at this level
Xchain vdda vss ibias pd pdb sel0 sel1 sel2 sel3 sense tap cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cw_sense sense vss 10f
.ends fieldtrim_analog
