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

Extra clock edge at the release of pd
-------------------------------------

With the faster benches the first two wake-ups of the wake bench finished in 20.0 us, against
21.0 us in the first cut, with the same codes. The gate was a plain AND of the free clock with
``pd`` low and ``done`` low. The free clock was high at the release, so the gate passed an edge
about 2 ns after it, and the logic counted it as the first settle cycle. The settle phase then
lasted 5 us, and the wake-up time was measured at the most favourable phase of the clock. The
enable is now taken into a flop on the falling edge of the free clock, as in a clock-gating cell,
so the first edge comes one period after the release as in the first cut. The wake bench then
gives 21.0 us, 21.0 us and 32.0 us at typical (98a7ac3, schematic). The residual, inject,
crossing and sweep runs recorded here were made before this fix, at 5b9062a and 963ca6e. The
residual bench at typical with the fix gave the same three residuals to 0.0001 mV, in 256.3 CPU s.

Longest wake-up
---------------

The nominal draw calibrates to code +1 in about 21 us, so the wake row never saw a search near the end
of the trim range. The wake bench now has a third wake-up at SEL 9 with 19 mV between the tap and
the inn device, from a plain source as in the inject bench. The sense level is 25 mV below the
threshold, so ``out`` must stay low from ``done`` on. The offset is fixed, because the trim step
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
