# Euplo model fit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure law.tcl]
source [file join $root model fitlib.tcl]
set who model
source [file join $root model decks.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
    return $::env($name)
}

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set dir [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set temp [need SIGNOFF_TEMP]
foreach tool {ngspice openvaf} {
    if {[auto_execok $tool] eq ""} { stop "$tool is not on PATH" }
}

# Analog top with 0 V ammeters on the cal source, the comparator's input and its Ib4 copy, the
# comparator's input brought out as port cmpp for a probe current, and optionally a 50 pA step
# into the Ib2 node at 5 us
proc top_copy {step} {
    global root
    set top [read_file $root/netlist/euplo_afe.spice]
    set top [edit $top {^(\.subckt euplo_afe .*)$} {\1 cmpp} netlist/euplo_afe.spice]
    set top [edit $top {^(xbias .*) cal50 } {\1 cal50m } netlist/euplo_afe.spice]
    set top [edit $top {^(xcmp vdd vss) cmpin ne } {\1 cmpp nem } netlist/euplo_afe.spice]
    set lines "vmcal cal50m cal50 0\nvmcmp cmpin cmpp 0\nvmne ne nem 0"
    if {$step} {
        append lines "\nistep vss ib2 dc 0 pulse(0 50p 5u 20n 20n 1 2)"
    }
    edit $top {^\.ends} "$lines\n.ends" netlist/euplo_afe.spice
}

# Bench fixture with the probe port on the channel
proc fixture_copy {} {
    global root
    edit [read_file $root/benches/fixture.inc] {^(xdut .* cmp) euplo_afe$} {\1 cmpp euplo_afe} benches/fixture.inc
}

proc table {file args} {
    if {[catch {law::table $file {*}$args} columns]} { stop $columns }
    return $columns
}

proc deck_top {title step} {
    global header netlist source_lines
    join [list "* $title" ".include $header" ".include $netlist" [top_copy $step] [fixture_copy] \
        "iprobe 0 cmpp dc 0" $source_lines] \n
}

# ---- Transistors: law, loop, input pin, supply, trim search ----

set text [deck_top "Euplo model fit: law, loop and trim search on the transistors" 1]
append text "$control_start
* law at code 32, cal low: 1 nA to 10 uA, 5 points a decade
dc vsw -10 30 2
wrdata $dir/transfer.dat i(vpdm) i(vadc) v(iin) i(vsup)
* 50 pA step into Ib2 at 50 nA, 5 us in
alter vsw dc = [expr {10 * log10(5)}]
tran 0.1u 45u 0 0.1u
wrdata $dir/loop.dat i(vadc)
* trim search with cal high at 10 nA, then codes 0 and 63
[search_lines v.xdut.vmcmp#branch]"
foreach code {0 63} {
    append text "[code_lines $code]op\nlet output = v.xdut.vmcmp#branch\necho \"code${code}_output = \$&output\"\n"
}
append text "let source = v.xdut.vmcal#branch\necho \"cal_source = \$&source\"\n.endc"
set log [simulate transistors $text]
set cal_source [value $log cal_source]

# law at code 32
lassign [table $dir/transfer.dat 1 2 3 4] Iin Iout Viin Isup
if {[llength $Iin] != 21} { stop "the law sweep gave [llength $Iin] points, not 21" }
if {[catch {fit::law $Iin $Iout} law]} { stop $law }
lassign $law slope i0 lift bend
if {[catch {fit::floor_width $Iin $Iout $slope $i0 $lift $bend} floor]} { stop $floor }

# input pin from 10 nA to 100 nA, supply current at 10 nA less the output
if {[catch {fit::pin $Iin $Viin $temp} pin]} { stop $pin }
lassign $pin n vin
set at10n [lsearch -real -sorted -increasing -bisect $Iin 1.0001e-8]
if {abs([lindex $Iin $at10n] / 1e-8 - 1) > 1e-4} { stop "the law sweep has no point at 10 nA" }
set idd [expr {-[lindex $Isup $at10n] - [lindex $Iout $at10n]}]

# loop: one pole with the transistors' 1/64 settling of the Ib2 step
lassign [table $dir/loop.dat 0 1] time loop_out
if {[catch {fit::settle_tau $time $loop_out 5.01e-6} tau_loop]} { stop $tau_loop }

# DAC from the output with cal high at the search's codes and at 0 and 63
set codes [values $log trial]
set outputs [values $log trial_output]
if {[llength $codes] != 6 || [llength $outputs] != 6} { stop "the search printed [llength $codes] trials" }
lappend codes 0 63
lappend outputs [value $log code0_output] [value $log code63_output]
set code [expr {int([value $log code])}]
if {[catch {fit::span $codes $outputs $slope} span]} { stop $span }
set out_at [dict create {*}[concat {*}[lmap c $codes o $outputs { list [expr {int($c)}] $o }]]]
set ical [fit::ical [dict get $out_at 32] $slope $i0 $span]

# ---- Transistors: comparator threshold, its delay, output at 1 uA at the trim code ----

# the threshold lies between the outputs at code + 1 and code (cal high): bisect the probe current
# over that span, or over a wider one where the search ended on a rail
set lsb [expr {$slope * log10((1 + $span * ($code + 0.5 - 32) / 32) / (1 + $span * ($code - 0.5 - 32) / 32))}]
set low [expr {$code == 63 ? -40e-9 : -1.3 * $lsb}]
set high [expr {$code == 0 ? 40e-9 : 0.3 * $lsb}]
set steps [expr {$code == 0 || $code == 63 ? 12 : 7}]
set half [expr {$vdd / 2.0}]

set text [deck_top "Euplo model fit: comparator and output at the trim code on the transistors" 0]
append text "istep 0 cmpp dc 0 pulse(0 1n 1u 5n 5n 1 2)\n"
append text "$control_start
alter vcal dc = $vdd
alter vcen dc = $vdd
[code_lines $code]* probe current into the comparator's input, bisected across its threshold
set low = $low
set high = $high
repeat $steps
let middle = (\$low + \$high)/2
set middle = \"\$&middle\"
alter iprobe dc = \$middle
op
let decision = v(cmp)
let output = v.xdut.vmcmp#branch
let copy = -v.xdut.vmne#branch
echo \"probe = \$middle\"
echo \"probe_cmp = \$&decision\"
echo \"probe_output = \$&output\"
echo \"probe_copy = \$&copy\"
if decision > $half
set high = \$middle
else
set low = \$middle
end
end
* from 1/2 nA under the threshold, a 1 nA step at 1 us
let start = (\$low + \$high)/2 - 0.5n
alter iprobe dc = \$&start
tran 0.01u 6u 0 0.01u
meas tran decided when v(cmp)=$half rise=1
* output at 1 uA, cal low
alter iprobe dc = 0
alter vcal dc = 0
alter vcen dc = 0
alter vsw dc = 20
op
let output = i(vadc)
echo \"iout_1u = \$&output\"
.endc"
set log [simulate comparator $text]
set probes [values $log probe]
set levels [values $log probe_cmp]
if {[llength $probes] != $steps || [llength $levels] != $steps} { stop "the bisection printed [llength $probes] steps, not $steps" }
set above [lmap p $probes v $levels { if {$v > $half} { set p } else continue }]
set below [lmap p $probes v $levels { if {$v > $half} continue else { set p } }]
if {[llength $above] == 0 || [llength $below] == 0} { stop "the comparator's threshold lies outside [expr {$low * 1e9}] to [expr {$high * 1e9}] nA of probe" }
set probe_at [expr {([tcl::mathfunc::min {*}$above] + [tcl::mathfunc::max {*}$below]) / 2}]
set ith [expr {[lindex [values $log probe_output] end] + $probe_at}]
set copy [lindex [values $log probe_copy] end]
set high_level [tcl::mathfunc::max {*}$levels]
set low_level [tcl::mathfunc::min {*}$levels]
set cmp_swing [expr {($high_level - $low_level) / $vdd}]
if {!($cmp_swing > 0.5 && $cmp_swing <= 1.001)} { stop "the comparator swings $low_level to $high_level V" }
set cmp_swing [expr {min($cmp_swing, 1.0)}]
set delay [expr {[value $log decided] - 1.0025e-6}]
if {!($delay > 0)} { stop "the comparator decided before its step" }
set tau_cmp [expr {$delay / log(1 / (1 - 0.5 / $cmp_swing))}]
set iout_1u_trim [value $log iout_1u]

# ---- Model: card, compile, the same runs ----

set figures [dict create slope_na [expr {$slope * 1e9}] i0_na [expr {$i0 * 1e9}] span $span \
    lift_na [expr {$lift * 1e9}] bend_na [expr {$bend * 1e9}] floor_na [expr {$floor * 1e9}] \
    ical_na [expr {$ical * 1e9}] ith_na [expr {$ith * 1e9}] cmp_swing $cmp_swing \
    tau_cmp_us [expr {$tau_cmp * 1e6}] n $n vin_v $vin tau_loop_us [expr {$tau_loop * 1e6}] \
    idd_ua [expr {$idd * 1e6}]]
if {[catch {fit::card [read_file $root/model/euplo.card] $figures} card]} { stop $card }
set out [open $dir/card.spice w]
puts -nonewline $out $card
close $out

note "compiling model/euplo.va"
if {[catch {exec openvaf $root/model/euplo.va -o $dir/euplo.osdi 2>@1} message] || ![file exists $dir/euplo.osdi]} {
    stop "openvaf failed: [lindex [split $message \n] 0]"
}

set text [join [list "* Euplo model against the transistors" ".param vdd=$vdd" ".temp $temp" \
    [fixture_model] ".include $dir/card.spice" $source_lines] \n]
append text ".control\npre_osdi $dir/euplo.osdi\nset num_threads=1\nset wr_singlescale\nset wr_vecnames
* law at code 32, cal low
dc vsw -10 30 2
wrdata $dir/model_transfer.dat i(vpdm) i(vadc)
* trim search with cal high at 10 nA
[search_lines]* output at 1 uA, cal low, at the model's code and at the transistors'
alter vcal dc = 0
alter vcen dc = 0
alter vsw dc = 20
[code_lines {$code}]op
let output = i(vadc)
echo \"iout_1u = \$&output\"
[code_lines $code]op
let output = i(vadc)
echo \"iout_1u_other = \$&output\"
.endc"
set log [simulate model $text]
lassign [table $dir/model_transfer.dat 1 2] model_in model_out
if {[llength $model_in] != [llength $Iin]} { stop "the model's law sweep gave [llength $model_in] points" }

# model against transistors: 1 uA at code 32 and at each one's trim code; worst over 10 nA to 10 uA
set at1u [lsearch -real -sorted -increasing -bisect $Iin 1.0001e-6]
set err32 [expr {([lindex $model_out $at1u] - [lindex $Iout $at1u]) / 20e-9}]
set model_code [expr {int([value $log code])}]
set err_trim [expr {([value $log iout_1u] - $iout_1u_trim) / 20e-9}]
set err_same [expr {([value $log iout_1u_other] - $iout_1u_trim) / 20e-9}]
set worst 0
foreach x $Iin y $Iout ym $model_out {
    if {$x >= 0.99e-8 && $x <= 1.01e-5 && abs($ym - $y) > abs($worst)} { set worst [expr {$ym - $y}] }
}
note [format "transistors: code %d, model: code %d; at 1 uA the model reads %+.4f dB at code 32, %+.4f dB at its code, %+.4f dB at the transistors' code" \
    $code $model_code $err32 $err_trim $err_same]

# figures, also kept in the run folder with the corner for make model and make sweep
set printed [concat [list err_db $err32 err_db $err_trim search_code $code code $model_code \
    fit_db [expr {$worst / 20e-9}]] $figures [list cal_source_na [expr {$cal_source * 1e9}] \
    copy_na [expr {$copy * 1e9}] cmp_offset_na [expr {($ith - $copy) * 1e9}]]]
set lines {}
foreach {name number} $printed {
    if {!($number == $number && abs($number) < Inf)} { stop "$name is not a finite number: $number" }
    lappend lines [format "%s = %.6g" $name $number]
}
set out [open $dir/figures.txt w]
puts $out [join $lines \n]
close $out
set out [open $dir/conditions.txt w]
puts $out "corner = [need SIGNOFF_CORNER]\nvdd = $vdd\ntemp = $temp"
close $out
puts [join $lines \n]
