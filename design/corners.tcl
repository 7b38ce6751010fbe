# Design sweeps at every corner
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
source [file join $root secgm char.tcl]
if {[catch {::secgm::char::modelfile sky130A} lib]} {puts stderr "corners.tcl: $lib"; exit 1}

set status 0
foreach deck $argv {
    set name [file rootname [file tail $deck]]
    foreach c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {
        set cn [dict get $c name]
        set dir [file join $root build design $name-$cn]

        # Put models, temperature and vdd in front of the deck
        ::secgm::spice::write_run $dir [::secgm::spice::header $c $lib] [file join $root $deck] {"set ngbehavior=hsa" "set ng_nomodcheck"}

        # Run, and go on past a failed corner
        if {[catch {::secgm::spice::run $dir} log]} {
            puts stderr "$deck at $cn failed: $log"
            set status 1
            continue
        }

        # Print the deck's figures and device lines
        foreach l [split $log \n] {
            if {[regexp {^(pair|mirror|source) } $l] || [regexp {^\w+\s+=\s+\S} $l]} {
                puts "$name $cn: $l"
            }
        }
    }
}
exit $status
