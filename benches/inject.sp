Fieldtrim inject bench: +8 mV then -8 mV between tap and inn, two wake-ups with the calibration logic
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* POWER-DOWN AND SELECT
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 1260u 0 1260.002u {vdd} 1280u {vdd} 1280.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* Each wake-up is followed by a ramp of the sense node from 210 mV to 268 mV and back, 580 us
* each way, which spans the SEL 8 tap as in the residual bench.
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u 1260u 2u 1260.1u 0 1280u 0 1280.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 21.0u 90u 21.0u 670u 26.8u 1250u 21.0u 1360u 21.0u 1940u 26.8u 2520u 21.0u)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
* The injected offset sits between the tap and the inn device, where the calibration sees it.
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap PWL(0 8m 1270u 8m 1270.1u -8m)
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(out) v(vdda) v(sense) v(tap) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)

tran 50n 2530u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
let vd = v(sense) - v(tap)

* EDGES IN EACH RAMP
* Each ramp must move out exactly once. A second edge means the output chatters, and a
* first edge alone would hide it.
let high = v(out) gt $vhalf
let last = length(high) - 1
let change = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]
let done_high = v(done) gt $vhalf

foreach wake 1 2
  if $wake eq 1
    let start = 90u
    let code_at = 1255u
  else
    let start = 1360u
    let code_at = 2525u
  end
  let peak = start + 580u
  let stop = start + 1160u
  let rising = change * (after gt start) * (after le peak)
  let falling = change * (after gt peak) * (after le stop)
  let edges_up = floor(mean(rising) * length(rising) + 0.5)
  let edges_down = floor(mean(falling) * length(falling) + 0.5)
  let finished = vecmax(done_high * (time gt (start - 20u)) * (time lt start)) gt 0
  echo "edges wake=$wake rising=$&edges_up falling=$&edges_down done=$&finished"
  if (edges_up eq 1) and (edges_down eq 1) and (finished eq 1)
    let td = start
    meas tran up find vd when v(out)=$vhalf rise=1 td=$&td
    meas tran down find vd when v(out)=$vhalf fall=1 td=$&td
    let residual = 1e3 * abs(up + down) / 2
  else
    echo "fail: out needs one edge in each ramp after done"
    let residual = 1e3
  end

* APPLIED CODE
  meas tran c0 find v(code0) at=$&code_at
  meas tran c1 find v(code1) at=$&code_at
  meas tran c2 find v(code2) at=$&code_at
  meas tran c3 find v(code3) at=$&code_at
  meas tran c4 find v(code4) at=$&code_at
  let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
  if $wake eq 1
    echo "residual_p8_mv = $&residual"
    echo "code_p8 = $&code"
  else
    echo "residual_m8_mv = $&residual"
    echo "code_m8 = $&code"
  end
end

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
