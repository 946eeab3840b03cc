# fieldtrim-monitor

A hard macro for IHP SG13G2: the monitor-photodiode power alarm of an optical-link transceiver.
It is a clockless continuous-time comparator that compares the filtered photodiode level with one
of sixteen thresholds and drives `out` high while the level is above it. On every release of
power-down it calibrates its own input offset. A small state machine scans a signed trim code
until the output flips and back until it flips again, and keeps the rounded mean. After that the
clock is gated off and the comparator decides without a clock.

```
 ipd ──┬── Rsense ── vss                          ft_sense
       └── Rf ──┬── sense ──────────┐
                Cf                  │   ┌─────────── ft_core (drawn) ───────────┐
                                    └───┤ input switch ── inp ─┐                │
 ibias ── ft_bias ── vbp, vbpc ──┬──────┤                      PMOS pair        │
                                 │  ┌───┤ tap (cal short)      + 1/2/4/8 trims ├── da, db ── ft_out ── out
 sel[3:0] ── ft_dac ── tap ──────┼──┴───┤ inn ─────────────────┘ NMOS loads     │     │
                                 ├──────┤ vbp (tail)              hysteresis ◄──┼─────┘
                                 └── ft_step ── vbu (trim units, keepers) ──────┤
                                        └───────────────────────────────────────┘
 clk, pd, out ── ft_calib (SystemVerilog, sg13g2_stdcell) ── cal, trim_p[3:0], trim_n[3:0], done
```
All devices are sg13_lv MOS, rppd resistors and cap_cmim capacitors. The circuits are
hand-written SPICE subcircuits in `circuit/`, one block a file. The logic is `rtl/ft_calib.sv`,
co-simulated in ngspice through Verilator.

## Results

The tables are `build/signoff/fieldtrim/spec/table.md` and
`build/signoff/fieldtrim_core/spec/table.md` from `bash .ci/run` in a fresh clone of commit
28eac29 on 2026-12-26 (8 cores, CI 1,521 s wall and 7,480 s of CPU; `signoff run` of the main
configuration 1,491 s wall, of the core configuration 57 s beside it). The main
configuration's verdict was `SIGNOFF PASS`: every row is met, and its six planted faults were each
caught by their rows. The core configuration's verdict was `SIGNOFF OPEN`, because its delay row
waits for a drawn output stage and is on the pending list. The same CI held to 2 cores took
4,041 s (67 minutes) and 7,284 s of CPU at afbc6a6. CI prints its wall and CPU time and the time
of every simulation (design notes, CI time on two cores). The residual rows' three draws a
corner are not those of earlier CI runs, because a seed's draw follows the order of the
netlist's devices and the bench harness no longer holds a clock buffer.

Every bench simulates the extracted core (1,439 fF of wiring), with the bias, DAC, sense filter,
step bias and output stage as schematics with junction areas and estimated wire loads. signoff
marks every figure below "on the schematic", because blocks of each netlist are schematics. The
netlist of each run in that CI run holds the extracted ft_core, as its run folder shows
(`cells.spice`). The model rows are figures of the Verilog-A model fitted in the same run, and
the logic rows come from Icarus and from the routed logic ("configured"). Stretch rows are
printed and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Alarm decides both sides of the threshold after wake-up calibration, typical corner | at least 1 | 1 | pass | typical | 1 | 1 | met on the schematic |
| Alarm decides both sides of the threshold after wake-up calibration | at least 1 | 1 | pass | typical | 1 | 1 | met on the schematic |
| Residual input offset after trim, slow ramp, three mismatch draws | at most 1.5 | 0.64385 | mV | slow_cold sample 3 | 0.027552 | 0.64385 | met on the schematic |
| Residual input offset after trim at typical (stretch) | at most 0.75 | 0.33377 | mV | typical sample 1 | 0.092993 | 0.33377 | met on the schematic (stretch) |
| Residual offset with +8 mV injected, corrected by calibration | at most 1.5 | 0.73414 | mV | slow_cold | 0.73414 | 0.73414 | met on the schematic |
| Residual offset with -8 mV injected, corrected by calibration | at most 1.5 | 0.22035 | mV | slow_cold | 0.22035 | 0.22035 | met on the schematic |
| Propagation delay, 10 mV overdrive step, 20 fF load, extracted core | at most 300 | 78.282 | ns | typical | 72.591 | 78.282 | met on the schematic |
| Power-down release to calibration done and a correct decision | at most 60 | 34.002 | us | fast_hot | 31.002 | 34.002 | met on the schematic |
| Supply current enabled, photodiode current excluded | at most 60 | 30.61 | uA | typical | 30.61 | 30.61 | met on the schematic |
| Analog power-down current | at most 200 | 67.767 | nA | fast_hot | 67.767 | 67.767 | met on the schematic |
| Offset correction at code +15 | at least 20 | 22.416 | mV | fast_hot | 22.416 | 27.614 | met on the schematic |
| Offset correction at code -15 | at least 20 | 22.422 | mV | fast_hot | 22.422 | 27.795 | met on the schematic |
| Model trim code against the transistors, same corner and injected offset | at most 1 | 0 | codes | typical | 0 | 0 | met on the schematic |
| Self-checking calibration logic bench around the comparator model | at most 0 | 0 | failures | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 8.2871 | ns | typical | 8.2871 | 8.2871 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1245 | ns | typical | 0.1245 | 0.1245 | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | violations | typical | 0 | 0 | met |
| Input offset before trim, sigma of thirty mismatch draws (reported only) | no limit | 1.4671 | mV | typical, sigma of 30 samples | 1.4671 | 1.4671 | measured on the schematic (stretch) |
| Largest single-code trim step (reported only) | no limit | 1.7187 | mV | typical | 1.5111 | 1.9158 | measured on the schematic (stretch) |
| Leakage of the calibration logic from the fast Liberty (reported only) | no limit | 203.51 | nW | typical | 203.51 | 203.51 | measured (stretch) |
| Hysteresis band in trim steps at code 0 | at least 0.8, at most 1.2 | 1.0206 | steps | slow_cold | 1.0195 | 1.0206 | met on the schematic |
| Hysteresis band in trim steps at code 0 over mismatch draws | at least 0.8, at most 1.2 | 1.0719 | steps | typical sample 23 | 0.99267 | 1.0719 | met on the schematic |
| Output flips when the code steps across the 7 to 8 carry with the input inside the band | at most 0 | 0 | flips | typical | 0 | 0 | met on the schematic |
| Decision delay at one trim step of overdrive, worst edge | at most 800 | 119.04 | ns | fast_hot | 107.89 | 119.04 | met on the schematic |
| Smallest single-code trim step | at least 1.4 | 1.4884 | mV | fast_hot | 1.4884 | 1.8172 | met on the schematic |
| Largest single-code trim step | at most 2 | 1.9158 | mV | slow_cold | 1.5111 | 1.9158 | met on the schematic |
| Offset correction at code +15, three mismatch draws | at least 20 | 21.126 | mV | fast_hot sample 3 | 21.126 | 21.552 | met on the schematic |
| Offset correction at code -15, three mismatch draws | at least 20 | 21.406 | mV | fast_hot sample 3 | 21.406 | 21.603 | met on the schematic |
| Band centre at the far end of the temperature range of the code kept at the near end, 15 mV injected | at most 1.5 | 0.4463 | mV | fast_hot | 0.35 | 0.4463 | met on the schematic |
| Band centre at the far end of the temperature range of the kept code, three mismatch draws | at most 1.5 | 0.84915 | mV | typical sample 3 | 0.7657 | 0.84915 | met on the schematic |
| Trim step at 95 C over trim step at -40 C, from codes +15 and -15 | at least 0.97, at most 1.03 | 0.99298 | ratio | slow_cold | 0.99298 | 1.0067 | met on the schematic |
| Largest unit-current error from the first decision's sample (7 us after the release of pd) on, against its settled value | at most 1 | 0.46362 | % | fast_hot | 0.066487 | 0.46362 | met on the schematic |
| Trim range of the fitted model, the smaller of codes +15 and -15 | at least 20 | 22.447 | mV | fast_hot | 22.447 | 28.441 | met on the schematic |
| Hysteresis band of the fitted model in trim steps | at least 0.8, at most 1.2 | 1.016 | steps | fast_hot | 1.0114 | 1.016 | met on the schematic |
| 63% time of the sense filter loaded by the core's input (reported only) | no limit | 0.89008 | us | typical | 0.77391 | 1.0168 | measured on the schematic (stretch) |
| 63% time of the same sense filter with nothing on its output (reported only) | no limit | 0.6953 | us | typical | 0.57943 | 0.82527 | measured on the schematic (stretch) |
| Residual offset after a wake-up whose code-0 band edge sits at the first decision, both edges | at most 1.5 | 0.7729 | mV | slow_cold | 0.608 | 0.7729 | met on the schematic |
| Wrong values after reset, gated clock edges while pd or done is high, short gated clock pulses, and no done after an upset state | at most 0 | 0 | errors | typical | 0 | 0 | met |

The propagation delay row is measured at `sel` 0, with `sense` stepped through 10 kohm from 10 mV
beyond the other trip point to 10 mV beyond the one it crosses. Higher taps and steps that start
farther away are slower.

The drawn core alone (`signoff/fieldtrim_core.toml`): DRC and LVS pass, the layout fault is
caught by LVS, and `ft_core.area_um2` is 32,917.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision delay of the drawn core into the output stage, 10 mV overdrive step, 20 fF load | at most 300 | 77.551 | ns | typical | 73.076 | 77.551 | met on the schematic |
| Hysteresis band of the drawn core between its two trip points (reported only) | no limit | 1.7856 | mV | typical | 1.5711 | 1.9756 | measured on the schematic (stretch) |

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| ft_bias | wide-swing NMOS cascode input from `ibias`, PMOS reference diode and cascode bias, power-down switches and clamps | vdda vss ibias pd pdb vbp vbpc |
| ft_dac | 10 uA PMOS cascode source, 21-unit rppd string, 16:1 transmission-gate tree on `sel` | vdda vss vbp vbpc pdb sel0 sel1 sel2 sel3 tap |
| ft_sense | Rsense of six string units, Rf and cap_cmim Cf low-pass | ipd sense vss |
| ft_step | replica of the input pair at its current density, driven by one DAC unit current through rppd and rhigh; degenerated subtracting mirror; diode of four unit sources that sets `vbu`; a 2 us start pulse on the release of `pd` that adds six copies of the difference current and the matching diode width to `vbu` | vdda vss vbp vbpc pdb vbu |
| ft_core | input switch, PMOS pair, NMOS diode and cross-coupled loads beside current sinks that take 2/3 of the pair current, 15 steered trim units a side on `vbu`, one hysteresis unit switched by `dec` through a Schmitt trigger; drawn by `layout/ft_core.py` | vdda vss vbp vbu sense tap inn cal calb trim_p0..3 trim_n0..3 dec da db |
| ft_out | cascoded NMOS copies of the loads, PMOS folding mirror, two inverters, power-down clamp | vdda vss pdb da db out |
| ft_chain | bias, DAC, step bias, core and output stage, `out` fed back to `dec` | vdda vss ibias pd pdb sel0..3 sense inn cal calb trim_p0..3 trim_n0..3 out tap |
| fieldtrim_analog | the chain and the sense filter, `inn` joined to `tap` | vdda vss ipd ibias pd pdb sel0..3 cal calb trim_p0..3 trim_n0..3 out |
| ft_calib | calibration state machine, 2-flop synchronisers on `cmp` and on the release of `pd`, kit clock-gate cell that stops the clock while the reset is held and after `done` | clk pd cmp cal trim_p[3:0] trim_n[3:0] done code[4:0] |
| ft_logic | ft_calib with the drivers of the analog control pins, the design of the OpenROAD flow | clk pd cmp cal calb pd_bias pdb trim_p[3:0] trim_n[3:0] done code[4:0] |

The hysteresis is made by one extra unit current of the trim array, placed beside the inn device
and enabled while `out` is high. Its band is one trim step by construction, from the trip point
down to one step below it. The cross-coupled loads stay at two thirds of the diodes and only add
gain. The calibration's rounded mean of the two flip codes then lands within half a step of the
band centre.

The trim step is a unit current over the pair's gm. ft_step makes the unit current track the
pair's gm: a replica of the pair, unbalanced by a small voltage from one DAC unit current through
rppd with 10% rhigh in series, gives a difference current that sets `vbu` for every unit source,
keeper and the hysteresis unit. The step then stays within 1% from -40 C to 95 C, so a code set
by a cold calibration still fits when the die is hot. After the release of `pd` a short start
pulse in ft_step speeds `vbu` up by a ratio of device sizes, so every unit current is within 1%
of its settled value when the first decision is sampled 7 us later (start bench).

The core's own offset drift came mostly from the loads' threshold mismatch, which reaches the
input through `gm_n / gm_p`, a ratio that falls with temperature near weak inversion. The loads
now carry a third of each side's current at the same density and gate voltage, and current sinks
beside them take the rest. The pair keeps its drain headroom on the lowest tap, and the drift
estimated from the kit's mismatch fell from 0.77 mV to 0.15 mV sigma over the range (design notes,
Offset drift of the core). The output stage's copies follow the loads.

## Layout

The core is drawn by `layout/ft_core.py`, a short KLayout script that places the kit's PCells
and draws the wiring of this one cell. `make layout` writes `build/layout/ft_core.gds`, which is
never committed. The pair is a common-centroid quad with dummies, the 30 trim units and the
hysteresis unit are interleaved p and n about the centre of the array, the loads are
interdigitated, and every port is labelled on metal. `ft_core.area_um2` is 32,917 (247.0 um by
133.2 um, from signoff's lvs). `signoff/fieldtrim_core.toml` holds the drawn core to DRC, LVS and
the core bench, and every bench of `signoff/fieldtrim.toml` simulates the extracted core. The
other blocks are not drawn yet and are simulated as schematics.

![ft_core layout](doc/ft_core_layout.png)

The picture is drawn from the GDS by `make layout-picture`.

The specification asks for the project's own scripts for two of the kit's rules, LU.b (substrate
ties within 20 um) and the spacing beside wide metal. The project has none. signoff's drc runs
the kit's KLayout deck with its FEOL and recommended rules on every layout, so LU.b, M1.e, M1.f,
Mx.e, Mx.f and TM2.bR are judged there, and a second copy of that check would add nothing. The
layout script draws to these rules by construction. Every NMOS row sits in a ring of substrate
ties and the trim array has tie rails along its bands, so no N+ area is far from a tie, and the
0.84 um Metal1 supply rails keep the wider space from their neighbours. signoff's drc passes on
the drawn core with these rules on. signoff's drc does not run the antenna rules, and it runs the
density rules only on cells marked for them, which the core is not.

## Logic

`ft_logic` is what goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform
ihp-sg13g2). It holds `ft_calib` and the drivers of the analog pins: `cal` and `calb` to the input
switch, the eight trim bits, and `pd_bias` and `pdb` from `pd`. The benches co-simulate `ft_calib`
alone and drive the analog pins through kit buffers and inverters of their own.

`ft_calib` resets every flop as soon as `pd` rises. A two-flop synchroniser on `clk` takes the
release, and only then opens the clock gate, so the first clock edge reaches the flops two edges
after the release and never races it. The settle count is two cycles shorter than before, so the
first decision still comes six periods after the release. The kit's clock-gate cell (`sg13g2_lgcp_1`) holds the clock
of every flop except the synchroniser's while the reset is held and after `done`, so a clock that
keeps running through power-down or after the calibration reaches no flop. For simulation a latch
and an AND gate stand in for the cell outside synthesis. An upset into the state machine's unused
code restarts the calibration. The reset test in Icarus checks each of these, and a planted fault
that drops the reset term from the gate's enable must fail it.

The first decision takes `cmp` as sampled seven clock edges after the release, and the two
compares after it still read samples taken at code 0. A code-0 sample that differs from the
decision means the comparator's level moved after the sample. It becomes a new decision, and
the scan restarts from code 0 the other way. Samples taken at codes of an abandoned direction are
ignored too, and nothing else is, so a scan that flips at its first code keeps that edge. The
logic bench moves the model's band between the decision and the scan, and the planted fault
`logic_stale_first_edge` removes the guard and must fail that bench.

`make flow` (or `flow/run.sh`) runs the flow into `build/flow` and then times the routed layout
with OpenRCX parasitics at both Liberty corners in one OpenROAD session. The main settings are
listed below.

| Setting | Value |
|---|---|
| Clock | 1 MHz on `clk`, uncertainty 0.2 ns setup and 0.05 ns hold |
| Derate | 5%, early 0.95 and late 1.05 |
| Corners | slow (`sg13g2_stdcell_slow_1p08V_125C`) and fast (`sg13g2_stdcell_fast_1p32V_m40C`), from the PDK |
| Analog outputs | valid 100 ns after the clock edge (output delay 900 ns), hold at 0 |
| `pd` and `cmp` | 10 ns bound into the synchronisers and to `pd_bias` and `pdb`, no hold check |
| Loads | 36 fF to 80 fF from the analog gates and an estimated wire, 20 fF on `done` and `code` |
| Synthesis | Yosys with the slang frontend, area mapping (ABC_AREA) |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, repair after the tree in POST_CTS_TCL, HOLD_SLACK_MARGIN 0.1 ns |
| Routing | tracks on the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap |

The flow bench of `signoff/fieldtrim.toml` runs the same script once. In the CI run of a468de0
it gave the figures below from the routed and extracted layout. A `signoff sim` of the flow bench
alone took 100 s wall and 103 s of CPU on one core (885f1f3).

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack (ns) | 8.2871 | 9.3306 | at least 0, met |
| Worst hold slack (ns) | 0.3687 | 0.1245 | at least 0, met |
| Routing, antenna and electrical violations | 0 | | at most 0, met |
| Leakage (nW) | 367.74 | 203.51 | reported from the fast Liberty |

The worst setup slack is the 10 ns bound on `pd`. The clocked paths have more than 98 ns. The
cells take 6,624 um2 at 39% utilisation. The fast Liberty is characterised at -40 C, and
the kit has none at 95 C, so the slow one at 125 C bounds the leakage from above.

## Model

The comparator model `model/ft_comparator.va` is Verilog-A for OpenVAF. One continuous state
holds the preamplifier's output: a tanh limit of the input less the band centre, a
positive-feedback term that makes the hysteresis, and a first-order lag for the delay. The band
centre follows a linear trim law with separate steps for the p and n arrays. Its equations and
parameters are in the Comparator model document (`doc/model.rst`).

The `model` bench fits the model at each corner from short transistor runs of the chain (band
centres at codes 0, +15 and -15, and the delay at 10 mV and at one band of overdrive), runs the
co-simulated `ft_calib` around the fitted model with +8 mV and -8 mV injected, and runs one
transistor calibration at one of these offsets, +8 mV at typical and fast_hot and -8 mV at
slow_cold. It prints `code_error`, and the fitted model's own range, step and hysteresis, which
the project rows `model_range` and `model_hysteresis` hold, so that a circuit slip that moves
the transistors and the fit together is still caught (planted fault `step_diode_five_units`).

`make montecarlo` drives 2000 offsets through the fitted model and the logic at each corner,
drawn from that corner's own 30 draws of the offset bench, and writes the Residual offset over
drawn offsets record (`doc/montecarlo.rst`, `doc/montecarlo.png`). The same record runs the
model at every point of `make sweep` (fast_hot, ss_hot and slow_cold, fitted at each) and lists
each point where its code differs from the transistors'. The model has no start of the bias,
no unit mismatch and no noise, so it shows the logic and the trim law, not those.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdda, vddd, vss | supply | 1.08 V to 1.32 V |
| ipd | in | photodiode current, 10 uA to 35 uA (sense level 100 mV to 350 mV) |
| ibias | in | 2 uA bias reference, sunk by the macro. While `pd` is high it is clamped to vss, so the reference current still flows unless the reference is switched off with `pd` |
| pd | in | power-down, active high. It resets the logic at once, and its release reaches the logic two clock edges later. The logic has no power-on reset, so `pd` must be high while the supplies come up and be released once they have settled |
| clk | in | 1 MHz calibration clock, gated off inside the logic once `done` is high |
| sel[3:0] | in | threshold tap, static |
| out | out | high while the sensed level is above the threshold |
| done | out | calibration finished, `out` valid |

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45
with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, KLayout, OpenVAF, and OpenROAD with the ORFS flow under `$FLOW_HOME`. Every
make target that builds first runs `make setup`, which installs g++ and patch where they are
missing and the Python packages of `requirements.txt` (pytest for the measurement code's tests,
matplotlib and NumPy for the plots of `make demo` and `make sweep`). CI installs from the same
file. Only a `SIGNOFF PASS` verdict is signed off. A `SIGNOFF OPEN` verdict means that every
failing item is on the pending list in `signoff/pending`.

```
make demo    # the whole circuit at typical: one calibration and both decisions, with a PNG
make test    # what CI runs: build, measurement tests, signoff run on each configuration
make crossings   # trim, delay and wake benches at the crossing corners, outside CI
make crossings-mismatch  # range and trim benches with three draws at the crossing corners, outside CI
make sweep       # residual over injected offsets across two steps at fast_hot, ss 95 C and slow_cold, outside CI
make drift-draws # drift row and each draw's own offset drift over ten draws at typical, outside CI
make datasheet   # datasheet tables and trim plot from build/signoff of a finished signoff run
make montecarlo  # 2000 drawn offsets through the fitted model and the logic at each corner, outside CI
make run-times   # simulation and run time of every run of the last signoff run, which CI prints too
```

`make crossings` took 50 minutes with two simulations at 3a0fa52, on earlier circuits. Each
record goes under doc/ and names the commit it ran on. `make datasheet` reads a finished run, so
it simulates nothing. A run made elsewhere is named with `DATASHEET_BUILD=path/to/build/signoff
DATASHEET_COMMIT=commit`.

- `make sweep` (Injected-offset sweep record) ran at e331235 with five simulations at once
  in 45 minutes and about 11,700 s of CPU. Every one of its 63 points (fast_hot, ss_hot and slow_cold, two steps in tenths) is
  under 1.5 mV, at most 0.91 mV.
- `make drift-draws` (Drift over mismatch draws at typical record) ran at 665a9af with two
  simulations in 21 minutes and 2,455 s of CPU. Nine of its ten draws meet 1.5 mV (0.43 mV to
  1.29 mV), and the largest own drift is 0.35 mV. The eighth draw's drift run stopped in its
  operating point, which the pending list holds.
- `make montecarlo` (Residual offset over drawn offsets record) ran at bb2eacb with eight simulations in under a
  minute, on the offset bench's 30 draws at each corner (about 2,000 s of CPU a corner) and the
  model bench's fits at four corners (about 250 s each), made beforehand. The typical draws ran
  before the start logic's wire estimates were added. No draw of its 2000 misses 1.5 mV at any
  corner, and the model's code differs from the transistors' at 6 of the sweep's 63 points, each
  within 0.10 code of the model's rounding boundary.
- The Crossing corners record (3a0fa52) and the record of the trim range, step and hysteresis
  with mismatch at the crossing corners (428a74b, about 96 minutes) were made on earlier
  circuits. The second keeps 21.2 mV of range or more in every draw, but 6 of its 45 step figures
  miss the step rows' limits and its three draws at ss, 1.08 V, -40 C stopped in the solver. On
  the present circuits the trim bench at ss, 1.08 V, -40 C stops in the solver too. The pending
  list holds each of these.

`bash .ci/run` installs what it uses and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the chain and the analog top |
| rtl/ | calibration logic and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration, SDC and run script of the logic |
| model/ | Verilog-A comparator model, compiled by OpenVAF (`make model`) |
| benches/ | ngspice testbenches, the figures of the sign-off rows |
| python/ftmeas/ | measurement code used by the benches |
| tests/ | measurement tests, logic bench, planted faults, cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners and the sweep, which CI does not run |
| layout/ | the core's layout script, the script that draws its picture, and one that prints PCell outlines for the area estimate |
| doc/ | datasheet, model, design review, design notes, generated records of the crossings, the sweep and the 2000 model draws |
