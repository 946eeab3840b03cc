Fieldtrim residual bench: trip points after the wake-up calibration, SEL 8, 20 mV/ms ramps
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/circuit/fieldtrim_analog.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.param clk_cycles=80 ipd_lo=22.4u ipd_hi=24.4u

Vclk2 clk_base 0 0

* POWER-DOWN AND SELECT
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* The photocurrent ramps the sense node from 10 mV below the tap to 10 mV above and back,
* 1 ms each way, once the calibration is done.
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 {ipd_lo} 90u {ipd_lo} 1090u {ipd_hi} 2090u {ipd_lo})
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

Xdut vdda 0 ipd ibias pd pdb sel0 sel1 sel2 sel3 cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out fieldtrim_analog
Cload out 0 20f

.control
set num_threads=1
save v(out) v(vdda) v(xdut.sense) v(xdut.tap) v(ipd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(done)

* SENSE RESISTANCE AND TAP
* A short first run reads the tap and the sense resistance, so the ramp is centred on this corner's tap.
tran 50n 40u 0 0.2u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
meas tran vtap find v(xdut.tap) at=38u
meas tran vsense find v(xdut.sense) at=38u
let rsense = vsense / 22.4u
let lo = (vtap - 10m) / rsense
let hi = (vtap + 10m) / rsense
echo "ramp rsense=$&rsense tap=$&vtap ipd_lo=$&lo ipd_hi=$&hi"
alterparam ipd_lo = $&lo
alterparam ipd_hi = $&hi
reset

* CALIBRATION AND RAMPS
tran 50n 2.1m 0 0.5u
let vd = v(xdut.sense) - v(xdut.tap)
meas tran up find vd when v(out)=$vhalf rise=1 td=90u
meas tran down find vd when v(out)=$vhalf fall=1 td=90u
meas tran tdone when v(done)=$vhalf rise=1
let residual_mv = 1e3 * abs(up + down) / 2
let hysteresis_mv = 1e3 * (up - down)
echo "residual_mv = $&residual_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* APPLIED CODE
meas tran c0 find v(code0) at=2m
meas tran c1 find v(code1) at=2m
meas tran c2 find v(code2) at=2m
meas tran c3 find v(code3) at=2m
meas tran c4 find v(code4) at=2m
let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
echo "code = $&code"
quit
.endc
.end
