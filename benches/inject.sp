Fieldtrim inject bench: +8 mV then -8 mV between tap and inn, two wake-ups with the calibration logic
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.param clk_cycles=80 ipd_lo=22.4u ipd_hi=24.4u

* SECOND CALIBRATION CLOCK
* A second burst in series with the first, so the clock runs only around each wake-up.
Vclk2 clk_base 0 PULSE(0 {vdd} 2120u 2n 2n 498n 1u {clk_cycles})

* POWER-DOWN AND SELECT
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 2100u 0 2100.002u {vdd} 2120u {vdd} 2120.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u 2100u 2u 2100.1u 0 2120u 0 2120.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 {ipd_lo} 90u {ipd_lo} 1090u {ipd_hi} 2090u {ipd_lo}
+ 2200u {ipd_lo} 3200u {ipd_hi} 4200u {ipd_lo})
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
* The injected offset sits between the tap and the inn device, where the calibration sees it.
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap PWL(0 8m 2110u 8m 2110.1u -8m)
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
save v(out) v(vdda) v(sense) v(tap) v(code0) v(code1) v(code2) v(code3) v(code4)

* SENSE RESISTANCE AND TAP
tran 50n 40u 0 0.2u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
meas tran vtap find v(tap) at=38u
meas tran vsense find v(sense) at=38u
let rsense = vsense / 22.4u
let lo = (vtap - 10m) / rsense
let hi = (vtap + 10m) / rsense
echo "ramp rsense=$&rsense tap=$&vtap ipd_lo=$&lo ipd_hi=$&hi"
alterparam ipd_lo = $&lo
alterparam ipd_hi = $&hi
reset

tran 50n 4.21m 0 0.5u
let vd = v(sense) - v(tap)

* PLUS 8 MV
meas tran up1 find vd when v(out)=$vhalf rise=1 td=90u
meas tran down1 find vd when v(out)=$vhalf fall=1 td=90u
let residual_p8_mv = 1e3 * abs(up1 + down1) / 2
echo "residual_p8_mv = $&residual_p8_mv"

* MINUS 8 MV
meas tran up2 find vd when v(out)=$vhalf rise=1 td=2200u
meas tran down2 find vd when v(out)=$vhalf fall=1 td=2200u
let residual_m8_mv = 1e3 * abs(up2 + down2) / 2
echo "residual_m8_mv = $&residual_m8_mv"

* APPLIED CODES
foreach wake 1 2
  if $wake eq 1
    set at = 2.0m
  else
    set at = 4.1m
  end
  meas tran c0 find v(code0) at=$at
  meas tran c1 find v(code1) at=$at
  meas tran c2 find v(code2) at=$at
  meas tran c3 find v(code3) at=$at
  meas tran c4 find v(code4) at=$at
  let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
  if $wake eq 1
    echo "code_p8 = $&code"
  else
    echo "code_m8 = $&code"
  end
end
quit
.endc
.end
