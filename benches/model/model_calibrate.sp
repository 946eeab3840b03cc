Fieldtrim model bench, model calibrations: two wake-ups with +8 mV and -8 mV between tap and inn
.include @HEADER@
.include @STDCELLS@
.include @ROOT@/benches/drivers.spice
.include @DIR@/logic_harness.spice
.options method=gear reltol=1e-4

* POWER-DOWN
Vpd pd_src 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 70u 0 70.002u {vdd} 72u {vdd} 72.002u 0)
Rpd pd_src pd_in 1k

* INPUTS
* The input switch shorts the preamplifier's inputs to the tap during a calibration, so
* inp sits on the tap here.
Vtap tap_src 0 0.233
Rtap tap_src tap 10k
Voffset inn tap PWL(0 8m 71u 8m 71.1u -8m)

* MODEL IN PLACE OF THE CHAIN
Ncmp tap inn trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out vdda 0 fitted
.model fitted ft_comparator @PARAMETERS@
Cload out 0 20f

.control
set num_threads=1
save v(vdda) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 50n 132u 0 0.5u
let x = v(vdda)[0] / 2
set vhalf = "$&x"

* CODES AT THE END OF EACH WAKE-UP
foreach wake 1 2
  if $wake eq 1
    set at = 69u
    set offset = 8m
  else
    set at = 131u
    set offset = -8m
  end
  meas tran finished find v(done) at=$at
  meas tran c0 find v(code0) at=$at
  meas tran c1 find v(code1) at=$at
  meas tran c2 find v(code2) at=$at
  meas tran c3 find v(code3) at=$at
  meas tran c4 find v(code4) at=$at
  let ended = finished gt $vhalf
  let code = (c0 gt $vhalf) + 2 * (c1 gt $vhalf) + 4 * (c2 gt $vhalf) + 8 * (c3 gt $vhalf) - 16 * (c4 gt $vhalf)
  echo "calibration wake=$wake offset=$offset done=$&ended code=$&code"
end
quit
.endc
.end
