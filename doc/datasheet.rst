Fieldtrim monitor comparator datasheet
======================================

Description
-----------

The macro is the monitor-photodiode power alarm of an optical-link transceiver on IHP SG13G2. It
compares the filtered photodiode level with one of sixteen thresholds and drives ``out`` high while
the level is above the selected one. The comparator is clockless. On every release of power-down it
trims its own input offset, and once the trim is loaded the clock can stop.

The photodiode current develops the sense level across Rsense, and an rppd and cap_cmim low-pass
filters it. The threshold is a tap of a 21-unit rppd string fed by a 10 uA cascode source. Rsense
is six units of the same string, so the trip photocurrent is ``I_dac * (6 + k) / 6`` on tap k and
does not follow the sheet resistance. The preamplifier is a PMOS pair with NMOS diode loads and
cross-coupled loads at two thirds of the diodes. Current sinks beside the loads take two thirds
of the pair current, so the loads keep their gate voltage at a third of the gm and their
mismatch adds less offset drift. A folding output stage and two inverters follow.

The trim is a signed code from -15 to +15. Each code step steers one more unit current into the
trim transistor beside one input device. The unit current is set by a replica of the pair, so the
step follows the pair's 1/gm and stays nearly flat over temperature. One more unit, enabled while
``out`` is high, gives a hysteresis of one step. During calibration the input switch disconnects the
sense node and ties both inputs to the tap. The logic scans the code until the output flips, scans
back until it flips again, and loads the rounded mean of the two codes.

All devices are sg13_lv MOS, rppd and rhigh resistors and cap_cmim capacitors. The calibration
logic is a SystemVerilog state machine on sg13g2_stdcell.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - analog supply
   * - vddd
     - supply
     - logic supply, at the same voltage as vdda
   * - vss
     - supply
     - ground
   * - ipd
     - in
     - photodiode current, sunk to vss through Rsense
   * - ibias
     - in
     - bias reference current, sunk by the macro. While ``pd`` is high it is clamped to vss, so
       the reference current still flows unless the reference is switched off with ``pd``
   * - pd
     - in
     - power-down, active high, at least 10 ns. It resets the logic at once, and its release
       reaches the logic two ``clk`` edges later. The logic has no power-on reset, so ``pd`` must
       be high while the supplies come up and be released once they have settled
   * - clk
     - in
     - calibration clock, 1 MHz, gated off inside the logic during power-down and once ``done``
       is high
   * - sel[3:0]
     - in
     - threshold tap, static while ``pd`` is low
   * - out
     - out
     - high while the sensed level is above the threshold
   * - done
     - out
     - calibration finished, ``out`` valid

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
     - 10 uA to 35 uA (sense level 100 mV to 350 mV)
   * - Bias reference
     - 2 uA into ibias
   * - Calibration clock
     - 1 MHz
   * - Load on ``out``
     - 20 fF

Electrical characteristics
--------------------------

The tables below are generated from the sign-off run named in their first line. We give every figure
at the three sign-off corners, and the limit column holds the specification's limits and the
project's own rows. Some rows also run fixed-seed mismatch draws, and their cells give the draw
nearest the limit.

.. include:: datasheet_tables.rst
   :end-before: .. wake-up timing tables

The supply current includes the bias reference, which the benches draw from vddd, and excludes the
photodiode current. The analog power-down current is the vdda current alone and leaves out the
current of a bias reference left on into ``ibias`` (Pins).

The propagation delay is measured at ``sel`` 0, with ``sense`` stepped through 10 kohm from 10 mV
beyond the other trip point to 10 mV beyond the one it crosses. Higher taps and steps that start
farther away are slower.

Every row is met in that run. The band centre of a kept code across the temperature range stays
within 0.85 mV over the three mismatch draws at typical, now that the loads carry a third of the
pair current beside sinks and the core's own offset drift is smaller.

The same run holds the comparator model to the transistors. The model bench fits the Verilog-A
model at each corner and calibrates it with +8 mV and -8 mV injected, and its code equals the
transistor calibration's at every corner (``code_error`` 0, model). The fitted model's range is
25.6 mV, 28.4 mV and 22.4 mV at typical, slow_cold and fast_hot, and its hysteresis 1.01 to 1.02
steps. The routed calibration logic has 8.29 ns of setup slack and 0.12 ns of hold slack over the
slow and fast Liberty corners with a 5% derate, and no routing or antenna violation (flow bench
of the same run).

Outside sign-off, the Injected-offset sweep record (e331235) keeps every one of its 63 points at
fast_hot, ss 95 C and slow_cold under 1.5 mV (at most 0.91 mV). The Drift over mismatch draws at
typical record (665a9af) meets 1.5 mV in nine of ten draws and has no figure for the eighth,
whose operating point stopped in the solver. The Crossing corners record (3a0fa52) and the record
of the trim range, step and hysteresis with mismatch at the crossing corners (428a74b) were made
on earlier circuits. On the present circuits the trim bench at ss, 1.08 V, -40 C stops in the
solver, which the pending list holds.

Calibration and timing
----------------------

The calibration runs on ``clk`` after ``pd`` falls. The search counter runs from -21 to +21 while
the applied code is clamped to -15..+15, so the synchroniser lag is cancelled on both scans.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
   * - reset release
     - 2
     - the synchroniser releases the logic's reset on ``clk``, ``cal`` high, code 0
   * - settle
     - 4
     - bias and tap settle, and a 2 us start pulse brings the trim bias up
   * - first decision
     - 3
     - the synchronised output sets the scan direction
   * - new decision
     - 0 to 2
     - a code-0 sample read after the decision that differs from it sets the direction again
   * - scan out
     - up to 21
     - one code a cycle until the output differs
   * - scan back
     - up to 16
     - one code a cycle back through zero until the output returns
   * - load
     - 1
     - the rounded mean (half away from zero) is loaded and ``cal`` falls
   * - release
     - 1
     - ``done`` rises one full period after the trim is applied

The longest search takes 48 cycles, 48 us at 1 MHz. A new decision is taken only when the code-0
band edge lies at the first decision, where the search is short. ``out`` has settled on the reconnected input
when ``done`` rises. The logic then gates its own clock off with the kit's clock-gate cell, so
``clk`` may keep running or stop. The gate is also closed while ``pd`` holds the reset. A pulse on
``pd`` of at least 10 ns at any point resets the logic, and an upset into the state machine's
unused code restarts the calibration.

The wake bench releases power-down three times with the whole macro and the logic. The third
wake-up has an offset injected between the tap and the inn device, which takes the search near the
end of the trim range. Its sense level is 9.5 mV below the threshold, so a trim that does not cancel
the offset leaves ``out`` high and fails the decision.

.. include:: datasheet_tables.rst
   :start-after: .. wake-up timing tables
   :end-before: .. area tables

Residual distribution
---------------------

The residual distribution comes from the comparator model, not from transistors. ``make
montecarlo`` drew 2000 offsets at each corner from that corner's own 30 draws of the offset bench
and ran each through the Verilog-A model, fitted by the model bench at that corner, and the
co-simulated calibration logic (Residual offset over drawn offsets record, commit bb2eacb). The
residual is the model's band centre after trim at the code that the logic chose.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offsets drawn from (mean, sigma, mV)
     - Largest (mV)
     - Median (mV)
     - 99% (mV)
     - Above 1.5 mV
     - Above 0.75 mV
   * - typical
     - -1.892, 1.467
     - 1.021
     - 0.444
     - 1.002
     - 0
     - 334
   * - slow_cold
     - -1.881, 1.502
     - 1.122
     - 0.474
     - 1.108
     - 0
     - 422
   * - fast_hot
     - -2.184, 1.599
     - 0.897
     - 0.376
     - 0.879
     - 0
     - 202

No draw exceeds 1.5 mV at any corner. The model leaves out the start of the bias after the
release of ``pd``, the mismatch of the trim units and of the step bias, and noise, so a part that
the transistors would calibrate wrongly for one of these reasons does not show here. The
transistors' own wake-ups at the sweep's 63 injected offsets (nominal draw, fast_hot, ss_hot and
slow_cold) all land within 0.92 mV. At 6 of those points the model keeps a code one away from the
transistors'. Each of them lies within 0.10 code of the model's rounding boundary, and at each the
fitted code-0 centre agrees with the transistors' to 0.001 mV. The model decides in about 2 us at
0.03 of its band against about 0.3 us on the transistors, which can move its scan by a cycle near
a trip point. Its chosen code lies up to 0.60 code from the ideal one.

.. image:: montecarlo.png

Area
----

.. include:: datasheet_tables.rst
   :start-after: .. area tables

Only the core is drawn. The area of every other block is an estimate and must not be read as a
layout figure. We estimate it from the device sizes of each schematic:

- Each device is taken at the outline of the kit's PCell for its size. The margins that a PCell
  adds to the device body were read from PCells made in KLayout (``layout/outlines.py``).
- The MOS outlines are multiplied by a placement factor, which is the drawn core's area over the
  sum of its own MOS outlines.
- rppd and rhigh outlines are multiplied by 1.5 and cap_cmim outlines by 1.2 for spacing and wiring.
  These two allowances are assumed, because the drawn core holds no passive to calibrate them.

The core's factor includes its tie rings, its wiring and the empty half of its box, so the estimate
is likely high for a block of a few long devices, such as the two 45 um difference devices of
ft_step. The sum leaves out the calibration logic and the wiring between the blocks. The routed
logic's cells take 6,624 um2 at 39% utilisation of its core (flow bench of the CI run of a468de0,
from the flow's own report), and fill cells the rest.

Layout
------

The core is drawn by ``layout/ft_core.py``, which places the kit's PCells and draws the wiring of
this one cell. The pair is a common-centroid quad with dummies. The 30 trim units and the
hysteresis unit are interleaved p and n about the centre of their array, and the loads are
interdigitated, with a row of current sinks beside them. NMOS rows sit in substrate-tie rings.
In the sign-off run of a468de0, signoff's DRC (the kit's deck with its latch-up and wide-metal
rules) passed on the core, LVS matched 261 devices, and every bench simulated the extracted
netlist.

.. image:: ft_core_layout.png

The drawn core, from the GDS of the layout script of commit a868f22, drawn by
``make layout-picture``.

Plots
-----

.. image:: calibration.png

The three wake-ups of the wake bench at typical: SEL 15 with the sense level below the threshold,
SEL 0 with it above, and SEL 9 with the injected offset, which calibrates to code +12. The picture
is drawn by ``make demo`` from the wake bench at typical with the circuits, benches and layout of
commit 070922f (extracted core, the other blocks as schematics, nominal draw).

.. image:: trim_transfer.png

Band centre against trim code at SEL 0 and SEL 15 from the trim bench of the sign-off run named in
the tables (extracted core and schematic blocks, nominal draw). The band centre is the mean of the
rising and falling trip points of the sense level against the tap. The slope is the trim step,
which is smallest at fast_hot because the step bias follows the passives corner. The plot is
written by ``make datasheet``.
