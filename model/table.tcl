# Euplo model parameters by corner

set here [file dirname [file normalize [info script]]]
source [file join $here fitlib.tcl]

if {[catch {
    if {$argc == 0} { error "usage: tclsh model/table.tcl RUN..." }
    set columns {}
    set names {}
    foreach run $argv {
        foreach file {figures.txt conditions.txt} {
            if {![file exists [file join $run $file]]} { error "$run has no $file" }
        }
        set in [open [file join $run conditions.txt]]
        set conditions [read $in]
        close $in
        if {![regexp -line {^corner = (\S+)$} $conditions -> corner] || ![regexp -line {^temp = (\S+)$} $conditions -> temp]} {
            error "$run/conditions.txt names no corner and temperature"
        }
        set in [open [file join $run figures.txt]]
        set text [read $in]
        close $in
        set figures [fit::figures $text]
        foreach name [dict keys $figures] {
            if {$name ni $names} { lappend names $name }
        }
        lappend columns "$corner $temp C" $figures
    }
    set line [format %-16s figure]
    foreach {label -} $columns { append line [format " %14s" $label] }
    puts $line
    foreach name $names {
        set line [format %-16s $name]
        foreach {- figures} $columns {
            append line [format " %14s" [expr {[dict exists $figures $name] ? [format %.6g [dict get $figures $name]] : "-"}]]
        }
        puts $line
    }
} message]} {
    puts stderr "table: $message"
    exit 1
}
