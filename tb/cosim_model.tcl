# euplo_cal in d_cosim around the channel model: decks and tables

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vdd 1.8
    variable period 20.0
    variable first 10.0
    variable edge 0.1
    variable tag cosim
}

# Stop the caller with a message
proc cosim::die {text} {
    variable tag
    puts stderr "$tag: $text"
    exit 1
}

# Compile the logic and the model from source into a folder
proc cosim::compile {dir} {
    variable root
    if {[catch {exec iverilog -g2012 -o $dir/euplo_cal.vvp $root/rtl/euplo_cal_cosim.sv $root/rtl/euplo_cal.sv 2>@1} message]} {
        die "iverilog failed: $message"
    }
    if {[catch {exec openvaf $root/model/euplo.va -o $dir/euplo.osdi 2>@1} message] || ![file exists $dir/euplo.osdi]} {
        die "openvaf failed: $message"
    }
}

# Rising-edge times (us) of the 50 kHz clock from 0 to stop, leaving out those inside any gap {from to}
proc cosim::clock_edges {stop {gaps {}}} {
    variable period
    variable first
    variable edge
    set edges {}
    for {set t $first} {$t < $stop} {set t [expr {$t + $period}]} {
        set skip 0
        foreach {from to} $gaps {
            if {$t > $from && $t < $to} {
                set skip 1
            }
        }
        if {!$skip} {
            lappend edges [expr {$t + $edge / 2}]
        }
    }
    return $edges
}

# PWL of the clock: each kept period high for half a period, 100 ns edges
proc cosim::clock_pwl {edges} {
    variable period
    variable edge
    variable vdd
    set points "0 0"
    foreach mid $edges {
        set rise [expr {$mid - $edge / 2}]
        set fall [expr {$rise + $period / 2}]
        append points [format " %.4fu 0 %.4fu %g %.4fu %g %.4fu 0" $rise [expr {$rise + $edge}] $vdd \
            $fall $vdd [expr {$fall + $edge}]]
    }
    return $points
}

# PWL of a logic line from {time level ...} changes (us), 100 ns edges
proc cosim::line_pwl {changes} {
    variable vdd
    variable edge
    set level 0
    set points "0 0"
    foreach {t new} $changes {
        append points [format " %.4fu %g %.4fu %g" $t [expr {$level * $vdd}] [expr {$t + $edge}] [expr {$new * $vdd}]]
        set level $new
    }
    return $points
}

# Write and run one deck in dir: the model with the given parameters (a dict), the photodiode
# at iph with 2 pF, the ADC input at 0.9 V, the logic with its clock, reset and enable; return
# the table of the logic's outputs and cmp
proc cosim::run {dir name params stop edges en_changes rst_changes {iph 1u}} {
    variable vdd
    variable tag
    set card ""
    dict for {key value} $params {
        append card " $key=$value"
    }
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "* euplo_cal around the channel model: $name
.model euplo_model euplo$card

* supply, photodiode with 2 pF and the ADC input held at 0.9 V
vsup vdd 0 $vdd
iph 0 iin dc $iph
cpd iin 0 2p
vadc iout 0 0.9
nchan vdd 0 iin iout d0 d1 d2 d3 d4 d5 cal cmp_en cmp euplo_model

* clock, reset and enable with real edges, through 1 k
vclk clks 0 pwl([clock_pwl $edges])
rclk clks clk 1k
cclk clk 0 50f
vrst rsts 0 pwl([line_pwl $rst_changes])
rrst rsts rst_n 1k
crst rst_n 0 50f
ven ens 0 pwl([line_pwl $en_changes])
ren ens en 1k
cen en 0 50f

* the logic in d_cosim
aclk \[clk rst_n en cmp\] \[dclk drst den dcmp\] logic_in
.model logic_in adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}])
acal \[dclk drst den dcmp\] \[dd5 dd4 dd3 dd2 dd1 dd0 dcal dcmpen ddone\] euplo_cal
.model euplo_cal d_cosim simulation=\"ivlng\" sim_args=\[\"$dir/euplo_cal.vvp\"\]
aout \[dd5 dd4 dd3 dd2 dd1 dd0 dcal dcmpen ddone\] \[ld5 ld4 ld3 ld2 ld1 ld0 lcal lcen done\] logic_out
.model logic_out dac_bridge(out_low=0 out_high=$vdd t_rise=100n t_fall=100n)
rd0 ld0 d0 1k
rd1 ld1 d1 1k
rd2 ld2 d2 1k
rd3 ld3 d3 1k
rd4 ld4 d4 1k
rd5 ld5 d5 1k
rcal lcal cal 1k
rcen lcen cmp_en 1k
cdone done 0 5f

.control
pre_osdi $dir/euplo.osdi
set num_threads=1
option method=gear
tran 0.1u ${stop}u 0 0.2u
wrdata $dir/$name.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(cal) v(cmp_en) v(done) v(cmp)
.endc
.end"
    close $out
    if {[catch {exec ngspice -b $deck > $dir/$name.log 2>@1} message]} {
        die "ngspice failed on $name: [lindex [split $message \n] 0]"
    }
    set in [open $dir/$name.log]
    set log [read $in]
    close $in
    foreach pattern {{(?m)^Error} {(?m)^ERROR} {simulation\(s\) aborted} {(?m)^doAnalyses: }} {
        if {[regexp -line "$pattern.*" $log line]} {
            die "$name: $line"
        }
    }
    return [read_table $dir/$name.dat]
}

# Table of wrdata: time (us), then each vector without its own time column
proc cosim::read_table {file} {
    if {[catch {open $file} in]} {
        die "no table $file"
    }
    set rows {}
    while {[gets $in line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 20} {
            die "$file: garbled line '$line'"
        }
        set row [list [expr {[lindex $fields 0] * 1e6}]]
        foreach {t v} $fields {
            lappend row $v
        }
        lappend rows $row
    }
    close $in
    if {[llength $rows] < 10} {
        die "$file holds [llength $rows] rows"
    }
    return $rows
}

# Levels at time t (us): a dict of d (the code), cal, cmp_en, done and cmp as 0 or 1
proc cosim::levels {rows t} {
    variable vdd
    set pick [lindex $rows end]
    foreach row $rows {
        if {[lindex $row 0] >= $t} {
            set pick $row
            break
        }
    }
    set bits {}
    foreach v [lrange $pick 1 end] {
        lappend bits [expr {$v > $vdd / 2 ? 1 : 0}]
    }
    lassign $bits d0 d1 d2 d3 d4 d5 cal cmp_en done cmp
    return [dict create d [expr {$d0 + 2 * $d1 + 4 * $d2 + 8 * $d3 + 16 * $d4 + 32 * $d5}] \
        cal $cal cmp_en $cmp_en done $done cmp $cmp]
}

# Edges after time t
proc cosim::edges_after {edges t} {
    set after {}
    foreach e $edges {
        if {$e > $t} {
            lappend after $e
        }
    }
    return $after
}
