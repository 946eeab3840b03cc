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

Carry kick from a starved unit source
-------------------------------------

With a plain NMOS switch from the unit's source node to vss, a disabled node sat at 0 V and took
20 ns to 150 ns to recharge at the unit current once enabled. At the 7 to 8 carry the three
disabled units dropped out at once while the 8-unit group was still charging, so the core saw
code 0 for a moment and the output flipped inside the band. A disabled unit now joins a wide
transmission gate onto a dump PMOS whose gate is on the same input, and a keeper holds the dump
source. The source node moves by about 50 mV, and the kick test passes. A disabled unit leaks the
same share into its side whatever the code, so the trim stays linear at about 0.78 of a unit
current a step.

Step window widened by the steering gate
----------------------------------------

A narrow transmission gate in the steering path dropped voltage at slow_cold and moved the split
between the trim and dump transistors, which widened the cold-to-hot step ratio to 1.7. A 1.5 um
gate brings it back to 1.35.

Hysteresis band read during the enable kick
-------------------------------------------

The hysteresis unit kicks ``inp`` and ``inn`` by up to 0.7 mV for some tens of nanoseconds while
it switches. A plain inverter on ``dec`` switched it while ``out`` was still below mid-supply, so
the rising trip was read during the kick. The band then measured 0.70 to 0.90 step, varied with
the ramp rate, and spread from 0.65 to 1.83 steps over 30 mismatch draws at typical. A Schmitt
trigger on ``dec`` (about 0.8 V and 0.4 V at 1.2 V) switches the unit only after ``out`` has passed
mid-supply on either edge. The band is then 1.00 to 1.02 steps at 5, 20 and 100 mV/ms, and 0.97 to
1.19 steps over 29 draws.

Convergence at the bias reference node
--------------------------------------

The benches stopped now and then with "timestep too small, trouble with node ibias", mostly at
slow_cold and at an output transition. The node holds the cascode gates of the bias input and the
level-shift resistor Rb, and is fed by the ideal bench reference. With Rb replaced by an ideal
resistor the stopped draws ran, so the rppd compact model at that node is part of the cause. A
bypass capacitor across Rb moved the stops to other draws and was not kept. The benches give the
reference source and its pin 1 pF, and the sign-off runs with ``rshunt=1e12`` (about 1 pA a volt
on each node, under 0.5 nA in all), a charge tolerance of 1e-16 C and a truncation-error factor
of 3 instead of 7. With these the four stopped runs that were kept for the purpose complete. The
trip points of one ramp still move by up to 0.13 mV between solver settings, because a time step
that spans the enable kick is interpolated at the crossing.

Output stage cascode bias that could start off
----------------------------------------------

The cascode gates of the output stage were biased from a replica branch fed by the folding
mirror, so the bias and the mirror current held each other up. At slow_cold the whole-macro
benches found the state in which both were off (cascode gate at 0.08 V, fold node at the rail),
so ``out`` stayed high and the calibration ran to code 15. The replica branch is now fed by a
long PMOS with its gate on vss (0.2 uA to 0.3 uA over the corners), which has no off state. The
branch is still cut by the power-down footer.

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

Trim step drift over temperature
--------------------------------

With the unit sources on ``vbp``, the unit current is a copy of the bench current, so the step
follows 1/gm of the pair. We measured this with the drift bench before the step bias went in
(first cut, ``vbu`` tied to ``vbp``, nominal draw, schematic). A code is kept at one end of the
temperature range with 15 mV injected between ``tap`` and ``inn``, and its band centre is read at
the other end, both ways and with both signs.

============  ============  ==========  ==================  ================
Corner        drift (mV)    step ratio  step at -40 C (mV)  step at 95 C (mV)
============  ============  ==========  ==================  ================
typical       5.50          1.310       1.527               2.000
slow_cold     5.30          1.312       1.543               2.025
fast_hot      5.65          1.317       1.493               1.967
============  ============  ==========  ==================  ================

The drift row allows 1.5 mV and the step ratio row 0.97 to 1.03, so the first cut misses both by
far. The typical figures come from the deck run directly in ngspice with the typical models, the
others from ``signoff sim`` (150 s to 180 s a corner on one core while the machine was shared).

The drift bench reads each band with DC sweeps up and down in 0.1 mV steps. A band on a
100 mV/ms ramp costs about 1000 time points, most of them on the two output edges, and took
about 20 s. The DC band at code -9, -40 C, typical, lay within 0.003 mV of the ramp's. The bench
still ramps through the worst far-end code once a run, and its post-processing fails if that ramp
and the DC band differ by more than 0.1 mV.

Step bias
---------

ft_step makes the unit current track the pair's gm, so the step no longer follows 1/gm. A
replica of the input pair (2 uA tail on ``vbp``, 5.33u/4u devices at the pair's current density)
is driven by a small voltage ``dV``, one DAC-unit current through rppd and rhigh in series. The
difference of its drain currents, about 0.35 uA, feeds a diode of four unit sources whose gate
``vbu`` biases every unit source, keeper and the hysteresis unit in the core. The block adds about
3.5 uA at typical (operating point, 27 C).

Notes from the design of the block:

* A subtracting mirror at gm/Id 6 needs 0.55 V to 0.67 V of VGS at 0.5 uA to 1 uA. The replica's
  drains would then sit so high that its source leaves the tail no headroom at slow_cold. The
  mirror devices are 60 um2 near gm/Id 18 with rppd source resistors of about 130 k, which bring
  the effective gm/Id of the current copy to about 6 and keep the drains near 0.45 V, where the
  core's loads sit.
* The first version sent the difference current into a diode at half the load's density. Its
  drain then sat up to 90 mV below the copy's diode at 95 C, and the copy's output resistance
  moved the step by about 3% over the range. The diode is now at a third of the load's density,
  which is the ratio of the difference to a branch current.
* With the replica drains at 0.56 V to 0.65 V and the gates at 0.2 V, the replica ran with 75 mV
  to 150 mV across source and drain at 95 C and its difference current hardly moved with
  temperature. The gate common mode is now near 0.25 V.
* An operating-point estimate of the step (unit current over the pair's gm) predicted a ratio of
  1.04 between 95 C and -40 C where the drift bench measured 0.995 with the same circuit, so the
  ``dV`` share of rhigh was set from the drift bench and not from that estimate.
