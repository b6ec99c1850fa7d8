# Euplo intercept figures
source [file join [file dirname [info script]] law.tcl]

# Read a sweep, filled onto the grid of N points a decade when -grid is given
proc law_points {file cols grid} {
    lassign [law::sweep $file {*}$cols] Iin Iout
    if {$grid ne ""} {
        lassign [law::fill $Iin $Iout $grid] Iin Iout
    }
    list $Iin $Iout
}

if {[catch {
    set usage "intercept.tcl ?-grid N? ?-code C? ?-precal FILE? FILE ?xcol ycol?"
    array set opt {-grid "" -code "" -precal ""}
    while {[llength $argv] && [string match -* [lindex $argv 0]]} {
        set argv [lassign $argv key value]
        law::usage $usage [expr {[info exists opt($key)] && $value ne ""}]
        set opt($key) $value
    }
    law::usage $usage [expr {[llength $argv] in {1 3}}]
    set cols [lrange $argv 1 2]

    # after calibration: zero crossing of the fitted line and the residual at 50 nA
    lassign [law_points [lindex $argv 0] $cols $opt(-grid)] Iin Iout
    lassign [law::fit $Iin $Iout] slope Iz
    set Iout50 [law::at_log $Iin $Iout 50e-9]
    set figures [list err_db [law::intercept_db $Iz] slope_nA [expr {$slope/1e-9}] \
        residual_db [expr {-[law::e 50e-9 $Iout50]}]]
    set note [format "%d points, zero crossing Iz = %.5g A, Iout(50 nA) = %.5g A" [llength $Iin] $Iz $Iout50]

    # the residual in LSB of the trim at that code: Ib2 = 3 nA + code * 62.5 pA
    if {$opt(-code) ne ""} {
        set code [law::number $opt(-code) "-code: "]
        if {$code < 0 || $code > 63 || $code != round($code)} { error "-code must be a code 0 to 63: $opt(-code)" }
        set ib2 [expr {3e-9 + $code * 62.5e-12}]
        set lsb_db [expr {10 * log10(($ib2 + 62.5e-12) / $ib2)}]
        lappend figures residual_lsb [expr {[lindex $figures 5] / $lsb_db}]
    }

    # before calibration, from its own sweep
    if {$opt(-precal) ne ""} {
        lassign [law_points $opt(-precal) $cols $opt(-grid)] Iin Iout
        lassign [law::fit $Iin $Iout] slope Iz
        lappend figures precal_db [law::intercept_db $Iz]
        append note [format "; before calibration Iz = %.5g A" $Iz]
    }

    law::note $note
    law::put {*}$figures
} msg]} { law::fail $msg }
