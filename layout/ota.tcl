# Two-stage OTA layout

namespace eval ::sgm::ota {
    namespace path ::sgm::lay
}

# Draw a two-stage bulk-driven OTA from its schematic
# The cell's .subckt gives every device, size and net, so sgm_ota1 and sgm_ota2 share
# this generator. The floorplan from bottom to top is the nulling resistor where the cell
# has one, in a row of its own, the nfet arrays, each in a p+ ring
# to VSS, the 2x2 common-centroid pair, then the current-source rows in VDD n-wells with
# n+ rings, with the MIM over them. Rows carry their nets on horizontal metal2 tracks to
# vertical metal1 trunks in a channel at each side. The result is the plan for write_cell.
proc ::sgm::ota::draw {cell} {
    set sch [read_cell $cell]
    set ports [dict get $sch ports]

    # Sort the devices
    # pair is the two bulk-driven input pfets, sources the current sources, nfets the mirror
    # and second stage, and caps the MIM capacitor.
    set sorted [sort_devices $sch]
    set pair [dict get $sorted bulk]
    set sources [dict get $sorted sources]
    set nfets [dict get $sorted nfets]
    set caps [dict get $sorted caps]
    set res [dict get $sorted res]
    if {[llength $pair] != 4} {error "expected two bulk-driven input devices, found [expr {[llength $pair]/2}]"}
    if {![llength $sources]} {error "no current-source pfet, whose bulk is its source"}
    if {![llength $nfets]} {error "no nfet"}
    if {[llength $caps] > 2} {error "one MIM capacitor expected"}
    if {[llength $res] > 2} {error "one nulling resistor at most"}
    lassign $pair aname a bname b
    set vdd [dict get [lindex $sources 1] b]
    set vss [dict get [lindex $nfets 1] b]
    puts "$cell: pair $aname/$bname, sources [dict keys $sources], nfets [dict keys $nfets], resistors [dict keys $res], vdd $vdd vss $vss"

    # Draw the pair
    set pairshape [ccpair_draw [dict create a $a b $b aname $aname bname $bname subnet $vss]]

    # Draw the nfet rows
    # Nfets of one gate length share an array in its own p+ ring: the mirror's long gates and
    # the second stage's short ones are two arrays, the longer nearer the pair. In an array the
    # first gate net gets its pads on top of the row and the other one below.
    set nlengths {}
    foreach {name m} $nfets {
        if {[dict get $m l] ni $nlengths} {lappend nlengths [dict get $m l]}
    }
    set nlengths [lsort -integer $nlengths]
    set nshapes {}
    foreach len $nlengths {
        set group {}
        set ngates {}
        foreach {name m} $nfets {
            if {[dict get $m l] != $len} continue
            lappend group $name $m
            if {[dict get $m g] ni $ngates} {lappend ngates [dict get $m g]}
        }
        if {[llength $ngates] > 2} {error "nfet rows take two gate nets at most, and the nfets of [um $len] take [join $ngates {, }]"}
        set nside [dict create]
        set i 0
        foreach g $ngates {
            dict set nside $g [expr {$i == 0 ? "top" : "bottom"}]
            incr i
        }
        lappend nshapes [mosarray_draw [dict create devs $group kind pwell ringnet $vss gateside $nside]]
    }

    # Draw the nulling resistor in a row of its own, below the nfets
    # Its body is on the substrate, so it must be the substrate's net.
    set rshapes {}
    if {[llength $res]} {
        set r [lindex $res 1]
        if {[dict get $r b] ne $vss} {error "the resistor's body is on [dict get $r b], not the substrate net $vss"}
        lappend rshapes [resrow_draw $r]
    }

    # Choose the row count for the smallest cell
    set parts [dict create sources $sources vdd $vdd vss $vss nshapes [concat $rshapes $nshapes] pairshape $pairshape \
        caps $caps a $a b $b]
    set best ""
    set total 0
    set reasons {}
    foreach {name m} $sources {incr total [dict get $m m]}
    for {set nr 1} {$nr <= min(8, $total)} {incr nr} {
        if {[catch {build $parts $nr} cand]} {
            puts "$cell: $nr current-source rows: $cand"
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
    puts "$cell: $bestrows current-source rows; trunks left [dict get $best left], right [dict get $best right]"
    puts [format "$cell: %.2f x %.2f um, %.0f um2" [expr {($x1-$x0)/1e3}] [expr {($y1-$y0)/1e3}] [dict get $best area]]

    # Label the ports and probes
    # TAIL, N0 and N1 get plain labels, which benches probe.
    set probes {}
    foreach net [list [dict get $a s] [dict get $a d] [dict get $b d]] {
        if {$net ni $ports && $net ni $probes} {lappend probes $net}
    }
    set labels [trunk_labels [dict get $best pins] $ports $probes]
    return [dict create rects [dict get $best rects] marks [dict get $best marks] labels $labels]
}

# Build the cell for nrows current-source rows
# The parts are the sorted devices and the shapes drawn once, from draw.
proc ::sgm::ota::build {parts nrows} {
    dict with parts {}

    # Draw the current sources and stack the groups
    set pshape [mosarray_draw [dict create devs $sources kind nwell ringnet $vdd nrows $nrows]]
    lassign [stack_groups [list {*}$nshapes $pairshape $pshape]] width placed
    set pshape [lindex $placed end]

    # Assign the nets to the channels
    set cc_top ""
    set cc_bot ""
    if {[llength $caps]} {
        set mim [mim_of [lindex $caps 1]]
        set cc_top [dict get $mim top]
        set cc_bot [dict get $mim bottom]
    }
    set ad [dict get $a d]
    set bd [dict get $b d]
    set left [list $vss [dict get $a s] $ad [dict get $a b]]
    set right [list $vdd]
    set ends {}
    foreach g $placed {lappend ends {*}[dict get $g ends]}
    foreach e $ends {
        set net [dict get $e net]
        if {$net ni $left && $net ni $right && $net ne $cc_top && $net ne [dict get $b b] && $net ne $bd} {
            lappend right $net
        }
    }
    lappend right [dict get $b b]
    if {$bd ni $right && $bd ni $left} {lappend right $bd}
    if {$cc_top ne ""} {
        # Move the top plate net to the outermost trunk
        set left [lsearch -all -inline -not -exact $left $cc_top]
        set right [lsearch -all -inline -not -exact $right $cc_top]
        lappend right $cc_top
    }
    if {$cc_bot ne "" && $cc_bot ni $right} {
        set left [lsearch -all -inline -not -exact $left $cc_bot]
        set right [linsert $right 1 $cc_bot]
    }
    set trunks [place_trunks $width $left $right]

    # Merge the groups
    set rects {}
    set marks {}
    foreach g $placed {
        lappend rects {*}[dict get $g rects]
        lappend marks {*}[dict get $g marks]
    }

    # Draw the MIM over the current sources
    if {[llength $caps]} {
        set cw [dict get $mim w]
        set cl [dict get $mim l]

        # Centre the plate on a bottom-plate track
        # The track of that net nearest the middle of the current sources crosses the plate.
        lassign [dict get $pshape box] px0 py0 px1 py1
        set mid [expr {($py0 + $py1) / 2}]
        set ys {}
        foreach e [dict get $pshape ends] {
            if {[dict get $e net] eq $cc_bot} {lappend ys [dict get $e y]}
        }
        if {![llength $ys]} {error "no $cc_bot track among the current sources for the capacitor's bottom plate"}
        set yc [lindex $ys 0]
        foreach y $ys {
            if {abs($y - $mid) < abs($yc - $mid)} {set yc $y}
        }

        # Align capm with the right edge of the groups
        set mx [ongrid [expr {$width - $cw - [rule mim_m3_sur]}]]
        set my [ongrid [expr {$yc - $cl / 2}]]
        set xt [dict get $trunks $cc_top]
        set mimshape [mim_draw [dict create w $cw l $cl at [list $mx $my] bottom $ys \
            top [list $xt $py0 $py1]]]
        lappend rects {*}[dict get $mimshape rects]
        lappend marks {*}[dict get $mimshape marks]
        set yt [dict get $mimshape top]
        lappend ends [dict create net $cc_top y $yt x0 $xt x1 $xt]
    }

    # Draw the trunks
    set tr [trunk_draw $trunks $ends]
    lappend rects {*}[dict get $tr rects]
    set bb [rects_box $rects]
    lassign $bb x0 y0 x1 y1
    return [dict create rects $rects marks $marks pins [dict get $tr pins] trunks $trunks left $left right $right \
        area [expr {($x1 - $x0) * ($y1 - $y0) / 1e6}] box $bb]
}
