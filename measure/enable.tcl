# Euplo enable delay: the logic's codes after a supply ramp, draw by draw
#
#   tclsh measure/enable.tcl DIR
#
# DIR is make enable's folder: DIR/BENCH/draws/spec/BENCH/ff_hot_sample_N/command.log for the calsim
# benches with en 160, 100 and 60 us after vdd at 90 % (calsim_160, calsim_100, calsim_60) and
# DIR/intercept/spec/values.csv for the intercept bench over the same seeds. Writes one line a draw
# to stderr; prints how many draws' trim search gives the intercept bench's code (same_codes), and
# for each late enable how many draws end more than 1 LSB off the search's code (off_160, ...) and
# the largest offset (worst_160_lsb, ...).
# A missing run or value stops it with exit 1.

set benches {calsim_160 160 calsim_100 100 calsim_60 60}

# "name = number" from a command log
proc value {file name} {
    if {![file exists $file]} { error "no run log $file" }
    set text [read [set in [open $file]]]
    close $in
    if {![regexp -line "^$name = (\\S+)$" $text -> number] || ![string is double -strict $number]} {
        error "no value of $name in $file"
    }
    return $number
}

if {[catch {
    if {$argc != 1} { error "usage: tclsh measure/enable.tcl DIR" }
    set dir [lindex $argv 0]
    set csv [file join $dir intercept spec values.csv]
    if {![file exists $csv]} { error "no intercept values in $csv" }
    set codes {}
    foreach line [split [read [set in [open $csv]]] \n] {
        if {[regexp {^intercept_code,ff_hot sample (\d+),([0-9.]+),} $line -> draw code]} {
            dict set codes $draw [expr {int($code)}]
        }
    }
    close $in
    if {[dict size $codes] != 30} { error "[dict size $codes] intercept codes in $csv, not 30" }

    set table [list "# draw  intercept_code  search_code  late_160  late_100  late_60  with_vdd"]
    set off {}
    set worst {}
    set same 0
    for {set draw 1} {$draw <= 30} {incr draw} {
        set row {}
        foreach {bench late} $benches {
            set log [file join $dir $bench draws spec $bench ff_hot_sample_$draw command.log]
            set search [expr {int([value $log search_code])}]
            if {$bench eq "calsim_160"} {
                set first $search
                set vdd [expr {int([value $log code_ramp_with_vdd])}]
            } elseif {$search != $first} {
                error "draw $draw: $bench's trim search gives $search, calsim_160's $first"
            }
            set code [expr {int([value $log code_ramp_late])}]
            lappend row $code
            if {abs($code - $search) > 1} { dict lappend off $late $draw }
            if {![dict exists $worst $late] || abs($code - $search) > abs([dict get $worst $late])} {
                dict set worst $late [expr {$code - $search}]
            }
        }
        if {$first == [dict get $codes $draw]} { incr same }
        lappend table [format "%6d  %14d  %11d  %8d  %8d  %7d  %8d" $draw [dict get $codes $draw] $first {*}$row $vdd]
    }
    puts stderr [join $table \n]
    puts "same_codes = $same"
    foreach {bench late} $benches {
        set list [expr {[dict exists $off $late] ? [dict get $off $late] : {}}]
        if {[llength $list]} { puts stderr "# en $late us after vdd at 90 %, more than 1 LSB off: draws [join $list {, }]" }
        puts "off_$late = [llength $list]"
        puts "worst_${late}_lsb = [dict get $worst $late]"
    }
} message]} {
    puts stderr "enable: $message"
    exit 1
}
