# One Liberty corner of the routed logic. Each figure goes out as "figure NAME VALUE" in ns, um2 or W.
set results $::env(DLL_RESULTS)
read_liberty $::env(DLL_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(DLL_SDC)

proc figure {name value} {
  puts [format "figure %s %.6g" $name $value]
}

# SLACK
# Setup and hold over every path group, recovery and removal included
figure setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
figure hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]
figure clock_latency [mean_clock_arrival clk_logic]

proc worst_slack {side args} {
  set slacks {}
  foreach path [find_timing_paths {*}$args -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
    lappend slacks [get_property $path slack]
  }
  if {![llength $slacks]} { error "no $side path $args" }
  return [tcl::mathfunc::min {*}$slacks]
}

# Retimed detector against the tree (R18) and codes in the latch window (S5)
set retime_inputs [get_ports {pd_early pd_late}]
figure retime_setup_slack [worst_slack max -from $retime_inputs]
figure retime_hold_slack [worst_slack min -from $retime_inputs]
figure line_setup_slack [worst_slack max -to $line_outputs]
figure line_hold_slack [worst_slack min -to $line_outputs]

# CODES AT THE LATCHES
# Arrival at the line's ports less clk_logic's source latency, the latest and the earliest bit
set latency [dict get $dll_figures logic_clock]
foreach {side name} {max latest min earliest} {
  set arrivals {}
  foreach path [find_timing_paths -to $line_outputs -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
    lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
  }
  if {[llength $arrivals] != [llength $line_outputs]} {
    error "[llength $arrivals] paths to [llength $line_outputs] line outputs"
  }
  set pick [expr {$side eq "max" ? "max" : "min"}]
  figure code_output_$name [expr {[tcl::mathfunc::$pick {*}$arrivals] - $latency}]
}

# SIZE AND POWER
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
figure cells $cells
report_design_area
# OpenSTA's default activity, then the clock alone with every input quiet
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
figure power $total
set_power_activity -input -activity 0.0
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
figure power_quiet $total
