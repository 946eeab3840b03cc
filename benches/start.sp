Fieldtrim start bench: bias, trim bias and tap after the release of pd, code 0, cal high
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/chain_harness.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* PROBE UNIT
* Same device as a core unit source, on the chain's vbu, with its drain held near the working
* point of a unit's drain. Every unit source, keeper and the hysteresis unit is a PMOS of this
* length with its source on vdda and its gate on vbu, so its current follows the probe's.
XMprobe probe_d xdut.vbu vdda vdda sg13_lv_pmos w=1u l=12.5u
Vprobe vdda probe_d 0.4

.control
set num_threads=1
* pd is released at 2 us, and the first decision samples out 7 us later.
set sample = 9e-6
set finish = 44e-6
set window = 10e-6

op
let x = v(vdda)
set vsup = "$&x"

* RELEASE
* pd falls and the bias reference comes on at the release, as in a wake-up. sel is 8.
alter vs3 dc = $vsup
alter vcal dc = $vsup
alter vpd dc = $vsup
alter iref dc = 0
alter @vpd[pwl] = [ 0 $vsup 2u $vsup 2.002u 0 ]
alter @iref[pwl] = [ 0 0 2u 0 2.1u 2u ]
save v(xdut.vbu) v(xdut.vbp) v(xdut.vbpc) v(tap) i(vprobe)
tran 20n $finish 0 0.2u

* VALUES AT THE SAMPLE AND SETTLED
* The last point is taken as settled only if no node moved more than 0.1 mV, and the unit
* current not more than 0.05%, over the last window.
let iunit = i(vprobe)
let last = length(time) - 1
let before = $finish - $window
set moving = 0
foreach node xdut.vbp xdut.vbpc xdut.vbu tap
  let wave = v($node)
  meas tran at_sample find wave at=$sample
  meas tran at_before find wave at=$&before
  let settled = wave[last]
  let moved_mv = 1e3 * abs(settled - at_before)
  echo "$node sample=$&at_sample settled=$&settled moved_mv=$&moved_mv"
  if moved_mv gt 0.1
    set moving = 1
  end
end
meas tran i_before find iunit at=$&before
let i_settled = iunit[last]
let moved_pct = 100 * abs(iunit[last] - i_before) / abs(i_settled)
meas tran i_sample find iunit at=$sample
let sample_pct = 100 * abs(i_sample - i_settled) / abs(i_settled)
* The largest error from the sample on, which also catches an overshoot after it
let after = time ge $sample
let error_pct = vecmax(100 * after * abs(iunit - i_settled) / abs(i_settled))
if sample_pct gt error_pct
  let error_pct = sample_pct
end
echo "unit current sample=$&i_sample settled=$&i_settled at_sample_pct=$&sample_pct moved_pct=$&moved_pct"
if moved_pct gt 0.05
  set moving = 1
end
if $moving eq 1
  echo "fail: a node was still moving at the end of the run"
  let error_pct = 100
end
echo "error_pct = $&error_pct"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
