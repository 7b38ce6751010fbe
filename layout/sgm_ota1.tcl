# sgm_ota1 layout generator (Magic, SKY130)

# Stop Magic with a one-line message and exit status 1
# Magic prints an error raised at the top level of its script and still exits 0, so every
# step below runs inside a catch that ends here.
proc ::sgm_ota1_fail {message} {
    puts stderr "sgm_ota1: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

# Check the technology
# Without its rc file Magic starts in technology "minimum" and would save an empty cell.
if {[tech name] ne "sky130A"} {
    ::sgm_ota1_fail "Magic runs technology '[tech name]', not sky130A: it did not read PDK_ROOT's sky130A.magicrc"
}

# Read the layout library
if {[catch {source [file join [file dirname [file normalize [info script]]] lib.tcl]} message]} {
    ::sgm_ota1_fail $message
}

# Draw the cell
if {[catch {namespace eval ::sgm::ota1 {
namespace path ::sgm::lay
variable cell sgm_ota1
variable root [file dirname [file dirname [file normalize [info script]]]]

# Remove the old cell and marks
# A run that stops early must not leave them for signoff to judge.
set out [file join $root build mag]
file delete -force [file join $out $cell.mag] [file join $out $cell.marks]

# Read the schematic
set sch [::secgm::spice::subckt [file join $root cells $cell.spice] $cell]
set ports [dict get $sch ports]

# Sort the devices
# The devices are sorted by what they are, not by name:
#   pair     the two bulk-driven input pfets, whose bulk is not their source
#   sources  the current sources, pfets whose bulk is their source (the supply)
#   nfets    mirror and second stage, on the substrate net
#   caps     the MIM capacitor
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
    if {[catch {mos_of $dev} m]} {error "$name: $m"}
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
if {![llength $sources]} {error "no current-source pfet, whose bulk is its source"}
if {![llength $nfets]} {error "no nfet"}
if {[llength $caps] > 2} {error "one MIM capacitor expected"}
lassign $pair aname a bname b
set vdd [dict get [lindex $sources 1] b]
set vss [dict get [lindex $nfets 1] b]
puts "sgm_ota1: pair $aname/$bname, sources [dict keys $sources], nfets [dict keys $nfets], vdd $vdd vss $vss"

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

# Stack the groups on one axis
# The floorplan from bottom to top is the nfet arrays, each in a p+ ring to VSS, the 2x2
# common-centroid pair, then the current-source rows in VDD n-wells with n+ rings, with the
# MIM over them. Rows carry their nets on horizontal metal2 tracks to vertical metal1 trunks
# in a channel at each side.
proc stack_groups {groups} {
    # Find the widest group
    set width 0
    foreach g $groups {
        lassign [dict get $g box] x0 y0 x1 y1
        set width [expr {max($width, $x1 - $x0)}]
    }

    # Centre and lift each group
    set placed {}
    set prevtop ""
    foreach g $groups {
        lassign [dict get $g box] x0 y0 x1 y1
        set dx [ongrid [expr {($width - ($x1 - $x0)) / 2 - $x0}]]
        if {$prevtop eq ""} {
            set dy [expr {-$y0}]
        } else {
            # Keep tracks a row gap and wells a well spacing apart
            set dy [expr {max($prevtop + [rule row_gap] - $y0, $prevcore + [rule nwell_sp] - [dict get $g corebot])}]
        }
        set g [shift_shape $g $dx [ongrid $dy]]
        lappend placed $g
        set prevtop [lindex [dict get $g box] 3]
        set prevcore [dict get $g coretop]
    }
    return [list $width $placed]
}

# Build the cell for nrows current-source rows
proc build {nrows} {
    variable sources
    variable vdd
    variable vss
    variable nshapes
    variable pairshape
    variable caps
    variable a
    variable b

    # Draw the current sources and stack the groups
    set pshape [mosarray_draw [dict create devs $sources kind nwell ringnet $vdd nrows $nrows]]
    lassign [stack_groups [list {*}$nshapes $pairshape $pshape]] width placed
    set pshape [lindex $placed end]

    # Assign the nets to the channels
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
        # Move the top plate net to the outermost trunk
        set left [lsearch -all -inline -not -exact $left $cc_top]
        set right [lsearch -all -inline -not -exact $right $cc_top]
        lappend right $cc_top
    }
    if {$cc_bot ne "" && $cc_bot ni $right} {
        set left [lsearch -all -inline -not -exact $left $cc_bot]
        set right [linsert $right 1 $cc_bot]
    }

    # Place the trunks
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

    # Merge the groups
    set rects {}
    set marks {}
    foreach g $placed {
        lappend rects {*}[dict get $g rects]
        lappend marks {*}[dict get $g marks]
    }

    # Draw the MIM over the current sources
    if {[llength $caps]} {
        set cdev [lindex $caps 1]
        set cp [dict get $cdev params]
        set cw [nm [::secgm::spice::value [dict get $cp w]]]
        set cl [nm [::secgm::spice::value [dict get $cp l]]]
        if {[dict exists $cp m] && [::secgm::spice::value [dict get $cp m]] != 1} {error "MIM with m > 1 is not drawn"}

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
        set mim [mim_draw [dict create w $cw l $cl at [list $mx $my] bottom $ys \
            top [list $xt $py0 $py1]]]
        lappend rects {*}[dict get $mim rects]
        lappend marks {*}[dict get $mim marks]
        set yt [dict get $mim top]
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

# Choose the row count for the smallest cell
set best ""
set total 0
set reasons {}
foreach {name m} $sources {incr total [dict get $m m]}
for {set nr 1} {$nr <= min(8, $total)} {incr nr} {
    if {[catch {build $nr} cand]} {
        puts "sgm_ota1: $nr current-source rows: $cand"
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
set rects [dict get $best rects]
set trunks [dict get $best trunks]
set ad [dict get $a d]
set bd [dict get $b d]
lassign [dict get $best box] x0 y0 x1 y1
puts "sgm_ota1: $bestrows current-source rows; trunks left [dict get $best left], right [dict get $best right]"
puts [format "sgm_ota1: %.2f x %.2f um, %.0f um2" [expr {($x1-$x0)/1e3}] [expr {($y1-$y0)/1e3}] [dict get $best area]]

# Paint the cell in an empty folder
# The cell and its marks are written there and moved into build/mag only when both are
# complete. An old file in the folder would be loaded and painted over.
set tmp [file join $root build $cell.tmp]
file delete -force $tmp
file mkdir $tmp $out
cd $tmp
drc off
load $cell -silent
tech unlock *
# Set the units before the snap, which Magic otherwise warns about
units internal
snap internal
box values 0 0 0 0
paint_rects $rects

# Label the ports and probes
# Ports are numbered in .subckt order, and the probed internal nets get plain labels.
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
    # Stagger the labels along the trunks
    # This keeps them from overlapping in a plot.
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

# Check that every port has a trunk
foreach net $ports {
    if {![dict exists $trunks $net]} {error "port $net has no trunk"}
}

# Save the cell and its plot marks
# Each line of the marks file holds x0 y0 x1 y1 in um and a text for layout/plot.py.
save $cell
if {![file isfile $cell.mag]} {error "Magic saved no $cell.mag in $tmp"}
set f [open $cell.marks w]
foreach mk [dict get $best marks] {
    lassign $mk text b
    puts $f "[lmap v $b {format %.3f [expr {$v / 1000.0}]}] $text"
}
close $f

# Move them into build/mag
# The marks go first, so a cell in build/mag always has its marks beside it.
cd $root
file rename -force [file join $tmp $cell.marks] [file join $out $cell.marks]
file rename -force [file join $tmp $cell.mag] [file join $out $cell.mag]
file delete -force $tmp
puts "sgm_ota1: wrote [file join $out $cell.mag]"
}} message]} {
    ::sgm_ota1_fail $message
}
quit -noprompt
