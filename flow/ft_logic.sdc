# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# The benches drive clk, pd and cmp through sg13g2_buf_1.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk pd cmp}]

# LOADS
# Gate charge of the analog devices on each pin from 0 V to 1.2 V at typical, plus 0.173 fF/um
# of routed wire: 200 um into the core or the bias, 400 um for pdb, which reaches four blocks.
set_load 0.038 [get_ports {cal calb}]
set_load 0.036 [get_ports {trim_p[*] trim_n[*]}]
set_load 0.037 [get_ports pd_bias]
set_load 0.080 [get_ports pdb]
# done and code leave the macro: 100 um of wire and a receiving gate.
set_load 0.020 [get_ports {done code[*]}]

# OUTPUTS
# The analog pins are static between clock edges. A new code must reach the core within 100 ns of
# the edge, so the comparator keeps 900 ns of the period for its decision.
set_output_delay -max 900 -clock clk [get_ports {cal calb trim_p[*] trim_n[*] done code[*]}]
set_output_delay -min 0 -clock clk [get_ports {cal calb trim_p[*] trim_n[*] done code[*]}]

# ASYNCHRONOUS INPUTS
# cmp enters through a two-flop synchroniser. pd resets every flop at once, and its release
# reaches the clock gate through another, so no gated edge comes near the release at the flops.
# Both keep a 10 ns bound on the wire and gates, and no hold check.
set_input_delay 0 -clock clk [get_ports {pd cmp}]
set_output_delay 0 -clock clk [get_ports {pd_bias pdb}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {pd cmp}]
set_false_path -hold -from [get_ports {pd cmp}]
