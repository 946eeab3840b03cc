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

PERFORMANCE_TABLE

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

Trim range and step
-------------------

TRIM_TABLE

Area
----

The area is given once the core is drawn. It is listed as pending.

Plots
-----

.. image:: calibration.png

The two wake-ups of the wake bench at typical (schematic): SEL 15 with the sense level below the
threshold, then SEL 0 with it above. The trace is made by ``make demo``, which writes
``build/demo/calibration.png``; the committed copy is that file.
