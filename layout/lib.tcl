# Layout library: SKY130 analog structures (Magic Tcl)

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] secgm spice.tcl]

namespace eval ::sgm::lay {
    namespace export *

    # Set the design rules in nm
    # All rule numbers live in this dict, and the drawing code reads them with rule.
    variable rules [dict create \
        grid            5    \
        sd_len          290  \
        cont            170  \
        cont_gate       60   \
        diff_sur        60   \
        li_sur          80   \
        mcon_m1_x       30   \
        mcon_m1_y       60   \
        gate_ext        130  \
        pc_center       275  \
        pc_center_p     320  \
        pc_diff_sp      190  \
        pc_pdiff_sp     235  \
        poly_sur        80   \
        pc_min_l        330  \
        pad_inset       110  \
        via1            260  \
        via1_m1         50   \
        via1_m2         50   \
        via2            280  \
        via2_m2         50   \
        via2_m3         50   \
        via3            320  \
        via3_m4         5    \
        via3_m3         50   \
        m1_sp           140  \
        m2_sp           140  \
        m3_w            300  \
        m3_sp           300  \
        m3_min_side     600  \
        mim_tab_in      1000 \
        m4_w            300  \
        track_w         300  \
        track_pitch     460  \
        track_gap       150  \
        ring_w          170  \
        ring_cont_end   130  \
        diff_tap_sp     270  \
        poly_diff_sp    75   \
        li_sp           170  \
        nwell_tap_sur   180  \
        nwell_diff_sur  180  \
        ptap_nwell_sp   130  \
        nwell_sp        1270 \
        ndiff_nwell_sp  340  \
        row_gap         300  \
        trunk_w         360  \
        trunk_pitch     560  \
        trunk_gap       400  \
        mim_m3_sur      200  \
        mim_cc_in       200  \
        mim_m4_over     5    \
        mim_via2_sp     100  \
        mim_m3_other_sp 1340 \
        mim_via3_sp     80   \
        res_w           350  \
        res_head        2160 \
        res_l_extra     160  \
        res_clear       1500 \
    ]
    # sd_len         source/drain strip between gates or at an end
    #                0.06 + 0.17 + 0.06 (licon.11, diff/tap)
    # cont           licon and mcon cut (licon.1, ct.1)
    # cont_gate      licon to gate edge (licon.11)
    # diff_sur       licon enclosure by diff (licon.5a/c)
    # li_sur         li enclosure of licon in one direction (li.5)
    # mcon_m1_x/y    met1 enclosure of mcon (ct.4, m1.4/5)
    # gate_ext       poly endcap over diffusion (poly.8)
    # pc_center      gate edge to poly contact centre, licon on poly 0.19 from diff (licon.14)
    # pc_center_p    the same for pfets, 0.235 from p+ diffusion (licon.9, psdm.5a) as the kit
    # pc_diff_sp     poly licon to diffusion
    # pc_pdiff_sp    poly licon to p+ diffusion or tap
    # poly_sur       poly enclosure of poly licon (licon.8)
    # pad_inset      gate met1 pad inset from the gate edges
    #                It keeps m1_sp from the source/drain met1 stubs, which reach 0.03 past
    #                the gate edge.
    # via1..via3     drawn via area in Magic, the cut with its built-in enclosure
    # via1_m1 etc.   extra metal around a via, as the kit's via*_draw adds it
    # ring_w         guard ring tap, contact and li width (as the kit's guard_ring_draw)
    # diff_tap_sp    diffusion to tap (diff/tap.3)
    # nwell_tap_sur  nsd tap enclosure by nwell (diff/tap.10)
    # nwell_diff_sur pdiff enclosure by nwell (diff/tap.8)
    # ptap_nwell_sp  p+ tap to nwell (diff/tap.11)
    # nwell_sp       nwell to nwell (nwell.2a)
    # ndiff_nwell_sp n+ diffusion to nwell (diff/tap.9)
    # m3_min_side    side of a square metal3 island that meets the metal3 area (m3.6, 0.24 um2)
    # mim_tab_in     how far the top plate's metal4 tab starts inside the plate
    # mim_m3_sur     metal3 around capm, 0.2 as the kit draws it (capm.3 asks 0.14)
    # mim_cc_in      mimcc inset in capm (capm.4)
    # mim_via2_sp    via2 to capm (capm.8)
    # mim_m3_other_sp capm to other metal3 (capm.11)
    # res_w          width of the res_xhigh_po_0p35 body (its model's fixed width)
    # res_head       its xpc contact heads, past the body at each end (Magic's rule after
    #                licon.1c and li.5)
    # res_l_extra    what Magic's extraction adds to the drawn body for the model's l
    # res_clear      room round the resistor, for its implants (URPM grows to 1.27 um)
    #                and their spaces to poly, diffusion and N+ (rpm.3, poly.9)

    variable types [dict create \
        pfet   {diff pdiff cont pdc gate pfet}    \
        nfet   {diff ndiff cont ndc gate nfet}    \
        nfetlvt {diff ndiff cont ndc gate nfetlvt} \
        pfetlvt {diff pdiff cont pdc gate pfetlvt} \
        ntap   {diff nsd cont nsc}                \
        ptap   {diff psd cont psc}                \
    ]
    # Map SPICE models to Magic types
    variable models [dict create \
        sky130_fd_pr__pfet_01v8      pfet    \
        sky130_fd_pr__nfet_01v8      nfet    \
        sky130_fd_pr__nfet_01v8_lvt  nfetlvt \
        sky130_fd_pr__pfet_01v8_lvt  pfetlvt \
    ]
}

# Look up a rule
proc ::sgm::lay::rule {key} {
    variable rules
    return [dict get $rules $key]
}

# Convert um to nm on the grid
# Coordinates and sizes in this library are integer nm on the 5 nm manufacturing grid.
proc ::sgm::lay::nm {um} {
    set g [rule grid]
    return [expr {int(round($um * 1000.0 / $g)) * $g}]
}

# Snap nm to the grid
proc ::sgm::lay::ongrid {v} {
    set g [rule grid]
    return [expr {int(round(double($v) / $g)) * $g}]
}

# Make a rect with ordered corners
proc ::sgm::lay::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list $layer $x0 $y0 $x1 $y1]
}

# Move rects and boxes
proc ::sgm::lay::shift_rects {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r l x0 y0 x1 y1
        lappend out [list $l [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]]
    }
    return $out
}

proc ::sgm::lay::shift_box {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]]
}

# Grow a box on every side
proc ::sgm::lay::grow_box {b d} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

# Join two boxes
proc ::sgm::lay::union_box {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}

# Bound rects, optionally on some layers only
proc ::sgm::lay::rects_box {rects {layers {}}} {
    set b ""
    foreach r $rects {
        lassign $r l x0 y0 x1 y1
        if {[llength $layers] && [lsearch -exact $layers $l] < 0} continue
        set b [union_box $b [list $x0 $y0 $x1 $y1]]
    }
    return $b
}

# Shift named fields of dicts
proc ::sgm::lay::shift_fields {items dx dy xkeys ykeys} {
    lmap it $items {
        foreach k $xkeys {dict set it $k [expr {[dict get $it $k] + $dx}]}
        foreach k $ykeys {dict set it $k [expr {[dict get $it $k] + $dy}]}
        set it
    }
}

# Move a whole shape
# A draw procedure returns a shape dict instead of painting, so that a caller can
# measure and move a structure before paint_rects. The dict holds rects as
# {layer x0 y0 x1 y1} in Magic layer names, box as the outer extent of well, diffusion
# or ring, and keys of the structure such as stubs, ends and pins.
proc ::sgm::lay::shift_shape {shape dx dy} {
    dict set shape rects [shift_rects [dict get $shape rects] $dx $dy]
    foreach key {box core clear wellbox capm m4} {
        if {[dict exists $shape $key] && [dict get $shape $key] ne ""} {
            dict set shape $key [shift_box [dict get $shape $key] $dx $dy]
        }
    }
    foreach {key xkeys ykeys} {stubs xc {y0 y1}  pads xc y  sides {x0 x1} {y0 y1}  ends {x0 x1} y} {
        if {[dict exists $shape $key]} {
            dict set shape $key [shift_fields [dict get $shape $key] $dx $dy $xkeys $ykeys]
        }
    }
    if {[dict exists $shape stubs]} {
        # Shift ring corner mcon spans
        dict set shape stubs [lmap st [dict get $shape stubs] {
            if {[dict exists $st mcon]} {
                lassign [dict get $st mcon] lo hi
                dict set st mcon [list [expr {$lo + $dy}] [expr {$hi + $dy}]]
            }
            set st
        }]
    }
    foreach key {corebot coretop} {
        if {[dict exists $shape $key]} {dict set shape $key [expr {[dict get $shape $key] + $dy}]}
    }
    if {[dict exists $shape sidepads]} {
        dict set shape sidepads [lmap sp [dict get $shape sidepads] {
            dict set sp ring [shift_shape [dict get $sp ring] $dx $dy]
        }]
    }
    if {[dict exists $shape marks]} {
        dict set shape marks [lmap mk [dict get $shape marks] {
            lassign $mk text bx
            list $text [shift_box $bx $dx $dy]
        }]
    }
    if {[dict exists $shape pins]} {
        dict set shape pins [lmap pn [dict get $shape pins] {
            lassign $pn net layer bx
            list $net $layer [shift_box $bx $dx $dy]
        }]
    }
    return $shape
}

# Format nm as Magic um
proc ::sgm::lay::um {v} {
    return [format %.3fum [expr {$v / 1000.0}]]
}

# Paint rects into the edit cell
proc ::sgm::lay::paint_rects {rects} {
    foreach r $rects {
        lassign $r l x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} continue
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        paint $l
    }
}

# Label a net on metal
# A port index above 0 makes the label a port with that number.
proc ::sgm::lay::label_at {text layer b {port 0}} {
    lassign $b x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
    if {$port > 0} {
        port make $port
    }
}

# Convert a MOS device to numbers
# The dict returned holds d g s b type, w and l in nm, and m.
proc ::sgm::lay::mos_of {dev} {
    variable models
    set model [dict get $dev model]
    if {![dict exists $models $model]} {error "no Magic device type for $model"}
    lassign [dict get $dev nodes] d g s b
    set p [dict get $dev params]
    set w [nm [::secgm::spice::value [dict get $p w]]]
    set l [nm [::secgm::spice::value [dict get $p l]]]
    set m 1
    if {[dict exists $p m]} {
        set m [::secgm::spice::value [dict get $p m]]
        if {$m < 1 || $m != floor($m)} {error "m=[dict get $p m] is not a whole count of at least 1"}
        set m [expr {int($m)}]
    }
    if {[dict exists $p nf] && [::secgm::spice::value [dict get $p nf]] != 1} {
        error "nf is not supported: write fingers as m"
    }
    # Refuse a size under 1 nm
    # Cell sizes are in um, as the kit's scale reads them, so w=4e-6 is no device.
    if {$w <= 0 || $l <= 0} {error "w=[dict get $p w] l=[dict get $p l] is under 1 nm: sizes are in um"}
    return [dict create d $d g $g s $s b $b type [dict get $models $model] w $w l $l m $m]
}

# Plan fingers into islands
# A unit {dev D S count} is a pair of fingers sharing its drain (S D S) or a single (S D).
# Each island returned is {nodes {n0 n1 ...} gates {{net dev} ...}} with a dummy at each
# end, and a new island starts wherever two fingers can't share a diffusion node.
# A dummy ties gate, source and drain to one net. It conducts nothing and LVS drops it.
proc ::sgm::lay::plan_fingers {units gatenet_of} {
    # Split the units into fingers
    set fingers {}
    foreach u $units {
        lassign $u dev d s count
        if {$count == 2} {
            lappend fingers [list $dev $s $d] [list $dev $d $s]
        } else {
            lappend fingers [list $dev $s $d]
        }
    }

    # Chain the fingers into islands
    set islands {}
    set nodes {}
    set gates {}
    foreach f $fingers {
        lassign $f dev a b
        set g [dict get $gatenet_of $dev]
        if {[llength $nodes] == 0} {
            set nodes [list $a $a]
            set gates [list [list $a ""]]
        } elseif {[lindex $nodes end] eq $b && [lindex $nodes end] ne $a} {
            lassign [list $b $a] a b
        } elseif {[lindex $nodes end] ne $a} {
            set last [lindex $nodes end]
            lappend gates [list $last ""]
            lappend nodes $last
            lappend islands [dict create nodes $nodes gates $gates]
            set nodes [list $a $a]
            set gates [list [list $a ""]]
        }
        lappend gates [list $g $dev]
        lappend nodes $b
    }

    # Close the last island
    if {[llength $nodes]} {
        set last [lindex $nodes end]
        lappend gates [list $last ""]
        lappend nodes $last
        lappend islands [dict create nodes $nodes gates $gates]
    }
    return $islands
}

# Interdigitate the units
# Unit j of a device with n units sits near (j + 0.5)/n along the row.
proc ::sgm::lay::spread_units {devs} {
    set keyed {}
    set i 0
    foreach {name n} $devs {
        for {set j 0} {$j < $n} {incr j} {
            lappend keyed [list [expr {($j + 0.5) / $n}] $i $name]
        }
        incr i
    }
    set out {}
    foreach k [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend out [lindex $k 2]
    }
    return $out
}

# Draw a diffusion island of fingers
# The origin is the lower-left corner of the diffusion. gateside maps a gate net to top or
# bottom for its contacts, and dummies take the top. dummies says how the end dummies are
# drawn: diff, a gate over the island's diffusion with its outer strip, all on the end
# node's net; poly, a poly line on field oxide a poly-to-diffusion space beyond the last
# strip, with no diffusion, its pad on dummynet's gate bus. The input pair uses poly, so
# its wells hold no diffusion but that of its own fingers. The shape adds these keys:
#   stubs  {net xc y0 y1 dummy}, met1 source/drain stubs that row_draw carries to tracks
#   pads   {net xc y side}, gate met1 pads that take a via1 to the gate bus
#   clear  the box a guard ring must stay outside of
proc ::sgm::lay::island_defaults {} {
    return [dict create nodes {} gates {} w 4000 l 1000 type pfet gateside {} dummies diff dummynet ""]
}

proc ::sgm::lay::island_draw {params} {
    variable types
    set p [dict merge [island_defaults] $params]
    set nodes [dict get $p nodes]
    set gates [dict get $p gates]
    set w [dict get $p w]
    set l [dict get $p l]
    set t [dict get $types [dict get $p type]]
    set diff [dict get $t diff]
    set cont [dict get $t cont]
    set gtype [dict get $t gate]
    set sd [rule sd_len]
    set c [rule cont]
    set cg [rule cont_gate]
    set ds [rule diff_sur]
    set lis [rule li_sur]
    set mx [rule mcon_m1_x]
    set my [rule mcon_m1_y]
    set ge [rule gate_ext]
    set pcc [rule [expr {$diff eq "pdiff" ? "pc_center_p" : "pc_center"}]]
    set ps [rule poly_sur]
    set inset [rule pad_inset]
    set v1 [rule via1]

    # Check the finger size
    # A gate must be long enough for a poly contact and for a via on its pad between the
    # source/drain stubs.
    if {$l < [rule pc_min_l] || $l - 2 * $inset < $v1 + 2 * [rule via1_m1]} {
        error "gate length [expr {$l/1000.0}] um is too short for a gate pad with a via (needs [expr {($v1 + 2*[rule via1_m1] + 2*$inset)/1000.0}] um)"
    }
    if {$w < $c + 2 * $ds} {error "finger width [expr {$w/1000.0}] um is under one contact"}
    set k [llength $gates]
    if {[llength $nodes] != $k + 1} {error "island: [llength $nodes] nodes for $k gates"}
    set polydummy [expr {[dict get $p dummies] eq "poly"}]
    if {[dict get $p dummies] ni {diff poly}} {error "island: dummies is diff or poly, not [dict get $p dummies]"}
    if {$polydummy} {
        if {$k < 3 || [lindex $gates 0 1] ne "" || [lindex $gates end 1] ne ""} {
            error "island: poly dummies need a dummy at each end and a device between"
        }
        if {[dict get $p dummynet] eq ""} {error "island: poly dummies need dummynet, the net of their gate bus"}
    }

    # Draw the diffusion
    # With poly dummies the diffusion runs from the first device's outer strip to the last
    # device's, and each dummy moves out by the poly-to-diffusion space.
    set pitch [expr {$sd + $l}]
    set X [expr {($k + 1) * $sd + $k * $l}]
    set pds [rule poly_diff_sp]
    set rects {}
    if {$polydummy} {
        lappend rects [rect $diff $pitch 0 [expr {$X - $pitch}] $w]
        set first 1
        set last [expr {$k - 1}]
    } else {
        lappend rects [rect $diff 0 0 $X $w]
        set first 0
        set last $k
    }

    # Draw source/drain contacts and stubs
    # stubs keeps one entry per node, so that entry i is node i; a node with no diffusion
    # (the outer node of a poly dummy) has a stub with none set, which nothing draws.
    set stubs {}
    for {set i 0} {$i <= $k} {incr i} {
        if {$i < $first || $i > $last} {
            lappend stubs [dict create net [lindex $nodes $i] xc 0 y0 0 y1 0 dummy 1 none 1]
            continue
        }
        set x0 [expr {$i * $pitch + $cg}]
        set x1 [expr {$x0 + $c}]
        lappend rects [rect $cont $x0 $ds $x1 [expr {$w - $ds}]]
        lappend rects [rect li $x0 [expr {$ds - $lis}] $x1 [expr {$w - $ds + $lis}]]
        lappend rects [rect mcon $x0 $ds $x1 [expr {$w - $ds}]]
        set left  [expr {$i > 0 ? [lindex $gates [expr {$i-1}] 1] : ""}]
        set right [expr {$i < $k ? [lindex $gates $i 1] : ""}]
        set dummy [expr {$left eq "" && $right eq ""}]
        lappend stubs [dict create net [lindex $nodes $i] xc [expr {($x0 + $x1) / 2}] \
            y0 [expr {$ds - $my}] y1 [expr {$w - $ds + $my}] dummy $dummy]
    }

    # Draw the gates and their pads
    set pads {}
    set marks {}
    set has_top 0
    set has_bot 0
    for {set j 0} {$j < $k} {incr j} {
        lassign [lindex $gates $j] gnet gdev
        set gx0 [expr {($j + 1) * $sd + $j * $l}]
        set poly_only [expr {$polydummy && ($j == 0 || $j == $k - 1)}]
        if {$poly_only} {
            set gx0 [expr {$j == 0 ? $gx0 - $pds : $gx0 + $pds}]
            set gnet [dict get $p dummynet]
        }
        set gx1 [expr {$gx0 + $l}]
        set gc [expr {($gx0 + $gx1) / 2}]
        set side top
        if {($gdev ne "" || $poly_only) && [dict exists $p gateside $gnet]} {set side [dict get $p gateside $gnet]}
        if {$side eq "top"} {
            set has_top 1
            set yg [expr {$w + $pcc}]
            lappend rects [rect poly $gx0 [expr {-$ge}] $gx1 [expr {$yg - $c/2 - $ps}]]
        } else {
            set has_bot 1
            set yg [expr {-$pcc}]
            lappend rects [rect poly $gx0 [expr {$yg + $c/2 + $ps}] $gx1 [expr {$w + $ge}]]
        }
        set yc0 [expr {$yg - $c/2}]
        set yc1 [expr {$yc0 + $c}]
        lappend rects [rect poly $gx0 [expr {$yc0 - $ps}] $gx1 [expr {$yc1 + $ps}]]
        lappend rects [rect pc [expr {$gx0 + $ps}] $yc0 [expr {$gx1 - $ps}] $yc1]
        lappend rects [rect li $gx0 $yc0 $gx1 $yc1]
        lappend rects [rect mcon [expr {$gx0 + $inset + $mx}] $yc0 [expr {$gx1 - $inset - $mx}] $yc1]
        lappend rects [rect m1 [expr {$gx0 + $inset}] [expr {$yc0 - $my}] [expr {$gx1 - $inset}] [expr {$yc1 + $my}]]
        if {$poly_only} {
            # A poly line over field: poly where the gate would be, and a pad on the bus
            lappend rects [rect poly $gx0 [expr {-$ge}] $gx1 [expr {$w + $ge}]]
            lappend marks [list dummy [list $gx0 0 $gx1 $w]]
            lappend pads [dict create net $gnet xc $gc y $yg side $side]
            continue
        }
        lappend rects [rect $gtype $gx0 0 $gx1 $w]
        if {$gdev eq ""} {
            lappend marks [list dummy [list $gx0 0 $gx1 $w]]
            # Bridge the dummy pad to both stubs
            set sl [lindex $stubs $j]
            set sr [lindex $stubs [expr {$j + 1}]]
            set bx0 [expr {[dict get $sl xc] - $c/2 - $mx}]
            set bx1 [expr {[dict get $sr xc] + $c/2 + $mx}]
            lappend rects [rect m1 $bx0 [expr {$yc0 - $my}] $bx1 [expr {$yc1 + $my}]]
            foreach idx [list $j [expr {$j + 1}]] {
                set s [lindex $stubs $idx]
                if {$side eq "top"} {
                    dict set s y1 [expr {max([dict get $s y1], $yc1 + $my)}]
                } else {
                    dict set s y0 [expr {min([dict get $s y0], $yc0 - $my)}]
                }
                lset stubs $idx $s
            }
        } else {
            lappend pads [dict create net $gnet xc $gc y $yg side $side]
        }
    }

    # Draw the met1 stubs
    foreach s $stubs {
        if {[dict exists $s none]} continue
        set xc [dict get $s xc]
        lappend rects [rect m1 [expr {$xc - $c/2 - $mx}] [dict get $s y0] [expr {$xc + $c/2 + $mx}] [dict get $s y1]]
    }

    # Find the clearance for a ring
    # It keeps diffusion to tap, poly to tap and li to li.
    set dt [rule diff_tap_sp]
    set top [expr {$w + $dt}]
    set bot [expr {-$dt}]
    set pad [expr {max($ps + [rule poly_diff_sp], [rule li_sp], [rule pc_diff_sp], [rule pc_pdiff_sp])}]
    if {$has_top} {
        set top [expr {max($top, $w + $pcc + $c/2 + $pad)}]
    }
    if {$has_bot} {
        set bot [expr {min($bot, -$pcc - $c/2 - $pad)}]
    }
    set left [expr {-$dt}]
    set right [expr {$X + $dt}]
    if {$polydummy} {
        # Keep the dummies' poly and pads as far from a ring as the gate pads are
        set left [expr {min($pitch - $dt, $sd - $pds - $pad)}]
        set right [expr {$X - $left}]
    }
    set clear [list [ongrid $left] [ongrid $bot] [ongrid $right] [ongrid $top]]
    return [dict create rects $rects stubs $stubs pads $pads clear $clear box $clear marks $marks \
        w $w width $X]
}

# Draw a plain guard ring
# A tap strip of ring_w with contacts and li runs round the inner box. Type ptap is p+ to
# the substrate, and ntap is n+ inside an n-well that the caller draws. The shape adds
# sides, the four strips {side x0 y0 x1 y1} that the taps to metal use.
proc ::sgm::lay::ring_defaults {} {
    return [dict create inner {0 0 1000 1000} type ptap net VSS]
}

proc ::sgm::lay::ring_draw {params} {
    variable types
    set p [dict merge [ring_defaults] $params]
    lassign [dict get $p inner] x0 y0 x1 y1
    set t [dict get $types [dict get $p type]]
    set diff [dict get $t diff]
    set cont [dict get $t cont]
    set rw [rule ring_w]
    set ce [rule ring_cont_end]
    set X0 [expr {$x0 - $rw}]
    set Y0 [expr {$y0 - $rw}]
    set X1 [expr {$x1 + $rw}]
    set Y1 [expr {$y1 + $rw}]

    # Draw the four strips
    set sides [list \
        [dict create side bottom x0 $X0 y0 $Y0 x1 $X1 y1 $y0] \
        [dict create side top    x0 $X0 y0 $y1 x1 $X1 y1 $Y1] \
        [dict create side left   x0 $X0 y0 $y0 x1 $x0 y1 $y1] \
        [dict create side right  x0 $x1 y0 $y0 x1 $X1 y1 $y1]]
    set rects {}
    foreach s $sides {
        set b [list [dict get $s x0] [dict get $s y0] [dict get $s x1] [dict get $s y1]]
        lappend rects [rect $diff {*}$b] [rect li {*}$b]
    }

    # Place contacts off the corners
    lappend rects [rect $cont [expr {$x0 + $ce}] $Y0 [expr {$x1 - $ce}] $y0]
    lappend rects [rect $cont [expr {$x0 + $ce}] $y1 [expr {$x1 - $ce}] $Y1]
    lappend rects [rect $cont $X0 [expr {$y0 + $ce}] $x0 [expr {$y1 - $ce}]]
    lappend rects [rect $cont $x1 [expr {$y0 + $ce}] $X1 [expr {$y1 - $ce}]]
    return [dict create rects $rects box [list $X0 $Y0 $X1 $Y1] sides $sides net [dict get $p net]]
}

# Tap the ring sides to metal2
# An mcon, met1 pad and via1 are placed at height y on the left and right strips.
proc ::sgm::lay::ring_side_pads {ring y} {
    set rects {}
    set c [rule cont]
    set v1 [rule via1]
    foreach s [dict get $ring sides] {
        if {[dict get $s side] ni {left right}} continue
        set xa [dict get $s x0]
        set xb [dict get $s x1]
        set xc [expr {($xa + $xb) / 2}]
        lappend rects [rect mcon $xa [expr {$y - $c/2}] $xb [expr {$y + $c/2}]]
        lappend rects [rect m1 [expr {$xc - $v1/2 - [rule via1_m1]}] [expr {$y - $c/2 - [rule mcon_m1_y]}] \
                               [expr {$xc + $v1/2 + [rule via1_m1]}] [expr {$y + $c/2 + [rule mcon_m1_y]}]]
        lappend rects [rect via1 [expr {$xc - $v1/2}] [expr {$y - $v1/2}] [expr {$xc + $v1/2}] [expr {$y + $v1/2}]]
    }
    return $rects
}

# Stub the ring corners
# Met1 stubs at the bottom or top corners are returned as stub dicts like the island's,
# for row_draw to carry to a track.
proc ::sgm::lay::ring_corner_stubs {ring side} {
    set stubs {}
    set c [rule cont]
    foreach s [dict get $ring sides] {
        if {[dict get $s side] ne $side} continue
        set y0 [dict get $s y0]
        set y1 [dict get $s y1]
        set rw [rule ring_w]
        foreach xc [list [expr {[dict get $s x0] + $rw/2}] [expr {[dict get $s x1] - $rw/2}]] {
            lappend stubs [dict create net [dict get $ring net] xc $xc y0 [expr {$y0 - [rule mcon_m1_y]}] \
                y1 [expr {$y1 + [rule mcon_m1_y]}] mcon [list $y0 $y1] dummy 0 ring 1]
        }
    }
    return $stubs
}

# Draw an island in its guard rings
# The kind sets the rings:
#   pwell     nfet island in a p+ ring on net (nfets)
#   nwell     pfet island in an n+ ring on net, inside an n-well (current sources)
#   bulkpair  pfet island in an n+ ring on wellnet, inside an n-well that is the input,
#             then a p+ ring on subnet round the well (input segment)
# ringtap and subtap say how each ring reaches metal: top or bottom corner stubs, or
# side pads on the row gate bus of the same net.
proc ::sgm::lay::block_defaults {} {
    return [dict create kind pwell island {} net VSS wellnet "" subnet VSS \
        ringtap bottom subtap side]
}

proc ::sgm::lay::block_draw {params} {
    set p [dict merge [block_defaults] $params]
    set isl [island_draw [dict get $p island]]
    set rects [dict get $isl rects]
    set stubs [dict get $isl stubs]

    # Draw the rings and well
    set rings {}
    switch [dict get $p kind] {
        pwell {
            set r [ring_draw [dict create inner [dict get $isl clear] type ptap net [dict get $p net]]]
            lappend rings [list $r [dict get $p ringtap]]
            set box [dict get $r box]
            set wellbox ""
        }
        nwell {
            set r [ring_draw [dict create inner [dict get $isl clear] type ntap net [dict get $p net]]]
            lappend rings [list $r [dict get $p ringtap]]
            set wellbox [grow_box [dict get $r box] [rule nwell_tap_sur]]
            lappend rects [rect nwell {*}$wellbox]
            set box $wellbox
        }
        bulkpair {
            set r [ring_draw [dict create inner [dict get $isl clear] type ntap net [dict get $p wellnet]]]
            lappend rings [list $r [dict get $p ringtap]]
            set wellbox [grow_box [dict get $r box] [rule nwell_tap_sur]]
            lappend rects [rect nwell {*}$wellbox]
            set r2 [ring_draw [dict create inner [grow_box $wellbox [rule ptap_nwell_sp]] type ptap net [dict get $p subnet]]]
            lappend rings [list $r2 [dict get $p subtap]]
            set box [dict get $r2 box]
        }
        default {error "block kind [dict get $p kind]?"}
    }

    # Collect the ring taps
    set sidepads {}
    foreach pair $rings {
        lassign $pair r how
        lappend rects {*}[dict get $r rects]
        if {$how in {top bottom}} {
            lappend stubs {*}[ring_corner_stubs $r $how]
        } else {
            lappend sidepads [dict create net [dict get $r net] ring $r]
        }
    }
    return [dict create rects $rects stubs $stubs pads [dict get $isl pads] box $box marks [dict get $isl marks] \
        wellbox $wellbox sidepads $sidepads kind [dict get $p kind]]
}

# Draw a row of blocks and its tracks
# The blocks come placed side by side and must share one finger width, because a gate bus
# runs at one pad height. Each net of top or bottom gets a horizontal metal2 track above
# or below the blocks. The shape adds ends {net y x0 x1}, the metal2 runs that a trunk
# must reach.
proc ::sgm::lay::row_defaults {} {
    return [dict create blocks {} top {} bottom {}]
}

proc ::sgm::lay::row_draw {params} {
    set p [dict merge [row_defaults] $params]
    set blocks [dict get $p blocks]
    set c [rule cont]
    set mx [rule mcon_m1_x]
    set v1 [rule via1]
    set vm [rule via1_m1]
    set tw [rule track_w]
    set tp [rule track_pitch]
    set tg [rule track_gap]
    set rects {}
    set stubs {}
    set pads {}
    set sidepads {}
    set core ""
    set marks {}

    # Merge the blocks
    foreach b $blocks {
        lappend marks {*}[dict get $b marks]
        lappend rects {*}[dict get $b rects]
        lappend stubs {*}[dict get $b stubs]
        lappend pads {*}[dict get $b pads]
        lappend sidepads {*}[dict get $b sidepads]
        set core [union_box $core [dict get $b box]]
    }
    lassign $core cx0 cy0 cx1 cy1

    # Place the tracks
    set ty [dict create]
    set i 0
    foreach net [dict get $p top] {
        dict set ty $net [ongrid [expr {$cy1 + $tg + $tw/2 + $i * $tp}]]
        incr i
    }
    set ntop $i
    set i 0
    foreach net [dict get $p bottom] {
        dict set ty $net [ongrid [expr {$cy0 - $tg - $tw/2 - $i * $tp}]]
        incr i
    }
    set nbot $i

    # Collect a gate bus per net and side
    set buses [dict create]
    foreach pd $pads {
        set key [list [dict get $pd net] [dict get $pd side]]
        set xc [dict get $pd xc]
        if {[dict exists $buses $key]} {
            lassign [dict get $buses $key] y bx0 bx1
            dict set buses $key [list $y [expr {min($bx0, $xc)}] [expr {max($bx1, $xc)}]]
        } else {
            dict set buses $key [list [dict get $pd y] $xc $xc]
        }
        lappend rects [rect via1 [expr {$xc - $v1/2}] [expr {[dict get $pd y] - $v1/2}] \
                                 [expr {$xc + $v1/2}] [expr {[dict get $pd y] + $v1/2}]]
    }

    # Tap side-pad rings to their gate bus
    foreach sp $sidepads {
        set net [dict get $sp net]
        set key ""
        dict for {k v} $buses {
            if {[lindex $k 0] eq $net} {set key $k; break}
        }
        if {$key eq ""} {error "ring on $net has side taps but the row has no $net gate bus"}
        lassign [dict get $buses $key] y bx0 bx1
        set r [dict get $sp ring]
        lappend rects {*}[ring_side_pads $r $y]
        lassign [dict get $r box] rx0 ry0 rx1 ry1
        dict set buses $key [list $y [expr {min($bx0, $rx0 + [rule ring_w]/2)}] [expr {max($bx1, $rx1 - [rule ring_w]/2)}]]
    }

    # Draw the gate buses
    set ends {}
    dict for {key v} $buses {
        lassign $v y bx0 bx1
        set bx0 [expr {$bx0 - $v1/2 - [rule via1_m2]}]
        set bx1 [expr {$bx1 + $v1/2 + [rule via1_m2]}]
        lappend rects [rect m2 $bx0 [expr {$y - $tw/2}] $bx1 [expr {$y + $tw/2}]]
        lappend ends [dict create net [lindex $key 0] y $y x0 $bx0 x1 $bx1]
    }

    # Carry the stubs to their tracks
    set span [dict create]
    foreach s $stubs {
        set net [dict get $s net]
        set xc [dict get $s xc]
        if {[dict get $s dummy]} continue
        if {![dict exists $ty $net]} {error "row: no track for net $net"}
        set y [dict get $ty $net]
        set y0 [expr {min([dict get $s y0], $y - $v1/2)}]
        set y1 [expr {max([dict get $s y1], $y + $v1/2)}]
        if {[dict exists $s ring]} {
            # Contact the ring corner li
            lassign [dict get $s mcon] my0 my1
            lappend rects [rect mcon [expr {$xc - $c/2}] $my0 [expr {$xc + $c/2}] $my1]
        }
        lappend rects [rect m1 [expr {$xc - $c/2 - $mx}] $y0 [expr {$xc + $c/2 + $mx}] $y1]
        lappend rects [rect m1 [expr {$xc - $v1/2 - $vm}] [expr {$y - $v1/2}] [expr {$xc + $v1/2 + $vm}] [expr {$y + $v1/2}]]
        lappend rects [rect via1 [expr {$xc - $v1/2}] [expr {$y - $v1/2}] [expr {$xc + $v1/2}] [expr {$y + $v1/2}]]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
        } else {
            dict set span $net [list $xc $xc]
        }
    }

    # Draw the tracks
    dict for {net y} $ty {
        if {![dict exists $span $net]} {
            # Drop a track no stub reaches
            continue
        }
        lassign [dict get $span $net] a b
        set x0 [expr {$a - $v1/2 - $vm}]
        set x1 [expr {$b + $v1/2 + $vm}]
        lappend rects [rect m2 $x0 [expr {$y - $tw/2}] $x1 [expr {$y + $tw/2}]]
        lappend ends [dict create net $net y $y x0 $x0 x1 $x1]
    }

    # Bound the core and tracks
    set top [expr {$ntop ? $cy1 + $tg + $ntop * $tp - ($tp - $tw) : $cy1}]
    set bot [expr {$nbot ? $cy0 - $tg - $nbot * $tp + ($tp - $tw) : $cy0}]
    set box [list $cx0 [ongrid $bot] $cx1 [ongrid $top]]
    return [dict create rects $rects ends $ends core $core box $box marks $marks]
}

# Stack rows upwards
# The rows are row_draw shapes, the first at the bottom. Their extents keep a row gap and
# their cores a well spacing, because the wells and rings of neighbouring rows can be on
# different nets. The shape adds corebot and coretop, the lower and upper core edges, and
# gaps, the {y0 y1} between each two cores.
proc ::sgm::lay::stack_rows {rowshapes} {
    set rects {}
    set marks {}
    set ends {}
    set box ""
    set cores ""
    set gaps {}
    set prevtop ""

    # Lift each row above the last
    foreach rs $rowshapes {
        lassign [dict get $rs box] rx0 ry0 rx1 ry1
        if {$prevtop eq ""} {
            set dy [expr {-$ry0}]
        } else {
            set dy [expr {$prevtop + [rule row_gap] - $ry0}]
            lassign [dict get $rs core] qx0 qy0
            set dy [expr {max($dy, $prevcore + [rule nwell_sp] - $qy0)}]
        }
        set rs [shift_shape $rs 0 [ongrid $dy]]
        if {$prevtop ne ""} {lappend gaps [list $prevcore [lindex [dict get $rs core] 1]]}
        lappend marks {*}[dict get $rs marks]
        lappend rects {*}[dict get $rs rects]
        lappend ends {*}[dict get $rs ends]
        set box [union_box $box [dict get $rs box]]
        set cores [union_box $cores [dict get $rs core]]
        set prevtop [lindex [dict get $rs box] 3]
        set prevcore [lindex [dict get $rs core] 3]
    }
    return [dict create rects $rects ends $ends box $box marks $marks \
        corebot [lindex $cores 1] coretop [lindex $cores 3] gaps $gaps]
}

# Draw a common-centroid bulk-driven pair
# Devices a and b come from mos_of and share type, w, l, gate and source. The fingers of
# each are split into two segments in a 2x2 cross:
#   A1 B1
#   B2 A2
# Each segment sits in a separate n-well, which is the device bulk and so the input, tapped
# by an n+ ring on the input net and closed by a p+ ring on subnet. The gate bus on subnet
# also takes the p+ rings.
proc ::sgm::lay::ccpair_defaults {} {
    return [dict create a {} b {} aname A bname B subnet VSS]
}

# Draw one segment of the pair
proc ::sgm::lay::_segment {dev name fingers subnet} {
    set d [dict get $dev d]
    set s [dict get $dev s]
    set g [dict get $dev g]

    # Pair the fingers into units
    set units {}
    set left $fingers
    while {$left >= 2} {lappend units [list $name $d $s 2]; incr left -2}
    if {$left} {lappend units [list $name $d $s 1]}

    # Draw the island in its well and rings
    set isl [lindex [plan_fingers $units [dict create $name $g]] 0]
    dict set isl w [dict get $dev w]
    dict set isl l [dict get $dev l]
    dict set isl type [dict get $dev type]
    dict set isl gateside [dict create $g top]
    # Poly dummies keep the input well free of diffusion that no sized finger owns
    dict set isl dummies poly
    dict set isl dummynet $g
    set blk [block_draw [dict create kind bulkpair island $isl wellnet [dict get $dev b] \
        subnet $subnet ringtap bottom subtap side]]
    dict lappend blk marks [list "$name x$fingers, well [dict get $dev b]" [dict get $blk box]]
    return $blk
}

proc ::sgm::lay::ccpair_draw {params} {
    set p [dict merge [ccpair_defaults] $params]
    set a [dict get $p a]
    set b [dict get $p b]
    set sub [dict get $p subnet]

    # Check the two devices match
    foreach key {s g w l type} {
        if {[dict get $a $key] ne [dict get $b $key]} {error "ccpair: the two devices differ in $key"}
    }

    # Refuse a gate off the substrate net
    # The gate bus also ties the p+ rings, so a gate on another net would need its own track.
    if {[dict get $a g] ne $sub} {
        error "ccpair: gate [dict get $a g] is not the substrate net $sub"
    }

    # Split each device into two segments
    # A device with m = 1 gets a single segment.
    set segs {}
    foreach dev [list $a $b] name [list [dict get $p aname] [dict get $p bname]] {
        set m [dict get $dev m]
        set n1 [expr {($m + 1) / 2}]
        set n2 [expr {$m - $n1}]
        lappend segs [list $name $dev $n1 $n2]
    }
    lassign [lindex $segs 0] an ad a1 a2
    lassign [lindex $segs 1] bn bd b1 b2

    # Draw the two rows of the cross
    set rows [list [list [list $ad "A1 $an" $a1] [list $bd "B1 $bn" $b1]] \
                   [list [list $bd "B2 $bn" $b2] [list $ad "A2 $an" $a2]]]
    set rowshapes {}
    foreach r $rows {
        set blocks {}
        set prev ""
        foreach seg $r {
            lassign $seg dev name n
            if {$n == 0} continue
            set blk [_segment $dev $name $n $sub]
            lassign [dict get $blk wellbox] wx0
            lassign [dict get $blk box] bx0
            if {$prev eq ""} {
                set dx [expr {-$bx0}]
            } else {
                # Keep wells of different nets apart
                set dx [expr {[lindex $prev 2] + [rule nwell_sp] - $wx0}]
            }
            set blk [shift_shape $blk $dx 0]
            lappend blocks $blk
            set prev [dict get $blk wellbox]
        }
        if {![llength $blocks]} continue
        set drains [list [dict get $a d] [dict get $b d]]
        set bottom [list [dict get $a s] [dict get $a b] [dict get $b b]]
        lappend rowshapes [row_draw [dict create blocks $blocks top $drains bottom $bottom]]
    }

    # Stack the rows, bottom row first
    # The n-wells of the two rows belong to different inputs, and stack_rows keeps them
    # a well spacing apart.
    set rowshapes [lreverse $rowshapes]
    set st [stack_rows $rowshapes]
    return [dict create rects [dict get $st rects] ends [dict get $st ends] box [dict get $st box] \
        marks [dict get $st marks] corebot [dict get $st corebot] coretop [dict get $st coretop]]
}

# Draw interdigitated rows of devices
# The devices share a source and a bulk, as current sources and mirrors do, and each
# block of a row has a plain guard ring. The parameters are:
#   devs        pairs of device name and mos_of dict
#   kind        nwell for pfets in an n-well with an n+ ring on ringnet
#               pwell for nfets in a p+ ring on ringnet
#   nrows       rows to fold the fingers into
#   top bottom  track nets of a row, by default the drains above and the source below
proc ::sgm::lay::mosarray_defaults {} {
    return [dict create devs {} kind pwell ringnet VSS nrows 1 gateside {} top {} bottom {}]
}

proc ::sgm::lay::mosarray_draw {params} {
    set p [dict merge [mosarray_defaults] $params]
    set devs [dict get $p devs]
    set gatenet [dict create]
    set spread {}
    set singles {}
    set total 0
    set first [lindex $devs 1]
    set drains {}
    set gates {}

    # Check the devices match and count their fingers
    foreach {name dev} $devs {
        foreach key {s b w l type} {
            if {[dict get $dev $key] ne [dict get $first $key]} {error "mosarray: $name differs in $key"}
        }
        dict set gatenet $name [dict get $dev g]
        set m [dict get $dev m]
        lappend spread $name [expr {$m / 2}]
        if {$m % 2} {lappend singles $name}
        incr total $m
        if {[dict get $dev d] ni $drains} {lappend drains [dict get $dev d]}
        if {[dict get $dev g] ni $gates} {lappend gates [dict get $dev g]}
    }

    # Spread the finger pairs along the order
    set byname [dict create {*}$devs]
    set units {}
    foreach name [spread_units $spread] {
        set dev [dict get $byname $name]
        lappend units [list $name [dict get $dev d] [dict get $dev s] 2]
    }

    # Put odd singles at alternate ends
    set i 0
    foreach name $singles {
        set dev [dict get $byname $name]
        set u [list $name [dict get $dev d] [dict get $dev s] 1]
        if {$i % 2} {set units [linsert $units 0 $u]} else {lappend units $u}
        incr i
    }

    # Fold the units into rows
    # Rows break only between units and hold about equal finger counts.
    set nrows [expr {max(1, min([dict get $p nrows], [llength $units]))}]
    set per [expr {int(ceil(double($total) / $nrows))}]
    set rowunits {}
    set cur {}
    set count 0
    foreach u $units {
        set n [lindex $u 3]
        if {[llength $cur] && $count + $n > $per && [llength $rowunits] < $nrows - 1} {
            lappend rowunits $cur
            set cur {}
            set count 0
        }
        lappend cur $u
        incr count $n
    }
    if {[llength $cur]} {lappend rowunits $cur}

    # Choose the track nets and gate sides
    set src [dict get $first s]
    set top [dict get $p top]
    set bottom [dict get $p bottom]
    if {![llength $top]} {set top $drains}
    if {![llength $bottom]} {set bottom [list $src]}
    set gateside [dict get $p gateside]
    foreach g $gates {
        if {![dict exists $gateside $g]} {dict set gateside $g top}
    }

    # Draw the rows of blocks
    set rowshapes {}
    foreach ru $rowunits {
        set islands [plan_fingers $ru $gatenet]
        set blocks {}
        set prev ""
        foreach isl $islands {
            dict set isl w [dict get $first w]
            dict set isl l [dict get $first l]
            dict set isl type [dict get $first type]
            dict set isl gateside $gateside
            set blk [block_draw [dict create kind [dict get $p kind] island $isl net [dict get $p ringnet] ringtap bottom]]
            set bb [dict get $blk box]
            if {$prev eq ""} {
                set dx [expr {-[lindex $bb 0]}]
            } else {
                set dx [expr {[lindex $prev 2] + [rule nwell_sp] - [lindex $bb 0]}]
            }
            set blk [shift_shape $blk $dx 0]
            lappend blocks $blk
            set prev [dict get $blk box]
        }

        # Give the ring net a track below
        # The ring corner stubs reach metal on that track.
        set bot $bottom
        if {[dict get $p ringnet] ni $bot} {lappend bot [dict get $p ringnet]}
        lappend rowshapes [row_draw [dict create blocks $blocks top $top bottom $bot]]
    }

    # Stack the rows
    set st [stack_rows $rowshapes]
    set box [dict get $st box]
    set marks [dict get $st marks]
    lappend marks [list "[join [dict keys $byname] /] ([dict get $p kind], [dict get $p ringnet] ring)" $box]
    return [dict create rects [dict get $st rects] ends [dict get $st ends] box $box rows [llength $rowshapes] \
        marks $marks corebot [dict get $st corebot] coretop [dict get $st coretop]]
}

# Draw a MIM capacitor with both plates brought out
# The cap_mim_m3_1 capm is w by l with its lower-left corner at "at", on a metal3 bottom
# plate and under a metal4 top plate. The parameters that bring the plates out are:
#   bottom  y of the metal2 tracks of the bottom plate net, which run under the plate and
#           past its right edge. A track within the plate height gets a metal3 tab to a via2,
#           unless it is nearer than metal3 spacing to a tab already drawn.
#   top     {x y0 y1}, a metal4 tab from the top plate to x, where a via3, metal3 island
#           and via2 land on metal2. Its height is the highest in y0..y1 clear of the
#           bottom plate tabs, and a trunk via1 below makes a stacked via.
# The box is the metal3 plate, and the shape adds capm, m4, taps (the bottom y used)
# and top (the y of the top plate stack).
proc ::sgm::lay::mim_defaults {} {
    return [dict create w 11000 l 11000 at {0 0} bottom {} top {}]
}

proc ::sgm::lay::mim_draw {params} {
    set p [dict merge [mim_defaults] $params]
    set w [dict get $p w]
    set l [dict get $p l]
    lassign [dict get $p at] x0 y0
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    set s [rule mim_m3_sur]
    set ci [rule mim_cc_in]
    set o [rule mim_m4_over]

    # Draw the plates
    set rects {}
    set plate [list [expr {$x0 - $s}] [expr {$y0 - $s}] [expr {$x1 + $s}] [expr {$y1 + $s}]]
    lappend rects [rect m3 {*}$plate]
    lappend rects [rect mimcap $x0 $y0 $x1 $y1]
    lappend rects [rect mimcc [expr {$x0 + $ci}] [expr {$y0 + $ci}] [expr {$x1 - $ci}] [expr {$y1 - $ci}]]
    set m4 [list [expr {$x0 + $ci - $o}] [expr {$y0 + $ci - $o}] [expr {$x1 - $ci + $o}] [expr {$y1 - $ci + $o}]]
    lappend rects [rect m4 {*}$m4]
    lassign $plate bx0 by0 bx1 by1

    # Tab the bottom plate to its tracks
    set xv [ongrid [expr {max($bx1, $x1 + [rule mim_via2_sp]) + [rule via2]}]]
    set h [expr {[rule via2]/2 + [rule via2_m3]}]
    set taps {}
    foreach y [dict get $p bottom] {
        if {$y - $h < $by0 || $y + $h > $by1} continue
        # Skip a track too near a tab already drawn
        set near 0
        foreach t $taps {if {abs($t - $y) < 2 * $h + [rule m3_sp]} {set near 1}}
        if {$near} continue
        lappend rects {*}[via2_at $xv $y]
        lappend rects [rect m3 $bx0 [expr {$y - $h}] [expr {$xv + $h}] [expr {$y + $h}]]
        lappend taps $y
    }

    # Tab the top plate down to metal2
    set yt ""
    if {[llength [dict get $p top]]} {
        lassign [dict get $p top] xt ty0 ty1
        lassign $m4 m4x0 m4y0 m4x1 m4y1
        set h3 [expr {[rule via3]/2 + [rule via3_m3]}]
        set h4 [expr {[rule via3]/2 + [rule via3_m4]}]

        # Size the metal3 island for its minimum area
        set hi [expr {max($h3, ([rule m3_min_side] + 1) / 2)}]

        # Find a height clear of the bottom tabs
        set clear [expr {$hi + $h + [rule m3_sp]}]
        set lo [expr {max($m4y0 + $h4, $ty0 + $hi)}]
        for {set y [expr {min($m4y1 - $h4, $ty1 - $hi)}]} {$y >= $lo} {incr y -[rule grid]} {
            set ok 1
            foreach t $taps {if {abs($t - $y) < $clear} {set ok 0}}
            if {$ok} {set yt [ongrid $y]; break}
        }
        if {$yt eq ""} {error "mim: no room for the top-plate tab beside the bottom-plate tabs"}
        if {$xt - $hi - $x1 < [rule mim_m3_other_sp]} {error "mim: top-plate via stack too near the capacitor"}

        # Draw the stack and the tab
        lappend rects {*}[via2_at $xt $yt]
        lappend rects {*}[via3_at $xt $yt]
        lappend rects [rect m3 [expr {$xt - $hi}] [expr {$yt - $hi}] [expr {$xt + $hi}] [expr {$yt + $hi}]]
        lappend rects [rect m4 [expr {max($m4x0, $m4x1 - [rule mim_tab_in])}] [expr {$yt - $h4}] [expr {$xt + $h4}] [expr {$yt + $h4}]]
    }
    return [dict create rects $rects box $plate capm [list $x0 $y0 $x1 $y1] m4 $m4 taps $taps top $yt \
        marks [list [list "MIM [expr {$w/1000.0}] x [expr {$l/1000.0}]" [list $x0 $y0 $x1 $y1]]]]
}

# Draw a via with its metal
# Each via is drawn as the kit's via*_draw draws it, a via area and the metal around it.
proc ::sgm::lay::via1_at {xc yc} {
    set v [rule via1]
    set h [expr {$v / 2}]
    return [list [rect via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]] \
        [rect m2 [expr {$xc-$h}] [expr {$yc-$h-[rule via1_m2]}] [expr {$xc+$h}] [expr {$yc+$h+[rule via1_m2]}]] \
        [rect m1 [expr {$xc-$h-[rule via1_m1]}] [expr {$yc-$h}] [expr {$xc+$h+[rule via1_m1]}] [expr {$yc+$h}]]]
}

proc ::sgm::lay::via2_at {xc yc} {
    set v [rule via2]
    set h [expr {$v / 2}]
    return [list [rect via2 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]] \
        [rect m2 [expr {$xc-$h}] [expr {$yc-$h-[rule via2_m2]}] [expr {$xc+$h}] [expr {$yc+$h+[rule via2_m2]}]] \
        [rect m3 [expr {$xc-$h-[rule via2_m3]}] [expr {$yc-$h-[rule via2_m3]}] [expr {$xc+$h+[rule via2_m3]}] [expr {$yc+$h+[rule via2_m3]}]]]
}

proc ::sgm::lay::via3_at {xc yc} {
    set v [rule via3]
    set h [expr {$v / 2}]
    return [list [rect via3 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]] \
        [rect m4 [expr {$xc-$h-[rule via3_m4]}] [expr {$yc-$h-[rule via3_m4]}] [expr {$xc+$h+[rule via3_m4]}] [expr {$yc+$h+[rule via3_m4]}]] \
        [rect m3 [expr {$xc-$h-[rule via3_m3]}] [expr {$yc-$h}] [expr {$xc+$h+[rule via3_m3]}] [expr {$yc+$h}]]]
}

# Draw the vertical metal1 trunks
# The dict trunks gives the x of each net. Each metal2 end of a net is extended to its trunk
# and joined by a via1, and the result adds pins {net m1 box ys}, the trunks for labels
# with the heights of their vias.
proc ::sgm::lay::trunk_draw {trunks ends} {
    set rects {}
    set pins {}
    set tw [rule trunk_w]
    set trk [rule track_w]
    set v1 [rule via1]
    set ys [dict create]

    # Extend the ends to the trunks
    foreach e $ends {
        set net [dict get $e net]
        if {![dict exists $trunks $net]} continue
        set x [dict get $trunks $net]
        set y [dict get $e y]
        set x0 [expr {min([dict get $e x0], $x - $tw/2)}]
        set x1 [expr {max([dict get $e x1], $x + $tw/2)}]
        lappend rects [rect m2 $x0 [expr {$y - $trk/2}] $x1 [expr {$y + $trk/2}]]
        lappend rects [rect via1 [expr {$x - $v1/2}] [expr {$y - $v1/2}] [expr {$x + $v1/2}] [expr {$y + $v1/2}]]
        dict lappend ys $net $y
    }

    # Draw the trunks
    dict for {net list} $ys {
        set x [dict get $trunks $net]
        set y0 [expr {[tcl::mathfunc::min {*}$list] - $trk/2}]
        set y1 [expr {[tcl::mathfunc::max {*}$list] + $trk/2}]
        if {[llength [lsort -unique $list]] == 1} {
            # Lengthen a trunk with one via by a track pitch, to leave room for a label
            incr y1 [rule track_pitch]
        }
        lappend rects [rect m1 [expr {$x - $tw/2}] $y0 [expr {$x + $tw/2}] $y1]
        lappend pins [list $net m1 [list [expr {$x - $tw/2}] $y0 [expr {$x + $tw/2}] $y1] $list]
    }
    return [dict create rects $rects pins $pins]
}

# Draw a bulk-driven device folded into rows in one n-well
# The device's bulk is not its source. Its fingers, in pairs sharing a drain, fold into
# rows of about equal count that share one n-well on the bulk net. Each row carries its
# drains on a track above and its sources on a track below, and its gate pads are above.
# An n+ ring on the bulk net runs round all the rows inside the well, and a p+ ring on
# subnet closes the well. The two rings reach tracks of their own below the block, the
# bulk's first, by corner stubs. The parameters are:
#   name    the device name for the marks
#   dev     the device's mos_of dict
#   nrows   rows to fold the fingers into
#   subnet  the net of the p+ ring, the substrate
proc ::sgm::lay::bulkarray_defaults {} {
    return [dict create name M dev {} nrows 1 subnet VSS]
}

proc ::sgm::lay::bulkarray_draw {params} {
    set p [dict merge [bulkarray_defaults] $params]
    set dev [dict get $p dev]
    set name [dict get $p name]
    set sub [dict get $p subnet]
    set m [dict get $dev m]
    set d [dict get $dev d]
    set s [dict get $dev s]
    set g [dict get $dev g]
    set b [dict get $dev b]
    if {$b eq $s} {error "bulkarray: $name has its bulk on its source $s"}

    # Fold the finger pairs into rows
    # An odd count leaves a single finger at the end of the last row.
    set pairs [expr {$m / 2}]
    set nrows [expr {max(1, min([dict get $p nrows], ($m + 1) / 2))}]
    set rowshapes {}
    for {set r 0} {$r < $nrows} {incr r} {
        set n [expr {$pairs * ($r + 1) / $nrows - $pairs * $r / $nrows}]
        set units [lrepeat $n [list $name $d $s 2]]
        if {$r == $nrows - 1 && $m % 2} {lappend units [list $name $d $s 1]}
        if {![llength $units]} continue

        # Draw the row's island and tracks
        set isl [lindex [plan_fingers $units [dict create $name $g]] 0]
        dict set isl w [dict get $dev w]
        dict set isl l [dict get $dev l]
        dict set isl type [dict get $dev type]
        dict set isl gateside [dict create $g top]
        set shape [island_draw $isl]
        dict set shape sidepads {}
        lappend rowshapes [row_draw [dict create blocks [list $shape] top [list $d] bottom [list $s]]]
    }
    set st [stack_rows $rowshapes]

    # Draw the well and its rings round the rows
    set nring [ring_draw [dict create inner [dict get $st box] type ntap net $b]]
    set wellbox [grow_box [dict get $nring box] [rule nwell_tap_sur]]
    set pring [ring_draw [dict create inner [grow_box $wellbox [rule ptap_nwell_sp]] type ptap net $sub]]
    set rects [dict get $st rects]
    lappend rects [rect nwell {*}$wellbox] {*}[dict get $nring rects] {*}[dict get $pring rects]

    # Tap the well between the rows
    # A strip across the n+ ring in each gap keeps every finger within the latch-up
    # distance of a well tap, however many rows the well holds.
    foreach gap [dict get $st gaps] {
        lassign $gap gy0 gy1
        lappend rects {*}[strip_draw $nring ntap [ongrid [expr {($gy0 + $gy1) / 2}]]]
    }
    set stubs [concat [ring_corner_stubs $nring bottom] [ring_corner_stubs $pring bottom]]
    set core [dict get $pring box]
    set marks [dict get $st marks]
    set n [llength $rowshapes]
    lappend marks [list "$name x$m in $n row[expr {$n == 1 ? {} : {s}}], well $b" $core]

    # Carry the rings to their tracks
    set blk [dict create rects $rects stubs $stubs pads {} sidepads {} box $core marks $marks]
    set row [row_draw [dict create blocks [list $blk] bottom [list $b $sub]]]
    return [dict create rects [dict get $row rects] ends [concat [dict get $st ends] [dict get $row ends]] \
        box [dict get $row box] marks [dict get $row marks] rows [llength $rowshapes] \
        corebot [lindex $core 1] coretop [lindex $core 3]]
}

# Draw a tap strip across a ring
# The strip is a ring_w tap with contacts and li from the ring's left side to its right
# side, centred at yc, and joins the ring's tap and li at both ends. Its contacts stop a
# ring width and a contact end short of the sides, clear of the sides' own contacts.
proc ::sgm::lay::strip_draw {ring type yc} {
    variable types
    set t [dict get $types $type]
    set rw [rule ring_w]
    foreach sd [dict get $ring sides] {
        if {[dict get $sd side] eq "left"} {set x0 [dict get $sd x1]}
        if {[dict get $sd side] eq "right"} {set x1 [dict get $sd x0]}
    }
    set y0 [expr {$yc - $rw/2}]
    set y1 [expr {$y0 + $rw}]
    set ci [expr {$rw + [rule ring_cont_end]}]
    return [list [rect [dict get $t diff] $x0 $y0 $x1 $y1] [rect li $x0 $y0 $x1 $y1] \
        [rect [dict get $t cont] [expr {$x0 + $ci}] $y0 [expr {$x1 - $ci}] $y1]]
}

# Cell procedures
# These serve the cells' generators: reading the schematic, stacking the groups, placing
# trunks and labels, and writing the cell into build/mag.
namespace eval ::sgm::lay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a cell's schematic from cells/CELL.spice
proc ::sgm::lay::read_cell {cell} {
    variable root
    return [::secgm::spice::subckt [file join $root cells $cell.spice] $cell]
}

# Sort a cell's devices by what they are, not by name
# Returns a dict of caps (the MIM capacitors, name to device), and of sources (pfets whose
# bulk is their source), bulk (pfets whose bulk is not their source, the bulk-driven ones)
# and nfets, each name to the numbers of mos_of, and res (the poly resistors, name to the
# numbers of res_of), in the netlist's order.
proc ::sgm::lay::sort_devices {sch} {
    set out [dict create caps {} sources {} bulk {} nfets {} res {}]
    foreach name [dict get $sch order] {
        set dev [dict get $sch devices $name]
        set model [dict get $dev model]
        if {[string match *cap_mim_m3_1* $model]} {
            dict lappend out caps $name $dev
            continue
        }
        if {[string match *res_* $model]} {
            if {[catch {res_of $dev} r]} {error "$name: $r"}
            dict lappend out res $name $r
            continue
        }
        if {[catch {mos_of $dev} m]} {error "$name: $m"}
        if {![string match *pfet* $model]} {
            dict lappend out nfets $name $m
        } elseif {[dict get $m b] eq [dict get $m s]} {
            dict lappend out sources $name $m
        } else {
            dict lappend out bulk $name $m
        }
    }
    return $out
}

# Convert a resistor to numbers
# The dict returned holds the nets of its two ends r0 and r1, its body net b, and the drawn
# body's length in nm: the model's l less what the extraction adds.
proc ::sgm::lay::res_of {dev} {
    set p [dict get $dev params]
    if {[dict get $dev model] ne "sky130_fd_pr__res_xhigh_po_0p35"} {
        error "resistor model [dict get $dev model] is not drawn (sky130_fd_pr__res_xhigh_po_0p35 only)"
    }
    if {[dict exists $p m] && [::secgm::spice::value [dict get $p m]] != 1} {error "a resistor with m > 1 is not drawn"}
    foreach key [dict keys $p] {
        if {$key ni {l m}} {error "resistor parameter $key is not drawn (l and m only)"}
    }
    if {![dict exists $p l]} {error "the resistor gives no l"}
    if {[llength [dict get $dev nodes]] != 3} {error "the resistor has [llength [dict get $dev nodes]] nodes, not r0 r1 b"}
    lassign [dict get $dev nodes] r0 r1 b
    set body [expr {[nm [::secgm::spice::value [dict get $p l]]] - [rule res_l_extra]}]
    if {$body < 500} {error "resistor l=[dict get $p l] draws a body under 0.5 um"}
    return [dict create r0 $r0 r1 $r1 b $b body $body]
}

# Draw a poly resistor as a row of its own
# The res_xhigh_po_0p35 body runs along x between two xpc heads, each with an mcon and a
# met1 stub that row_draw carries to a metal2 track below the row, one for each end's net.
# The row's core keeps res_clear round the resistor. The shape has the keys of a group.
proc ::sgm::lay::resrow_draw {res} {
    set w [rule res_w]
    set h [rule res_head]
    set body [dict get $res body]
    set c [rule cont]
    set mx [rule mcon_m1_x]
    set my [rule mcon_m1_y]
    set rects {}
    set stubs {}
    lappend rects [rect uhrpoly $h 0 [expr {$h + $body}] $w]
    foreach x0 [list 0 [expr {$h + $body}]] net [list [dict get $res r0] [dict get $res r1]] {
        set x1 [expr {$x0 + $h}]
        lappend rects [rect xpc $x0 0 $x1 $w] [rect li $x0 0 $x1 $w]
        set xc [ongrid [expr {($x0 + $x1) / 2}]]
        set yc [expr {$w / 2}]
        lappend rects [rect mcon [expr {$xc - $c/2}] [expr {$yc - $c/2}] [expr {$xc + $c/2}] [expr {$yc + $c/2}]]
        lappend stubs [dict create net $net xc $xc y0 [expr {$yc - $c/2 - $my}] y1 [expr {$yc + $c/2 + $my}] dummy 0]
    }
    set box [grow_box [list 0 0 [expr {2 * $h + $body}] $w] [rule res_clear]]
    set blk [dict create rects $rects stubs $stubs pads {} sidepads {} box $box \
        marks [list [list "nulling resistor, l [um [expr {$body + [rule res_l_extra]}]]" [list 0 0 [expr {2 * $h + $body}] $w]]]]
    set row [row_draw [dict create blocks [list $blk] bottom [list [dict get $res r0] [dict get $res r1]]]]
    lassign [dict get $row core] cx0 cy0 cx1 cy1
    return [dict create rects [dict get $row rects] ends [dict get $row ends] box [dict get $row box] \
        marks [dict get $row marks] corebot $cy0 coretop $cy1]
}

# Convert a MIM capacitor to numbers
# The dict returned holds top and bottom, the plate nets, and w and l in nm.
proc ::sgm::lay::mim_of {dev} {
    set p [dict get $dev params]
    if {[dict exists $p m] && [::secgm::spice::value [dict get $p m]] != 1} {error "MIM with m > 1 is not drawn"}
    lassign [dict get $dev nodes] top bottom
    return [dict create top $top bottom $bottom \
        w [nm [::secgm::spice::value [dict get $p w]]] l [nm [::secgm::spice::value [dict get $p l]]]]
}

# Stack the groups on one axis
# The groups are shapes with corebot and coretop, the first at the bottom. Each is centred
# on the widest, and their extents keep a row gap and their cores a well spacing. The
# result is the width and the placed groups.
proc ::sgm::lay::stack_groups {groups} {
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

# Place the trunks in the side channels
# The left nets run outwards from the groups' left edge at 0 and the right ones from width,
# in list order. The result maps each net to the x of its trunk.
proc ::sgm::lay::place_trunks {width left right} {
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
    return $trunks
}

# Label the trunks
# Ports are numbered in .subckt order and the probed internal nets get plain labels. Each
# label is {net layer box port}, staggered along its trunk, which keeps the labels from
# overlapping in a plot.
proc ::sgm::lay::trunk_labels {pins ports probes} {
    set labels {}
    set n [llength $pins]
    set k 0
    set nets {}
    set half 100
    foreach pin $pins {
        lassign $pin net layer b ys
        lassign $b x0 y0 x1 y1
        incr k
        set yc [ongrid [expr {$y0 + ($y1 - $y0) * $k / ($n + 1)}]]

        # Move the label off the vias
        # Magic clips a label to the plain metal1 beside a via, so the label goes to the
        # nearest height where the trunk is plain metal1.
        set clear [expr {$half + [rule via1]/2}]
        for {set step 0} {$step < $y1 - $y0} {incr step [rule grid]} {
            set found ""
            foreach cand [list [expr {$yc + $step}] [expr {$yc - $step}]] {
                if {$cand - $half < $y0 || $cand + $half > $y1} continue
                set free 1
                foreach yv $ys {if {abs($cand - $yv) < $clear} {set free 0}}
                if {$free} {set found $cand; break}
            }
            if {$found ne ""} {set yc $found; break}
        }
        set lb [list $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]]
        set port [lsearch -exact $ports $net]
        if {$port >= 0} {
            lappend labels [list $net $layer $lb [expr {$port + 1}]]
        } elseif {$net in $probes} {
            lappend labels [list $net $layer $lb 0]
        }
        lappend nets $net
    }

    # Check that every port has a trunk
    foreach net $ports {
        if {$net ni $nets} {error "port $net has no trunk"}
    }
    return $labels
}

# Write a cell into build/mag
# The plan holds the rects, marks and labels. The cell and its marks are written in an
# empty folder and moved into build/mag only when both are complete. An old file in the
# folder would be loaded and painted over.
proc ::sgm::lay::write_cell {cell plan} {
    variable root
    set out [file join $root build mag]
    set tmp [file join $root build $cell.tmp]
    file delete -force $tmp
    file mkdir $tmp $out
    cd $tmp

    # Paint the cell
    drc off
    load $cell -silent
    tech unlock *
    # Set the units before the snap, which Magic otherwise warns about
    units internal
    snap internal
    box values 0 0 0 0
    paint_rects [dict get $plan rects]
    foreach lb [dict get $plan labels] {label_at {*}$lb}

    # Save the cell and its plot marks
    # Each line of the marks file holds x0 y0 x1 y1 in um and a text for layout/plot.py.
    save $cell
    if {![file isfile $cell.mag]} {error "Magic saved no $cell.mag in $tmp"}
    set f [open $cell.marks w]
    foreach mk [dict get $plan marks] {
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
    puts "$cell: wrote [file join $out $cell.mag]"
}

# Generate a cell
# The command draw takes the cell name and returns its plan for write_cell. Magic prints
# an error raised at the top level of its script and still exits 0, so every step runs
# inside a catch that ends in a one-line message naming the cell and exit status 1.
proc ::sgm::lay::generate {cell draw} {
    variable root
    if {[catch {
        # Check the technology
        # Without its rc file Magic starts in technology "minimum" and would save an empty cell.
        if {[tech name] ne "sky130A"} {
            error "Magic runs technology '[tech name]', not sky130A: it did not read PDK_ROOT's sky130A.magicrc"
        }

        # Remove the old cell and marks
        # A run that stops early must not leave them for signoff to judge.
        set out [file join $root build mag]
        file delete -force [file join $out $cell.mag] [file join $out $cell.marks]

        # Draw and write the cell
        write_cell $cell [{*}$draw $cell]
    } message]} {
        puts stderr "$cell: [lindex [split [string trim $message] \n] 0]"
        exit 1
    }
}
