include = "signoff/limits.toml"
name = "case"

[[spec]]
name = "wake_time"
unit = "us"
max = 60

[[spec]]
name = "trim_range_minus"
unit = "mV"
min = 20

[[spec]]
name = "range_minus_mismatch"
unit = "mV"
min = 20

[[spec]]
name = "step_max"
unit = "mV"
max = 2.0

[[spec]]
name = "hysteresis_mismatch"
unit = "steps"
min = 0.8
max = 1.2

[[spec]]
name = "step_ratio"
unit = "ratio"
min = 0.97
max = 1.03

[[spec]]
name = "drift_mismatch"
unit = "mV"
max = 1.5

[[spec]]
name = "residual_offset"
unit = "mV"
max = 1.5

[[spec]]
name = "inject_plus8"
unit = "mV"
max = 1.5

[[spec]]
name = "delay"
unit = "ns"
max = 300

[[spec]]
name = "sense_tau"
unit = "us"

[[spec]]
name = "supply_current"
unit = "uA"
max = 60

[[spec]]
name = "logic_leakage"
unit = "nW"
