Fieldtrim wake bench: SEL 15, SEL 0, then SEL 9 with a search near the end of the trim range, with the calibration logic
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* POWER-DOWN AND SELECT
* pd is released at 20 us, 110 us and 200 us. sel is 15, then 0, then 9, and moves while pd is high.
Vpd pd_src 0 PWL(0 {vdd} 20u {vdd} 20.002u 0 95u 0 95.002u {vdd} 110u {vdd} 110.002u 0
+ 185u 0 185.002u {vdd} 200u {vdd} 200.002u 0)
Rpd pd_src pd_in 1k
Vsel_middle sel_middle_src 0 PWL(0 {vdd} 100u {vdd} 100.002u 0)
Vsel_ends sel_ends_src 0 PWL(0 {vdd} 100u {vdd} 100.002u 0 190u 0 190.002u {vdd})
Rsel_middle sel_middle_src sel_middle_in 1k
Rsel_ends sel_ends_src sel_ends_in 1k
Xsel vddd 0 sel_ends_in sel_middle_in sel_middle_in sel_ends_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* The bias source is on only while pd is low. The photodiode sits midway between the first two
* thresholds, and 9.5 mV below the third. There the 19 mV offset of the third wake-up would
* put out high if the calibration did not cancel it, so a wrong trim fails the decision.
Iref vddd ibias PWL(0 0 20u 0 20.1u 2u 95u 2u 95.1u 0 110u 0 110.1u 2u 185u 2u 185.1u 0
+ 200u 0 200.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd PWL(0 22.5u 186u 22.5u 187u 24.05u)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* LEAF BLOCKS AS THE TOP
* The third wake-up has 19 mV between the tap and the inn device, which takes the search to
* about code +10 at a 2.0 mV step and +13 at 1.45 mV, so the scan runs near the end of the range.
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f
Voffset inn tap PWL(0 0 190u 0 190.1u -19m)
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the options line's 3 is set again.
set xtrtol=3
save v(out) v(done) v(vdda) v(vddd) i(vdda) i(vddd) v(ibias) v(sense) v(tap) v(inn)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_in)

tran 20n 270u 0 0.2u
let vhalf = v(vdda)[0] / 2
wrdata wake_waves.txt v(out) v(done) v(cal_in) v(code0) v(code1) v(code2) v(code3) v(code4)

* POWER-DOWN CURRENT
meas tran ipd_avg avg i(vdda) from=12u to=19u
let idd_pd_na = -1e9 * ipd_avg
echo "idd_pd_na = $&idd_pd_na"

* ENABLED SUPPLY CURRENT
meas tran iana_avg avg i(vdda) from=85u to=94u
meas tran idig_avg avg i(vddd) from=85u to=94u
meas tran vbias_avg avg v(ibias) from=85u to=94u
* The bias reference counts, and it arrives through Iref and Rref from vddd.
let iref_in = 2u + (v(vddd)[0] - vbias_avg) / 20meg
let idd_on_ua = 1e6 * (-iana_avg - idig_avg)
echo "idd_parts analog=$&iana_avg digital=$&idig_avg reference=$&iref_in"
echo "idd_on_ua = $&idd_on_ua"

* EDGES OF OUT
let high = v(out) gt vhalf
let last = length(high) - 1
let change = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]
let done_high = v(done) gt vhalf

* WAKE-UPS
* out must be right at done and keep still to the end of the window. A wake-up without a
* correct decision counts as its whole window.
let alarm_ok = 1
let wake_us = 0
foreach wake 1 2 3
  if $wake eq 1
    let release = 20u
    let window = 94u
    let expected = 0
  end
  if $wake eq 2
    let release = 110u
    let window = 180u
    let expected = 1
  end
  if $wake eq 3
    let release = 200u
    let window = 270u
    let expected = 0
  end
  let finished = vecmax(done_high * (time gt release) * (time lt window)) gt 0
  let ok = 0
  let wake_time = 1e6 * (window - release)
  if finished eq 1
    let td = release
    meas tran tdone when v(done)=$&vhalf rise=1 td=$&td
    meas tran out_at_done find v(out) at=$&tdone
    let edges = floor(mean(change * (after gt tdone) * (after lt window)) * length(change) + 0.5)
    let ok = ((out_at_done gt vhalf) eq expected) and (edges eq 0)
    if ok eq 1
      let wake_time = 1e6 * (tdone - release)
    end
    echo "wake $wake done=$&tdone out=$&out_at_done edges_after_done=$&edges"
  else
    echo "wake $wake: done never rose"
  end
  let at = window - 1u
  meas tran c0 find v(code0) at=$&at
  meas tran c1 find v(code1) at=$&at
  meas tran c2 find v(code2) at=$&at
  meas tran c3 find v(code3) at=$&at
  meas tran c4 find v(code4) at=$&at
  let code = (c0 gt vhalf) + 2 * (c1 gt vhalf) + 4 * (c2 gt vhalf) + 8 * (c3 gt vhalf) - 16 * (c4 gt vhalf)
  echo "wake $wake ok=$&ok time_us=$&wake_time code=$&code"
  let alarm_ok = alarm_ok and ok
  if wake_time gt wake_us
    let wake_us = wake_time
  end
end
let offset_inn = v(inn) - v(tap)
meas tran injected find offset_inn at=260u
echo "wake injected offset=$&injected"
echo "alarm_ok = $&alarm_ok"
echo "wake_us = $&wake_us"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
