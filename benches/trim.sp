Fieldtrim trim bench: trip points against trim code, carries and kick
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice

.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

.control
set num_threads=1
* Values that must outlive a plot are kept as control variables.
set rate = 100
set tsettle = 1e-6

* supply
tran 0.5u 10u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

foreach sel 0 15
  let s = $sel
  let b0 = (floor(s/1) - 2*floor(s/2)) * $vsup
  let b1 = (floor(s/2) - 2*floor(s/4)) * $vsup
  let b2 = (floor(s/4) - 2*floor(s/8)) * $vsup
  let b3 = (floor(s/8) - 2*floor(s/16)) * $vsup
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3
  alter @vsense[pwl] = [ 0 0 1 0 ]
  tran 0.5u 10u
  let x = v(tap)[length(v(tap)) - 1]
  set vtap = "$&x"
  echo "tap sel=$sel v=$vtap"

  set centre0 = 0
  set centre1 = 0
  set step = 0
  set hyst = 0
  foreach code 0 1 -1 2 -2 3 -3 4 -4 7 -7 8 -8 15 -15
    let c = $code
    let mag = abs(c)
    let pos = c gt 0
    let neg = c lt 0
    let p0 = (floor(mag/1) - 2*floor(mag/2)) * pos * $vsup
    let p1 = (floor(mag/2) - 2*floor(mag/4)) * pos * $vsup
    let p2 = (floor(mag/4) - 2*floor(mag/8)) * pos * $vsup
    let p3 = (floor(mag/8) - 2*floor(mag/16)) * pos * $vsup
    let n0 = (floor(mag/1) - 2*floor(mag/2)) * neg * $vsup
    let n1 = (floor(mag/2) - 2*floor(mag/4)) * neg * $vsup
    let n2 = (floor(mag/4) - 2*floor(mag/8)) * neg * $vsup
    let n3 = (floor(mag/8) - 2*floor(mag/16)) * neg * $vsup
    alter @vtp0[pwl] = [ 0 $&p0 1 $&p0 ]
    alter @vtp1[pwl] = [ 0 $&p1 1 $&p1 ]
    alter @vtp2[pwl] = [ 0 $&p2 1 $&p2 ]
    alter @vtp3[pwl] = [ 0 $&p3 1 $&p3 ]
    alter @vtn0[pwl] = [ 0 $&n0 1 $&n0 ]
    alter @vtn1[pwl] = [ 0 $&n1 1 $&n1 ]
    alter @vtn2[pwl] = [ 0 $&n2 1 $&n2 ]
    alter @vtn3[pwl] = [ 0 $&n3 1 $&n3 ]

*   the window around the line fitted so far bounds every ramp
    if mag eq 0
      let span = 14m
    else
      let span = 3.5m + 0.08 * mag * $step + $hyst
    end
    let predicted = $centre0 + c * $step
    let x = $vtap + predicted - span
    set bottom = "$&x"
    let x = $vtap + predicted + span
    set top = "$&x"

*   rising ramp from just below the expected band
    let slope = $step
    if c eq 1
      let slope = $hyst
    end
    if c eq -1
      let slope = $centre1 - $centre0
    end
    let x = $vtap + $centre0 + c * slope - $hyst / 2 - 1.5m - 0.04 * mag * abs(slope)
    set start = "$&x"
    if mag eq 0
      set start = $bottom
      if $sel gt 0
        let x = $vtap + $floor0 - 1m
        set start = "$&x"
      end
    end

*   The ramp turns 1 mV above the rising trip and stops once out has fallen.
*   Its reading counts only if it started below the falling trip. Each stop
*   prints "Too many iterations without convergence" or "simulation
*   interrupted", which here mark the stop and no solver failure.
    unset up down
    set found = 0
    let x = $tsettle + ($top - $start) / $rate
    set peak = "$&x"
    let x = $peak + ($top - $start + 2m) / $rate + 10u
    set finish = "$&x"
    alter @vsense[pwl] = [ 0 $start $tsettle $start $peak $top ]
    stop when v(out) gt $vhalf
    tran 0.2u $finish 0 0.2u
    delete all
    let crossed = 0
    if length(time) gt 1
      let last = length(v(out)) - 1
      let now = time[last]
      let crossed = (v(out)[0] lt $vhalf) * (v(out)[last] gt $vhalf) * (now le $peak)
    end
    if crossed eq 1
      let vd = v(sense) - v(tap)
      meas tran up find vd when v(out)=$vhalf rise=1
      set up = "$&up"
      let level = $start + (now - $tsettle) * ($top - $start) / ($peak - $tsettle)
      let turn = $vtap + up + 1m
      let tturn = now + (turn - level) / $rate
      let low = $start - 0.5m
      let tlow = tturn + (turn - low) / $rate
      alter @vsense[pwl] = [ 0 $start $tsettle $start $&now $&level $&tturn $&turn $&tlow $&low ]
      stop when v(out) lt $vhalf
      resume
      delete all
      let last = length(v(out)) - 1
      if v(out)[last] lt $vhalf
        let vd = v(sense) - v(tap)
        meas tran down find vd when v(out)=$vhalf fall=1
        set down = "$&down"
        let below = ($start - $vtap) lt (down - 0.3m)
        if below eq 1
          set found = 1
          set rising = $curplot
        end
      end
    end

*   otherwise the whole window up and down
    if $found eq 0
      let t1 = $tsettle
      let t2 = $tsettle + ($top - $bottom) / $rate
      let t3 = t2 + ($top - $bottom) / $rate
      alter @vsense[pwl] = [ 0 $bottom $&t1 $bottom $&t2 $top $&t3 $bottom ]
      tran 0.2u $&t3 0 0.2u
      set rising = $curplot
      let vd = v(sense) - v(tap)
      meas tran up find vd when v(out)=$vhalf rise=1
      meas tran down find vd when v(out)=$vhalf fall=1
      set up = "$&up"
      set down = "$&down"
    end
    echo "trip sel=$sel code=$code up=$up down=$down"

    if $code eq 0
*     Headroom at the rising trip, where fold sits at the first inverter's threshold
      setplot $rising
      let vsd_a = v(xdut.xcore.common) - v(xdut.da)
      let vsd_b = v(xdut.xcore.common) - v(xdut.db)
      let vds_fold = v(xdut.xout.fold) - v(xdut.xout.na)
      let vds_mirror = v(xdut.xout.mirror) - v(xdut.xout.nb)
      meas tran pair_a find vsd_a when v(out)=$vhalf rise=1
      meas tran pair_b find vsd_b when v(out)=$vhalf rise=1
      meas tran fold find vds_fold when v(out)=$vhalf rise=1
      meas tran mirror find vds_mirror when v(out)=$vhalf rise=1
      echo "headroom sel=$sel pair_a=$&pair_a pair_b=$&pair_b fold=$&fold mirror=$&mirror"
    end
    let centre = ($up + $down) / 2
    let c = $code
    let mag = abs(c)

    if mag eq 0
      set centre0 = "$&centre"
      let x = $up - $down
      set hyst = "$&x"
      set floor0 = $down
    end
    if c eq 1
      set centre1 = "$&centre"
    end
    if c eq -1
      let x = ($centre1 - centre) / 2
      set step = "$&x"
    end
    if c eq 7
      set centre7 = "$&centre"
    end
    if c eq 8
      set centre8 = "$&centre"
    end
  end

* KICK AT THE 7 TO 8 CARRY
* The input is held inside the band of both codes, so only a kick can flip out.
  if $sel eq 0
    let tk = 10u + 8 * $step / $rate + 20u
    let tend = tk + 30u
    let tk2 = tk + 2n
    let tpre = tk - 1u
    let t2 = 10u + 5 * $step / $rate
    let t3 = t2 + 2 * $step / $rate
    set tk = "$&tk"
    set tk2 = "$&tk2"
    set tend = "$&tend"
    set tpre = "$&tpre"
    set t2 = "$&t2"
    set t3 = "$&t3"

*   out high at code 7, held at the centre of the code 8 band, then 7 to 8
    alter @vtp0[pwl] = [ 0 $vsup $tk $vsup $tk2 0 ]
    alter @vtp1[pwl] = [ 0 $vsup $tk $vsup $tk2 0 ]
    alter @vtp2[pwl] = [ 0 $vsup $tk $vsup $tk2 0 ]
    alter @vtp3[pwl] = [ 0 0 $tk 0 $tk2 $vsup ]
    alter @vtn0[pwl] = [ 0 0 1 0 ]
    alter @vtn1[pwl] = [ 0 0 1 0 ]
    alter @vtn2[pwl] = [ 0 0 1 0 ]
    alter @vtn3[pwl] = [ 0 0 1 0 ]
    let lo = $vtap + $centre8 - 3 * $step
    let hi = $vtap + $centre8 + 2 * $step
    let hold = $vtap + $centre8
    alter @vsense[pwl] = [ 0 $&lo 10u $&lo $t2 $&hi $t3 $&hold ]
    tran 0.2u $tend 0 0.2u
    meas tran before find v(out) at=$tpre
    meas tran lowest min v(out) from=$tk to=$tend
    if before gt $vhalf
      let flips = lowest lt $vhalf
      echo "kick case=carry7_high flips=$&flips"
    else
      echo "kick case=carry7_high flips=not_set_up"
    end

*   out low at code 8, held at the centre of the code 7 band, then 8 to 7
    alter @vtp0[pwl] = [ 0 0 $tk 0 $tk2 $vsup ]
    alter @vtp1[pwl] = [ 0 0 $tk 0 $tk2 $vsup ]
    alter @vtp2[pwl] = [ 0 0 $tk 0 $tk2 $vsup ]
    alter @vtp3[pwl] = [ 0 $vsup $tk $vsup $tk2 0 ]
    let lo = $vtap + $centre7 - 3 * $step
    let hold = $vtap + $centre7
    alter @vsense[pwl] = [ 0 $&lo 10u $&lo $t2 $&hold ]
    tran 0.2u $tend 0 0.2u
    meas tran before find v(out) at=$tpre
    meas tran highest max v(out) from=$tk to=$tend
    if before lt $vhalf
      let flips = highest gt $vhalf
      echo "kick case=carry8_low flips=$&flips"
    else
      echo "kick case=carry8_low flips=not_set_up"
    end
  end
end

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
