# Euplo intercept from fewer sweep points against the full sweep
#
# Each FOLDER holds an intercept run taken at every 1 dB (precal.dat and final.dat, Iin and Iout in
# columns XCOL and YCOL). The zero
# crossing is fitted once on every point, and once on every STEP-th point filled back onto the
# 1 dB grid by the spline, as benches/intercept.sp reads it; the two go to stderr side by side,
# and the largest difference is the figure.
source [file join [file dirname [info script]] law.tcl]

# Intercept error of a sweep, from every STEP-th point filled onto the 1 dB grid when STEP > 1
proc intercept_of {Iin Iout step} {
    if {$step > 1} {
        if {([llength $Iin] - 1) % $step} { error "[llength $Iin] points are no whole number of steps of $step" }
        set xs {}
        set ys {}
        for {set i 0} {$i < [llength $Iin]} {incr i $step} {
            lappend xs [lindex $Iin $i]
            lappend ys [lindex $Iout $i]
        }
        lassign [law::fill $xs $ys 10] Iin Iout
    }
    lassign [law::fit $Iin $Iout] slope Iz
    law::intercept_db $Iz
}

if {[catch {
    law::usage "points.tcl STEP XCOL YCOL FOLDER ..." [expr {$argc >= 4}]
    lassign $argv step xcol ycol
    if {![string is integer -strict $step] || $step < 2} { error "STEP must be an integer of 2 or more: '$step'" }
    set worst 0.0
    set rows {}
    foreach folder [lrange $argv 3 end] {
        set row [list [file tail $folder]]
        foreach file {precal.dat final.dat} {
            lassign [law::sweep [file join $folder $file] $xcol $ycol] Iin Iout
            if {[llength $Iin] != 31} { error "$folder/$file has [llength $Iin] points, not the 31 of a 1 dB sweep" }
            set full [intercept_of $Iin $Iout 1]
            set fewer [intercept_of $Iin $Iout $step]
            lappend row $full $fewer
            if {abs($fewer - $full) > abs($worst)} { set worst [expr {$fewer - $full}] }
        }
        lappend rows $row
    }
    law::note [format "%-24s %11s %11s %11s %11s" run precal_1dB "precal_$step" final_1dB "final_$step"]
    foreach row $rows {
        law::note [format "%-24s %+11.5f %+11.5f %+11.5f %+11.5f" {*}$row]
    }
    law::put worst_diff_db $worst
} msg]} { law::fail $msg }
