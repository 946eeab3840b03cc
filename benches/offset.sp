Fieldtrim offset bench: input offset before trim, code 0
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
save v(out) v(sense) v(tap)
set rate = 100
set tsettle = 2u

* Every operating point of this chain ends in gmin stepping, so the plain Newton attempt is skipped.
option noopiter

let x = @vdda[dc]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

* mid-scale tap
alter vs3 dc = $vsup
op
let x = v(tap)
set vtap = "$&x"

* CODE 0 BAND
* The DC sweeps span 30 mV either side of the tap, far beyond the widest draw so far.
let x = $vtap - 30m
set low = "$&x"
let x = $vtap + 30m
set high = "$&x"
* A failed measure keeps the value set before it, so a preset that no edge can take marks a missing one.
dc vsense $low $high 2m
let coarse_up = 0
meas dc coarse_up when v(out)=$vhalf rise=1
if coarse_up = 0
  echo "no rising edge from $low to $high"
  quit
end
let x = coarse_up
set coarse_up = "$&x"
let x = $coarse_up + 2m
set top = "$&x"
dc vsense $top $low -2m
let coarse_down = 0
meas dc coarse_down when v(out)=$vhalf fall=1
if coarse_down = 0
  echo "no falling edge from $top to $low"
  quit
end
let x = coarse_down
set coarse_down = "$&x"

* TRIP POINTS AT CODES 0, +1 AND -1
* Each ramp starts from its own operating point, so a short hold is enough before it.
* The code-0 ramp starts 2 mV outside the coarse edges, which lie within 1 mV of the trips.
* The +1 and -1 bands sit one step, near 1.7 mV, either side of the code-0 band.
* Their ramps run 0.6 mV past the expected edges, about eight sigma of the step.
foreach code 0 1 -1
  if $code eq 0
    let lo = $coarse_down - 2m
    let hi = $coarse_up + 2m
  else
    if $code eq 1
      alter @vtp0[pwl] = [ 0 $vsup 1 $vsup ]
      alter @vtn0[pwl] = [ 0 0 1 0 ]
    else
      alter @vtp0[pwl] = [ 0 0 1 0 ]
      alter @vtn0[pwl] = [ 0 $vsup 1 $vsup ]
    end
    let lo = $vtap + $centre0 + $code * 1.7m - $band / 2 - 0.6m
    let hi = $vtap + $centre0 + $code * 1.7m + $band / 2 + 0.6m
  end
  let t2 = $tsettle + (hi - lo) / $rate
  let t3 = $tsettle + 2 * (hi - lo) / $rate
  alter @vsense[pwl] = [ 0 $&lo $tsettle $&lo $&t2 $&hi $&t3 $&lo ]
  tran 0.2u $&t3 0 0.2u
  let vd = v(sense) - v(tap)
  let up = 1
  let down = 1
  meas tran up find vd when v(out)=$vhalf rise=1
  meas tran down find vd when v(out)=$vhalf fall=1
  if up = 1 or down = 1
    echo "no band at code $code"
    quit
  end
  let x = (up + down) / 2
  if $code eq 0
    set centre0 = "$&x"
    let x = up - down
    set band = "$&x"
    let offset = 1e3 * $centre0
    echo "offset_mv = $&offset"
  end
  if $code eq 1
    set centre_plus = "$&x"
  end
  if $code eq -1
    set centre_minus = "$&x"
  end
end

* BAND IN STEPS
* The +1 and -1 centres give the local step, so the band can be read in steps for every draw.
let step = ($centre_plus - $centre_minus) / 2
let steps = $band / step
let step_mv = 1e3 * step
echo "hysteresis_steps = $&steps"
echo "step_mv = $&step_mv"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
