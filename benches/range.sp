Fieldtrim range bench: band centres at codes 0, +15 and -15 on the mid-scale tap
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
save v(out) v(sense) v(tap) v(vdda)
set rate = 100
set tsettle = 5e-6

tran 0.5u 5u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

* mid-scale tap
alter vs3 dc = $vsup
alter @vsense[pwl] = [ 0 0 1 0 ]
tran 0.5u 5u
let x = v(tap)[length(v(tap)) - 1]
set vtap = "$&x"

* Each code: a DC sweep in 2 mV steps finds the band, a 100 mV/ms ramp reads it.
foreach code 0 15 -15
  if $code eq 0
    alter @vtp0[pwl] = [ 0 0 1 0 ]
    alter @vtp1[pwl] = [ 0 0 1 0 ]
    alter @vtp2[pwl] = [ 0 0 1 0 ]
    alter @vtp3[pwl] = [ 0 0 1 0 ]
    alter @vtn0[pwl] = [ 0 0 1 0 ]
    alter @vtn1[pwl] = [ 0 0 1 0 ]
    alter @vtn2[pwl] = [ 0 0 1 0 ]
    alter @vtn3[pwl] = [ 0 0 1 0 ]
    set bottom = -30m
    set top = 30m
  end
  if $code eq 15
    alter @vtp0[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtp1[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtp2[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtp3[pwl] = [ 0 $vsup 1 $vsup ]
    let x = $centre0 + 10m
    set bottom = "$&x"
    let x = $centre0 + 45m
    set top = "$&x"
  end
  if $code eq -15
    alter @vtp0[pwl] = [ 0 0 1 0 ]
    alter @vtp1[pwl] = [ 0 0 1 0 ]
    alter @vtp2[pwl] = [ 0 0 1 0 ]
    alter @vtp3[pwl] = [ 0 0 1 0 ]
    alter @vtn0[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtn1[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtn2[pwl] = [ 0 $vsup 1 $vsup ]
    alter @vtn3[pwl] = [ 0 $vsup 1 $vsup ]
    let x = $centre0 - 45m
    set bottom = "$&x"
    let x = $centre0 - 10m
    set top = "$&x"
  end

  alter @vsense[pwl] = [ 0 0 1 0 ]
  let x = $vtap + $bottom
  set low = "$&x"
  let x = $vtap + $top
  set high = "$&x"
  dc vsense $low $high 2m
  meas dc coarse_up when v(out)=$vhalf rise=1
  let x = coarse_up
  set coarse_up = "$&x"
  dc vsense $high $low -2m
  meas dc coarse_down when v(out)=$vhalf fall=1
  let x = coarse_down
  set coarse_down = "$&x"

  let lo = $coarse_down - 2.5m
  let hi = $coarse_up + 2.5m
  let tramp = (hi - lo) / $rate
  let t1 = $tsettle
  let t2 = $tsettle + tramp
  let t3 = $tsettle + 2 * tramp
  alter @vsense[pwl] = [ 0 $&lo $&t1 $&lo $&t2 $&hi $&t3 $&lo ]
  tran 0.2u $&t3 0 0.2u
  let vd = v(sense) - v(tap)
  meas tran up find vd when v(out)=$vhalf rise=1
  meas tran down find vd when v(out)=$vhalf fall=1
  echo "trip code=$code up=$&up down=$&down"
  let x = (up + down) / 2
  if $code eq 0
    set centre0 = "$&x"
  end
  if $code eq 15
    let range = 1e3 * (x - $centre0)
    echo "range_pos_mv = $&range"
  end
  if $code eq -15
    let range = 1e3 * ($centre0 - x)
    echo "range_neg_mv = $&range"
  end
end

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
