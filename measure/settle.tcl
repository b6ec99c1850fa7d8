# Euplo settling figure
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage "settle.tcl FILE TSTEP BAND ?col?  (seconds, amperes)" [expr {$argc in {3 4}}]
    lassign $argv file tstep band
    set tstep [law::number $tstep "TSTEP: "]
    set band [law::number $band "BAND: "]
    if {$band <= 0} { error "BAND must be positive: $band" }
    lassign [law::transient $file {*}[lrange $argv 3 3]] t Iout
    set final [lindex $Iout end]
    set tin [law::last_entry $t $Iout [expr {$final-$band}] [expr {$final+$band}] $tstep [lindex $t end]]
    law::note [format "final value %.5g A at %.4g s, last entry into +/-%.3g A at %.5g s" \
        $final [lindex $t end] $band $tin]
    law::put settle_us [expr {($tin-$tstep)/1e-6}]
} msg]} { law::fail $msg }
