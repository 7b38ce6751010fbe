# sgm_ota1 layout generator (Magic, SKY130).  Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sgm_ota1.tcl
# Writes build/mag/sgm_ota1.mag (one flat cell) and exits.
#
# Everything is read from the schematic cells/sgm_ota1.spice: device names,
# w, l, m, and the nets.  The devices are sorted by what they are, not by name:
#   - the bulk-driven input pair: two pfets whose bulk is neither their source
#     nor a supply (each sits in its own n-well, the well is the input);
#   - the current sources: pfets whose bulk is their source (the supply);
#   - the nfets (mirror and second stage), on the substrate net;
#   - the MIM capacitor.
# Floorplan, bottom to top: nfet rows (p+ guard ring), the 2x2 common-centroid
# pair, the pfet current-source rows (n+ ring, VDD n-well), the MIM capacitor
# over the current sources.  Rows carry their nets on horizontal metal2 tracks
# to vertical metal1 trunks in a channel at each side; the ports and the
# probed internal nets are labelled on the trunks.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::sgm::ota1 {
namespace path ::sgm::lay
variable cell sgm_ota1
variable root [file dirname [file dirname [file normalize [info script]]]]

set sch [read_subckt [file join $root cells $cell.spice] $cell]
set ports [dict get $sch ports]

# ---- sort the devices ----
set pair {}
set sources {}
set nfets {}
set caps {}
foreach name [dict get $sch order] {
    set dev [dict get $sch devices $name]
    set model [dict get $dev model]
    if {[string match *cap_mim_m3_1* $model]} {
        lappend caps $name $dev
        continue
    }
    set m [mos_of $dev]
    if {[string match *pfet* $model]} {
        if {[dict get $m b] eq [dict get $m s]} {
            lappend sources $name $m
        } else {
            lappend pair $name $m
        }
    } else {
        lappend nfets $name $m
    }
}
if {[llength $pair] != 4} {error "expected two bulk-driven input devices, found [expr {[llength $pair]/2}]"}
if {[llength $caps] > 2} {error "one MIM capacitor expected"}
lassign $pair aname a bname b
set vdd [dict get [lindex $sources 1] b]
set vss [dict get [lindex $nfets 1] b]
puts "sgm_ota1: pair $aname/$bname, sources [dict keys $sources], nfets [dict keys $nfets], vdd $vdd vss $vss"

# ---- the three groups ----
set pairshape [ccpair_draw [dict create a $a b $b aname $aname bname $bname subnet $vss]]

# nfets: the first device's gate net gets its pads on top, the others below
set ngates {}
foreach {name m} $nfets {
    if {[dict get $m g] ni $ngates} {lappend ngates [dict get $m g]}
}
set nside [dict create]
set i 0
foreach g $ngates {
    dict set nside $g [expr {$i == 0 ? "top" : "bottom"}]
    incr i
}
if {[llength $ngates] > 2} {error "nfet rows take two gate nets at most"}
set nshape [mosarray_draw [dict create devs $nfets kind pwell ringnet $vss gateside $nside]]

# ---- stack the groups (nfets, pair, current sources), centred on one axis ----
proc stack_groups {groups} {
    set width 0
    foreach g $groups {
        lassign [dict get $g box] x0 y0 x1 y1
        set width [expr {max($width, $x1 - $x0)}]
    }
    set placed {}
    set prevtop ""
    foreach g $groups {
        lassign [dict get $g box] x0 y0 x1 y1
        set dx [ongrid [expr {($width - ($x1 - $x0)) / 2 - $x0}]]
        if {$prevtop eq ""} {
            set dy [expr {-$y0}]
        } else {
            # metal tracks apart, and the wells and rings a well spacing apart
            set dy [expr {max($prevtop + [rule row_gap] - $y0, $prevcore + [rule nwell_sp] - [dict get $g corebot])}]
        }
        set g [shift_shape $g $dx [ongrid $dy]]
        lappend placed $g
        set prevtop [lindex [dict get $g box] 3]
        set prevcore [dict get $g coretop]
    }
    return [list $width $placed]
}

# ---- the whole cell for a number of current-source rows ----
proc build {nrows} {
    variable sources
    variable vdd
    variable vss
    variable nshape
    variable pairshape
    variable caps
    variable a
    variable b
    set pshape [mosarray_draw [dict create devs $sources kind nwell ringnet $vdd nrows $nrows]]
    lassign [stack_groups [list $nshape $pairshape $pshape]] width placed
    lassign $placed nshape_p pairshape_p pshape

    # trunks: left and right channels
    set cc_top ""
    set cc_bot ""
    if {[llength $caps]} {
        lassign [dict get [lindex $caps 1] nodes] cc_top cc_bot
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
        # the capacitor's top plate comes down the outermost trunk
        set left [lsearch -all -inline -not -exact $left $cc_top]
        set right [lsearch -all -inline -not -exact $right $cc_top]
        lappend right $cc_top
    }
    if {$cc_bot ne "" && $cc_bot ni $right} {
        set left [lsearch -all -inline -not -exact $left $cc_bot]
        set right [linsert $right 1 $cc_bot]
    }
    set xl [expr {-[rule trunk_gap] - [rule trunk_w]/2}]
    set xr [expr {$width + [rule trunk_gap] + [rule trunk_w]/2}]
    set trunks [dict create]
    set i 0
    foreach net $left {
        dict set trunks $net [ongrid [expr {$xl - $i * [rule trunk_pitch]}]]
        incr i
    }
    set i 0
    foreach net $right {
        dict set trunks $net [ongrid [expr {$xr + $i * [rule trunk_pitch]}]]
        incr i
    }

    set rects {}
    set marks {}
    foreach g $placed {
        lappend rects {*}[dict get $g rects]
        lappend marks {*}[dict get $g marks]
    }
    if {[llength $caps]} {
        # the MIM capacitor over the current sources
        set cdev [lindex $caps 1]
        set cp [dict get $cdev params]
        set cw [nm [spice_value [dict get $cp w]]]
        set cl [nm [spice_value [dict get $cp l]]]
        if {[dict exists $cp m] && [spice_value [dict get $cp m]] != 1} {error "MIM with m > 1 is not drawn"}
        # bottom-plate net's tracks among the current sources; the plate is
        # centred on the one nearest the middle, so that one crosses it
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
        # capm's right edge at the groups' right edge
        set mx [ongrid [expr {$width - $cw - [rule mim_m3_sur]}]]
        set my [ongrid [expr {$yc - $cl / 2}]]
        set xt [dict get $trunks $cc_top]
        set mim [mim_draw [dict create w $cw l $cl at [list $mx $my] bottom $ys \
            top [list $xt $py0 $py1]]]
        lappend rects {*}[dict get $mim rects]
        lappend marks {*}[dict get $mim marks]
        set yt [dict get $mim top]
        lappend ends [dict create net $cc_top y $yt x0 $xt x1 $xt]
    }
    set tr [trunk_draw $trunks $ends]
    lappend rects {*}[dict get $tr rects]
    set bb [rects_box $rects]
    lassign $bb x0 y0 x1 y1
    return [dict create rects $rects marks $marks pins [dict get $tr pins] trunks $trunks left $left right $right \
        area [expr {($x1 - $x0) * ($y1 - $y0) / 1e6}] box $bb]
}

# current sources: the number of rows that gives the smallest cell
set best ""
set total 0
foreach {name m} $sources {incr total [dict get $m m]}
for {set nr 1} {$nr <= min(8, $total)} {incr nr} {
    if {[catch {build $nr} cand]} {
        puts "sgm_ota1: $nr current-source rows: $cand"
        continue
    }
    if {$best eq "" || [dict get $cand area] < [dict get $best area]} {
        set best $cand
        set bestrows $nr
    }
}
if {$best eq ""} {error "no floorplan fits"}
set rects [dict get $best rects]
set trunks [dict get $best trunks]
set ad [dict get $a d]
set bd [dict get $b d]
lassign [dict get $best box] x0 y0 x1 y1
puts "sgm_ota1: $bestrows current-source rows; trunks left [dict get $best left], right [dict get $best right]"
puts [format "sgm_ota1: %.2f x %.2f um, %.0f um2" [expr {($x1-$x0)/1e3}] [expr {($y1-$y0)/1e3}] [dict get $best area]]

# ---- paint ----
file mkdir [file join $root build mag]
cd [file join $root build mag]
drc off
# start from an empty cell: an old file would be loaded and painted over
file delete -force $cell.mag
load $cell -silent
tech unlock *
snap internal
box values 0 0 0 0
paint_rects $rects

# labels: ports on their trunks (numbered as the .subckt), probes plain
set probes {}
foreach net [list [dict get $a s] $ad $bd] {
    if {$net ni $ports && $net ni $probes} {lappend probes $net}
}
set pins [dict get $best pins]
set n [llength $pins]
set k 0
foreach pin $pins {
    lassign $pin net layer b
    lassign $b x0 y0 x1 y1
    # labels staggered along the trunks, so that they don't overlap in a plot
    incr k
    set yc [ongrid [expr {$y0 + ($y1 - $y0) * $k / ($n + 1)}]]
    set lb [list $x0 [expr {$yc - 100}] $x1 [expr {$yc + 100}]]
    set port [lsearch -exact $ports $net]
    if {$port >= 0} {
        label_at $net $layer $lb [expr {$port + 1}]
    } elseif {$net in $probes} {
        label_at $net $layer $lb 0
    }
}
foreach net $ports {
    if {![dict exists $trunks $net]} {error "port $net has no trunk"}
}
save $cell
# annotations for the plot (layout/plot.py): one line each, x0 y0 x1 y1 (um) and text
set f [open $cell.marks w]
foreach mk [dict get $best marks] {
    lassign $mk text b
    puts $f "[lmap v $b {format %.3f [expr {$v / 1000.0}]}] $text"
}
close $f
puts "sgm_ota1: wrote [file join $root build mag $cell.mag]"
}
quit -noprompt
