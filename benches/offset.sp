Fieldtrim offset bench: input offset before trim, code 0
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
set rate = 100

tran 0.5u 10u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

* mid-scale tap
alter vs3 dc = $vsup
tran 0.5u 10u
let x = v(tap)[length(v(tap)) - 1]
set vtap = "$&x"

* A 3 sigma draw lies near 15 mV, so the ramp spans 25 mV either side.
let lo = $vtap - 25m
let hi = $vtap + 25m
let t2 = 10u + 50m / $rate
let t3 = 10u + 100m / $rate
alter @vsense[pwl] = [ 0 $&lo 10u $&lo $&t2 $&hi $&t3 $&lo ]
tran 0.2u $&t3 0 0.2u
let vd = v(sense) - v(tap)
meas tran up find vd when v(out)=$vhalf rise=1
meas tran down find vd when v(out)=$vhalf fall=1
let x = (up + down) / 2
set centre0 = "$&x"
let x = up - down
set band = "$&x"
let offset = 1e3 * $centre0
echo "offset_mv = $&offset"

* CODES +1 AND -1
* They give the local step, so the band can be read in steps for every draw.
foreach code 1 -1
  if $code eq 1
    alter @vtp0[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtn0[pwl] = [ 0 0 1 0 ]
  else
    alter @vtp0[pwl] = [ 0 0 1 0 ]
    alter @vtn0[pwl] = [ 0 $vsup 1 $vsup ]
  end
  let lo = $vtap + $centre0 + $code * 1.7m - 6m
  let hi = $vtap + $centre0 + $code * 1.7m + 6m
  let t2 = 10u + 12m / $rate
  let t3 = 10u + 24m / $rate
  alter @vsense[pwl] = [ 0 $&lo 10u $&lo $&t2 $&hi $&t3 $&lo ]
  tran 0.2u $&t3 0 0.2u
  let vd = v(sense) - v(tap)
  meas tran up find vd when v(out)=$vhalf rise=1
  meas tran down find vd when v(out)=$vhalf fall=1
  let x = (up + down) / 2
  if $code eq 1
    set centre_plus = "$&x"
  else
    set centre_minus = "$&x"
  end
end
let step = ($centre_plus - $centre_minus) / 2
let steps = $band / step
let step_mv = 1e3 * step
echo "hysteresis_steps = $&steps"
echo "step_mv = $&step_mv"
quit
.endc
.end
