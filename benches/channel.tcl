# Euplo channel benches
#
# One command bench for each figure that needs the trim search or more than one run:
#   tclsh benches/channel.tcl intercept|conformity|slope_tc|cal|transfer|idd|startup
# It writes its decks into $SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice,
# hands the written tables to measure/, and prints figures as "name = number".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure law.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "channel: $name is not set"
        exit 2
    }
    return $::env($name)
}

set mode [lindex $argv 0]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]

# Start a deck: models, cells, the analog top and the fixture
proc deck_start {title {skew 0} {meters 0}} {
    global header netlist root
    set top ".include $root/netlist/euplo_afe.spice"
    if {$skew != 0 || $meters} {
        set in [open $root/netlist/euplo_afe.spice]
        set top [read $in]
        close $in
    }
    if {$skew != 0} {
        # move the correct trim code by skew LSB: a known current into the Ib2 node of a copy of the top
        set amps [expr {$skew * 62.5e-12}]
        if {![regsub {(?n)^\.ends} $top "iskew vdd ib2 dc $amps\n.ends" top]} {
            puts stderr "channel: no .ends in netlist/euplo_afe.spice"
            exit 1
        }
    }
    if {$meters} {
        # 0 V ammeters on the nets between the blocks of the gain path, in a copy of the top
        set lines {}
        foreach {pattern with} {
            {^(xbias .*) r50 r5 cal50 } {\1 r50m r5m cal50m }
            {^(xnorm .*) nc nd } {\1 ncm ndm }
            {^(xcmp .*) ne } {\1 nem }
        } {
            if {![regsub -line $pattern $top $with top]} {
                puts stderr "channel: netlist/euplo_afe.spice has no line like '$pattern'"
                exit 1
            }
        }
        set meters "vmr50 r50m r50 0\nvmr5 r5m r5 0\nvmcal cal50m cal50 0\nvmnc nc ncm 0\nvmnd nd ndm 0\nvmne ne nem 0\n.ends"
        regsub {(?n)^\.ends} $top $meters top
    }
    return [join [list "* $title" ".include $header" ".include $netlist" $top \
        ".include $root/benches/fixture.inc" ""] \n]
}

# The drawn core is flat when extracted (x1/n becomes x1_n); name its inner nets either way
set flat_core [expr {![regexp -nocase -line {^\.subckt\s+euplo_stage\s} [read [set in [open $netlist]]]]}]
close $in
proc inner {stage node} {
    global flat_core
    if {$flat_core} {
        return xdut.xcore.${stage}_$node
    }
    return xdut.xcore.$stage.$node
}
# The stages' g5 nets as the core names them
proc core_net {stage node} {
    return xdut.xcore.[dict get {xin g5in xref g5ref} $stage]
}

# Skew of the correct trim code in LSB, from the row's conditions (cal bench only)
set skew 0
if {[info exists env(SIGNOFF_SKEW)] && $env(SIGNOFF_SKEW) ne ""} {
    set skew $env(SIGNOFF_SKEW)
}

# Run one deck and return its log; any ngspice error stops the bench
proc simulate {name text {stop 1}} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [open $deck w]
    puts $out $text
    puts $out ".end"
    close $out
    puts stderr "channel: running $name"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "channel: ngspice failed on $name: [lindex [split $message \n] 0]"
        if {!$stop} {
            return ""
        }
        exit 1
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{(?m)^Error} {(?m)^ERROR} {simulation\(s\) aborted} {(?m)^doAnalyses: }} {
        if {[regexp $pattern $text]} {
            regexp -line "$pattern.*" $text line
            puts stderr "channel: $name: $line"
            if {!$stop} {
                return ""
            }
            exit 1
        }
    }
    return $text
}

# Read "name = number" from a log; a missing value stops the bench
proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> number] || ![string is double -strict $number]} {
        puts stderr "channel: no value of $name in the log"
        exit 1
    }
    return $number
}

# Run a measure script and relay its figures, with a prefix where two runs print the same names
proc measure {script args} {
    global root
    if {[catch {exec tclsh [file join $root measure $script] {*}$args 2>@stderr} output]} {
        puts stderr "channel: measure/$script failed"
        exit 1
    }
    return $output
}

# Supply, enable at a given time, and the logic in d_cosim
proc logic_lines {enable} {
    global root
    set lines "vsup vdd 0 {vdd}\nven en 0 pwl(0 0 $enable 0 [expr {[string trimright $enable u] + 0.1}]u {vdd})\n"
    append lines [string map [list \$ROOT $root] [read [set in [open $root/benches/cosim.inc]]]]
    close $in
    return $lines
}

# The code that the logic drives, read from the d lines
proc code_of {log} {
    global vdd
    set code 0
    foreach bit {0 1 2 3 4 5} {
        if {[value $log d$bit] > $vdd / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Write a copy of the cells with every transistor gate on one node of one cell cut off from it: 1 GH
# keeps the DC path, 1 F brings the AC test signal, and a dummy of each cut device (drain and source
# tied) loads the node, so both sides keep their impedance
proc break_node {cells cell node file} {
    set text [string map [list "\n+" " "] $cells]
    set out {}
    set inside 0
    set cut 0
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
    set handle [open $file w]
    puts $handle [join $out \n]
    close $handle
    return $cut
}

# Control lines of the trim search: the SAR of the logic, run as DC operating points with cal = 1
proc search_lines {{after_reset ""} {after_op ""}} {
    return [string map [list AFTER $after_reset PRINT $after_op] {
set code = 0
set bit = 32
alterparam calon = 1
alterparam cmpon = 1
repeat 6
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  reset
  AFTER
  op
  PRINT
  let decision = v(cmp)
  let half = v(vdd)/2
  if decision > half
    set code = $trial
  end
  let next = $bit/2
  set bit = "$&next"
end
echo "code = $code"
}]
}

# Control lines of one law sweep, 10 nA to 10 uA at 10 points a decade, at the current code
proc sweep_lines {file {after_reset ""}} {
    return "
alterparam calon = 0
alterparam cmpon = 0
reset
$after_reset
dc vsw 0 30 1
wrdata $file i(vpdm) i(vadc)
"
}

# Photodiode for the DC benches: 10 nA * 10^(v(sw)/10)
set sweep_source {
vsup vdd 0 {vdd}
vsw sw 0 0
bpd ph pd i = 1e-8 * pow(10, v(sw) / 10)
.include ROOT/benches/static.inc
}
set sweep_source [string map [list ROOT $root] $sweep_source]

set control_start ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit"

switch -- $mode {
    intercept {
        # precalibration sweep at code 32, then the search and the sweep at its code; then each group
        # of the gain path as a ratio, from ammeters between the blocks
        set text [deck_start "Euplo intercept" 0 1]
        append text $sweep_source
        append text "$control_start\nalterparam code = 32\n[sweep_lines $dir/precal.dat]"
        append text [search_lines]
        append text "alterparam code = \$code\n[sweep_lines $dir/final.dat]\n"
        # the gain path's groups at 50 nA and at 10 uA, with the comparator's copy on
        append text {alterparam calon = 0
alterparam cmpon = 1
reset
dc vsw 6.9897 30 23.0103
let out_ratio_pct = 100*(-i(vadc)[0]/v.xdut.vmnc#branch[0] - 1)
let copy_ratio_pct = 100*(v.xdut.vmne#branch[0]/v.xdut.vmnd#branch[0] - 1)
let n_ratio_pct = 100*(v.xdut.vmr50#branch[0]/v.xdut.vmr5#branch[0]/10 - 1)
let cal_ratio_pct = 100*(v.xdut.vmcal#branch[0]/(50e-9 + (v(vdd)[0] - v(ib50)[0])/1e9) - 1)
let nc50 = v.xdut.vmnc#branch[0]
let nd50 = v.xdut.vmnd#branch[0]
let npoints = length(v(sw))
print out_ratio_pct copy_ratio_pct n_ratio_pct cal_ratio_pct nc50 nd50 npoints
let nc10u = v.xdut.vmnc#branch[1]
print nc10u
.endc}
        set log [simulate intercept $text]
        set code [value $log code]
        set ib2 [expr {3e-9 + $code * 62.5e-12}]
        set lsb_db [expr {10 * log10(($ib2 + 62.5e-12) / $ib2)}]
        set precal [measure intercept.tcl $dir/precal.dat 1 2]
        set final [measure intercept.tcl $dir/final.dat 1 2]
        regexp -line {^err_db = (\S+)} $precal -> precal_db
        regexp -line {^residual_db = (\S+)} $final -> residual_db
        puts "code = [expr {int($code)}]"
        puts "precal_db = $precal_db"
        puts $final
        puts "residual_lsb = [expr {$residual_db / $lsb_db}]"
        foreach name {out_ratio_pct copy_ratio_pct n_ratio_pct cal_ratio_pct} {
            puts "$name = [value $log $name]"
        }
        # the core's gain: NC's current from 50 nA to 10 uA against ND's, over ln(200)/ln(10)
        if {[value $log npoints] != 2} {
            puts stderr "channel: the gain-path sweep gave [value $log npoints] points, not 2"
            exit 1
        }
        set gain [expr {([value $log nc10u] - [value $log nc50]) / [value $log nd50] / (log(200) / log(10))}]
        puts "core_gain_pct = [expr {100 * ($gain - 1)}]"
    }
    conformity {
        set text [deck_start "Euplo conformity"]
        append text $sweep_source
        append text "$control_start\n[search_lines]"
        append text "alterparam code = \$code\n[sweep_lines $dir/final.dat]\n.endc"
        set log [simulate conformity $text]
        puts "code = [expr {int([value $log code])}]"
        puts [measure conformity.tcl $dir/final.dat 1 2]
    }
    slope_tc {
        # trim at 27 C, then hold the code at 0 and 70 C
        set text [deck_start "Euplo slope drift"]
        append text $sweep_source
        append text "$control_start\n[search_lines {option temp = 27}]"
        append text "alterparam code = \$code\n[sweep_lines $dir/t27.dat {option temp = 27}]"
        foreach temp {0 70} {
            append text "alterparam calon = 0\nalterparam cmpon = 0\nreset\noption temp = $temp\ndc vsw 0 30 1\nwrdata $dir/t$temp.dat i(vpdm) i(vadc)\n"
        }
        append text ".endc"
        set log [simulate slope_tc $text]
        puts "code = [expr {int([value $log code])}]"
        puts [measure slope_tc.tcl $dir/t27.dat $dir/t0.dat $dir/t70.dat 1 2]
    }
    cal {
        # the SAR's code against the DC search's, then the logic's own run from en; the Ib2 node's
        # voltage at each decision against its settled value at the same trial code
        set text [deck_start "Euplo trim search" $skew]
        append text $sweep_source
        append text "$control_start\n[search_lines {} {echo "trial_ib2 = $&v(xdut.ib2)"
echo "trial_code = $trial"}]\n.endc"
        set log [simulate search $text]
        set search [value $log code]
        set settled [regexp -all -inline -line {^trial_ib2 = (\S+)} $log]
        set trials [regexp -all -inline -line {^trial_code = (\S+)} $log]
        if {[llength $settled] != 12 || [llength $trials] != 12} {
            puts stderr "channel: the search printed [expr {[llength $settled] / 2}] trial voltages and [expr {[llength $trials] / 2}] trial codes, not 6"
            exit 1
        }
        set settled_at {}
        foreach {- code} $trials {- volts} $settled {
            dict set settled_at [expr {int($code)}] $volts
        }

        # decisions fall on the clock edges E4 to E9, 90 us to 190 us with en at 20 us
        set decisions {90e-6 110e-6 130e-6 150e-6 170e-6 190e-6}
        set text [deck_start "Euplo calibration with the logic" $skew]
        append text [logic_lines 20u]
        append text "ipd ph pd dc 10n\n"
        append text "$control_start\ntran 0.2u 230u\n"
        append text "meas tran tdone when v(done)=[expr {$vdd / 2}] rise=1\n"
        # the trial codes first: a measure named d0 would then stand for v(d0)
        foreach t $decisions k {1 2 3 4 5 6} {
            append text "meas tran vib2_$k find v(xdut.ib2) at=[expr {$t - 0.2e-6}]\n"
            foreach bit {0 1 2 3 4 5} {
                append text "meas tran d${bit}_$k find v(d$bit) at=[expr {$t - 0.2e-6}]\n"
            }
        }
        foreach bit {0 1 2 3 4 5} {
            append text "meas tran d$bit find v(d$bit) at=225u\n"
        }
        append text ".endc"
        set log [simulate cal $text]
        set code 0
        foreach bit {0 1 2 3 4 5} {
            if {[value $log d$bit] > $vdd / 2} {
                incr code [expr {1 << $bit}]
            }
        }

        # the logic's trial code at each decision; where a decision of the logic parted from the
        # search's (a final code 1 LSB off), its later trials are codes that the search never set,
        # and their settled Ib2 voltages come from operating points at those codes
        set logic_trials {}
        set missing {}
        foreach k {1 2 3 4 5 6} {
            set trial 0
            foreach bit {0 1 2 3 4 5} {
                if {[value $log d${bit}_$k] > $vdd / 2} {
                    incr trial [expr {1 << $bit}]
                }
            }
            lappend logic_trials $trial
            if {![dict exists $settled_at $trial] && $trial ni $missing} {
                lappend missing $trial
            }
        }
        if {[llength $missing]} {
            set text [deck_start "Euplo Ib2 node at the logic's own trial codes" $skew]
            append text $sweep_source
            append text "$control_start\nalterparam calon = 1\nalterparam cmpon = 1\n"
            foreach trial $missing {
                append text "alterparam code = $trial\nreset\nop\necho \"trial_ib2_$trial = \$&v(xdut.ib2)\"\n"
            }
            append text ".endc"
            set extra [simulate trials $text]
            foreach trial $missing {
                dict set settled_at $trial [value $extra trial_ib2_$trial]
            }
        }

        # one LSB of the Ib2 node in volts, from the first two settled trials, 16 LSB apart
        set lsb_v [expr {abs([lindex $settled 3] - [lindex $settled 1]) / 16.0}]
        if {$lsb_v <= 0} {
            puts stderr "channel: the Ib2 node did not move between the first two trials"
            exit 1
        }
        set worst 0
        foreach k {1 2 3 4 5 6} trial $logic_trials {
            set error [expr {([value $log vib2_$k] - [dict get $settled_at $trial]) / $lsb_v}]
            puts stderr "channel: decision $k, trial code $trial, Ib2 node [format %.3f $error] LSB from its settled value"
            puts "settle_lsb = $error"
        }
        puts "done_us = [expr {([value $log tdone] - 20e-6) * 1e6}]"
        puts "skew_lsb = $skew"
        puts "code = $code"
        puts "search_code = [expr {int($search)}]"
        puts "code_err_lsb = [expr {$code - int($search)}]"
    }
    transfer {
        # calibrate at 10 nA, then step through the range; read each point just before the next step
        set text [deck_start "Euplo transfer with the logic"]
        append text [logic_lines 20u]
        append text "ipd ph pd pwl(0 10n 300u 10n 300.1u 100n 400u 100n 400.1u 1u 500u 1u 500.1u 10u)\n"
        append text "$control_start\ntran 0.2u 600u\n"
        append text "meas tran tdone when v(done)=[expr {$vdd / 2}] rise=1\n"
        append text "wrdata $dir/transfer.dat i(vadc)\n.endc"
        set log [simulate transfer $text]
        set done [value $log tdone]
        puts "done_us = [expr {($done - 20e-6) * 1e6}]"
        puts [measure transfer.tcl $dir/transfer.dat $done "295e-6 10e-9 395e-6 100e-9 495e-6 1e-6 595e-6 10e-6" 1]
    }
    calsim {
        # power-up sequence with the supply settled: en raised 60 us after the start, as the ports require
        set text [deck_start "Euplo power-up calibration"]
        append text [logic_lines 60u] "ipd ph pd dc 10n\n"
        append text "$control_start\ntran 0.2u 300u\n"
        append text "meas tran tdone when v(done)=[expr {$vdd / 2}] rise=1\n"
        append text "meas tran vbefore find v(iin) at=59u\nmeas tran vafter find v(iin) at=295u\n"
        foreach bit {0 1 2 3 4 5} {
            append text "meas tran d$bit find v(d$bit) at=295u\n"
        }
        append text ".endc"
        set log [simulate calsim $text]
        set code [code_of $log]
        puts "done_us = [expr {([value $log tdone] - 60e-6) * 1e6}]"
        puts "viin_before_en_v = [value $log vbefore]"
        puts "viin_after_done_v = [value $log vafter]"
        puts "code = $code"

        # residual at that code: -e(50 nA), DC, cal = 0
        set text [deck_start "Euplo residual at code $code"]
        append text "vsup vdd 0 {vdd}\nipd ph pd dc 50n\n.include $root/benches/static.inc\n"
        append text "$control_start\nalterparam code = $code\nreset\nop\nlet iout = i(vadc)\nprint iout\n.endc"
        set iout [value [simulate calsim_residual $text] iout]
        puts "residual_db = [expr {-($iout - 200e-9) / 20e-9}]"

        # supply ramp 0 to vdd in 10 us, reset released at 10 us, en raised with the supply or 100 us
        # after it reached 90 %; where ngspice stops on the ramp the case is reported and left unprinted
        set codes {}
        foreach {case enable} {late {pwl(0 0 109u 0 109.1u {vdd})} with_vdd {pwl(0 0 10u {vdd})}} {
            set text [deck_start "Euplo calibration from a supply ramp, en $case"]
            set logic [string map [list "vsup vdd 0 {vdd}" "vsup vdd 0 pwl(0 0 10u {vdd})" \
                "vrst rst_n 0 pwl(0 0 2u 0 2.1u {vdd})" "vrst rst_n 0 pwl(0 0 10u 0 10.1u {vdd})"] [logic_lines 20u]]
            regsub {(?n)^ven en 0 .*$} $logic "ven en 0 $enable" logic
            # the logic's outputs swing with the supply that feeds it
            foreach {from to} {ld0 d0 ld1 d1 ld2 d2 ld3 d3 ld4 d4 ld5 d5 lcal cal lcen cmp_en} {
                regsub "(?n)^(r\\w+) $from $to 1k$" $logic "b$from ${from}s 0 v = v($from) * v(vdd) / {vdd}\n\\1 ${from}s $to 1k" logic
            }
            append text $logic "ipd ph pd dc 10n\n"
            append text "$control_start\noption method=gear\noption klu\ntran 0.2u 340u\n"
            foreach bit {0 1 2 3 4 5} {
                append text "meas tran d$bit find v(d$bit) at=335u\n"
            }
            append text ".endc"
            set log [simulate calsim_$case $text]
            dict set codes $case [code_of $log]
        }
        # each against the DC trim search on the settled supply
        set text [deck_start "Euplo trim search, settled supply"]
        append text $sweep_source
        append text "$control_start\n[search_lines]\n.endc"
        set search [expr {int([value [simulate calsim_search $text] code])}]
        puts "search_code = $search"
        foreach case {late with_vdd} {
            puts "code_ramp_$case = [dict get $codes $case]"
            puts "ramp_err_lsb = [expr {[dict get $codes $case] - $search}]"
        }
    }
    badinput {
        # dark input and overload, DC at the code of the settled channel
        set text [deck_start "Euplo bad input, DC"]
        append text "vsup vdd 0 {vdd}\nipd ph pd dc 0\n.include $root/benches/static.inc\n$control_start\n"
        foreach {name amps} {dark 0 over10u 10u over100u 100u} {
            append text "alter ipd dc = $amps\nop\nlet iout_$name = i(vadc)\nlet viin_$name = v(iin)\nprint iout_$name viin_$name\n"
        }
        append text ".endc"
        set log [simulate badinput_dc $text]
        foreach name {dark over10u over100u} {
            puts "iout_${name}_na = [expr {[value $log iout_$name] * 1e9}]"
            puts "viin_${name}_v = [value $log viin_$name]"
        }

        # en falling at 100 us, and the clock stopped at 100 us, both mid-calibration
        foreach {case change} {en_falls {ven en 0 pwl(0 0 20u 0 20.1u {vdd} 100u {vdd} 100.1u 0)} clock_stops {vclk clk 0 pwl(0 0 10u 0)}} {
            set text [deck_start "Euplo bad input, $case"]
            set logic [logic_lines 20u]
            if {$case eq "en_falls"} {
                regsub {(?n)^ven en 0 .*$} $logic $change logic
            } else {
                regsub {(?n)^vclk clk 0 .*$} $logic "vclk clk 0 pulse(0 {vdd} 10u 100n 100n 9.9u 20u 5)" logic
            }
            append text $logic "ipd ph pd dc 10n\n$control_start\ntran 0.2u 300u\n"
            append text "meas tran done_end find v(done) at=295u\nmeas tran cal_end find v(cal) at=295u\n"
            foreach bit {0 1 2 3 4 5} {
                append text "meas tran d$bit find v(d$bit) at=295u\n"
            }
            append text ".endc"
            set log [simulate badinput_$case $text]
            puts "${case}_done_v = [value $log done_end]"
            puts "${case}_cal_v = [value $log cal_end]"
            puts "${case}_code = [code_of $log]"
        }
    }
    oppoint {
        # every log device's Vds less 4 UT at Iin = 10 nA, codes 0 and 32 (the DR1 case), and the
        # floating pairs' Vsd less 4 UT at 10 uA, codes 0 and 63 (least headroom)
        set temp [need SIGNOFF_TEMP]
        set four_ut [expr {4 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
        set pairs {}
        foreach stage {xin xref} {
            lappend pairs ${stage}_m1 [inner $stage a] [inner $stage d1] ${stage}_m2 [inner $stage b] [core_net $stage g5]
        }
        set text [deck_start "Euplo log devices' drain voltage"]
        append text "vsup vdd 0 {vdd}\nipd ph pd dc 10n\n.include $root/benches/static.inc\n$control_start\n"
        foreach code {0 32} {
            append text "alterparam code = $code\nreset\nop\n"
            foreach node {stage ib2 r50 r5 replica dump} {
                append text "let v_${node}_$code = v(xdut.$node)\nprint v_${node}_$code\n"
            }
        }
        append text "alter ipd dc = 10u\n"
        foreach code {0 63} {
            append text "alterparam code = $code\nreset\nop\n"
            foreach {name source drain} $pairs {
                append text "let v_${name}_$code = v($source) - v($drain)\nprint v_${name}_$code\n"
            }
        }
        append text ".endc"
        set log [simulate oppoint $text]
        foreach code {0 32} {
            foreach node {stage ib2 r50 r5 replica dump} {
                set margin [expr {[value $log v_${node}_$code] - $four_ut}]
                puts stderr "channel: 10 nA, code $code, log device on $node: Vds - 4 UT = $margin V"
                puts "vds_margin_v = $margin"
            }
        }
        foreach code {0 63} {
            foreach {name source drain} $pairs {
                set margin [expr {[value $log v_${name}_$code] - $four_ut}]
                puts stderr "channel: 10 uA, code $code, $name: Vsd - 4 UT = $margin V"
                puts "vds_margin_v = $margin"
            }
        }
    }
    startup {
        # supply ramp 0 to vdd in 10 us with en low: the logic idles at code 32
        set text [deck_start "Euplo start-up at 10 nA"]
        append text "vsup vdd 0 pwl(0 0 10u {vdd})\nipd ph pd dc 10n\n"
        append text "rd5 vdd d5 1k\nrd4 0 d4 1k\nrd3 0 d3 1k\nrd2 0 d2 1k\nrd1 0 d1 1k\nrd0 0 d0 1k\nrcal 0 cal 1k\nrcen 0 cmp_en 1k\n"
        append text "$control_start\noption method=gear\noption klu\ntran 0.2u 300u\nwrdata $dir/startup.dat i(vadc)\n.endc"
        simulate startup $text
        set text [deck_start "Euplo start-up, DC value"]
        append text "vsup vdd 0 {vdd}\nipd ph pd dc 10n\n"
        append text "rd5 vdd d5 1k\nrd4 0 d4 1k\nrd3 0 d3 1k\nrd2 0 d2 1k\nrd1 0 d1 1k\nrd0 0 d0 1k\nrcal 0 cal 1k\nrcen 0 cmp_en 1k\n"
        append text "$control_start\nop\nlet final = i(vadc)\nprint final\n.endc"
        set final [value [simulate startup_dc $text] final]
        puts "final_na = [expr {$final * 1e9}]"
        puts [measure startup.tcl $dir/startup.dat 9e-6 $final 1]
    }
    dcstate {
        # the channel at 10 nA, code 32, three ways: ngspice's default operating point, source
        # stepping alone, and a transient from the reference stage's pair-off state (B and A
        # held low and g5ref high at the start)
        set a [inner xref a]
        set b [inner xref b]
        set g5 [core_net xref g5]
        set body "vsup vdd 0 {vdd}\nipd ph pd dc 10n\n.include $root/benches/static.inc\n"
        set probe "let out = i(vadc)\nlet vb = v($b)\nprint out vb\n"
        set text [deck_start "Euplo DC state, default operating point"]
        append text $body "$control_start\nop\n$probe.endc"
        set log [simulate dcstate_default $text]
        set out_default [value $log out]
        puts "out_default_na = [expr {$out_default * 1e9}]"
        puts "b_default_v = [value $log vb]"
        set text [deck_start "Euplo DC state, source stepping"]
        append text $body "$control_start\noption gminsteps=0\noption noopiter\nop\n$probe.endc"
        set log [simulate dcstate_source $text]
        puts "out_source_na = [expr {[value $log out] * 1e9}]"
        puts "b_source_v = [value $log vb]"
        set text [deck_start "Euplo DC state, from the pair-off state"]
        append text $body ".ic v($b)=0.02 v($a)=0.25 v($g5)=0.41\n"
        append text "$control_start\noption method=gear\noption klu\ntran 0.2u 400u\n"
        append text "meas tran out find i(vadc) at=400u\nmeas tran vb find v($b) at=400u\nmeas tran b50 find v($b) at=50u\n.endc"
        set log [simulate dcstate_off $text]
        set out_off [value $log out]
        puts "out_from_off_na = [expr {$out_off * 1e9}]"
        puts "off_err_db = [expr {($out_off - $out_default) / 20e-9}]"
        puts "b_from_off_v = [value $log vb]"
        puts "b_from_off_50us_v = [value $log b50]"
    }
    stability {
        # each loop broken at one gate by 1 GH, driven there through 1 F, and loaded on the
        # driving side by a dummy of the broken device, so both sides keep their impedance
        # each loop as: name; the cell, the node and the instance where the gates are cut; the node's
        # name seen from the bench. When the drawn core is extracted it is flat, so its loops are cut on
        # the core's own nets (x1/n becomes x1_n there).
        set loops {
            in_m6    euplo_stage    in      xdut.xcore.xin  xdut.stage
            in_m7    euplo_stage    ib2     xdut.xcore.xin  xdut.ib2
            ref_m6   euplo_refstage in      xdut.xcore.xref xdut.r50
            ref_m7   euplo_refstage ib2     xdut.xcore.xref xdut.r5
            in_m5    euplo_stage    g5      xdut.xcore.xin  xdut.xcore.g5in
            ref_m5   euplo_refstage g5      xdut.xcore.xref xdut.xcore.g5ref
            replica  euplo_core     replica xdut.xcore      xdut.replica
            dump     euplo_core     dump    xdut.xcore      xdut.dump
            norm     euplo_norm     ib4     xdut.xnorm      ib4
            dac      euplo_dac      iref    xdut.xdac       xdut.dacref
        }
        set cells [read [set in [open $netlist]]]
        close $in
        set flat [expr {![regexp -nocase -line {^\.subckt\s+euplo_stage\s} $cells]}]
        set corenet {xdut.stage in xdut.ib2 ib2 xdut.r50 r50 xdut.r5 r5 xdut.xcore.g5in g5in
                     xdut.xcore.g5ref g5ref xdut.replica replica xdut.dump dump}
        foreach {loop cell node path probe} $loops {
            if {$flat && [string match xdut.xcore* $path]} {
                set cell euplo_core
                set node [dict get $corenet $probe]
                set path xdut.xcore
            }
            set broken [file join $dir $loop.spice]
            break_node $cells $cell $node $broken
            foreach iin {10n 10u} {
                set text [string map [list $netlist $broken] [deck_start "Euplo loop $loop at $iin"]]
                append text "vsup vdd 0 {vdd}\nipd ph pd dc $iin\n.include $root/benches/static.inc\n"
                append text "$control_start\nop\nac dec 20 10 1g\n"
                append text "let t = -v($probe)/v($path.${node}_x)\n"
                append text "let gain = db(t)\nlet phase = cph(t)*180/pi\n"
                append text "meas ac fc when gain=0 fall=1\n"
                append text "meas ac ph find phase at=fc\n"
                append text "let pm = 180 + ph\nprint pm\n"
                append text ".endc"
                set log [simulate ${loop}_$iin $text]
                set pm [value $log pm]
                puts stderr "channel: loop $loop at $iin: phase margin $pm deg"
                puts "pm_deg = $pm"
            }
        }
    }
    default {
        puts stderr "channel: unknown bench $mode"
        exit 2
    }
}
