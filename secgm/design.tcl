# secgm design inputs

namespace eval ::secgm::design {
    namespace export load
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
package provide secgm::design 0.1

# Read a design file into a dict
# The file runs in a safe interpreter, so it can set values and nothing else.
proc ::secgm::design::load {{path {}}} {
    variable root
    if {$path eq ""} {set path [file join $root design dsm.tcl]}
    if {![file readable $path]} {
        return -code error -errorcode {SECGM DESIGN MISSING} "no design file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set safe [interp create -safe]
    try {
        $safe eval {set design [dict create]}
        $safe eval $text
        set design [$safe eval {set design}]
    } on error message {
        return -code error -errorcode {SECGM DESIGN GARBLED} "$path: $message"
    } finally {
        interp delete $safe
    }
    return $design
}
