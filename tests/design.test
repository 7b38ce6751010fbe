# Design inputs
package require tcltest
source [file join [file dirname [info script]] lib designfile.tcl]
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root secgm design.tcl]

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Read the OTA's design inputs
# Each case is design/dsm.tcl with one line changed, just past its rule.
proc design_with {pattern line} {
    set lines [split [::designfile::text] \n]
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} {error "no line $pattern in design/dsm.tcl"}
    set lines [expr {$line eq "" ? [lreplace $lines $i $i] : [lreplace $lines $i $i $line]}]
    return [makeFile [join $lines \n] design-case.tcl]
}
test design-inputs "design/dsm.tcl gives the OTAs' bias, both integrators' loads and the replica's choices" -body {
    set d [::secgm::design::load]
    list [dict get $d ibias] [dict get $d cs1] [dict get $d cf1] [dict get $d k1] [dict get $d cs2] [dict get $d cf2] [dict get $d k2] \
        [dict exists $d ota1] [dict exists $d ota2] [dict get $d vcmi fwd_min]
} -result {0.5e-6 0.5e-12 1.1e-12 0.454545454545 0.25e-12 0.5e-12 0.5 1 1 0.14}
test design-k1-ratio "a k1 that is not cs1/cf1 is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cf1 } {dict set design cf1 1e-12}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: k1 0.454545454545 is not cs1/cf1 = 0.5}}
test design-k2-ratio "a k2 that is not cs2/cf2 is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cf2 } {dict set design cf2 0.4e-12}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: k2 0.5 is not cs2/cf2 = 0.625}}
test design-cl2-missing "a design without the second integrator's phi1 load is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cl2_phi1 } ""]}
} -match glob -result {{SECGM DESIGN MISSING} {*design-case.tcl gives no cl2_phi1}}
test design-ibias-negative "a negative IBIAS is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design ibias } {dict set design ibias -0.5e-6}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: ibias -0.5e-6 must be above 0}}
test design-no-cload "a design without the open-loop load is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cload } {}]}
} -match glob -result {{SECGM DESIGN MISSING} {*design-case.tcl gives no cload}}

cleanupTests
