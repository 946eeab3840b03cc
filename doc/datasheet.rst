Fieldtrim monitor comparator datasheet
======================================

The macro is the monitor-photodiode power alarm of an optical-link transceiver on IHP SG13G2. The
photodiode current develops the sense level across Rsense, which is filtered and compared with one
of sixteen taps of a resistor-string threshold. Rsense and the string are made of the same rppd
unit, so the trip photocurrent is ``I_dac * (6 + k) / 6`` and does not follow the sheet
resistance. After each release of power-down the comparator trims its own offset with a two-way
scan of a signed code, then decides without a clock.

Every figure below names the run that made it. All of them come from the schematics, because the
core is not drawn yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda, vddd
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 95 C
   * - Photodiode current
     - 10 uA to 35 uA
   * - Bias reference
     - 2 uA into ibias
   * - Calibration clock
     - 1 MHz

Performance
-----------

The figures are the worst over the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, wcs passives) and fast_hot (ff, 1.32 V, 95 C, bcs passives), from the sign-off run named
in the README, on the schematics. Residual rows take three fixed mismatch draws at each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Specification
     - Worst
     - Where
   * - Residual offset after trim, 20 mV/ms ramp
     - at most 1.5 mV
     - 0.82 mV
     - fast_hot, draw 1
   * - Residual offset at typical (stretch)
     - at most 0.75 mV
     - 0.65 mV
     - typical, draw 2
   * - Residual with +8 mV and -8 mV injected
     - at most 1.5 mV
     - 0.38 mV and 0.28 mV
     - slow_cold
   * - Propagation delay, 10 mV overdrive, 20 fF
     - at most 300 ns
     - 38.6 ns
     - slow_cold
   * - Decision delay at one trim step of overdrive
     - at most 800 ns
     - 75.8 ns
     - fast_hot
   * - Power-down release to done and a correct decision
     - at most 60 us
     - 21.0 us
     - every corner, nominal draw
   * - Supply current, enabled, bias reference included
     - at most 60 uA
     - 26.2 uA
     - typical
   * - Analog power-down current
     - at most 200 nA
     - 62.8 nA
     - fast_hot
   * - Input offset before trim, sigma of 30 draws
     - reported
     - 4.84 mV
     - typical
   * - Hysteresis over 30 draws
     - 0.8 to 1.2 steps
     - 0.96 to 1.09 steps
     - typical

The wake-up time of the nominal draw is short because its offset is near zero. The longest
calibration the logic can take is 48 cycles.

Wake-up timing
--------------

The calibration has a fixed settle and first-decision phase of 9 cycles, a scan out of up to 21
cycles, a scan back of up to 16 cycles, and a finish of 2 cycles. ``done`` rises one full clock
period after ``cal`` falls and the trim code is loaded, so ``out`` has settled on the reconnected
input when ``done`` is seen. The worst case is 48 cycles, 48 us at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - settle
     - 6
     - ``cal`` high, code 0, bias and tap settle
   * - first decision
     - 3
     - the synchronised output sets the scan direction
   * - scan out
     - up to 21
     - the counter steps one code a cycle until the output differs
   * - scan back
     - up to 16
     - the counter steps back through zero until the output returns
   * - finish
     - 2
     - the rounded mean is loaded and ``cal`` falls, then ``done`` rises and the clock stops

A search near the end of the trim range takes one more cycle a code. With 19 mV injected between
the tap and the inn device, the wake bench of 5b9062a (schematic, nominal draw) calibrated to
code 13 in 32.0 us at slow_cold, code 12 in 31.0 us at typical and code 11 in 30.0 us at
fast_hot, each with a correct decision at ``done``. That bench's clock gave its first edge just
after the release of ``pd``. With the first edge one period later, as in the first cut, the same
wake-up took 33.0 us at slow_cold, 32.0 us at typical and 31.0 us at fast_hot (98a7ac3).

Trim range and step
-------------------

From the trim bench of the same run (SEL 0 and SEL 15, worst of the two, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at +15
     - Range at -15
     - Smallest step
     - Largest step
     - Hysteresis
   * - typical
     - 26.3 mV
     - 26.5 mV
     - 1.75 mV
     - 1.78 mV
     - 1.02 steps
   * - slow_cold
     - 22.6 mV
     - 22.8 mV
     - 1.50 mV
     - 1.60 mV
     - 1.12 steps
   * - fast_hot
     - 29.3 mV
     - 29.6 mV
     - 1.94 mV
     - 2.01 mV
     - 1.02 steps

One run outside the sign-off corners, at ff, -40 C and 1.08 V, gave a smallest step of 1.45 mV
and a range of 22.3 mV (trim bench, schematic, with ``signoff sim`` at that temperature and
supply). The step grows with temperature, so a code kept from a cold calibration moves the trip
point when the die warms, which is listed as pending.

Sense filter
------------

The sense filter is Rf (13 rppd segments, about 662 k at typical) and a 0.94 pF cap_cmim. The
node also carries the input switch and, through it, the gates of the pair and the trim and dump
devices, so its time constant is longer than Rf Cf alone. The sense bench steps the photodiode
current from 10 uA to 20 uA and reads the 63% time of the sense node, with the same filter
unloaded beside it for comparison (schematic, ``signoff sim`` of the sense bench at each corner,
commit 533fa74).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded by the core
     - Filter alone
   * - typical
     - 0.86 us
     - 0.70 us
   * - slow_cold
     - 0.98 us
     - 0.83 us
   * - fast_hot
     - 0.74 us
     - 0.58 us

Area
----

The area is given once the core is drawn. It is listed as pending.

Plots
-----

.. image:: calibration.png

The two wake-ups of the wake bench at typical (schematic): SEL 15 with the sense level below the
threshold, then SEL 0 with it above. The trace is made by ``make demo``, which writes
``build/demo/calibration.png``; the committed copy is that file.
