# Design sweeps at every corner
# Usage: tclsh design/corners.tcl ?-cell FILE? ?-corners a,b? DECK ...
#   -cell     a netlist of sgm_ota1 that takes the place of cells/sgm_ota1.spice in each
#             deck (the extracted one, say); its runs go into build/design/NAME-x-CELL-CORNER,
#             CELL the file's name without its extension
#   -corners  the corners to run, of the specification's; all when not given
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
source [file join $root secgm char.tcl]
source [file join $root secgm wells.tcl]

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

        # Name the netlist's devices on INN where the deck sums their junctions
        set jline "set jdevs = ( xmp1 )"
        if {[string first $jline $text] >= 0} {
            if {[catch {::secgm::wells::devices $cell sgm_ota1} devs]} {
                puts stderr "corners.tcl: $devs"
                exit 1
            }
            set jdevs {}
            foreach d $devs {
                if {[dict get $d b] ne "INN"} continue
                if {[dict get $d model] ne "sky130_fd_pr__pfet_01v8"} {
                    puts stderr "corners.tcl: $cell: [dict get $d name] has bulk INN but is no pfet_01v8, which $deck sums"
                    exit 1
                }
                lappend jdevs [string tolower [dict get $d name]]
            }
            if {![llength $jdevs]} {
                puts stderr "corners.tcl: $cell has no device whose bulk is INN for $deck to sum"
                exit 1
            }
            set text [string map [list $jline "set jdevs = ( [join $jdevs] )"] $text]
        }
    }
    # Runs on two netlists at once keep apart: the folder names the netlist
    set tag [expr {$cell ne "" ? "-[file rootname [file tail $cell]]" : ""}]
    foreach c $corners {
        set cn [dict get $c name]
        if {[llength $only] && $cn ni $only} continue
        set dir [file join $root build design $name$tag-$cn]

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
