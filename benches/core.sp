Fieldtrim core bench: drawn core and output stage, 10 mV overdrive beyond each trip point
.include $ROOT/circuit/ft_core.spice
.include $ROOT/circuit/ft_out.spice
.include $ROOT/benches/drivers.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* BIAS
* Each bias line is a 1 uA bench current into a PMOS diode of one tail unit, the
* reference unit of the bias block, so the tail runs at 6 uA and a unit near 94 nA.
Ibp vbp 0 1u
XMbp vbp vbp vdda vdda sg13_lv_pmos w=2u l=2u
Cbp vbp 0 20f
Ibu vbu 0 1u
XMbu vbu vbu vdda vdda sg13_lv_pmos w=2u l=2u
Cbu vbu 0 20f

* CONTROLS
Vpd pd_src 0 0
Rpd pd_src pd_in 1k
Vcal cal_src 0 0
Rcal cal_src cal_in 1k
Vtrim trim_src 0 0
Rtrim trim_src trim_in 1k
Xdrv vddd 0 pd_in cal_in trim_in trim_in trim_in trim_in trim_in trim_in trim_in trim_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers

* INPUTS
* The threshold comes through about the string's source resistance at mid-scale.
Vtap tap_src 0 0.233
Rtap tap_src tap 5k
Ctap tap 0 15f
Vsense sense_src 0 PWL(0 0.2 1 0.2)
Rsense sense_src sense 10k

Xcore vdda 0 vbp vbu sense tap tap cal calb trim_p0 trim_p1 trim_p2 trim_p3
+ trim_n0 trim_n1 trim_n2 trim_n3 out da db ft_core
Xout vdda 0 pdb da db out ft_out

* LOAD
Cload out 0 20f
Xnext out_next out vddd 0 sg13g2_buf_1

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
* A core that never trips prints 1e12 ns instead of failing a measure. The band between
* the two trip points is printed too, because a kick from the hysteresis gate lines can
* close it on the drawn core while the delay stays short.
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
  echo "hysteresis_mv = 0"
  quit
end
let vd = v(sense) - v(tap)
meas tran up find vd when v(out)=$vhalf rise=1
meas tran down find vd when v(out)=$vhalf fall=1
let x = up
set up = "$&x"
let x = down
set down = "$&x"
let x = 1000 * ($up - $down)
echo "hysteresis_mv = $&x"

* STEP
* The delay counts from the bench source, halfway through its 1 ns edge.
let lo = $vtap + $down - 10m
let hi = $vtap + $up + 10m
let x = (lo + hi) / 2
set mid = "$&x"
alter @vsense[pwl] = [ 0 $&lo 5u $&lo 5.001u $&hi 10u $&hi 10.001u $&lo ]
tran 1n 15u 0 10n
meas tran before_rise find v(out) at=4.9u
meas tran before_fall find v(out) at=9.9u
meas tran after_fall find v(out) at=14.9u
let settled = (before_rise lt $vhalf) and (before_fall gt $vhalf) and (after_fall lt $vhalf)
let worst = 1e12
if settled eq 1
  meas tran rise_delay trig v(sense_src) val=$mid rise=1 targ v(out) val=$vhalf rise=1 td=4u
  meas tran fall_delay trig v(sense_src) val=$mid fall=1 targ v(out) val=$vhalf fall=1 td=9u
  let worst = 1e9 * rise_delay
  if fall_delay gt rise_delay
    let worst = 1e9 * fall_delay
  end
  echo "step rise=$&rise_delay fall=$&fall_delay"
else
  echo "step out not settled before the next edge"
end
echo "delay_ns = $&worst"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
