# VCMI replica
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {vcmi predict design} {
    source [file join $root secgm $module.tcl]
}
set lib [::secgm::char::modelfile sky130A]
set cut [file join $cases lut-ota]
set cell [file join $root cells sgm_vcmi.spice]
set tt {name tt process tt vdd 1.2 temp 27}

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Read the cell against the topology
test devices-committed "the committed replica's devices are read, with XMF the level device" -body {
    set devs [::secgm::vcmi::devices $cell]
    list [dict keys $devs] [dict get $devs XMF role] [dict get $devs XMR l] [dict get $devs XCD type]
} -result {{XMB XMT XMR XMS XMF XCD} {level device} 1.0 c}
test devices-nodes "a level device on the wrong well is refused with both node lists" -body {
    failure {::secgm::vcmi::devices [file join $cases sgm_vcmi_nodes.spice]}
} -match glob -result {{SECGM VCMI TOPOLOGY} {*XMF (level device) joins VSS VSS VCMI VCMI, not VSS VSS VCMI SR}}
test devices-ota "an OTA's netlist is no replica" -body {
    failure {::secgm::vcmi::devices [file join $root cells sgm_ota1.spice]}
} -match glob -result {{SECGM SPICE *} {no .subckt sgm_vcmi in *sgm_ota1.spice}}

# Solve the replica at tt on the cut-down tables
# The second simulation is ngspice's operating point of the same cell at tt. VCMI and SR
# must agree within 2 mV, so the forward bias within about 1 %, and the replica's gm
# within 5 %.
test solve-against-ngspice "VCMI, SR and XMF's gm agree with ngspice's operating point at tt" -body {
    set devs [::secgm::vcmi::devices $cell]
    set ctx [dict create dir $cut process tt temp 27 vdd 1.2 ibias 0.5e-6]
    set op [::secgm::vcmi::solve $ctx $devs]
    set ss [::secgm::vcmi::smallsignal $ctx $devs $op]
    set dir [makeDirectory solve-tt]
    set header [list {*}[::secgm::spice::header $tt $lib] ".param ibias=5e-07" ".include $cell"]
    ::secgm::spice::write_text $dir $header [::secgm::predict::replica_deck $devs] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    set m [::secgm::predict::replica_parse [::secgm::spice::run $dir] $devs]
    list [expr {abs([dict get $op nodes VCMI] - [dict get $m nodes VCMI]) < 2e-3}] \
        [expr {abs([dict get $op nodes SR] - [dict get $m nodes SR]) < 2e-3}] \
        [expr {abs([dict get $ss XMF gm] / [dict get $m ops XMF gm] - 1) < 0.05}]
} -result {1 1 1}
test level-forward "the replica's forward bias is V(SR) less VCMI, and its output resistance is XMF's" -body {
    set devs [::secgm::vcmi::devices $cell]
    set o [dict create lut $cut design [::secgm::design::load] corners [list $tt]]
    set l [dict get [::secgm::vcmi::level $o $devs] tt]
    set n [dict get $l op nodes]
    set s [dict get $l ss]
    set g [expr {[dict get $s XMF gm] + [dict get $s XMF gmb] + [dict get $s XMF gds] + [dict get $s XMS gds]}]
    list [expr {[dict get $l fwd] == [dict get $n SR] - [dict get $n VCMI]}] [expr {abs([dict get $l rout] * $g - 1) < 1e-9}] \
        [expr {[dict get $l fwd] > 0.1 && [dict get $l fwd] < 0.3}]
} -result {1 1 1}
test level-missing-corner "a corner with no tables fails, naming the corner" -body {
    set o [dict create lut $cut design [::secgm::design::load] corners [list {name ss_cold process ss vdd 1.14 temp -20}]]
    failure {::secgm::vcmi::level $o [::secgm::vcmi::devices $cell]}
} -match glob -result {{SECGM LUT *} {ss_cold: no tables of pfet_01v8*}}

# Write the netlist
test write-read-back "the written replica reads back with the same devices, and no temporary file stays" -body {
    set c [::secgm::vcmi::choices [::secgm::design::load]]
    set devs [::secgm::vcmi::cell_devices $c 0.5e-6 64]
    set path [file join [makeDirectory write] sgm_vcmi.spice]
    ::secgm::vcmi::write $path $devs {"sgm_vcmi: a test"}
    set back [::secgm::vcmi::devices $path]
    list [dict get $back XMF m] [dict get $back XMR m] [dict get $back XCD w] [file exists $path.tmp]
} -result {64.0 6.0 30.0 0}
test cell-devices-replica "the replica carries the tail's current at the pair's density" -body {
    set c [dict merge [::secgm::vcmi::choices [::secgm::design::load]] {tail_fingers 4 bias_fingers 4 pair_idw 8}]
    dict get [::secgm::vcmi::cell_devices $c 0.5e-6 16] XMR m
} -result 16

cleanupTests
