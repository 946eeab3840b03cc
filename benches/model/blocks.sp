Fieldtrim model bench, block runs: band at codes 0, +15 and -15 and decision delay at code 0, mid-scale tap
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuit/ft_chain.spice
.include @ROOT@/benches/drivers.spice
.include @ROOT@/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
save v(out) v(sense) v(tap) v(vdda) v(sense_src)
set rate = 100
set tsettle = 5e-6

tran 0.5u 5u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

* MID-SCALE TAP
alter vs3 dc = $vsup
alter @vsense[pwl] = [ 0 0 1 0 ]
tran 0.5u 5u
let x = v(tap)[length(v(tap)) - 1]
set vtap = "$&x"

* BANDS
* Each code: a DC sweep in 2 mV steps finds the band, a 100 mV/ms ramp reads it.
foreach code 0 15 -15
  if $code eq 0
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
    let x = up
    set up0 = "$&x"
    let x = down
    set down0 = "$&x"
  end
end

* DELAY AT CODE 0
* The steps start and end the overdrive beyond the code-0 trip points. The band is one step
* wide, so it sets the one-step overdrive as in the delay bench.
alter @vtn0[pwl] = [ 0 0 1 0 ]
alter @vtn1[pwl] = [ 0 0 1 0 ]
alter @vtn2[pwl] = [ 0 0 1 0 ]
alter @vtn3[pwl] = [ 0 0 1 0 ]
let x = $up0 - $down0
set band = "$&x"
foreach kind 1 2
  if $kind eq 1
    set drive = 10e-3
  else
    set drive = $band
  end
  let lo = $vtap + $down0 - $drive
  let hi = $vtap + $up0 + $drive
  let x = (lo + hi) / 2
  set mid = "$&x"
  alter @vsense[pwl] = [ 0 $&lo 5u $&lo 5.001u $&hi 10u $&hi 10.001u $&lo ]
  tran 1n 15u 0 10n
  meas tran before_rise find v(out) at=4.9u
  meas tran before_fall find v(out) at=9.9u
  meas tran after_fall find v(out) at=14.9u
  let settled = (before_rise lt $vhalf) and (before_fall gt $vhalf) and (after_fall lt $vhalf)
  if settled eq 1
    meas tran rise_delay trig v(sense_src) val=$mid rise=1 targ v(out) val=$vhalf rise=1 td=4u
    meas tran fall_delay trig v(sense_src) val=$mid fall=1 targ v(out) val=$vhalf fall=1 td=9u
    echo "delay overdrive=$drive rise=$&rise_delay fall=$&fall_delay"
  else
    echo "delay overdrive=$drive unsettled"
  end
end
quit
.endc
.end
