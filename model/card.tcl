# Euplo model card writer

set here [file dirname [file normalize [info script]]]
source [file join $here fitlib.tcl]

if {[catch {
    if {$argc == 0} { error "usage: tclsh model/card.tcl FILE..." }
    set text ""
    foreach file $argv {
        set in [open $file]
        append text [read $in] \n
        close $in
    }
    set in [open [file join $here euplo.card]]
    set template [read $in]
    close $in
    puts -nonewline [fit::card $template [fit::figures $text]]
} message]} {
    puts stderr "card: $message"
    exit 1
}
