# Design sweeps at every corner
# Usage: tclsh design/corners.tcl ?-cell FILE? ?-corners a,b? DECK ...
#   -cell     a netlist of sgm_ota1 that takes the place of cells/sgm_ota1.spice in each
#             deck (the extracted one, say); its runs go into build/design/NAME-x-CORNER
#   -corners  the corners to run, of the specification's; all when not given
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
source [file join $root secgm char.tcl]

# Check the options before any run
set cell ""
set only {}
set decks {}
set usage "usage: tclsh design/corners.tcl ?-cell FILE? ?-corners a,b? DECK ..."
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -cell - -corners {
            if {$i + 1 >= [llength $argv]} {puts stderr "corners.tcl: $a needs a value; $usage"; exit 1}
            set v [lindex $argv [incr i]]
            if {$a eq "-cell"} {set cell $v} else {set only [split $v ,]}
        }
        default {
            if {[string match -* $a]} {puts stderr "corners.tcl: unknown option $a; $usage"; exit 1}
            lappend decks $a
        }
    }
}
if {![llength $decks]} {puts stderr "corners.tcl: no deck given; $usage"; exit 1}
if {$cell ne ""} {
    if {![file isfile $cell]} {puts stderr "corners.tcl: -cell $cell is no file"; exit 1}
    set cell [file normalize $cell]
}
set corners [::secgm::spice::corners [file join $root signoff dsm.limits.toml]]
set names [lmap c $corners {dict get $c name}]
foreach n $only {
    if {$n ni $names} {puts stderr "corners.tcl: -corners names $n, which is not one of [join $names {, }]"; exit 1}
}
foreach deck $decks {
    if {![file isfile [file join $root $deck]]} {puts stderr "corners.tcl: no deck $deck"; exit 1}
    if {$cell ne ""} {
        set fh [open [file join $root $deck]]
        set text [read $fh]
        close $fh
        if {[string first ".include cells/sgm_ota1.spice" $text] < 0} {
            puts stderr "corners.tcl: $deck does not include cells/sgm_ota1.spice, so -cell has nothing to replace"
            exit 1
        }
    }
}
if {[catch {::secgm::char::modelfile sky130A} lib]} {puts stderr "corners.tcl: $lib"; exit 1}

set status 0
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set fh [open [file join $root $deck]]
    set text [read $fh]
    close $fh
    if {$cell ne ""} {
        set text [string map [list ".include cells/sgm_ota1.spice" ".include $cell"] $text]
        append name -x
    }
    foreach c $corners {
        set cn [dict get $c name]
        if {[llength $only] && $cn ni $only} continue
        set dir [file join $root build design $name-$cn]

        # Put models, temperature and vdd in front of the deck
        ::secgm::spice::write_text $dir [::secgm::spice::header $c $lib] $text {"set ngbehavior=hsa" "set ng_nomodcheck"}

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
