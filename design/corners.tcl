# corners.tcl DECK...: run plain ngspice decks of design/ at every corner of the
# specification (the [[corner]] tables of signoff/dsm.limits.toml), for design sweeps.
# Each run gets a header: the kit's combined model library at the corner's process
# (res and cap nominal: these decks hold no resistor or capacitor whose value matters),
# .temp and .param vdd. Runs in build/design/NAME-CORNER/; prints each run's echo lines.
# A deck that fails at a corner (ngspice exit status or an 'error' line) is reported, the
# other runs go on, and the script ends with status 1.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {puts stderr "corners.tcl: PDK_ROOT is not set"; exit 1}
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $lib]} {puts stderr "corners.tcl: no model library at $lib"; exit 1}

source [file join $root secgm spice.tcl]

set status 0
foreach deck $argv {
    set name [file rootname [file tail $deck]]
    foreach c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {
        set cn [dict get $c name]
        set dir [file join $root build design $name-$cn]
        set header [list "* at $cn ([dict get $c process], [dict get $c vdd] V, [dict get $c temp] C)" \
            ".lib \"$lib\" [dict get $c process]" ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"]
        ::secgm::spice::write_run $dir $header [file join $root $deck] {"set ngbehavior=hsa" "set ng_nomodcheck"}
        if {[catch {::secgm::spice::run $dir} log]} {
            puts stderr "$deck at $cn failed: $log"
            set status 1
            continue
        }
        foreach l [split $log \n] {
            if {[regexp {^(pair|mirror|source) } $l] || [regexp {^\w+\s+=\s+\S} $l]} {
                puts "$name $cn: $l"
            }
        }
    }
}
exit $status
