Fieldtrim model bench, decision delay at code 0 on the mid-scale tap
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

* CODE-0 BAND
* The trip points come from the range bench's run at the same corner.
set up0 = @UP0@
set down0 = @DOWN0@

* DELAY AT CODE 0
* The steps start and end the overdrive beyond the code-0 trip points. The band is one step
* wide, so it sets the one-step overdrive as in the delay bench.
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
  alter @vsense[pwl] = [ 0 $&lo 2.5u $&lo 2.501u $&hi 5u $&hi 5.001u $&lo ]
  tran 1n 7.5u 0 10n
  meas tran before_rise find v(out) at=2.4u
  meas tran before_fall find v(out) at=4.9u
  meas tran after_fall find v(out) at=7.4u
  let settled = (before_rise lt $vhalf) and (before_fall gt $vhalf) and (after_fall lt $vhalf)
  if settled eq 1
    meas tran rise_delay trig v(sense_src) val=$mid rise=1 targ v(out) val=$vhalf rise=1 td=2u
    meas tran fall_delay trig v(sense_src) val=$mid fall=1 targ v(out) val=$vhalf fall=1 td=4.5u
    echo "delay overdrive=$drive rise=$&rise_delay fall=$&fall_delay"
  else
    echo "delay overdrive=$drive unsettled"
  end
end
quit
.endc
.end
