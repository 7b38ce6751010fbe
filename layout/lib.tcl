# secgm layout library: Magic Tcl generators for SKY130 analog structures.
#
# Style follows the kit's device generators (sky130A.tcl): each structure has a
# NAME_defaults procedure and a NAME_draw procedure that takes a parameter dict,
# merges it over the defaults ("dict merge") and draws.  All rule numbers live in
# the one dict ::sgm::lay::rules; nothing else in the generators is a bare rule.
#
# Units: every coordinate and size is an integer number of nanometres (the
# manufacturing grid is 5 nm).  A drawing procedure does not paint at once: it
# returns a "shape" dict,
#     rects  {{layer x0 y0 x1 y1} ...}      Magic layer names
#     box    {x0 y0 x1 y1}                  outer extent of well/diffusion/ring
#     ...    structure-specific keys (stubs, ends, pins)
# so that a caller can measure a structure, move it (shift) and only then paint
# it (paint_rects).  This keeps placement arithmetic out of Magic's edit box.
#
# Structures:
#   read_subckt        the schematic's devices (LVS source), parsed
#   island_draw        one diffusion strip of fingers with end dummies, contacts
#   ring_draw          a plain guard ring (p+ tap to VSS or n+ tap in an n-well)
#   block_draw         island + guard ring(s) (+ n-well), one placeable block
#   row_draw           blocks side by side with their horizontal metal2 tracks
#   ccpair_draw        common-centroid bulk-driven pair, each segment in its well
#   mosarray_draw      interdigitated rows of devices sharing a source (mirrors,
#                      current sources), each row in its plain guard ring
#   mim_draw           cap_mim_m3_1 with both plates brought out
#   trunk_draw         vertical metal1 trunks that join rows' tracks

package require Tcl 8.6

namespace eval ::sgm::lay {
    namespace export *

    # ------------------------------------------------------------------
    # Rules (nm).  SKY130 rule names in the comments.
    # ------------------------------------------------------------------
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
    ]
    # sd_len        source/drain strip between gates or at an end: 0.06+0.17+0.06 (licon.11, diff/tap)
    # cont          licon/mcon cut (licon.1, ct.1)
    # cont_gate     licon to gate edge (licon.11); diff_sur licon enclosure by diff (licon.5a/c)
    # li_sur        li enclosure of licon in one direction (li.5)
    # mcon_m1_*     met1 enclosure of mcon (ct.4, m1.4/5)
    # gate_ext      poly endcap over diffusion (poly.8)
    # pc_center     gate edge to poly-contact centre: licon on poly to diff 0.19 (licon.14);
    #               pc_center_p for pfets, 0.235 from p+ diffusion (licon.9 + psdm.5a), as the kit
    # pc_diff_sp / pc_pdiff_sp  poly licon to any / to p+ diffusion or tap
    # poly_sur      poly enclosure of poly licon (licon.8)
    # pad_inset     gate met1 pad inset from the gate edges, so that it keeps m1_sp
    #               from the source/drain met1 stubs (0.03 outside the gate edge)
    # via1 / via2 / via3  drawn via area in Magic (cut plus built-in enclosure),
    #               via1_m1/m2 etc. the extra metal the kit's via*_draw adds
    # ring_w        guard-ring tap, contact and li width (as the kit's guard_ring_draw)
    # diff_tap_sp   diffusion to tap (diff/tap.3); nwell_tap_sur (diff/tap.10 nsd in nwell),
    # nwell_diff_sur pdiff in nwell (diff/tap.8); ptap_nwell_sp (diff/tap.11);
    # nwell_sp      nwell to nwell (nwell.2a); ndiff_nwell_sp (diff/tap.9)
    # m3_min_side   side of a square metal3 island that meets the metal3 area (m3.6, 0.24 um2)
    # mim_tab_in    how far the top plate's metal4 tab starts inside the top plate
    # mim_*         cap_mim_m3_1 as the kit draws it: m3 around capm 0.2 (capm.3 0.14),
    #               mimcc inset 0.2 (capm.4), via2 off capm (capm.8), other m3 1.34 (capm.11)

    variable types [dict create \
        pfet   {diff pdiff cont pdc gate pfet}    \
        nfet   {diff ndiff cont ndc gate nfet}    \
        nfetlvt {diff ndiff cont ndc gate nfetlvt} \
        pfetlvt {diff pdiff cont pdc gate pfetlvt} \
        ntap   {diff nsd cont nsc}                \
        ptap   {diff psd cont psc}                \
    ]
    # SPICE model -> Magic device type
    variable models [dict create \
        sky130_fd_pr__pfet_01v8      pfet    \
        sky130_fd_pr__nfet_01v8      nfet    \
        sky130_fd_pr__nfet_01v8_lvt  nfetlvt \
        sky130_fd_pr__pfet_01v8_lvt  pfetlvt \
    ]
}

proc ::sgm::lay::rule {key} {
    variable rules
    return [dict get $rules $key]
}

# ----------------------------------------------------------------------
# Numbers and rectangles
# ----------------------------------------------------------------------

# um (string or number) -> nm on the 5 nm grid
proc ::sgm::lay::nm {um} {
    set g [rule grid]
    return [expr {int(round($um * 1000.0 / $g)) * $g}]
}

proc ::sgm::lay::ongrid {v} {
    set g [rule grid]
    return [expr {int(round(double($v) / $g)) * $g}]
}

proc ::sgm::lay::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list $layer $x0 $y0 $x1 $y1]
}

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

proc ::sgm::lay::grow_box {b d} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

proc ::sgm::lay::union_box {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}

# Bounding box of the rects, optionally of some layers only.
proc ::sgm::lay::rects_box {rects {layers {}}} {
    set b ""
    foreach r $rects {
        lassign $r l x0 y0 x1 y1
        if {[llength $layers] && [lsearch -exact $layers $l] < 0} continue
        set b [union_box $b [list $x0 $y0 $x1 $y1]]
    }
    return $b
}

# Shift the named x and y fields of every dict in a list.
proc ::sgm::lay::shift_fields {items dx dy xkeys ykeys} {
    lmap it $items {
        foreach k $xkeys {dict set it $k [expr {[dict get $it $k] + $dx}]}
        foreach k $ykeys {dict set it $k [expr {[dict get $it $k] + $dy}]}
        set it
    }
}

# Move a whole shape dict: rects, box and every key that holds coordinates.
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
        # a ring-corner stub also carries its mcon's y span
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

# Paint rects into the current edit cell.
proc ::sgm::lay::um {v} {
    return [format %.3fum [expr {$v / 1000.0}]]
}

proc ::sgm::lay::paint_rects {rects} {
    foreach r $rects {
        lassign $r l x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} continue
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        paint $l
    }
}

# A label on metal: port index > 0 makes it a port (Magic numbers them).
proc ::sgm::lay::label_at {text layer b {port 0}} {
    lassign $b x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
    if {$port > 0} {
        port make $port
    }
}

# ----------------------------------------------------------------------
# Schematic reader: the .subckt of one cell from a SPICE file.
# Returns dict: ports {P ...} devices {NAME {nodes {...} model M params {k v ...}}}
# ----------------------------------------------------------------------

proc ::sgm::lay::spice_value {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?} $t -> num sfx]} {
        error "can't read the number '$text'"
    }
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    if {$sfx ne ""} {set num [expr {$num * [dict get $scale $sfx]}]}
    return [expr {double($num)}]
}

proc ::sgm::lay::read_subckt {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f
    # join continuation lines, drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices [dict create]
    set order {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] < 0} {lappend ports $w}
                }
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $head 0] eq "."} continue
        set name [lindex $words 0]
        set params [dict create]
        set rest {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend rest $w
            }
        }
        set model [lindex $rest end]
        set nodes [lrange $rest 0 end-1]
        dict set devices $name [dict create nodes $nodes model $model params $params]
        lappend order $name
    }
    if {!$inside} {error "no .subckt $cell in $path"}
    return [dict create ports $ports devices $devices order $order]
}

# A MOS device from read_subckt, as numbers: d g s b type w l m (nm, count)
proc ::sgm::lay::mos_of {dev} {
    variable models
    set model [dict get $dev model]
    if {![dict exists $models $model]} {error "no Magic device type for $model"}
    lassign [dict get $dev nodes] d g s b
    set p [dict get $dev params]
    set w [nm [spice_value [dict get $p w]]]
    set l [nm [spice_value [dict get $p l]]]
    set m [expr {[dict exists $p m] ? int(round([spice_value [dict get $p m]])) : 1}]
    if {[dict exists $p nf] && [spice_value [dict get $p nf]] != 1} {
        error "nf is not supported: write fingers as m"
    }
    # a value written in metres (w=4e-6) reads as 0 nm: take it as metres
    if {$w == 0} {set w [nm [expr {[spice_value [dict get $p w]] * 1e6}]]}
    if {$l == 0} {set l [nm [expr {[spice_value [dict get $p l]] * 1e6}]]}
    return [dict create d $d g $g s $s b $b type [dict get $models $model] w $w l $l m $m]
}

# ----------------------------------------------------------------------
# Finger planning.
# units: list of {dev D S count} where count is 1 or 2 fingers: a pair of
# fingers shares its drain (S D S), a single is S D.  Returns islands, each
# {nodes {n0 n1 ...} gates {{net dev} ...}} with a dummy at each end, and a
# break (new island) wherever two fingers can't share a diffusion node.
# A dummy has gate, source and drain on one net, so LVS drops it.
# ----------------------------------------------------------------------

proc ::sgm::lay::plan_fingers {units gatenet_of} {
    set fingers {}
    foreach u $units {
        lassign $u dev d s count
        if {$count == 2} {
            lappend fingers [list $dev $s $d] [list $dev $d $s]
        } else {
            lappend fingers [list $dev $s $d]
        }
    }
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
    if {[llength $nodes]} {
        set last [lindex $nodes end]
        lappend gates [list $last ""]
        lappend nodes $last
        lappend islands [dict create nodes $nodes gates $gates]
    }
    return $islands
}

# Order units so that each device's units are spread evenly along the row
# (interdigitation): unit j of a device with n units sits near (j+0.5)/n.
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

# ----------------------------------------------------------------------
# island: one diffusion strip of fingers.
# Local origin: diffusion's lower-left corner.  Gate contacts on "top" or
# "bottom" per gate net (gateside dict net -> top|bottom; dummies: top).
# Returns shape with stubs {net xc y0 y1 dummy} (met1 source/drain stubs over
# the diffusion, to be carried to tracks by row_draw), pads {net xc y side}
# (gate met1 pads that take a via1 to the gate bus), clear (the box a guard
# ring must stay outside of).
# ----------------------------------------------------------------------

proc ::sgm::lay::island_defaults {} {
    return [dict create nodes {} gates {} w 4000 l 1000 type pfet gateside {}]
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
    if {$l < [rule pc_min_l] || $l - 2 * $inset < $v1 + 2 * [rule via1_m1]} {
        error "gate length [expr {$l/1000.0}] um is too short for a gate pad with a via (needs [expr {($v1 + 2*[rule via1_m1] + 2*$inset)/1000.0}] um)"
    }
    if {$w < $c + 2 * $ds} {error "finger width [expr {$w/1000.0}] um is under one contact"}
    set k [llength $gates]
    if {[llength $nodes] != $k + 1} {error "island: [llength $nodes] nodes for $k gates"}
    set pitch [expr {$sd + $l}]
    set X [expr {($k + 1) * $sd + $k * $l}]
    set rects {}
    lappend rects [rect $diff 0 0 $X $w]
    # source/drain: contact strip, li, mcon, met1 stub
    set stubs {}
    for {set i 0} {$i <= $k} {incr i} {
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
    # gates
    set pads {}
    set marks {}
    set has_top 0
    set has_bot 0
    for {set j 0} {$j < $k} {incr j} {
        lassign [lindex $gates $j] gnet gdev
        set gx0 [expr {($j + 1) * $sd + $j * $l}]
        set gx1 [expr {$gx0 + $l}]
        set gc [expr {($gx0 + $gx1) / 2}]
        set side top
        if {$gdev ne "" && [dict exists $p gateside $gnet]} {set side [dict get $p gateside $gnet]}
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
        lappend rects [rect $gtype $gx0 0 $gx1 $w]
        if {$gdev eq ""} {
            lappend marks [list dummy [list $gx0 0 $gx1 $w]]
            # dummy: met1 bridge over the gate pad to both neighbouring stubs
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
    foreach s $stubs {
        set xc [dict get $s xc]
        lappend rects [rect m1 [expr {$xc - $c/2 - $mx}] [dict get $s y0] [expr {$xc + $c/2 + $mx}] [dict get $s y1]]
    }
    # clearance box for a surrounding ring: diffusion to tap, poly to tap, li to li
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
    set clear [list [expr {-$dt}] [ongrid $bot] [expr {$X + $dt}] [ongrid $top]]
    return [dict create rects $rects stubs $stubs pads $pads clear $clear box $clear marks $marks \
        w $w width $X]
}

# ----------------------------------------------------------------------
# ring: plain guard ring, a tap strip of ring_w around an inner box, with
# contacts and li all round.  type ptap (p+ to the substrate) or ntap (n+,
# inside an n-well that the caller draws).  Returns shape with sides: the four
# strips {side x0 y0 x1 y1}, for taps to metal (ring_tap).
# ----------------------------------------------------------------------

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
    # contacts, kept off the corners
    lappend rects [rect $cont [expr {$x0 + $ce}] $Y0 [expr {$x1 - $ce}] $y0]
    lappend rects [rect $cont [expr {$x0 + $ce}] $y1 [expr {$x1 - $ce}] $Y1]
    lappend rects [rect $cont $X0 [expr {$y0 + $ce}] $x0 [expr {$y1 - $ce}]]
    lappend rects [rect $cont $x1 [expr {$y0 + $ce}] $X1 [expr {$y1 - $ce}]]
    return [dict create rects $rects box [list $X0 $Y0 $X1 $Y1] sides $sides net [dict get $p net]]
}

# Tap a ring to metal2 at height y on its left and right strips (side pads):
# mcon + met1 + via1.  Returns rects.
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

# Corner stubs of a ring: met1 from the ring's bottom (or top) corners, to be
# carried to a track.  Returns stub dicts like the island's.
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

# ----------------------------------------------------------------------
# block: an island with its guard ring(s).
#   kind nwell   : pfet island, n+ ring (net), n-well around     (current sources)
#   kind pwell   : nfet island, p+ ring (net)                    (nfets)
#   kind bulkpair: pfet island, n+ ring (well net = the input), n-well,
#                  p+ ring (sub net) around the well             (input segment)
# ringtap: how each ring reaches metal: "bottom"/"top" corner stubs, or
# "side" pads on the gate bus (same net) of side gateside.
# ----------------------------------------------------------------------

proc ::sgm::lay::block_defaults {} {
    return [dict create kind pwell island {} net VSS wellnet "" subnet VSS \
        ringtap bottom subtap side]
}

proc ::sgm::lay::block_draw {params} {
    set p [dict merge [block_defaults] $params]
    set isl [island_draw [dict get $p island]]
    set rects [dict get $isl rects]
    set stubs [dict get $isl stubs]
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

# ----------------------------------------------------------------------
# row: blocks side by side (x offsets given or packed), all with the same
# finger width, and their metal2 tracks: one horizontal track per net above
# (top) or below (bottom) the blocks, the gate buses at the gate-pad height.
# Each stub is carried on met1 to its net's track and joined with a via1.
# Returns shape with ends {net y x0 x1}: every metal2 run a trunk must reach.
# ----------------------------------------------------------------------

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
    set wells {}
    set marks {}
    foreach b $blocks {
        lappend marks {*}[dict get $b marks]
        lappend rects {*}[dict get $b rects]
        lappend stubs {*}[dict get $b stubs]
        lappend pads {*}[dict get $b pads]
        lappend sidepads {*}[dict get $b sidepads]
        set core [union_box $core [dict get $b box]]
    }
    lassign $core cx0 cy0 cx1 cy1
    # track heights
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
    # gate buses: one per (net, side), at the pad height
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
    # rings tapped by side pads on the gate bus of the same net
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
    set ends {}
    dict for {key v} $buses {
        lassign $v y bx0 bx1
        set bx0 [expr {$bx0 - $v1/2 - [rule via1_m2]}]
        set bx1 [expr {$bx1 + $v1/2 + [rule via1_m2]}]
        lappend rects [rect m2 $bx0 [expr {$y - $tw/2}] $bx1 [expr {$y + $tw/2}]]
        lappend ends [dict create net [lindex $key 0] y $y x0 $bx0 x1 $bx1]
    }
    # stubs to tracks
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
            # ring corner: mcon on the ring's li corner square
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
    dict for {net y} $ty {
        if {![dict exists $span $net]} {
            # a track that no stub of this row reaches: drop it
            continue
        }
        lassign [dict get $span $net] a b
        set x0 [expr {$a - $v1/2 - $vm}]
        set x1 [expr {$b + $v1/2 + $vm}]
        lappend rects [rect m2 $x0 [expr {$y - $tw/2}] $x1 [expr {$y + $tw/2}]]
        lappend ends [dict create net $net y $y x0 $x0 x1 $x1]
    }
    # extent: core plus tracks
    set top [expr {$ntop ? $cy1 + $tg + $ntop * $tp - ($tp - $tw) : $cy1}]
    set bot [expr {$nbot ? $cy0 - $tg - $nbot * $tp + ($tp - $tw) : $cy0}]
    set box [list $cx0 [ongrid $bot] $cx1 [ongrid $top]]
    return [dict create rects $rects ends $ends core $core box $box marks $marks]
}

# stack_rows: rows (row_draw shapes, first at the bottom) stacked upwards, a row gap
# between their extents and a well spacing between their cores (wells and rings of
# neighbouring rows may be on different nets). Returns rects ends box marks corebot coretop.
proc ::sgm::lay::stack_rows {rowshapes} {
    set rects {}
    set marks {}
    set ends {}
    set box ""
    set cores ""
    set prevtop ""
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
        lappend marks {*}[dict get $rs marks]
        lappend rects {*}[dict get $rs rects]
        lappend ends {*}[dict get $rs ends]
        set box [union_box $box [dict get $rs box]]
        set cores [union_box $cores [dict get $rs core]]
        set prevtop [lindex [dict get $rs box] 3]
        set prevcore [lindex [dict get $rs core] 3]
    }
    return [dict create rects $rects ends $ends box $box marks $marks \
        corebot [lindex $cores 1] coretop [lindex $cores 3]]
}

# ----------------------------------------------------------------------
# Common-centroid bulk-driven pair.
# Devices a and b (dicts from mos_of): same type, w, l; gate and source shared.
# Each device's fingers are split into two segments placed as a 2x2 cross:
#      top row:     A1  B1
#      bottom row:  B2  A2
# Each segment is its own island with a dummy at each end, inside its own
# n-well (the well is the device's bulk, i.e. the input), closed by an n+
# ring (the well tap, on the input net) and then a p+ ring on subnet.
# Tracks: drains above each row, source and the two well nets below; the gate
# bus (on subnet, e.g. VSS) runs at the gate pads and takes the p+ rings.
# Returns shape with ends (track runs for the trunks) and box.
# ----------------------------------------------------------------------

proc ::sgm::lay::ccpair_defaults {} {
    return [dict create a {} b {} aname A bname B subnet VSS]
}

proc ::sgm::lay::_segment {dev name fingers subnet} {
    set d [dict get $dev d]
    set s [dict get $dev s]
    set g [dict get $dev g]
    set units {}
    set left $fingers
    while {$left >= 2} {lappend units [list $name $d $s 2]; incr left -2}
    if {$left} {lappend units [list $name $d $s 1]}
    set isl [lindex [plan_fingers $units [dict create $name $g]] 0]
    dict set isl w [dict get $dev w]
    dict set isl l [dict get $dev l]
    dict set isl type [dict get $dev type]
    dict set isl gateside [dict create $g top]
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
    foreach key {s g w l type} {
        if {[dict get $a $key] ne [dict get $b $key]} {error "ccpair: the two devices differ in $key"}
    }
    if {[dict get $a g] ne $sub} {
        # the gate bus also ties the p+ rings; a gate on another net needs its own track
        error "ccpair: gate [dict get $a g] is not the substrate net $sub"
    }
    # fingers per segment: two segments per device (one if m = 1)
    set segs {}
    foreach dev [list $a $b] name [list [dict get $p aname] [dict get $p bname]] {
        set m [dict get $dev m]
        set n1 [expr {($m + 1) / 2}]
        set n2 [expr {$m - $n1}]
        lappend segs [list $name $dev $n1 $n2]
    }
    lassign [lindex $segs 0] an ad a1 a2
    lassign [lindex $segs 1] bn bd b1 b2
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
                # wells of different nets: nwell spacing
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
    # stack the rows (bottom row of the cross first)
    set rowshapes [lreverse $rowshapes]
    # (the n-wells of the two rows belong to different inputs: stack_rows keeps them apart)
    set st [stack_rows $rowshapes]
    return [dict create rects [dict get $st rects] ends [dict get $st ends] box [dict get $st box] \
        marks [dict get $st marks] corebot [dict get $st corebot] coretop [dict get $st coretop]]
}

# ----------------------------------------------------------------------
# Rows of fingers of several devices that share a source and a bulk
# (current sources, mirrors), interdigitated, in rows of blocks with a
# plain guard ring each.  devs: list of {name dev} (dev from mos_of).
# kind nwell (pfets, n+ ring on ringnet in an n-well) or pwell (nfets, p+ ring).
# nrows: rows to fold the fingers into.  top/bottom: track nets per row
# (default: drains above, source below).
# ----------------------------------------------------------------------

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
    set byname [dict create {*}$devs]
    set units {}
    foreach name [spread_units $spread] {
        set dev [dict get $byname $name]
        lappend units [list $name [dict get $dev d] [dict get $dev s] 2]
    }
    # odd fingers: singles at the ends of the order, alternating
    set i 0
    foreach name $singles {
        set dev [dict get $byname $name]
        set u [list $name [dict get $dev d] [dict get $dev s] 1]
        if {$i % 2} {set units [linsert $units 0 $u]} else {lappend units $u}
        incr i
    }
    # fold into rows of about equal finger count, breaking only between units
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
    set src [dict get $first s]
    set top [dict get $p top]
    set bottom [dict get $p bottom]
    if {![llength $top]} {set top $drains}
    if {![llength $bottom]} {set bottom [list $src]}
    set gateside [dict get $p gateside]
    foreach g $gates {
        if {![dict exists $gateside $g]} {dict set gateside $g top}
    }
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
        # a row's ring net must have a track below (corner stubs)
        set bot $bottom
        if {[dict get $p ringnet] ni $bot} {lappend bot [dict get $p ringnet]}
        lappend rowshapes [row_draw [dict create blocks $blocks top $top bottom $bot]]
    }
    set st [stack_rows $rowshapes]
    set box [dict get $st box]
    set marks [dict get $st marks]
    lappend marks [list "[join [dict keys $byname] /] ([dict get $p kind], [dict get $p ringnet] ring)" $box]
    return [dict create rects [dict get $st rects] ends [dict get $st ends] box $box rows [llength $rowshapes] \
        marks $marks corebot [dict get $st corebot] coretop [dict get $st coretop]]
}

# ----------------------------------------------------------------------
# MIM capacitor sky130_fd_pr__cap_mim_m3_1 with both plates brought out.
# capm w x l with its lower-left corner at "at", on a metal3 bottom plate
# (mim_m3_sur around), mimcc inset by mim_cc_in, metal4 top plate over it.
#   bottom: metal2 tracks (list of y) of the bottom plate's net that run under
#           the plate and past its right edge: each one inside the plate's
#           height gets a metal3 tab out to a via2 just right of the plate.
#   top:    {x y0 y1}: a metal4 tab from the top plate, right to x, where a
#           via3 / metal3 island / via2 stack lands on metal2 (a trunk's via1
#           below it makes a stacked via); its height is chosen in y0..y1
#           clear of the bottom-plate tabs.
# Returns rects, box (metal3 plate), capm, m4, taps (bottom y's used),
# top (the y of the top-plate stack), marks.
# ----------------------------------------------------------------------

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
    set rects {}
    set plate [list [expr {$x0 - $s}] [expr {$y0 - $s}] [expr {$x1 + $s}] [expr {$y1 + $s}]]
    lappend rects [rect m3 {*}$plate]
    lappend rects [rect mimcap $x0 $y0 $x1 $y1]
    lappend rects [rect mimcc [expr {$x0 + $ci}] [expr {$y0 + $ci}] [expr {$x1 - $ci}] [expr {$y1 - $ci}]]
    set m4 [list [expr {$x0 + $ci - $o}] [expr {$y0 + $ci - $o}] [expr {$x1 - $ci + $o}] [expr {$y1 - $ci + $o}]]
    lappend rects [rect m4 {*}$m4]
    lassign $plate bx0 by0 bx1 by1
    # bottom plate: metal3 tabs to via2 on the tracks, right of the plate
    set xv [ongrid [expr {max($bx1, $x1 + [rule mim_via2_sp]) + [rule via2]}]]
    set h [expr {[rule via2]/2 + [rule via2_m3]}]
    set taps {}
    foreach y [dict get $p bottom] {
        if {$y - $h < $by0 || $y + $h > $by1} continue
        lappend rects {*}[via2_at $xv $y]
        lappend rects [rect m3 $bx0 [expr {$y - $h}] [expr {$xv + $h}] [expr {$y + $h}]]
        lappend taps $y
    }
    # top plate: metal4 tab to a stacked via3/via2 over metal2
    set yt ""
    if {[llength [dict get $p top]]} {
        lassign [dict get $p top] xt ty0 ty1
        lassign $m4 m4x0 m4y0 m4x1 m4y1
        set h3 [expr {[rule via3]/2 + [rule via2_m3]}]
        set h4 [expr {[rule via3]/2 + [rule via3_m4]}]
        # the metal3 island: a square of at least the metal3 minimum area
        set hi [expr {max($h3, ([rule m3_min_side] + 1) / 2)}]
        set clear [expr {$hi + $h + [rule m3_sp]}]
        set lo [expr {max($m4y0 + $h4, $ty0 + $hi)}]
        for {set y [expr {min($m4y1 - $h4, $ty1 - $hi)}]} {$y >= $lo} {incr y -[rule grid]} {
            set ok 1
            foreach t $taps {if {abs($t - $y) < $clear} {set ok 0}}
            if {$ok} {set yt [ongrid $y]; break}
        }
        if {$yt eq ""} {error "mim: no room for the top-plate tab beside the bottom-plate tabs"}
        if {$xt - $hi - $x1 < [rule mim_m3_other_sp]} {error "mim: top-plate via stack too near the capacitor"}
        lappend rects {*}[via2_at $xt $yt]
        lappend rects {*}[via3_at $xt $yt]
        lappend rects [rect m3 [expr {$xt - $hi}] [expr {$yt - $hi}] [expr {$xt + $hi}] [expr {$yt + $hi}]]
        lappend rects [rect m4 [expr {max($m4x0, $m4x1 - [rule mim_tab_in])}] [expr {$yt - $h4}] [expr {$xt + $h4}] [expr {$yt + $h4}]]
    }
    return [dict create rects $rects box $plate capm [list $x0 $y0 $x1 $y1] m4 $m4 taps $taps top $yt \
        marks [list [list "MIM [expr {$w/1000.0}] x [expr {$l/1000.0}]" [list $x0 $y0 $x1 $y1]]]]
}

# Via stacks, drawn as the kit's via*_draw: a via area and its metal.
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

# ----------------------------------------------------------------------
# Trunks: one vertical metal1 line per net at x, joining every metal2 end of
# that net (ends extended horizontally to the trunk, via1 at the crossing).
# trunks: dict net -> x.  ends: list of end dicts.  Returns rects and pins
# {net m1 box} (the trunk, for labels).
# ----------------------------------------------------------------------

proc ::sgm::lay::trunk_draw {trunks ends} {
    set rects {}
    set pins {}
    set tw [rule trunk_w]
    set trk [rule track_w]
    set v1 [rule via1]
    set ys [dict create]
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
    dict for {net list} $ys {
        set x [dict get $trunks $net]
        set y0 [expr {[tcl::mathfunc::min {*}$list] - $trk/2}]
        set y1 [expr {[tcl::mathfunc::max {*}$list] + $trk/2}]
        lappend rects [rect m1 [expr {$x - $tw/2}] $y0 [expr {$x + $tw/2}] $y1]
        lappend pins [list $net m1 [list [expr {$x - $tw/2}] $y0 [expr {$x + $tw/2}] $y1]]
    }
    return [dict create rects $rects pins $pins]
}
