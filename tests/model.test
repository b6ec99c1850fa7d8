# Euplo model fit tests
package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root model fitlib.tcl]

# Compare lists element by element; a number matches within 1e-3, or within tol given as {value tol}
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        lassign $e want tol
        if {$tol eq ""} { set tol 1e-3 }
        if {!(abs($a - $want) <= $tol)} { return 0 }
    }
    return 1
}
customMatch near near

# Sweep from 1 nA to 10 uA at STEP dB through the model's own DC law at code 32
proc sweep {step slope i0 lift bend w} {
    set x {}
    set y {}
    for {set db -10} {$db <= 30.0001} {set db [expr {$db + $step}]} {
        set i [expr {1e-8 * 10 ** ($db / 10.0)}]
        lappend x $i
        lappend y [fit::output $i $i0 $slope $i0 $lift $bend $w]
    }
    list $x $y
}

# Figures of the law fit in nA: slope, i0, lift, bend
proc law_na {x y} {
    lmap v [fit::law $x $y] { expr {$v / 1e-9} }
}

# ---- line and law ----

test line-known {line through three points} -body {
    fit::line {0 1 2} {1 3 5}
} -match near -result {1 2}

test line-one {a line of one point fails} -body {
    fit::line {1} {2}
} -returnCodes error -match glob -result {a line needs 2*}

test law-plain {law with no lift or bend on the fit's grid: the line itself} -body {
    law_na {*}[sweep 1 200e-9 5e-9 0 0 1e-12]
} -match near -result {200 5 0 0}

test law-shapes {law with lift and bend, 10 points a decade} -body {
    law_na {*}[sweep 1 200.5e-9 4.7e-9 26e-9 4e-9 1e-12]
} -match near -result {200.5 4.7 26 4}

test law-coarse {the same law from 5 points a decade} -body {
    law_na {*}[sweep 2 200.5e-9 4.7e-9 26e-9 4e-9 1e-12]
} -match near -result {200.5 4.7 26 4}

test law-double {a doubled slope reads double} -body {
    law_na {*}[sweep 2 401e-9 4.7e-9 26e-9 4e-9 1e-12]
} -match near -result {401 4.7 26 4}

test law-intercept {intercepts of 10 nA and 2.5 nA are told apart} -body {
    concat [lindex [law_na {*}[sweep 2 200e-9 10e-9 20e-9 3e-9 1e-12]] 1] \
        [lindex [law_na {*}[sweep 2 200e-9 2.5e-9 20e-9 3e-9 1e-12]] 1]
} -match near -result {10 2.5}

test law-line-kept {slope and i0 are the least-squares line of the curve on the grid} -body {
    lassign [sweep 1 200e-9 5e-9 30e-9 5e-9 1e-12] x y
    set grid [lmap xi $x yi $y { if {$xi > 0.99e-8 && $xi < 1.01e-5} { list [expr {log10($xi)}] $yi } else continue }]
    lassign [fit::line [lmap p $grid { lindex $p 0 }] [lmap p $grid { lindex $p 1 }]] a b
    list [expr {$b / 1e-9}] [expr {10 ** (-$a / $b) / 1e-9}]
} -match near -result {200 5}

test law-short {a sweep that stops at 1 uA fails} -body {
    lassign [sweep 2 200e-9 5e-9 0 0 1e-12] x y
    fit::law [lrange $x 0 15] [lrange $y 0 15]
} -returnCodes error -match glob -result {*does not reach*}

test law-flat {a flat output fails} -body {
    lassign [sweep 2 200e-9 5e-9 0 0 1e-12] x y
    fit::law $x [lmap v $y { expr {1e-7} }]
} -returnCodes error -match glob -result {*slope*}

test law-garbled {a garbled output fails} -body {
    lassign [sweep 2 200e-9 5e-9 0 0 1e-12] x y
    fit::law $x [lreplace $y 12 12 1.2e-7x]
} -returnCodes error -match glob -result {*}

test solve-known {3 by 3 system} -body {
    fit::solve {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}
} -match near -result {1 1 1}

test solve-singular {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

# ---- floor, pin, DAC, cal source, pole, crossing ----

test floor-width {floor width of 15 nA recovered} -body {
    lassign [sweep 2 200e-9 5e-9 25e-9 4e-9 15e-9] x y
    expr {[fit::floor_width $x $y 200e-9 5e-9 25e-9 4e-9] / 1e-9}
} -match near -result {{15 0.01}}

test floor-rail {a floor wider than the search range fails} -body {
    lassign [sweep 2 200e-9 5e-9 25e-9 4e-9 300e-9] x y
    fit::floor_width $x $y 200e-9 5e-9 25e-9 4e-9
} -returnCodes error -match glob -result {*end of its range*}

test pin-known {pin at 27 C: n = 1.8, 0.55 V at 10 nA} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set x {1e-8 1.585e-8 2.512e-8 3.981e-8 6.31e-8 1e-7}
    fit::pin $x [lmap i $x { expr {0.55 + 1.8 * $ut * log($i / 1e-8)} }] 27
} -match near -result {{1.8 1e-6} {0.55 1e-9}}

test pin-temp {the same pin read at 70 C gives a smaller n} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set x {1e-8 1.585e-8 2.512e-8 3.981e-8 6.31e-8 1e-7}
    lindex [fit::pin $x [lmap i $x { expr {0.55 + 1.8 * $ut * log($i / 1e-8)} }] 70] 0
} -match near -result {{1.5744 1e-4}}

test pin-few {a pin fit with 2 points fails} -body {
    fit::pin {1e-8 1e-7} {0.5 0.6} 27
} -returnCodes error -match glob -result {*5 points*}

# Output with cal high at each code for a DAC of the given span: slope*log10(ical/Ib2(c - 1/2))
proc cal_outputs {codes span} {
    lmap c $codes { expr {200e-9 * log10(50e-9 / (5e-9 * (1 + $span * ($c - 0.5 - 32) / 32)))} }
}

test span-known {span 0.4 from the search's codes} -body {
    set codes {32 48 40 36 38 37 0 63}
    fit::span $codes [cal_outputs $codes 0.4] 200e-9
} -match near -result {{0.4 1e-9}}

test span-double {span 0.8 reads double} -body {
    set codes {32 16 24 28 30 31 0 63}
    fit::span $codes [cal_outputs $codes 0.8] 200e-9
} -match near -result {{0.8 1e-9}}

test span-no32 {a span without code 32 fails} -body {
    fit::span {16 48} {1e-7 2e-7} 200e-9
} -returnCodes error -match glob -result {*code 32*}

test ical-known {cal source from the output at code 32} -body {
    set out [lindex [cal_outputs 32 0.4] 0]
    expr {[fit::ical $out 200e-9 5e-9 0.4] / 1e-9}
} -match near -result {{50 1e-9}}

# Step at 5 us from 200 nA to 199 nA through a pole of tau, sampled every 0.1 us to 45 us
proc step_response {tau} {
    set t {}
    set y {}
    for {set k 0} {$k <= 450} {incr k} {
        set ti [expr {$k * 1e-7}]
        lappend t $ti
        lappend y [expr {$ti < 5e-6 ? 200e-9 : 200e-9 - 1e-9 * (1 - exp(-($ti - 5e-6) / $tau))}]
    }
    list $t $y
}

test tau-known {pole of 4 us from its settling} -body {
    expr {[fit::settle_tau {*}[step_response 4e-6] 5e-6] / 1e-6}
} -match near -result {{4 0.03}}

test tau-half {pole of 2 us reads half} -body {
    expr {[fit::settle_tau {*}[step_response 2e-6] 5e-6] / 1e-6}
} -match near -result {{2 0.03}}

test tau-unsettled {a response still moving at the end fails} -body {
    fit::settle_tau {*}[step_response 20e-6] 5e-6
} -returnCodes error -match glob -result {*not settled*}

test search-replay {trim search replayed from its six sampled levels: 48 high, the rest low} -body {
    fit::code_search {1.62 1.62 0 0 0 0} 0.81
} -result {{32 48 56 52 50 49} 48}

test search-rails {a search that keeps every bit ends on 63, one that keeps none on 0} -body {
    list [lindex [fit::code_search {1.6 1.6 1.6 1.6 1.6 1.6} 0.81] 1] \
        [lindex [fit::code_search {0 0 0 0 0 0} 0.81] 1]
} -result {63 0}

test search-five {a search of five decisions fails} -body {
    fit::code_search {0 0 0 0 0} 0.81
} -returnCodes error -match glob -result {*6 decisions*}

test bisect-replay {bisection replayed: trials at the middles, the last interval} -body {
    lassign [fit::bisect -1.0 1.0 {0 1.62 0} 0.81] trials low high
    list {*}$trials $low $high
} -match near -result {0 0.5 0.25 0.25 0.5}

test bisect-empty {a bisection of an empty interval fails} -body {
    fit::bisect 1.0 1.0 {0} 0.81
} -returnCodes error -match glob -result {*low < high*}

test crossing-rise {crossing of a rising signal} -body {
    fit::crossing {0 1 2 3} {0 0 2 2} 1
} -match near -result {1.5}

test crossing-none {no crossing fails} -body {
    fit::crossing {0 1 2} {0 0.5 0.8} 1
} -returnCodes error -match glob -result {*does not cross*}

# ---- figures and card ----

test card-units {card in SI units from the printed figures} -body {
    fit::card "s=@slope_na@ t=@tau_loop_us@ n=@n@ v=@vin_v@" [fit::figures "slope_na = 200\nmodel.tau_loop_us = 4\nn = 1.8\nvin_v = 0.5"]
} -result {s=2e-07 t=4e-06 n=1.8 v=0.5}

test card-missing {a card with a figure missing fails} -body {
    fit::card "s=@slope_na@ i=@i0_na@" [fit::figures "slope_na = 200"]
} -returnCodes error -match glob -result {no figure i0_na*}

test figures-garbled {a figure that is no number fails} -body {
    fit::figures "slope_na = 200n"
} -returnCodes error -match glob -result {slope_na is not a number*}

# Run model/card.tcl; return its exit code and output
proc card_run {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root model card.tcl] {*}$args 2>@1} out]
    list $rc $out
}

test card-tool {card.tcl fills every parameter of the model} -body {
    lassign [card_run [file join $cases model_figures.txt]] rc out
    list $rc [regexp {slope=2\.0056e-07 } $out] [regexp {ical=5\.0126e-08 } $out] [regexp {@} $out]
} -result {0 1 1 0}

test card-tool-garbled {card.tcl on a garbled figure fails} -body {
    lindex [card_run [file join $cases model_figures_garbled.txt]] 0
} -result 1

test card-tool-short {card.tcl with a figure missing fails} -body {
    lindex [card_run [file join $cases model_figures_short.txt]] 0
} -result 1

cleanupTests
