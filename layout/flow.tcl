# Euplo core layout flow
# Usage: tclsh layout/flow.tcl [draw]; draw stops before the checks

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk
set magic [list magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc]
set deck $pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
set out [file normalize build/layout]
set cell euplo_core
set schematic build/xschem/$cell.spice
set failed 0

proc fail {message} {
    flush stdout
    puts stderr "core-layout: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} { fail "$path was not written" }
}

proc slurp {path} {
    need $path
    set f [open $path]
    set text [read $f]
    close $f
    return [string trim $text]
}

# Run one tool with its log in the build folder; return the seconds it took.
proc run {name args} {
    set start [clock milliseconds]
    if {[catch {exec {*}$args < /dev/null >& $::out/$name.log}]} {
        fail "$name failed, see $::out/$name.log"
    }
    return [format "%.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Check the tools and the schematic
foreach tool {magic netgen klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
need $schematic
file delete -force $out
file mkdir $out

# Draw
set time [run draw {*}$magic layout/euplo_core.tcl]
need $out/$cell.mag
need $out/$cell.gds
if {![regexp -line {^euplo_core: (.*)$} [slurp $out/draw.log] -> size]} { fail "the drawing script stopped, see $out/draw.log" }
puts "layout: $size ($time)"
foreach line [split [slurp $out/draw.log] \n] {
    if {[string match "matched *" $line]} { puts "  $line" }
}
# stop here when only the drawing is asked for
if {$argv eq "draw"} exit

# DRC in Magic, and the parasitic and LVS netlists
set time [run magic {*}$magic layout/check.tcl]
set drc [slurp $out/magic_drc.txt]
puts "magic drc: $drc ($time)"
if {![string match "0 errors*" $drc]} { incr failed }

# DRC with the kit's KLayout deck, on one thread
set time [run klayout klayout -b -r $deck -rd input=$out/$cell.gds -rd top_cell=$cell \
    -rd report=$out/klayout_drc.lyrdb -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1]
set errors [regexp -all {<item>} [slurp $out/klayout_drc.lyrdb]]
puts "klayout drc: $errors errors ($time)"
if {$errors > 0} { incr failed }

# LVS against the schematic
set time [run netgen netgen -batch lvs "$out/$cell.lvs.spice $cell" "$out/$cell.schematic.spice $cell" \
    layout/lvs_setup.tcl $out/lvs.report]
set log [slurp $out/netgen.log]
regexp {Circuit 1 contains (\d+) devices} $log -> devices
regexp {Circuit 1 contains (\d+) nets} $log -> nets
if {[regexp {Circuits match (uniquely|correctly)\.} $log]
        && ![regexp {Property errors were found|failed pin matching} $log]} {
    puts "lvs: match, $devices devices, $nets nets ($time)"
} else {
    # name the device classes whose counts differ
    set counts {}
    foreach {all circuit body} [regexp -all -inline {Contents of circuit (\d):(.*?)Circuit contains} $log] {
        foreach {all class n} [regexp -all -inline {Class: (\S+)\s+instances:\s+(\d+)} $body] {
            dict set counts $class $circuit $n
        }
    }
    set differ {}
    dict for {class n} $counts {
        set drawn [expr {[dict exists $n 1] ? [dict get $n 1] : 0}]
        set wanted [expr {[dict exists $n 2] ? [dict get $n 2] : 0}]
        if {$drawn != $wanted} { lappend differ "$class $drawn drawn, $wanted in the schematic" }
    }
    # and the devices whose sizes differ
    foreach {all device property} [regexp -all -inline -line {vs\. \S+?:(\S+):\n (\w+ circuit1: .*)$} [slurp $out/lvs.report]] {
        lappend differ "$device [regsub -all {\s+} $property { }]"
    }
    puts "lvs: MISMATCH[expr {$differ eq {} ? "" : " ([join [lrange $differ 0 3] {; }])"}], see $out/lvs.report ($time)"
    incr failed
}

puts "pex: [slurp $out/pex.txt]"
if {$failed} { fail "$failed checks failed" }
