# halsh_ctrl slack at one corner

read_db $::env(HALSH_RESULTS)/6_final.odb
read_liberty $::env(HALSH_LIBERTY)
read_sdc $::env(HALSH_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HALSH_RESULTS)/6_final.spef

# list unconstrained or unclocked points between two markers
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# worst paths, for the log
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Print slack in ns; OpenSTA returns seconds.
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# area and cell count, fillers left out
set block [ord::get_db_block]
set micron [[$block getDb] getDbuPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] != "CORE_SPACER" } { incr cells }
}
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts "cell_count = $cells"
