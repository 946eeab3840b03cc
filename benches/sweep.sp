Fieldtrim sweep bench: residual after one wake-up with an offset injected between tap and inn
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3
.param inject=0

* POWER-DOWN AND SELECT
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* The ramp spans the SEL 8 tap as in the residual bench.
Iref vddd ibias PWL(0 0 10u 0 10.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 21.0u 90u 21.0u 670u 26.8u 1250u 21.0u)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap {inject}
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(out) v(vdda) v(sense) v(tap) v(inn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)

tran 50n 1260u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
let vd = v(sense) - v(tap)

* EDGES IN EACH RAMP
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
  let centre_mv = 1e3 * (up + down) / 2
  echo "centre_mv = $&centre_mv"
else
  echo "fail: out needs one edge in each ramp after done"
  let residual_mv = 1e3
end
echo "residual_mv = $&residual_mv"

* APPLIED OFFSET AND CODE
let injected = v(inn) - v(tap)
meas tran applied find injected at=1255u
echo "sweep offset=$&applied"
meas tran c0 find v(code0) at=1255u
meas tran c1 find v(code1) at=1255u
meas tran c2 find v(code2) at=1255u
meas tran c3 find v(code3) at=1255u
meas tran c4 find v(code4) at=1255u
let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
echo "code = $&code"
quit
.endc
.end
