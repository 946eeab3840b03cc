Fieldtrim marginal bench, wake-ups: code-0 band edge at the first decision, SEL 8, with the calibration logic
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuit/ft_chain.spice
.include @ROOT@/benches/drivers.spice
.include @DIR@/logic_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* POWER-DOWN AND SELECT
* pd is released at 5 us and again at 107 us, after 15 us of power-down.
Vpd pd_src 0 PWL(0 {vdd} 5u {vdd} 5.002u 0 92u 0 92.002u {vdd} 107u {vdd} 107.002u 0)
Rpd pd_src pd_in 1k
Vhi sel_hi 0 {vdd}
Vlo sel_lo 0 0
Rhi sel_hi sel_hi_in 1k
Rlo sel_lo sel_lo_in 1k
Xsel vddd 0 sel_lo_in sel_lo_in sel_lo_in sel_hi_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* The photocurrent holds the sense level 5 mV below the tap through each calibration, then
* ramps it to 5 mV above and back at 400 mV/ms. The filter's lag is the same on both ramps,
* so it leaves the band centre alone.
Iref vddd ibias PWL(0 0 5u 0 5.1u 2u 92u 2u 92.1u 0 107u 0 107.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 @IPD_LOW@ 40u @IPD_LOW@ 65u @IPD_HIGH@ 90u @IPD_LOW@ 142u @IPD_LOW@
+ 167u @IPD_HIGH@ 192u @IPD_LOW@)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
* The offset between the tap and the inn device sits a tenth of the band below the code-0
* band's rising edge for the first wake-up and a tenth above its falling edge for the second.
* The settled level at code 0 is then set, but barely, when the first decision is taken.
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap PWL(0 @OFFSET_FIRST@ 99u @OFFSET_FIRST@ 99.1u @OFFSET_SECOND@)
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(out) v(vdda) v(sense) v(tap) v(inn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 50n 194u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"
let vd = v(sense) - v(tap)
let offset = v(inn) - v(tap)

* EDGES IN EACH RAMP
let high = v(out) gt $vhalf
let last = length(high) - 1
let change = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]

foreach wake 1 2
  if $wake eq 1
    set ramp = 40u
    set turn = 65u
    set back = 90u
  end
  if $wake eq 2
    set ramp = 142u
    set turn = 167u
    set back = 192u
  end
  let rising = change * (after gt $ramp) * (after le $turn)
  let falling = change * (after gt $turn) * (after le $back)
  let edges_up = floor(mean(rising) * length(rising) + 0.5)
  let edges_down = floor(mean(falling) * length(falling) + 0.5)
  meas tran done_level find v(done) at=$ramp
  let finished = done_level gt $vhalf
  meas tran applied find offset at=$ramp
  meas tran c0 find v(code0) at=$ramp
  meas tran c1 find v(code1) at=$ramp
  meas tran c2 find v(code2) at=$ramp
  meas tran c3 find v(code3) at=$ramp
  meas tran c4 find v(code4) at=$ramp
  let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
  * A wake-up that is not done by its ramp, or a ramp without exactly one edge, has no residual.
  let residual = 1
  if (edges_up eq 1) and (edges_down eq 1) and (finished eq 1)
    meas tran up find vd when v(out)=$vhalf rise=1 td=$ramp
    meas tran down find vd when v(out)=$vhalf fall=1 td=$turn
    let residual = abs(up + down) / 2
    echo "marginal wake=$wake offset=$&applied done=$&finished code=$&code up=$&up down=$&down residual=$&residual"
  else
    echo "marginal wake=$wake offset=$&applied done=$&finished code=$&code edges_up=$&edges_up edges_down=$&edges_down unread"
  end
end
quit
.endc
.end
