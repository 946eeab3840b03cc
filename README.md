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
