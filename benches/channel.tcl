# Euplo channel benches that a plain deck cannot be
#
#   tclsh benches/channel.tcl cal|calsim|stability
#   tclsh benches/channel.tcl calsim EN_US    the late case with en EN_US after vdd at 90 % (make enable)
#
# cal and calsim run the logic in d_cosim, which allows one analysis a deck, and compare its code
# with the DC trim search's, so each needs more than one deck. stability cuts each loop open inside
# a copy of the cells, which a deck cannot do: sign-off drops a deck's own copies of the cells.
# Every other channel bench is a plain deck of benches/.

set root [file normalize [file join [file dirname [info script]] ..]]

set mode [lindex $argv 0]
foreach {var name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "channel: $name is not set"
        exit 2
    }
    set $var $env($name)
}

# Start a deck: models, cells, the analog top and the fixture; a skew moves the correct trim code by
# that many LSB with a known current into the Ib2 node
proc deck_start {title {skew 0} {cells ""}} {
    global header netlist root
    if {$cells eq ""} { set cells $netlist }
    # draws carry the kit's binned weak-inversion nfet term (signoff/pending, nfet_weak_inversion_mismatch);
    # no effect without mismatch
    set lines [list "* $title" ".include $header" ".param sw_mm_vth0_sky130_fd_pr__nfet_01v8=7.4e-3" \
        ".include $cells" ".include $root/netlist/euplo_afe.spice" ".include $root/benches/fixture.inc"]
    if {$skew != 0} { lappend lines "iskew vdd xdut.ib2 dc [expr {$skew * 62.5e-12}]" }
    join [concat $lines {""}] \n
}

# Run one deck and return its log; any ngspice error stops the bench
proc simulate {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "$text\n.end"
    close $out
    puts stderr "channel: running $name"
    if {[catch {exec ngspice -b $deck > [file join $dir $name.log] 2>@1} message]} {
        puts stderr "channel: ngspice failed on $name: [lindex [split $message \n] 0]"
        exit 1
    }
    set log [read [set in [open [file join $dir $name.log]]]]
    close $in
    foreach pattern {{(?m)^Error} {(?m)^ERROR} {simulation\(s\) aborted} {(?m)^doAnalyses: }} {
        if {[regexp -line "$pattern.*" $log line]} {
            puts stderr "channel: $name: $line"
            exit 1
        }
    }
    return $log
}

# Read "name = number" from a log; a missing value stops the bench
proc value {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        puts stderr "channel: no value of $name in the log"
        exit 1
    }
    return $number
}

# Supply and enable at a given time, and the logic in d_cosim
proc logic_lines {enable} {
    global root
    set cosim [string map [list \$ROOT $root] [read [set in [open $root/benches/cosim.inc]]]]
    close $in
    return "vsup vdd 0 {vdd}\nven en 0 pwl(0 0 $enable 0 [expr {[string trimright $enable u] + 0.1}]u {vdd})\n$cosim"
}

# The code that the logic drives, from measures named PREFIX0 to PREFIX5 of the d lines
proc code_of {log {prefix d}} {
    global vdd
    set code 0
    foreach bit {0 1 2 3 4 5} {
        if {[value $log $prefix$bit] > $vdd / 2} { incr code [expr {1 << $bit}] }
    }
    return $code
}

# Static levels, the photodiode's sweep source, and the control lines before an analysis
set static "vsup vdd 0 {vdd}\nvsw sw 0 0\nbpd ph pd i = 1e-8 * pow(10, v(sw) / 10)\n.include $root/benches/static.inc\n"
set control ".control\nset num_threads=1\noption noinit\nlet hi = @vsup\[dc\]\nset hi = \"\$&hi\"\n"

# Control lines that put a code on the static sources
proc code_lines {code} {
    join [lmap bit {0 1 2 3 4 5} {
        format "alter vd%d dc = %s" $bit [expr {($code >> $bit) & 1 ? "\$hi" : 0}]
    }] \n
}

# A copy of the cells with every transistor gate on one node of one cell cut off from it: 1 GH keeps
# the DC path, 1 F brings the test signal, and a dummy of each cut device (drain and source tied)
# loads the node, so both sides keep their impedance
proc break_node {cell node file} {
    global netlist
    set text [string map [list "\n+" " "] [read [set in [open $netlist]]]]
    close $in
    lassign {{} 0 0} out inside cut
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            if {$cut == 0} {
                puts stderr "channel: no transistor gate on $node in $cell"
                exit 1
            }
            lappend out "Lbreak $node ${node}_x 1e9" "Cbreak ${node}_x ${node}_ac 1" "Vbreak ${node}_ac 0 dc 0 ac 1"
            set inside 0
        } elseif {$inside && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*fet.*)$} $line -> name drain gate source rest]
                  && $gate eq $node} {
            incr cut
            lappend out "$name $drain ${gate}_x $source$rest"
            set line "${name}dummy $source $gate $source$rest"
        }
        lappend out $line
    }
    puts [set handle [open $file w]] [join $out \n]
    close $handle
}

switch -- $mode {
    cal {
        # the logic from en at 20 us: its code, and its trial code and the Ib2 node just before each
        # decision, on the clock edges E4 to E9
        set skew [expr {[info exists env(SIGNOFF_SKEW)] && $env(SIGNOFF_SKEW) ne "" ? $env(SIGNOFF_SKEW) : 0}]
        set text "[deck_start "Euplo calibration with the logic" $skew][logic_lines 20u]ipd ph pd dc 10n\n"
        append text ".control\nset num_threads=1\noption noinit\ntran 0.2u 230u\nlet done_level = v(done) / v(vdd)\n"
        append text "meas tran tdone when done_level=0.5 rise=1\n"
        foreach k {1 2 3 4 5 6} at {90e-6 110e-6 130e-6 150e-6 170e-6 190e-6} {
            set at [expr {$at - 0.2e-6}]
            append text "meas tran vib2_$k find v(xdut.ib2) at=$at\n"
            foreach bit {0 1 2 3 4 5} { append text "meas tran t${k}_$bit find v(d$bit) at=$at\n" }
        }
        foreach bit {0 1 2 3 4 5} { append text "meas tran f$bit find v(d$bit) at=225u\n" }
        set log [simulate cal "$text.endc"]
        set code [code_of $log f]
        set trials [lmap k {1 2 3 4 5 6} { code_of $log t${k}_ }]

        # the DC trim search, then the settled Ib2 node at each of the logic's trial codes
        set text "[deck_start "Euplo trim search and settled Ib2 node" $skew]$static$control.include $root/benches/search.inc\n"
        append text "alter vcal dc = \$hi\nalter vcen dc = \$hi\n"
        foreach trial $trials k {1 2 3 4 5 6} {
            append text "[code_lines $trial]\nop\nlet vib2 = v(xdut.ib2)\necho \"settled_$k = \$&vib2\"\n"
        }
        set search [simulate search "$text.endc"]
        set settled [lmap k {1 2 3 4 5 6} { value $search settled_$k }]

        # one LSB of the Ib2 node in volts from the first two trials, 16 LSB apart
        set lsb_v [expr {abs([lindex $settled 1] - [lindex $settled 0]) / abs([lindex $trials 1] - [lindex $trials 0])}]
        if {!($lsb_v > 0)} { puts stderr "channel: the Ib2 node did not move between the first two trials"; exit 1 }
        foreach k {1 2 3 4 5 6} trial $trials volts $settled {
            set error [expr {([value $log vib2_$k] - $volts) / $lsb_v}]
            puts stderr "channel: decision $k, trial code $trial, Ib2 node [format %.3f $error] LSB from its settled value"
            puts "settle_lsb = $error"
        }
        set search_code [expr {int([value $search code])}]
        puts "done_us = [expr {([value $log tdone] - 20e-6) * 1e6}]"
        puts "skew_lsb = $skew"
        puts "code = $code"
        puts "search_code = $search_code"
        puts "code_err_lsb = [expr {$code - $search_code}]"
    }
    calsim {
        # calibration from the settled operating point at full vdd, en at 60 us: no start-up precedes it
        set text "[deck_start "Euplo calibration on the settled supply"][logic_lines 60u]ipd ph pd dc 10n\n"
        append text ".control\nset num_threads=1\noption noinit\ntran 0.2u 300u\nlet done_level = v(done) / v(vdd)\n"
        append text "meas tran tdone when done_level=0.5 rise=1\nmeas tran vbefore find v(iin) at=59u\nmeas tran vafter find v(iin) at=295u\n"
        foreach bit {0 1 2 3 4 5} { append text "meas tran d$bit find v(d$bit) at=295u\n" }
        set log [simulate calsim "$text.endc"]
        set code [code_of $log]
        puts "done_us = [expr {([value $log tdone] - 60e-6) * 1e6}]"
        puts "viin_before_en_v = [value $log vbefore]"
        puts "viin_after_done_v = [value $log vafter]"
        puts "code = $code"

        # supply ramp 0 to vdd in 10 us, reset released at 10 us; en raised with the supply, or LATE us
        # after vdd reached 90 % (9 us), 0.9 us before a clock edge, so the first decision comes as
        # early after en as it can (61 us); the logic's outputs swing with the supply that feeds it.
        # LATE is the datasheet's enable delay, 160 us, unless given: a whole number of clock periods
        set late [expr {[llength $argv] > 1 ? [lindex $argv 1] : 160}]
        if {![string is integer -strict $late] || $late < 0 || $late % 20 != 0} {
            puts stderr "channel: the late enable must be a whole number of 20 us clock periods, not $late"
            exit 2
        }
        set en_late [expr {9 + $late}]
        set codes {}
        foreach {case enable stop} [list late "pwl(0 0 ${en_late}u 0 [expr {$en_late + 0.1}]u {vdd})" \
                                       [expr {$en_late + 190}] with_vdd "pwl(0 0 10u {vdd})" 340] {
            set logic [string map [list "vsup vdd 0 {vdd}" "vsup vdd 0 pwl(0 0 10u {vdd})" \
                "vrst rst_n 0 pwl(0 0 2u 0 2.1u {vdd})" "vrst rst_n 0 pwl(0 0 10u 0 10.1u {vdd})"] [logic_lines 20u]]
            regsub {(?n)^ven en 0 .*$} $logic "ven en 0 $enable" logic
            foreach from {ld0 ld1 ld2 ld3 ld4 ld5 lcal lcen} {
                regsub "(?n)^(r\\w+) $from (\\w+) 1k$" $logic "b$from ${from}s 0 v = v($from) * v(vdd) / {vdd}\n\\1 ${from}s \\2 1k" logic
            }
            set text "[deck_start "Euplo calibration from a supply ramp, en $case"]${logic}ipd ph pd dc 10n\n"
            append text ".control\nset num_threads=1\noption noinit\noption method=gear\ntran 0.2u ${stop}u\n"
            foreach bit {0 1 2 3 4 5} { append text "meas tran d$bit find v(d$bit) at=[expr {$stop - 5}]u\n" }
            dict set codes $case [code_of [simulate calsim_$case "$text.endc"]]
        }

        # on the settled supply: the residual -e(50 nA) at the logic's code, then the DC trim search
        set text "[deck_start "Euplo residual at code $code and trim search"]$static$control"
        append text "[code_lines $code]\nalter vsw dc = 6.9897\nop\nlet iout = i(vadc)\necho \"iout = \$&iout\"\n"
        append text "alter vsw dc = 0\n.include $root/benches/search.inc\n.endc"
        set log [simulate calsim_search $text]
        set search [expr {int([value $log code])}]
        puts "residual_db = [expr {-([value $log iout] - 200e-9) / 20e-9}]"
        puts "search_code = $search"
        foreach case {late with_vdd} {
            puts "code_ramp_$case = [dict get $codes $case]"
            puts "ramp_err_lsb = [expr {[dict get $codes $case] - $search}]"
        }
    }
    stability {
        # each loop as: name; the cell and the node where its gates are cut; the node as the bench
        # sees it. The extracted core is flat, so its loops are cut on the core's own nets.
        set loops {
            in_m6    euplo_stage    in      xdut.stage
            in_m7    euplo_stage    ib2     xdut.ib2
            ref_m6   euplo_refstage in      xdut.r50
            ref_m7   euplo_refstage ib2     xdut.r5
            in_m5    euplo_stage    g5      xdut.xcore.g5in
            ref_m5   euplo_refstage g5      xdut.xcore.g5ref
            replica  euplo_core     replica xdut.replica
            dump     euplo_core     dump    xdut.dump
            norm     euplo_norm     ib4     ib4
            dac      euplo_dac      iref    xdut.dacref
        }
        set flat [expr {![regexp -nocase -line {^\.subckt\s+euplo_stage\s} [read [set in [open $netlist]]]]}]
        close $in
        set corenet {xdut.stage in xdut.ib2 ib2 xdut.r50 r50 xdut.r5 r5 xdut.xcore.g5in g5in
                     xdut.xcore.g5ref g5ref xdut.replica replica xdut.dump dump}
        foreach {loop cell node probe} $loops {
            set path [dict get {euplo_stage xdut.xcore.xin euplo_refstage xdut.xcore.xref euplo_core xdut.xcore
                                euplo_norm xdut.xnorm euplo_dac xdut.xdac} $cell]
            if {$flat && [string match xdut.xcore* $path]} {
                set cell euplo_core
                set node [dict get $corenet $probe]
                set path xdut.xcore
            }
            break_node $cell $node [set broken [file join $dir $loop.spice]]
            set text "[deck_start "Euplo loop $loop at 10 nA and 10 uA" 0 $broken]vsup vdd 0 {vdd}\nipd ph pd dc 10n\n"
            append text ".include $root/benches/static.inc\n.control\nset num_threads=1\noption noinit\n"
            foreach iin {10n 10u} {
                append text "alter ipd dc = $iin\nop\nac dec 20 10 1g\nlet t = -v($probe)/v($path.${node}_x)\n"
                append text "let gain = db(t)\nlet phase = cph(t)*180/pi\nmeas ac fc when gain=0 fall=1\n"
                append text "meas ac ph find phase at=fc\nlet pm = 180 + ph\necho \"pm_$iin = \$&pm\"\n"
            }
            set log [simulate $loop "$text.endc"]
            foreach iin {10n 10u} {
                puts stderr "channel: loop $loop at $iin: phase margin [set pm [value $log pm_$iin]] deg"
                puts "pm_deg = $pm"
            }
        }
    }
    default { puts stderr "channel: unknown bench $mode"; exit 2 }
}
