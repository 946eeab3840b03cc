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
                Cf                  │   ┌─────────── ft_core ───────────────────┐
                                    └───┤ input switch ── inp ─┐                │
 ibias ── ft_bias ── vbp, vbpc ──┬──────┤                      PMOS pair        │
                                 │  ┌───┤ tap (cal short)      + 1/2/4/8 trims ├── da, db ── ft_out ── out
 sel[3:0] ── ft_dac ── tap ──────┼──┴───┤ inn ─────────────────┘ NMOS loads     │     │
                                 └──────┤ vbp (tail, trim units)  hysteresis ◄──┼─────┘
                                        └───────────────────────────────────────┘
 clk, pd, out ── ft_calib (SystemVerilog, sg13g2_stdcell) ── cal, trim_p[3:0], trim_n[3:0], done
```

All devices are sg13_lv MOS, rppd resistors and cap_cmim capacitors. The circuits are
hand-written SPICE subcircuits in `circuit/`, one block a file. The logic is `rtl/ft_calib.sv`,
co-simulated in ngspice through Verilator.

## Results

RESULTS_TABLE

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| ft_bias | wide-swing NMOS cascode input from `ibias`, PMOS reference diode and cascode bias, power-down switches and clamps | vdda vss ibias pd pdb vbp vbpc |
| ft_dac | 10 uA PMOS cascode source, 21-unit rppd string, 16:1 transmission-gate tree on `sel` | vdda vss vbp vbpc pdb sel0 sel1 sel2 sel3 tap |
| ft_sense | Rsense of six string units, Rf and cap_cmim Cf low-pass | ipd sense vss |
| ft_core | input switch, PMOS pair, NMOS diode and cross-coupled loads, 15 steered trim units a side, one hysteresis unit switched by `dec` through a Schmitt trigger | vdda vss vbp sense tap inn cal calb trim_p0..3 trim_n0..3 dec da db |
| ft_out | cascoded NMOS copies of the loads, PMOS folding mirror, two inverters, power-down clamp | vdda vss pdb da db out |
| ft_chain | bias, DAC, core and output stage, `out` fed back to `dec` | vdda vss ibias pd pdb sel0..3 sense inn cal calb trim_p0..3 trim_n0..3 out tap |
| fieldtrim_analog | the chain and the sense filter, `inn` joined to `tap` | vdda vss ipd ibias pd pdb sel0..3 cal calb trim_p0..3 trim_n0..3 out |
| ft_calib | calibration state machine, 2-flop synchroniser, clock enable after `done` | clk pd cmp cal trim_p[3:0] trim_n[3:0] done code[4:0] |

The hysteresis is made by one extra unit current of the trim array, placed beside the inn device
and enabled while `out` is high. Its band is one trim step by construction, from the trip point
down to one step below it. The cross-coupled loads stay at two thirds of the diodes and only add
gain. The calibration's rounded mean of the two flip codes then lands within half a step of the
band centre.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdda, vddd, vss | supply | 1.08 V to 1.32 V |
| ipd | in | photodiode current, 10 uA to 35 uA (sense level 100 mV to 350 mV) |
| ibias | in | 2 uA bias reference, sunk by the macro |
| pd | in | power-down, active high, also the logic's asynchronous reset |
| clk | in | 1 MHz calibration clock, not needed once `done` is high |
| sel[3:0] | in | threshold tap, static |
| out | out | high while the sensed level is above the threshold |
| done | out | calibration finished, `out` valid |

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45
with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator, Icarus Verilog and Yosys. Python 3 with
pytest runs the measurement code's tests. Only a `SIGNOFF PASS` verdict is signed off. A
`SIGNOFF OPEN` verdict means that every failing item is on the pending list in `signoff/pending`.

```
make demo    # the whole circuit at typical: one calibration and both decisions, with a PNG
make test    # what CI runs: build, measurement tests, signoff run on each configuration
```

`bash .ci/run` installs what it uses and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the chain and the analog top |
| rtl/ | calibration logic and its co-simulation wrapper |
| benches/ | ngspice testbenches, the figures of the sign-off rows |
| python/ftmeas/ | measurement code used by the benches |
| tests/ | measurement tests, logic bench, planted faults, cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
