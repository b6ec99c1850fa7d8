# Euplo transfer figures
source [file join [file dirname [info script]] law.tcl]

if {[catch {
    law::usage {transfer.tcl FILE TDONE "T1 I1 T2 I2 ..." ?col?  (seconds, amperes)} [expr {$argc in {3 4}}]
    lassign $argv file tdone points
    set tdone [law::number $tdone "TDONE: "]
    set points [lmap w $points { law::number $w "T I list: " }]
    if {[llength $points] < 2 || [llength $points] % 2} { error "T I list needs pairs of numbers: '$points'" }
    lassign [law::transient $file {*}[lrange $argv 3 3]] t Iout
    # read e at each settled input
    set e [lmap {Tk Ik} $points {
        if {$Ik <= 0} { error "input current $Ik is not positive" }
        law::e $Ik [law::at $t $Iout $Tk]
    }]
    lassign [law::worst $e] emax emin
    # time the recovery to within 1 dB of the 10 nA reading at T1
    set T1 [lindex $points 0]
    set Iout1 [law::at $t $Iout $T1]
    set tin [law::last_entry $t $Iout [expr {$Iout1-$law::dB}] [expr {$Iout1+$law::dB}] $tdone $T1]
    law::note [format "e = %s dB; Iout = %.5g A at T1, last entry into +/-1 dB at %.5g s" \
        [lmap v $e { format %.3f $v }] $Iout1 $tin]
    law::put err_db $emax err_db $emin recover_us [expr {($tin-$tdone)/1e-6}]
} msg]} { law::fail $msg }
