Fieldtrim marginal bench, band search: code-0 trip points of the chain with the inputs shorted, SEL 8
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuit/ft_chain.spice
.include @ROOT@/benches/drivers.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* SUPPLIES AND BIAS REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref vddd ibias 2u
Rref vddd ibias 20meg
* The reference source and its pin bring about 1 pF, which also keeps the ideal current source off a bare node.
Cref ibias 0 1p

* STATIC CONTROLS
* Powered up, cal high and code 0, as the logic holds them until the first decision.
Vlow low 0 0
Vhigh high 0 {vdd}
Rlow low low_in 1k
Rhigh high high_in 1k
Xsel vddd 0 low_in low_in low_in high_in sel0 sel1 sel2 sel3 sel_drivers
Xdrv vddd 0 low_in high_in low_in low_in low_in low_in low_in low_in low_in low_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers

* PHOTODIODE
* The sense node is isolated while cal is high; its level gives the sense resistor.
Ipd 0 ipd 21u
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg
Xsense ipd sense 0 ft_sense
Cw_sense sense 0 10f

* CHAIN
Voffset inn tap 0
Xchain vdda 0 ibias pd pdb sel0 sel1 sel2 sel3 sense inn cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out tap ft_chain
Cload out 0 20f
Xnext out_next out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(vdda) v(tap) v(sense)
op
let x = v(vdda) / 2
set vhalf = "$&x"
let x = v(tap)
set vtap = "$&x"
let rsense = v(sense) / 21u
echo "search tap=$vtap rsense=$&rsense"

* COARSE
* out falls as the offset between inn and tap rises. A 0.25 mV grid over 30 mV finds both edges.
dc voffset -15m 15m 0.25m
meas dc coarse_fall when v(out)=$vhalf fall=1
let x = coarse_fall
set coarse_fall = "$&x"
dc voffset 15m -15m -0.25m
meas dc coarse_rise when v(out)=$vhalf rise=1
let x = coarse_rise
set coarse_rise = "$&x"

* FINE
* Each fine sweep starts 1 mV outside the band, where out has one state only.
let x = $coarse_rise - 1m
set lo = "$&x"
let x = $coarse_fall + 1m
set hi = "$&x"
dc voffset $lo $hi 0.02m
meas dc fall when v(out)=$vhalf fall=1
let x = fall
set fall = "$&x"
dc voffset $hi $lo -0.02m
meas dc rise when v(out)=$vhalf rise=1
echo "search fall=$fall rise=$&rise"
quit
.endc
.end
