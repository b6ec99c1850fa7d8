# Euplo core checks in Magic

set out build/layout
set cell euplo_core

# Write one result line, to the console and to a file for layout/flow.tcl.
proc result {name line} {
    puts "$name: $line"
    set f [open $::out/$name.txt w]
    puts $f $line
    close $f
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Fixed-width poly resistors extract as their own classes: name them by their width.
proc resistor_classes {text} {
    regsub -all {sky130_fd_pr__res_high_po_(\d+)p(\d\d)\M} $text {sky130_fd_pr__res_high_po w=\1.\2} text
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

set here [pwd]
cd $out
load $cell
select top cell
cd $here

# DRC, full rules
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
set kinds [llength [dict keys [drc listall why]]]
result magic_drc "$errors errors in $kinds rules"

# Parasitic netlist: wire capacitance to substrate and between nets, no resistance
file mkdir $out/ext
extract path $out/ext
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice -p $out/ext -o $out/$cell.pex.spice

# LVS netlist: devices only
ext2spice lvs
ext2spice -p $out/ext -o $out/$cell.lvs.spice
write_file $out/$cell.lvs.spice [resistor_classes [slurp $out/$cell.lvs.spice]]
write_file $out/$cell.schematic.spice [resistor_classes [slurp build/xschem/$cell.spice]]

# Count nets and sum capacitance of the parasitic netlist, and of the nets watched
set watched {in ib2 g5in g5ref}
set nets {}
set total 0.0
set on [dict create {*}[concat {*}[lmap n $watched {list $n 0.0}]]]
set scale {a 1e-3 f 1 p 1e3 n 1e6 u 1e9}
foreach line [split [slurp $out/$cell.pex.spice] \n] {
    set words [regexp -inline -all {\S+} $line]
    switch -glob -- [lindex $words 0] {
        X* {
            foreach w [lrange $words 1 end] {
                if {[string match *=* $w]} break
                lappend nets $w
            }
            set nets [lrange $nets 0 end-1]
        }
        C* {
            lassign $words name a b value
            lappend nets $a $b
            regexp {^([0-9.eE+-]+)([afpnu]?)} $value -> number unit
            set c [expr {$number * ($unit eq "" ? 1e15 : [dict get $scale $unit])}]
            set total [expr {$total + $c}]
            foreach n [lsort -unique [list $a $b]] {
                if {[dict exists $on $n]} { dict set on $n [expr {[dict get $on $n] + $c}] }
            }
        }
    }
}
result pex [format "%d nets, %.1f fF of wiring capacitance (%s)" [llength [lsort -unique $nets]] $total \
    [join [lmap n $watched {format "%s %.1f fF" $n [dict get $on $n]}] ", "]]
quit -noprompt
