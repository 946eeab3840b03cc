set results $::env(RESULTS_DIR)
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# LIBERTY
define_corners {*}[dict keys $liberty]
dict for {corner file} $liberty {
  read_liberty -corner $corner $library/$file
}

# DESIGN
read_db $results/6_final.odb
read_sdc $::env(FIELDTRIM_ROOT)/flow/ft_logic.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# CONSTRAINTS
puts "check_setup"
check_setup -verbose
puts "check_setup end"

# TIMING AND POWER
dict for {corner file} $liberty {
  set scene [sta::find_scene $corner]
  puts "corner $corner liberty $file"
  report_checks -path_delay max -scenes $corner -format slack_only
  report_checks -path_delay min -scenes $corner -format slack_only
  puts [format "setup_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts [format "hold_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {slew cap}
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {slew cap}
  report_checks -path_delay min -scenes $corner -path_group asynchronous
  report_power -scene $corner -digits 4
}

# ELECTRICAL
puts "electrical checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical checks end"

# ANTENNA
puts "antenna_violations [check_antennas]"
