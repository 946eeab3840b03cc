Fieldtrim monitor comparator datasheet
======================================

The macro is the monitor-photodiode power alarm of an optical-link transceiver on IHP SG13G2. The
photodiode current develops the sense level across Rsense, which is filtered and compared with one
of sixteen taps of a resistor-string threshold. Rsense and the string are made of the same rppd
unit, so the trip photocurrent is ``I_dac * (6 + k) / 6`` and does not follow the sheet
resistance. After each release of power-down the comparator trims its own offset with a two-way
scan of a signed code, then decides without a clock.

Every figure below names the run that made it. The core is drawn, and every bench simulates its
extracted netlist. The bias, DAC, sense filter, step bias and output stage are schematics with
junction areas and estimated wire loads.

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
-40 C, wcs passives) and fast_hot (ff, 1.32 V, 95 C, bcs passives), from the CI run of 880aa98
named in the README, with the extracted core. Residual rows take three fixed mismatch draws at
each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Specification
     - Worst
     - Where
   * - Residual offset after trim, 100 mV/ms ramp
     - at most 1.5 mV
     - 0.58 mV
     - fast_hot, draw 1
   * - Residual offset at typical (stretch)
     - at most 0.75 mV
     - 0.37 mV
     - typical, draw 3
   * - Residual with +8 mV and -8 mV injected
     - at most 1.5 mV
     - 0.51 mV and 0.27 mV
     - slow_cold
   * - Propagation delay, 10 mV overdrive, 20 fF
     - at most 300 ns
     - 45.3 ns
     - fast_hot
   * - Decision delay at one trim step of overdrive
     - at most 800 ns
     - 92.6 ns
     - fast_hot
   * - Power-down release to done and a correct decision, longest search
     - at most 60 us
     - 34.0 us
     - fast_hot, code 14
   * - Supply current, enabled, bias reference included
     - at most 60 uA
     - 29.6 uA
     - typical
   * - Analog power-down current
     - at most 200 nA
     - 64.4 nA
     - fast_hot
   * - Input offset before trim, sigma of 30 draws
     - reported
     - 3.88 mV
     - typical
   * - Hysteresis over 30 draws
     - 0.8 to 1.2 steps
     - 0.95 to 1.08 steps
     - typical
   * - Trip point drift of a code kept from the other end of the temperature range, 15 mV injected
     - at most 1.5 mV
     - 1.01 mV (nominal draw), 1.67 mV (worst of three draws, not met)
     - typical

The drift over mismatch draws misses its row in one of three draws and is on the pending list.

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

A search near the end of the trim range takes one more cycle a code. The wake bench has three
wake-ups, the third with 19 mV injected between the tap and the inn device (CI run of 880aa98,
extracted core, nominal draw). Each made a correct decision at ``done``.

.. list-table::
   :header-rows: 1

   * - Corner
     - SEL 15 and SEL 0
     - 19 mV injected
   * - typical
     - 21.0 us, code 1
     - 32.0 us, code 12
   * - slow_cold
     - 21.0 us, code 1
     - 31.0 us, code 11
   * - fast_hot
     - 22.0 us, code 2
     - 34.0 us, code 14

Trim range and step
-------------------

From the trim and drift benches of the same run (trim at SEL 0 and SEL 15, worst of the two;
extracted core, nominal draw). The step ratio is the step at 95 C over the step at -40 C at the
corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at +15
     - Range at -15
     - Smallest step
     - Largest step
     - Hysteresis
     - Step ratio
   * - typical
     - 25.7 mV
     - 25.8 mV
     - 1.70 mV
     - 1.74 mV
     - 1.02 steps
     - 0.997
   * - slow_cold
     - 28.0 mV
     - 28.2 mV
     - 1.81 mV
     - 1.98 mV
     - 1.02 steps
     - 0.992
   * - fast_hot
     - 22.3 mV
     - 22.5 mV
     - 1.48 mV
     - 1.53 mV
     - 1.03 steps
     - 1.003

Over three mismatch draws at fast_hot the range is 20.9 mV to 21.4 mV at +15 and 21.3 mV to
22.2 mV at -15 (range bench). The step follows the resistor corner, because the step bias
references it to rppd and rhigh, so it is smallest at fast_hot (bcs) and largest at slow_cold
(wcs). The crossing corners (Crossing corners record, 3a0fa52) give ranges of 22.9 mV to 28.7 mV
and steps of 1.52 mV to 1.93 mV.

Sense filter
------------

The sense filter is Rf (13 rppd segments, about 662 k at typical) and a 0.94 pF cap_cmim. The
node also carries the input switch and, through it, the gates of the pair and the trim and dump
devices, so its time constant is longer than Rf Cf alone. The sense bench steps the photodiode
current from 10 uA to 20 uA and reads the 63% time of the sense node, with the same filter
unloaded beside it for comparison (CI run of 880aa98, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded by the core
     - Filter alone
   * - typical
     - 0.88 us
     - 0.70 us
   * - slow_cold
     - 1.01 us
     - 0.83 us
   * - fast_hot
     - 0.77 us
     - 0.58 us

Area
----

The drawn core is 210.4 um by 117.5 um, 24,724 um2 (signoff's lvs of the CI run of 880aa98).
About half of that box is empty beside the column of rows. The bias, DAC, sense filter, step bias
and output stage are not drawn yet, so the macro's area is not known and is listed as pending.

.. image:: ft_core_layout.png

The core's layout, drawn from the GDS by ``make layout-picture``.

Plots
-----

.. image:: calibration.png

The three wake-ups of the wake bench at typical (extracted core, commit 880aa98): SEL 15 with the
sense level below the threshold, SEL 0 with it above, and SEL 9 with 19 mV injected between the
tap and the inn device, which calibrates to code 12. The trace is made by ``make demo``, which
writes ``build/demo/calibration.png``, and the committed copy is that file.
