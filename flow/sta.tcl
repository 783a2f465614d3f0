# Sequencer timing at one corner

# Load the routed netlist and its parasitics
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(EXPORT_DIR)/rdo_seq.v
link_design rdo_seq
read_spef $::env(EXPORT_DIR)/rdo_seq.spef

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# Stop on unconstrained or unclocked logic
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked logic"
}
if {[llength [find_timing_paths -unconstrained -path_delay max -group_path_count 1]] == 0} {
  error "no timing path found"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

# Worst slack of each kind
puts "result setup_slack_ns [format %.4f [worst_slack -max]]"
puts "result hold_slack_ns [format %.4f [worst_slack -min]]"

# Measure the derate on the worst register path
# The derate is taken back off and the same path timed again, so the figure shows what the timer applied.
proc register_arrival {delay} {
  set registers [all_registers -clock_pins]
  set ends [find_timing_paths -from $registers -to [all_registers -data_pins] -path_delay $delay]
  if {[llength $ends] == 0} {
    error "no register path for $delay"
  }
  set path_end [lindex $ends 0]
  set points [get_property $path_end points]
  return [list [get_full_name [get_property $path_end startpoint]] \
            [get_full_name [get_property $path_end endpoint]] \
            [get_property [lindex $points end] arrival]]
}

proc same_path_arrival {delay from to} {
  set ends [find_timing_paths -from [get_pins $from] -to [get_pins $to] -path_delay $delay]
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

lassign [register_arrival max] late_from late_to late_derated
lassign [register_arrival min] early_from early_to early_derated
unset_timing_derate
set late_plain [same_path_arrival max $late_from $late_to]
set early_plain [same_path_arrival min $early_from $early_to]
puts "derate: late path $late_from -> $late_to, $late_plain ns becomes $late_derated ns"
puts "derate: early path $early_from -> $early_to, $early_plain ns becomes $early_derated ns"
puts "result late_derate_pct [format %.3f [expr {100.0 * ($late_derated / $late_plain - 1.0)}]]"
puts "result early_derate_pct [format %.3f [expr {100.0 * (1.0 - $early_derated / $early_plain)}]]"
