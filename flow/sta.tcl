# euplo_cal timing at one corner

# load the routed design at this corner alone
read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_RESULTS)/6_final.v
link_design euplo_cal
read_spef $env(FLOW_RESULTS)/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# fail on unconstrained or unclocked endpoints
with_output_to_variable setup_issues { check_setup -verbose }
if { [string trim $setup_issues] ne "" } {
  puts $setup_issues
  error "check_setup is not clean"
}

# fail on a connected net without parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin_name [string trim $line]
  if { $pin_name eq "" || [string match "Found *" $pin_name] } {
    continue
  }
  set pin [get_pins -quiet $pin_name]
  if { [llength $pin] == 0 } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net ne "NULL" && [llength $net] > 0 } {
    puts "no parasitics on $pin_name"
    incr unannotated
  }
}
if { ![regexp {Found 0 partially unannotated drivers} $annotation] || $unannotated > 0 } {
  puts $annotation
  error "routed nets without parasitics"
}

# write the worst paths and the rule checks
set corner $env(FLOW_CORNER)
set report_file $env(FLOW_REPORTS)/$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $report_file
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report_file
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report_file
report_power >> $report_file

# print the figures
set setup [worst_slack -max]
set hold [worst_slack -min]
if { ![string is double -strict $setup] || ![string is double -strict $hold]
     || abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path at $corner (setup $setup, hold $hold)"
}
puts [format "$corner.setup_slack_ns = %.4f" $setup]
puts [format "$corner.hold_slack_ns = %.4f" $hold]

with_output_to_variable slew_violations { report_check_types -max_slew -max_capacitance -max_fanout -violators }
puts "$corner.drv_lines = [llength [regexp -all -inline {VIOLATED} $slew_violations]]"

with_output_to_variable power { report_power }
if { ![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $power -> internal switching leakage total] } {
  error "no total in report_power"
}
puts [format "$corner.leakage_nw = %.4f" [expr {$leakage * 1e9}]]

set cells [get_cells *]
set area 0.0
foreach cell $cells {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "$corner.cells = [llength $cells]"
puts [format "$corner.cell_area_um2 = %.2f" $area]
puts [format "$corner.period_ns = %.4f" [get_property [get_clocks clk] period]]
puts "$corner.done = 1"
