# Plot data from the characterisation tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm lut.tcl]
lassign $argv lut out
if {$lut eq "" || $out eq ""} {
    puts stderr "usage: tclsh secgm/plots.tcl LUTDIR OUTDIR"
    exit 1
}
file mkdir $out
set devices {pfet_01v8 nfet_01v8 nfet_01v8_lvt}
set at {-corner tt -temp 27 -vds 0.6}

# Look up one point; a point off the table gives no row
proc point {device args} {
    global lut at
    if {[catch {::secgm::lut::lookup -dir $lut -device $device {*}$at {*}$args} q]} {
        if {[lindex $::errorCode 2] ne "RANGE"} {
            puts stderr "plots: $device $args: $q"
            exit 1
        }
        return {}
    }
    return $q
}

# Write one data file: blocks separated by two blank lines, one per curve
proc dat {name blocks} {
    global out
    set fh [open [file join $out $name.dat] w]
    foreach {title rows} $blocks {
        puts $fh "# $title"
        foreach r $rows {puts $fh $r}
        puts $fh "\n"
    }
    close $fh
}

foreach device $devices {
    # ID/W and fT against gm/ID, several L
    set blocks {}
    foreach l {0.15 0.5 1 2 8} {
        set rows {}
        for {set i 4} {$i <= 51} {incr i} {
            set q [point $device -l $l -vsb 0 -vgs [expr {$i * 0.025}]]
            if {[llength $q] && [dict get $q gm_id] >= 2} {
                lappend rows [format "%g %g %g" [dict get $q gm_id] [dict get $q id_w] [dict get $q ft]]
            }
        }
        lappend blocks "L $l um" $rows
    }
    dat ${device}_l $blocks

    # gmb/ID against gm/ID, several VSB, L 1
    set blocks {}
    foreach vsb {-0.3 -0.2 -0.1 0 0.4 1} {
        set rows {}
        for {set i 4} {$i <= 51} {incr i} {
            set q [point $device -l 1 -vsb $vsb -vgs [expr {$i * 0.025}]]
            if {[llength $q] && [dict get $q gm_id] >= 2} {
                lappend rows [format "%g %g" [dict get $q gm_id] [dict get $q gmb_id]]
            }
        }
        lappend blocks "VSB $vsb V" $rows
    }
    dat ${device}_vsb $blocks

    # gm/gds against L, several gm/ID
    set blocks {}
    foreach g {8 12 16 20} {
        set rows {}
        foreach l {0.15 0.18 0.25 0.35 0.5 0.58 0.75 1 1.5 2 3 4 6 8} {
            set q [point $device -l $l -vsb 0 -gm_id $g]
            if {[llength $q]} {
                lappend rows [format "%g %g" $l [expr {[dict get $q gm_id] / [dict get $q gds_id]}]]
            } else {
                puts "plots: $device at gm/ID $g has no point at L $l"
            }
        }
        lappend blocks "gm/ID $g" $rows
    }
    dat ${device}_gain $blocks
    puts "plots: $device data in $out"
}
