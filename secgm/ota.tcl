# secgm OTA analysis

namespace eval ::secgm::ota {
    namespace export devices read_topology mim solve shaping smallsignal model figures response crossing crossings loads slew corner budget \
        analysis needs analyse analysis_report row binds
    variable pi [expr {acos(-1)}]

    # The two-stage Miller OTA with a bulk-driven pair
    # Nodes are drain, gate, source and bulk, the capacitor's two plates, top first, or the
    # resistor's two ends and its body. The nulling resistor XRZ between N1 and the Miller
    # capacitor's top plate NZ moves the Miller zero out of the right half-plane; a cell
    # without it (optional, as the first cuts were drawn) has NZ joined to N1.
    variable topology {
        XMB  {nodes {IBIAS IBIAS VDD VDD} type p role {bias diode}}
        XMT  {nodes {TAIL IBIAS VDD VDD} type p role tail}
        XMP1 {nodes {N0 VSS TAIL INN} type p role {pair, INN}}
        XMP2 {nodes {N1 VSS TAIL INP} type p role {pair, INP}}
        XMN1 {nodes {N0 N0 VSS VSS} type n role {mirror diode}}
        XMN2 {nodes {N1 N0 VSS VSS} type n role mirror}
        XMN3 {nodes {OUT N1 VSS VSS} type n role {second stage}}
        XMP3 {nodes {OUT IBIAS VDD VDD} type p role {second-stage load}}
        XRZ  {nodes {N1 NZ VSS} type r role {nulling resistor} optional {NZ N1}}
        XCC  {nodes {NZ OUT} type c role {Miller capacitor}}
    }
    variable ports {INP INN OUT IBIAS VDD VSS}
    variable models {
        sky130_fd_pr__pfet_01v8     {type p device pfet_01v8}
        sky130_fd_pr__nfet_01v8     {type n device nfet_01v8}
        sky130_fd_pr__nfet_01v8_lvt {type n device nfet_01v8_lvt}
        sky130_fd_pr__cap_mim_m3_1  {type c device cap_mim_m3_1}
        sky130_fd_pr__res_xhigh_po_0p35 {type r device res_xhigh_po_0p35 w 0.35}
    }

    # Frequencies of the open-loop and loop sweeps (Hz)
    variable sweep {fmin 1.0 fmax 1e10 per_decade 50}

    # The integrators the OTAs serve
    # loads maps each load of the analysis to the design's key, which is also the name of
    # the bench's parameter.
    variable integrators {
        ota1 {cell sgm_ota1 index 1 ac ota1_ac int ota1_int
            loads {cs cs1 cf cf1 cpin cpin cpout cpout cl_phi1 cl_phi1}}
        ota2 {cell sgm_ota2 index 2 ac ota2_ac int ota2_int
            loads {cs cs2 cf cf2 cpin cpin2 cpout cpout2 cl_phi1 cl2_phi1}}
    }
}
package provide secgm::ota 0.1
foreach module {check spice char lut eqn measure} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Read the cell's devices and check them against the topology
# Returns a dict of device name (upper case) to model, device, type, role, w, l and m.
proc ::secgm::ota::devices {path {cell sgm_ota1}} {
    variable topology
    variable ports
    return [read_topology $path $cell $ports $topology {XMP1 XMP2} {SECGM OTA TOPOLOGY} "the two-stage analysis"]
}

# Read a cell against a topology
# TOPOLOGY maps each device to its nodes, type and role. The devices named in JUNCTIONS may
# also give as, ad, ps and pd; the rest give w, l and m only, and a resistor l and m (its
# model fixes w). A device with optional {FROM TO} may be left out, and then every node
# FROM of the others reads TO. CODE is the error code and WHAT names the analysis in a
# refusal. Returns a dict of device name (upper case) to model, device, type, role, w, l
# and m.
proc ::secgm::ota::read_topology {path cell ports topology junctions code what} {
    variable models
    set sch [::secgm::spice::subckt $path $cell]
    set got [lmap p [dict get $sch ports] {string toupper $p}]
    if {$got ne $ports} {
        return -code error -errorcode $code "$path: $cell has ports [join $got], not [join $ports]"
    }
    set found [dict create]
    dict for {name d} [dict get $sch devices] {
        dict set found [string toupper $name] $d
    }
    set out [dict create]
    set joined {}
    dict for {name want} $topology {
        if {[dict exists $want optional] && ![dict exists $found $name]} {
            lappend joined {*}[dict get $want optional]
        }
    }
    dict for {name want} $topology {
        if {[dict exists $want optional] && ![dict exists $found $name]} continue
        if {![dict exists $found $name]} {
            return -code error -errorcode $code "$path: $cell has no device $name ([dict get $want role])"
        }
        dict set want nodes [string map $joined [dict get $want nodes]]
        set d [dict get $found $name]
        set nodes [lmap n [dict get $d nodes] {string toupper $n}]
        if {$nodes ne [dict get $want nodes]} {
            return -code error -errorcode $code "$path: $name ([dict get $want role]) joins [join $nodes], not [join [dict get $want nodes]]"
        }
        set model [string tolower [dict get $d model]]
        if {![dict exists $models $model] || [dict get $models $model type] ne [dict get $want type]} {
            return -code error -errorcode $code "$path: $name ([dict get $want role]) is a $model, which $what does not take there"
        }
        set params [dict get $d params]
        set allowed [expr {$name in $junctions ? {w l m as ad ps pd} : ([dict get $want type] eq "r" ? {l m} : {w l m})}]
        foreach key [dict keys $params] {
            if {$key ni $allowed} {
                return -code error -errorcode $code "$path: $name gives $key, which $what does not take into account ([join [lrange $allowed 0 end-1] {, }] and [lindex $allowed end] only)"
            }
        }
        set entry [dict create model $model device [dict get $models $model device] type [dict get $want type] role [dict get $want role]]
        if {[dict exists $models $model w]} {dict set entry w [dict get $models $model w]}
        foreach key [expr {[dict exists $entry w] ? {l m} : {w l m}}] {
            if {[dict exists $params $key]} {
                dict set entry $key [::secgm::spice::value [dict get $params $key]]
            } elseif {$key eq "m"} {
                dict set entry m 1
            } else {
                return -code error -errorcode $code "$path: $name gives no $key"
            }
        }
        dict set out $name $entry
        dict unset found $name
    }
    if {[dict size $found]} {
        return -code error -errorcode $code "$path: $cell holds [join [dict keys $found] {, }], which $what does not know"
    }
    return $out
}

# Give a MIM capacitor's value at a corner (F)
# The kit's model is ca (w + dw) (l + dw) with ca and dw from the corner's capacitor
# parameter file, where corner_factor is 1.
proc ::secgm::ota::mim {lib corner w l m} {
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set path [file join [file dirname $lib] continuous parameters_cap_$cap.spice]
    if {![file isfile $path]} {
        return -code error -errorcode {SECGM OTA MODEL} "no capacitor parameters $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    foreach name {ca dw} {
        set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp -line "^\\.param sw_cap_mim_$name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> base step]} {
            return -code error -errorcode {SECGM OTA MODEL} "$path: can't read sw_cap_mim_$name"
        }
        set $name [expr {$base + $step}]
    }
    return [expr {$ca * ($w + $dw * 1e6) * ($l + $dw * 1e6) * $m}]
}

# Look up one device at an operating point
# Returns the lookup's quantities with id (A) for all its fingers.
proc ::secgm::ota::at {ctx dev vgs vds vsb} {
    set q [::secgm::lut::lookup -dir [dict get $ctx dir] -device [dict get $dev device] \
        -corner [dict get $ctx process] -temp [dict get $ctx temp] -w [format %g [dict get $dev w]] \
        -l [format %g [dict get $dev l]] -vgs $vgs -vds $vds -vsb $vsb]
    dict set q id [expr {[dict get $q id_w] * [dict get $dev w] * [dict get $dev m]}]
    return $q
}

# Give the VSB and VDS ranges of a device's tables
proc ::secgm::ota::grid {ctx dev} {
    lassign [::secgm::lut::folder [dict get $ctx dir] sky130A [dict get $ctx process] [dict get $ctx temp] \
        [dict get $dev device]] folder ls files
    set h [::secgm::lut::header [lindex $files 0]]
    set vsb [dict get $h vsb]
    set vds [dict get $h vds]
    return [dict create vsb_min [lindex $vsb 0] vsb_max [lindex $vsb end] vds_min [lindex $vds 0] vds_max [lindex $vds end]]
}

# Give a device's current, 0 where the table has none
proc ::secgm::ota::current {ctx dev vgs vds vsb} {
    if {[catch {at $ctx $dev $vgs $vds $vsb} q options]} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {SECGM LUT VALUE}} {return 0.0}
        return -options $options $q
    }
    return [dict get $q id]
}

# Find by bisection where a rising function of x crosses 0
# FN is a command prefix that takes x. Both ends must bracket the crossing.
proc ::secgm::ota::bisect {what fn lo hi {tol 1e-7}} {
    set flo [{*}$fn $lo]
    set fhi [{*}$fn $hi]
    if {$flo > 0 || $fhi < 0} {
        return -code error -errorcode {SECGM OTA SOLVE} "$what has no solution between [format %.4g $lo] and [format %.4g $hi] V"
    }
    while {$hi - $lo > $tol} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$fn $mid] < 0} {set lo $mid} else {set hi $mid}
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Current error of a device at VGS, for a diode (VDS = VGS) when VDS is empty
proc ::secgm::ota::miss {ctx dev target vds vsb vgs} {
    set d [expr {$vds eq "" ? $vgs : $vds}]
    return [expr {[current $ctx $dev $vgs $d $vsb] - $target}]
}

# Pair balance at a TAIL voltage
# XMP2's current, from its bulk at VCMI, against the current that the mirror can take
# when XMN1 carries the rest of the tail's. It rises with V(TAIL).
proc ::secgm::ota::balance {ctx devs vsgb vn1 vt} {
    set vdd [dict get $ctx vdd]
    set it [current $ctx [dict get $devs XMT] $vsgb [expr {$vdd - $vt}] 0]
    set i2 [current $ctx [dict get $devs XMP2] $vt [expr {$vt - $vn1}] [expr {[dict get $ctx vcmi] - $vt}]]
    set i1 [expr {$it - $i2}]
    if {$i1 <= 0} {return 1.0}
    set vn0 [bisect "XMN1 at [format %.4g $i1] A" [list ::secgm::ota::miss $ctx [dict get $devs XMN1] $i1 {} 0] 0.01 [dict get $ctx vdd]]
    return [expr {$i2 - [current $ctx [dict get $devs XMN2] $vn0 $vn1 0]}]
}

# Pair balance at a TAIL voltage with the pair's forward bias FB held
# As balance, with XMP2's well FB below V(TAIL) wherever the source sits.
proc ::secgm::ota::balance_fb {ctx devs vsgb vn1 fb vt} {
    dict set ctx vcmi [expr {$vt - $fb}]
    return [balance $ctx $devs $vsgb $vn1 $vt]
}

# Solve the bias diode and the second stage with OUT at VCM
# The bias diode's VSG follows from IBIAS, XMP3's current from that VSG, and V(N1) from
# XMN3 at that current. Returns vsgb, i3 and vn1.
proc ::secgm::ota::stage2_bias {ctx devs} {
    set vdd [dict get $ctx vdd]
    set vcm [dict get $ctx vcm]
    set vsgb [bisect "XMB at IBIAS" [list ::secgm::ota::miss $ctx [dict get $devs XMB] [dict get $ctx ibias] {} 0] 0.01 $vdd]
    set i3 [current $ctx [dict get $devs XMP3] $vsgb [expr {$vdd - $vcm}] 0]
    if {$i3 <= 0} {
        return -code error -errorcode {SECGM OTA SOLVE} "XMP3 carries no current at VSG [format %.4g $vsgb] V"
    }
    set vn1 [bisect "XMN3 at [format %.4g $i3] A" [list ::secgm::ota::miss $ctx [dict get $devs XMN3] $i3 $vcm 0] 0.0 $vdd]
    return [list $vsgb $i3 $vn1]
}

# Find the VCMI that gives the pair a static forward bias FB (V)
# The bias diode and the second stage set V(N1) as in solve, and V(TAIL) is then sought
# where XMP2, with its well FB below its source, balances the mirror. Returns VCMI.
proc ::secgm::ota::vcmi_for {ctx devs fb} {
    set vdd [dict get $ctx vdd]
    lassign [stage2_bias $ctx $devs] vsgb i3 vn1
    set pair [grid $ctx [dict get $devs XMP2]]
    set tail [grid $ctx [dict get $devs XMT]]
    if {-$fb < [dict get $pair vsb_min] || -$fb > [dict get $pair vsb_max]} {
        return -code error -errorcode {SECGM OTA SOLVE} "a forward bias of [format %g $fb] V is off the tables' VSB grid"
    }
    set lo [expr {max($vn1 + [dict get $pair vds_min], $vdd - [dict get $tail vds_max])}]
    set hi [expr {$vdd - [dict get $tail vds_min]}]
    set vt [bisect "V(TAIL) at a forward bias of [format %g $fb] V" [list ::secgm::ota::balance_fb $ctx $devs $vsgb $vn1 $fb] $lo $hi]
    return [expr {$vt - $fb}]
}

# Solve the operating point with OUT held at VCM and INP at VCMI
# The bias diode sets VSG of the tail and of XMP3, XMP3's current sets V(N1) through XMN3,
# and the pair's source V(TAIL) balances the pair's two halves against the mirror. INN
# then sits where XMP1 carries the rest of the tail's current, as the benches' servo
# leaves it. Returns node voltages and each device's vgs, vds, vsb and id, all as
# magnitudes in the device's own sense (vsb < 0 is forward bias).
proc ::secgm::ota::solve {ctx devs} {
    set vdd [dict get $ctx vdd]
    set vcm [dict get $ctx vcm]
    set vcmi [dict get $ctx vcmi]
    set ibias [dict get $ctx ibias]

    # Bias diode and second stage
    lassign [stage2_bias $ctx $devs] vsgb i3 vn1

    # Pair source
    # V(TAIL) is sought where the tables hold both the pair and the tail.
    set pair [grid $ctx [dict get $devs XMP2]]
    set tail [grid $ctx [dict get $devs XMT]]
    set lo [expr {max($vn1 + [dict get $pair vds_min], $vcmi - [dict get $pair vsb_max], $vdd - [dict get $tail vds_max])}]
    set hi [expr {min($vdd - [dict get $tail vds_min], $vcmi - [dict get $pair vsb_min])}]
    set vt [bisect "V(TAIL)" [list ::secgm::ota::balance $ctx $devs $vsgb $vn1] $lo $hi]
    set it [current $ctx [dict get $devs XMT] $vsgb [expr {$vdd - $vt}] 0]
    set i2 [current $ctx [dict get $devs XMP2] $vt [expr {$vt - $vn1}] [expr {$vcmi - $vt}]]
    set i1 [expr {$it - $i2}]
    set vn0 [bisect "XMN1 at [format %.4g $i1] A" [list ::secgm::ota::miss $ctx [dict get $devs XMN1] $i1 {} 0] 0.01 [dict get $ctx vdd]]

    # INN, from XMP1's current
    # A higher well is a higher threshold, so the current falls as vsb rises. The well is
    # sought within 0.1 V of XMP2's, because the benches' servo only trims the balance.
    if {$vt - $vn0 < [dict get $pair vds_min]} {
        return -code error -errorcode {SECGM OTA SOLVE} "XMP1 has [format %.3g [expr {$vt - $vn0}]] V across it: the pair is out of saturation"
    }
    set fn [list apply {{ctx dev i1 vt vn0 vsb} {
        expr {$i1 - [::secgm::ota::current $ctx $dev $vt [expr {$vt - $vn0}] $vsb]}
    }} $ctx [dict get $devs XMP1] $i1 $vt $vn0]
    set vsb2 [expr {$vcmi - $vt}]
    set vsb1 [bisect "XMP1's well within 0.1 V of XMP2's" $fn [expr {max($vsb2 - 0.1, [dict get $pair vsb_min])}] \
        [expr {min($vsb2 + 0.1, [dict get $pair vsb_max])}]]

    set ops [dict create \
        XMB  [list vgs $vsgb vds $vsgb vsb 0.0] \
        XMT  [list vgs $vsgb vds [expr {$vdd - $vt}] vsb 0.0] \
        XMP1 [list vgs $vt vds [expr {$vt - $vn0}] vsb $vsb1] \
        XMP2 [list vgs $vt vds [expr {$vt - $vn1}] vsb [expr {$vcmi - $vt}]] \
        XMN1 [list vgs $vn0 vds $vn0 vsb 0.0] \
        XMN2 [list vgs $vn0 vds $vn1 vsb 0.0] \
        XMN3 [list vgs $vn1 vds $vcm vsb 0.0] \
        XMP3 [list vgs $vsgb vds [expr {$vdd - $vcm}] vsb 0.0]]
    set nodes [dict create TAIL $vt N0 $vn0 N1 $vn1 INN [expr {$vt + $vsb1}] INP $vcmi OUT $vcm \
        IBIAS [expr {$vdd - $vsgb}]]
    return [dict create ops $ops nodes $nodes currents [dict create ibias $ibias tail $it pair1 $i1 pair2 $i2 stage2 $i3]]
}

# Give each transistor's small-signal figures at its operating point
# Returns per device id, gm, gmb, gds (A, S) and cgg (F), with vgs, vds and vsb.
proc ::secgm::ota::smallsignal {ctx devs op} {
    variable pi
    set out [dict create]
    dict for {name o} [dict get $op ops] {
        set q [at $ctx [dict get $devs $name] [dict get $o vgs] [dict get $o vds] [dict get $o vsb]]
        set id [dict get $q id]
        set gm [expr {[dict get $q gm_id] * $id}]
        dict set out $name [dict merge $o [dict create id $id gm $gm gmb [expr {[dict get $q gmb_id] * $id}] \
            gds [expr {[dict get $q gds_id] * $id}] cgg [expr {$gm / (2 * $pi * [dict get $q ft])}]]]
    }
    return $out
}

# Complex arithmetic on {re im} pairs
# The equation layer's own procedures are used, with a difference added.
interp alias {} ::secgm::ota::cadd {} ::secgm::eqn::cadd
interp alias {} ::secgm::ota::cmul {} ::secgm::eqn::cmul
interp alias {} ::secgm::ota::cdiv {} ::secgm::eqn::cdiv
proc ::secgm::ota::csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}

# Give the small-signal model's parameters
# Gm is the pair's bulk transconductance, the mean of both halves. N1 carries XMN3's gate,
# and OUT the load. The mirror adds a pole-zero pair at gm/C of N0 and twice that. PAR
# holds the capacitances that the tables lack (F), from ngspice's operating point: inn,
# the input pair's on INN, which the loop figures add to INN's load, and n0 and n1, the
# drain capacitances on N0 and N1; and rz, the nulling resistor at the corner (ohm, 0 for
# a cell without one).
proc ::secgm::ota::model {ss cc {par {}}} {
    set par [dict merge {inn 0.0 n0 0.0 n1 0.0 ff 0.0 rz 0.0} $par]
    set gm1 [expr {0.5 * ([dict get $ss XMP1 gmb] + [dict get $ss XMP2 gmb])}]
    return [dict create gm1 $gm1 cin [dict get $par inn] cff [dict get $par ff] \
        g1 [expr {[dict get $ss XMP2 gds] + [dict get $ss XMN2 gds]}] \
        c1 [expr {[dict get $ss XMN3 cgg] + [dict get $par n1]}] \
        gm2 [dict get $ss XMN3 gm] \
        g2 [expr {[dict get $ss XMN3 gds] + [dict get $ss XMP3 gds]}] \
        cc $cc rz [dict get $par rz] \
        wm [expr {[dict get $ss XMN1 gm] / ([dict get $ss XMN1 cgg] + [dict get $ss XMN2 cgg] + [dict get $par n0])}]]
}

# Give the open-loop gain from INP to OUT at F (Hz) with C2 (F) on OUT, as {re im}
# Two nodes, N1 and OUT, joined by Cc in series with Rz (0 when the model gives none), with
# the mirror's pole-zero pair in front. The input also feeds N1 forward through cff (the
# pair's drain junction), which the first stage's current takes away from. The sign is
# taken so that the gain at DC is positive. M is a model from secgm::ota::model, every key
# given but rz.
proc ::secgm::ota::response {m c2 f} {
    variable pi
    set rz 0.0
    dict with m {}
    set s [list 0.0 [expr {2 * $pi * $f}]]
    set mirror [cdiv [cadd {1.0 0.0} [cmul $s [list [expr {0.5 / $wm}] 0.0]]] [cadd {1.0 0.0} [cmul $s [list [expr {1.0 / $wm}] 0.0]]]]
    # Cc in series with the nulling resistor Rz: yc = s Cc / (1 + s Cc Rz)
    set scc [cmul $s [list $cc 0.0]]
    set yc [cdiv $scc [cadd {1.0 0.0} [cmul $scc [list $rz 0.0]]]]
    set d2 [cadd [list $g2 0.0] [cadd [cmul $s [list $c2 0.0]] $yc]]
    set n2 [csub $yc [list $gm2 0.0]]
    set y11 [csub [cadd [list $g1 0.0] [cadd [cmul $s [list $c1 0.0]] $yc]] [cdiv [cmul $yc $n2] $d2]]
    set v1 [cdiv [csub [cmul [list $gm1 0.0] $mirror] [cmul $s [list $cff 0.0]]] $y11]
    set v2 [cmul $v1 [cdiv $n2 $d2]]
    return [list [expr {-[lindex $v2 0]}] [expr {-[lindex $v2 1]}]]
}

# Find the unity-gain crossing of BETA times the gain with C2 on OUT
proc ::secgm::ota::crossing {m c2 beta} {
    set x [crossings [list ::secgm::ota::response $m $c2] $beta]
    dict set x dc [expr {$beta * [lindex [response $m $c2 0.0] 0]}]
    return $x
}

# Find the 0 dB crossings of BETA times a response
# FN is a command prefix that takes f (Hz) and gives {re im}. The phase is unwrapped from
# the sweep's first point. ugf is the last downward 0 dB crossing and pm the least margin
# over every crossing; with no crossing ugf is 0 and pm -180, as the benches print.
proc ::secgm::ota::crossings {fn beta} {
    variable sweep
    variable pi
    dict with sweep {}
    set n [expr {int(round(log10($fmax / $fmin) * $per_decade))}]
    set last {}
    set count 0
    set ugf 0.0
    set least {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$fmin * 10 ** (double($i) / $per_decade)}]
        lassign [{*}$fn $f] re im
        set mag [expr {$beta * hypot($re, $im)}]
        set ph [expr {atan2($im, $re) * 180 / $pi}]
        if {[llength $last]} {
            lassign $last f0 mag0 ph0
            set step [expr {$ph - $ph0}]
            set ph [expr {$ph0 + $step - 360.0 * round($step / 360.0)}]
            if {($mag0 >= 1) != ($mag >= 1)} {
                incr count
                set fc [refine $fn $beta $f0 $f]
                lassign [{*}$fn $fc] rc ic
                set pc [expr {atan2($ic, $rc) * 180 / $pi - $ph0}]
                set pc [expr {$ph0 + $pc - 360.0 * round($pc / 360.0)}]
                set margin [expr {180.0 + $pc}]
                if {$mag < 1} {set ugf $fc}
                if {$least eq "" || $margin < $least} {set least $margin}
            }
        }
        set last [list $f $mag $ph]
    }
    return [dict create ugf $ugf pm [expr {$count ? $least : -180.0}] crossings $count]
}

# Narrow a crossing between F0 and F1 by bisection on log f
proc ::secgm::ota::refine {fn beta f0 f1} {
    lassign [{*}$fn $f0] re im
    set above [expr {$beta * hypot($re, $im) >= 1}]
    for {set i 0} {$i < 50} {incr i} {
        set f [expr {sqrt($f0 * $f1)}]
        lassign [{*}$fn $f] re im
        if {($beta * hypot($re, $im) >= 1) == $above} {set f0 $f} else {set f1 $f}
    }
    return [expr {sqrt($f0 * $f1)}]
}

# Give the OTA's figures from its small-signal model
# Open loop into the specification's load, and the loop gain in both integrator phases:
# phi1 with Cf and cpin on INN and the next stage's sampling load on OUT, phi2 with Cs
# added on INN. Each loop's load on OUT is the phase's load plus Cf in series with INN's
# capacitance. LOADS holds cload, cs, cf, cpin, cpout and cl_phi1 (F).
proc ::secgm::ota::figures {m loads} {
    variable pi
    dict with loads {}
    dict with m {}
    set cpin [expr {$cpin + $cin}]
    set out [dict create gbw [expr {$gm1 / (2 * $pi * $cc)}] \
        dc_gain [expr {$gm1 / $g1 * $gm2 / $g2}]]
    set phases [dict create ol [list 1.0 $cload] \
        phi1 [list [expr {$cf / ($cf + $cpin)}] [expr {$cl_phi1 + $cpout + $cf * $cpin / ($cf + $cpin)}]] \
        phi2 [list [expr {$cf / ($cf + $cs + $cpin)}] [expr {$cpout + $cf * ($cs + $cpin) / ($cf + $cs + $cpin)}]]]
    dict for {phase bc} $phases {
        lassign $bc beta c2
        set x [crossing $m $c2 $beta]
        dict set out $phase [dict create beta $beta c2 $c2 ugf [dict get $x ugf] pm [dict get $x pm] \
            crossings [dict get $x crossings] \
            p2 [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}]]
    }
    return $out
}

# Give the design's loads of an OTA for the loop figures
# Returns cload, cs, cf, cpin, cpout and cl_phi1 (F) of the integrator that WHICH serves.
proc ::secgm::ota::loads {design {which ota1}} {
    set loads [dict create cload [dict get $design cload]]
    dict for {key name} [integrator $which loads] {
        if {![dict exists $design $name]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design gives no $name for $which"
        }
        dict set loads $key [dict get $design $name]
    }
    return $loads
}

# Give the bench parameters of an OTA's loads, by the design's names
proc ::secgm::ota::params {design {which ota1}} {
    set out [dict create cload [dict get $design cload]]
    dict for {key name} [integrator $which loads] {dict set out $name [dict get $design $name]}
    return $out
}

# Give what the design knows of an OTA's integrator
proc ::secgm::ota::integrator {which {key {}}} {
    variable integrators
    if {![dict exists $integrators $which]} {
        return -code error -errorcode {SECGM OTA USAGE} "no OTA '$which' (OTAs: [join [dict keys $integrators] {, }])"
    }
    if {$key eq ""} {return [dict get $integrators $which]}
    return [dict get $integrators $which $key]
}

# Give the slew rate of an OTA in phi2 (V/s)
# Falling, the pair's tail current charges Cc. Rising, XMP3's current drives Cc and the
# phase's load together, unless it is more than the tail can take through Cc.
proc ::secgm::ota::slew {currents cc c2} {
    set tail [dict get $currents tail]
    set stage2 [dict get $currents stage2]
    return [expr {min($tail / $cc, $stage2 / ($cc + $c2))}]
}

# Give the rms factor by which the first integrator shapes noise at the second's input
# Noise there adds to x1, which the first integrator makes from the input with a gain of
# k1 z^-1 / (1 - z^-1). Referred to the input it is shaped by |1 - z^-1| / k1, whose mean
# square over a white band up to fs / (2 OSR) is (pi / OSR)^2 / (3 k1^2).
proc ::secgm::ota::shaping {design} {
    variable pi
    return [expr {$pi / ([dict get $design osr] * sqrt(3.0) * [dict get $design k1])}]
}

# Analyse the OTA at one corner
# CTX holds the tables' folder (dir), and the design's ibias, vcm and loads. Returns the
# solved operating point, each device's small-signal figures, the model's figures and the
# noise that .noise of the whole OTA gives at ngspice's own operating point.
proc ::secgm::ota::corner {ctx devs corner lib bench cell rundir band} {
    set ctx [dict merge $ctx [dict create process [dict get $corner process] temp [dict get $corner temp] \
        vdd [dict get $corner vdd]]]
    set op [solve $ctx $devs]
    set ss [smallsignal $ctx $devs $op]
    set xcc [dict get $devs XCC]
    set cc [mim $lib $corner [dict get $xcc w] [dict get $xcc l] [dict get $xcc m]]
    set meas [::secgm::measure::run $rundir $corner $lib $bench $cell $devs $band $ctx]
    set m [model $ss $cc [::secgm::measure::parasitics $meas]]
    set fig [figures $m [dict get $ctx loads]]

    # Split the band's noise into white and flicker
    # The white floor's power in the band is taken out, because the folded white term
    # counts it.
    set white [::secgm::measure::floor [dict get $meas white]]
    set sw [dict get $white sw]
    lassign $band f1 f2
    set total [dict get $meas inband total]
    set flicker [expr {$total - $sw * ($f2 - $f1)}]
    if {$flicker < 0} {
        return -code error -errorcode {SECGM OTA NOISE} "the band's noise, [format %.4g $total] V2, is below its white floor's part, [format %.4g [expr {$sw * ($f2 - $f1)}]] V2: the spectrum is not read right"
    }
    set shares [dict create]
    dict for {name v} [dict get $meas inband] {
        if {$name ne "total"} {dict set shares $name [expr {$total > 0 ? $v / $total : 0.0}]}
    }
    return [dict create corner $corner ctx $ctx op $op ss $ss cc $cc model $m figures $fig measured $meas \
        noise [dict create sw $sw f_white [dict get $white f] white_shares [dict get $white shares] \
            band $total flicker $flicker band_shares $shares]]
}

# Give the noise budget and settling of one analysed corner
# S_w and flicker come from .noise of the whole OTA; the white floor folds over the phi2
# loop's noise bandwidth (LOOP_UGF, the predicted one unless given). Noise powers are V2.
proc ::secgm::ota::budget {result design {loop_ugf {}}} {
    set corner [dict get $result corner]
    set fig [dict get $result figures]
    if {$loop_ugf eq ""} {set loop_ugf [dict get $fig phi2 ugf]}
    set noise [dict get $result noise]
    set terms [::secgm::eqn::inband_noise -temp [dict get $corner temp] -cs [dict get $result ctx loads cs] \
        -osr [dict get $design osr] -sw [dict get $noise sw] -beta_gbw $loop_ugf -flicker [dict get $noise flicker]]
    return $terms
}

# Analyse an OTA at the given corners
# O holds which (ota1 or ota2), root, cell, lut, run (a folder for the ngspice runs),
# design (a loaded design), corners (corner dicts of the specification) and vcmi (the
# replica's VCMI per corner). Returns devices, band and each corner's result.
proc ::secgm::ota::analysis {o} {
    set root [dict get $o root]
    set design [dict get $o design]
    set which [expr {[dict exists $o which] ? [dict get $o which] : "ota1"}]
    set lib [::secgm::char::modelfile sky130A]
    set devs [devices [dict get $o cell] [integrator $which cell]]
    set band [list 1.0 [expr {[dict get $design fs] / (2.0 * [dict get $design osr])}]]
    set ctx [dict create dir [dict get $o lut] vcm [dict get $design vcm] ibias [dict get $design ibias] \
        loads [loads $design $which] params [params $design $which]]
    set results [dict create]
    foreach corner [dict get $o corners] {
        set name [dict get $corner name]
        if {![dict exists $o vcmi $name]} {
            return -code error -errorcode {SECGM OTA DESIGN} "no VCMI is given for corner $name"
        }
        dict set ctx vcmi [dict get $o vcmi $name]
        if {[catch {corner $ctx $devs $corner $lib [file join $root benches [integrator $which ac].sp] \
                [dict get $o cell] [file join [dict get $o run] $name] $band} r options]} {
            return -options $options "$name: $r"
        }
        dict set results $name $r
    }
    return [dict create devices $devs band $band results $results]
}

# Format a table row
proc ::secgm::ota::row {args} {
    return "| [join $args { | }] |"
}


# Give the corner where a figure is least (or greatest)
proc ::secgm::ota::binds {values {greatest 0}} {
    set best {}
    dict for {name v} $values {
        if {$best eq "" || ($greatest ? $v > [lindex $best 1] : $v < [lindex $best 1])} {
            set best [list $name $v]
        }
    }
    return $best
}

# Write the analysis report
# NEEDS holds the design-wide needs: qd_db (the ideal loop's SNDR), gain_db (the least DC
# gain from the integrator leak), and the specification's ugf_min (MHz), gain_min (dB) and
# pm_min (deg).
proc ::secgm::ota::analysis_report {analysis design needs} {
    variable pi
    set results [dict get $analysis results]
    set devs [dict get $analysis devices]
    set lines {}

    # Operating points
    lappend lines "## Operating points from the tables" "" \
        [row corner device role fingers "W/L (um)" "ID (uA)" "VGS (V)" "VDS (V)" "VSB (V)" "gm (uS)" "gmb (uS)" "gds (nS)" "cgg (fF)"] \
        [row --- --- --- --- --- --- --- --- --- --- --- --- ---]
    dict for {name r} $results {
        dict for {dev d} [dict get $r ss] {
            set s [dict get $devs $dev]
            lappend lines [row $name $dev [dict get $s role] [format %g [dict get $s m]] \
                "[format %g [dict get $s w]]/[format %g [dict get $s l]]" \
                [format %.4g [expr {[dict get $d id] * 1e6}]] [format %.4f [dict get $d vgs]] \
                [format %.4f [dict get $d vds]] [format %+.4f [dict get $d vsb]] \
                [format %.4g [expr {[dict get $d gm] * 1e6}]] [format %.4g [expr {[dict get $d gmb] * 1e6}]] \
                [format %.4g [expr {[dict get $d gds] * 1e9}]] [format %.4g [expr {[dict get $d cgg] * 1e15}]]]
        }
    }

    # Nodes and bias
    lappend lines "" "## Nodes and bias" "" \
        [row corner "V(TAIL) (V)" "V(N0) (V)" "V(N1) (V)" "VCMI (V)" "forward bias (V)" "tail VDS (V)" "INN - VCMI (mV)" "V(TAIL) ngspice (V)"] \
        [row --- --- --- --- --- --- --- --- ---]
    dict for {name r} $results {
        set n [dict get $r op nodes]
        lappend lines [row $name [format %.4f [dict get $n TAIL]] [format %.4f [dict get $n N0]] [format %.4f [dict get $n N1]] \
            [format %.3f [dict get $n INP]] [format %.4f [expr {[dict get $n TAIL] - [dict get $n INP]}]] \
            [format %.4f [expr {[dict get $r ctx vdd] - [dict get $n TAIL]}]] \
            [format %+.3f [expr {1e3 * ([dict get $n INN] - [dict get $n INP])}]] \
            [format %.4f [dict get $r measured nodes TAIL]]]
    }

    # OTA figures
    lappend lines "" "## OTA figures from the tables" "" \
        [row corner "Cc (fF)" "GBW (MHz)" "UGF 1 pF (MHz)" "PM 1 pF (deg)" "DC gain (dB)" "p2 1 pF (MHz)" \
            "loop UGF phi1 (MHz)" "PM phi1 (deg)" "p2 phi1 (MHz)" "loop UGF phi2 (MHz)" "PM phi2 (deg)" "p2 phi2 (MHz)"] \
        [row --- --- --- --- --- --- --- --- --- --- --- --- ---]
    set gbw [dict create]
    set ugf [dict create]
    set pm [dict create]
    set gain [dict create]
    dict for {name r} $results {
        set f [dict get $r figures]
        dict set gbw $name [dict get $f gbw]
        dict set ugf $name [dict get $f ol ugf]
        dict set pm $name [expr {min([dict get $f phi1 pm], [dict get $f phi2 pm])}]
        dict set gain $name [expr {20 * log10([dict get $f dc_gain])}]
        lappend lines [row $name [format %.1f [expr {[dict get $r cc] * 1e15}]] [format %.3f [expr {[dict get $f gbw] / 1e6}]] \
            [format %.3f [expr {[dict get $f ol ugf] / 1e6}]] [format %.1f [dict get $f ol pm]] \
            [format %.2f [dict get $gain $name]] [format %.2f [expr {[dict get $f ol p2] / 1e6}]] \
            [format %.3f [expr {[dict get $f phi1 ugf] / 1e6}]] [format %.1f [dict get $f phi1 pm]] [format %.2f [expr {[dict get $f phi1 p2] / 1e6}]] \
            [format %.3f [expr {[dict get $f phi2 ugf] / 1e6}]] [format %.1f [dict get $f phi2 pm]] [format %.2f [expr {[dict get $f phi2 p2] / 1e6}]]]
    }

    # Noise
    set fs [dict get $design fs]
    set osr [dict get $design osr]
    set rooms [dict create]
    dict for {name r} $results {
        if {![dict exists $design sndr_goal $name]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design gives no sndr_goal at $name"
        }
        dict set rooms $name [::secgm::eqn::noise_room -fullscale [dict get $design fullscale] -amp_dbfs [dict get $design amp_dbfs] \
            -sndr [dict get $design sndr_goal $name] -margin 0 -qd_db [dict get $needs qd_db]]
    }
    set ps [dict get [lindex [dict values $rooms] 0] signal]
    lassign [dict get $analysis band] f1 f2
    lappend lines "" "## In-band noise referred to the input" "" \
        "S_w and flicker come from .noise of the whole OTA in the [dict get $needs ac] configuration, at ngspice's own operating point." \
        "The white floor is the least input density from [format %g [expr {[lindex $::secgm::measure::white_band 0] / 1e3}]] kHz to [format %g [expr {[lindex $::secgm::measure::white_band 1] / 1e6}]] MHz. It folds over the phi2 loop's noise bandwidth," \
        "pi/2 times its predicted UGF, divided by OSR $osr. Flicker is the [format %g $f1] Hz to [format %g $f2] Hz integral less the white floor's part of it." \
        "kT/C is 2kT/(Cs OSR) with Cs [format %g [expr {[dict get [lindex [dict values $results] 0] ctx loads cs] * 1e12}]] pF at the corner's temperature. The room is the signal at" \
        "[dict get $design amp_dbfs] dBFS of [dict get $design fullscale] V less the corner's SNDR goal, less the ideal loop's [format %.1f [dict get $needs qd_db]] dB of quantization and distortion."
    set factor 1.0
    if {[integrator [dict get $needs which] index] == 2} {
        set factor [shaping $design]
        lappend lines "The second integrator's noise adds to x1, so the first integrator shapes it by |1 - z^-1| / k1 before it reaches the modulator's input," \
            "a factor of [format %.4f $factor] in rms over a white band. The SNDR it allows is of that shaped noise."
    }
    lappend lines "" [row corner "S_w (nV/rtHz)" "at (kHz)" "flicker (uV)" "white folded (uV)" "kT/C (uV)" "total (uV)" "at the input (uV)" "room (uV)" "SNDR allowed (dB)"] \
        [row --- --- --- --- --- --- --- --- --- ---]
    set noise [dict create]
    set shares {}
    dict for {name r} $results {
        set t [budget $r $design]
        set n [dict get $r noise]
        dict set noise $name [expr {sqrt([dict get $t total])}]
        set room [dict get $rooms $name]
        set at [expr {[dict get $noise $name] * $factor}]
        set sndr [expr {10 * log10($ps / ($at ** 2 + [dict get $room qd]))}]
        lappend lines [row $name [format %.1f [expr {sqrt([dict get $n sw]) * 1e9}]] [format %.0f [expr {[dict get $n f_white] / 1e3}]] \
            [format %.1f [expr {sqrt([dict get $t flicker]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t white]) * 1e6}]] \
            [format %.1f [expr {sqrt([dict get $t ktc]) * 1e6}]] [format %.1f [expr {[dict get $noise $name] * 1e6}]] \
            [format %.2f [expr {$at * 1e6}]] [format %.1f [expr {sqrt([dict get $room room]) * 1e6}]] [format %.1f $sndr]]
        dict for {dev share} [dict get $n band_shares] {
            lappend shares [row $name $dev [dict get $devs $dev role] [format %.1f%% [expr {100 * $share}]] \
                [format %.1f%% [expr {100 * [dict get $n white_shares $dev]}]]]
        }
    }
    lappend lines "" "Each device's share of the noise power, in the band and at the white floor:" "" \
        [row corner device role "band share" "white share"] [row --- --- --- --- ---] {*}$shares

    # Settling and gain
    # The largest step comes from the loop's needs. The slew rate is the lesser of the tail
    # current into Cc and, for a rising output, XMP3's current into Cc and phi2's load
    # together (secgm::ota::slew).
    set step [dict get $needs step]
    set bits [::secgm::eqn::bits -sndr [tcl::mathfunc::max {*}[dict values [dict get $design sndr_goal]]]]
    lappend lines "" "## Settling and gain" "" \
        "The largest step is [format %.3f $step] V, settled to 2^-([format %.2f $bits] + 1) of it in T/2 less a [format %g [expr {[dict get $design nonoverlap] * 1e9}]] ns non-overlap." \
        "The least DC gain is the one whose integrator leak costs at most 0.5 dB of in-band quantization noise in the loop's linear model, [format %.1f [dict get $needs gain_db]] dB, or the specification's [format %g [dict get $needs gain_min]] dB where that is more." \
        "The settling need is a GBW, and the specification's is a UGF into 1 pF, so the table gives both." \
        "" [row corner "slew rate (V/us)" "GBW for settling (MHz)" "GBW (MHz)" "UGF 1 pF needed (MHz)" "UGF 1 pF (MHz)" "settling error (V)" "DC gain needed (dB)" "DC gain (dB)"] \
        [row --- --- --- --- --- --- --- --- ---]
    dict for {name r} $results {
        set f [dict get $r figures]
        set currents [dict get $r op currents]
        set sr [slew $currents [dict get $r cc] [dict get $f phi2 c2]]
        set need [::secgm::eqn::gbw_settle -step $step -sr $sr -beta [dict get $f phi2 beta] -phase [expr {0.5 / $fs}] \
            -nonoverlap [dict get $design nonoverlap] -bits $bits]
        set settle [::secgm::eqn::settle -step $step -sr $sr -beta_gbw [dict get $f phi2 ugf] \
            -time [expr {0.5 / $fs - [dict get $design nonoverlap]}]]
        set needed [expr {max([dict get $needs gain_min], [dict get $needs gain_db])}]
        lappend lines [row $name [format %.3f [expr {$sr / 1e6}]] [format %.3f [expr {$need / 1e6}]] \
            [format %.3f [expr {[dict get $f gbw] / 1e6}]] [format %g [dict get $needs ugf_min]] \
            [format %.3f [expr {[dict get $f ol ugf] / 1e6}]] \
            [format %.3g [dict get $settle error_v]] [format %.1f $needed] [format %.2f [dict get $gain $name]]]
    }

    # Input well forward bias on the largest step of Cs's left plate
    # The kick is the step through Cs against Cf and INN's parasitic with OUT held, shaped
    # by the edge and the phi2 loop's time constant.
    set dv [dict get $needs dv]
    lappend lines "" "## Input well forward bias" "" \
        "The largest step of the sampling capacitor's left plate is [format %.3f $dv] V. The kick assumes OUT held while INN recovers with the phi2 loop's time constant, and the peak must stay at 0.3 V or less." \
        "" [row corner "static (V)" "loop tau (ns)" "kick, 2 ns edge (V)" "peak, 2 ns edge (V)" "kick, 200 ns edge (V)" "peak, 200 ns edge (V)"] \
        [row --- --- --- --- --- --- ---]
    dict for {name r} $results {
        set static [expr {[dict get $r op nodes TAIL] - [dict get $r op nodes INP]}]
        set tau [expr {1.0 / (2 * $pi * [dict get $r figures phi2 ugf])}]
        set cells [list $name [format %.4f $static] [format %.1f [expr {$tau * 1e9}]]]
        foreach edge {2e-9 200e-9} {
            set l [dict get $r ctx loads]
            set p [::secgm::eqn::peak_bias -static $static -dv $dv -cs [dict get $l cs] -cf [dict get $l cf] \
                -cin [expr {[dict get $l cpin] + [dict get $r model cin]}] -tau_edge $edge -tau_ota $tau -limit 0.3]
            lappend cells [format %.3f [dict get $p kick]] "[format %.3f [dict get $p peak]][expr {[dict get $p pass] ? "" : " (over 0.3)"}]"
        }
        lappend lines [row {*}$cells]
    }

    # Binding corners
    lassign [binds $ugf] c v
    set b1 [row "UGF into 1 pF" $c [format "%.3f MHz" [expr {$v / 1e6}]]]
    lassign [binds $pm] c v
    set b2 [row "PM, the lesser phase" $c [format "%.1f deg" $v]]
    lassign [binds $gain] c v
    set b3 [row "DC gain" $c [format "%.2f dB" $v]]
    lassign [binds $noise 1] c v
    set b4 [row "in-band noise" $c [format "%.1f uV" [expr {$v * 1e6}]]]
    lappend lines "" "## Binding corners" "" [row figure corner value] [row --- --- ---] $b1 $b2 $b3 $b4
    return $lines
}

# Give the loop's needs of an OTA
# qd_db is the ideal loop's SNDR, and gain_db the least DC gain from the leak of WHICH's
# integrator, which comes from the loop's linear model because one record of the
# behavioural loop scatters by up to 3 dB from gain to gain, more than the 0.5 dB it must
# resolve. ugf_min, gain_min and pm_min are the OTA's rows in the specification LIMITS;
# a row it does not have gives 0. step is the largest output step the OTA settles in phi2,
# and dv the largest step of its sampling capacitor's left plate. For OTA1 these are
# k1 (|u| + 1) FS and FS (1 + |u|); for OTA2, k2 x1 and x1 at x1's peak. OTA2's needs add
# the loop's peaks (V about VCM): x1_peak_v, x2_peak_v, and x2_offset_peak_v with OTA1's
# input junction offset budget added to the input as a steady offset.
proc ::secgm::ota::needs {design limits {which ota1}} {
    set n 16384
    set settle 1024
    set bin [::secgm::spectrum::tone $n [dict get $design osr]]
    set u [::secgm::loop::sine [dict get $design amp_dbfs] $bin $n $settle]
    set coefficients [dict replace [dict get $design loop] g [dict get $design g_drawn]]
    set ideal [::secgm::eqn::sndr $coefficients $u $settle [dict get $design osr] $bin {1 1}]
    set index [integrator $which index]

    # Read the OTA's limits
    set specs [::secgm::spice::specs $limits]
    set out [dict create which $which ac [integrator $which ac] int [integrator $which int]]
    foreach {key part} {ugf_min ugf gain_min gain pm_min pm} {
        set row ${which}_$part
        if {![dict exists $specs $row min]} {
            if {$part eq "gain"} {
                dict set out $key 0
                continue
            }
            return -code error -errorcode {SECGM OTA SPEC} "the specification has no row $row with a min"
        }
        dict set out $key [::secgm::check::number "the specification's $row min" [dict get $specs $row min]]
    }
    dict set out qd_db $ideal
    dict set out gain_db [dict get [::secgm::eqn::gain_from_ntf -design $design -integrator $index] gain_db]

    # Find the steps
    set amp [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set fs [dict get $design fullscale]
    if {$index == 1} {
        dict set out step [::secgm::eqn::step -k1 [dict get $design k1] -u $amp -fullscale $fs]
        dict set out dv [expr {$fs * (1 + $amp)}]
        return $out
    }
    set k12 [expr {[dict get $design k1] * [dict get $design k2] * $fs}]
    set swings [::secgm::loop::swings [::secgm::loop::run $coefficients $u] $settle]
    set x1 [expr {[dict get $swings x1_peak_fs] * [dict get $design k1] * $fs}]
    dict set out x1_peak_v $x1
    dict set out x2_peak_v [expr {[dict get $swings x2_peak_fs] * $k12}]
    dict set out step [expr {[dict get $design k2] * $x1}]
    dict set out dv $x1

    # Add OTA1's junction offset budget to the input
    # The static junction current of OTA1's input acts as a steady input offset, which
    # the loop answers with a shift of x2 (design review R14).
    set offset [expr {[dict get $design ota1 offset_budget] / $fs}]
    set shifted [lmap x $u {expr {$x + $offset}}]
    set swings [::secgm::loop::swings [::secgm::loop::run $coefficients $shifted] $settle]
    dict set out x2_offset_peak_v [expr {[dict get $swings x2_peak_fs] * $k12}]
    dict set out offset_v [dict get $design ota1 offset_budget]
    return $out
}

# Analyse an OTA at every corner and give the report's lines
# O is as for secgm::ota::analysis; LIMITS is the specification.
proc ::secgm::ota::analyse {o limits} {
    set needs [needs [dict get $o design] $limits [expr {[dict exists $o which] ? [dict get $o which] : "ota1"}]]
    set analysis [analysis $o]
    return [analysis_report $analysis [dict get $o design] $needs]
}
