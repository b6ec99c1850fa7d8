# Euplo intercept figures
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage "intercept.tcl FILE ?xcol ycol?" [expr {$argc in {1 3}}]
    lassign [law::sweep {*}$argv] Iin Iout
    lassign [law::fit $Iin $Iout] slope Iz
    set Iout50 [law::at_log $Iin $Iout 50e-9]
    law::note [format "%d points, zero crossing Iz = %.5g A, Iout(50 nA) = %.5g A" [llength $Iin] $Iz $Iout50]
    law::put err_db [law::intercept_db $Iz] slope_nA [expr {$slope/1e-9}] \
        residual_db [expr {-[law::e 50e-9 $Iout50]}]
} msg]} { law::fail $msg }
