# Euplo slope drift figure
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage "slope_tc.tcl FILE27 FILE0 FILE70 ?xcol ycol?" [expr {$argc in {3 5}}]
    foreach file [lrange $argv 0 2] T {27 0 70} {
        lassign [law::fit {*}[law::sweep $file {*}[lrange $argv 3 4]]] S($T)
    }
    law::note [format "slopes %.4f, %.4f, %.4f nA/decade at 0, 27, 70 C" \
        [expr {$S(0)/1e-9}] [expr {$S(27)/1e-9}] [expr {$S(70)/1e-9}]]
    law::put drift_pct [expr {100*($S(0)-$S(27))/$S(27)}] \
        drift_pct [expr {100*($S(70)-$S(27))/$S(27)}] \
        slope0_nA [expr {$S(0)/1e-9}] slope27_nA [expr {$S(27)/1e-9}] slope70_nA [expr {$S(70)/1e-9}]
} msg]} { law::fail $msg }
