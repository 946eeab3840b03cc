Fieldtrim wake bench: two releases of power-down, SEL 15 then SEL 0, with the calibration logic
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/circuit/fieldtrim_analog.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/logic_harness.spice
.param clk_cycles=200

Vclk2 clk_base 0 0

* POWER-DOWN AND SELECT
* pd is released at 20 us and 110 us, and sel moves from 15 to 0 while pd is high.
Vpd pd_src 0 PWL(0 {vdd} 20u {vdd} 20.002u 0 95u 0 95.002u {vdd} 110u {vdd} 110.002u 0)
Rpd pd_src pd_in 1k
Vsel sel_src 0 PWL(0 {vdd} 100u {vdd} 100.002u 0)
Rsel sel_src sel_in 1k
Xsel vddd 0 sel_in sel_in sel_in sel_in sel0 sel1 sel2 sel3 sel_drivers

* BIAS REFERENCE AND PHOTODIODE
* The bias source is on only while pd is low. The photodiode sits midway between the two thresholds.
Iref vddd ibias PWL(0 0 20u 0 20.1u 2u 95u 2u 95.1u 0 110u 0 110.1u 2u)
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p
Ipd 0 ipd 22.5u
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

Xdut vdda 0 ipd ibias pd pdb sel0 sel1 sel2 sel3 cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out fieldtrim_analog
Cload out 0 20f

.control
set num_threads=1
save v(out) v(done) v(vdda) v(vddd) i(vdda) i(vddd) v(ibias) v(xdut.sense) v(xdut.tap)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_in)
tran 20n 180u 0 50n
let vhalf = v(vdda)[0] / 2
wrdata wake_waves.txt v(out) v(done) v(cal_in) v(code0) v(code1) v(code2) v(code3) v(code4)

* POWER-DOWN CURRENT
meas tran ipd_avg avg i(vdda) from=12u to=19u
let idd_pd_na = -1e9 * ipd_avg
echo "idd_pd_na = $&idd_pd_na"

* FIRST WAKE, SEL 15, out must stay low from done
meas tran tdone1 when v(done)=$&vhalf rise=1 td=20u
meas tran out_at_done1 find v(out) at=$&tdone1
meas tran out_max1 max v(out) from=$&tdone1 to=94u
let ok1 = (out_at_done1 lt vhalf) and (out_max1 lt vhalf)
let wake1 = (tdone1 - 20u) * 1e6

* ENABLED SUPPLY CURRENT
meas tran iana_avg avg i(vdda) from=85u to=94u
meas tran idig_avg avg i(vddd) from=85u to=94u
meas tran vbias_avg avg v(ibias) from=85u to=94u
* The bias reference counts, and it arrives through Iref and Rref from vddd.
let iref_in = 2u + (v(vddd)[0] - vbias_avg) / 20meg
let idd_on_ua = 1e6 * (-iana_avg - idig_avg)
echo "idd_parts analog=$&iana_avg digital=$&idig_avg reference=$&iref_in"
echo "idd_on_ua = $&idd_on_ua"

* SECOND WAKE, SEL 0, out must stay high from done
meas tran tdone2 when v(done)=$&vhalf rise=1 td=110u
meas tran out_at_done2 find v(out) at=$&tdone2
meas tran out_min2 min v(out) from=$&tdone2 to=180u
let ok2 = (out_at_done2 gt vhalf) and (out_min2 gt vhalf)
let wake2 = (tdone2 - 110u) * 1e6

let alarm_ok = ok1 and ok2
echo "alarm_ok = $&alarm_ok"
* A wake-up without a correct decision at done counts as the whole window.
if ok1 eq 0
  let wake1 = 74
end
if ok2 eq 0
  let wake2 = 70
end
let wake_us = wake1
if wake2 gt wake1
  let wake_us = wake2
end
echo "wake_us = $&wake_us"
echo "wake first=$&wake1 second=$&wake2"
quit
.endc
.end
