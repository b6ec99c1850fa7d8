# Euplo model deck pieces

# Report and stop, named by the script that sources this file
proc stop {message} {
    puts stderr "$::who: [string map {\n { }} $message]"
    exit 1
}

proc note {message} {
    puts stderr "$::who: $message"
}

# Read a file; one that cannot be read stops the script
proc read_file {path} {
    if {[catch {open $path} in]} { stop "cannot read $path" }
    set text [read $in]
    close $in
    return $text
}

# Replace one line pattern in a netlist text; a pattern that matches nothing stops the bench
proc edit {text pattern with what} {
    if {![regsub -line $pattern $text $with text]} { stop "$what has no line like '$pattern'" }
    return $text
}

# Bench fixture for the model: the bias sources go, the model takes the channel's place
proc fixture_model {} {
    global root
    set text [read_file $root/benches/fixture.inc]
    foreach name {ib50 ib3 ib4} {
        set text [edit $text "^b$name .*\$\n?" "" benches/fixture.inc]
        set text [edit $text "^r[string range $name 1 end] .*\$\n?" "" benches/fixture.inc]
    }
    edit $text {^xdut vdd 0 iin iout ib50 ib3 ib4 (d0 d1 d2 d3 d4 d5 cal cmp_en cmp) euplo_afe$} \
        {nmodel vdd 0 iin iout \1 euplo_fit} benches/fixture.inc
}

# Supply and photodiode 10 nA * 10^(v(sw)/10); with the static logic levels of benches/static.inc
set supply_lines {
vsup vdd 0 {vdd}
vsw sw 0 0
bpd ph pd i = 1e-8 * pow(10, v(sw) / 10)
}
set source_lines "$supply_lines.include $root/benches/static.inc\n"

set control_start ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit"

# Control lines that set the code sources to CODE, a number or a control variable ($trial);
# vectors live in the plot of the last analysis, so the search keeps its state in variables
proc code_lines {code} {
    global vdd
    set lines ""
    foreach bit {0 1 2 3 4 5} {
        set weight [expr {1 << $bit}]
        append lines "let level = $vdd*(floor($code/$weight) - 2*floor($code/[expr {2 * $weight}]))\n"
        append lines "alter vd$bit dc = \$&level\n"
    }
    return $lines
}

# Control lines of the trim search, as the logic runs it: six operating points with cal high
proc search_lines {{probe ""}} {
    global vdd
    set lines "alter vsw dc = 0\nalter vcal dc = $vdd\nalter vcen dc = $vdd\nset code = 0\nset bit = 32\nrepeat 6\n"
    append lines "let trial = \$code + \$bit\nset trial = \"\$&trial\"\n[code_lines {$trial}]op\nlet decision = v(cmp)\n"
    append lines "echo \"trial = \$trial\"\necho \"decision = \$&decision\"\n"
    if {$probe ne ""} {
        append lines "let output = $probe\necho \"trial_output = \$&output\"\n"
    }
    append lines "if decision > [expr {$vdd / 2.0}]\nset code = \$trial\nend\nlet next = \$bit/2\nset bit = \"\$&next\"\nend\necho \"code = \$code\"\n"
}

# A successive approximation run in one transient, for a search whose trials must not each be an
# operating point: with a trial a few pA from the comparator's trip its inverters sit at
# full gain, where Newton's method does not converge (the operating point falls back to a transient
# one), whereas in time they settle. Trial k (0 to n-1) holds from start + k*hold to
# start + (k+1)*hold; 0.1 us before its end v(cmp) is sampled onto a held level (a 1 ns track onto
# 1 pF, 1 T to ground, so it holds for a second). Returns {lines bits}: the netlist lines, and for
# each trial the expression of its bit, 0 before the trial, 1 during it, then 1 if the held level is
# high (keep = high) or low (keep = low). Node and source names start with the given name.
proc sar_lines {name n start hold keep} {
    global vdd
    set half [expr {$vdd / 2.0}]
    set edge 10e-9
    set lines {}
    set bits {}
    for {set k 0} {$k < $n} {incr k} {
        set on [expr {$start + $k * $hold}]
        set end [expr {$on + $hold}]
        lappend lines [format "v${name}on$k ${name}on$k 0 pwl(0 0 %.9g 0 %.9g 1)" $on [expr {$on + $edge}]]
        lappend lines [format "v${name}win$k ${name}win$k 0 pwl(0 0 %.9g 0 %.9g 1 %.9g 1 %.9g 0)" \
            [expr {$end - 100e-9}] [expr {$end - 90e-9}] [expr {$end - 20e-9}] [expr {$end - 10e-9}]]
        lappend lines [format "v${name}set$k ${name}set$k 0 pwl(0 0 %.9g 0 %.9g 1)" $end [expr {$end + $edge}]]
        lappend lines "b${name}h$k 0 ${name}h$k i = 1m * v(${name}win$k) * (v(cmp) - v(${name}h$k))"
        lappend lines "c${name}h$k ${name}h$k 0 1p"
        lappend lines "r${name}h$k ${name}h$k 0 1t"
        set drop [expr {$keep eq "high" ? "(v(${name}h$k) > $half ? 0 : 1)" : "(v(${name}h$k) > $half ? 1 : 0)"}]
        lappend bits "v(${name}on$k) * (1 - v(${name}set$k) * $drop)"
    }
    list [join $lines \n] $bits
}

# Run one deck and return its log; any ngspice error stops the bench
proc simulate {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [open $deck w]
    puts $out $text
    puts $out ".end"
    close $out
    note "running $name"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        stop "ngspice failed on $name: [lindex [split $message \n] 0]"
    }
    set text [read_file $log]
    foreach pattern {{(?m)^Error} {(?m)^ERROR} {simulation\(s\) aborted} {(?m)^doAnalyses: } {(?m)^Warning: .*(not found|unknown)} {Transient op started}} {
        if {[regexp -line "$pattern.*" $text line]} { stop "$name: $line" }
    }
    return $text
}

# Read "name = number" from a log; a missing value stops the bench
proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> number] || ![string is double -strict $number]} {
        stop "no value of $name in the log"
    }
    return $number
}

# Every value of a name, in order
proc values {text name} {
    set found {}
    foreach {- number} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text] {
        if {![string is double -strict $number]} { stop "$name is not a number: '$number'" }
        lappend found $number
    }
    return $found
}

