Design review
=============

The plan was reviewed twice against the specification, the changes made during the first cut
were reviewed once more against the circuits and logic as built, and the logic's reset and clock
gate were reviewed when they were added. Each finding below comes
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
       the project rows ``step_min`` (at least 1.40 mV) and ``step_max`` (at most 2.0 mV) at
       every corner. ``make crossings`` runs the trim bench at six crossing corners (Crossing
       corners record, 3a0fa52, extracted core, nominal draw): range 22.9 mV to 28.7 mV, steps
       1.52 mV to 1.93 mV, every row met.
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
       3a0fa52, extracted core, nominal draw) misses 1.5 mV at 2 of its 42 points, 2.08 mV at
       fast_hot with one step injected and 2.42 mV at ss, 1.08 V, 95 C with half a step. Both
       calibrated a code above both neighbours. The cause is not traced yet, and the misses are
       listed as pending.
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
     - Crossing run at ff, -40 C, 1.32 V (``make crossings``, 3a0fa52, extracted core): range
       25.0 mV and 25.3 mV, smallest step 1.66 mV, met.
   * - 7
     - The CI time could not be checked from the plan.
     - minor
     - A budget for each run.
     - The wall and CPU time of ``signoff run`` are printed by ``make test`` and given with the
       results table in the README (885 s wall and 6,587 s of CPU on 8 cores in the CI run of
       880aa98). A run on 2 cores is not recorded yet.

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
     - Shown not to arise on the transistors, so the search is unchanged. The logic gives the
       comparator about 900 ns of each period. The delay bench gives at most 92.6 ns at one
       step and 340 ns at 0.03 step (fast_hot, extracted core, circuits of 92eda21), and at
       fast_hot 445 ns at 0.003 step and 463 ns at 0.0003 step. A logarithmic law through the
       first two points grows at most 70.6 ns a factor of e, so a decision reaches 900 ns only
       within about 1e-5 step (about 16 nV) of a trip point. The review's law (0.7 us at one step,
       1.1 us at 0.4 step) is 7.6 times slower at one step than the slowest corner. Its 62 of
       the bench's cases that end more than 0.71 code off stay counted as a listed miss.
       Noise that close to a trip point was not estimated.
     - Logic bench (``logic_bench`` and ``review_law_failures``); project row ``decision_step``;
       the delay bench prints ``delay_small_ns`` at 0.03 step; rows ``residual_offset``. The
       delay bench at the three corners and its deck at 0.003 and 0.0003 step at fast_hot
       (design notes, Decision delay at small overdrive).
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
     - Fixed for the step. The first cut's drift bench gave a step ratio of 1.31 and a drift of
       5.3 mV to 5.65 mV with 15 mV injected. ft_step makes the unit current track the pair's gm
       (findings 8 to 10 below), and the step ratio is now within 0.97 to 1.03 at every corner.
       Over three draws at typical the kept code still moves up to 1.67 mV, because the core's
       own offset drifts with temperature in one draw, and that row is listed as pending.
     - Drift bench (``drift``) with rows ``drift``, ``step_ratio`` and ``drift_mismatch``.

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
     - Trim bench at slow_cold (rows ``trim_range_plus``, ``trim_range_minus``, ``step_min``,
       ``hysteresis``, ``kick``).
   * - 3
     - At ff, -40 C and 1.08 V the 1 to 2 step was 1.383 mV, under the 1.40 mV floor, because the
       steering leaves a step of 0.786 of a unit current and slow_cold had only 1.2% of margin.
     - minor
     - The unit sources and keepers were shortened from 13 um to 12.5 um, 4% more current.
     - Trim bench run once at ff, -40 C, 1.08 V, and the crossing run at ff, -40 C, 1.32 V
       (3a0fa52, extracted core, smallest step 1.66 mV). Row ``step_min`` holds the floor at every corner.

Checked and found sound in this review: the one-sided band in the rounding (error at most half
a step with a band of one step), the Schmitt thresholds on either side of mid-supply at ss and ff,
the hysteresis at slow_cold and fast_hot, the steering at the bottom tap and the top tap, the kick
test at both extremes, the counter and sum widths, the 16 back steps against the 12 needed at a
lag of 5 codes, the load, release and done sequence, the 48-cycle wake budget, and the power-down
current of the added devices.

Review after the first landing
------------------------------

A third review read the specification, the updated plan and the first cut's netlists, benches,
logic and CI run, looking for faults between the parts at the limits and against the budgets.
Nothing was simulated in that review. Findings 8 to 14 and the runs that now cover them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 8
     - A step referenced to gm still drifts if its reference voltage is made of rppd alone,
       because rppd grows 2% from -40 C to 95 C. At the slow corner a 20 mV offset trimmed cold
       at code 12 ends at 1.58 mV when hot.
     - major
     - ft_step. ``dV`` is one DAC unit current through rppd with 10% rhigh in series. The plan's 7%
       left the step 4.5% larger at 95 C, because the replica's own compression and the
       subtracting mirror add to the rppd drift (design notes, Step bias against temperature and
       process).
     - Drift bench (``drift``): rows ``drift`` (at most 1.5 mV with 15 mV injected, every corner)
       and ``step_ratio`` (0.97 to 1.03, every corner).
   * - 9
     - The mismatch of the replica and its mirrors is shared by every unit and does not average.
       A part 3 sigma low at fast_hot has a 1.25 mV step and 18.7 mV of range, and the trim rows
       ran the nominal draw only.
     - major
     - The subtracting mirror has 60 um2 devices, degenerated by rppd to an effective gm/Id of
       about 6, because a device at gm/Id 6 leaves the replica no drain headroom at slow_cold.
       The step is about 1.5 mV at fast_hot and 1.98 mV at slow_cold. An operating-point estimate
       over 12 seeds gave 5.2% sigma on the unit current, more than the 3.6% assumed here (design
       notes, Step bias mismatch).
     - Trim bench rows ``step_min`` (at least 1.40 mV) and ``step_max`` (at most 2.0 mV) at
       every corner, in place of ``step_cold`` and ``step_hot``; range bench rows
       ``range_plus_mismatch`` and ``range_minus_mismatch`` (at least 20 mV at codes +15 and
       -15, three fixed draws at fast_hot).
   * - 10
     - A drift bench on the nominal draw cannot fail on the circuit it is meant to fix. The
       nominal draw keeps code +1, where offset and trim both scale with 1/gm, and moves only
       0.11 mV from -40 C to 95 C.
     - major
     - The drift bench injects +15 mV and -15 mV between ``tap`` and ``inn``, so the kept code
       is near 9, and reads the far-end band centre of the near-end code both ways.
     - Drift bench at every corner (row ``drift``) and over three draws at typical (row
       ``drift_mismatch``, not met and listed as pending with its best figure, because the
       core's own offset drift in one draw and the trim range in another add to the far-end
       centre). The first cut's figures were recorded before the step bias went in: drift
       5.30 mV to 5.65 mV and step ratio 1.31 at the three corners (design notes, Trim step drift
       over temperature).
   * - 11
     - The CI time budget could not hold the drift, core, model and flow runs. A calibration cost
       about 4.3 core-minutes because the bench clock ran through the whole transient.
     - major
     - The bench clock runs only while a calibration runs, gated by ``pd`` and ``done`` in the
       bench's digital domain, and the ramps run at 100 mV/ms in one run. The drift bench uses
       the chain with forced codes and DC sweeps. The extracted core's slowdown was measured on
       the delay bench first (21% more CPU time).
     - ``make test`` prints the wall and CPU time of each ``signoff run``, and CI prints its own
       wall time. The CPU time of each changed bench at typical before and after is in the design
       notes (Bench run time): residual 930 s to 295 s, inject 556 s to 201 s, wake 425 s to
       251 s with a third, long wake-up added. With the model bench (one transistor calibration a
       corner, about 210 s of CPU a corner), the flow bench (about 100 s) and the model's planted
       fault, CI of commit 688f573 took 1,494 s on 8 cores, and its ``signoff run`` of the main
       configuration 1,446 s wall and 8,715 s of CPU.
   * - 12
     - The model bench's only figure cannot move under a circuit slip, because the model is
       refitted from the same transistors.
     - minor
     - The model bench also prints what the fitted model predicts: the range at codes +15 and
       -15, the step and the band in steps, held by the project rows ``model_range`` (at least
       20 mV) and ``model_hysteresis`` (0.8 to 1.2 steps).
     - Fault ``step_diode_five_units``, a unit diode of five sources in the step bias instead of
       four. On a patched copy at fast_hot the fitted step fell from 1.489 mV to 1.191 mV and
       ``model.range_mv`` from 22.34 mV to 17.86 mV, so ``model_range`` failed while
       ``code_error`` stayed 0 (model bench on a patched copy of 1787186, schematic blocks
       with the extracted core; design notes, Comparator model). signoff's fault check caught
       it through ``model_range`` in the CI runs of 688f573 and a6b62f9.
   * - 13
     - The wake row was measured on a part whose search is short. The nominal draw calibrates to
       code +1 in 21 us, and a part near the end of the trim range needs about 48 cycles.
     - major
     - The wake bench has a third wake-up with 19 mV injected between ``tap`` and ``inn``
       through the inject topology, which calibrates to about code 12. ``wake_us`` is the
       longest of the three wake-ups, and ``alarm_ok`` needs every decision right at ``done``
       with no edge of ``out`` after it.
     - Wake bench at every corner (rows ``wake_time``, ``function`` and ``function_typical``).
   * - 14
     - The specification asks for the project's own scripts for LU.b and the wide-metal spacing,
       which would copy a check that the sign-off makes.
     - minor
     - No copy is written. signoff's drc runs the kit's deck with its FEOL and recommended rules,
       so LU.b, M1.e, M1.f, Mx.e, Mx.f and TM2.bR are judged on every layout, and the layout
       script draws to these rules by construction.
     - signoff's drc on the drawn core (``signoff/fieldtrim_core.toml``). The README says why
       the project has no rule script of its own.

Review of the logic's reset and clock gate
------------------------------------------

The logic gained a reset synchroniser on the release of ``pd``, the kit's clock-gate cell after
``done`` and the drivers of the analog pins, so it was reviewed again. The reviewer read the
specification, the plan and the changed logic, constraints and flow scripts, and worked the cases
in Icarus (a sweep of 784 ``pd`` pulses from 1 ns to 2.3 us landing in every state, and mutants of
the clock gate). Nothing was simulated in ngspice or the flow. Findings 15 to 17 follow.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 15
     - The clock-gate enable was ``~done``, and reset holds ``done`` low, so a clock that keeps
       running through power-down reached every flop. All 2084 clock edges during ``pd`` passed
       the gate, about 1.2 uW from the flops alone at typical, against 198 nW of logic leakage.
       No bench saw it, because the bench clock stops during ``pd``.
     - major
     - The enable is ``reset_n & ~done``, so the gate stays closed while the reset is held.
       This also blocks the clock edge at the release, so removal at the flops no longer races it.
     - Reset test (row ``logic_reset_checks``) with a power-down of five periods while the clock
       runs, counting every gated edge while ``pd`` or ``done`` is high. Planted fault
       ``logic_gate_without_reset`` restores the old enable and must fail that row. The flow
       bench times the new path into the gate's enable (rows ``flow_setup_slack`` and
       ``flow_hold_slack``).
   * - 16
     - The reset test counted gated edges only from 60 us to 70 us after the second release,
       while ``done`` rises near 42 us. A gate built from a flop clocked on the rising edge in
       place of the latch gave one runt edge at 42.5 us and still passed.
     - minor
     - Count gated edges over the whole run and check the width of every gated-clock pulse
       against 90% of a half period.
     - Reset test (row ``logic_reset_checks``). The flop-gate mutant was run once on a copy
       and counted 9 errors. It is not kept as a planted fault.
   * - 17
     - The unused state code locked the state machine. Forcing the state to 7 for 1 us in the
       middle of a scan left ``cal`` high and ``done`` low 200 us later, with the sense node
       disconnected until the next ``pd``. An upset, or a ``pd`` pulse shorter than the reset
       pin's minimum width, can reach it.
     - minor
     - The unused code restarts the calibration from the settle state with code 0. The
       datasheet gives a minimum ``pd`` pulse of 10 ns.
     - Reset test (row ``logic_reset_checks``): the state is forced to 7 for 1 us during a scan,
       and ``done`` with ``cal`` low must follow within 60 us.

Checked and found sound by the same review: ``cal``, ``trim`` and ``done`` take their reset
values within 0.01 ns of ``pd`` in every state, every restart ends at the same code within 25 us,
and the first decision samples ``cmp`` 6.0 to 7.0 us after the release at every phase, as before
the change. A release near a clock edge can only upset the synchroniser's first flop. The
simulation model of the clock gate matches the kit cell's Liberty function and Verilog. Not judged
by the review: the skew between the trim bits or between ``cal`` and ``calb`` as routed, and a
gate-level simulation of the routed netlist, which has not been run.

Review of the first release
---------------------------

The release at 92eda21 met every row of the specification on the extracted core. Findings 18 to
20 came from reading its waveforms, records and pending list, with the sweep's two misses run
again at that commit. Findings 21 to 25 came from a reviewer who had no part in the plan and read
the specification, the plan's next changes and the built netlists, logic and benches. Nothing of
the reviewer's was simulated. Finding 21 belongs to the recalibration mode, which is not built
yet and stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - The first decision was taken before the trim bias had settled. After the release of
       ``pd``, ``vbu`` settled only after about 10 us (fast_hot 1.34 V at 11 us against
       0.938 V, ss, 1.08 V, 95 C 1.10 V against 0.587 V), while the scan direction comes from
       ``out`` sampled 7 us after the release. With one step injected at fast_hot the code-0
       level flipped at 17.5 us, the stale level sent the scan the wrong way, and the code kept
       was 2 (2.08 mV; 2.42 mV at ss, 1.08 V, 95 C with half a step).
     - blocker
     - ft_step starts ``vbu`` with a 2 us pulse made from ``pdb`` alone, which adds six copies
       of the difference current and the matching diode width, so ``vbu`` slews about seven
       times faster toward the same level. The difference pair is 1u/45u in place of 2u/90u.
       The logic takes a code-0 compare that differs from the first decision as a new decision
       (finding 24).
     - Project row ``start`` at every corner (largest unit-current error from the decision's
       sample on, at most 1%) (0.066% to 0.464%, fast_hot the worst, CI run of a468de0, extracted core). The same bench at the six crossing corners gave 0.05% to
       0.46% (design notes, Start of the trim bias). Project row ``marginal_residual`` at every
       corner, a wake-up a tenth of the band outside each code-0 band edge (0.608 mV to 0.758 mV, codes +1 and -1 at every corner, CI run of a468de0; before the start and the guard the first wake-up at fast_hot kept code 2, 2.07 mV). Planted
       faults ``step_start_timer_short`` (row ``start``) and ``logic_stale_first_edge`` (row
       ``logic_bench``). ``make sweep`` at fast_hot, ss_hot and slow_cold, two steps in tenths (Injected-offset sweep record, e331235): all 63 points under 1.5 mV, at most 0.91 mV.
   * - 19
     - The drift over mismatch draws was left to a flat step, which cannot follow the core's own
       offset drift. Draw 2 at typical drifted 1.19 mV from -40 C to 95 C, and with half a step
       of rounding its far-end band centre reached 1.67 mV.
     - major
     - The own drift was traced to the loads. Near weak inversion their gm falls with
       temperature faster than the pair's, so their threshold mismatch referred through
       ``gm_n / gm_p`` (and that of the output stage's copies) shrank by 13% to 15% over the
       range, 0.77 mV sigma in all. The loads now carry a third of each side's current at the
       same density, beside 6u/12u sinks that take the rest, so their VGS and the pair's
       headroom are unchanged (finding 22) and the estimate falls to 0.15 mV. The output stage's
       copies are 6u/2u and the core is redrawn.
     - Project row ``drift_mismatch`` (three draws at typical) (0.766 mV to 0.849 mV, CI run of a468de0; 0.65 mV, 1.67 mV and 1.39 mV before), and row ``drift`` at every corner (at most 0.446 mV). The split by device group
       before and after is in the design notes (Offset drift of the core). ``make drift-draws``
       records ten draws at typical with each draw's own drift and the three terms of its worst
       band (Drift over mismatch draws at typical record, 665a9af: nine draws at 0.43 mV to 1.29 mV, own drift at most 0.35 mV; the eighth draw stopped in its operating point and is listed as pending).
   * - 20
     - The model's 2000-draw record could not show the transistors' worst case. The model has no
       bias start and took the typical offset distribution at every corner.
     - major
     - ``make montecarlo`` draws each corner's offsets from that corner's own 30 draws of the
       offset bench, and compares the model's codes with the transistors' at every point of the
       sweep, listing each difference with its cause. The record and the datasheet say what the
       model leaves out.
     - Residual offset over drawn offsets record (bb2eacb): no draw of 2000 above 1.5 mV at any corner, and the model's code differs from the transistors' at 6 of the sweep's 63 points, each within 0.10 code of the model's rounding boundary with the code-0 centres agreeing to 0.001 mV.
   * - 22
     - Loads at a lower gm/Id would leave the input pair no drain headroom at the bottom tap,
       where it keeps 0.10 V to 0.15 V of VSD by the plan's estimate.
     - major
     - The loads keep their current density and VGS. Their gm is lowered by the sinks beside them
       (finding 19), and the output stage's copies follow the loads.
     - The trim bench prints the pair's smallest VSD and the output stage's smallest cascode VDS
       over its ramps on the lowest and highest taps at every corner (``pair_vsd_min_mv`` and
       ``cascode_vds_min_mv``) (CI run of a468de0: pair VSD at least 334 mV, 337 mV and 315 mV, cascode VDS at least 265 mV, 130 mV and 417 mV at typical, slow_cold and fast_hot).
   * - 23
     - A pull-down that speeds up ``vbu`` leaks into every unit when hot, and a timed one lands
       off target. An NMOS of 1 um at L 0.5 um on ``vbu`` leaks about 15 nA at fast_hot and
       moves the step ratio to about 1.05.
     - major
     - The start adds current and diode width in the same ratio, so ``vbu`` lands near its own
       level whatever the pulse length, and each added path is switched by two series devices
       that leak 0.27 nA and 0.29 nA at fast_hot (operating point). The pulse comes from
       ``pdb`` alone, never from ``cal``.
     - Rows ``step_ratio`` and ``drift`` at every corner, ``start``, and ``powerdown_current``
       (the timer's gates add about 3 nA at fast_hot) (CI run of a468de0: step ratio 0.993 to 1.007, power-down current 67.8 nA at fast_hot against 64.4 nA before).
   * - 24
     - The stale compares cover two clock edges, and a recalibration's first code may flip at
       once, so a guard that ignores one compare too many moves every recalibration by half a
       code.
     - minor
     - The guard ignores exactly the two compares whose samples were taken at code 0 before the
       scan, and after a new decision the compares that read samples of the abandoned
       direction. The first code of every scan is read.
     - Logic bench (row ``logic_bench``): 1,584 cases with a band that moves after the decision's
       sample, and a scratch guard of three compares that gave 470 failures. Planted fault
       ``logic_stale_first_edge``. The recalibration's own bench comes with that mode.
   * - 25
     - The next changes push CI past its 30-minute aim (1,494 s at 688f573, and 30 to 34 minutes
       estimated with every change).
     - minor
     - Each change carries its CPU cost in the design notes. The ten-draw drift, the sweep and
       the crossings are make targets with records. The start is a circuit change, not a longer
       settle.
     - CI wall time and the CPU of each configuration, printed by every CI run. The CI run of a468de0 took 2,288 s on 8 cores, over the aim: the main configuration's ``signoff run`` took 2,235 s wall and 11,490 s of CPU (1,497 s for the spec group and 738 s for the faults), against 1,446 s and 8,715 s at 688f573 (design notes, CI time after the start, the guard and the new loads). CI now also prints its whole CPU time and each run's CPU, and is back within its aim (finding 27).

Review of the second release
----------------------------

The release at 81ce3df met every row of the main configuration on the extracted core. Findings
26 to 31 came from a reviewer who had no part in the changes and read the specification, the
plan and the diff from 92eda21, and from reading the CI run's logs and records. Findings 32 to
37 came from the review of the plan's next changes. The two below, on CI time, are built. The
others belong to changes that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 27
     - CI was over its aim on 8 cores and near the hard limit on a 2-core machine. In a fresh
       clone it took 2,078 s on 8 cores with about 11,500 s of CPU in the main configuration,
       and 5,768 s (96 minutes) held to 2 cores, against CI's 120-minute limit, before the next
       changes add 1,100 s to 1,400 s of CPU.
     - major
     - A budget of at most 9,000 core-seconds for the whole CI. The bench harness drives the
       logic's clock pin without a kit buffer, the benches with the logic keep the truncation
       error factor of the other benches, and the offset, trim, drift and delay benches
       simulate only around their trip points. The configurations run side by side. CI prints
       its wall and CPU time and the CPU of every run.
     - ``bash .ci/run`` prints its wall time, its CPU time and the time of every simulation. The
       CI run of 28eac29 in a fresh clone took 1,521 s on 8 cores and 7,480 s of CPU, and the CI run
       of afbc6a6 held to 2 cores took 4,041 s (67 minutes) and 7,284 s of CPU, both with every
       row, corner, draw and fault of before (design notes, CI time on two cores).
   * - 33
     - The 9,000 core-second budget did not close with the planned additions: about 11,500 s in
       the main configuration at 81ce3df, and 2,500 s to 3,000 s more from the recalibration,
       five more drawn blocks, the drift draws at fast_hot, the model's delay row, six new
       configurations and a gate-level bench.
     - major
     - A table of each bench's and configuration's CPU, with the planned additions sized in it,
       written before that work, and the cuts of finding 27.
     - The table of each bench's CPU and the budget for the next changes in the design notes (CI
       time on two cores). The next changes as estimated bring CI to 8,900 s to 9,800 s of CPU,
       so they fit only at the low end and must carry cuts of their own.

Review of the datasheet
-----------------------

The datasheet and README were read against the logic, ft_bias and the delay bench.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - Documents omitted that pd must be high at power-up and that ibias is clamped in
       power-down, and named neither tap nor step start of the delay.
     - minor
     - Pin rows and a delay sentence, datasheet and README.
     - None; documents only.
