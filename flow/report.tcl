# euplo_cal flow figures

package require json

if { [llength $argv] != 1 } {
  puts stderr "usage: tclsh flow/report.tcl WORK"
  exit 2
}
set work [file normalize [lindex $argv 0]]
set root [file normalize [file join [file dirname [info script]] ..]]
set results $work/results/sky130hd/euplo_cal/base
set reports $work/reports/sky130hd/euplo_cal/base
set logs $work/logs/sky130hd/euplo_cal/base
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}
set typical tt_025C_1v80

proc fail { message } {
  puts stderr "flow: $message"
  exit 1
}

proc slurp { path } {
  if { ![file readable $path] } {
    fail "missing report $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# check that the flow's corners are the ones timed here
set config [slurp $root/flow/config.mk]
foreach {corner lib} $corners {
  set key [string toupper $corner]_LIB_FILES
  if { ![regexp -line "^export $key\\s*=.*__${lib}\\.lib\\s*$" $config] } {
    fail "flow/config.mk gives $key another Liberty than $lib"
  }
}

# count the router's DRC violations in its final report
set route_drc [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
set route_log [slurp $logs/5_2_route.log]
set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $route_log]
if { [llength $counts] == 0 } {
  fail "no violation count in 5_2_route.log"
}
set route_metric [dict get [json::json2dict [slurp $logs/5_2_route.json]] detailedroute__route__drc_errors]
if { $route_drc != [lindex $counts end] || $route_drc != $route_metric } {
  fail "5_route_drc.rpt lists $route_drc violations, the log [lindex $counts end], the metrics $route_metric"
}
puts "flow: router DRC violations $route_drc"

# count the final antenna check's violating nets
slurp $reports/drt_antennas.log
set antenna_counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations} $route_log]
if { [llength $antenna_counts] == 0 } {
  fail "no antenna count in 5_2_route.log"
}
set antenna [lindex $antenna_counts end]
puts "flow: antenna violations $antenna"

# count the items of the platform's KLayout DRC on the final GDS
set lyrdb [slurp $reports/6_drc.lyrdb]
if { ![string match "*</report-database>*" $lyrdb] } {
  fail "6_drc.lyrdb is cut short"
}
set klayout_drc [regexp -all {<item>} $lyrdb]
puts "flow: KLayout DRC violations $klayout_drc"

# read the die from the final DEF
set def [slurp $results/6_final.def]
if { ![regexp -line {^UNITS DISTANCE MICRONS (\d+)} $def -> dbu]
     || ![regexp -line {^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $def -> x0 y0 x1 y1] } {
  fail "no UNITS or DIEAREA in 6_final.def"
}
set die_width [expr {double($x1 - $x0) / $dbu}]
set die_height [expr {double($y1 - $y0) / $dbu}]

# time each corner in its own OpenSTA session
file mkdir $work/sta
set figures [dict create]
foreach {corner lib} [concat $corners [list typical $typical]] {
  puts "flow: OpenSTA at $corner ($lib) with the 5% derate and the routed parasitics"
  set env(FLOW_LIB) $lib_dir/sky130_fd_sc_hd__$lib.lib
  set env(FLOW_RESULTS) $results
  set env(FLOW_SDC) $root/flow/constraint.sdc
  set env(FLOW_CORNER) $corner
  set env(FLOW_REPORTS) $work/sta
  if { [catch { exec sta -no_splash -exit $root/flow/sta.tcl 2>@1 } output] } {
    puts $output
    fail "OpenSTA failed at $corner"
  }
  set channel [open $work/sta/$corner.log w]
  puts $channel $output
  close $channel
  foreach {- name value} [regexp -all -inline -line {^(\w+\.\w+) = (\S+)$} $output] {
    if { ![string is double -strict $value] } {
      fail "unparsed figure $name = $value"
    }
    dict set figures $name $value
  }
  foreach name {setup_slack_ns hold_slack_ns leakage_nw cells cell_area_um2 period_ns drv_lines done} {
    if { ![dict exists $figures $corner.$name] } {
      puts $output
      fail "OpenSTA printed no $name at $corner"
    }
  }
  puts "flow: $corner setup [dict get $figures $corner.setup_slack_ns] ns, hold [dict get $figures $corner.hold_slack_ns] ns"
}

# print the figures
proc figure { name value } {
  puts "$name = $value"
}
proc worst { figures name } {
  set values {}
  foreach corner {slow fast} {
    lappend values [dict get $figures $corner.$name]
  }
  return [tcl::mathfunc::min {*}$values]
}
figure violations [expr {$route_drc + $antenna + $klayout_drc}]
figure route_drc $route_drc
figure antenna $antenna
figure klayout_drc $klayout_drc
figure setup_slack_ns [worst $figures setup_slack_ns]
figure hold_slack_ns [worst $figures hold_slack_ns]
foreach corner {slow fast} {
  figure setup_slack_${corner}_ns [dict get $figures $corner.setup_slack_ns]
  figure hold_slack_${corner}_ns [dict get $figures $corner.hold_slack_ns]
  figure leakage_${corner}_nw [dict get $figures $corner.leakage_nw]
}
figure leakage_nw [tcl::mathfunc::max [dict get $figures slow.leakage_nw] [dict get $figures fast.leakage_nw]]
figure leakage_typical_nw [dict get $figures typical.leakage_nw]
figure drv_violations [expr {[dict get $figures slow.drv_lines] + [dict get $figures fast.drv_lines]}]
figure cells [dict get $figures slow.cells]
figure cell_area_um2 [dict get $figures slow.cell_area_um2]
figure area_um2 [format %.2f [expr {$die_width * $die_height}]]
figure die_width_um [format %.3f $die_width]
figure die_height_um [format %.3f $die_height]
figure clock_mhz [format %.4f [expr {1000.0 / [dict get $figures slow.period_ns]}]]
