Design review
=============

The plan was reviewed twice against the specification, and the changes made during the first
cut were reviewed once more against the circuits and logic as built. Each finding below comes
with a concrete failing case. The tables keep the failing case, the fix, and the test or run of
this project that covers it.
Rows are the sign-off rows of the project's configuration and the specification's limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The scan back stopped at code 0 and the scan out held at 15, so the synchroniser lag was
       cancelled on one side only. Zero offset, hysteresis 0.3 code and lag 2 gave trim 2, a
       residual of 3.3 mV at slow_cold.
     - blocker
     - A signed search counter that runs through zero and past 15 while the applied code stays
       clamped. The first cut widened it from 18 to 21, because the logic bench showed range
       loss at codes 12 to 15 with a comparator lag of 2 to 3 cycles on top of the synchroniser.
     - Logic bench (``logic_bench``), sweep over offsets -17 to +17 codes in tenths, lags 0 to 3
       cycles and hysteresis 0.5 to 1.5 codes; rows ``residual_offset`` and ``inject_plus8``,
       ``inject_minus8``.
   * - 2
     - The trim law was written inverted, and a shared-tail trim cannot give the range at
       -40 C with a small enough step at 95 C (range 17.1 mV instead of 22.6 mV at slow_cold).
     - blocker
     - Linear trim. Each trim transistor has its own steered unit current, so the step is
       I_u / gm and the range is 15 steps.
     - Trim bench at every corner (``trim_range_plus``, ``trim_range_minus``, ``trim_step``) and
       the project rows ``step_cold`` (at least 1.40 mV at -40 C) and ``step_hot`` (at most
       2.1 mV at 95 C). ``make crossings`` runs the trim bench at six crossing corners (Crossing
       corners record, 963ca6e, schematic, nominal draw): range 22.2 mV to 30.5 mV, steps
       1.476 mV to 2.087 mV, every row met.
   * - 3
     - Rounding the mean of two integer codes resolves one step, not half, when the hysteresis is
       near an even number of steps. At fast_hot with a 2.3 mV step about 30% of draws missed
       1.5 mV.
     - blocker
     - Hysteresis of one step. The first cut makes it with one extra unit current of the trim
       array that the output steers onto the inn side (see the second review, case 1), so the
       band equals one step by construction.
     - Project rows ``hysteresis`` (trim bench, every corner, 0.8 to 1.2 steps) and
       ``hysteresis_mismatch`` (offset bench, 30 draws); rows ``residual_offset``. The recorded
       sweep of injected offset across two steps in tenths (Injected-offset sweep record,
       963ca6e, schematic, nominal draw) gives at most 0.916 mV at fast_hot and 0.930 mV at
       ss, 1.08 V, 95 C.
   * - 4
     - A trim switch in the drain dumps about 4 fC into a decision node when the 8-unit group
       turns on, an 80 mV kick that flips the latch early.
     - major
     - Each unit current is steered between its trim transistor and vss and is never switched
       off. No switch sits on a drain.
     - Project row ``kick`` (trim bench ``kick_flips``). The code steps across the 7 to 8 carry
       in both directions with the input held inside the band.
   * - 5
     - Small trim units made the carry steps the largest and could make the trim non-monotonic
       (sigma 3.6 to 5.8 mV for units of 0.15 to 0.4 um2).
     - major
     - The step is set by the unit current sources, long devices of at least 10 um2 each.
     - Trim bench trip points at every carry (codes 0, +-1, +-2, +-3, +-4, +-7, +-8, +-15) with
       ``step_max_mv`` and ``step_min_mv``. The crossing runs take the nominal draw only, so
       mismatch samples there are still not run.
   * - 6
     - Fast and cold gives the smallest overdrive and so the smallest range, and no CI corner
       runs there.
     - minor
     - Size the step at ff and -40 C too.
     - Crossing run at ff, -40 C, 1.32 V (``make crossings``, 963ca6e, schematic): range
       22.2 mV and 22.4 mV, smallest step 1.476 mV, met.
   * - 7
     - The CI time could not be checked from the plan.
     - minor
     - A budget for each run.
     - The wall time of ``signoff run`` is printed by ``make test`` and given with the results
       table in the README (998 s on 8 cores in the CI run named there). A run on 2 cores is
       not recorded yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - One step of hysteresis from the cross-coupled loads needs a ratio of 1.02, and load
       mismatch of about 2.8% in each ratio swamps it, so the band sigma is about one step.
     - major
     - Fixed. The cross-coupled ratio is well below one, so the loads only add gain. The band is
       made by one extra unit current of the trim array, placed like a trim_n unit and enabled
       while ``out`` is high.
     - Project rows ``hysteresis`` (every corner) and ``hysteresis_mismatch`` (30 draws at
       typical).
   * - 2
     - The first code past a trip point has between 0 and 1 step of overdrive, so with a
       decision delay that grows as the overdrive shrinks one scan can lag a cycle more than the
       other. Balance 5.1 codes gives trim 6 instead of 5.
     - major
     - Still open, and listed. The logic bench now drives the logic with two delay laws that
       follow the overdrive. Under the review's law (0.7 us at one step, 1.1 us at 0.4 step) 62 of
       1023 cases end more than 0.71 code off, and they stay counted as a listed miss. The
       transistor comparator is faster, because its band is switched by its own output (at most
       76 ns at one step and 315 ns at 0.03 step at every corner), and a law above that passes.
     - Logic bench (``logic_bench`` and ``review_law_failures``); project row ``decision_step``;
       the delay bench prints ``delay_small_ns`` at 0.03 step; rows ``residual_offset``.
   * - 3
     - ``done`` rose with the fall of ``cal``, so ``out`` still held the calibration result for
       up to one decision after ``done``.
     - major
     - Fixed. The trim code is loaded and ``cal`` dropped in one cycle, and ``done`` rises one
       full clock period later, with the clock gate.
     - Wake bench: ``alarm_ok`` needs ``out`` correct at the rising edge of ``done`` and after it
       (rows ``function_typical`` and ``function``).
   * - 4
     - The step follows 1/gm and grows about 1.47 times from -40 C to 95 C, while an offset from
       threshold mismatch does not. A part with 4 mV of offset trimmed at -40 C drifts to
       2.2 mV of residual at 95 C.
     - major
     - Still open, and listed. The case holds for the first cut: the offset bench at typical
       process and 1.2 V gives a step of 1.519 mV at -40 C and 1.991 mV at 95 C, so a code of 3
       set cold moves the trip point by 1.4 mV when hot. A unit current that tracks the pair's gm
       (for example from a replica pair unbalanced by a string voltage) would hold the step flat.
     - A run that calibrates at -40 C and measures that code at 95 C is not built yet and is
       listed as pending.

Review of the changes
---------------------

The first cut changed the plan in three places: the hysteresis is made by an extra unit switched
by the output through a Schmitt trigger, a disabled unit is steered onto a dump transistor on the
same input, and the search counter runs to +-21 with ``done`` a cycle after ``cal``. These changes
were reviewed the same way, on the circuits and logic as built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The output stage's cascode bias was fed from its own folding mirror, so it had a state with
       no current. At slow_cold after the release of pd the cascode gate sat at 0.08 V, the fold
       node at the rail, and ``out`` stayed high. The calibration ran to code 15 and the SEL 15
       wake gave a false alarm.
     - blocker
     - Fixed. The replica branch is fed by a long PMOS with its gate on vss, which has no off state.
     - Wake bench at every corner (rows ``function`` and ``wake_time``); residual and inject rows at
       slow_cold.
   * - 2
     - The trim bench stopped with "timestep too small" at node ibias in 3 of 31 ramps at
       slow_cold, so every trim row there went unmeasured.
     - major
     - Worked round in the simulation, not in the circuit. The bench reference has 1 pF of pin
       capacitance, and the sign-off uses a tighter charge tolerance and truncation-error factor.
       The stopped ramps then complete. The rppd at that node is part of the cause, see the design
       notes.
     - Trim bench at slow_cold (rows ``trim_range_plus``, ``trim_range_minus``, ``step_cold``,
       ``hysteresis``, ``kick``).
   * - 3
     - At ff, -40 C and 1.08 V the 1 to 2 step was 1.383 mV, under the 1.40 mV floor, because the
       steering leaves a step of 0.786 of a unit current and slow_cold had only 1.2% of margin.
     - minor
     - The unit sources and keepers were shortened from 13 um to 12.5 um, 4% more current.
     - Trim bench run once at ff, -40 C, 1.08 V; the crossing run at ff, -40 C, 1.32 V gives
       a smallest step of 1.476 mV (963ca6e, schematic). Row ``step_hot`` guards the other end.

Checked and found sound in this review: the one-sided band in the rounding (error at most half
a step with a band of one step), the Schmitt thresholds on either side of mid-supply at ss and ff,
the hysteresis at slow_cold and fast_hot, the steering at the bottom tap and the top tap, the kick
test at both extremes, the counter and sum widths, the 16 back steps against the 12 needed at a
lag of 5 codes, the load, release and done sequence, the 48-cycle wake budget, and the power-down
current of the added devices.
