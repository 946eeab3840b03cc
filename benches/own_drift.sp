Fieldtrim own drift bench: code-0 band centre of one draw at both ends of the temperature range, nothing injected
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
* The netlist is the drift bench's, device for device, so a sample number draws the same
* mismatch in both. The source is at zero except for the band that repeats the drift bench's first.
Voffset inn tap dc 0

Xdut vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain

* LOAD
Cload out 0 20f
Xnext out_next out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(sense) v(tap) v(vdda)
set resolution = 0.1m

tran 0.5u 5u
let x = v(vdda)[length(v(vdda)) - 1]
set vsup = "$&x"
let x = $vsup / 2
set vhalf = "$&x"

* PASSES
* Job 1 reads the code-0 band with nothing injected at each end. Job 2, at -40 C only,
* reads code +15 with +15 mV injected, the drift bench's first band, which must agree
* with that bench's figure for the same sample.
foreach hot 0 1
* The temperature is set from a literal, because option temp rejects a loop variable.
  if $hot eq 0
    set temp = -40
  else
    set temp = 95
  end
  option temp=$temp

* The tap follows the rppd, so it shows the temperature that each pass ran at.
  alter voffset dc = 0
  alter @vsense[pwl] = [ 0 0 1 0 ]
  tran 0.5u 5u
  let x = v(tap)[length(v(tap)) - 1]
  set vtap = "$&x"
  echo "tap temp=$temp v=$vtap"

  set jobs = ( 1 )
  if $hot eq 0
    set jobs = ( 1 2 )
  end
  foreach job $jobs

*   CODE AND INJECTION
    if $job eq 1
      set code = 0
      set inject = 0
      set level = 0
      let x = $vtap - 30m
      set bottom = "$&x"
      let x = $vtap + 30m
      set top = "$&x"
    else
      set code = 15
      set inject = 15m
      set level = "$vsup"
      set bottom = "$vtap"
      let x = $vtap + 85m
      set top = "$&x"
    end
    let x = 1e3 * $inject
    set inject_mv = "$&x"
    alter voffset dc = $inject
    alter @vtp0[pwl] = [ 0 $level 1 $level ]
    alter @vtp1[pwl] = [ 0 $level 1 $level ]
    alter @vtp2[pwl] = [ 0 $level 1 $level ]
    alter @vtp3[pwl] = [ 0 $level 1 $level ]

*   COARSE SEARCH
*   DC sweeps in 3 mV steps up and down. A 7 sigma draw lies within 30 mV of the tap.
    alter @vsense[pwl] = [ 0 0 1 0 ]
    dc vsense $bottom $top 3m
    meas dc coarse_up when v(out)=$vhalf rise=1
    let x = coarse_up
    set coarse_up = "$&x"
    dc vsense $top $bottom -3m
    meas dc coarse_down when v(out)=$vhalf fall=1
    let x = ($coarse_up + coarse_down) / 2
    set predicted = "$&x"
    let x = 0.5 * abs($coarse_up - coarse_down) + 3.2m
    set span = "$&x"

*   FINE DC BAND
    let x = $predicted - $span
    set bottom = "$&x"
    let x = $predicted + $span
    set top = "$&x"
    dc vsense $bottom $top $resolution
    meas dc band_up when v(out)=$vhalf rise=1
    let x = band_up - $vtap
    set up = "$&x"
    dc vsense $top $bottom -$resolution
    meas dc band_down when v(out)=$vhalf fall=1
    let x = band_down - $vtap
    set down = "$&x"
    echo "band sweep=dc temp=$temp inject=$inject_mv code=$code up=$up down=$down"

    if $job eq 1
      let x = ($up + $down) / 2
      set centre_$hot = "$&x"
    end
  end
end

let x = 1e3 * $centre_0
echo "centre_cold_mv = $&x"
let x = 1e3 * $centre_1
echo "centre_hot_mv = $&x"
let x = 1e3 * ($centre_1 - $centre_0)
echo "own_drift_mv = $&x"
quit
.endc
.end
