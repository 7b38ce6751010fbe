# Prediction check
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {predict design} {
    source [file join $root secgm $module.tcl]
}
set cut [file join $cases lut-ota]

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Build the rows
test rows-missing-device "rows fail when ngspice gave no operating point of a device" -body {
    set analysis [dict create results [dict create tt [dict create ss {XMN2 {gm 1 gmb 1}} measured {ops {}}]]]
    failure {::secgm::predict::rows $analysis {} {} {}}
} -result {{SECGM PREDICT PARSE} {ngspice gave no gm and gmbs of XMN2 at tt}}
test rows-missing-bench "rows fail when a bench printed no ugf" -body {
    set analysis [dict create results [dict create tt [dict create ss {} measured {ops {}}]]]
    failure {::secgm::predict::rows $analysis {} {tt {dc_gain_db 59}} {tt {loop_ugf_phi2_mhz 2}}}
} -result {{SECGM PREDICT BENCH} {the open-loop bench printed no ugf_mhz at tt}}

# Give the verdict line
# Two rows of one figure, 10 % and 20.01 % off, in both orders: the worst is the 20.01 %
# row either way, and it fails the 20 % limit; 19.99 % passes.
proc compared {errors} {
    set rows {}
    set i 0
    foreach e $errors {
        lappend rows [dict create corner c$i item OTA figure ugf predicted [expr {1.0 + $e / 100.0}] measured 1.0]
        incr i
    }
    ::secgm::check::prediction $rows 20
}
test verdict-fail "a row 20.01 % off fails the check and is named as the worst, in both orders" -body {
    list [::secgm::predict::verdict [compared {10 20.01}]] [::secgm::predict::verdict [compared {20.01 10}]]
} -result {{check-prediction: FAIL, 1 of 2 rows outside 20 %, worst +20.01 % (ugf of OTA at c1)} {check-prediction: FAIL, 1 of 2 rows outside 20 %, worst +20.01 % (ugf of OTA at c0)}}
test verdict-pass "rows 19.99 % under and 10 % over pass, the worse named" -body {
    ::secgm::predict::verdict [compared {10 -19.99}]
} -result {check-prediction: PASS, 2 rows within 20 %, worst -19.99 % (ugf of OTA at c1)}

# Put the phase margins beside the benches
test margins-missing "a bench that printed no phase margin fails, naming it" -body {
    set analysis {results {tt {figures {ol {pm 70} phi1 {pm 65} phi2 {pm 66}}}}}
    list [llength [::secgm::predict::margins $analysis {tt {pm_ol_deg 69}} {tt {pm_phi1_deg 64 pm_phi2_deg 65}}]] \
        [failure {::secgm::predict::margins $analysis {tt {pm_ol_deg 69}} {tt {pm_phi1_deg 64}}}]
} -result {6 {{SECGM PREDICT BENCH} {the bench printed no pm_phi2_deg at tt}}}

# Compare the benches' includes with the design
# A copy of the tree whose OTA2 loads lost a line is refused; the committed one passes.
test includes-differ "includes that differ from the design are refused, naming the file" -body {
    set dir [makeDirectory tree-loads]
    foreach d {secgm design benches signoff} {file copy -force [file join $root $d] $dir}
    set inc [file join $dir benches ota2_loads.inc]
    set lines [split [viewFile $inc] \n]
    set fh [open $inc w]
    puts $fh [join [lrange $lines 0 end-1] \n]
    close $fh
    list [catch {::secgm::predict::includes $root [makeDirectory includes-good]}] \
        [failure {::secgm::predict::includes $dir [makeDirectory includes-bad]}]
} -result {0 {{SECGM PREDICT INCLUDES} {benches/ota2_loads.inc differs from what design/dsm.tcl gives; run make bench-inc}}}

# Refuse a check whose benches see another design
test cli-includes "check refuses benches whose includes differ from design/dsm.tcl, before any run" -body {
    set dir [makeDirectory tree-includes]
    foreach d {bin secgm design benches cells signoff} {file copy -force [file join $root $d] $dir}
    set fh [open [file join $dir benches ota1_loads.inc] a]
    puts $fh "* changed"
    close $fh
    set code [catch {exec tclsh [file join $dir bin secgm] check ota1 -lut $cut -run [file join $dir run] 2>@1} out]
    list $code [lindex [split $out \n] 0] [file exists [file join $dir run tt]]
} -result {1 {secgm: check: benches/ota1_loads.inc differs from what design/dsm.tcl gives; run make bench-inc} 0}

cleanupTests
