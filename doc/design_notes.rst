Design notes
============

Each note is a design failure met while the macro was built, with its cause and the fix, or a
record of what a change cost in speed or run time. Figures are from the schematics at the corner
named, except where a note names the extracted core.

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
cases and counts them. The transistors' own delay law keeps the search clear of this case (see
Decision delay at small overdrive), so the search was not changed.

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

Trim step drift over temperature
--------------------------------

With the unit sources on ``vbp``, the unit current is a copy of the bench current, so the step
follows 1/gm of the pair. We measured this with the drift bench before the step bias went in
(first cut, ``vbu`` tied to ``vbp``, nominal draw, schematic). A code is kept at one end of the
temperature range with 15 mV injected between ``tap`` and ``inn``, and its band centre is read at
the other end, both ways and with both signs.

============  ============  ==========  ==================  =================
Corner        drift (mV)    step ratio  step at -40 C (mV)  step at 95 C (mV)
============  ============  ==========  ==================  =================
typical       5.50          1.310       1.527               2.000
slow_cold     5.30          1.312       1.543               2.025
fast_hot      5.65          1.317       1.493               1.967
============  ============  ==========  ==================  =================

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
  moved the step by about 3% over the range. The next version had the diode at a third of the
  load's density with a 765 um rppd source resistor. That fixed the level but not the drift, see
  the next section.
* With the replica drains at 0.56 V to 0.65 V and the gates at 0.2 V, the replica ran with 75 mV
  to 150 mV across source and drain at 95 C and its difference current hardly moved with
  temperature. The gate common mode is now near 0.25 V.
* An operating-point estimate of the step (unit current over the pair's gm, inputs balanced at
  the tap) gives a ratio between 95 C and -40 C that is 0.3% (slow_cold) to 2.6% (fast_hot)
  below the drift bench's. The bench takes the step from codes +15 and -15, the estimate from
  code 0, and we did not trace the difference further. The estimate is used to find where a
  drift comes from, and the rows are judged on the bench.

Step bias against temperature and process
-----------------------------------------

The first step bias (commit 047d728) held the step within 2.5% to 7.5% over the range, not within
the 3% that the step ratio row allows. The figures below are from the drift bench on the
schematic, nominal draw, run with ``signoff sim`` at commit daa5810. The typical and slow_cold
CPU times are from the same decks run again in ngspice alone, with the same band records.

============  ==========  ==========  ==================  =================  ========
Corner        drift (mV)  step ratio  step at -40 C (mV)  step at 95 C (mV)  CPU (s)
============  ==========  ==========  ==================  =================  ========
typical       1.519       1.045       1.528               1.597              45
slow_cold     0.811       1.024       1.702               1.743              51
fast_hot      1.598       1.074       1.325               1.423              44
============  ==========  ==========  ==================  =================  ========

An operating-point breakdown at typical (unit current over the core pair's gm, inputs balanced at
the tap, -40 C against 95 C) showed where the 4.5% came from:

* ``dV`` fell 1.5%, as set by the 14% share of rhigh.
* The replica's difference current over the core pair's gm rose 1.7%, mostly the replica's own
  compression at a 25 mV ``dV``.
* The subtracting mirror's error, amplified by the ratio of a branch current to the difference,
  added 1.6%. The difference diode's drain ``da_r`` sat 42 mV above ``db_r`` at -40 C and 26 mV
  below it at 95 C, because the 765 um rppd source resistor dropped 31 mV less when the
  difference current fell.
* The copy of the difference into ``vbu`` added 1.1% and the unit copies 0.2%, from their
  drain voltages.
* The bench's ratio, from codes +15 and -15, came out 1.4% above the estimate's.

The ratio also spread by 5% between slow_cold and fast_hot, partly because the DAC unit
current that makes ``dV`` rises 1.8% over the range at fast_hot and 0.5% at slow_cold.

Attempt 1, more rhigh in ``dV`` (operating-point estimate only). With 30% of ``dV`` in rhigh
(66.2 um of rppd and 4.8 um of rhigh) the estimated ratios were 0.971 (slow_cold), 0.987
(typical) and 1.010 (fast_hot). With the bench's own offsets added this is about 0.975 to 1.036,
so fast_hot still misses. The spread grows because rhigh is a larger share of ``dV`` at the wcs
resistor corner and a smaller one at bcs. The resistance of ``dV`` alone would then differ by a
factor of 1.44 between slow_cold (-40 C) and fast_hot (95 C), where the plan's step targets
(at most 2.0 mV and at least 1.48 mV) allow 1.35.
This was not taken to the benches.

Attempt 2, kept. The difference diode and its copy have no source resistors and are 2u/90u,
near weak inversion. ``da_r`` now sits 27 mV to 50 mV above ``db_r`` at every corner and moves
only 12 mV over the range, so the subtraction error stays flat. With the mirror's drift gone, 10%
of rhigh in ``dV`` centres the ratio (95.6 um of rppd and 1.8 um of rhigh), and ``dV`` is 12%
larger, for a 1.5 mV step at fast_hot. Figures from the schematic, nominal draw, with
``signoff sim`` at commit 417ebdf (typical drift at 939c0e7, which differs only by the wire
estimate on ``da_r``):

============  ==========  ==========  ==================  =================  ========
Corner        drift (mV)  step ratio  step at -40 C (mV)  step at 95 C (mV)  CPU (s)
============  ==========  ==========  ==================  =================  ========
typical       1.010       0.998       1.724               1.720              49
slow_cold     0.368       0.992       1.920               1.905              61
fast_hot      0.887       1.003       1.492               1.497              53
============  ==========  ==========  ==================  =================  ========

The trim bench at commit 417ebdf gave a smallest single-code step of 1.796 mV and a largest of
1.980 mV at slow_cold (range 27.96 mV and 28.21 mV, hysteresis 1.03 steps, no kick flip, 348 s),
and 1.483 mV and 1.530 mV at fast_hot (939c0e7, range 22.30 mV and 22.52 mV, hysteresis 1.02
steps, no kick flip, 297 s). The range bench over three draws at fast_hot gave 20.76 mV to
21.64 mV at code +15 and 20.88 mV to 22.28 mV at code -15 (100 s for the three).

The largest step at slow_cold is 1% under its 2.0 mV row and the smallest at fast_hot is 0.2%
over the plan's 1.48 mV target, because the step now follows the resistor corner (rppd is about
10% high at wcs and 10% low at bcs) and the targets allow a spread of 1.35. The 1.980 mV is
the step from code 3 to 4 on the top tap, beside 1.870 mV from code 2 to 3, so about 0.05 mV of
it is the solver's scatter of the trip points at code 3.

The other chain rows with the step bias in, from the schematic with ``signoff sim`` at commit
417ebdf, 8dd551d, 5d63bcc or 2927643 (the same netlist):

=========  ======================  ================================================  =======
Bench      Corner                  Figures                                           CPU (s)
=========  ======================  ================================================  =======
trim       typical                 step 1.704 mV to 1.737 mV, range 25.67 mV and     361
                                   25.83 mV, hysteresis 1.02 steps, no kick flip
delay      typical                 36.98 ns, 69.7 ns at one step                     45
delay      slow_cold               38.49 ns, 63.8 ns at one step                     52
delay      fast_hot                37.56 ns, 85.1 ns at one step                     45
wake       typical                 supply current 29.58 uA, wake-up 21.0 us, alarm   455
                                   decides both sides
residual   typical, nominal draw   0.372 mV after calibration to code 1              352
offset     typical, 30 draws       hysteresis 0.958 to 1.098 steps, pre-trim offset  1467
                                   sigma 5.61 mV
wake       slow_cold               alarm decides both sides, wake-up 21.0 us         394
wake       fast_hot                alarm decides both sides, wake-up 22.0 us,        442
                                   power-down current 64.9 nA
inject     slow_cold               0.502 mV at +8 mV (code -3), 0.269 mV at -8 mV    524
                                   (code 5)
=========  ======================  ================================================  =======

The step bias adds 3.4 uA at typical, against the 26.2 uA of the CI run of d1d315b.

The offset bench at 8dd551d could not read draw 28, whose offset of -15.4 mV lay outside the
ramp of 15 mV either side of the tap. The ramp now spans 25 mV either side (commit 5d63bcc, where
the table's offset figures come from), which takes each draw from about 40 s to 49 s. The pre-trim
sigma was 4.84 mV in the CI run of d1d315b. The step bias changes the order of the mismatch
draws, so the two sets of draws are not the same parts.

Solver stop in the trim bench at slow_cold
------------------------------------------

With the difference devices of the step bias at 2u/90u (commit 939c0e7) the trim bench at
slow_cold stopped with "timestep too small, trouble with node ibias" on the falling ramp of code 3
on the lowest tap (330 s until the stop). The stop is numerical. The same deck, cut to codes 0 to
3, completed with the difference devices 89 um long, and also with 10 fF instead of 3 fF of wire
estimate on ``da_r``. The trip points of the two runs agreed within 0.09 mV. We kept the 10 fF,
which suits a net that runs along both 90 um devices, and the whole trim bench at slow_cold then
completed (commit 417ebdf). This does not cure the stops described under "Convergence at the bias
reference node", and another circuit change can bring one back.

Drift over mismatch draws
-------------------------

The drift row over three draws at typical (commit 417ebdf, schematic) is not met. The kept
codes' far-end band centres reached 1.256 mV, 1.600 mV and 1.854 mV against 1.5 mV, with step
ratios of 0.997 to 1.015 (222 s for the three draws and the nominal run).

* The bench first stopped on the second draw. Its band at code -2 lay 1.1 mV off the line through
  codes +15 and -15, outside the 0.6 mV margin of the fine window. The margin is now 2.5 mV,
  which costs 8 s to 12 s a corner.
* In the second draw the band centre at code 0 is -10.26 mV at -40 C. That and the -15 mV
  injected add up to more than code +15 corrects at -40 C (23.7 mV, step 1.61 mV in this
  draw). The kept code is +15 at both ends and the band centre is -1.6 mV at -40 C itself, so
  this is the trim range and not drift.
* In the third draw the band centre at code 0 moved from 5.68 mV at -40 C to 4.50 mV at 95 C. In
  the same draw with the core's unit sources on ``vbp`` instead of ``vbu`` it moved from 5.73 mV
  to 4.30 mV. About 1.2 mV of the 1.85 mV is therefore the core's own offset drift, which a step
  that is flat over temperature cannot follow. The code-0 centre moved from -2.58 mV to
  -3.20 mV in the first draw and from -10.26 mV to -9.25 mV in the second. Since the far end is
  read with +15 mV and with -15 mV injected, a common offset drift adds to one of the two
  whatever the step ratio is.

The step bias cannot bring this row under 1.5 mV. The offset drift is there with the step bias
disconnected, and a larger step, which would keep the second draw in range, is held by the
2.0 mV row at slow_cold. We did not trace the offset drift to a device.

Attempt 3, not kept. The step was raised by 1%, as far as the 2.0 mV row at slow_cold allows
(``dV`` resistor 96.6 um of rppd and 1.82 um of rhigh), on a copy of commit 068c2ae with the
extracted core, three draws at typical with ``signoff sim`` (298 s of CPU for the three draws
and the nominal run). The second draw's band with -15 mV injected at code +15 moved from
-1.65 mV to -1.45 mV at -40 C, so the range now reaches. Its band with +15 mV injected now
keeps code -2 at -40 C (0.89 mV) in place of code -3 (-0.94 mV), and code -2 moves to 2.08 mV at
95 C, because the draw's own offset drifts 1.19 mV over the range. The row got worse: 1.32 mV,
2.08 mV and 1.22 mV for the three draws, against 0.65 mV, 1.67 mV and 1.39 mV at commit 880aa98.
The trim bench at slow_cold with the larger step stopped with "timestep too small" at ``ibias``
(220 s), so the largest step there was not measured.

Half a step of rounding (up to 0.85 mV at typical) and the second draw's own offset drift
(1.19 mV) add to more than 1.5 mV whenever the kept code's band centre lies on the side toward
which the draw drifts. A flat step cannot follow that drift, and the step cannot be larger
because of the 2.0 mV row. The row needs a smaller offset drift of the pair itself, which means
a larger input pair and a new drawing of the core. We keep the row unmet and listed with its best
figure, 1.67 mV (CI run of 880aa98).

Step bias mismatch
------------------

Every unit shares the step bias's mismatch. We estimated it from operating points of the chain
at typical, 27 C, with the kit's mismatch models and seeds 1 to 12 (a scratch deck beside the
benches, not a sign-off run), at commit 8dd551d:

* The unit current spread by 5.2% sigma, the replica's difference current by 5.3%.
* ``dV`` spread by 2.9%, through the DAC-unit copy that feeds it. This includes the bias's own
  mismatch, which moves ``vbp`` and so every copy alike.
* The subtraction added 0.75% and the copy of the difference 0.4%, so the undegenerated 2u/90u
  pair is not the weak part.

The plan assumed about 3.6%. At 5.2% a part 3 sigma low at fast_hot would have about 19 mV of
range where the plan asks for 20 mV, although the three fixed draws of the range rows gave
20.76 mV and more. Doubling the reference device and the replica pair in both width and length
(4u/4u and 10.66u/8u) brought the estimate only to 4.6% (``dV`` 2.5%), because the bias's own
mismatch stays. This was not taken to the benches.

Bench run time
--------------

The first cut's ``signoff run`` took 998 s to 1292 s on 8 cores, about 9,900 core-seconds, and the
wake, residual and inject benches took 8,000 of them. Their bench clock ran through the whole
transient, and each 1 MHz period cost some 300 time points, idle or not. A clock that was only
held by a gate after ``done`` still cost nearly as much, because every edge of its source is a
breakpoint of the analog solver. The bench clock is now an oscillator in the bench's digital
domain, gated by ``pd`` and ``done`` there, and drives the clock pin through 1 kohm with 2 ns
edges only while a calibration runs. The logic holds every flop once ``done`` is high, so
nothing else changes. The ramps run at 100 mV/ms, where a decision delay of 76 ns moves a trip
point by less than 0.01 mV.

The solver settings of the convergence note above now sit in each deck as its own ``.options``
line, and the configuration's ``[spice]`` options are empty. Every bench still uses them. A
bench without them was not tried at slow_cold, so none was loosened. The delay, offset and trim
benches changed only by that line and were not rerun for the table below.

The table gives the CPU time of one ``signoff sim`` at typical on the schematics, with ``-j 1``,
for the first cut (b3a10ba) and for the faster decks, on the same machine. The residual and inject
runs of both were made one after the other, on the decks of 5b9062a. The wake run of the first cut
came later, and the wake figure now is from the deck with the clock-gate fix of the next note
(98a7ac3, run from a copy of that deck that differs only in a comment and one instance name; the
committed text gave the same first wake-up, 21.0 us).
The time is the user and system time of the whole command from GNU time, so it
holds ngspice and a few seconds of signoff itself, because signoff's sim command records no run
time and its report gives wall time per check only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - First cut (CPU s)
     - Now (CPU s)
     - First cut figures
     - Figures now
   * - residual
     - 3 draws
     - 930.2
     - 294.5
     - residual 0.4309, 0.6482, 0.4198 mV at codes 1, 7, -2
     - residual 0.4308, 0.6483, 0.4197 mV at codes 1, 7, -2
   * - inject
     - 1
     - 555.7
     - 200.6
     - 0.6150 mV at code -3 (+8 mV), 0.3817 mV at code 6 (-8 mV)
     - 0.6152 mV at code -3, 0.3819 mV at code 6
   * - wake
     - 1
     - 424.9
     - 250.7
     - SEL 15 and SEL 0 done at 21.0 us each, code 1, 58,591 time points
     - SEL 15 and SEL 0 at 21.0 us each, code 1, and the third wake-up at 32.0 us, code 12

The residual and inject benches take 32% and 36% of their first-cut time, and their figures
moved by at most 0.0002 mV. The wake bench takes 59%, because it now holds a third wake-up of 32
cycles (about 40% of its time points), so it misses the aim of half. Nearly every time point of
a calibration lies within 2 ns of a clock edge. At two edges of the typical run there were about
110 points each, at steps near 8 ps, with the solver settings above. Whether a looser charge
tolerance or truncation-error factor would hold at slow_cold was not tried.

The CI run of 880aa98 holds everything of this round: the faster decks, the step bias, the drift,
range and sense benches, and the extracted core in every bench. Its ``signoff run`` of the main
configuration took 885 s wall and 6,587 s of CPU on 8 cores, against 998 s to 1,292 s and about
9,900 core-seconds for the first cut, and CI as a whole took 924 s.

Extra clock edge at the release of pd
-------------------------------------

With the faster benches the first two wake-ups of the wake bench finished in 20.0 us, against
21.0 us in the first cut, with the same codes. The gate was a plain AND of the free clock with
``pd`` low and ``done`` low. The free clock was high at the release, so the gate passed an edge
about 2 ns after it, and the logic counted it as the first settle cycle. The settle phase then
lasted 5 us, and the wake-up time was measured at the most favourable phase of the clock. The
enable is now taken into a flop on the falling edge of the free clock, as in a clock-gating cell,
so the first edge comes one period after the release as in the first cut. The wake bench then
gives 21.0 us, 21.0 us and 32.0 us at typical (98a7ac3, schematic). The residual and inject
runs recorded here were made before this fix, at 5b9062a. The crossing and sweep records were
made again after it, at 3a0fa52, with the step bias and the extracted core. The residual bench at typical with the fix gave the same three residuals to 0.0001 mV, in 256.3 CPU s.

Longest wake-up
---------------

The nominal draw calibrates to code +1 in about 21 us, so the wake row never saw a search near the end
of the trim range. The wake bench now has a third wake-up at SEL 9 with 19 mV between the tap and
the inn device, from a plain source as in the inject bench. The sense level is 9.5 mV below the
threshold, so ``out`` must stay low from ``done`` on (see the next note). The offset is fixed, because the trim step
is meant to be nearly flat over temperature (1.45 mV to 2.0 mV at every corner), which puts the
search at about code 10 to 13. Each wake-up prints its code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes of the three wake-ups
     - ``wake_us``
     - ``alarm_ok``
     - ``idd_on_ua``
     - ``idd_pd_na``
     - CPU s
   * - typical
     - 1, 1, 12
     - 31.0
     - 1
     - 26.21
     - 2.73
     - 272.3
   * - slow_cold
     - 1, 1, 13
     - 32.0
     - 1
     - 25.69
     - 0.47
     - 223.6
   * - fast_hot
     - 1, 1, 11
     - 30.0
     - 1
     - 27.27
     - 62.83
     - 240.4

These are from the schematics, deck of 5b9062a, nominal draw, before the clock-gate fix above,
which added one period to each wake-up. With the fix, typical gave 21.0, 21.0 and 32.0 us in
250.7 CPU s, and slow_cold 21.0, 21.0 and 33.0 us at the same codes, ``alarm_ok`` 1, in 249.2 CPU s
(98a7ac3, schematic), and fast_hot 21.0, 21.0 and 31.0 us in 235.8 CPU s. The wake-up time grows
by one cycle a code, and the longest, 33.0 us at code 13 at slow_cold, is 27 us inside the 60 us
limit. At the crossing corners the third wake-up lands at codes 10 to 14 (see the Crossing corners
record).

Logic outputs lost across a reset of the bench
----------------------------------------------

The first version of the faster residual bench read the tap in a short first run without the
clock, and then reset the circuit for the calibration. Both mismatch draws tried then ended at
codes -4 and -3 and never saw a falling edge in the ramp (typical, schematic). In the second
draw the scan went down from code 0, ``out`` rose at code -5 and fell again at -3, and in the
ramp it rose 8.4 mV below the tap. That is the trip point of ``sense`` (10 mV below the tap
during the calibration) against the tap, as if ``cal`` had stayed low and the input switch had
never shorted the inputs. The co-simulated logic keeps its state across ``reset``, and a bridge
output only moves on a change at its input. The logic's ``cal`` was 1 at the end of the first run
and still 1 under power-down in the second. With the clock in the first run, so that it ended
with ``cal`` low after a whole calibration, the same draw calibrated to code +1. That first run
cost a second calibration. The benches now make one run. The ramps span 210 mV to 268 mV, which
covers the SEL 8 tap with 10 mV to spare for a DAC current from 9.4 uA to 11.1 uA, and no first
run is needed.

Edges counted in the ramps
--------------------------

The residual, inject and wake benches read the first ``out`` edge after a ramp starts, so an
output that chattered would still pass. They now count every crossing of mid-supply by ``out``.
Each ramp must hold exactly one edge and the wake-ups none after ``done``. Otherwise the residual
is printed as 1000 mV and ``alarm_ok`` as 0, with a line in the log that names the ramp.

Sweep points that calibrate one code high
-----------------------------------------

The injected-offset sweep at 3a0fa52 (extracted core, nominal draw) misses the residual limit at
2 of its 42 points. With one step injected at fast_hot the calibration kept code 2, where 0.9 and
1.1 steps kept code 1, and the band sat at 2.84 mV and 1.32 mV, a residual of 2.08 mV. At
ss, 1.08 V, 95 C with half a step it kept code 2 between neighbours at codes 1 and 0, a residual
of 2.42 mV. Both points put a trip point of the scan almost exactly on a code, where the decision
has nearly no overdrive. The run at 963ca6e (schematic core, no step bias, the earlier clock
gate) had no such point, but it stepped by tenths of another step, so it did not test the same
offsets. The calibration's scan codes were not recorded, so the cause is not traced yet. The
case of unequal scan lags above gives up to 0.8 code, less than these 1.4 steps. The misses are
listed as pending.

Third wake-up that passed with a wrong trim
-------------------------------------------

The third wake-up of the wake bench first held the sense level 25 mV below the SEL 9 threshold.
The 19 mV between the tap and the inn device only moves the trip point by 19 mV, so ``out``
stayed low at ``done`` whether the calibration cancelled the offset or not, and that wake-up's
decision could pass with a broken trim. The photodiode current now steps from 22.5 uA to
24.05 uA while ``pd`` is high before that wake-up, which puts the sense level 9.5 mV below the
threshold. An uncorrected offset would then leave 9.5 mV of overdrive the other way and put
``out`` high. Rsense and the string share the rppd unit, so the 9.5 mV holds at every corner.
The wake bench at the three corners (schematic blocks with the extracted core, after the change)
gave the same codes and times as the CI run of 880aa98: codes 12, 11 and 14 and 32.0, 31.0 and
34.0 us at typical, slow_cold and fast_hot, with ``out`` low at ``done`` and no edge after it.

Logic through the stock flow
----------------------------

The flow's design is ``ft_logic``, which is ``ft_calib`` with the drivers of ``cal``, ``calb``,
``pd_bias``, ``pdb`` and the trim bits. Three changes to ``ft_calib`` came with it.

- The clock of every flop but the reset synchroniser's now passes the kit's ``sg13g2_lgcp_1``,
  enabled while the synchronised reset is released and ``done`` is low. The earlier enable held the flops but left the clock tree and
  every clock pin toggling at 1 MHz for as long as a system kept the clock running. The cell is
  on the platform's don't-use list, so it is instantiated by name under ``SYNTHESIS``. Icarus
  and Verilator see a latch that is open while ``clk`` is low and an AND gate, which is what the
  cell does. The first version took ``done`` low alone as the enable, so a clock that keeps
  running through power-down reached every flop while ``pd`` held them in reset (design review,
  finding 15). The reset term closes the gate then. The reset test counts every gated edge while
  ``pd`` or ``done`` is high and every gated pulse shorter than 90% of a half period, in a run
  that includes five clock periods of power-down with the clock running. It counted 8 errors with
  the old enable, 9 with a gate built from a rising-edge flop, and 0 with the fix.
- The unused state code now restarts the calibration from the settle state with code 0. Before,
  it held the state machine with ``cal`` high until the next ``pd`` (design review, finding 17).
  The reset test forces that code for 1 us during a scan and needs ``done`` within 60 us. With the
  fix, the logic bench gave 0 failures and the same 62 listed misses, the reset test 0 errors
  (17.6 s of CPU for both in Icarus), and the flow 9.235 ns of setup slack and 0.094 ns of hold
  slack with no violation (``signoff sim`` of the logic and flow benches at 2177e3a).
- ``pd`` still resets every flop at once, and its release now passes a two-flop synchroniser on
  ``clk``. A release that came close to a clock edge could otherwise let some flops leave reset
  one cycle before others. The first version reset the flops from the synchronised ``reset_n``,
  with recovery and removal timed like any other path (997.2 ns recovery slack at slow and
  0.14 ns removal slack at fast). That version failed in the co-simulation, see below. The
  flops are now reset by ``pd`` itself, and the synchronised release opens the clock gate
  instead, so the first gated edge comes two clock edges after the release and cannot race it.
- The synchroniser takes two periods, so the settle count drops from six to four cycles. The
  first decision then still comes six periods after the release. The logic bench gave the same
  result as before the change (0 failures, 62 listed review-law misses with the same cases,
  longest calibration 44 periods, 25 s of CPU through ``signoff sim``), and a co-simulated calibration in ngspice through
  Verilator with ``cmp`` held low gave ``cal`` low at 31.0 us and ``done`` at 32.0 us after the
  release both before and after the change. The wake bench was not rerun.

The loads in the SDC are the gate charge of the analog devices on each pin, swung from 0 V to
1.2 V in a scratch ngspice run at typical with source and drain on their rail, plus routed wire at
the platform's 0.173 fF/um. We assumed 200 um of wire into the core or the bias and 400 um for
``pdb``, which reaches the bias, DAC, step bias and output stage.

============  ==========================================  =========  =========  ==========
Pin           Gates                                       Gate (fF)  Wire (fF)  Load (fF)
============  ==========================================  =========  =========  ==========
cal, calb     one 1u NMOS and one 1u PMOS switch each     2.65       34.6       38
trim bits     two 0.15u bit-buffer gates each             0.46       34.6       36
pd_bias       three power-down switches in ft_bias        1.92       34.6       37
pdb           fifteen switches in four blocks             10.73      69.2       80
============  ==========================================  =========  =========  ==========

The output delay leaves 100 ns after the clock edge for the analog pins, because the comparator
needs the rest of the period to decide at the first code past a trip point (at most 340 ns on
the delay bench). ``cmp`` and ``pd`` are asynchronous. Each keeps a 10 ns bound into its
synchroniser and has no hold check.

With the default ABC script, synthesis built 492 cells, among them one sg13g2_buf_16 and six
sg13g2_buf_8 on high-fanout state bits, and the routed logic leaked 246.1 nW from the fast
Liberty. With ``ABC_AREA`` it has about 450 cells and 202.9 nW, with the slack still met.

The first SDC had no input delay on ``cmp`` and ``pd``. OpenSTA then took them as unclocked, the
10 ns bound did not reach the synchroniser's input, and ``check_setup`` listed it as an
unconstrained endpoint. Both now have an input delay of 0 on ``clk``, and the bound and the hold
false path sit on top of it. The report script fails on any warning of ``check_setup``.

Two commands of OpenROAD 26Q2 did not serve the report script. ``report_worst_slack`` has no
corner option, so the script takes ``sta::worst_slack_scene`` for each corner, and
``sta::max_fanout_violation_count`` crashed OpenROAD (segmentation fault), so the electrical
checks are read from ``report_check_types -violators`` instead. That report also lists a
minimum-capacitance miss on each of the four ``clkload`` cells, which clock tree synthesis adds as
dummy loads with open outputs. The script does not ask for the minimum checks, so these are not
counted.

Figures from ``signoff sim signoff/fieldtrim.toml flow`` at 885f1f3 (routed layout with OpenRCX
parasitics, 100 s wall, 87.7 s user and 15.2 s system CPU on one core):

=========  ================  ===============  ============
Corner     Setup slack (ns)  Hold slack (ns)  Leakage (nW)
=========  ================  ===============  ============
slow       9.248             0.350            344.1
fast       9.693             0.117            202.9
=========  ================  ===============  ============

Routing, antenna and electrical violations are 0. The worst setup slack is the 10 ns bound from
``pd`` to ``pdb``. Clocked paths keep 98.2 ns to the output delay. The leakage row takes the fast
Liberty, which is characterised at -40 C. No Liberty of the kit is characterised at the 95 C of
the power-down row, and the slow one at 125 C gives 344.1 nW as an upper bound.

Comparator model
----------------

The model bench fits the Verilog-A model (Comparator model document) at each corner from block
runs of the chain on the SEL 8 tap, runs the calibration logic around the fitted model with
+8 mV and -8 mV between the tap and ``inn``, and runs one transistor calibration at one of those
offsets. The figures below are from ``signoff sim`` of the model bench at commit 591de94,
schematic blocks with the extracted core, one corner a core. CPU times are ngspice's own,
summed over the three decks, as the bench prints them. The whole command took 214 s, 217 s and
208 s of user and system time at typical, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - typical
     - slow_cold
     - fast_hot
   * - Band at code 0 (mV)
     - -2.949 to -1.207
     - -2.755 to -0.805
     - -3.153 to -1.623
   * - ``step_p``, ``step_n`` (mV)
     - 1.712, 1.724
     - 1.917, 1.922
     - 1.489, 1.504
   * - Delay at 10 mV and one band (ns)
     - 49.2, 84.7
     - 51.7, 80.4
     - 50.6, 100.9
   * - Fitted ``vlin``, ``feedback`` (mV), ``tau`` (ns)
     - 1.804, 3.479, 71.0
     - 1.795, 3.616, 74.6
     - 1.858, 3.390, 73.0
   * - Model codes at +8 mV and -8 mV
     - -3, 6
     - -3, 5
     - -4, 7
   * - Transistor code
     - -3 at +8 mV
     - 5 at -8 mV
     - -4 at +8 mV
   * - ``code_error``
     - 0
     - 0
     - 0
   * - ``range_mv``, ``step_mv``, ``hysteresis_steps``
     - 25.69, 1.712, 1.014
     - 28.76, 1.917, 1.016
     - 22.34, 1.489, 1.022
   * - CPU s: block runs, model, transistor calibration
     - 71.6, 7.7, 131.3
     - 70.3, 7.0, 136.4
     - 62.6, 8.6, 133.7

Every corner is inside the budget of 5 core-minutes. The transistor calibration is the largest
part, because it stops at 62 us with the clock running only until ``done``.

Notes from the design of the bench and the model:

* The first model calibration deck named a vector ``done`` in its control block, which then
  shadowed ``v(done)``. The measure of ``done`` at the second wake-up failed and kept its old
  value, so a wake-up that had not finished would still have read as finished. The vector is
  renamed, and the bench now fails on any failed measure, solver stop or error line in a log.
* A model with one state cannot match the transistors' delay at both small and large overdrive.
  The loop gain is fitted to the ratio of the one-band delay to the 10 mV delay, which gives
  ``g`` of 1.82 to 2.01. The model's delay then grows as the inverse square root of the
  overdrive near a trip point, and with 0.03 of a band it takes 1.30 us to 1.52 us. The delay
  bench measured 281.6 ns on the extracted core and 276.0 ns on its schematic at typical with
  0.03 of a band (SEL 0). A decision that takes longer than a clock period adds a cycle of lag
  to one scan only.
* The kit drivers of the logic harness cost most of a model run. Two wake-ups with the model
  took 7.5 s with the harness and 0.14 s with the logic's bridges driving the model directly.
  The bench keeps the harness, so the model and the transistors see the same logic and pins,
  and ``make montecarlo`` uses the bridges alone.

The model fault (``step_diode_five_units``) was checked on a copy of commit 1787186 with the
patch applied, by ``signoff sim`` of the model bench at fast_hot. The fitted step fell from
1.489 mV to 1.191 mV and ``range_mv`` from 22.34 mV to 17.86 mV, under the 20 mV of the
``model_range`` row, while ``code_error`` stayed 0 (codes -5 for the transistors and the model
at +8 mV) and ``hysteresis_steps`` was 1.029 (205 s of CPU). The other two corners were not
run with the patch. A ``signoff run --only faults`` was started and stopped after 37 minutes on
two cores, while it was still running the clean rows of the inject, residual and wake benches,
so signoff's own fault check has not judged this fault yet.

Residual over drawn offsets
---------------------------

``make montecarlo`` drew 2000 offsets from the 30 draws of the offset bench at typical
(``signoff sim --samples 30``, circuits of a868f22, schematic blocks with the extracted core:
mean -1.265 mV, sigma 3.878 mV, band 0.950 to 1.082 steps; its CPU time was not recorded). It
ran them through the model with each corner's fit above and the logic, with three runs at a time,
in 51 s of wall time and 118 s of ngspice CPU. No draw is above 1.5 mV at any corner. The largest
residuals are 0.951 mV, 1.060 mV and 0.852 mV at typical, slow_cold and fast_hot, a little more
than half a step, because the chosen code lies up to 0.57 code from the ideal one. The extra
0.07 code has not been traced; the slow decisions of the model near a trip point (see above)
are one possible cause. At typical 248 of the 2000 draws are above the 0.75 mV of the stretch
row, which is consistent with a uniform rounding error of half a 1.71 mV step. The record is the
Residual offset over drawn offsets document.

Unreset flops in the co-simulation
----------------------------------

With the flops reset from the synchronised ``reset_n`` (commit 2177e3a), the model bench at
typical gave ``code_error`` 12. The transistor calibration with +8 mV injected ended at code -15
where the model gave -3, and the wake bench's first wake-up ended at code -15 instead of +1 while
its decision, with the sense level far below the threshold, still read right. Verilator starts
every variable at zero. ``pd`` is high from time zero, so ``reset_n`` stays at zero and never
falls, and a flop reset on the falling edge of ``reset_n`` saw no edge. Every flop kept its
zero start, which holds ``cal`` low, so the first calibration ran with the sense node connected
and scanned to the end of the range. Icarus starts at X, sees an edge from X to 0, and passed
the logic bench and the reset test. The second and later wake-ups were right in both, because
``reset_n`` then falls from one.

A flop in silicon resets on the level, so the fault was the co-simulation's, but the fix is in
the logic. The flops are reset by ``pd`` itself, whose first value reaches Verilator as a rising
edge, and the synchronised release opens the clock gate. The clock still reaches the flops two
edges after the release, so the calibration's timing is unchanged. The row that caught it was
``model_agreement``. The residual and inject benches would have caught it too, since each
calibrates once from time zero. With the fix, the model bench at typical gave ``code_error`` 0
again and the wake bench codes 1, 1 and 12 in 21.0, 21.0 and 32.0 us (``signoff sim`` at
070922f), and the flow 8.155 ns of setup slack and 0.1185 ns of hold slack with no violation,
as in the CI run of 688f573.

Mismatch at the crossing corners
--------------------------------

``make crossings-mismatch`` ran the range and trim benches with three fixed-seed draws at each of
the six crossing corners (commit 3d1c891 for the range bench alone and 428a74b for both, the
extracted core with the other blocks as schematics, two simulations at a time, about 96 minutes
of wall time for the second run). Its record is the Trim range, step and hysteresis with mismatch
at the crossing corners document.

- Every draw keeps at least 21.2 mV of range each way, the least with res and cap at bcs.
- The hysteresis stays within 1.01 to 1.06 steps.
- Six step figures miss the limits of the sign-off's step rows. The smallest step falls to
  1.36 mV at ff, 1.32 V, -40 C and to 1.29 mV to 1.37 mV with the passives at bcs, and the
  largest reaches 2.14 mV and 2.08 mV with the passives at wcs. The step follows the resistor
  corner, and each draw adds its carry errors on top. A 2.14 mV step gives up to 1.07 mV of
  rounding, so the residual row would still hold, but the plan's step window does not.
- The three draws at ss, 1.08 V, -40 C stopped with "timestep too small" at ``ibias`` (the
  solver stop of the note Convergence at the bias reference node) and gave no step figure.

We list these misses and did not change the circuit for them.

CI time with the model and the flow
-----------------------------------

The CI run of commit 688f573 holds the model bench at three corners, the flow bench, and four
planted faults, one of which reruns the model bench at every corner. CI took 1,494 s on 8 cores,
against 924 s for the CI run of 880aa98. Its ``signoff run`` of the main configuration took
1,446 s wall and 8,715 s of CPU (6,587 s before), of which the spec group took 1,048 s wall and
the faults 398 s. The model bench's own log gives 203 s to 208 s of ngspice CPU a corner, 119 s to 132 s of
it the transistor calibration.

Model bench band from the range bench's deck
--------------------------------------------

The model bench's first block deck repeated the range bench's band search at codes 0, +15 and
-15 line for line. It now runs ``benches/range.sp`` itself, with the corner's header, netlist and
kit cells included, and a short deck (``benches/model/delay.sp``) steps the input across the
code-0 band that the range run found. At 15c9ee1 with this change (``signoff sim`` of the model
bench, one corner a core) every fitted parameter and figure came out as in the CI run of 688f573:
``code_error`` 0, range 25.687, 28.759 and 22.340 mV, hysteresis 1.0137, 1.0156 and 1.0218
steps. The band and delay runs took 75.5 s, 81.7 s and 70.6 s of ngspice CPU at typical,
slow_cold and fast_hot, against 65.4 s, 71.2 s and 76.8 s in one deck in that CI run, because the
delay deck settles the bias and tap once more. The corner took 212 s, 222 s and 215 s in all.

Wake-ups with the code-0 band edge at the first decision
--------------------------------------------------------

No CI bench put a code-0 band edge near the first decision, so a stale first decision (design
review, finding 18) was seen only in two points of the recorded sweep. The marginal bench
(``python/ftmeas/marginal.py``, a command bench) finds both edges of the code-0 band in a short
search deck first: the chain with the inputs shorted to the SEL 8 tap, code 0 forced and a DC
sweep of the offset between ``inn`` and the tap, 0.25 mV steps and then 0.02 mV steps from 1 mV
outside the band. A second deck then wakes the chain with the co-simulated logic twice, once with
the offset a tenth of the band below the rising edge (where ``out`` settles high) and once a tenth
above the falling edge (where it settles low). After each ``done`` the sense level ramps 5 mV each
side of the tap at 400 mV/ms, and the residual is half the sum of the two trip points. The sense
filter and the comparator lag the same on both ramps, so they leave the centre alone.

Both edges are needed. At release every trim unit is off and the band is nearly closed, so the
early code-0 level follows the band centre without the units. If that centre lies below the
settled band, a part just below the rising edge reads low at the first decision and flips high
later. If it lies above, a part just above the falling edge reads high and flips low.

First figures, before any change to the start of the bias or to the logic (1f505a3, extracted
core, nominal draw, one ``signoff sim`` a corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-0 band (mV)
     - Codes
     - Residuals (mV)
     - CPU s
   * - typical
     - 1.225 to 2.935
     - 1, -1
     - 0.682, 0.687
     - 238
   * - slow_cold
     - 0.835 to 2.736
     - 1, -1
     - 0.766, 0.759
     - 231
   * - fast_hot
     - 1.637 to 3.134
     - 2, -1
     - 2.072, 0.602
     - 206

At fast_hot the first wake-up, 1.488 mV injected, kept code 2 where code 1 is right, as the sweep
point at 1.494 mV did. The bench costs about 3.5 core-minutes a corner, above the 2 core-minutes
aimed at. Of that, the search takes 8 s to 12 s, the four ramps about 12 s, and each wake-up about
80 s to 100 s. A wake-up with the logic places about 270 time points in each clock cycle, most
within a few nanoseconds of the clock edges. Slower edges out of the logic's bridges (2 ns in
place of 0.2 ns) did not change that: 8,734 accepted points against 8,747 for the first 40 us.

Stale compares after the first decision
---------------------------------------

The calibration logic takes its scan direction from ``cmp`` at code 0, and the trim bias may
still be settling when that sample is taken (design review, findings 18 and 24). Counting
``clk`` edges from the release of ``pd``, the first gated edge is edge 3 and the decision is
taken at edge 9 from the sample of edge 7, because ``cmp`` passes the two-flop synchroniser. The
code leaves 0 at edge 9, so the next two compares still read samples taken at code 0.

=======  ==============  ===============  ==========================================
Edge     Sample read     Code at sample   Use
=======  ==============  ===============  ==========================================
9        edge 7          0                first decision
10       edge 8          0                new decision if it differs
11       edge 9          0                new decision if it differs
12       edge 10         first scan code  scan compare
=======  ==============  ===============  ==========================================

The first logic took a code-0 sample that differed from the decision as the first edge of the
scan. A code-0 level that moved after edge 7 then sent the scan the wrong way and ended it at
once, which is the sweep record's miss at fast_hot with one step injected (A = -1, B = 4, code 2
where 1 is right).

The logic now treats the two compares after a decision as part of that decision. A compare at
edge 10 or 11 whose sample differs from the decision becomes a new decision, and the scan
restarts from code 0 the other way. After a new decision at edge t the compares at t+1 and t+2
again read samples from before its scan. The sample of edge 9 may decide once more, and samples
taken at codes of an abandoned direction are ignored. After new decisions at both edges 10 and 11
the compare at edge 12 reads code 1 of the first direction, which lies beyond code 0 on the side
of the other level. Taken as a decision, it could turn the scan round at every cycle when a band
edge sits near code 0. The first code of each scan is read at t+3.

- No more is ignored. A scan that flips at its first code is read at edge 12, and a
  recalibration from a kept code will do so. A scratch copy that guarded three compares gave 470
  failures in the logic bench.
- A new decision adds one or two cycles to the wake-up. The longest calibration in the logic
  bench is still 44 cycles.
- The guard covers a level that moves between edges 7 and 9. A level that still moves after
  edge 9 is read as a scan edge, so the trim bias must have settled by the sample of edge 7.
- It costs a 2-bit counter. The routed logic has 6,624 um2 of cells in a core of 17,026 um2,
  against about 6,270 um2 in 15,987 um2 in the CI run of a6b62f9.

The logic bench now has a moving band. The comparator model starts its band a fraction of a
step away (0.2 or 0.4 code, either way) and moves it to the settled centre 300 ns or 1300 ns
after edge 7, so the change reaches ``cmp`` before the sample of edge 8 or of edge 9. The
settled centres run from -1.6 to +1.6 codes in tenths, across both code-0 band edges at
hysteresis 0.5, 1.0 and 1.5 steps, under the fixed 50 ns delay and the transistor law. Each of
these 1,584 cases must end within 0.7 code of the settled centre and follow the finish rule.
A print added to a scratch copy of the logic counted 36 new decisions at edge 10 and 36 at
edge 11 in these cases.

The planted fault ``logic_stale_first_edge`` removes the guard. Applied to a copy of 4e238d0, the
logic bench counted 24 failures, all with the move at 300 ns, at hysteresis 1.0 and 1.5 steps,
under both laws, with trim +-2 for settled centres of 0.6 to 1.1 code. The moves at 1300 ns pass
without the guard too, so they check the new decision at edge 11 but do not catch the fault.

======================================  ================================================  =======
Run (4e238d0)                           Figures                                           CPU (s)
======================================  ================================================  =======
logic bench                             7,722 cases, 0 failures, 62 review-law misses     29.4
                                        (the same cases as before)
logic bench with the fault, on a copy   24 failures                                       29.5
flow                                    setup slack 8.287 ns slow, 9.331 ns fast, hold    106
                                        0.369 ns and 0.125 ns, 0 violations, leakage
                                        203.5 nW fast
wake, typical                           codes 1, 1, 12 in 21.0, 21.0 and 32.0 us,         383
                                        ``alarm_ok`` 1, 29.57 uA (schematic blocks
                                        with the extracted core)
======================================  ================================================  =======

The wake bench gave the same codes, times and currents before the change, with every ``out``
edge at the same time, because its code-0 level does not move after edge 7 at typical. The
co-simulation library was rebuilt (``make cosim``) before that run. The flow and wake runs were
made on the working tree just before 4e238d0 was committed, with its logic.

Decision delay at small overdrive
---------------------------------

The two scans lag alike only if the comparator decides within a period at the first code past
a trip point (see Unequal scan lag under an overdrive-dependent delay). The logic gives the
comparator about 900 ns of each period, since the trim pins change within 100 ns of the clock
edge. We ran the delay bench at the three corners (``signoff sim`` with the circuits of 92eda21,
schematic blocks with the extracted core, about 55 s of wall time a corner on one thread, CPU
time not recorded). At fast_hot we ran its deck once more with the small step at 0.003 and
0.0003 of the band (27.4 s and 26.6 s of CPU).

==========  ===========  ==============  ===============  ================
Corner      One step     0.03 step       0.003 step       0.0003 step
==========  ===========  ==============  ===============  ================
typical     76.3 ns      286.5 ns        not run          not run
slow_cold   69.8 ns      248.4 ns        not run          not run
fast_hot    92.6 ns      340.0 ns        444.6 ns         463.1 ns
==========  ===========  ==============  ===============  ================

A logarithmic law through the one-step and 0.03-step points grows by at most 70.6 ns a factor
of e (fast_hot), and the finer points at fast_hot lie below it (it gives 502 ns and 665 ns).
On that law the decision reaches 900 ns only within 1.1e-5 step of a trip point at fast_hot,
1.1e-6 at typical and 8e-8 at slow_cold. Taken from the 0.0003-step point at fast_hot, the same
slope puts it within 6e-7 step, about 0.9 nV. In the typical wake bench the ``out`` edge of each
scan came 39 ns to 146 ns after the clock edge that applied its code, trim switching included.
A decision that did take longer than the period would move one scan by a code and the trim by
half a code. The law of the logic bench's listed misses (0.7 us at one step, 1.1 us at 0.4 step)
is 7.6 times slower at one step than the slowest corner, so we keep its misses listed and do not
change the search for it. No noise figure of the comparator was computed, so this note does not
claim how noise acts so close to a trip point.

Start of the trim bias
----------------------

The calibration logic takes its scan direction from ``out`` sampled at clock edge 7, 7 us after
the release of ``pd``. At commit 92eda21 ``vbu`` was still far from its settled value at that
time, so the unit currents, and with them the code-0 band, were still moving. While the units
come up the band moves by about a third of a step, and a part whose band edge lies near code 0
flips after the sample. The scan then runs the wrong way and the kept code lands 1.4 steps off.
The sweep's two misses (2.08 mV at fast_hot with one step injected, 2.42 mV at ss, 1.08 V, 95 C
with half a step) are such parts.

We read the waveforms of the start bench below at fast_hot with the old ft_step (release at
2 us). ``vbp``, ``vbpc`` and ``tap`` were settled within about 1 us. Two nodes of ft_step were
slow, one behind the other:

- ``da_r`` starts from 0 V and is charged by the difference current of about 0.3 uA. It carried
  the gates of the two 2u/90u difference devices and reached 0.416 V at 5 us after the release,
  0.422 V at 7 us and 0.4236 V settled. At 7 us it was still 1.5 mV low, a few per cent of the
  difference current.
- ``vbu`` starts from ``vdda`` and holds about 4.4 pF of unit-source and keeper gates. It stayed
  at ``vdda`` until ``da_r`` passed about 0.35 V, fell from 1.03 V at 5 us to 0.966 V at 7 us,
  and settled at 0.938 V. The probe unit then carried 52.0 nA against 72.5 nA settled.

The fix has two parts, both in ft_step:

- The difference pair is 1u/45u instead of 2u/90u. The W/L is the same and the gate area on
  ``da_r`` is a quarter, so ``da_r`` now settles within about 1.5 us. The pair's share of the
  step bias's mismatch grows from about 0.4% to about 0.8% (note Step bias mismatch), against
  5.2% in all. ``da_r`` sits 5 mV higher at fast_hot (41 mV above ``db_r`` instead of 36 mV).
- A start pulse (``start``) runs for about 2 us from the release of ``pd``. A 0.23 pF cap_cmim
  is charged by a sixteenth of a DAC unit on ``vbp`` and ends the pulse through a NOR with the
  local power-down. The pulse is made from ``pdb`` alone, so ``cal`` never fires it and a
  recalibration leaves a settled ``vbu`` alone. While it is high, ``vbu`` gets six more copies
  of the difference current (1u/7.5u on ``da_r``) and a PMOS of the W/L of 20 units, so the node
  slews and settles about seven times faster toward nearly the same level. The shorter devices
  land it within a few per cent, and the rest settles with the diode's own time constant of
  about 1.7 us before the sample. The W/L of the PMOS was set so that fast_hot lands slightly
  above and ss, 1.08 V, 95 C slightly below the settled current (11u gave -0.65% at ss, 95 C, and 13.5u gave -0.78% at fast_hot).

A pull-down that runs for a fixed time leaves ``vbu`` wherever it happens to be at the end, and
the settled ``vbu`` lies between 0.51 V and 0.94 V over the corners. The boost lands by a ratio
of device sizes instead, so it follows the corner. The pulse ends about 5 us before the sample,
so that the diode's own settling has time to take out the few per cent that the ratio leaves.

Every new device on ``vbu`` is off with a reverse or zero gate drive once the pulse has ended.
From an operating point at fast_hot with ``vbu`` at 0.938 V (a scratch deck beside the benches,
not a sign-off run), the two series switches of the boost leak 0.27 nA out of ``vbu``, and the
PMOS switch of the level device leaks 0.29 nA into it. An NMOS of 1u/0.5u with its gate at 0 V
on the same node leaks 15.5 nA in the same deck.

The start bench (``benches/start.sp``) releases ``pd`` at 2 us with the bias reference switched
on at the release, at SEL 8, code 0 and ``cal`` high, with no logic. A probe unit (1u/12.5u PMOS,
source on ``vdda``, gate on the chain's ``vbu``, drain held 0.4 V below ``vdda``) stands for every
unit. Each unit source, keeper and the hysteresis unit in the core is a 12.5 um long PMOS with its
source on ``vdda`` and its gate on ``vbu``, so its current moves by the same fraction as the
probe's. The probe adds about 2% to the gate capacitance on ``vbu``, which makes the bench
slightly pessimistic. ``error_pct`` is the largest error of the probe current from the sample at
9 us to the end of the run at 44 us, against its value at 44 us. The bench checks that the run
is long enough. If ``vbp``, ``vbpc``, ``vbu`` or ``tap`` moved more than 0.1 mV, or the probe
current more than 0.05%, over the last 10 us, it prints 100%. It also prints each of these nodes
at the sample and settled.

The table gives the unit-current error at the sample in per cent of the settled value, from the
start bench on the extracted core, nominal draw, with ``signoff sim`` (before at 92eda21 with the
start bench added, after at b71597f). The ``vbu`` columns and the CPU time, which is that of the
whole ``signoff sim`` command from GNU time, are from the run after the change.

==========================  ========  =======  ==================  ==================  ==========
Corner                      Before    After    vbu at 9 us (V)     vbu settled (V)     CPU (s)
==========================  ========  =======  ==================  ==================  ==========
typical                     17.0      0.12     0.7148              0.7149              17.0
slow_cold                   5.2       0.07     0.5107              0.5106              14.4
fast_hot                    28.3      0.46     0.9377              0.9381              16.2
ss, 1.08 V, -40 C           7.5       0.09     0.5193              0.5192              15.8
ff, 1.32 V, -40 C           5.0       0.14     0.8562              0.8563              19.3
ss, 1.08 V, 95 C            36.9      0.22     0.5883              0.5881              17.0
ff, 1.08 V, 95 C            25.2      0.32     0.6897              0.6900              16.5
tt, res and cap wcs         13.1      0.14     0.7054              0.7055              17.1
tt, res and cap bcs         22.2      0.05     0.7249              0.7250              17.7
==========================  ========  =======  ==================  ==================  ==========

Before the change ``vbu`` at 9 us was 0.730, 0.514, 0.966, 0.524, 0.860, 0.627, 0.716, 0.717 and
0.744 V in the same order. ``vbp``, ``vbpc`` and ``tap`` lay within 0.18 mV of their settled
values at 9 us before the change (``tap`` the most, ss, 1.08 V, 95 C) and within 0.002 mV after
it, at every corner. The bench costs 14 s to 19 s of CPU a corner, about 50 s for the three corners of CI.

The boost rests on the match of small devices (the 1u/7.5u copy above all), so we also ran the
start bench with five fixed-seed mismatch draws at fast_hot, ss, 1.08 V, 95 C and ff, 1.08 V,
95 C, through a scratch configuration that added a sampled row. The error at the sample was
0.32% to 0.51%, 0.18% to 0.42% and 0.18% to 0.37% (153 s of CPU for the last two corners). No
row with draws was added to the configuration.

A planted fault (``step_start_timer_short``) draws the timer's capacitor 1.25 um long instead
of 12.5 um. The pulse then ends 0.55 us after the release at fast_hot instead of 1.9 us, and the
start row reads 11.7%, 6.7% and 2.2% at fast_hot, typical and slow_cold (41 s of CPU for the
three, at 8106572 with the patch applied by hand). The pulse is 1.9 us long at fast_hot and
2.4 us at slow_cold and at ss, 1.08 V, 95 C.

The other rows that the change could move, from the extracted core with ``signoff sim`` on one
core, before at 92eda21 and after at b71597f. Where no run before is listed, the figure before is
from the CI run of 688f573, whose circuits are those of 92eda21.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After
     - CPU after (s)
   * - drift
     - typical
     - drift 1.010 mV, step ratio 0.9971 (73 s)
     - drift 1.028 mV, step ratio 0.9990
     - 99
   * - drift
     - slow_cold
     - drift 0.372 mV, step ratio 0.9922 (79 s)
     - drift 0.241 mV, step ratio 0.9939
     - 111
   * - drift
     - fast_hot
     - drift 0.887 mV, step ratio 1.0032 (71 s)
     - drift 0.895 mV, step ratio 1.0045
     - 83
   * - wake
     - typical
     - supply 29.57 uA
     - supply 29.55 uA, wake-ups 21.0, 21.0 and 32.0 us (codes 1, 1, 12)
     - 415
   * - wake
     - fast_hot
     - power-down 64.4 nA, longest wake-up 34.0 us
     - power-down 67.4 nA, wake-ups 22.0, 22.0 and 34.0 us (codes 2, 2, 14)
     - 409
   * - wake
     - slow_cold
     - not run
     - decides both sides, wake-ups 21.0, 21.0 and 31.0 us (codes 1, 1, 11), supply 30.21 uA,
       power-down 0.52 nA
     - 403
   * - inject
     - slow_cold
     - 0.506 mV at +8 mV, 0.265 mV at -8 mV
     - 0.571 mV at +8 mV (code -3), 0.335 mV at -8 mV (code 5)
     - 303
   * - trim
     - fast_hot
     - step 1.484 to 1.530 mV, range 22.30 and 22.52 mV, hysteresis 1.025 steps
     - step 1.485 to 1.532 mV, range 22.33 and 22.54 mV, hysteresis 1.025 steps, no kick flip
     - 433
   * - trim
     - slow_cold
     - step 1.807 to 1.978 mV, range 27.96 and 28.24 mV
     - step 1.801 to 1.960 mV, range 27.68 and 27.96 mV, hysteresis 1.027 steps, no kick flip
     - 487
   * - range, 3 draws
     - fast_hot
     - 20.87 to 21.38 mV at +15, 21.34 to 22.19 mV at -15
     - 20.88 to 21.63 mV at +15, 21.26 to 22.03 mV at -15
     - 137
   * - sweep, one step
     - fast_hot
     - code 2, 2.08 mV (sweep record, 3a0fa52)
     - code 1, 0.592 mV
     - 149
   * - sweep, half a step
     - ss, 1.08 V, 95 C
     - code 2, 2.42 mV (sweep record, 3a0fa52)
     - code 1, 0.702 mV
     - 140

The step at slow_cold is about 1% smaller, from the narrower difference pair, and the step ratio
stays within 0.994 to 1.005. The injected-offset residuals at slow_cold grow by 0.07 mV each, as
the rounding of the kept code falls a little differently with that step. The power-down current rises 3.0 nA at fast_hot from the leakage of
the timer's inverters and NOR. The mismatch draws of the range rows are new parts, because the
difference pair changed size. The two former sweep misses now keep the code of their neighbours.
The whole ``make sweep`` was not run again. The drift runs after the change took 15% to 40% more
CPU than those before, on a shared machine, and we did not trace how much of it comes from the
new devices.

Offset drift of the core
------------------------

The drift row over three draws at typical missed at 0.65 mV, 1.67 mV and 1.39 mV (CI run of
688f573, extracted core), because a draw's own offset moved by up to 1.2 mV from -40 C to 95 C.
We traced that drift to the loads and fixed it at the cause.

We found the split with a scratch deck made from the drift bench's netlist (schematic core,
typical models, code 0 on the SEL 8 tap, not a sign-off run). The code-0 band centre was read
with DC sweeps in 0.05 mV steps at -40 C and at 95 C. Each group's referral to the input is the
move of that centre for a 5 mV source in series with the gate of its a-side device, and for a 5%
wider a-side device. The change of the referral over the range, times the kit's sigma for the
difference of two such devices, is the drift sigma of the group. Each scratch run took 30 s to
70 s of CPU.

.. list-table:: Split of the own drift before the change (commit 92eda21)
   :header-rows: 1

   * - Group
     - Size
     - VT referral at -40 C and 95 C
     - Sigma of the VT difference (mV)
     - Drift sigma from VT (mV)
     - Drift sigma from the current factor (mV)
   * - pair
     - 8u/2u
     - 1.000, 1.000
     - 0.78
     - 0.000
     - 0.041
   * - diodes
     - 3u/1u
     - 1.210, 1.025
     - 3.18
     - 0.589
     - 0.054
   * - cross-coupled loads
     - 2u/1u
     - 0.730, 0.635
     - 3.90
     - 0.371
     - 0.048
   * - copies in ft_out
     - 2u/1u
     - 0.544, 0.460
     - 3.90
     - 0.327
     - 0.029

The sum in quadrature is 0.77 mV. The three draws of the drift bench moved by -0.62 mV,
+0.98 mV and -1.18 mV in the same scratch deck, which fits that sigma. The loads ran at about
0.6 uA/sq, near weak inversion, where their gm falls with temperature as 1/T, while the pair's gm
falls only 1.3 times over the range. Their threshold mismatch referred through ``gm_n / gm_p``
therefore shrank by 13% to 15% from -40 C to 95 C, and the output stage's copies, referred through the
loads' net conductance, followed. The pair's own threshold mismatch does not drift, and every
current-factor term stays under 0.06 mV.

Raising the loads' VGS would have cost the pair its drain headroom at SEL 0 (design review,
finding 22). The loads now carry a third of each side's current at the same current density, so
their VGS is unchanged and their gm is a third. Sinks beside them take the rest.

- Diodes 4.5u/4.5u and cross-coupled loads 3u/4.5u, at the old density (about 0.6 uA at balance
  in each diode) and still two thirds of the diode, so the loop gain stays below one.
- Sinks 6u/12u at 2 uA each, mirrored from a 3u/12u diode that one 2u/2u unit on ``vbp`` feeds
  with 1 uA. The sink current follows the tail current over corners, and both turn off with
  ``vbp`` in power-down. They run at about 4 uA/sq. At fast_hot the loads leave them 0.164 V of
  drain against the 0.219 V saturation voltage of the model, so each sink adds 4.3 uS of output
  conductance there beside 17.7 uS of gm (operating point, inputs shorted). The fast_hot figures
  below include it.
- Output stage copies 6u/2u. At L = 2 um their threshold sits above the 4.5 um diode's, so 6u
  carries about the old copy current at slow_cold, and 4u/2u, the first choice, carried half of it
  and cost 20 mV of cascode headroom there.

.. list-table:: Split of the own drift after the change (commit 9b219c2)
   :header-rows: 1

   * - Group
     - Size
     - VT referral at -40 C and 95 C
     - Sigma of the VT difference (mV)
     - Drift sigma from VT (mV)
     - Drift sigma from the current factor (mV)
   * - pair
     - 8u/2u
     - 1.000, 0.998
     - 0.78
     - 0.001
     - 0.043
   * - diodes
     - 4.5u/4.5u
     - 0.405, 0.358
     - 1.23
     - 0.058
     - 0.012
   * - cross-coupled loads
     - 3u/4.5u
     - 0.235, 0.218
     - 1.50
     - 0.026
     - 0.012
   * - copies in ft_out
     - 6u/2u
     - 0.200, 0.227
     - 1.59
     - 0.043
     - 0.018
   * - sinks
     - 6u/12u
     - 0.730, 0.553
     - 0.65
     - 0.115
     - 0.010

The sum in quadrature is 0.15 mV, five times less than before. The sinks now carry most of it,
since their gm over the pair's falls by a quarter over the range. A first version with 3u/3u
diodes and 6u/6u sinks at 2 uA/sq gave 0.21 mV, with the sinks nearer weak inversion. Sinks
at twice that density and larger diodes brought it down. A larger sink, or a sink
degenerated with rppd, is the next step if the row needs more margin.

Headroom
~~~~~~~~

The pair's VSD and the output stage's cascode VDS were printed at the rising trip of code 0 on the
lowest and highest taps. The scratch deck reads them with DC sweeps at the six corners below
(schematic core, commit 92eda21 against the new sizes). The trim bench now prints the same
figures from its ramps (``pair_vsd_min_mv`` and ``cascode_vds_min_mv``), and its fold-side
figure is the one to trust, because a DC sweep interpolates the fold node across its jump.

.. list-table:: Headroom at code 0 on the SEL 0 tap, scratch deck, schematic core
   :header-rows: 1

   * - Corner
     - Pair VSD before (mV)
     - Pair VSD after (mV)
     - Mirror-side cascode VDS before (mV)
     - Mirror-side cascode VDS after (mV)
   * - typical
     - 288
     - 332
     - 447
     - 439
   * - slow_cold
     - 278
     - 334
     - 186
     - 184
   * - fast_hot
     - 286
     - 315
     - 734
     - 720
   * - ss_cold
     - 269
     - 326
     - 187
     - 185
   * - ff_hot_low
     - 295
     - 323
     - 549
     - 535
   * - ff_cold
     - 261
     - 296
     - 580
     - 571

The pair keeps 30 mV to 60 mV more VSD than before, because the long loads sit that much lower
at the same density. The SEL 15 tap leaves the pair 250 mV more. The trim bench on the extracted
core gives a pair VSD of at least 334 mV, 336 mV and 315 mV and a cascode VDS of at least 265 mV,
130 mV and 417 mV at typical, slow_cold and fast_hot, the 130 mV on the fold side at slow_cold.
With the 4u/2u copies that figure was 119 mV, with 6u/2u 130 mV, and the weak-inversion cascode
needs about 80 mV there.

Figures after the change
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is from ``signoff sim`` with the extracted core and the other blocks as
schematics, at commit 9b219c2 (the trim bench at slow_cold at the same netlist before its
commit), one bench at one corner a core. CPU times are the user time of the whole command.

.. list-table:: Drift bench, three draws at typical
   :header-rows: 1

   * - Draw
     - Row figure before (mV)
     - Row figure after (mV)
     - Own drift after (mV)
     - Step ratio after
     - Worst band after: rounding, own drift and step terms (mV)
   * - 1
     - 0.65
     - 0.515
     - -0.274
     - 1.0134
     - -0.458, -0.274, +0.217 (code +10 kept at -40 C)
   * - 2
     - 1.67
     - 0.513
     - -0.188
     - 0.9984
     - +0.327, +0.188, -0.018 (code -7 kept at 95 C)
   * - 3
     - 1.39
     - 0.939
     - -0.075
     - 1.0092
     - -0.770, -0.075, -0.135 (code -9 kept at -40 C)

The "before" figures are from the CI run of 688f573, the nominal draw gives 0.494 mV after, and
the four runs took 318 s of CPU. Own drift is the move of the mean of the bands at codes +15
and -15 with +15 mV injected. The three terms add up to the DC band at the far end, and the row
takes the ramp through the worst band, which reads up to 0.02 mV more. Note that a sample number
gives other mismatch values after the change, because the new devices change the order of the
draws, so the table compares sample numbers and not the same parts. The third draw's 0.94 mV is mostly rounding (0.77 mV) with a step 0.9% larger when hot.
The step ratio over the draws spans 1.5%, which the budget allows beside an own drift of
0.3 mV or less, and every draw is within that.

.. list-table:: Other rows with the new sizes
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU (s)
   * - trim
     - typical
     - range 25.67 mV and 25.77 mV, step 1.703 mV to 1.727 mV, hysteresis 1.019 steps, no kick flip
     - 482
   * - trim
     - slow_cold
     - range 27.86 mV and 28.04 mV, step 1.833 mV to 1.933 mV, hysteresis 1.021 steps, no kick flip
     - 482
   * - trim
     - fast_hot
     - range 22.39 mV and 22.40 mV, step 1.487 mV to 1.509 mV, hysteresis 1.020 steps, no kick flip
     - 435
   * - range
     - fast_hot, three draws
     - 21.36 mV to 21.65 mV at code +15, 21.17 mV to 21.45 mV at code -15
     - 137
   * - delay
     - typical
     - 78.3 ns at 10 mV, 117.7 ns at one step, 323.6 ns at 0.03 step
     - 71
   * - delay
     - slow_cold
     - 72.5 ns, 107.6 ns, 291.2 ns
     - 67
   * - delay
     - fast_hot
     - 73.6 ns, 119.1 ns, 311.0 ns
     - 64
   * - wake
     - typical
     - supply 30.63 uA, wake-up 32.0 us, alarm decides both sides
     - 434
   * - residual
     - typical, three draws
     - 0.644 mV, 0.337 mV and 0.233 mV after calibration to codes 0, 1 and 2
     - 443
   * - offset
     - typical, 30 draws
     - pre-trim offset sigma 0.95 mV (4.02 mV before), hysteresis 0.978 to 1.053 steps
     - 1995
   * - core (drawn core configuration)
     - three corners
     - delay 73.1 ns to 77.6 ns (40.8 ns to 42.8 ns before), band 1.57 mV to 1.98 mV,
       1,439 fF of extracted wiring (1,351 fF before), DRC and LVS pass
     - 79
   * - drift
     - slow_cold
     - 0.510 mV, step ratio 0.994
     - 82
   * - drift
     - fast_hot
     - 0.478 mV, step ratio 1.006
     - 85
   * - trim
     - ff_hot_low (crossing)
     - range 24.67 mV and 24.66 mV, step 1.636 mV to 1.656 mV, hysteresis 1.016 steps, no kick flip,
       pair VSD at least 323 mV, cascode VDS at least 352 mV
     - 445
   * - trim
     - ss_cold (crossing)
     - stopped, see below
     - 486

The pre-trim offset falls with the loads' share of it, from 4.02 mV to 0.95 mV sigma. The offset
bench took 64 s of CPU a run against about 44 s before. The sink bias adds 1.06 uA to the supply
(29.57 uA in the CI run of 688f573). The delay at 10 mV grew from 43 ns to 45 ns before to 73 ns
to 78 ns, because the loads' gates, the sinks' drains and the larger copies load ``da`` and ``db``
about five times more. It stays under 100 ns at the three corners, and the 0.03 step case stays
within the 340 ns seen before.

The trim bench first stopped at slow_cold with "timestep too small" at ``ibias`` at SEL 15 with
the 4u/2u copies (290 s), the solver stop of the note Convergence at the bias reference node, and
ran through with the 6u/2u copies. At ss_cold (crossing corner, 6u/2u copies) the same stop came
at the falling ramp of code -8 on the lowest tap, and the run is void. Before it, codes -7 to +8
on that tap stepped by 1.67 mV to 1.68 mV with a band of 1.02 steps, and the trim bench printed a
pair VSD of 328 mV and a cascode VDS of 133 mV there. The same corner ran through at 3a0fa52
(Crossing corners record), so the new netlist brings the stop back, and we did not trace it
further. The drift bench's CPU time is unchanged, the trim bench takes about 20% more.

The core is redrawn with the new load row and a sink row (the bias diode between the two sinks
and a shorted dummy at each end), and the 2u/2u sink feed beside the tail in the vdda well.
DRC and LVS pass, and ``ft_core.area_um2`` is 32,917 against 24,724, because the 12 um long
sink row is the widest row of the core.

The drift row over three draws at typical is met on the extracted core, with 0.94 mV in the
worst draw against 1.5 mV.

``make drift-draws`` runs the drift bench and the own drift bench over ten draws at typical,
outside CI, and writes a record with each draw's own drift and the three terms of its worst band
(Drift over mismatch draws at typical record).

Solver stop at slow_cold after the merge of the start and the new loads
-----------------------------------------------------------------------

The start of the trim bias and the loads beside sinks each passed the trim bench at slow_cold on
their own. Together (665a9af) the bench stopped with "timestep too small, trouble with node
ibias" on three falling ramps: code +4 on the lowest tap, and codes +2 and -15 on the highest.
The nets of the start logic in ft_step (``pdl``, ``start``, ``startb``, ``start_n``, ``nor_m``,
``timer``) and the nodes between the boost switches (``nb1``, ``nb2``, ``nlevel``) had no wire
estimate, and the nodes between two off switches floated on their junctions alone. With 0.5 fF
to 2 fF of wire estimate on each, a deck cut to codes 0 to +4 on the lowest tap ran through, and
its trip points agreed with the stopped run's to 1e-8 V up to the stop (189 s of CPU against
30 s to the stop). The whole trim bench at slow_cold then completed at e331235: range 27.61 mV
and 27.79 mV, steps 1.817 mV to 1.916 mV, hysteresis 1.021 steps, no kick flip, pair VSD at least
337 mV and cascode VDS at least 130 mV. As with the earlier stops at this node, the cure is
numerical, and another circuit change can bring a stop back. The drift bench's eighth draw at
typical stopped in its operating point on the same circuits (Drift over mismatch draws at
typical record) and is listed.

Sweep and model record on the present circuits
----------------------------------------------

``make sweep`` now runs at slow_cold as well, where the step is largest, and takes each corner's
step from the nominal trim run alone (``--samples 0``), since the crossing configuration's mismatch
rows made it run the trim bench four times a corner. At e331235 (extracted core, nominal draw,
five simulations at once) it took 45 minutes of wall time and about 11,700 s of CPU. Every one of
its 63 points is under 1.5 mV: at most 0.70 mV at fast_hot, 0.84 mV at ss_hot and 0.91 mV at
slow_cold. The two points that missed at 3a0fa52 (one step at fast_hot, half a step at ss_hot)
now keep the code of their neighbours. Each run's signed band centre is kept in
``build/sweep/points.csv`` for the model's record.

``make montecarlo`` draws each corner's offsets from that corner's own 30 draws of the offset
bench (mean -1.89 mV, -1.88 mV and -2.18 mV, sigma 1.47 mV, 1.50 mV and 1.60 mV at typical,
slow_cold and fast_hot), where the first record used the typical draws at every corner. It also
fits the model at ss_hot and runs it at every sweep point with the fitted offset kept. At bb2eacb
no draw of the 2000 is above 1.5 mV at any corner (at most 1.122 mV, slow_cold). The model's code
differs from the transistors' at 2 of the 21 points of each corner, each within 0.10 code of the
model's rounding boundary, with the code-0 centres agreeing to 0.001 mV. The offset benches took
about 2,000 s of CPU a corner and the four model fits about 250 s each, outside the record's own
150 s. The model's decision at 0.03 of its band takes about 2 us, against about 0.3 us on the
transistors. We did not refit the model's delay, and the record lists the delay beside each
corner.

CI time after the start, the guard and the new loads
----------------------------------------------------

The CI run of a468de0 took 2,288 s on 8 cores, over the 30-minute aim and against 1,494 s at
688f573. Its ``signoff run`` of the main configuration took 2,235 s wall and 11,490 s of CPU
(8,715 s before), 1,497 s of it the spec group and 738 s the faults (1,048 s and 398 s before).
The logs of that run give part of the growth:

- The marginal bench took 297 s to 321 s of ngspice CPU a corner, about 900 s in all, of which
  each wake-up with the logic is about 140 s. It is above its 2 core-minute aim.
- The model bench took 261 s to 303 s a corner, against 203 s to 208 s, and its planted fault
  reruns it at every corner. The larger loads and sinks add capacitance on ``da`` and ``db``.
- The start bench and its planted fault take about 100 s in all, and the new logic fault about
  30 s.
- The trim bench takes about 20% more CPU with the new loads (design notes, Offset drift of the
  core).

We did not cut the CI time in this change. The listed ways are fewer wake-ups with the logic in
the marginal bench (one edge a corner), a planted fault on a shorter bench than the model bench,
and a cheaper clock edge in the bench harness, where a wake-up places about 270 time points in
each cycle.

CI time on two cores
--------------------

A developer's machine, and so its CI, may have only 2 cores, where CI must finish within 120
minutes. We hold the whole CI to at most 9,000 core-seconds and 30 minutes on 8 cores, and CI
prints both. At 81ce3df it needed about 12,000 core-seconds. The cuts below remove simulated time
points where the figures do not move. No row, corner, draw or planted fault was dropped, and no
ramp rate or time step that reads a trip point was changed.

Where the time went
~~~~~~~~~~~~~~~~~~~

Every bench run is one ngspice process, and signoff runs as many at once as there are cores.
Each plain deck now ends with ngspice's ``rusage time``, the elapsed time of its analyses, and
the model and marginal commands print the CPU of each deck. With one run a core the two agree
within a few per cent, and where more runs than cores share the machine (the faults of a 2-core
run) the elapsed time is the larger. ``make run-times`` prints both, with the run time of each
run folder from its files' times, for the last ``signoff run``, and CI prints the same table at
its end. CI's own CPU time is the user and system time of every process it ran, from the shell.

At 81ce3df, ``bash .ci/run`` in a fresh clone took 2,573 s on 8 cores and 12,109 s of CPU, with
other simulations running beside it for part of the time. The main configuration took 2,503 s
wall (1,594 s the spec group and about 900 s the faults). A calibration with the logic
dominated: a clock period with no code change placed about 265 time points, one with a code
change 550 to 950, and a time point of the chain costs about 10 ms.

Cuts
~~~~

- **Clock pin.** The bench harness drove the logic's clock pin through a kit buffer. Its two
  edges a period took about 180 of the 265 time points of a period with no code change (first
  wake-up of the wake bench at typical: 12,074 points before, 8,310 after). The buffer drove
  nothing analog, since the clock enters only the co-simulated logic. The pin now takes the
  source's 2 ns edge through 1 kohm into 10 fF, an estimate of the pin and wire load of the
  logic's clock net. The wake, inject, marginal and model figures agree with the old harness
  within 0.0001 in every printed digit (the marginal and model logs at typical are the same line
  for line), and ``done`` comes up to 0.6 ns later, since the logic now sees the edge at its own
  threshold.
- **Truncation error with the logic.** ngspice sets ``trtol`` to 1 in any deck that holds XSPICE
  devices ("Reducing trtol to 1 for xspice 'A' devices" in every log), so the benches with the
  logic ran at 1 while their options line, like every other bench's, says 3. They now set
  ``xtrtol`` to 3. The same wake-up took 6,093 points. The model and marginal figures at typical
  did not move, the wake times moved by under 0.3 ns, and the residual draws by under 5e-6 mV.
  The inject bench's -8 mV residual moved from 0.2094 mV to 0.2203 mV and the marginal residual
  at slow_cold from 0.7578 mV to 0.7729 mV. Both are read on ramps whose time step spans 0.05 mV
  and 0.2 mV, and the note Convergence at the bias reference node gives 0.13 mV as the spread of
  a ramp's trip point between solver settings.
- **Delay steps.** Each overdrive step of the delay bench and of the model bench's delay deck
  now holds 2.5 us instead of 5 us. The decisions take at most 0.33 us. The delays at typical
  are the same to the printed digit (78.2819 ns, 117.903 ns, 324.284 ns).
- **Offset bench.** The code-0 band is found by DC sweeps in 2 mV steps (up over 60 mV, then
  down from 2 mV above the rising edge), and each ramp runs only across its band: 2 mV outside
  the coarse edges at code 0, and 0.6 mV past the expected edges at codes +1 and -1 (about eight
  sigma of the step). The tap comes from an operating point, each ramp holds 2 us before it
  starts, and the bench skips the plain Newton attempt of each operating point
  (``option noopiter``), since there it always ended in gmin stepping. A missing edge now stops
  the run at once, where the old deck carried a stale value forward. A draw takes about 40 s
  instead of 86 s. Over all 30 draws at typical every figure agrees to 1e-5, and the sigma is
  1.467057 mV before and after. Six output edges a draw, some 1,350 solver iterations each, are
  most of what is left.
- **Trim bench.** Each band is read on one ramp at the old rate and step. It starts 1.5 mV
  (plus 0.04 of a step a code) below the band predicted from the codes read so far, and
  ngspice stops it once ``out`` has risen. The source then turns 1 mV above the rising trip and
  the run resumes until ``out`` has fallen. The reading counts only if the ramp started at least
  0.3 mV below the falling trip, and otherwise the old window is ramped up and down, so a band
  off the line still reads. Each stop prints "Too many iterations without convergence" or
  "simulation interrupted", which there marks the stop and not a solver failure. Each run holds
  1 us before its ramp instead of 10 us. The kick test is unchanged. The CPU fell to 52% to 55%
  of the old deck run beside it (typical 528 s to 291 s, slow_cold 546 s to 288 s, fast_hot
  422 s to 221 s), and the Newton iterations at typical from 199,308 to 112,010. Every figure at
  typical is the same to the printed digit, fast_hot moves by at most 0.00005 mV, and slow_cold
  by at most 0.0001 (step_min 1.81727 mV to 1.81719 mV, hysteresis 1.02072 to 1.02062 steps).
  A single trip moves by at most 0.0024 mV, at slow_cold, where two of the old runs had taken
  their operating point from the transient fallback. Two draws at rc_wcs of the crossing
  configuration ran through without the fallback window.
- **Drift bench.** Jobs 5 and 6 read the far-end codes that jobs 3 and 4 have already read at
  the same temperature whenever the picks agree, which they did in every CI run. Each such band
  is now printed again from the first reading, since the sweeps are deterministic, and the
  first transient at 27 C is gone. A DC sweep costs mostly its first point, which ngspice solves
  from scratch (750 to 1,000 iterations), so fewer sweeps save CPU and narrower ones do not
  (fine sweeps started near each edge took 0.5% more). The six CI runs took 560 s against 733 s
  run beside the old deck, and every band line and figure is the same byte for byte.
- **Configurations side by side.** ``make signoff`` starts every configuration at once, since
  the core configuration takes a few cores for under a minute beside the main one.

We also tried ramps of the residual and inject benches placed about the tap from an operating
point (10 mV either side of the tap instead of 210 mV to 268 mV). The points fell by 16% but the
CPU by only 5%, since the ramp points are cheap beside a calibration's, and the inject bench at
slow_cold then stopped with "timestep too small" at an internal node of the bench's ``pd``
buffer. We did not keep it.

Random draws and the device order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice draws each device's mismatch in the order of the netlist. The clock buffer's four
devices came before the chain, so with the buffer gone every seed of the residual bench gives
another draw. The residual figures therefore changed by more than the cuts' own effect (typical
draws 0.334 mV, 0.093 mV and 0.328 mV at codes 1, 2 and 2, against 0.037 mV, 0.470 mV and 0.527
mV at codes 0, 0 and 1 before). The benches without the logic keep their draws.

Time by bench
~~~~~~~~~~~~~

The table gives each bench's time in the CI run of 81ce3df (run time of its folders, with other
simulations beside it for part of the run) and in the CI run of afbc6a6 held to 2 cores
(ngspice's time from each log, with two runs on two cores in the spec group). The benches that
were not cut (range, sense, start and the core) show the spread between the two runs.

.. list-table::
   :header-rows: 1

   * - Bench or step
     - Runs
     - 81ce3df (s)
     - afbc6a6 (s)
   * - offset
     - 30 draws at typical
     - 2,573
     - 1,327
   * - trim
     - 3 corners
     - 1,860
     - 866
   * - residual
     - 3 draws at 3 corners
     - 1,582
     - 838
   * - wake
     - 3 corners
     - 1,566
     - 801
   * - model
     - 3 corners
     - 843
     - 533
   * - marginal
     - 3 corners
     - 961
     - 486
   * - drift
     - 3 corners, 3 draws at typical
     - 919
     - 631
   * - inject
     - slow_cold
     - 366
     - 194
   * - delay
     - 3 corners
     - 222
     - 170
   * - range
     - 3 draws at fast_hot
     - 166
     - 181
   * - start, sense
     - 3 corners each
     - 75
     - 59
   * - logic, flow (run time)
     - 1 each
     - 185
     - 159
   * - fault ``step_diode_five_units`` (model)
     - 3 corners, one after another
     - 1,539
     - 686
   * - the other five faults (run time)
     - 9
     - 247
     - 277
   * - core configuration, core bench
     - 3 corners
     - 74
     - 156
   * - sum of the rows
     - 87
     - 13,179
     - 7,364
   * - whole CI (CPU from the shell)
     -
     - 12,109
     - 7,284

The rows leave out signoff itself, the start-up of each ngspice run, DRC, LVS and extraction,
the build, the tests and the install, and yet they sum to more than the CPU of the whole CI in
both runs, because some of their runs shared a core. In the 2-core run the core bench ran beside
the main configuration's first runs, so its elapsed time is about twice its CPU, and the faults
other than the model's ran six at a time on the 2 cores.

Budget for the next changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The changes planned next add the CPU below, estimated from the plan's figures and from the
benches as they run now. The largest term, every bench on extracted blocks, was 600 s to 870 s
of the plan's estimate at 8,700 s of CPU, and is scaled here to the present benches.

.. list-table::
   :header-rows: 1

   * - Addition
     - Basis
     - CPU (s)
   * - Recalibration on the wake bench at 3 corners
     - about a third of a wake-up a corner
     - 250
   * - Its logic fault, aimed at the logic bench's recalibration cases
     - logic bench
     - 35
   * - ft_out and ft_step drawn, with a configuration each
     - the core configuration
     - 180
   * - Every bench with extracted blocks in place of schematics
     - scaled from the plan's 600 s to 870 s
     - 450 to 650
   * - Drift over three draws at fast_hot
     - drift bench
     - 300
   * - Model delay law at three overdrives
     - model delay deck
     - 60
   * - Input-referred noise at three corners
     - one ``.noise`` a corner
     - 60
   * - ft_bias, ft_dac and ft_sense, a configuration each
     - the core configuration
     - 270
   * - The macro's configuration with the residual at typical and slow_cold
     - residual bench, drawn checks
     - 300
   * - The top through the OpenROAD flow, and the gate-level logic bench
     - flow and logic benches
     - 210
   * - Sum
     -
     - 2,100 to 2,300

The whole CI took 6,805 s, 7,284 s and 7,480 s of CPU in three CI runs with these cuts (1d2db13
on 8 cores, afbc6a6 on 2 cores, 28eac29 on 8 cores), since eight simulations at once slow each
other down. With the additions that gives 8,900 s to 9,800 s, so the next changes fit the
9,000 core-seconds only at the low end of both spreads and must carry cuts of their own. The
largest items left are the model fault, which reruns the whole model bench at every corner one
after another (686 s of CPU and some 500 s of wall time on 8 cores), and the offset bench, where
six output edges a draw, some 1,350 solver iterations each, are most of its 44 s a draw.

Two cores and eight
~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` in a fresh clone of afbc6a6, held to two cores (``taskset -c 0,1``, where
``nproc`` gives 2), took 4,041 s (67 minutes) and 7,284 s of CPU, against 5,768 s (96 minutes) at
81ce3df (design review, finding 27). Its main configuration took 4,018 s wall, 3,255 s of it the spec group and 762 s the
faults, and the core configuration 129 s beside it. The verdicts were the same as on 8 cores.
The CI run of 28eac29 on 8 cores took 1,521 s and 7,480 s of CPU, with 941 s for the
spec group and 549 s for the faults, most of which is the model fault's three runs one
after another. The figures of both runs agree with the CI run of 81ce3df except where the notes
above say why: the residual draws, the inject bench's -8 mV residual (0.20942 mV to 0.22035 mV),
the marginal residual at slow_cold (0.7578 mV to 0.7729 mV), the longest wake-up (34.001 us to
34.002 us), and the fourth or fifth digit of the range at code -15, the hysteresis and the
smallest step at slow_cold.
