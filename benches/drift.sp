Fieldtrim drift bench: band centre of a code kept from one end of the temperature range, read at the other
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* SUPPLIES AND BIAS REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref vddd ibias 2u
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p

* STATIC CONTROLS
Vpd pd_src 0 0
Rpd pd_src pd_in 1k
Vcal cal_src 0 0
Rcal cal_src cal_in 1k
Vs0 s0_src 0 0
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Vs3 s3_src 0 {vdd}
Rs0 s0_src s0_in 1k
Rs1 s1_src s1_in 1k
Rs2 s2_src s2_in 1k
Rs3 s3_src s3_in 1k
Xsel vddd 0 s0_in s1_in s2_in s3_in sel0 sel1 sel2 sel3 sel_drivers

* TRIM BITS
Vtp0 tp0_src 0 PWL(0 0 1 0)
Vtp1 tp1_src 0 PWL(0 0 1 0)
Vtp2 tp2_src 0 PWL(0 0 1 0)
Vtp3 tp3_src 0 PWL(0 0 1 0)
Vtn0 tn0_src 0 PWL(0 0 1 0)
Vtn1 tn1_src 0 PWL(0 0 1 0)
Vtn2 tn2_src 0 PWL(0 0 1 0)
Vtn3 tn3_src 0 PWL(0 0 1 0)
Rtp0 tp0_src tp0_in 1k
Rtp1 tp1_src tp1_in 1k
Rtp2 tp2_src tp2_in 1k
Rtp3 tp3_src tp3_in 1k
Rtn0 tn0_src tn0_in 1k
Rtn1 tn1_src tn1_in 1k
Rtn2 tn2_src tn2_in 1k
Rtn3 tn3_src tn3_in 1k
Xdrv vddd 0 pd_in cal_in tp0_in tp1_in tp2_in tp3_in tn0_in tn1_in tn2_in tn3_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers

* INPUT RAMP
Vsense sense_src 0 PWL(0 0.2 1 0.2)
Rsense sense_src sense 10k

* INJECTED OFFSET
* In series with the inn device, as in the inject bench, so the kept code lies near 9.
Voffset inn tap dc 15m

Xdut vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain

* LOAD
Cload out 0 20f
Xnext out_next out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(sense) v(tap) v(vdda)
set rate = 100
set tsettle = 5e-6
set resolution = 0.1m

* Picks are kept as control variables named by temperature (0 cold, 1 hot) and
* injection (1 plus, 2 minus).
set pick_0_1 = 0
set pick_0_2 = 0
set pick_1_1 = 0
set pick_1_2 = 0
set worst = -1
set mid_0 = 0
set mid_1 = 0
set step_0 = 1.7m
set step_1 = 1.7m
set hyst_0 = 1.7m
set hyst_1 = 1.7m

* Bands of jobs 3 to 6 already read, keyed 1000 * hot + 100 * side + code + 15
set band_keys = ( )
set band_ups = ( )
set band_downs = ( )

* PASSES
* Jobs 1 and 2 fit codes +15 and -15, 3 and 4 pick the kept code with +15 mV and
* -15 mV injected, 5 and 6 read the other temperature's picks, 7 ramps through
* the worst of those. Bands are DC sweeps up and down in 0.1 mV steps. A band on
* a 100 mV/ms ramp costs about 1000 time points, most of them on the two output
* edges, and its centre agrees with the DC band within 0.01 mV; job 7 keeps one
* ramp a run to show it.
foreach pass 1 2 3 4
  set jobs = ( 5 6 )
  if $pass eq 1
    set jobs = ( 1 2 3 4 )
  end
  if $pass eq 2
    set jobs = ( 1 2 3 4 5 6 )
  end
  if $pass eq 4
    set jobs = ( 7 )
  end
* The temperature is chosen without vectors. A vector made before the first analysis
* lands in the constants plot, where a failed let of the same name later finds it.
  set hot = 0
  if $pass eq 2
    set hot = 1
  end
  if $pass eq 4
    set hot = $worst_hot
  end
  if $hot eq 1
    set temp = 95
    set mid = "$mid_1"
    set step = "$step_1"
    set hyst = "$hyst_1"
  else
    set temp = -40
    set mid = "$mid_0"
    set step = "$step_0"
    set hyst = "$hyst_0"
  end
  option temp=$temp

* The tap follows the rppd, so it shows the temperature that each pass ran at.
  alter voffset dc = 15m
  alter @vsense[pwl] = [ 0 0 1 0 ]
  tran 0.5u 5u
  let x = v(tap)[length(v(tap)) - 1]
  set vtap = "$&x"
  echo "tap temp=$temp v=$vtap"

* SUPPLY
  if $pass eq 1
    let x = v(vdda)[length(v(vdda)) - 1]
    set vsup = "$&x"
    let x = $vsup / 2
    set vhalf = "$&x"
  end

  foreach job $jobs
    let x = 1 + ($job eq 4) + ($job eq 6)
    set side = "$&x"
    if $job eq 7
      set side = $worst_side
    end
    let x = 1 + ($job eq 3) + ($job eq 4)
    set tries = "$&x"
    let inject = 15m - 30m * ($side eq 2)
    set inject = "$&inject"
    let x = 1e3 * $inject
    set inject_mv = "$&x"
    alter voffset dc = $inject

    if $job eq 1
      set code = 15
    end
    if $job eq 2
      set code = -15
    end

*   KEPT CODE
*   Predicted from this temperature's linear fit, read again one code nearer
*   zero if it lands more than half a step away.
    if $tries eq 2
      let shifted = $mid + $inject - 15m
      let c = floor(-shifted / $step + 0.5)
      let c = c * (abs(c) le 15) + 15 * (c gt 15) - 15 * (c lt -15)
      set code = "$&c"
    end

*   FAR END
    if $job ge 5
      if $hot eq 1
        if $side eq 1
          set code = $pick_0_1
        else
          set code = $pick_0_2
        end
      else
        if $side eq 1
          set code = $pick_1_1
        else
          set code = $pick_1_2
        end
      end
    end
    if $job eq 7
      set code = $worst_code
    end

*   Mismatch can put a band more than 1 mV off the line through codes +15 and -15
*   (1.1 mV at code -2 in a typical draw), so the window is 2.5 mV wider than
*   half the band on each side.
    if $job ge 3
      let x = $mid + $inject - 15m + $code * $step
      set predicted = "$&x"
      let x = 0.5 * $hyst + 2.5m
      set span = "$&x"
    end
    if $job eq 7
      set predicted = "$worst_centre"
      set span = "$worst_span"
    end

    set attempt = 1
    while $attempt le $tries

*     SET THE CODE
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

*     COARSE SEARCH
*     Fit codes only, DC sweeps in 3 mV steps up and down.
      if $job le 2
        alter @vsense[pwl] = [ 0 0 1 0 ]
        let x = $vtap - 55m + 55m * ($job eq 1)
        set bottom = "$&x"
        let x = $vtap + 30m + 55m * ($job eq 1)
        set top = "$&x"
        dc vsense $bottom $top 3m
        meas dc coarse_up when v(out)=$vhalf rise=1
        let x = coarse_up
        set coarse_up = "$&x"
        dc vsense $top $bottom -3m
        meas dc coarse_down when v(out)=$vhalf fall=1
        let x = ($coarse_up + coarse_down) / 2 - $vtap
        set predicted = "$&x"
        let x = 0.5 * abs($coarse_up - coarse_down) + 3.2m
        set span = "$&x"
      end

      let x = $vtap + $predicted - $span
      set bottom = "$&x"
      let x = $vtap + $predicted + $span
      set top = "$&x"

*     FINE DC BAND
*     A far-end code that this temperature has already read is printed again from
*     the earlier sweeps, which are deterministic.
      if $job le 6
        set found = 0
        if $job ge 3
          let x = 1000 * $hot + 100 * $side + $code + 15
          set key = "$&x"
          set index = 0
          foreach entry $band_keys
            let x = $index + 1
            set index = "$&x"
            if $entry eq $key
              set found = $index
            end
          end
        end
        if $found gt 0
          set up = $band_ups[$found]
          set down = $band_downs[$found]
        else
          alter @vsense[pwl] = [ 0 0 1 0 ]
          dc vsense $bottom $top $resolution
          meas dc band_up when v(out)=$vhalf rise=1
          let x = band_up - $vtap
          set up = "$&x"
          dc vsense $top $bottom -$resolution
          meas dc band_down when v(out)=$vhalf fall=1
          let x = band_down - $vtap
          set down = "$&x"
          if $job ge 3
            set band_keys = ( $band_keys $key )
            set band_ups = ( $band_ups $up )
            set band_downs = ( $band_downs $down )
          end
        end
        echo "band sweep=dc temp=$temp inject=$inject_mv code=$code up=$up down=$down"
      end

*     NARROW RAMP
      if $job eq 7
        let tramp = 2 * $span / $rate
        let t1 = $tsettle
        let t2 = $tsettle + tramp
        let t3 = $tsettle + 2 * tramp
        alter @vsense[pwl] = [ 0 $bottom $&t1 $bottom $&t2 $top $&t3 $bottom ]
        tran 0.2u $&t3 0 0.2u
        let vd = v(sense) - v(tap)
        meas tran ramp_up find vd when v(out)=$vhalf rise=1
        meas tran ramp_down find vd when v(out)=$vhalf fall=1
        let x = ramp_up
        set up = "$&x"
        let x = ramp_down
        set down = "$&x"
        echo "band sweep=ramp temp=$temp inject=$inject_mv code=$code up=$up down=$down"
      end

      let centre = ($up + $down) / 2
      set centre = "$&centre"

      if $job eq 1
        set centre15 = "$centre"
        let x = $up - $down
        set hyst15 = "$&x"
      end
      if $job eq 2
        let x = ($centre15 + $centre) / 2
        set mid = "$&x"
        let x = ($centre15 - $centre) / 30
        set step = "$&x"
        let x = $up - $down
        let x = x * (x gt $hyst15) + $hyst15 * (x le $hyst15)
        set hyst = "$&x"
        set mid_$hot = "$mid"
        set step_$hot = "$step"
        set hyst_$hot = "$hyst"
      end

      if $tries eq 2
        if $attempt eq 1
          set first = $code
          set first_centre = "$centre"
          let c = $code - ($centre gt 0) + ($centre lt 0)
          let c = c * (abs(c) le 15) + 15 * (c gt 15) - 15 * (c lt -15)
          let again = (abs($centre) gt 0.5 * $step) * (c ne $code)
          set pick_{$hot}_$side = $code
          if again eq 0
            set attempt = 2
          else
            set code = "$&c"
            let x = $predicted + ($code - $first) * $step
            set predicted = "$&x"
          end
        else
          let nearer = abs($centre) lt abs($first_centre)
          if nearer eq 0
            set code = $first
          end
          set pick_{$hot}_$side = $code
        end
      end

      if $job ge 5
        let larger = abs($centre) gt $worst
        if $job eq 7
          let larger = 0
        end
        if larger eq 1
          let x = abs($centre)
          set worst = "$&x"
          set worst_hot = $hot
          set worst_side = $side
          set worst_code = $code
          set worst_centre = "$centre"
          let x = 0.5 * ($up - $down) + 0.6m
          set worst_span = "$&x"
        end
      end
      let x = $attempt + 1
      set attempt = "$&x"
    end

    if $tries eq 2
      echo "pick temp=$temp inject=$inject_mv code=$code"
    end
  end
end

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
