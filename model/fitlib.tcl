# Euplo model fit arithmetic

namespace eval fit {
    # fit grid: 10 nA to 10 uA, 10 points a decade, as log10(I / 1 uA)
    variable grid {}
    for {set j 0} {$j <= 30} {incr j} {
        lappend grid [expr {-2 + 0.1 * $j}]
    }
    variable ln10 [expr {log(10)}]
    variable kq [expr {1.380649e-23 / 1.602176634e-19}]
}

# Least-squares line y = a + b*x; return {a b}
proc fit::line {x y} {
    set n [llength $x]
    if {$n < 2 || $n != [llength $y]} { error "a line needs 2 or more points in pairs, not [llength $x] and [llength $y]" }
    set xm [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set ym [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach xi $x yi $y {
        set sxx [expr {$sxx + ($xi - $xm) ** 2}]
        set sxy [expr {$sxy + ($xi - $xm) * ($yi - $ym)}]
    }
    if {$sxx == 0} { error "a line needs 2 distinct x" }
    set b [expr {$sxy / $sxx}]
    list [expr {$ym - $b * $xm}] $b
}

# Least-squares lines of the lift and bend shapes over the grid at code 32; return {ha hb sa sb}
proc fit::shape_lines {i0} {
    variable grid
    set w {}
    set h {}
    set s {}
    foreach u $grid {
        set wi [expr {$u + log10(1e-6 / $i0)}]
        lappend w $wi
        lappend h [expr {1.0 / (1 + 10 ** $wi)}]
        lappend s [expr {10 ** ($u / 2)}]
    }
    concat [line $w $h] [line $grid $s]
}

# Shapes at input I with Ib2 = ib2, each less its line: return {lift bend} of unit size
proc fit::shapes {I ib2 lines} {
    lassign $lines ha hb sa sb
    set r [expr {$I / $ib2}]
    list [expr {1.0 / (1 + $r) - $ha - $hb * log10($r)}] \
         [expr {sqrt($I / 1e-6) - $sa - $sb * log10($I / 1e-6)}]
}

# Smooth floor at zero of width w
proc fit::floor0 {x w} {
    if {$x > 0} {
        return [expr {$x + $w * log(1 + exp(-$x / $w))}]
    }
    expr {$w * log(1 + exp($x / $w))}
}

# Model's DC output at input I, cal low, Ib2 = ib2
proc fit::output {I ib2 slope i0 lift bend w} {
    lassign [shapes $I $ib2 [shape_lines $i0]] h s
    floor0 [expr {$slope * log10($I / $ib2) + $lift * $h + $bend * $s}] $w
}

# Solve the linear system a x = b (a as a list of rows) by Gaussian elimination
proc fit::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} { set pivot $r }
        }
        if {[lindex $a $pivot $c] == 0} { error "the fit's equations are singular" }
        set row [lindex $a $pivot]
        lset a $pivot [lindex $a $c]
        lset a $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {double([lindex $a $r $c]) / [lindex $row $c]}]
            lset a $r [lmap x [lindex $a $r] y $row { expr {$x - $f * $y} }]
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {double([lindex $a $i end]) / [lindex $a $i $i]}]
    }
    return $x
}

# Zero crossing of the line a + slope*log10(I), within 30 decades of 1 A
proc fit::intercept {a slope} {
    if {!($slope > 0) || abs($a / $slope) > 30} { error "the fitted slope is $slope A/decade: no zero crossing in reach" }
    expr {10 ** (-$a / $slope)}
}

# Law at code 32 from the sweep's points from 10 nA to 10 uA: least squares of
# a + b*log10(I) + lift*H(I) + bend*S(I), where H and S are the shapes less their lines over the
# grid, so that a and b are the fitted line on the grid; H depends on i0, so the fit is repeated
# until i0 holds. Return {slope i0 lift bend}
proc fit::law {Iin Iout} {
    set x {}
    set y {}
    foreach xi $Iin yi $Iout {
        if {$xi >= 0.99e-8 && $xi <= 1.01e-5} {
            lappend x $xi
            lappend y $yi
        }
    }
    if {[llength $x] < 8} { error "the law needs 8 points from 10 nA to 10 uA, not [llength $x]" }
    if {[tcl::mathfunc::min {*}$x] > 1.01e-8 || [tcl::mathfunc::max {*}$x] < 0.99e-5} {
        error "the sweep does not reach from 10 nA to 10 uA"
    }
    lassign [line [lmap xi $x { expr {log10($xi)} }] $y] a slope
    set i0 [intercept $a $slope]
    for {set pass 0} {$pass < 20} {incr pass} {
        set lines [shape_lines $i0]
        set rows {}
        foreach xi $x {
            lappend rows [concat 1.0 [expr {log10($xi)}] [shapes $xi $i0 $lines]]
        }
        set normal {}
        set right {}
        for {set i 0} {$i < 4} {incr i} {
            set row {}
            for {set k 0} {$k < 4} {incr k} {
                set sum 0.0
                foreach r $rows { set sum [expr {$sum + [lindex $r $i] * [lindex $r $k]}] }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach r $rows yi $y { set sum [expr {$sum + [lindex $r $i] * $yi}] }
            lappend right $sum
        }
        lassign [solve $normal $right] a slope lift bend
        set next [intercept $a $slope]
        set moved [expr {abs($next / $i0 - 1)}]
        set i0 $next
        if {$moved < 1e-9} { return [list $slope $i0 $lift $bend] }
    }
    error "the intercept did not settle in 20 passes"
}

# Floor width: golden-section search of the squared error over the sweep from 1 nA to 10 uA
proc fit::floor_width {Iin Iout slope i0 lift bend {lo 0.1e-9} {hi 100e-9}} {
    set points {}
    foreach xi $Iin yi $Iout {
        if {$xi >= 0.99e-9 && $xi <= 1.01e-5} { lappend points $xi $yi }
    }
    if {[llength $points] < 4} { error "the floor needs 2 points from 1 nA to 10 uA" }
    set cost {{w points slope i0 lift bend} {
        set sum 0.0
        foreach {xi yi} $points {
            set sum [expr {$sum + ([fit::output $xi $i0 $slope $i0 $lift $bend $w] - $yi) ** 2}]
        }
        return $sum
    }}
    set g [expr {(sqrt(5) - 1) / 2}]
    set a [expr {log($lo)}]
    set b [expr {log($hi)}]
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [apply $cost [expr {exp($c)}] $points $slope $i0 $lift $bend]
    set fd [apply $cost [expr {exp($d)}] $points $slope $i0 $lift $bend]
    for {set k 0} {$k < 60} {incr k} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]
            set fc [apply $cost [expr {exp($c)}] $points $slope $i0 $lift $bend]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]
            set fd [apply $cost [expr {exp($d)}] $points $slope $i0 $lift $bend]
        }
    }
    set w [expr {exp(($a + $b) / 2)}]
    if {$w < 1.01 * $lo || $w > 0.99 * $hi} { error "the floor width ran to the end of its range: $w A" }
    return $w
}

# Input pin from 10 nA to 100 nA: V = vin + n*UT*ln(I/10 nA); return {n vin}
proc fit::pin {Iin Viin temp} {
    variable kq
    set x {}
    set y {}
    foreach xi $Iin vi $Viin {
        if {$xi >= 0.99e-8 && $xi <= 1.01e-7} {
            lappend x [expr {log($xi / 1e-8)}]
            lappend y $vi
        }
    }
    if {[llength $x] < 5} { error "the pin fit needs 5 points from 10 nA to 100 nA, not [llength $x]" }
    lassign [line $x $y] vin perefold
    set n [expr {$perefold / ($kq * ($temp + 273.15))}]
    if {!($n > 0)} { error "the pin's slope factor is $n, not positive" }
    list $n $vin
}

# DAC's relative change from code 32 to 64, from the output with cal high at several codes:
# Ib2(c - 1/2) over Ib2(31.5) is 10^(-(I(c) - I(32))/slope)
proc fit::span {codes outputs slope} {
    if {[llength $codes] != [llength $outputs]} { error "[llength $codes] codes against [llength $outputs] outputs" }
    set at 0
    foreach c $codes o $outputs {
        if {$c == 32} { set ref $o; incr at }
    }
    if {$at == 0} { error "no output at code 32" }
    set saa 0.0
    set sar 0.0
    foreach c $codes o $outputs {
        if {$c == 32} continue
        set rho [expr {10 ** (-($o - $ref) / $slope)}]
        set a [expr {($c - 32.5) / 32.0 + $rho / 64.0}]
        set saa [expr {$saa + $a * $a}]
        set sar [expr {$sar + $a * ($rho - 1)}]
    }
    if {$saa == 0} { error "the span needs a code other than 32" }
    expr {$sar / $saa}
}

# Cal source as the fitted line reads it, from the output with cal high at code 32
proc fit::ical {out32 slope i0 span} {
    expr {$i0 * (1 + $span * (31.5 - 32) / 32) * 10 ** ($out32 / $slope)}
}

# Single pole that settles a step to 1/64 when the response does: last time outside 1/64 of
# the step after tstep, over ln 64. The response must end settled: its last 10 % within 1/64.
proc fit::settle_tau {t y tstep} {
    set before {}
    foreach ti $t yi $y {
        if {$ti < $tstep} { lappend before $yi }
    }
    if {[llength $before] < 2} { error "no samples before the step at $tstep s" }
    set tend [lindex $t end]
    set after {}
    foreach ti $t yi $y {
        if {$ti >= $tend - 0.1 * ($tend - $tstep)} { lappend after $yi }
    }
    set y0 [lindex $before end]
    set yf [expr {[tcl::mathop::+ {*}$after] / double([llength $after])}]
    set step [expr {$yf - $y0}]
    if {$step == 0} { error "the response does not move" }
    set band [expr {abs($step) / 64}]
    foreach yi $after {
        if {abs($yi - $yf) > $band} { error "the response has not settled to 1/64 by $tend s" }
    }
    set last $tstep
    foreach ti $t yi $y {
        if {$ti > $tstep && abs($yi - $yf) > $band} { set last $ti }
    }
    if {$last == $tstep} { error "the response settles within one sample" }
    expr {($last - $tstep) / log(64)}
}

# Trim search replayed from the comparator's six sampled levels: a level above half keeps the
# trial's bit. Return {trials code}: the six trial codes and the code the search ends on
proc fit::code_search {levels half} {
    if {[llength $levels] != 6} { error "a trim search takes 6 decisions, not [llength $levels]" }
    set code 0
    set trials {}
    foreach level $levels bit {32 16 8 4 2 1} {
        set trial [expr {$code + $bit}]
        lappend trials $trial
        if {$level > $half} { set code $trial }
    }
    list $trials $code
}

# Bisection of [low, high] replayed from the comparator's sampled levels, one a trial at the
# middle: a level above half moves high to the middle, else low. Return {trials low high}
proc fit::bisect {low high levels half} {
    if {!($low < $high)} { error "a bisection needs low < high, not $low and $high" }
    set trials {}
    foreach level $levels {
        set middle [expr {($low + $high) / 2.0}]
        lappend trials $middle
        if {$level > $half} { set high $middle } else { set low $middle }
    }
    list $trials $low $high
}

# First x where y crosses level, interpolated linearly
proc fit::crossing {x y level} {
    foreach xa [lrange $x 0 end-1] xb [lrange $x 1 end] ya [lrange $y 0 end-1] yb [lrange $y 1 end] {
        if {($ya - $level) * ($yb - $level) <= 0 && $ya != $yb} {
            return [expr {$xa + ($xb - $xa) * double($level - $ya) / ($yb - $ya)}]
        }
    }
    error "the signal does not cross $level"
}

# Figures "name = value" (optionally bench.name) of a text, as a dict
proc fit::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "$name is not a number: '$value'" }
            dict set figures $name $value
        }
    }
    return $figures
}

# Model card from the template: each @name@ becomes the figure in SI units (by the name's unit)
proc fit::card {template figures} {
    set scale {na 1e-9 ua 1e-6 us 1e-6 pa 1e-12 v 1}
    set out $template
    foreach name [lsort -unique [regexp -all -inline {@\w+@} $template]] {
        set key [string trim $name @]
        if {![dict exists $figures $key]} { error "no figure $key for the model card" }
        set value [dict get $figures $key]
        set unit [lindex [split $key _] end]
        if {[dict exists $scale $unit]} { set value [expr {$value * [dict get $scale $unit]}] }
        set out [string map [list $name [format %.9g $value]] $out]
    }
    return $out
}
