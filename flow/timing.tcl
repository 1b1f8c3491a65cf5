# INPUTS
foreach name {TIMING_ODB TIMING_SPEF TIMING_LIB TIMING_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "timing: $name is not a readable file"
    exit 1
  }
}

# DESIGN
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# SLACK
puts "period_ns = [get_property [get_clocks clk] period]"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# DERATE
# The derate is read back from the cell arcs of one register-to-register path, timed with and
# without it. Wire delays are left out, because with them the whole path read a few parts in
# 10^5 short of the factor.
proc cell_delay {from to side} {
  set ends [find_timing_paths -from $from -to $to -path_delay $side]
  if {[llength $ends] == 0} { error "no path from [get_full_name $from] to [get_full_name $to]" }
  set points [get_property [lindex $ends 0] points]
  set total 0.0
  for {set index 1} {$index < [llength $points]} {incr index} {
    set before [get_property [lindex $points [expr {$index - 1}]] pin]
    set after [get_property [lindex $points $index] pin]
    set before_cell [get_full_name [get_cells -of_objects $before]]
    if {$before_cell ne "" && $before_cell eq [get_full_name [get_cells -of_objects $after]]} {
      set total [expr {$total + [get_property [lindex $points $index] arrival] \
        - [get_property [lindex $points [expr {$index - 1}]] arrival]}]
    }
  }
  if {$total <= 0.0} { error "no cell arc on the path from [get_full_name $from] to [get_full_name $to]" }
  return $total
}

proc register_path {side} {
  set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -path_delay $side -sort_by_slack]
  if {[llength $ends] == 0} { error "no register-to-register path" }
  set points [get_property [lindex $ends 0] points]
  return [list [get_property [lindex $points 0] pin] [get_property [lindex $points end] pin]]
}

lassign [register_path max] late_from late_to
lassign [register_path min] early_from early_to
set late [cell_delay $late_from $late_to max]
set early [cell_delay $early_from $early_to min]
unset_timing_derate
set late_plain [cell_delay $late_from $late_to max]
set early_plain [cell_delay $early_from $early_to min]
puts "derate_late_pct = [format %.3f [expr {100.0 * ($late / $late_plain - 1.0)}]]"
puts "derate_early_pct = [format %.3f [expr {100.0 * (1.0 - $early / $early_plain)}]]"
