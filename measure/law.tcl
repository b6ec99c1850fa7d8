# Euplo law measurement library

namespace eval law {
    variable S0 200e-9   ;# output slope, A/decade
    variable I0 5e-9     ;# intercept, A
    variable dB 20e-9    ;# output per dB, A
    variable script [file rootname [file tail $::argv0]]
}

# Report a failure as one line on stderr and exit non-zero
proc law::fail {msg} {
    variable script
    puts stderr "$script: [string map {\n { }} $msg]"
    exit 1
}

proc law::note {msg} {
    variable script
    puts stderr "$script: $msg"
}

# Check the argument count against the usage line
proc law::usage {text ok} {
    if {!$ok} { error "usage: $text" }
}

# Parse one decimal number (no SPICE suffixes, no NaN or Inf)
proc law::number {word {where ""}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || [scan $word %g v] != 1 || abs($v) > 1.7976931348623157e308} {
        error "${where}not a finite number: '$word'"
    }
    return $v
}

proc law::column_index {word} {
    if {![regexp {^(0|[1-9][0-9]*)$} $word]} { error "column must be 0, 1, 2 ...: '$word'" }
    return $word
}

# Read a wrdata table (a header line, then rows of numbers); return the given columns
proc law::table {file args} {
    if {![file isfile $file]} { error "$file: no such file" }
    set f [open $file]
    set lines [split [string trimright [read $f]] \n]
    close $f
    if {[llength $lines] == 0} { error "$file: empty file" }
    if {![catch {foreach w [regexp -all -inline {\S+} [lindex $lines 0]] { number $w }}]} {
        error "$file: line 1 is not a header of column names"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { error "$file: line $n is blank" }
        set row [lmap w $words { number $w "$file: line $n: " }]
        if {[llength $rows] && [llength $row] != [llength [lindex $rows 0]]} {
            error "$file: line $n has [llength $row] columns, not [llength [lindex $rows 0]]"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$file: no data rows" }
    set width [llength [lindex $rows 0]]
    lmap c $args {
        if {[column_index $c] >= $width} { error "$file: no column $c (columns 0 to [expr {$width-1}])" }
        lmap row $rows { lindex $row $c }
    }
}

# Read a sweep of Iin (x) against Iout (y): at least 2 points, Iin > 0
proc law::sweep {file {xcol 0} {ycol 1}} {
    lassign [table $file $xcol $ycol] x y
    if {[llength $x] < 2} { error "$file: [llength $x] point, a sweep needs 2" }
    foreach xi $x { if {$xi <= 0} { error "$file: Iin = $xi is not positive" } }
    return [list $x $y]
}

# Read a transient (time in column 0): at least 2 points, time not decreasing
proc law::transient {file {col 1}} {
    lassign [table $file 0 $col] t y
    if {[llength $t] < 2} { error "$file: [llength $t] point, a transient needs 2" }
    foreach ta [lrange $t 0 end-1] tb [lrange $t 1 end] {
        if {$tb < $ta} { error "$file: time goes back from $ta to $tb" }
    }
    return [list $t $y]
}

proc law::log10s {x} {
    lmap xi $x { expr {log10($xi)} }
}

# Fit Iout = slope*log10(Iin/Iz) by least squares; return {slope A/decade, Iz A}
proc law::fit {x y} {
    set n [llength $x]
    if {$n < 2} { error "the fit needs 2 points, not $n" }
    set u [log10s $x]
    set um [expr {[tcl::mathop::+ {*}$u]/$n}]
    set ym [expr {[tcl::mathop::+ {*}$y]/$n}]
    set suu 0.0
    set suy 0.0
    foreach ui $u yi $y {
        set suu [expr {$suu + ($ui-$um)**2}]
        set suy [expr {$suy + ($ui-$um)*($yi-$ym)}]
    }
    if {$suu == 0} { error "the fit needs 2 distinct Iin" }
    set slope [expr {$suy/$suu}]
    if {$slope == 0} { error "the fitted line is flat: no zero crossing" }
    set Iz [expr {10**($um - $ym/$slope)}]
    return [list $slope $Iz]
}

# Compute e(Iin) against the ideal law, in dB
proc law::e {Iin Iout} {
    variable S0; variable I0; variable dB
    expr {($Iout - $S0*log10($Iin/$I0))/$dB}
}

proc law::errors {x y} {
    lmap xi $x yi $y { e $xi $yi }
}

# Return {largest most-negative} of a list
proc law::worst {values} {
    if {[llength $values] == 0} { error "no values to judge" }
    list [tcl::mathfunc::max {*}$values] [tcl::mathfunc::min {*}$values]
}

# Convert a zero crossing to intercept error, dB (positive reads low)
proc law::intercept_db {Iz} {
    variable I0
    if {!($Iz > 0 && $Iz < Inf)} { error "zero crossing Iz = $Iz is not a current" }
    expr {10*log10($Iz/$I0)}
}

# Interpolate y at x0 linearly (x ascending or descending)
proc law::at {x y x0} {
    foreach xa [lrange $x 0 end-1] xb [lrange $x 1 end] ya [lrange $y 0 end-1] yb [lrange $y 1 end] {
        if {($xa-$x0)*($xb-$x0) <= 0} {
            if {$xa == $xb} { return $yb }
            return [expr {$ya + ($yb-$ya)*($x0-$xa)/($xb-$xa)}]
        }
    }
    error "$x0 lies outside the data ([lindex $x 0] to [lindex $x end])"
}

# Interpolate a sweep at Iin = x0, linearly in log10(Iin)
proc law::at_log {x y x0} {
    if {$x0 < [tcl::mathfunc::min {*}$x] || $x0 > [tcl::mathfunc::max {*}$x]} {
        error "Iin = $x0 lies outside the sweep ([lindex $x 0] to [lindex $x end])"
    }
    at [log10s $x] $y [expr {log10($x0)}]
}

# List the time spans {start end} that y(t), linear between samples, spends in [lo, hi] within [t0, t1]
proc law::inside {t y lo hi t0 t1} {
    if {!($t0 < $t1)} { error "empty window $t0 to $t1" }
    set tw [list $t0]
    set yw [list [at $t $y $t0]]
    foreach ti $t yi $y {
        if {$ti > $t0 && $ti < $t1} { lappend tw $ti; lappend yw $yi }
    }
    lappend tw $t1
    lappend yw [at $t $y $t1]
    set spans {}
    foreach ta [lrange $tw 0 end-1] tb [lrange $tw 1 end] ya [lrange $yw 0 end-1] yb [lrange $yw 1 end] {
        # find the part of the segment inside the band, as fractions sa..sb
        if {$ya == $yb} {
            if {$ya < $lo || $ya > $hi} continue
            set sa 0.0; set sb 1.0
        } else {
            set s1 [expr {($lo-$ya)/($yb-$ya)}]
            set s2 [expr {($hi-$ya)/($yb-$ya)}]
            set sa [expr {max(0.0, min($s1, $s2))}]
            set sb [expr {min(1.0, max($s1, $s2))}]
            if {$sa > $sb} continue
        }
        set ts [expr {$sa == 0 ? $ta : $ta + $sa*($tb-$ta)}]
        set te [expr {$sb == 1 ? $tb : $ta + $sb*($tb-$ta)}]
        # join a span that continues the previous one
        if {[llength $spans] && [lindex $spans end 1] == $ts} {
            lset spans end 1 $te
        } else {
            lappend spans [list $ts $te]
        }
    }
    return $spans
}

# Find the first time within [t0, t1] at which y is in [lo, hi]
proc law::first_entry {t y lo hi t0 t1} {
    set spans [inside $t $y $lo $hi $t0 $t1]
    if {[llength $spans] == 0} { error "the signal never enters $lo to $hi" }
    lindex $spans 0 0
}

# Find the last entry into [lo, hi] within [t0, t1]; y must end inside
proc law::last_entry {t y lo hi t0 t1} {
    set spans [inside $t $y $lo $hi $t0 $t1]
    if {[llength $spans] == 0} { error "the signal never enters $lo to $hi" }
    if {[lindex $spans end 1] != $t1} { error "the signal is outside $lo to $hi at $t1" }
    lindex $spans end 0
}

# Print figures as "name = number" lines, all checked before the first is printed
proc law::put {args} {
    foreach {name value} $args {
        if {!($value == $value && abs($value) < Inf)} { error "$name is not a finite number: $value" }
    }
    foreach {name value} $args {
        puts [format "%s = %.6g" $name $value]
    }
}

# Solve A x = r for a small dense system by Gaussian elimination with partial pivoting
proc law::solve {A r} {
    set n [llength $r]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $A $i $k]) > abs([lindex $A $p $k])} { set p $i }
        }
        if {[lindex $A $p $k] == 0} { error "singular spline system" }
        if {$p != $k} {
            set row [lindex $A $k]; lset A $k [lindex $A $p]; lset A $p $row
            set v [lindex $r $k]; lset r $k [lindex $r $p]; lset r $p $v
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {double([lindex $A $i $k]) / [lindex $A $k $k]}]
            if {$f == 0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset A $i $j [expr {[lindex $A $i $j] - $f * [lindex $A $k $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $A $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$s / [lindex $A $i $i]}]
    }
    return $x
}

# Cubic spline through (u, y), u ascending, with not-a-knot ends (a cubic is reproduced exactly);
# return its values at the points ue, which must lie within u
proc law::spline {u y ue} {
    set n [llength $u]
    if {$n < 4} { error "a spline needs 4 points, not $n" }
    set h [lmap a [lrange $u 0 end-1] b [lrange $u 1 end] {
        if {!($b > $a)} { error "spline points must ascend: $a then $b" }
        expr {$b - $a}
    }]
    # second-derivative halves c: continuity of slope inside, third derivative at both end knots
    set A {}
    set r {}
    set row [lrepeat $n 0.0]
    lset row 0 [lindex $h 1]; lset row 1 [expr {-([lindex $h 0] + [lindex $h 1])}]; lset row 2 [lindex $h 0]
    lappend A $row; lappend r 0.0
    for {set i 1} {$i < $n - 1} {incr i} {
        set h0 [lindex $h [expr {$i - 1}]]
        set h1 [lindex $h $i]
        set row [lrepeat $n 0.0]
        lset row [expr {$i - 1}] $h0; lset row $i [expr {2 * ($h0 + $h1)}]; lset row [expr {$i + 1}] $h1
        lappend A $row
        lappend r [expr {3 * (([lindex $y [expr {$i + 1}]] - [lindex $y $i]) / $h1
                              - ([lindex $y $i] - [lindex $y [expr {$i - 1}]]) / $h0)}]
    }
    set row [lrepeat $n 0.0]
    lset row end-2 [lindex $h end]; lset row end-1 [expr {-([lindex $h end-1] + [lindex $h end])}]; lset row end [lindex $h end-1]
    lappend A $row; lappend r 0.0
    set c [solve $A $r]
    lmap t $ue {
        if {$t < [lindex $u 0] - 1e-12 || $t > [lindex $u end] + 1e-12} { error "$t lies outside the spline's points" }
        set i 0
        while {$i < $n - 2 && $t > [lindex $u [expr {$i + 1}]]} { incr i }
        set hi [lindex $h $i]
        set d [expr {$t - [lindex $u $i]}]
        set ci [lindex $c $i]
        set cj [lindex $c [expr {$i + 1}]]
        set b [expr {([lindex $y [expr {$i + 1}]] - [lindex $y $i]) / $hi - $hi * (2 * $ci + $cj) / 3}]
        expr {[lindex $y $i] + $b * $d + $ci * $d * $d + ($cj - $ci) / (3 * $hi) * $d * $d * $d}
    }
}

# Fill a sweep read at fewer points onto the grid of N points a decade over the same range, by the
# spline in log10(Iin); the range must hold a whole number of grid steps. Return {x y} on the grid.
proc law::fill {x y n} {
    if {![string is integer -strict $n] || $n < 1} { error "points a decade must be a positive integer: '$n'" }
    if {[lindex $x 0] > [lindex $x end]} {
        set x [lreverse $x]
        set y [lreverse $y]
    }
    set u [log10s $x]
    set span [expr {([lindex $u end] - [lindex $u 0]) * $n}]
    set steps [expr {round($span)}]
    if {$steps < 1 || abs($span - $steps) > 1e-6} {
        error "[lindex $x 0] to [lindex $x end] is no whole number of steps of 1/$n decade"
    }
    set grid [lmap k [lseq 0 $steps] { expr {[lindex $u 0] + double($k) / $n} }]
    lset grid end [lindex $u end]
    list [lmap g $grid { expr {10**$g} }] [spline $u $y $grid]
}

proc law::lseq {a b} {
    set l {}
    for {set i $a} {$i <= $b} {incr i} { lappend l $i }
    return $l
}
