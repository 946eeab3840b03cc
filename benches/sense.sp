Fieldtrim sense bench: time constant of the sense filter loaded by the core's input
.include $ROOT/circuit/ft_chain.spice
.include $ROOT/circuit/fieldtrim_analog.spice
.include $ROOT/benches/drivers.spice
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 trtol=3

* SUPPLIES AND BIAS REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref vddd ibias 2u
Rref vddd ibias 20meg
Cref ibias 0 1p

* STATIC CONTROLS
* Power-down off, cal low so the sense node drives the pair, code 0, SEL 8.
Vlo lo_src 0 0
Vhi hi_src 0 {vdd}
Rlo lo_src lo_in 1k
Rhi hi_src hi_in 1k
Xsel vddd 0 lo_in lo_in lo_in hi_in sel0 sel1 sel2 sel3 sel_drivers
Xdrv vddd 0 lo_in lo_in lo_in lo_in lo_in lo_in lo_in lo_in lo_in lo_in
+ pd pdb cal calb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 kit_drivers

* PHOTODIODE
* A 10 uA to 20 uA step in 10 ns, into the photodiode's own 2 pF.
Ipd 0 ipd PWL(0 10u 20u 10u 20.01u 20u)
Cpd ipd 0 2p
Rpd_leak ipd 0 100meg

* The same filter with nothing on its output, for comparison
Ipd_bare 0 ipd_bare PWL(0 10u 20u 10u 20.01u 20u)
Cpd_bare ipd_bare 0 2p
Rleak_bare ipd_bare 0 100meg
Xbare ipd_bare sense_bare 0 ft_sense

Xdut vdda 0 ipd ibias pd pdb sel0 sel1 sel2 sel3 cal calb
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 out fieldtrim_analog
Cload out 0 20f

.control
set num_threads=1
save v(ipd) v(xdut.sense) v(sense_bare)
tran 10n 40u 0 50n

* 63 PERCENT TIMES
* ipd settles at once behind its 2 pF, so the sense node's 63% time is the filter's own.
meas tran v0 find v(xdut.sense) at=19.9u
meas tran v1 find v(xdut.sense) at=39.9u
let target = v0 + 0.632 * (v1 - v0)
meas tran i0 find v(ipd) at=19.9u
meas tran i1 find v(ipd) at=39.9u
let ipd_target = i0 + 0.632 * (i1 - i0)
meas tran ipd_63 when v(ipd)=$&ipd_target rise=1 td=20u
meas tran sense_63 when v(xdut.sense)=$&target rise=1 td=20u
meas tran bare_63 when v(sense_bare)=$&target rise=1 td=20u
let sense_tau_us = 1e6 * (sense_63 - 20.005u)
let bare_tau_us = 1e6 * (bare_63 - 20.005u)
let ipd_tau_us = 1e6 * (ipd_63 - 20.005u)
echo "levels before=$&v0 after=$&v1 ipd_63_us=$&ipd_tau_us"
echo "bare_tau_us = $&bare_tau_us"
echo "sense_tau_us = $&sense_tau_us"

* Time of the analyses, for the table of CI time
rusage time
quit
.endc
.end
