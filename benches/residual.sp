Fieldtrim residual bench: trip points after the wake-up calibration, SEL 8, 100 mV/ms ramps
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/circuit/fieldtrim_analog.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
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
* The photocurrent ramps the sense node from 210 mV to 268 mV and back, 580 us each way, once
* the calibration is done. This spans the SEL 8 tap (233 mV at 10 uA of DAC current) with
* 10 mV to spare for a DAC current from 9.4 uA to 11.1 uA, so no first run is needed to find it.
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 21.0u 90u 21.0u 670u 26.8u 1250u 21.0u)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

Xdut vdda 0 ipd ibias pd pdb sel0 sel1 sel2 sel3 cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out fieldtrim_analog
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(out) v(vdda) v(xdut.sense) v(xdut.tap) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4)

* CALIBRATION AND RAMPS
tran 50n 1260u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
let vd = v(xdut.sense) - v(xdut.tap)

* EDGES IN EACH RAMP
* Each ramp must move out exactly once. A second edge means the output chatters, and a
* first edge alone would hide it.
let high = v(out) gt $vhalf
let last = length(high) - 1
let change = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]
let rising = change * (after gt 90u) * (after le 670u)
let falling = change * (after gt 670u) * (after le 1250u)
let edges_up = floor(mean(rising) * length(rising) + 0.5)
let edges_down = floor(mean(falling) * length(falling) + 0.5)
let finished = vecmax(v(done)) gt $vhalf
echo "edges rising=$&edges_up falling=$&edges_down done=$&finished"

if (edges_up eq 1) and (edges_down eq 1) and (finished eq 1)
  meas tran up find vd when v(out)=$vhalf rise=1 td=90u
  meas tran down find vd when v(out)=$vhalf fall=1 td=90u
  let residual_mv = 1e3 * abs(up + down) / 2
  let hysteresis_mv = 1e3 * (up - down)
else
  echo "fail: out needs one edge in each ramp after done"
  let residual_mv = 1e3
  let hysteresis_mv = 1e3
end
echo "residual_mv = $&residual_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* APPLIED CODE
meas tran c0 find v(code0) at=1255u
meas tran c1 find v(code1) at=1255u
meas tran c2 find v(code2) at=1255u
meas tran c3 find v(code3) at=1255u
meas tran c4 find v(code4) at=1255u
let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
echo "code = $&code"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
