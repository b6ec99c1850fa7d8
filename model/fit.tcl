# Euplo model fit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure law.tcl]
source [file join $root model fitlib.tcl]
set who model
source [file join $root model decks.tcl]

source [file join $root benches need.tcl]

set header [need SIGNOFF_HEADER]
# Draw nfet mismatch with the kit's binned weak-inversion term (signoff/pending,
# nfet_weak_inversion_mismatch); no effect without mismatch
set binned_nfet ".param sw_mm_vth0_sky130_fd_pr__nfet_01v8=7.4e-3"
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

proc deck_top {title step sources} {
    global header netlist
    join [list "* $title" ".include $header" $::binned_nfet ".include $netlist" [top_copy $step] [fixture_copy] \
        "iprobe 0 cmpp dc 0" $sources] \n
}

# ---- Transistors: law, loop, input pin, supply ----

# Under sign-off's ngspice init every operating point, and every point of a DC sweep, starts afresh
# with gmin stepping (1.1k to 1.8k Newton iterations, 1 to 2 s on this channel), whereas a step of a
# transient from a settled state takes two or three. So the law below 10 nA stays a DC sweep (its
# floor takes milliseconds to settle), and from 10 nA to 10 uA its levels are held in one transient
# from the operating point at 10 nA, each read at the end of its hold: 200 us at 10 nA, scaled with
# 1/I down to 80 us, so that the loop's ringing at ff_hot (a period near 20 us, falling by about 3
# each half period) has died under 1 pA. Gear's method, with steps of at most 2 us: the
# trapezoidal rule rings on the channel's stiff nodes over such steps.
set law_pwl {0 0}
set law_end {}
set t 0
for {set db 0} {$db <= 30} {incr db 2} {
    if {$db > 0} {
        set t [expr {$t + 1e-6}]
        lappend law_pwl [format %.9g $t] $db
    }
    set hold [expr {max(80e-6, 200e-6 * 1e-8 / (1e-8 * 10 ** ($db / 10.0)))}]
    set t [expr {$t + $hold}]
    lappend law_pwl [format %.9g $t] $db
    lappend law_end $t $hold
}

set text [deck_top "Euplo model fit: law and loop on the transistors" 1 $source_lines]
append text "$control_start
* law at code 32, cal low: 1 nA to 6.3 nA, 5 points a decade, as operating points
dc vsw -10 -2 2
wrdata $dir/transfer.dat i(vpdm) i(vadc) v(iin) i(vsup)
* 50 pA step into Ib2 at 50 nA, 5 us in
alter vsw dc = [expr {10 * log10(5)}]
tran 0.1u 45u 0 0.1u
wrdata $dir/loop.dat i(vadc)
* law from 10 nA to 10 uA, 5 points a decade held in one transient, the Ib2 step off
alter @i.xdut.istep\[pulse\] = \[ 0 0 5u 20n 20n 1 2 \]
alter @vsw\[pwl\] = \[ $law_pwl \]
option method=gear
tran 1u [format %.9g [expr {$t + 1e-6}]] 0 2u
wrdata $dir/law.dat i(vpdm) i(vadc) v(iin) i(vsup)
.endc"
set log [simulate transistors $text]

# law at code 32: the sweep's points, then each held level at the end of its hold, which must have
# settled: its output moves by no more than 10 pA (0.0005 dB) over the hold's last fifth
lassign [table $dir/transfer.dat 1 2 3 4] Iin Iout Viin Isup
if {[llength $Iin] != 5} { stop "the law sweep gave [llength $Iin] points, not 5" }
lassign [table $dir/law.dat 0 1 2 3 4] time law_in law_out law_pin law_sup
foreach {end hold} $law_end {
    if {[catch {
        lappend Iin [law::at $time $law_in $end]
        lappend Iout [law::at $time $law_out $end]
        lappend Viin [law::at $time $law_pin $end]
        lappend Isup [law::at $time $law_sup $end]
        set moved [expr {[lindex $Iout end] - [law::at $time $law_out [expr {$end - $hold / 5}]]}]
    } message]} { stop "law.dat: $message" }
    if {abs($moved) > 10e-12} {
        stop [format "the law's level at %.3g A had not settled: its output moved %.3g A over the last %.3g s" \
            [lindex $Iin end] $moved [expr {$hold / 5}]]
    }
}
if {[llength $Iin] != 21} { stop "the law gave [llength $Iin] points, not 21" }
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

# ---- Transistors: trim search ----

# The search as the logic runs it, with cal high at 10 nA, in one transient (sar_lines) from the
# operating point at code 0, where the comparator is far from its trip: code 0 for 100 us, six
# trials of 100 us, each decided where the comparator stands at its end, then code 63. The outputs
# at the trials' codes and at 0 and 63 give the DAC's span; each must have settled, moving by no
# more than 10 pA over its last 20 us.
set hold 100e-6
lassign [sar_lines cs 6 $hold $hold high] sar bits
set lines [list "* logic levels from 1 k sources, as benches/static.inc: code 0 until $hold s, then the" \
    "* search's trials, code 63 after them, cal and cmp_en high" $sar \
    [format "vcs63 cs63 0 pwl(0 0 %.9g 0 %.9g 1)" [expr {7 * $hold}] [expr {7 * $hold + 10e-9}]]]
set weights {}
foreach b {0 1 2 3 4 5} {
    lappend lines "bd$b sd$b 0 v = $vdd * max([lindex $bits [expr {5 - $b}]], v(cs63))" "rd$b sd$b d$b 1k"
    lappend weights "[expr {1 << $b}] * v(sd$b)"
}
lappend lines "* the code as a number, read back at each trial" "btrim trim 0 v = ([join $weights { + }]) / $vdd" \
    "vcal scal 0 $vdd" "vcen scen 0 $vdd" "rcal scal cal 1k" "rcen scen cmp_en 1k"
set text [deck_top "Euplo model fit: trim search on the transistors" 0 "$supply_lines[join $lines \n]\n"]
set tend [expr {8 * $hold}]
append text "$control_start
option method=gear
tran 1u [format %.9g [expr {$tend + 1e-6}]] 0 2u
wrdata $dir/search.dat v(trim) v.xdut.vmcmp#branch v.xdut.vmcal#branch [join [lmap k {0 1 2 3 4 5} { string cat "v(csh$k)" }]]
.endc"
simulate search $text
set half [expr {$vdd / 2.0}]
if {[catch {
    set columns [table $dir/search.dat 0 1 2 3 4 5 6 7 8 9]
    set time [lindex $columns 0]
    lassign [lrange $columns 1 3] trim cmp_out cal_out
    set levels [lmap h [lrange $columns 4 end] { law::at $time $h $tend }]
    lassign [fit::code_search $levels $half] codes code
    set outputs {}
    foreach trial $codes k {0 1 2 3 4 5} {
        set end [expr {($k + 2) * $hold - 0.2e-6}]
        set read [law::at $time $trim $end]
        if {abs($read - $trial) > 0.01} { error "trial $k ran at code $read, where its decisions give $trial" }
        lappend outputs [law::at $time $cmp_out $end]
        set moved [expr {[lindex $outputs end] - [law::at $time $cmp_out [expr {$end - 20e-6}]]}]
        if {abs($moved) > 10e-12} { error "the output at code $trial had not settled: it moved $moved A over 20 us" }
    }
    lappend codes 0 63
    lappend outputs [law::at $time $cmp_out [expr {$hold - 0.2e-6}]] [law::at $time $cmp_out [expr {$tend - 0.2e-6}]]
    set cal_source [law::at $time $cal_out [expr {$tend - 0.2e-6}]]
} message]} { stop "search: $message" }
note "search: trials [join [lrange $codes 0 5] {, }], code $code"

# DAC from the output with cal high at the search's codes and at 0 and 63
if {[catch {fit::span $codes $outputs $slope} span]} { stop $span }
set out_at [dict create {*}[concat {*}[lmap c $codes o $outputs { list [expr {int($c)}] $o }]]]
set ical [fit::ical [dict get $out_at 32] $slope $i0 $span]

# ---- Transistors: comparator threshold, its delay, output at 1 uA at the trim code ----

# The threshold lies between the outputs at code + 1 and code (cal high): a bisection of the probe
# current over that span, or over a wider one where the search ended on a rail. An operating point
# with the probe a few pA from the trip does not converge (the comparator's inverters at full gain;
# ss_cold draw 6 fell back to a transient operating point about 6 pA under it), so the bisection
# runs in one transient (sar_lines) from an operating point with the probe 2 nA under the span:
# 100 us to settle, then trials of 150 us, each decided where the comparator stands at its end. A
# trial some pA from the trip is decided within 30 us; one within about 1 pA of it may still go
# either way after 150 us, which moves the threshold by one step of the bisection.
set lsb [expr {$slope * log10((1 + $span * ($code + 0.5 - 32) / 32) / (1 + $span * ($code - 0.5 - 32) / 32))}]
set low [expr {$code == 63 ? -40e-9 : -1.3 * $lsb}]
set high [expr {$code == 0 ? 40e-9 : 0.3 * $lsb}]
set steps [expr {$code == 0 || $code == 63 ? 12 : 7}]
set settle 100e-6
set hold 150e-6
lassign [sar_lines ps $steps $settle $hold low] sar bits
set terms {}
foreach bit $bits k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$steps - 1}]] {
    lappend terms [format "%.9g * %s" [expr {($high - $low) * 1e9 / 2 ** ($k + 1)}] $bit]
}
set tend [expr {$settle + $steps * $hold}]

set text [deck_top "Euplo model fit: comparator and output at the trim code on the transistors" 0 $source_lines]
append text "* probe current in nA: 2 nA under the span at the operating point, the span's low end from 2 us,
* then the bisection's trials; vsar turns it off after the bisection
$sar
[format "vpbase pbase 0 pwl(0 %.9g 1u %.9g 2u %.9g)" [expr {$low * 1e9 - 2}] [expr {$low * 1e9 - 2}] [expr {$low * 1e9}]]
bplevel plevel 0 v = v(pbase) + [join $terms { + }]
vsar sar 0 1
bsar 0 cmpp i = 1n * v(sar) * v(plevel)
istep 0 cmpp dc 0
"
append text "$control_start
alter vcal dc = $vdd
alter vcen dc = $vdd
[code_lines $code]* probe current into the comparator's input, bisected across its threshold
option method=gear
tran 1u [format %.9g [expr {$tend + 1e-6}]] 0 2u
wrdata $dir/comparator.dat v(plevel) v.xdut.vmcmp#branch v.xdut.vmne#branch [join [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$steps - 1}]] { string cat "v(psh$k)" }]]
* from 1/2 nA under the threshold (the middle of the last interval, its low end read after the
* last decision), a 1 nA step at 1 us, watched for one bit period
meas tran last_low find v(plevel) at=[format %.9g [expr {$tend + 0.5e-6}]]
let start = 1n * last_low + [format %.9g [expr {($high - $low) / 2 ** ($steps + 1)}]] - 0.5n
alter vsar dc = 0
alter iprobe dc = \$&start
alter @istep\[pulse\] = \[ 0 1n 1u 5n 5n 1 2 \]
option method=trap
tran 0.01u 21u 0 0.01u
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
if {[catch {
    set columns [table $dir/comparator.dat 0 1 2 3 {*}[lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$steps - 1}]] { expr {4 + $k} }]]
    set time [lindex $columns 0]
    lassign [lrange $columns 1 3] plevel cmp_out copy_out
    set levels [lmap h [lrange $columns 4 end] { law::at $time $h $tend }]
    lassign [fit::bisect $low $high $levels $half] trials
    set probes {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend probes [expr {1e-9 * [law::at $time $plevel [expr {$settle + ($k + 1) * $hold - 0.2e-6}]]}]
        if {abs([lindex $probes end] - [lindex $trials $k]) > 1e-3 * ($high - $low)} {
            error "trial $k ran at [lindex $probes end] A, where its decisions give [lindex $trials $k] A"
        }
    }
    set end [expr {$tend - 0.2e-6}]
    set probe_output [law::at $time $cmp_out $end]
    set copy [expr {-[law::at $time $copy_out $end]}]
} message]} { stop "comparator: $message" }
set above [lmap p $probes v $levels { if {$v > $half} { set p } else continue }]
set below [lmap p $probes v $levels { if {$v > $half} continue else { set p } }]
if {[llength $above] == 0 || [llength $below] == 0} { stop "the comparator's threshold lies outside [expr {$low * 1e9}] to [expr {$high * 1e9}] nA of probe" }
set probe_at [expr {([tcl::mathfunc::min {*}$above] + [tcl::mathfunc::max {*}$below]) / 2}]
set ith [expr {$probe_output + $probe_at}]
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
