# Calibration yield over mismatch draws, with the model

source [file join [file dirname [info script]] .. tb cosim_model.tcl]
set cosim::tag yield
set root $cosim::root

# Draws, window and seed
set draws 500
set window 0.5
set seed 7
set corners {tt ss_cold ff_hot}
set varied {slope i0 span ical ith}

if {[llength $argv] >= 1} {
    set draws [lindex $argv 0]
}
set work [file join $root build yield]
set left_out {}
file mkdir $work

# Read each sample's model card, as the model bench wrote it: a list of dicts
proc samples_of {corner} {
    global work varied
    set found [lsort -dictionary [glob -nocomplain -directory [file join $work $corner spec model] ${corner}_sample_*]]
    if {[llength $found] < 2} {
        cosim::die "no model bench samples at $corner under $work/$corner"
    }
    set samples {}
    foreach folder $found {
        set file [file join $folder card.spice]
        if {[catch {open $file} in]} {
            # a draw whose model bench failed has no card: say so, and leave it out of the spread
            global left_out
            lappend left_out "[file tail $folder] (no card.spice: its model bench failed, see its command.log)"
            puts stderr "yield: leaving out [file tail $folder]: no card.spice"
            continue
        }
        set text [read $in]
        close $in
        set card {}
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $text] {
            if {![string is double -strict $value]} {
                cosim::die "[file tail $folder]: $key=$value is not a number"
            }
            dict set card $key $value
        }
        foreach key $varied {
            if {![dict exists $card $key]} {
                cosim::die "[file tail $folder]: no $key in its card"
            }
        }
        lappend samples $card
    }
    if {[llength $samples] < 20} {
        cosim::die "only [llength $samples] usable model bench samples at $corner"
    }
    return $samples
}

# Mean and covariance of the varied parameters over the samples
proc statistics {samples} {
    global varied
    set count [llength $samples]
    set mean {}
    foreach key [dict keys [lindex $samples 0]] {
        set sum 0.0
        foreach card $samples {
            set sum [expr {$sum + [dict get $card $key]}]
        }
        dict set mean $key [expr {$sum / $count}]
    }
    set cov {}
    foreach a $varied {
        set row {}
        foreach b $varied {
            set sum 0.0
            foreach card $samples {
                set sum [expr {$sum + ([dict get $card $a] - [dict get $mean $a]) * ([dict get $card $b] - [dict get $mean $b])}]
            }
            lappend row [expr {$sum / ($count - 1)}]
        }
        lappend cov $row
    }
    return [list $mean $cov]
}

# Lower Cholesky factor of a covariance matrix
proc cholesky {cov} {
    set n [llength $cov]
    set low [lrepeat $n [lrepeat $n 0.0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $i} {incr j} {
            set sum [lindex $cov $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $low $i $k] * [lindex $low $j $k]}]
            }
            if {$i == $j} {
                if {$sum <= 0} {
                    cosim::die "covariance is not positive definite at row $i"
                }
                lset low $i $j [expr {sqrt($sum)}]
            } else {
                lset low $i $j [expr {$sum / [lindex $low $j $j]}]
            }
        }
    }
    return $low
}

# One standard normal deviate (Box-Muller)
proc normal {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
}

# Intercept error (dB, positive reads low) of a draw at a final code
proc intercept_db {card code} {
    dict with card {
        return [expr {10 * log10($i0 * (1 + $span * ($code - 32) / 32.0) / 5e-9)}]
    }
}

expr {srand($seed)}
set edges [cosim::clock_edges 260]
set report {}
foreach corner $corners {
    puts stderr "yield: $corner: reading the model bench's samples"
    set samples [samples_of $corner]
    lassign [statistics $samples] mean cov
    set low [cholesky $cov]
    set n [llength $varied]
    set sigmas {}
    for {set i 0} {$i < $n} {incr i} {
        lappend sigmas [expr {sqrt([lindex $cov $i $i])}]
    }
    set dir [file join $work $corner draws]
    file mkdir $dir
    cosim::compile $dir

    # Draw with the covariance and with independent sigmas, from the same deviates
    foreach how {correlated independent} {
        set pass 0
        set worst_hi -1e9
        set worst_lo 1e9
        set code_lo 64
        set code_hi -1
        set railed 0
        expr {srand($seed)}
        for {set draw 1} {$draw <= $draws} {incr draw} {
            set z {}
            for {set i 0} {$i < $n} {incr i} {
                lappend z [normal]
            }
            set card $mean
            for {set i 0} {$i < $n} {incr i} {
                set key [lindex $varied $i]
                if {$how eq "correlated"} {
                    set step 0.0
                    for {set k 0} {$k <= $i} {incr k} {
                        set step [expr {$step + [lindex $low $i $k] * [lindex $z $k]}]
                    }
                } else {
                    set step [expr {[lindex $sigmas $i] * [lindex $z $i]}]
                }
                dict set card $key [expr {[dict get $mean $key] + $step}]
            }
            set rows [cosim::run $dir draw $card 250 $edges {65 1} {2 1}]
            set at [cosim::levels $rows 235]
            if {![dict get $at done]} {
                cosim::die "$corner draw $draw: done low at 235 us"
            }
            set code [dict get $at d]
            set err [intercept_db $card $code]
            if {abs($err) <= $window} {
                incr pass
            }
            set worst_hi [expr {max($worst_hi, $err)}]
            set worst_lo [expr {min($worst_lo, $err)}]
            set code_lo [expr {min($code_lo, $code)}]
            set code_hi [expr {max($code_hi, $code)}]
            if {$code == 0 || $code == 63} {
                incr railed
            }
            if {$draw % 100 == 0} {
                puts stderr "yield: $corner $how: $draw draws, $pass within +/-$window dB"
            }
        }
        lappend report [format "%-8s %-12s %4d/%d within +/-%.1f dB (%.2f %%), error %+.3f to %+.3f dB, codes %d to %d, %d at a rail" \
            $corner $how $pass $draws $window [expr {100.0 * $pass / $draws}] $worst_lo $worst_hi $code_lo $code_hi $railed]
        puts stderr "yield: [lindex $report end]"
    }

    # Parameters' spread over the transistor draws
    set line [format "%-8s %d transistor draws:" $corner [llength $samples]]
    for {set i 0} {$i < $n} {incr i} {
        set key [lindex $varied $i]
        append line [format " %s %.5g (sigma %.3g)" $key [dict get $mean $key] [lindex $sigmas $i]]
    }
    lappend report $line
}

foreach item $left_out {
    lappend report "left out of the spread: $item"
}
puts [join $report \n]
