# Euplo measurement tests
package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root measure law.tcl]

# Compare lists element by element; a number matches within 1e-3, or within tol given as {value tol}
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        lassign $e want tol
        if {$tol eq ""} { set tol 1e-3 }
        if {[string is double -strict $want] && [string is double -strict $a]} {
            if {!(abs($a - $want) <= $tol)} { return 0 }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Run a measure script on files in tests/cases; return a dict of rc, figures (name value ...) and err lines
proc run {script args} {
    lassign [chan pipe] rerr werr
    set cmd [list [info nameofexecutable] [file join $::root measure $script.tcl] {*}$args 2>@ $werr]
    set chan [open |$cmd r]
    set out [read $chan]
    set rc 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    close $werr
    set err [split [string trimright [read $rerr]] \n]
    close $rerr
    # check that every stdout line is a figure
    set figures {}
    foreach line [split [string trimright $out] \n] {
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$script printed a line that is no figure: '$line'"
        }
        lappend figures $name $value
    }
    dict create rc $rc figures $figures err $err
}

proc case {name} { file join $::cases $name }

# Return the figures of a run that must succeed
proc figures {script args} {
    set r [run $script {*}$args]
    if {[dict get $r rc] != 0} { error "$script exited [dict get $r rc]: [dict get $r err]" }
    dict get $r figures
}

# Check a run that must fail: non-zero exit, nothing on stdout, one line on stderr
proc fails {script args} {
    set r [run $script {*}$args]
    if {[dict get $r rc] != 0 && [dict get $r figures] eq {} && [llength [dict get $r err]] == 1} {
        return failed
    }
    return $r
}

set steps {399e-6 10e-9 599e-6 100e-9 799e-6 1e-6 999e-6 10e-6}

# ---- library ----

test law-fit-ideal {fit of the ideal law: 200 nA/decade, Iz = 5 nA} -body {
    set x {1e-8 1e-7 1e-6 1e-5}
    lassign [law::fit $x [lmap v $x { expr {200e-9*log10($v/5e-9)} }]] slope Iz
    list [expr {$slope/1e-9}] [expr {$Iz/1e-9}]
} -match near -result {200 5}

test law-fit-double {fit of a doubled law: 400 nA/decade} -body {
    set x {1e-8 1e-7 1e-6 1e-5}
    lassign [law::fit $x [lmap v $x { expr {400e-9*log10($v/5e-9)} }]] slope Iz
    list [expr {$slope/1e-9}] [expr {$Iz/1e-9}]
} -match near -result {400 5}

test law-fit-dr4 {DR4 law: slope 210, Iz = 5.579 nA} -body {
    lassign [law::fit {*}[law::sweep [case dr4.txt]]] slope Iz
    list [expr {$slope/1e-9}] [expr {$Iz/1e-9}]
} -match near -result {210 5.579}

test law-fit-one {fit of one point fails} -body {
    law::fit {1e-8} {6e-8}
} -returnCodes error -match glob -result {the fit needs 2 points*}

test law-fit-same {fit of two points at one Iin fails} -body {
    law::fit {1e-8 1e-8} {6e-8 7e-8}
} -returnCodes error -match glob -result {*2 distinct Iin*}

test law-intercept-sign {intercept error: 5, 10 and 2.5 nA read 0, +3.01, -3.01 dB} -body {
    lmap Iz {5e-9 10e-9 2.5e-9} { law::intercept_db $Iz }
} -match near -result {0 3.0103 -3.0103}

test law-e {e against the ideal law: 20 nA above reads +1 dB, 40 nA below -2 dB} -body {
    list [law::e 10e-6 [expr {200e-9*3 + 20e-9 + 200e-9*log10(2)}]] [law::e 50e-9 160e-9]
} -match near -result {1 -2}

test law-worst-first {worst: largest first, most negative last} -body {
    law::worst {0.5 0.1 -0.2}
} -result {0.5 -0.2}

test law-worst-last {worst: most negative first, largest last} -body {
    law::worst {-0.2 0.1 0.5}
} -result {0.5 -0.2}

test law-worst-middle {worst: both inside the list} -body {
    law::worst {0.1 0.7 -0.4 0.2}
} -result {0.7 -0.4}

test law-worst-empty {worst of nothing fails} -body {
    law::worst {}
} -returnCodes error -result {no values to judge}

test law-number {numbers: decimal only, finite} -body {
    lmap w {1e-9 -2.5 .5 5. 20n nan -nan inf 1e400 0x10 {}} { expr {[catch {law::number $w}] ? "bad" : "ok"} }
} -result {ok ok ok ok bad bad bad bad bad bad bad}

test law-at {linear interpolation, and outside the data fails} -body {
    list [law::at {0 1 3} {0 10 30} 2] [catch {law::at {0 1 3} {0 10 30} 4}]
} -match near -result {20 1}

test law-at-log {log interpolation of the DR4 law at 50 nA: 200 nA} -body {
    lassign [law::sweep [case dr4.txt]] x y
    expr {[law::at_log $x $y 50e-9]/1e-9}
} -match near -result {200}

test law-entries-ring {ring: in band at 11.5 us, out, in again at 15 us} -body {
    lassign [law::transient [case ring.txt]] t y
    set times [concat {*}[law::inside $t $y 180e-9 220e-9 10e-6 30e-6] \
        [law::first_entry $t $y 180e-9 220e-9 10e-6 30e-6] [law::last_entry $t $y 180e-9 220e-9 10e-6 30e-6]]
    lmap ti $times { expr {$ti/1e-6} }
} -match near -result {11.5 11.8333 12.5 13.5 15 30 11.5 15}

test law-entries-exp {exponential, 5 us: enters 200 nA +/- 20 nA at 10 us + 5 us * ln(10)} -body {
    lassign [law::transient [case exp_rise.txt]] t y
    set tin [law::first_entry $t $y 180e-9 220e-9 10e-6 110e-6]
    list [expr {$tin/1e-6}] [expr {[law::last_entry $t $y 180e-9 220e-9 10e-6 110e-6]/1e-6}]
} -match near -result {{21.5129 0.002} {21.5129 0.002}}

test law-entries-never {a band never entered fails} -body {
    lassign [law::transient [case exp_rise.txt]] t y
    law::first_entry $t $y 300e-9 320e-9 10e-6 110e-6
} -returnCodes error -match glob -result {the signal never enters*}

test law-entries-end {a band left before the end fails} -body {
    lassign [law::transient [case ring.txt]] t y
    law::last_entry $t $y 220e-9 260e-9 10e-6 30e-6
} -returnCodes error -match glob -result {the signal is outside*}

# ---- conformity ----

test conformity-ideal {ideal law: 0 dB, 200 nA/decade} -body {
    figures conformity [case ideal.txt]
} -match near -result {err_db 0 err_db 0 slope_nA 200 e10u_db 0}

test conformity-iz10n {law through 10 nA reads 3.01 dB low everywhere} -body {
    figures conformity [case iz10n.txt]
} -match near -result {err_db -3.0103 err_db -3.0103 slope_nA 200 e10u_db -3.0103}

test conformity-iz2n5 {law through 2.5 nA reads 3.01 dB high everywhere} -body {
    figures conformity [case iz2n5.txt]
} -match near -result {err_db 3.0103 err_db 3.0103 slope_nA 200 e10u_db 3.0103}

test conformity-dr3-high {DR3: slope 2% high through (50 nA, 200 nA) reads +0.46 dB at 10 uA (largest e last)} -body {
    figures conformity [case dr3_high.txt]
} -match near -result {err_db {0.46 0.01} err_db -0.1398 slope_nA 204 e10u_db {0.46 0.01}}

test conformity-dr3-low {slope 2% low: largest e first, most negative last} -body {
    figures conformity [case dr3_low.txt]
} -match near -result {err_db 0.1398 err_db -0.4602 slope_nA 196 e10u_db -0.4602}

test conformity-descending {a sweep from 10 uA down: e10u still at 10 uA} -body {
    figures conformity [case dr3_down.txt]
} -match near -result {err_db 0.4602 err_db -0.1398 slope_nA 204 e10u_db 0.4602}

test conformity-columns {columns 0 and 2 read the ideal law; the default reads column 1} -body {
    concat [figures conformity [case cols3.txt] 0 2] [figures conformity [case cols3.txt]]
} -match near -result {err_db 0 err_db 0 slope_nA 200 e10u_db 0 err_db -3.0103 err_db -3.0103 slope_nA 200 e10u_db -3.0103}

# ---- intercept ----

test intercept-ideal {ideal law: 0 dB, 200 nA/decade, no residual} -body {
    figures intercept [case ideal.txt]
} -match near -result {err_db 0 slope_nA 200 residual_db 0}

test intercept-iz10n {law through 10 nA reads +3.01 dB} -body {
    figures intercept [case iz10n.txt]
} -match near -result {err_db 3.0103 slope_nA 200 residual_db 3.0103}

test intercept-iz2n5 {law through 2.5 nA reads -3.01 dB} -body {
    figures intercept [case iz2n5.txt]
} -match near -result {err_db -3.0103 slope_nA 200 residual_db -3.0103}

test intercept-dr4 {DR4: slope 5% high through (50 nA, 200 nA): +0.48 dB while the residual reads 0} -body {
    figures intercept [case dr4.txt]
} -match near -result {err_db {0.48 0.01} slope_nA 210 residual_db 0}

test intercept-descending {a sweep from 10 uA down reads as the same sweep up} -body {
    concat [figures intercept [case dr3_down.txt]] [figures intercept [case dr3_high.txt]]
} -match near -result {err_db 0.1961 slope_nA 204 residual_db 0 err_db 0.1961 slope_nA 204 residual_db 0}

test intercept-no50n {a sweep that starts above 50 nA fails} -body {
    fails intercept [case above50n.txt]
} -result failed

test intercept-grid {a bent law read every 5 dB and filled onto the 1 dB grid reads as the 1 dB sweep} -body {
    concat [figures intercept -grid 10 [case curved5db.txt]] [figures intercept [case curved.txt]]
} -match near -result {err_db {0.718364 1e-5} slope_nA {216.376 1e-4} residual_db {-0.034169 1e-5} err_db {0.718364 1e-5} slope_nA {216.376 1e-4} residual_db {-0.034169 1e-5}}

test intercept-grid-coarse {the same 5 dB points fitted as they are read: 0.033 dB off the 1 dB grid's fit} -body {
    figures intercept [case curved5db.txt]
} -match near -result {err_db {0.685139 1e-5} slope_nA {217 1e-4} residual_db {-0.04732 1e-5}}

test intercept-code {residual in LSB: 3.01 dB is 55.8 LSB at code 32 (5 nA) and 33.6 LSB at code 0 (3 nA)} -body {
    concat [figures intercept -code 32 [case iz10n.txt]] [figures intercept -code 0 [case iz10n.txt]]
} -match near -result {err_db 3.0103 slope_nA 200 residual_db 3.0103 residual_lsb {55.798 0.01}
                       err_db 3.0103 slope_nA 200 residual_db 3.0103 residual_lsb {33.615 0.01}}

test intercept-precal {the precalibration sweep is read from its own file, in either order} -body {
    concat [figures intercept -precal [case iz10n.txt] [case ideal.txt]] [figures intercept -precal [case ideal.txt] [case iz2n5.txt]]
} -match near -result {err_db 0 slope_nA 200 residual_db 0 precal_db 3.0103 err_db -3.0103 slope_nA 200 residual_db -3.0103 precal_db 0}

test intercept-grid-few {a spline of three points fails} -body {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] euplo-three-[pid].txt]
    set f [open $tmp w]
    puts $f " iin iout\n 1e-8 6e-8\n 1e-7 2.6e-7\n 1e-6 4.6e-7"
    close $f
    fails intercept -grid 10 $tmp
} -cleanup { file delete $tmp } -result failed

test intercept-options {a bad grid, a bad code, an option without value or an unknown option fails} -body {
    list [fails intercept -grid 0 [case curved5db.txt]] [fails intercept -grid x [case curved5db.txt]] \
        [fails intercept -code 64 [case ideal.txt]] [fails intercept -code 1.5 [case ideal.txt]] \
        [fails intercept -code [case ideal.txt]] [fails intercept -slope 2 [case ideal.txt]] \
        [fails intercept -precal [case absent.txt] [case ideal.txt]]
} -result {failed failed failed failed failed failed failed}

# ---- points ----

proc run_folder {name precal final} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] euplo-points-[pid] $name]
    file mkdir $tmp
    file copy -force [case $precal] [file join $tmp precal.dat]
    file copy -force [case $final] [file join $tmp final.dat]
    return $tmp
}

test points-cubic {a law bent by a cubic reads the same from every 5th point: the spline gives it back} -body {
    figures points 5 0 1 [run_folder a curved.txt curved.txt] [run_folder b ideal.txt dr4.txt]
} -cleanup {
    file delete -force [file dirname [run_folder a curved.txt curved.txt]]
} -match near -result {worst_diff_db {0 1e-6}}

test points-quartic {every 5th point of a law bent by (log10(Iin) + 8)^4 misses the 1 dB fit} -setup {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] euplo-points-q-[pid]]
    file mkdir $tmp
    set f [open [file join $tmp final.dat] w]
    puts $f " iin iout"
    for {set k 0} {$k <= 30} {incr k} {
        set u [expr {$k / 10.0}]
        puts $f " [expr {1e-8 * 10**$u}] [expr {200e-9 * ($u + log10(2)) + 4e-9 * $u**4}]"
    }
    close $f
    file copy [file join $tmp final.dat] [file join $tmp precal.dat]
} -body {
    set r [figures points 5 0 1 $tmp]
    list [lindex $r 0] [expr {abs([lindex $r 1]) > 1e-4}]
} -cleanup {
    file delete -force $tmp
} -result {worst_diff_db 1}

test points-bad {a step of 1, a sweep of other than 31 points or a missing file fails} -body {
    list [fails points 1 0 1 [run_folder c curved.txt curved.txt]] [fails points 5 0 1 [run_folder d curved5db.txt curved.txt]] \
        [fails points 5 0 1 [file join $cases absent]] [fails points 5 0 1]
} -cleanup {
    file delete -force [file dirname [run_folder c curved.txt curved.txt]]
} -result {failed failed failed failed}

# ---- enable ----

# A make enable folder of 30 draws: each draw's codes as {intercept search late_160 late_100 late_60
# with_vdd} from the proc given, which takes the draw's number; a code of "" leaves that line out
proc enable_dir {name codes_of} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] euplo-enable-[pid] $name]
    file mkdir [file join $dir intercept spec]
    set csv [open [file join $dir intercept spec values.csv] w]
    puts $csv "row,where,value,unit,netlist"
    for {set draw 1} {$draw <= 30} {incr draw} {
        lassign [$codes_of $draw] intercept search late160 late100 late60 vdd
        puts $csv "intercept_code,ff_hot sample $draw,$intercept.0,,schematic"
        foreach bench {calsim_160 calsim_100 calsim_60} late [list $late160 $late100 $late60] {
            set run [file join $dir $bench draws spec $bench ff_hot_sample_$draw]
            file mkdir $run
            set log [open [file join $run command.log] w]
            puts $log "channel: running calsim\ncode = $search\nsearch_code = $search"
            if {$late ne ""} { puts $log "code_ramp_late = $late\nramp_err_lsb = [expr {$late - $search}]" }
            puts $log "code_ramp_with_vdd = $vdd"
            close $log
        }
    }
    close $csv
    return $dir
}

proc codes_good {draw} { list 30 30 30 [expr {$draw == 5 ? 28 : 31}] [expr {$draw % 2 ? 15 : 47}] 48 }
proc codes_gap {draw} { list 30 30 30 30 [expr {$draw == 7 ? "" : 30}] 48 }
proc codes_apart {draw} { list 30 30 30 30 30 48 }

test enable-count {160 us on the code, 100 us 2 LSB off on draw 5, 60 us 15 and 17 LSB off on every draw} -body {
    figures enable [enable_dir good codes_good]
} -cleanup {
    file delete -force [file dirname [enable_dir good codes_good]]
} -match near -result {same_codes 30 off_160 0 worst_160_lsb 0 off_100 1 worst_100_lsb -2 off_60 30 worst_60_lsb 17}

test enable-bad {a draw without its late code, search codes that differ between the benches, or no folder fail} -body {
    set apart [enable_dir apart codes_apart]
    set log [file join $apart calsim_100 draws spec calsim_100 ff_hot_sample_3 command.log]
    set text [read [set in [open $log]]]
    close $in
    puts -nonewline [set out [open $log w]] [string map {"search_code = 30" "search_code = 31"} $text]
    close $out
    list [fails enable [enable_dir gap codes_gap]] [fails enable $apart] [fails enable [file join $cases absent]] [fails enable]
} -cleanup {
    file delete -force [file dirname [enable_dir gap codes_gap]]
} -result {failed failed failed failed}

# ---- slope_tc ----

test slope_tc-drift {196 and 206 nA/decade against 200: -2% and +3%} -body {
    figures slope_tc [case ideal.txt] [case slope196.txt] [case slope206.txt]
} -match near -result {drift_pct -2 drift_pct 3 slope0_nA 196 slope27_nA 200 slope70_nA 206}

test slope_tc-order {files taken in the order 27, 0, 70 C} -body {
    figures slope_tc [case ideal.txt] [case slope206.txt] [case slope196.txt]
} -match near -result {drift_pct 3 drift_pct -2 slope0_nA 206 slope27_nA 200 slope70_nA 196}

test slope_tc-base {drift against a 27 C slope of 196: +2.04% and +5.10%} -body {
    figures slope_tc [case slope196.txt] [case ideal.txt] [case slope206.txt]
} -match near -result {drift_pct 2.0408 drift_pct 5.1020 slope0_nA 200 slope27_nA 196 slope70_nA 206}

# ---- settle ----

test settle-exp {exponential, 5 us, into +/-20 nA of 200 nA: 5 us * ln(10)} -body {
    figures settle [case exp_rise.txt] 10e-6 20e-9
} -match near -result {settle_us {11.5129 0.002}}

test settle-ring {ringing: the last entry counts, not the first} -body {
    figures settle [case ring.txt] 10e-6 20e-9
} -match near -result {settle_us 5}

test settle-wide {a band of 100 nA: 5 us * ln(2)} -body {
    figures settle [case exp_rise.txt] 10e-6 100e-9
} -match near -result {settle_us {3.4657 0.002}}

test settle-late {TSTEP after the end fails} -body {
    fails settle [case exp_rise.txt] 200e-6 20e-9
} -result failed

test settle-band {a band of zero fails} -body {
    fails settle [case exp_rise.txt] 10e-6 0
} -result failed

test settle-suffix {a SPICE suffix is no number} -body {
    fails settle [case exp_rise.txt] 10u 20e-9
} -result failed

# ---- startup ----

test startup-exp {decay of 300 nA with 8 us to 100 nA: within 20 nA after 8 us * ln(15)} -body {
    figures startup [case exp_fall.txt] 10e-6 100e-9
} -match near -result {start_us {21.6644 0.002}}

test startup-wrong-final {an end outside +/-20 nA of FINAL fails} -body {
    fails startup [case exp_fall.txt] 10e-6 150e-9
} -result failed

# ---- transfer ----

test transfer-a {errors 0.3, -0.2, 0.1, -0.5 dB: largest first, most negative last; recovery 10 us * ln(3)} -body {
    figures transfer [case transfer_a.txt] 200e-6 $steps
} -match near -result {err_db 0.3 err_db -0.5 recover_us {10.9861 0.002}}

test transfer-b {errors -0.4, 0.1, -0.1, 0.7 dB: most negative first, largest last} -body {
    figures transfer [case transfer_b.txt] 200e-6 $steps
} -match near -result {err_db 0.7 err_db -0.4 recover_us {10.9861 0.002}}

test transfer-odd {an unpaired time fails} -body {
    fails transfer [case transfer_a.txt] 200e-6 {399e-6 10e-9 599e-6}
} -result failed

test transfer-early {T1 before TDONE fails} -body {
    fails transfer [case transfer_a.txt] 200e-6 {150e-6 10e-9}
} -result failed

test transfer-late {a reading after the end fails} -body {
    fails transfer [case transfer_a.txt] 200e-6 {399e-6 10e-9 2e-3 10e-6}
} -result failed

# ---- inputs that must fail, each against its good twin ----

set runs {
    conformity {FILE}
    intercept  {FILE}
    slope_tc   {good.txt good.txt FILE}
    settle     {FILE 1e-8 20e-9}
    startup    {FILE 1e-8 4.60205999e-07}
    transfer   {FILE 1e-8 {3.16227766e-08 1e-8 1e-6 1e-6}}
}
foreach {script pattern} $runs {
    test $script-good "$script reads good.txt" -body {
        set r [run $script {*}[lmap a $pattern { string map [list FILE [case good.txt] good.txt [case good.txt]] $a }]]
        list [dict get $r rc] [expr {[llength [dict get $r figures]] > 0}]
    } -result {0 1}
    foreach bad {absent.txt empty.txt header_only.txt garbled.txt nan.txt one_point.txt no_header.txt ragged.txt blank_line.txt} {
        test $script-[file rootname $bad] "$script fails on $bad" -body {
            fails $script {*}[lmap a $pattern { string map [list FILE [case $bad] good.txt [case good.txt]] $a }]
        } -result failed
    }
    test $script-usage "$script without arguments fails" -body {
        fails $script
    } -result failed
}

test columns-range {a column that is not there fails} -body {
    list [fails conformity [case good.txt] 0 2] [fails settle [case good.txt] 1e-8 20e-9 5] [fails conformity [case good.txt] 0 x]
} -result {failed failed failed}

test cases-absent {the missing-file case is missing} -body {
    file exists [case absent.txt]
} -result 0

# ---- generated cases ----

test cases-current {make_cases.tcl writes the committed cases byte for byte} -setup {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] euplo-cases-[pid]]
    file mkdir $tmp
} -body {
    exec [info nameofexecutable] [case make_cases.tcl] $tmp 2>@1
    set files [lsort [glob -tails -directory $tmp *]]
    set differ [lmap f $files {
        set a [open [file join $tmp $f]]; set b [open [case $f]]
        set same [expr {[read $a] eq [read $b]}]
        close $a; close $b
        if {$same} continue
        set f
    }]
    list [llength $files] $differ
} -cleanup {
    file delete -force $tmp
} -result {17 {}}

cleanupTests
