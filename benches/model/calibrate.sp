Fieldtrim model bench, transistor calibration: one wake-up with an offset between tap and inn
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuit/ft_chain.spice
.include @ROOT@/benches/drivers.spice
.include @DIR@/logic_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* POWER-DOWN AND SELECT
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd 21u
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap @OFFSET@
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(vdda) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 50n 62u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"

* CODE AT THE END
* The longest search is 48 cycles after the release at 10 us, so done is high by 59 us.
meas tran finished find v(done) at=61u
meas tran c0 find v(code0) at=61u
meas tran c1 find v(code1) at=61u
meas tran c2 find v(code2) at=61u
meas tran c3 find v(code3) at=61u
meas tran c4 find v(code4) at=61u
let ended = finished gt $vhalf
let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
echo "calibration wake=1 offset=@OFFSET@ done=$&ended code=$&code"
quit
.endc
.end
