Design notes
============

Each note is a design failure met while the first cut was built, with its cause and the fix.
The last note records what the extracted core costs in speed and in run time. Figures are from
the schematics at the corner named, except where a note names the extracted core.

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

Core layout: pSD notch between stacked PMOS
-------------------------------------------

In each trim column the steering PMOS sits 0.7 um above the trim device. The pSD that each
PCell draws around its own device left a 0.1 um notch between them (pSD.b asks for 0.31 um).
The layout script now draws one pSD box over the steering, trim and dump devices of a column.

Core layout: overlapping substrate-tie PCells
---------------------------------------------

The substrate-tie ring of an NMOS row was first drawn as four ``ptap1`` PCells whose corners
overlapped. Their contact arrays merged where they crossed into shapes that the deck reads as
contact bars (CntB.a, CntB.b2, Cnt.b, M1.c1). The side ties now stop 0.3 um short of the top and
bottom ones, with Metal1 and a pSD box across the gap.

Core layout: minimum areas of via landings
------------------------------------------

A ``via_stack`` of one cut leaves a Metal1 landing of 0.29 um by 0.21 um and passes Metal2 at the
same size, under the areas of M1.d (0.09 um2) and M2.d (0.144 um2) wherever no strip or wire
joins it. Every landing on a narrow strip now gets a 0.29 um by 0.33 um Metal1 pad, and every
stack from a device to Metal3 a 0.3 um by 0.5 um Metal2 pad.

Core layout: tracks that met in the spine
-----------------------------------------

With the rows moved to the right of the Metal4 spine, a row's track runs left into the spine
while an array track at the same height runs right into it, and the two overlapped between
their spine lines. DRC reported M3.b and LVS found inp, bar_h and others merged. The rows now
place their tracks clear of every array track's height.

Hysteresis lost to the gate lines of the hysteresis unit
--------------------------------------------------------

On the first extracted core the hysteresis band at typical fell from 1.79 mV (schematic) to
0.98 mV in the core bench, and in later layouts to zero or below, in the delay bench too. With
no band, the one-step decision of the delay bench never settled. Dropping the extracted
capacitors a group at a time, with the ramp of the delay bench alone, found the cause. A
coupling of 0.19 fF from ``hold_h`` to ``da`` and 0.22 fF from ``hold_h`` to ``common`` was
enough to close the band, and with those two removed it came back to 1.82 mV. When ``out``
rises, the edge on ``hold_h`` kicks the pair before the unit's own current has moved, so the
comparator flips back at the trip point. Earlier layouts had larger couplings of the same kind,
from 70 um of hysteresis lines running along the array over the common well, from spine lines
that crossed the tracks of the array and the rows, from a tall shared channel in the rows, and
from a ``hold_h`` riser beside the unit's own ``sd_h`` line.

The layout now keeps these lines short and away from the analog nets:

- the hysteresis unit closes the array next to the spine, so its lines run about 13 um to it;
- the Schmitt trigger and its buffer have their own rows, side by side at the top, and the
  spine lines of ``dec``, ``bar_h`` and ``hold_h`` are the first three, 1.6 um apart, and cross
  only static bit lines and vss;
- ``vbu`` stops in the array and carries its own label there;
- the common well starts under the steering PMOS, so the hold lines face the substrate;
- a vss line runs between ``hold_h`` and the ``da`` track.

At commit 6347991 what is left from ``hold_h`` to any analog node is 0.15 fF in the extracted
netlist, most of it (0.14 fF) to ``common``. The band on the extracted core is then 1.82 mV in
the delay bench at typical, against 1.82 mV with the schematic core, and 1.57 mV, 1.79 mV and
1.99 mV in the core bench at slow_cold, typical and fast_hot. The circuit itself is still this
sensitive, so any later layout change near these lines must be checked against the band.

Extracted core against its schematic
------------------------------------

Every run in this note used the circuits, benches and layout of commit 6347991 (the later
commits change this document alone). We ran the delay bench at typical once with the extracted
core and once with its schematic (``signoff sim --schematic``). The schematic core no longer
carries estimated wire loads, and the bias, DAC and output stage are schematics in both runs.
Magic extracts 1351 fF of wiring capacitance in the core (the ``ft_core.wiring_fF`` figure of
the sign-off).

.. list-table::
   :header-rows: 1

   * - Figure (delay bench, typical)
     - Schematic core
     - Extracted core
   * - ``delay_ns``, 10 mV overdrive
     - 36.67 ns
     - 43.48 ns
   * - ``delay_step_ns``, one step
     - 68.58 ns
     - 75.61 ns
   * - ``delay_small_ns``, 0.03 step
     - 276.0 ns
     - 281.6 ns
   * - Band, ``up`` minus ``down``
     - 1.822 mV
     - 1.823 mV
   * - CPU time
     - 45.0 s
     - 54.5 s

The extracted core is 19% slower at 10 mV of overdrive, and the run takes 21% more CPU time.
At slow_cold and fast_hot the extracted core gives 43.94 ns and 45.29 ns at 10 mV and 75.75 ns
and 83.57 ns at one step (102 s of CPU for both corners), so the delay row keeps a wide margin
at every corner. The core bench gives 40.80 ns with the extracted core and
34.01 ns with its schematic at typical, with bands of 1.79 mV in both, in 20.4 s and 14.6 s of
CPU.

The residual bench at typical with two mismatch draws took 845 s of CPU with the extracted core
and 652 s with its schematic, 30% more. A draw costs about 7 minutes of CPU extracted, far beyond
two core-minutes, because of the 2 ms of slow ramps. The bench was not changed here. Note that a
sample number does not give the same draw in both views, because the extracted netlist names and
orders its devices differently, so each device gets another mismatch value. The calibrated codes
show it:

.. list-table::
   :header-rows: 1

   * - Residual bench, typical
     - Schematic core
     - Extracted core
   * - Sample 1, code and residual
     - 1, 0.431 mV
     - -5, 0.744 mV
   * - Sample 2, code and residual
     - 7, 0.648 mV
     - -3, 0.069 mV
   * - Band in the same runs
     - 1.77 to 1.79 mV
     - 1.70 to 1.74 mV

Both views meet the 1.5 mV residual row on these draws. The extracted sample 1 sits 6 uV under
the 0.75 mV stretch row at typical. With the extracted core and the row's three draws, the
residual is 0.159 mV to 0.418 mV at slow_cold and 0.153 mV to 0.451 mV at fast_hot, with bands of
1.48 mV to 1.52 mV and 1.91 mV to 1.95 mV (2262 s of CPU for the six draws). The third draw at
typical was not run.

The trim bench with the extracted core meets every trim row at the three corners. The band is
1.018, 1.034 and 1.020 steps at typical, slow_cold and fast_hot, and no output flips at the
carry. The smallest step at slow_cold is 1.496 mV, the largest at fast_hot 2.012 mV, and the
correction at slow_cold is 22.57 mV at code +15 and 22.77 mV at code -15. The three corners took
1221 s of CPU, about 400 s a corner.

The wake bench with the extracted core decides correctly at the three corners, within 21.003 us
of the power-down release, and draws at most 27.32 uA enabled and 62.3 nA powered down, both at
fast_hot (1559 s of CPU for the three corners). The injected-offset bench at slow_cold
leaves 0.383 mV with +8 mV injected and 0.277 mV with -8 mV (662 s of CPU). Over the 30
mismatch draws of the offset bench at typical the band stays between 0.967 and 1.081 steps, and
the offset before trim has a sigma of 4.02 mV (1369 s of CPU on two cores).

Every CPU time above is the user time of the whole ``signoff sim`` command, which includes
netlisting and, for the extracted core, about a second of extraction. Runs of one corner used
one core, and runs of several corners used two.
