# Euplo start-up figure
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage "startup.tcl FILE T90 FINAL ?col?  (seconds, amperes)" [expr {$argc in {3 4}}]
    lassign $argv file t90 final
    set t90 [law::number $t90 "T90: "]
    set final [law::number $final "FINAL: "]
    lassign [law::transient $file {*}[lrange $argv 3 3]] t Iout
    set tin [law::last_entry $t $Iout [expr {$final-$law::dB}] [expr {$final+$law::dB}] $t90 [lindex $t end]]
    law::note [format "last entry into %.4g A +/- 1 dB at %.5g s" $final $tin]
    law::put start_us [expr {($tin-$t90)/1e-6}]
} msg]} { law::fail $msg }
