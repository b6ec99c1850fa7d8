# Euplo conformity figure
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage "conformity.tcl FILE ?xcol ycol?" [expr {$argc in {1 3}}]
    lassign [law::sweep {*}$argv] Iin Iout
    lassign [law::fit $Iin $Iout] slope Iz
    set e [law::errors $Iin $Iout]
    lassign [law::worst $e] emax emin
    # take e at the largest Iin, wherever the sweep puts it
    set top [lsearch -exact -real $Iin [tcl::mathfunc::max {*}$Iin]]
    law::note [format "%d points, Iin %.4g to %.4g A, e10u_db at %.4g A" \
        [llength $Iin] [lindex $Iin 0] [lindex $Iin end] [lindex $Iin $top]]
    law::put err_db $emax err_db $emin slope_nA [expr {$slope/1e-9}] e10u_db [lindex $e $top]
} msg]} { law::fail $msg }
