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
test design-inputs "design/dsm.tcl gives the OTA's bias, VCMI per corner and loads" -body {
    set d [::secgm::design::load]
    list [dict get $d ibias] [dict keys [dict get $d vcmi]] [dict get $d cs1] [dict get $d cf1] [dict get $d k1]
} -result {0.5e-6 {tt ss_cold ss_hot ff_cold ff_hot} 0.5e-12 1.1e-12 0.454545454545}
# A generated file that the design names
# design/dsm.tcl itself, copied with its VCMI file beside it, loads; a missing generated
# file, or one that sets a key the design file gives, is refused.
proc generated_case {dir vcmi_text} {
    set dir [makeDirectory $dir]
    file copy -force [file join $::root design dsm.tcl] [file join $dir dsm.tcl]
    if {$vcmi_text ne ""} {
        set fh [open [file join $dir ota1_vcmi.tcl] w]
        puts $fh $vcmi_text
        close $fh
    }
    return [file join $dir dsm.tcl]
}
test design-generated "the generated VCMI file beside the design is read" -body {
    dict get [::secgm::design::load [generated_case gen-good [viewFile [file join $root design ota1_vcmi.tcl]]]] vcmi tt
} -result [dict get [::secgm::design::load] vcmi tt]
test design-generated-missing "a design naming a generated file that is not there is refused" -body {
    failure {::secgm::design::load [generated_case gen-missing ""]}
} -match glob -result {{SECGM DESIGN GARBLED} {*dsm.tcl: it names a generated file ota1_vcmi.tcl, and there is no *ota1_vcmi.tcl}}
test design-generated-reset "a generated file may not set a key the design file gives" -body {
    failure {::secgm::design::load [generated_case gen-reset "dict set design vcmi {tt 0.6}\ndict set design cs1 1e-12"]}
} -match glob -result {{SECGM DESIGN GARBLED} {*dsm.tcl: ota1_vcmi.tcl sets cs1 again}}
test design-k1-ratio "a k1 that is not cs1/cf1 is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cf1 } {dict set design cf1 1e-12}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: k1 0.454545454545 is not cs1/cf1 = 0.5}}
test design-vcmi-garbled "a VCMI that is not a number is refused, naming its corner" -body {
    failure {::secgm::design::load [design_with {^dict set design vcmi } {dict set design vcmi {tt 0.639 ss_cold nan}}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: vcmi of ss_cold 'nan' is not a number}}
test design-vcmi-odd "a VCMI list that is not corner and level pairs is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design vcmi } {dict set design vcmi {tt 0.639 ss_cold}}]}
} -match glob -result {{SECGM DESIGN GARBLED} {*design-case.tcl: vcmi is not a dict of corner names and levels}}
test design-ibias-negative "a negative IBIAS is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design ibias } {dict set design ibias -0.5e-6}]}
} -match glob -result {{SECGM DESIGN VALUE} {*design-case.tcl: ibias -0.5e-6 must be above 0}}
test design-no-cload "a design without the open-loop load is refused" -body {
    failure {::secgm::design::load [design_with {^dict set design cload } {}]}
} -match glob -result {{SECGM DESIGN MISSING} {*design-case.tcl gives no cload}}

cleanupTests
