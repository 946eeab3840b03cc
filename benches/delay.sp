Fieldtrim delay bench: 10 mV and one-step overdrive beyond each trip point, 20 fF
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
set rate = 200

tran 0.5u 10u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"
let x = v(tap)[length(v(tap)) - 1]
set vtap = "$&x"

* TRIP POINTS
* A comparator that never trips has no trip points and an unbounded delay. The bench then
* prints 1e12 ns for every delay instead of failing a measure.
let lo = $vtap - 15m
let hi = $vtap + 15m
let t2 = 10u + 30m / $rate
let t3 = 10u + 60m / $rate
alter @vsense[pwl] = [ 0 $&lo 10u $&lo $&t2 $&hi $&t3 $&lo ]
tran 0.2u $&t3 0 0.2u
let highest = vecmax(v(out))
let lowest = vecmin(v(out))
if (highest lt $vhalf) or (lowest gt $vhalf)
  echo "trip none: out stayed between $&lowest and $&highest"
  echo "delay_ns = 1e12"
  echo "delay_step_ns = 1e12"
  echo "delay_small_ns = 1e12"
  quit
end
let vd = v(sense) - v(tap)
meas tran up find vd when v(out)=$vhalf rise=1
meas tran down find vd when v(out)=$vhalf fall=1
let x = up
set up = "$&x"
let x = down
set down = "$&x"
let x = up - down
set band = "$&x"

* STEPS
* The delay counts from the bench source, because the kick of a decision can move sense itself.
* The band is one trim step wide by design, so it sets the one-step overdrive. The smallest
* step, 0.03 of the band, bounds the decision delay law used by the logic bench.
foreach kind 1 2 3
  if $kind eq 1
    set drive = 10e-3
  end
  if $kind eq 2
    set drive = $band
  end
  if $kind eq 3
    let x = 0.03 * $band
    set drive = "$&x"
  end
  let lo = $vtap + $down - $drive
  let hi = $vtap + $up + $drive
  let x = (lo + hi) / 2
  set mid = "$&x"
  alter @vsense[pwl] = [ 0 $&lo 2.5u $&lo 2.501u $&hi 5u $&hi 5.001u $&lo ]
  tran 1n 7.5u 0 10n
  meas tran before_rise find v(out) at=2.4u
  meas tran before_fall find v(out) at=4.9u
  meas tran after_fall find v(out) at=7.4u
  let settled = (before_rise lt $vhalf) and (before_fall gt $vhalf) and (after_fall lt $vhalf)

* A step whose output is not where it belongs before the next edge counts as never decided.
  let worst = 1e12
  if settled eq 1
    meas tran rise_delay trig v(sense_src) val=$mid rise=1 targ v(out) val=$vhalf rise=1 td=2u
    meas tran fall_delay trig v(sense_src) val=$mid fall=1 targ v(out) val=$vhalf fall=1 td=4.5u
    let worst = 1e9 * rise_delay
    if fall_delay gt rise_delay
      let worst = 1e9 * fall_delay
    end
    echo "step overdrive=$drive rise=$&rise_delay fall=$&fall_delay"
  else
    echo "step overdrive=$drive out not settled before the next edge"
  end
  if $kind eq 1
    echo "delay_ns = $&worst"
  end
  if $kind eq 2
    echo "delay_step_ns = $&worst"
  end
  if $kind eq 3
    echo "delay_small_ns = $&worst"
  end
end

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
