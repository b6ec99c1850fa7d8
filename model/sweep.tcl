# Euplo conformity sweep on the model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure law.tcl]
set who sweep
source [file join $root model decks.tcl]

if {$argc != 1} { stop "usage: tclsh model/sweep.tcl RUN" }
set dir [file normalize [lindex $argv 0]]
foreach file {card.spice euplo.osdi conditions.txt} {
    if {![file exists $dir/$file]} { stop "$dir has no $file" }
}
set conditions [read_file $dir/conditions.txt]
foreach name {corner vdd temp} {
    if {![regexp -line "^$name = (\\S+)\$" $conditions -> $name]} { stop "$dir/conditions.txt has no $name" }
}

set text [join [list "* Euplo conformity sweep on the model" ".param vdd=$vdd" ".temp $temp" \
    [fixture_model] ".include $dir/card.spice" $source_lines] \n]
append text ".control\npre_osdi $dir/euplo.osdi\nset num_threads=1\nset wr_singlescale\nset wr_vecnames
* trim search with cal high at 10 nA
[search_lines]* 1 nA to 30 uA, 50 points a decade, cal low
alter vcal dc = 0
alter vcen dc = 0
[code_lines {$code}]dc vsw -10 34.8 0.2
wrdata $dir/sweep.dat i(vpdm) i(vadc)
.endc"
set log [simulate sweep $text]
set code [expr {int([value $log code])}]
if {[catch {law::sweep $dir/sweep.dat 1 2} sweep]} { stop $sweep }
lassign $sweep Iin Iout
if {[llength $Iin] != 225} { stop "the sweep gave [llength $Iin] points, not 225" }

# e(Iin) by decade, and the worst over the specification's range
set errors [law::errors $Iin $Iout]
puts "corner $corner, vdd $vdd V, $temp C: model card [file join [lindex $argv 0] card.spice]"
puts "trim code $code"
puts [format "%-18s %8s %14s %14s" "decade" "points" "least e (dB)" "greatest e (dB)"]
foreach {from to label} {1e-9 1e-8 "1 nA to 10 nA" 1e-8 1e-7 "10 nA to 100 nA" 1e-7 1e-6 "100 nA to 1 uA"
        1e-6 1e-5 "1 uA to 10 uA" 1e-5 3.1e-5 "10 uA to 30 uA"} {
    set part [lmap x $Iin e $errors { if {$x >= 0.999 * $from && $x <= 1.001 * $to} { set e } else continue }]
    lassign [law::worst $part] greatest least
    puts [format "%-18s %8d %+14.4f %+14.4f" $label [llength $part] $least $greatest]
}
set inside {}
foreach x $Iin e $errors {
    if {$x >= 0.999e-8 && $x <= 1.001e-5} { lappend inside $x $e }
}
set top {0 -Inf}
set bottom {0 Inf}
foreach {x e} $inside {
    if {$e > [lindex $top 1]} { set top [list $x $e] }
    if {$e < [lindex $bottom 1]} { set bottom [list $x $e] }
}
puts [format "worst over 10 nA to 10 uA: %+.4f dB at %.3g A, %+.4f dB at %.3g A" \
    [lindex $top 1] [lindex $top 0] [lindex $bottom 1] [lindex $bottom 0]]
law::put err_db [lindex $top 1] err_db [lindex $bottom 1]
