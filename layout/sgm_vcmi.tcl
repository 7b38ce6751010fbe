# sgm_vcmi layout generator (Magic, SKY130)

# Read the library
# Magic prints an error raised at the top level of its script and still exits 0, so a
# failure ends here in a one-line message and exit status 1.
if {[catch {source [file join [file dirname [file normalize [info script]]] lib.tcl]} message]} {
    puts stderr "sgm_vcmi: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

namespace eval ::sgm::vcmi {
    namespace path ::sgm::lay
}

# Draw the VCMI replica from its schematic
# The floorplan from bottom to top is the level device folded into rows in its own n-well,
# the replica in its own n-well, then the current sources in VDD n-wells, with the MIM
# over the level device. The two bulk-driven wells each have an n+ ring to their bulk and
# a p+ ring to the ground, the only substrate tie.
proc ::sgm::vcmi::draw {cell} {
    set sch [read_cell $cell]
    set ports [dict get $sch ports]

    # Sort the devices
    # The bulk-driven pfets are the level device, whose source is a port (the output), and
    # the replica, whose source is an inner net. caps is the decoupling MIM.
    set sorted [sort_devices $sch]
    set sources [dict get $sorted sources]
    set caps [dict get $sorted caps]
    if {[dict size [dict get $sorted nfets]]} {
        set name [lindex [dict keys [dict get $sorted nfets]] 0]
        error "$name: only pfets are expected, not [dict get $sch devices $name model]"
    }
    set level {}
    set replica {}
    dict for {name m} [dict get $sorted bulk] {
        if {[dict get $m s] in $ports} {
            lappend level $name $m
        } else {
            lappend replica $name $m
        }
    }
    if {[llength $level] != 2} {error "expected one bulk-driven pfet with its source on a port, found [expr {[llength $level]/2}]"}
    if {[llength $replica] != 2} {error "expected one bulk-driven pfet with its source on an inner net, found [expr {[llength $replica]/2}]"}
    if {![llength $sources]} {error "no current-source pfet, whose bulk is its source"}
    if {[llength $caps] != 2} {error "one MIM capacitor expected"}
    lassign $level lname lev
    lassign $replica rname rep
    set mim [mim_of [lindex $caps 1]]

    # Take the ground from the bulk-driven gates
    set vss [dict get $lev g]
    if {[dict get $rep g] ne $vss} {error "$lname and $rname have their gates on [dict get $lev g] and [dict get $rep g], not one ground"}
    set vdd [dict get [lindex $sources 1] b]
    puts "$cell: level $lname, replica $rname, sources [dict keys $sources], vdd $vdd vss $vss"

    # Choose the level device's row count for the smallest cell
    # The replica and the sources fold into the fewest rows that are no wider than the
    # level device.
    set best ""
    set reasons {}
    set pairs [expr {[dict get $lev m] / 2}]
    for {set nr 1} {$nr <= max(1, min(16, $pairs))} {incr nr} {
        if {[catch {build $nr $lname $lev $rname $rep $sources $vdd $vss $mim} cand]} {
            puts "$cell: $nr rows of $lname: $cand"
            lappend reasons "$nr rows: [lindex [split $cand \n] 0]"
            continue
        }
        if {$best eq "" || [dict get $cand area] < [dict get $best area]} {
            set best $cand
            set bestrows $nr
        }
    }
    if {$best eq ""} {error "no floorplan fits ([join $reasons {, }])"}

    # Report the floorplan
    lassign [dict get $best box] x0 y0 x1 y1
    puts "$cell: $bestrows rows of $lname, [dict get $best rrows] of $rname, [dict get $best srows] of sources;\
        trunks left [dict get $best left], right [dict get $best right]"
    puts [format "$cell: %.2f x %.2f um, %.0f um2" [expr {($x1-$x0)/1e3}] [expr {($y1-$y0)/1e3}] [dict get $best area]]

    # Label the ports and probes
    # The inner nets get plain labels, which benches probe.
    set probes {}
    foreach {name m} [list $lname $lev $rname $rep {*}$sources] {
        foreach net [list [dict get $m d] [dict get $m s] [dict get $m b]] {
            if {$net ni $ports && $net ni $probes} {lappend probes $net}
        }
    }
    set labels [trunk_labels [dict get $best pins] $ports $probes]
    return [dict create rects [dict get $best rects] marks [dict get $best marks] labels $labels]
}

# Fold a group into the fewest rows no wider than width
# The command draw takes a row count and returns a shape. The result is the rows drawn
# and the shape, at most rows when none is narrow enough.
proc ::sgm::vcmi::fit {draw most width} {
    set n 0
    while {$n < $most} {
        incr n
        set shape [{*}$draw $n]
        lassign [dict get $shape box] x0 y0 x1 y1
        if {$x1 - $x0 <= $width} break
    }
    return [list [dict get $shape rows] $shape]
}

# Draw a bulk-driven device in nrows rows
proc ::sgm::vcmi::bulkrows {name dev vss nrows} {
    return [bulkarray_draw [dict create name $name dev $dev nrows $nrows subnet $vss]]
}

# Draw the current sources in nrows rows
proc ::sgm::vcmi::sourcerows {devs vdd nrows} {
    return [mosarray_draw [dict create devs $devs kind nwell ringnet $vdd nrows $nrows]]
}

# Build the cell for nrows rows of the level device
proc ::sgm::vcmi::build {nrows lname lev rname rep sources vdd vss mim} {
    # Draw the groups
    set lshape [bulkrows $lname $lev $vss $nrows]
    lassign [dict get $lshape box] x0 y0 x1 y1
    set lwidth [expr {$x1 - $x0}]
    lassign [fit [list bulkrows $rname $rep $vss] [expr {([dict get $rep m] + 1) / 2}] $lwidth] rrows rshape
    set total 0
    foreach {name m} $sources {incr total [dict get $m m]}
    lassign [fit [list sourcerows $sources $vdd] [expr {min(8, $total)}] $lwidth] srows sshape

    # Stack the groups
    lassign [stack_groups [list $lshape $rshape $sshape]] width placed
    set lshape [lindex $placed 0]
    set ends {}
    foreach g $placed {lappend ends {*}[dict get $g ends]}

    # Assign the nets to the channels
    # The bottom plate's net and then the top plate's take the right channel, the top
    # plate's outermost for its via stack.
    set top [dict get $mim top]
    set bot [dict get $mim bottom]
    set left {}
    foreach e $ends {
        set net [dict get $e net]
        if {$net ni [list $top $bot] && $net ni $left} {lappend left $net}
    }
    set right [list $bot $top]
    set trunks [place_trunks $width $left $right]

    # Merge the groups
    set rects {}
    set marks {}
    foreach g $placed {
        lappend rects {*}[dict get $g rects]
        lappend marks {*}[dict get $g marks]
    }

    # Place the MIM over the level device
    # Its right edge keeps metal3 spacing from the top plate's via stack at the outer trunk.
    set cw [dict get $mim w]
    set cl [dict get $mim l]
    set xt [dict get $trunks $top]
    set mx [ongrid [expr {min($width - $cw - [rule mim_m3_sur], $xt - [rule m3_min_side] - [rule mim_m3_other_sp] - $cw)}]]
    lassign [dict get $lshape box] lx0 ly0 lx1 ly1
    set cy0 [lindex [dict get [lindex $placed 0] box] 1]
    set cy1 [lindex [dict get [lindex $placed end] box] 3]
    set my [ongrid [expr {max($cy0 + [rule mim_m3_sur], min(($ly0 + $ly1 - $cl) / 2, $cy1 - [rule mim_m3_sur] - $cl))}]]

    # Pick the bottom plate's tracks
    # A via2 tab lands right of the plate on a track that starts left of that edge and
    # runs to its trunk on the right. The via's metal2 must keep spacing from any other
    # net's track.
    set near [expr {[rule via2]/2 + [rule via2_m2] + [rule m2_sp] + [rule track_w]/2}]
    set ys {}
    foreach e $ends {
        if {[dict get $e net] ne $bot || [dict get $e x0] > $mx + $cw} continue
        set y [dict get $e y]
        set ok 1
        foreach o $ends {
            if {[dict get $o net] ne $bot && abs([dict get $o y] - $y) < $near} {set ok 0}
        }
        if {$ok} {lappend ys $y}
    }

    # Draw the MIM
    set mimshape [mim_draw [dict create w $cw l $cl at [list $mx $my] bottom $ys top [list $xt $cy0 $cy1]]]
    if {![llength [dict get $mimshape taps]]} {error "no $bot track under the capacitor for its bottom plate"}
    lappend rects {*}[dict get $mimshape rects]
    lappend marks {*}[dict get $mimshape marks]
    lappend ends [dict create net $top y [dict get $mimshape top] x0 $xt x1 $xt]

    # Draw the trunks
    set tr [trunk_draw $trunks $ends]
    lappend rects {*}[dict get $tr rects]
    set bb [rects_box $rects]
    lassign $bb x0 y0 x1 y1
    return [dict create rects $rects marks $marks pins [dict get $tr pins] left $left right $right \
        rrows $rrows srows $srows area [expr {($x1 - $x0) * ($y1 - $y0) / 1e6}] box $bb]
}

# Draw the cell from cells/sgm_vcmi.spice
::sgm::lay::generate sgm_vcmi ::sgm::vcmi::draw
quit -noprompt
