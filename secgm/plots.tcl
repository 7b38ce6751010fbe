# Plot data from the characterisation tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm lut.tcl]
if {[llength $argv] != 2 || "" in $argv} {
    puts stderr "usage: tclsh secgm/plots.tcl LUTDIR OUTDIR"
    exit 1
}
lassign $argv lut out
set devices {pfet_01v8 nfet_01v8 nfet_01v8_lvt}
set at {-corner tt -temp 27 -vds 0.6}

# Stop with a one-line message
proc fail {message} {
    puts stderr "plots: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

# Look up one point
# Only a gm/ID that the curve never reaches gives no point. Any other failure, a missing
# table or a point off the grid among them, stops the script before a file is written.
proc point {device args} {
    global lut at
    if {[catch {::secgm::lut::lookup -dir $lut -device $device {*}$at {*}$args} q]} {
        if {[lrange $::errorCode 0 2] ne {SECGM LUT GMID}} {
            fail "$device $args: $q"
        }
        return {}
    }
    return $q
}

# Make one data file's text: blocks separated by two blank lines, one per curve
proc dat {blocks} {
    set text {}
    foreach {title rows} $blocks {
        append text "# $title\n"
        foreach r $rows {append text $r\n}
        append text "\n\n"
    }
    return $text
}

set files [dict create]
foreach device $devices {
    # ID/W and fT against gm/ID, several L
    set blocks {}
    foreach l {0.15 0.5 1 2 8} {
        set rows {}
        for {set i 4} {$i <= 51} {incr i} {
            set q [point $device -l $l -vsb 0 -vgs [expr {$i * 0.025}]]
            if {[dict get $q gm_id] >= 2} {
                lappend rows [format "%g %g %g" [dict get $q gm_id] [dict get $q id_w] [dict get $q ft]]
            }
        }
        lappend blocks "L $l um" $rows
    }
    dict set files ${device}_l [dat $blocks]

    # gmb/ID against gm/ID, several VSB, L 1
    set blocks {}
    foreach vsb {-0.3 -0.2 -0.1 0 0.4 1} {
        set rows {}
        for {set i 4} {$i <= 51} {incr i} {
            set q [point $device -l 1 -vsb $vsb -vgs [expr {$i * 0.025}]]
            if {[dict get $q gm_id] >= 2} {
                lappend rows [format "%g %g" [dict get $q gm_id] [dict get $q gmb_id]]
            }
        }
        lappend blocks "VSB $vsb V" $rows
    }
    dict set files ${device}_vsb [dat $blocks]

    # gm/gds against L, several gm/ID
    set blocks {}
    foreach g {8 12 16 20} {
        set rows {}
        foreach l {0.15 0.18 0.25 0.35 0.5 0.58 0.75 1 1.5 2 3 4 6 8} {
            set q [point $device -l $l -vsb 0 -gm_id $g]
            if {[llength $q]} {
                lappend rows [format "%g %g" $l [expr {[dict get $q gm_id] / [dict get $q gds_id]}]]
            } else {
                puts "plots: $device does not reach gm/ID $g at L $l"
            }
        }
        lappend blocks "gm/ID $g" $rows
    }
    dict set files ${device}_gain [dat $blocks]
    puts "plots: $device looked up"
}

# Write the data files through temporary names
if {[catch {
    file mkdir $out
    dict for {name text} $files {
        set path [file join $out $name.dat]
        set fh [open $path.tmp w]
        puts -nonewline $fh $text
        close $fh
        file rename -force $path.tmp $path
    }
} message]} {
    fail $message
}
puts "plots: [dict size $files] data files in $out"
