# Design file for tests

namespace eval ::designfile {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Give design/dsm.tcl's text with the generated files it names put in its place
# A test that writes a changed copy elsewhere then has one self-contained file, in which
# a line of either part can be changed.
proc ::designfile::text {} {
    variable root
    set fh [open [file join $root design dsm.tcl]]
    set lines [split [read $fh] \n]
    close $fh
    set i [lsearch -regexp $lines {^dict set design generated }]
    if {$i < 0} {return [join $lines \n]}
    set names [lindex [lindex $lines $i] 4]
    set more {}
    foreach name $names {
        set fh [open [file join $root design $name]]
        lappend more {*}[split [string trimright [read $fh] \n] \n]
        close $fh
    }
    return [join [lreplace $lines $i $i {*}$more] \n]
}
