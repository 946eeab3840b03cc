Design notes
============

Each note is a design failure met while the first cut was built, with its cause and the fix.
Figures are from the schematics at the corner named.

Bias input cascode compliance
-----------------------------

A plain two-diode NMOS cascode input needed the output drain at about VGS + Vdsat, 0.45 V at
slow_cold, while vbp sits at only 0.53 V there. The input is now a wide-swing cascode. A 102 k
rppd between the ibias pin (the cascode gate) and the diode gate lifts the cascode gate by about
0.2 V, so the lower drains sit at 0.17 V to 0.21 V.

Leakage against channel length
------------------------------

At fast_hot with VGS = 0 the NMOS leaks least at L = 0.13 um (2.7 nA/um) and 14 to 18 nA/um at
L = 0.3 um to 1 um, while the PMOS leaks more at short length (5.9 nA/um at 0.13 um against
0.5 nA/um at 0.5 um). The power-down switches are therefore 0.13 um NMOS, and the static
inverters use 0.35 um PMOS.

Sense filter time constant
--------------------------

With 14 Rf segments the 63% time of the sense filter was 0.94 us at slow_cold, because the rppd's
own capacitance adds to the RC. Thirteen segments bring it to 0.61 us to 0.90 us.

Output stage copy gain
----------------------

The L = 1 um NMOS copies of the loads have a low output resistance and gain about 25% from
VDS = 0.3 V to 0.7 V. The first output stage switched at -219 nA of imbalance, drew 6.4 uA at
typical, and at fast_hot its fold node never reached a rail. Cascodes biased from a replica of the
load at the same current density hold the copies' drains at the load's VGS, for 0.25 uA more.

Search counter range
--------------------

The logic bench showed that with a comparator lag of 2 to 3 cycles on top of the 2-flop
synchroniser the total lag is 4 to 5 codes. A counter that stops at +-18 then loses the flips at
codes 14 and 15, or from about code 12 at the longest lag. The counter now runs to +-21, which
covers a total lag of 5 codes. The worst calibration grows from 45 to 48 cycles.

Unequal scan lag under an overdrive-dependent delay
---------------------------------------------------

The first code past a trip point can have almost no overdrive, so its decision can take longer
than one clock period even when the comparator meets 0.8 us at one step. One scan then lags a
cycle more than the other, and the trim ends up to 0.8 code off. The logic bench keeps these
cases and counts them. The fix is open.

Rounding fault hidden by the centre check
-----------------------------------------

With offsets in tenths of a code and equal lags, rounding toward zero and rounding half away from
zero both land within 0.7 code of the centre, so the centre check alone could not catch the
rounding slip. The logic bench also checks that every trim equals round((A + B) / 2), half away
from zero, from the two edges that the logic found.
