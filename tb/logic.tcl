# euplo_cal around the channel model

source [file join [file dirname [info script]] cosim_model.tcl]
set cosim::tag logic

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 2
}
set dir $env(SIGNOFF_DIR)

# Nominal channel: 200 nA a decade, 50 nA cal source, 200 nA threshold, 40 % trim span
set nominal [dict create slope 200e-9 ical 50e-9 ith 200e-9 span 0.4]

set failures {}
proc fail {scenario text} {
    global failures
    lappend failures "$scenario: $text"
    puts stderr "logic: FAIL $scenario: $text"
}

# Intercept at code 32 that puts the correct code at k: Ib2 = ical * 10^(-ith/slope) at code k
proc intercept_for {k} {
    global nominal
    dict with nominal {
        return [expr {$ical * pow(10, -$ith / $slope) / (1 + $span * ($k - 32) / 32.0)}]
    }
}

# Run one scenario with the correct code at k
proc simulate {name k stop edges en_changes rst_changes} {
    global dir nominal
    puts stderr "logic: running $name (correct code $k)"
    return [cosim::run $dir $name [dict merge $nominal [dict create i0 [intercept_for $k]]] \
        $stop $edges $en_changes $rst_changes]
}

proc levels {rows t} {
    return [cosim::levels $rows $t]
}

puts stderr "logic: compiling rtl/euplo_cal.sv and model/euplo.va"
cosim::compile $dir

# Check one calibration from en's rise at t_en: idle before E2, cal and cmp_en over E4 to E9,
# done by E9 with the code within 1 LSB of k, and nothing moving after done
proc check_calibration {scenario rows edges t_en k {stopped {}}} {
    set e [cosim::edges_after $edges $t_en]
    if {[llength $e] < 10} {
        fail $scenario "fewer than 10 clock edges after en"
        return
    }
    set before [levels $rows [expr {[lindex $e 1] - 1}]]
    if {[dict get $before cal] || [dict get $before cmp_en] || [dict get $before done] || [dict get $before d] != 32} {
        fail $scenario "before E2: cal [dict get $before cal], cmp_en [dict get $before cmp_en], done [dict get $before done], code [dict get $before d] (0 0 0 32 expected)"
    }
    foreach n {3 4 5 6 7 8} {
        set at [levels $rows [expr {[lindex $e $n] - 1}]]
        if {![dict get $at cal] || ![dict get $at cmp_en] || [dict get $at done]} {
            fail $scenario "before E[expr {$n + 1}]: cal [dict get $at cal], cmp_en [dict get $at cmp_en], done [dict get $at done] (1 1 0 expected)"
        }
    }
    set nine [lindex $e 8]
    set after [levels $rows [expr {$nine + 1}]]
    if {![dict get $after done]} {
        fail $scenario "done low 1 us after E9 ([format %.2f $nine] us)"
    }
    if {[dict get $after cal] || [dict get $after cmp_en]} {
        fail $scenario "after E9: cal [dict get $after cal], cmp_en [dict get $after cmp_en] (0 0 expected)"
    }
    set code [dict get $after d]
    if {abs($code - $k) > 1} {
        fail $scenario "final code $code where $k is correct"
    }
    set later [levels $rows [expr {[lindex $e 9] + 1}]]
    if {[dict get $later d] != $code || ![dict get $later done]} {
        fail $scenario "code or done moved after E9: code [dict get $later d], done [dict get $later done]"
    }
    puts stderr "logic: $scenario: code $code (correct $k), done at E9 = [format %.2f $nine] us"
    return $code
}

# Check the idle state at time t
proc check_idle {scenario rows t what} {
    set at [levels $rows $t]
    if {[dict get $at cal] || [dict get $at cmp_en] || [dict get $at done] || [dict get $at d] != 32} {
        fail $scenario "$what: cal [dict get $at cal], cmp_en [dict get $at cmp_en], done [dict get $at done], code [dict get $at d] (0 0 0 32 expected)"
    }
}

# Correct code placed at each of eight codes; en rises 15 us before an edge
foreach k {0 1 16 31 32 47 62 63} {
    set edges [cosim::clock_edges 300 {}]
    set rows [simulate code$k $k 300 $edges {65 1} {2 1}]
    check_calibration code$k $rows $edges 65 $k
}

# en low after E4, then high again
set edges [cosim::clock_edges 420 {}]
set rows [simulate en_low 47 420 $edges {65 1 135 0 165 1} {2 1}]
check_idle en_low $rows 136.5 "1.5 us after en fell"
check_calibration en_low $rows $edges 165 47

# rst_n low after E4 for 20 us, en held high
set edges [cosim::clock_edges 420 {}]
set rows [simulate rst_mid 16 420 $edges {65 1} {2 1 135 0 155 1}]
check_idle rst_mid $rows 136.5 "1.5 us after rst_n fell"
check_calibration rst_mid $rows $edges 155 16

# clock stopped for 100 us after E4, then resumed: the calibration holds, then completes
set edges [cosim::clock_edges 420 {140 240}]
set rows [simulate clock_stop 31 420 $edges {65 1} {2 1}]
set held [levels $rows 139]
foreach t {160 200 238} {
    set at [levels $rows $t]
    if {![dict get $at cal] || ![dict get $at cmp_en] || [dict get $at done] || [dict get $at d] != [dict get $held d]} {
        fail clock_stop "at $t us, clock stopped: cal [dict get $at cal], cmp_en [dict get $at cmp_en], done [dict get $at done], code [dict get $at d] (1 1 0 [dict get $held d] expected)"
    }
}
check_calibration clock_stop $rows $edges 65 31

# clock stopped, en falls during the stop: the channel returns to idle at once
set edges [cosim::clock_edges 460 {140 240}]
set rows [simulate clock_stop_en 62 460 $edges {65 1 180 0 265 1} {2 1}]
check_idle clock_stop_en $rows 181.5 "1.5 us after en fell, clock stopped"
check_calibration clock_stop_en $rows $edges 265 62

# Result
foreach line $failures {
    puts "failure: $line"
}
puts "failures = [llength $failures]"
