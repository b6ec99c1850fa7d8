# Euplo test runner

# run every tests/*.test; exit non-zero on any failure
set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set files [lsort [glob -nocomplain -directory $dir *.test]]
if {[llength $files] == 0} {
    puts "no test files in $dir"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    # run each file in its own tclsh and relay its output as it comes
    set chan [open |[list [info nameofexecutable] $file 2>@1] r]
    set counts {}
    while {[gets $chan line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> p s f]} {
            set counts [list $p $s $f]
        }
    }
    set crashed [catch {close $chan}]
    # count a file that stops early, and each skipped test, as failing
    if {[llength $counts] != 3} {
        puts "$name: no test summary, counted as 1 failed"
        incr failed
        continue
    }
    lassign $counts p s f
    if {$s > 0} { puts "$name: $s skipped, counted as failed" }
    if {$crashed} { puts "$name: tclsh exited non-zero, counted as 1 failed" }
    incr passed $p
    incr failed [expr {$f + $s + $crashed}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
