# euplo_dac alone: loop gain of the gate-line follower loop at code 32
#
#   tclsh benches/dac_loop.tcl      (a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)
#
# The loop runs X (pin iref) -> follower MN -> gate line g -> the reference units -> X, all inside the
# cell, so the bench measures it on two copies of the cell that it writes from the sign-off netlist:
# - probe copy: the reference units' drains moved from X to a node xa, with a 0 V source Vref from xa
#   to X. Middlebrook's double injection there: T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(xa)/v(X) with
#   Vref driven, Ti = -i/(1 + i) with 1 A injected into X and i the current of Vref. Prints pm_deg and
#   loop_fc_khz (the row's figure).
# - cut copy: every transistor gate on X cut off from it, as the channel's stability bench cuts its
#   loops: 1 GH keeps the DC path, 1 F brings the AC test signal, and a dummy of each cut device (drain
#   and source tied) loads X. T = -v(X)/v(X_x). Prints pm_cut_deg and loop_cut_fc_khz.

set who dac_loop
source [file join [file dirname [info script]] need.tcl]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir [need SIGNOFF_DIR]

# The text of subcircuit cell from the netlist, continuation lines joined, renamed to name
proc subckt {text cell name} {
    set text [string map [list "\n+" " "] $text]
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s(.*)$" $line -> pins]} {
            set inside 1
            set line ".subckt $name $pins"
        }
        if {$inside} {
            lappend out $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $out
        }
    }
    puts stderr "dac_loop: no subcircuit $cell in $::netlist"
    exit 1
}

# Probe copy: the drains on node of the fets with their gate on gate move to node xa, behind Vref
proc probe_copy {lines node gate} {
    set out {}
    set moved 0
    foreach line $lines {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*fet.*)$} $line -> name drain g source rest]
            && $drain eq $node && $g eq $gate} {
            incr moved
            set line "$name xa $g $source$rest"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend out "Vref xa $node dc 0 ac 0"
        }
        lappend out $line
    }
    return [list $moved [join $out \n]]
}

# Cut copy: every fet gate on node cut off from it, with a dummy of each cut device on node
proc cut_copy {lines node} {
    set out {}
    set cut 0
    foreach line $lines {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*fet.*)$} $line -> name drain gate source rest]
            && $gate eq $node} {
            incr cut
            lappend out "$name $drain ${gate}_x $source$rest"
            set line "${name}dummy $source $gate $source$rest"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend out "Lbreak $node ${node}_x 1e9" "Cbreak ${node}_x ${node}_ac 1" "Vbreak ${node}_ac 0 dc 0 ac 1"
        }
        lappend out $line
    }
    return [list $cut [join $out \n]]
}

set in [open $netlist]
set lines [subckt [read $in] euplo_dac euplo_dac_probe]
close $in
lassign [probe_copy $lines iref g] moved probe
# the reference units: one device of mult = 80
if {$moved < 1} {
    puts stderr "dac_loop: no reference device (drain iref, gate g) in euplo_dac"
    exit 1
}
lassign [cut_copy $lines iref] cut cut_text
regsub {^\.subckt euplo_dac_probe } $cut_text {.subckt euplo_dac_cut } cut_text
# the follower MN, the start-up pull-down MP and the compensation MCX
if {$cut != 3} {
    puts stderr "dac_loop: $cut transistor gates on iref in euplo_dac, 3 expected"
    exit 1
}
set copies [file join $dir euplo_dac_loop.spice]
set out [open $copies w]
puts $out "$probe\n\n$cut_text"
close $out

# Fixture of benches/dac.sp for each copy: 5 nA reference sink through 1 T, vn4 from a W=1 L=16 nfet
# diode on 200 nA, code 32 with cal = 0, out and dump held at 0.9 V
set fixture {
iref@ iref@ 0 5n
rref@ iref@ 0 1t
ib4@ 0 vn4@ 200n
xbn@ vn4@ vn4@ 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vout@ out@ 0 0.9
vdump@ dump@ 0 0.9
}
# Control lines that print a loop gain's phase margin and crossing: loop is its vector, tag ends
# the names of the vectors made here, figure goes into the printed names (pm${figure}_deg)
proc margin_lines {loop tag figure} {
    join [list "let gain$tag = db($loop)" "let phase$tag = cph($loop)*180/pi" \
        "meas ac fc$tag when gain$tag=0 fall=1" "meas ac ph$tag find phase$tag at=fc$tag" \
        "let pm$tag = 180 + ph$tag" "let fck$tag = fc$tag/1e3" \
        "echo \"pm${figure}_deg = \$&pm$tag\"" "echo \"loop${figure}_fc_khz = \$&fck$tag\""] \n
}

set deck [file join $dir dac_loop.sp]
set out [open $deck w]
puts $out "* euplo_dac: follower loop, probe copy (_p) and cut copy (_c)
.include $header
.include $copies
vdd vdd 0 {vdd}
[string map {@ _p} $fixture]
xp vdd 0 iref_p 0 0 0 0 0 vdd 0 out_p dump_p vn4_p euplo_dac_probe
iinj 0 iref_p dc 0 ac 0
[string map {@ _c} $fixture]
xc vdd 0 iref_c 0 0 0 0 0 vdd 0 out_c dump_c vn4_c euplo_dac_cut
.options abstol=1e-15 reltol=1e-4 chgtol=1e-18 gmin=1e-15
.control
set num_threads=1
op
echo \"v_x = \$&v(iref_p)\"
echo \"v_gate_line = \$&v(xp.g)\"
echo \"v_x_cut = \$&v(iref_c)\"
* probe driven (the cut copy's source is on throughout)
alter @v.xp.vref\[acmag\] = 1
ac dec 20 10 100meg
let tvx = v(iref_p)
let tvy = v(xp.xa)
let tc = -v(iref_c)/v(xc.iref_x)
[margin_lines tc c _cut]
set vplot = \$curplot
* current injected into X
alter @v.xp.vref\[acmag\] = 0
alter iinj acmag = 1
ac dec 20 10 100meg
let isx = i(v.xp.vref)
let tv = -{\$vplot}.tvy/{\$vplot}.tvx
let ti = -isx/(1 + isx)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let t0 = db(tloop\[0\])
echo \"loop_gain_db = \$&t0\"
[margin_lines tloop {} {}]
.endc
.end"
close $out

set log [file join $dir dac_loop.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "dac_loop: ngspice failed: [lindex [split $message \n] 0]"
    exit 1
}
set in [open $log]
set text [read $in]
close $in
foreach pattern {{(?m)^Error} {(?m)^ERROR} {simulation\(s\) aborted} {(?m)^doAnalyses: } {Transient op started}} {
    if {[regexp -line "$pattern.*" $text line]} {
        puts stderr "dac_loop: $line"
        exit 1
    }
}
foreach name {v_x v_gate_line v_x_cut loop_gain_db pm_deg loop_fc_khz pm_cut_deg loop_cut_fc_khz} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        puts stderr "dac_loop: no value of $name in $log"
        exit 1
    }
    puts "$name = $value"
}
