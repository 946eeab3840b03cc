[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 95
res = "bcs"
cap = "bcs"

[[spec]]
name = "function"
unit = "pass"
min = 1

[[spec]]
name = "trim_range_plus"
unit = "mV"
min = 20

[[spec]]
name = "range_plus_mismatch"
unit = "mV"
min = 20

[[spec]]
name = "step_min"
unit = "mV"
min = 1.4

[[spec]]
name = "hysteresis"
unit = "steps"
min = 0.8
max = 1.2

[[spec]]
name = "kick"
unit = "flips"
max = 0

[[spec]]
name = "drift"
unit = "mV"
max = 1.5

[[spec]]
name = "pretrim_offset_sigma"
unit = "mV"

[[spec]]
name = "residual_offset_typical"
corners = ["typical"]
stretch = true
unit = "mV"
max = 0.75

[[spec]]
name = "inject_minus8"
unit = "mV"
max = 1.5

[[spec]]
name = "decision_step"
unit = "ns"
max = 800

[[spec]]
name = "sense_tau_bare"
unit = "us"

[[spec]]
name = "powerdown_current"
unit = "nA"
max = 200
