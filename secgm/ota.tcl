# secgm OTA analysis

namespace eval ::secgm::ota {
    namespace export devices mim solve smallsignal figures response crossing crossings deck measure parse analysis rows
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # The two-stage Miller OTA with a bulk-driven pair
    # Nodes are drain, gate, source and bulk, or the capacitor's two plates, top first.
    variable ota1 {
        XMB  {nodes {IBIAS IBIAS VDD VDD} type p role {bias diode}}
        XMT  {nodes {TAIL IBIAS VDD VDD} type p role tail}
        XMP1 {nodes {N0 VSS TAIL INN} type p role {pair, INN}}
        XMP2 {nodes {N1 VSS TAIL INP} type p role {pair, INP}}
        XMN1 {nodes {N0 N0 VSS VSS} type n role {mirror diode}}
        XMN2 {nodes {N1 N0 VSS VSS} type n role mirror}
        XMN3 {nodes {OUT N1 VSS VSS} type n role {second stage}}
        XMP3 {nodes {OUT IBIAS VDD VDD} type p role {second-stage load}}
        XCC  {nodes {N1 OUT} type c role {Miller capacitor}}
    }
    variable ports {INP INN OUT IBIAS VDD VSS}
    variable models {
        sky130_fd_pr__pfet_01v8     {type p device pfet_01v8}
        sky130_fd_pr__nfet_01v8     {type n device nfet_01v8}
        sky130_fd_pr__nfet_01v8_lvt {type n device nfet_01v8_lvt}
        sky130_fd_pr__cap_mim_m3_1  {type c device cap_mim_m3_1}
    }

    # Frequencies of the open-loop and loop sweeps (Hz)
    variable sweep {fmin 1.0 fmax 1e10 per_decade 50}

    # Band in which the white floor of the input noise is sought (Hz)
    # Below it flicker noise still rises. It ends at 1 MHz, under the phi2 loop UGF at every
    # corner, because above the open-loop UGF the input-referred density of the resized
    # cell falls (125.8 nV/rtHz at 10 MHz against 164.4 at 1 MHz at tt): the pair's drain
    # junction feeds INP forward to N1, so the referred gain falls slower than the output
    # noise. That fall is no lower noise in the loop, and a band to 10 MHz read it as the
    # floor.
    variable white_band {1e4 1e6}
}
package provide secgm::ota 0.1
foreach module {check spice char lut eqn} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Read the cell's devices and check them against the topology
# Returns a dict of device name (upper case) to model, device, type, role, w, l and m.
proc ::secgm::ota::devices {path {cell sgm_ota1}} {
    variable ota1
    variable ports
    variable models
    set sch [::secgm::spice::subckt $path $cell]
    set got [lmap p [dict get $sch ports] {string toupper $p}]
    if {$got ne $ports} {
        return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $cell has ports [join $got], not [join $ports]"
    }
    set found [dict create]
    dict for {name d} [dict get $sch devices] {
        dict set found [string toupper $name] $d
    }
    set out [dict create]
    dict for {name want} $ota1 {
        if {![dict exists $found $name]} {
            return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $cell has no device $name ([dict get $want role])"
        }
        set d [dict get $found $name]
        set nodes [lmap n [dict get $d nodes] {string toupper $n}]
        if {$nodes ne [dict get $want nodes]} {
            return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $name ([dict get $want role]) joins [join $nodes], not [join [dict get $want nodes]]"
        }
        set model [string tolower [dict get $d model]]
        if {![dict exists $models $model] || [dict get $models $model type] ne [dict get $want type]} {
            return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $name ([dict get $want role]) is a $model, which the analysis does not take there"
        }
        set params [dict get $d params]
        set allowed [expr {$name in {XMP1 XMP2} ? {w l m as ad ps pd} : {w l m}}]
        foreach key [dict keys $params] {
            if {$key ni $allowed} {
                return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $name gives $key, which the analysis does not take into account ([join [lrange $allowed 0 end-1] {, }] and [lindex $allowed end] only)"
            }
        }
        set entry [dict create model $model device [dict get $models $model device] type [dict get $want type] role [dict get $want role]]
        foreach key {w l m} {
            if {[dict exists $params $key]} {
                dict set entry $key [::secgm::spice::value [dict get $params $key]]
            } elseif {$key eq "m"} {
                dict set entry m 1
            } else {
                return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $name gives no $key"
            }
        }
        dict set out $name $entry
        dict unset found $name
    }
    if {[dict size $found]} {
        return -code error -errorcode {SECGM OTA TOPOLOGY} "$path: $cell holds [join [dict keys $found] {, }], which the two-stage analysis does not know"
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
# drain capacitances on N0 and N1.
proc ::secgm::ota::model {ss cc {par {}}} {
    set par [dict merge {inn 0.0 n0 0.0 n1 0.0 ff 0.0} $par]
    set gm1 [expr {0.5 * ([dict get $ss XMP1 gmb] + [dict get $ss XMP2 gmb])}]
    return [dict create gm1 $gm1 cin [dict get $par inn] cff [dict get $par ff] \
        g1 [expr {[dict get $ss XMP2 gds] + [dict get $ss XMN2 gds]}] \
        c1 [expr {[dict get $ss XMN3 cgg] + [dict get $par n1]}] \
        gm2 [dict get $ss XMN3 gm] \
        g2 [expr {[dict get $ss XMN3 gds] + [dict get $ss XMP3 gds]}] \
        cc $cc \
        wm [expr {[dict get $ss XMN1 gm] / ([dict get $ss XMN1 cgg] + [dict get $ss XMN2 cgg] + [dict get $par n0])}]]
}

# Give the open-loop gain from INP to OUT at F (Hz) with C2 (F) on OUT, as {re im}
# Two nodes, N1 and OUT, joined by Cc, with the mirror's pole-zero pair in front. The
# input also feeds N1 forward through cff (the pair's drain junction), which the first
# stage's current takes away from. The sign is taken so that the gain at DC is positive.
# M is a model from secgm::ota::model, every key given.
proc ::secgm::ota::response {m c2 f} {
    variable pi
    dict with m {}
    set s [list 0.0 [expr {2 * $pi * $f}]]
    set mirror [cdiv [cadd {1.0 0.0} [cmul $s [list [expr {0.5 / $wm}] 0.0]]] [cadd {1.0 0.0} [cmul $s [list [expr {1.0 / $wm}] 0.0]]]]
    set d2 [cadd [list $g2 0.0] [cmul $s [list [expr {$c2 + $cc}] 0.0]]]
    set n2 [csub [cmul $s [list $cc 0.0]] [list $gm2 0.0]]
    set y11 [csub [cadd [list $g1 0.0] [cmul $s [list [expr {$c1 + $cc}] 0.0]]] [cdiv [cmul [cmul $s [list $cc 0.0]] $n2] $d2]]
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
# phi1 with Cf1 and cpin on INN and Cs2 and the adder on OUT, phi2 with Cs1 added on INN.
# Each loop's load on OUT is the phase's load plus Cf1 in series with INN's capacitance.
proc ::secgm::ota::figures {m loads} {
    variable pi
    dict with loads {}
    dict with m {}
    set cpin [expr {$cpin + $cin}]
    set out [dict create gbw [expr {$gm1 / (2 * $pi * $cc)}] \
        dc_gain [expr {$gm1 / $g1 * $gm2 / $g2}]]
    set phases [dict create ol [list 1.0 $cload] \
        phi1 [list [expr {$cf1 / ($cf1 + $cpin)}] [expr {$cl_phi1 + $cpout + $cf1 * $cpin / ($cf1 + $cpin)}]] \
        phi2 [list [expr {$cf1 / ($cf1 + $cs1 + $cpin)}] [expr {$cpout + $cf1 * ($cs1 + $cpin) / ($cf1 + $cs1 + $cpin)}]]]
    dict for {phase bc} $phases {
        lassign $bc beta c2
        set x [crossing $m $c2 $beta]
        dict set out $phase [dict create beta $beta c2 $c2 ugf [dict get $x ugf] pm [dict get $x pm] \
            crossings [dict get $x crossings] \
            p2 [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}]]
    }
    return $out
}

# Put CTX's VCMI, bias and loads in place of a deck's two include lines
# LINES is the deck's lines; PATH names it in an error. A deck without either line is
# refused. Returns the lines.
proc ::secgm::ota::levels {lines ctx path} {
    set params [list vcm=[format %.6g [dict get $ctx vcm]] ibias=[format %.6g [dict get $ctx ibias]]]
    dict for {key value} [dict get $ctx loads] {lappend params $key=[format %.6g $value]}
    foreach {include line} [list benches/ota1_vcmi.inc "vvcmi vcmi 0 [format %.6g [dict get $ctx vcmi]]" \
            benches/ota1_loads.inc ".param [join $params]"] {
        set i [lsearch -exact $lines ".include $include"]
        if {$i < 0} {
            return -code error -errorcode {SECGM OTA DECK} "$path has no line '.include $include'"
        }
        lset lines $i $line
    }
    return $lines
}

# Make the measurement deck from the ota1_ac bench
# The bench's circuit is kept and its control block replaced: an operating point that
# prints each device's figures and node voltages, then .noise referred to INP, once over
# the white band and once over the signal band. The bench's VCMI table and its bias and
# load parameters give way to the analysis's own CTX (vcmi, vcm, ibias, loads), so that
# ngspice and the tables see the same design.
proc ::secgm::ota::deck {bench devs band ctx} {
    variable white_band
    set fh [open $bench]
    set lines [split [read $fh] \n]
    close $fh
    set cut [lsearch -exact $lines .control]
    if {$cut < 0} {
        return -code error -errorcode {SECGM OTA DECK} "$bench has no .control"
    }
    set out [lrange $lines 0 [expr {$cut - 1}]]

    # Put the analysis's own levels in place of the bench's includes
    set out [levels $out $ctx $bench]
    lappend out .control "set sqrnoise" op
    dict for {name d} $devs {
        if {[dict get $d type] eq "c"} continue
        set at "@m.xdut.[string tolower $name].m[dict get $d model]"
        foreach q {id gm gmbs gds vgs vds vbs} {
            lappend out "echo \"dev [string tolower $name] $q = \$&$at\[$q\]\""
        }
        foreach q [expr {$name in {XMP1 XMP2} ? {cdd capbd cbb capbs} : {cdd capbd}}] {
            lappend out "echo \"dev [string tolower $name] $q = \$&$at\[$q\]\""
        }
    }
    foreach node {tail n0 n1} {
        lappend out "echo \"node $node = \$&v(xdut.$node)\""
    }
    lappend out "echo \"node inn = \$&v(inn)\"" "echo \"node out = \$&v(out)\"" \
        "echo \"input inn = \$&i(vmn)\"" "echo \"input inp = \$&i(vmp)\""
    lassign $white_band f1 f2
    lappend out "noise v(out) vin dec 10 $f1 $f2 1" "setplot noise1" \
        "wrdata noise_white.txt inoise_spectrum onoise_spectrum [join [lmap {name d} $devs {
            expr {[dict get $d type] eq "c" ? [continue] : "onoise.m.xdut.[string tolower $name].m[dict get $d model]"}
        }]]" \
        "noise v(out) vin dec 20 [lindex $band 0] [lindex $band 1] 1" \
        "print all" .endc .end
    return [join $out \n]
}

# Read the measurement run's output
# Every device's seven figures and every node must be there as numbers, OUT within 10 mV
# of VCM, and the band's noise run must give a total above 0 and each device's share. Returns a dict of
# ops, nodes, inband (V2), device shares of it, and the white spectrum's rows.
proc ::secgm::ota::parse {log devs white vcm} {
    set ops [dict create]
    set nodes [dict create]
    set inband [dict create]
    set inputs [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^dev (\w+) (\w+) = (.*)$} $line -> name q v]} {
            dict set ops [string toupper $name] $q [::secgm::check::number "ngspice's $q of [string toupper $name]" [string trim $v]]
        } elseif {[regexp {^input (\w+) = (.*)$} $line -> name v]} {
            dict set inputs [string toupper $name] [::secgm::check::number "ngspice's current into $name" [string trim $v]]
        } elseif {[regexp {^node (\w+) = (.*)$} $line -> name v]} {
            dict set nodes [string toupper $name] [::secgm::check::number "ngspice's v($name)" [string trim $v]]
        } elseif {[regexp {^inoise_total(?:\.m\.xdut\.(\w+)\.m(sky130_fd_pr__\w+))? = (\S+)$} $line -> name model v]} {
            set key [expr {$name eq "" ? "total" : [string toupper $name]}]
            dict set inband $key [::secgm::check::number "ngspice's in-band noise of $key" $v -min 0]
        }
    }
    dict for {name d} $devs {
        if {[dict get $d type] eq "c"} continue
        foreach q [concat {id gm gmbs gds vgs vds vbs cdd capbd} [expr {$name in {XMP1 XMP2} ? {cbb capbs} : {}}]] {
            if {![dict exists $ops $name $q]} {
                return -code error -errorcode {SECGM OTA PARSE} "ngspice printed no $q of $name"
            }
        }
        if {![dict exists $inband $name]} {
            return -code error -errorcode {SECGM OTA PARSE} "ngspice printed no in-band noise of $name"
        }
    }
    foreach node {TAIL N0 N1 INN OUT} {
        if {![dict exists $nodes $node]} {
            return -code error -errorcode {SECGM OTA PARSE} "ngspice printed no v($node)"
        }
    }
    if {![dict exists $inband total]} {
        return -code error -errorcode {SECGM OTA PARSE} "ngspice printed no in-band noise total"
    }
    foreach name {INN INP} {
        if {![dict exists $inputs $name]} {
            return -code error -errorcode {SECGM OTA PARSE} "ngspice printed no current into $name"
        }
    }
    if {[dict get $inband total] <= 0} {
        return -code error -errorcode {SECGM OTA PARSE} "ngspice's in-band noise total is [dict get $inband total], so there is no noise to share"
    }

    # Refuse an operating point where the servo lost OUT
    # The benches allow 10 mV; a railed OTA's noise and gm mean nothing.
    if {abs([dict get $nodes OUT] - $vcm) > 0.01} {
        return -code error -errorcode {SECGM OTA SERVO} "ngspice holds OUT at [dict get $nodes OUT] V, not VCM [format %g $vcm] V: the servo lost it"
    }
    set iin [expr {max(abs([dict get $inputs INN]), abs([dict get $inputs INP]))}]
    return [dict create ops $ops nodes $nodes inband $inband iin $iin white [whiteread $white $devs]]
}

# Read the white band's spectra written by wrdata
# wrdata writes a frequency and a value for each vector on every row, and lines that start
# with * are comments. Returns a list of
# rows: frequency, input density, output density and a dict of each device's output
# density (V2/Hz).
proc ::secgm::ota::whiteread {path devs} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM OTA PARSE} "ngspice wrote no noise spectrum $path"
    }
    set names [lmap {name d} $devs {expr {[dict get $d type] eq "c" ? [continue] : $name}}]
    set fh [open $path]
    set rows {}
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        if {[llength $words] != 2 * (2 + [llength $names])} {
            close $fh
            return -code error -errorcode {SECGM OTA PARSE} "$path line $n has [llength $words] columns, not [expr {2 * (2 + [llength $names])}]"
        }
        set values {}
        foreach {f v} $words {
            if {[catch {::secgm::check::number "$path line $n" $v} x] || [catch {::secgm::check::number "$path line $n" $f} fx]} {
                close $fh
                return -code error -errorcode {SECGM OTA PARSE} "$path line $n: '$line' does not read as numbers"
            }
            lappend values $x
        }
        set shares [dict create]
        foreach name $names v [lrange $values 2 end] {dict set shares $name $v}
        lappend rows [list $fx [lindex $values 0] [lindex $values 1] $shares]
    }
    close $fh
    if {![llength $rows]} {
        return -code error -errorcode {SECGM OTA PARSE} "$path holds no spectrum"
    }
    return $rows
}

# Find the white floor: the least input density in the white band
# Returns the frequency, the density (V2/Hz) and each device's share of the output density
# there.
proc ::secgm::ota::floor {rows} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [lindex $row 1] < [lindex $best 1]} {set best $row}
    }
    lassign $best f sin sout devices
    set shares [dict create]
    dict for {name v} $devices {
        dict set shares $name [expr {$sout > 0 ? $v / $sout : 0.0}]
    }
    return [dict create f $f sw $sin shares $shares]
}

# Run the measurement deck at one corner
proc ::secgm::ota::measure {dir corner lib bench cell devs band ctx} {
    set header [concat [::secgm::spice::corner_header $corner $lib] [list ".include $cell"]]
    ::secgm::spice::write_text $dir $header [deck $bench $devs $band $ctx] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    file delete [file join $dir noise_white.txt]
    set log [::secgm::spice::run $dir]
    return [parse $log $devs [file join $dir noise_white.txt] [dict get $ctx vcm]]
}

# Write the DAC kick deck of a candidate at one corner
# KICK is design/ota1_kick.sp: its includes give way to the corner's VCMI and the design's
# loads, and its step to the design's largest downward step at its signal level (VIN at
# VCM + u FS to VREFN at VCM - FS) in the design's DAC edge time.
proc ::secgm::ota::kick_deck {kick ctx design edge} {
    set fh [open $kick]
    set lines [levels [split [read $fh] \n] $ctx $kick]
    close $fh
    set u [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set fs [dict get $design fullscale]
    set vcm [dict get $design vcm]
    set step [format ".param vin=%.6g vref=%.6g tedge=%.6g" [expr {$vcm + $u * $fs}] [expr {$vcm - $fs}] $edge]

    # The cell comes from the run's header, and the step from the design
    set i [lsearch -exact $lines ".include cells/sgm_ota1.spice"]
    if {$i < 0} {
        return -code error -errorcode {SECGM OTA DECK} "$kick has no line '.include cells/sgm_ota1.spice'"
    }
    set lines [lreplace $lines $i $i]
    set i [lsearch -regexp $lines {^\.param vin=}]
    if {$i < 0} {
        return -code error -errorcode {SECGM OTA DECK} "$kick has no '.param vin=' line"
    }
    lset lines $i $step
    return [join $lines \n]
}

# Read the kick run's peak forward bias (V)
proc ::secgm::ota::kick_parse {log} {
    foreach name {vbs_fwd_static_v vbs_fwd_peak_v} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v]} {
            return -code error -errorcode {SECGM OTA PARSE} "the kick run printed no $name"
        }
        dict set out $name [::secgm::check::number "the kick run's $name" $v]
    }
    return [dict create static [dict get $out vbs_fwd_static_v] peak [dict get $out vbs_fwd_peak_v]]
}

# Give the capacitances the tables lack from ngspice's operating point (F)
# The tables hold cgg only. inn is XMP1's bulk capacitance cbb with its junction
# capacitances capbs and capbd; n0 and n1 are the drain capacitance cdd and drain junction
# capbd of the pair device and the mirror device on that node. All of it counts to AC
# ground.
proc ::secgm::ota::parasitics {meas} {
    set ops [dict get $meas ops]
    set inn 0.0
    foreach q {cbb capbs capbd} {
        set inn [expr {$inn + abs([dict get $ops XMP1 $q])}]
    }
    set out [dict create inn $inn]
    foreach {node devs} {n0 {XMP1 XMN1} n1 {XMP2 XMN2}} {
        set c 0.0
        foreach d $devs {
            foreach q {cdd capbd} {set c [expr {$c + abs([dict get $ops $d $q])}]}
        }
        dict set out $node $c
    }

    # The input's feed-forward into N1 through the pair's bulk-drain capacitance
    set ff 0.0
    foreach d {XMP1 XMP2} {
        set ff [expr {$ff + 0.5 * abs([dict get $ops $d capbd])}]
    }
    dict set out ff $ff
    return $out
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
    set meas [measure $rundir $corner $lib $bench $cell $devs $band $ctx]
    set m [model $ss $cc [parasitics $meas]]
    set fig [figures $m [dict get $ctx loads]]

    # Split the band's noise into white and flicker
    # The white floor's power in the band is taken out, because the folded white term
    # counts it.
    set white [floor [dict get $meas white]]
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

# Run one bench through signoff sim and read each corner's figures
# signoff prints a line "BENCH CORNER: name=value, ..." for every corner it runs. One
# corner runs alone; a list runs every corner of the specification at once. A failed run,
# an unreadable figure, or a named corner with no line is an error. EXTRACTED runs the
# bench on the extracted netlist.
proc ::secgm::ota::simulate {root bench corners {extracted 0}} {
    set command [list signoff sim signoff/dsm.toml $bench --samples 0]
    if {!$extracted} {lappend command --schematic}
    if {[llength $corners] == 1} {lappend command --corner [lindex $corners 0]}
    set here [pwd]
    cd $root
    set code [catch {exec {*}$command 2>@1} text]
    cd $here
    if {$code} {
        set first [lsearch -inline -regexp [split $text \n] {\S}]
        return -code error -errorcode {SECGM OTA SIGNOFF} "[join $command] failed: $first"
    }
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\w+): (.*)\$" $line -> corner rest]} continue
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]
                    || [catch {::secgm::check::number "$bench $key at $corner" $value} x]} {
                return -code error -errorcode {SECGM OTA SIGNOFF} "[join $command]: can't read '[string trim $pair]' at $corner"
            }
            dict set out $corner $key $x
        }
    }
    foreach name $corners {
        if {![dict exists $out $name]} {
            return -code error -errorcode {SECGM OTA SIGNOFF} "[join $command] printed no figures at $name"
        }
    }
    return $out
}

# Give the noise budget and settling of one analysed corner
# S_w and flicker come from .noise of the whole OTA; the white floor folds over the phi2
# loop's noise bandwidth (LOOP_UGF, the predicted one unless given). Noise powers are V2.
proc ::secgm::ota::budget {result design {loop_ugf {}}} {
    set corner [dict get $result corner]
    set fig [dict get $result figures]
    if {$loop_ugf eq ""} {set loop_ugf [dict get $fig phi2 ugf]}
    set noise [dict get $result noise]
    set terms [::secgm::eqn::inband_noise -temp [dict get $corner temp] -cs [dict get $design cs1] \
        -osr [dict get $design osr] -sw [dict get $noise sw] -beta_gbw $loop_ugf -flicker [dict get $noise flicker]]
    return $terms
}

# Analyse OTA1 at the given corners
# O holds root, cell, lut, run (a folder for the ngspice runs), design (a loaded design)
# and corners (corner dicts of the specification). Returns devices, band and each corner's
# result.
proc ::secgm::ota::analysis {o} {
    set root [dict get $o root]
    set design [dict get $o design]
    set lib [::secgm::char::modelfile sky130A]
    set devs [devices [dict get $o cell]]
    set band [list 1.0 [expr {[dict get $design fs] / (2.0 * [dict get $design osr])}]]
    set loads [dict create]
    foreach key {cload cs1 cf1 cpin cpout cl_phi1} {dict set loads $key [dict get $design $key]}
    set ctx [dict create dir [dict get $o lut] vcm [dict get $design vcm] ibias [dict get $design ibias] loads $loads]
    set results [dict create]
    foreach corner [dict get $o corners] {
        set name [dict get $corner name]
        if {![dict exists $design vcmi $name]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design gives no vcmi for corner $name"
        }
        dict set ctx vcmi [dict get $design vcmi $name]
        if {[catch {corner $ctx $devs $corner $lib [file join $root benches ota1_ac.sp] \
                [dict get $o cell] [file join [dict get $o run] $name] $band} r options]} {
            return -options $options "$name: $r"
        }
        dict set results $name $r
    }
    return [dict create devices $devs band $band results $results]
}

# Build the prediction check's rows
# Each transistor's gm and gmb against ngspice's operating point, and the OTA's ugf, loop
# UGF in both phases, DC gain and in-band noise against the benches. The measured noise
# folds the same white floor and flicker over the ota1_int bench's phi2 loop UGF, so its row
# checks the folding and the noise bandwidth, not S_w or flicker. DC gain is compared in V/V.
proc ::secgm::ota::rows {analysis design ac int} {
    set out {}
    dict for {name r} [dict get $analysis results] {
        dict for {dev d} [dict get $r ss] {
            if {![dict exists $r measured ops $dev gm] || ![dict exists $r measured ops $dev gmbs]} {
                return -code error -errorcode {SECGM OTA PARSE} "ngspice gave no gm and gmbs of $dev at $name"
            }
            set m [dict get $r measured ops $dev]
            lappend out [dict create corner $name item $dev figure gm predicted [dict get $d gm] measured [dict get $m gm]]
            lappend out [dict create corner $name item $dev figure gmb predicted [dict get $d gmb] measured [dict get $m gmbs]]
        }
        foreach {figure key} {ugf ugf_mhz dc_gain dc_gain_db} {
            if {![dict exists $ac $name $key]} {
                return -code error -errorcode {SECGM OTA SIGNOFF} "ota1_ac printed no $key at $name"
            }
        }
        foreach key {loop_ugf_phi1_mhz loop_ugf_phi2_mhz} {
            if {![dict exists $int $name $key]} {
                return -code error -errorcode {SECGM OTA SIGNOFF} "ota1_int printed no $key at $name"
            }
        }
        set fig [dict get $r figures]
        lappend out [dict create corner $name item OTA figure ugf predicted [dict get $fig ol ugf] \
            measured [expr {[dict get $ac $name ugf_mhz] * 1e6}]]
        foreach phase {phi1 phi2} {
            lappend out [dict create corner $name item OTA figure loop_ugf_$phase predicted [dict get $fig $phase ugf] \
                measured [expr {[dict get $int $name loop_ugf_${phase}_mhz] * 1e6}]]
        }
        lappend out [dict create corner $name item OTA figure dc_gain predicted [dict get $fig dc_gain] \
            measured [expr {10 ** ([dict get $ac $name dc_gain_db] / 20.0)}]]
        set predicted [dict get [budget $r $design] total]
        set measured [dict get [budget $r $design [expr {[dict get $int $name loop_ugf_phi2_mhz] * 1e6}]] total]
        lappend out [dict create corner $name item OTA figure noise predicted [expr {sqrt($predicted)}] \
            measured [expr {sqrt($measured)}]]
    }
    return $out
}

# Format a table row
proc ::secgm::ota::row {args} {
    return "| [join $args { | }] |"
}

# Write the prediction check's report
# Returns the lines: one row per device, figure and corner, a summary per figure, the
# median and worst, then the verdict.
proc ::secgm::ota::check_report {compared extra} {
    set units {gm {uS 1e6} gmb {uS 1e6} ugf {MHz 1e-6} loop_ugf_phi1 {MHz 1e-6} loop_ugf_phi2 {MHz 1e-6}
        dc_gain {V/V 1} noise {uV 1e6}}
    set lines [list "## Predicted against ngspice, schematic, every corner" "" \
        [row corner item figure unit predicted measured error] [row --- --- --- --- --- --- ---]]
    foreach r [dict get $compared rows] {
        lassign [dict get $units [dict get $r figure]] unit scale
        lappend lines [row [dict get $r corner] [dict get $r item] [dict get $r figure] $unit \
            [format %.4g [expr {[dict get $r predicted] * $scale}]] [format %.4g [expr {[dict get $r measured] * $scale}]] \
            [format %+.2f%% [dict get $r error]]]
    }
    lappend lines "" [row figure rows "median abs error" "worst abs error" "worst at"] [row --- --- --- --- ---]
    dict for {figure s} [::secgm::check::summary [dict get $compared rows]] {
        set w [dict get $s worst_row]
        lappend lines [row $figure [dict get $s rows] [format %.2f%% [dict get $s median]] \
            [format %.2f%% [dict get $s worst]] "[dict get $w item] at [dict get $w corner]"]
    }
    set w [dict get $compared worst_row]
    lappend lines "" {*}$extra "" \
        "median abs error = [format %.3f [dict get $compared median]] %" \
        "worst abs error = [format %.3f [dict get $compared worst]] % ([dict get $w figure] of [dict get $w item] at [dict get $w corner])" \
        "rows = [llength [dict get $compared rows]]"
    return $lines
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
        "S_w and flicker come from .noise of the whole OTA in the ota1_ac configuration, at ngspice's own operating point." \
        "The white floor is the least input density from [format %g [expr {[lindex $::secgm::ota::white_band 0] / 1e3}]] kHz to [format %g [expr {[lindex $::secgm::ota::white_band 1] / 1e6}]] MHz. It folds over the phi2 loop's noise bandwidth," \
        "pi/2 times its predicted UGF, divided by OSR $osr. Flicker is the [format %g $f1] Hz to [format %g $f2] Hz integral less the white floor's part of it." \
        "kT/C is 2kT/(Cs1 OSR) with Cs1 [format %g [expr {[dict get $design cs1] * 1e12}]] pF at the corner's temperature. The room is the signal at" \
        "[dict get $design amp_dbfs] dBFS of [dict get $design fullscale] V less the corner's SNDR goal, less the ideal loop's [format %.1f [dict get $needs qd_db]] dB of quantization and distortion." \
        "" [row corner "S_w (nV/rtHz)" "at (kHz)" "flicker (uV)" "white folded (uV)" "kT/C (uV)" "total (uV)" "room (uV)" "SNDR allowed (dB)"] \
        [row --- --- --- --- --- --- --- --- ---]
    set noise [dict create]
    set shares {}
    dict for {name r} $results {
        set t [budget $r $design]
        set n [dict get $r noise]
        dict set noise $name [expr {sqrt([dict get $t total])}]
        set room [dict get $rooms $name]
        set sndr [expr {10 * log10($ps / ([dict get $t total] + [dict get $room qd]))}]
        lappend lines [row $name [format %.1f [expr {sqrt([dict get $n sw]) * 1e9}]] [format %.0f [expr {[dict get $n f_white] / 1e3}]] \
            [format %.1f [expr {sqrt([dict get $t flicker]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t white]) * 1e6}]] \
            [format %.1f [expr {sqrt([dict get $t ktc]) * 1e6}]] [format %.1f [expr {[dict get $noise $name] * 1e6}]] \
            [format %.1f [expr {sqrt([dict get $room room]) * 1e6}]] [format %.1f $sndr]]
        dict for {dev share} [dict get $n band_shares] {
            lappend shares [row $name $dev [dict get $devs $dev role] [format %.1f%% [expr {100 * $share}]] \
                [format %.1f%% [expr {100 * [dict get $n white_shares $dev]}]]]
        }
    }
    lappend lines "" "Each device's share of the noise power, in the band and at the white floor:" "" \
        [row corner device role "band share" "white share"] [row --- --- --- --- ---] {*}$shares

    # Settling and gain
    # The largest step is k1 (|u| + 1) FS at the design's amplitude. The slew rate is the
    # lesser of the tail current into Cc and, for a rising output, XMP3's current into Cc
    # and phi2's load together (secgm::ota::slew).
    set u [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set step [::secgm::eqn::step -k1 [dict get $design k1] -u $u -fullscale [dict get $design fullscale]]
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

    # Input well forward bias on the largest DAC step
    # The step is VIN at its crest to the far reference, FS (1 + 10^(amp/20)). The kick is
    # the step through Cs1 against Cf1 and INN's parasitic with OUT held, shaped by the DAC
    # edge and the phi2 loop's time constant.
    set dv [expr {[dict get $design fullscale] * (1 + $u)}]
    lappend lines "" "## Input well forward bias" "" \
        "The largest DAC step is [format %.3f $dv] V. The kick assumes OUT held while INN recovers with the phi2 loop's time constant, and the peak must stay at 0.3 V or less." \
        "" [row corner "static (V)" "loop tau (ns)" "kick, 2 ns edge (V)" "peak, 2 ns edge (V)" "kick, 200 ns edge (V)" "peak, 200 ns edge (V)"] \
        [row --- --- --- --- --- --- ---]
    dict for {name r} $results {
        set static [expr {[dict get $r op nodes TAIL] - [dict get $r op nodes INP]}]
        set tau [expr {1.0 / (2 * $pi * [dict get $r figures phi2 ugf])}]
        set cells [list $name [format %.4f $static] [format %.1f [expr {$tau * 1e9}]]]
        foreach edge {2e-9 200e-9} {
            set p [::secgm::eqn::peak_bias -static $static -dv $dv -cs [dict get $design cs1] -cf [dict get $design cf1] \
                -cin [expr {[dict get $design cpin] + [dict get $r model cin]}] -tau_edge $edge -tau_ota $tau -limit 0.3]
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

# ---- Sizing ----

# Junction geometry of the input pair's fingers (um)
# sd_len is layout/lib.tcl's source and drain length between gates. The layout gives each
# finger half a diffusion on either side of its gate (w sd_len / 2 of area, w + sd_len of
# perimeter); a pair finger's source side counts one and a half of these, because the
# island's outer diffusions and the dummies' sides are on the common source (the INP
# device of the first cut's extraction: 10.44 um2 of TAIL diffusion over 12 fingers).
namespace eval ::secgm::ota {
    variable sd_len 0.29
    variable source_share 1.5
}

# Give the pair's as, ad, ps and pd for a finger width W (um2, um)
proc ::secgm::ota::junction {w} {
    variable sd_len
    variable source_share
    set area [expr {$w * $sd_len / 2.0}]
    set perim [expr {$w + $sd_len}]
    return [dict create as [expr {$source_share * $area}] ad $area \
        ps [expr {$source_share * $perim}] pd $perim]
}

# Give the fingers of width W (um) that carry I (A) at a current density IDW (A/um)
# The count is rounded up, to a multiple of STEP.
proc ::secgm::ota::fingers {i idw w {step 1}} {
    if {$i <= 0 || $idw <= 0 || $w <= 0} {
        return -code error -errorcode {SECGM OTA USAGE} "fingers: current, density and width must be above 0"
    }
    set n [expr {int(ceil($i / ($idw * $w) / $step - 1e-9)) * $step}]
    return [expr {max($n, $step)}]
}

# Give a device's current density at a gm/ID (A/um)
# The lookup is at the sizing corner CTX, at VDS and VSB, on the falling side of gm/ID's
# peak.
proc ::secgm::ota::density {ctx device l gm_id vds vsb} {
    set q [::secgm::lut::lookup -dir [dict get $ctx dir] -device $device -corner [dict get $ctx process] \
        -temp [dict get $ctx temp] -l [format %g $l] -vds $vds -vsb $vsb -gm_id $gm_id]
    return [dict get $q id_w]
}

# Make the cell's devices from finger counts
# P holds bias, tail, pair, mirror, stage2 and load (fingers), cc (the Miller MIM's side,
# um), and the design's lengths L (pair, source, mirror, stage2). Widths are the tables'.
proc ::secgm::ota::cell_devices {p l} {
    set wp [dict get $::secgm::char::devices pfet_01v8 w]
    set wn [dict get $::secgm::char::devices nfet_01v8_lvt w]
    set out [dict create]
    variable models
    variable ota1
    foreach {name model w length key} [list \
            XMB  sky130_fd_pr__pfet_01v8     $wp source bias \
            XMT  sky130_fd_pr__pfet_01v8     $wp source tail \
            XMP1 sky130_fd_pr__pfet_01v8     $wp pair   pair \
            XMP2 sky130_fd_pr__pfet_01v8     $wp pair   pair \
            XMN1 sky130_fd_pr__nfet_01v8_lvt $wn mirror mirror \
            XMN2 sky130_fd_pr__nfet_01v8_lvt $wn mirror mirror \
            XMN3 sky130_fd_pr__nfet_01v8_lvt $wn stage2 stage2 \
            XMP3 sky130_fd_pr__pfet_01v8     $wp source load] {
        dict set out $name [dict create model $model device [dict get $models $model device] \
            type [dict get $ota1 $name type] role [dict get $ota1 $name role] \
            w $w l [dict get $l $length] m [dict get $p $key]]
    }
    set side [dict get $p cc]
    dict set out XCC [dict create model sky130_fd_pr__cap_mim_m3_1 device cap_mim_m3_1 type c \
        role {Miller capacitor} w $side l $side m 1]
    return $out
}

# Write the cell's netlist through a temporary name
# HEADER is a list of comment lines without the leading '* '. The pair carries as, ad, ps
# and pd from the layout's finger geometry.
proc ::secgm::ota::write_cell {path devs header} {
    variable ota1
    set lines [lmap h $header {string cat "* " $h}]
    lappend lines ".subckt sgm_ota1 INP INN OUT IBIAS VDD VSS"
    dict for {name d} $devs {
        set nodes [dict get $ota1 $name nodes]
        set line "$name [join $nodes] [dict get $d model] w=[format %g [dict get $d w]] l=[format %g [dict get $d l]]"
        if {[dict get $d type] eq "c"} {
            append line " m=1"
        } else {
            if {$name in {XMP1 XMP2}} {
                dict for {k v} [junction [dict get $d w]] {append line " $k=[format %.4g $v]"}
            }
            append line " m=[dict get $d m]"
        }
        lappend lines $line
    }
    lappend lines .ends
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
}

# Check the sizing choices of the design
# Returns the ota1 dict with every key there and checked.
proc ::secgm::ota::choices {design corners} {
    if {![dict exists $design ota1]} {
        return -code error -errorcode {SECGM OTA DESIGN} "the design gives no ota1 sizing choices"
    }
    set c [dict get $design ota1]
    if {[catch {dict size $c}]} {
        return -code error -errorcode {SECGM OTA DESIGN} "the design's ota1 is not a dict"
    }
    foreach {key check} {
        bias_fingers {count -min 1} tail_step {count -min 1} ugf_margin {number -min 1}
        pm_goal {number -above 0 -max 90} settle_margin {number -min 1} headroom {number -min 0}
        pair_vds {number -min 0} dac_edge {number -min 0} offset_budget {number -above 0}
        stage2_max {count -min 1} pair_idw {number -above 0}
    } {
        if {![dict exists $c $key]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design's ota1 gives no $key"
        }
        if {[catch {::secgm::check::[lindex $check 0] "ota1 $key" [dict get $c $key] {*}[lrange $check 1 end]} message]} {
            return -code error -errorcode {SECGM OTA DESIGN} $message
        }
    }
    foreach {key parts bounds} {
        l {pair source mirror stage2} {-min 0.58 -why "the layout draws no shorter OTA gate"}
        gm_id {mirror stage2} {-above 0}
    } {
        if {![dict exists $c $key]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design's ota1 gives no $key"
        }
        foreach part $parts {
            if {![dict exists $c $key $part]} {
                return -code error -errorcode {SECGM OTA DESIGN} "the design's ota1 gives no $key of the $part"
            }
            if {[catch {::secgm::check::number "ota1 $key of the $part" [dict get $c $key $part] {*}$bounds} message]} {
                return -code error -errorcode {SECGM OTA DESIGN} $message
            }
        }
    }
    foreach corner $corners {
        set name [dict get $corner name]
        foreach key {fwd_bias} {
            if {![dict exists $c $key $name]} {
                return -code error -errorcode {SECGM OTA DESIGN} "the design's ota1 gives no $key at $name"
            }
        }
        if {[catch {::secgm::check::number "ota1 fwd_bias at $name" [dict get $c fwd_bias $name] -min 0.1 -max 0.3 \
                -why "the input wells' forward bias stays between 0.1 and 0.3 V (design review R3)"} message]} {
            return -code error -errorcode {SECGM OTA DESIGN} $message
        }
        if {![dict exists $design sndr_goal $name]} {
            return -code error -errorcode {SECGM OTA DESIGN} "the design gives no sndr_goal at $name"
        }
    }
    return $c
}

# Give the design's loads for the loop figures
proc ::secgm::ota::loads {design} {
    set loads [dict create]
    foreach key {cload cs1 cf1 cpin cpout cl_phi1} {dict set loads $key [dict get $design $key]}
    return $loads
}

# Give the slew rate of OTA1 in phi2 (V/s)
# Falling, the pair's tail current charges Cc. Rising, XMP3's current drives Cc and the
# phase's load together, unless it is more than the tail can take through Cc.
proc ::secgm::ota::slew {currents cc c2} {
    set tail [dict get $currents tail]
    set stage2 [dict get $currents stage2]
    return [expr {min($tail / $cc, $stage2 / ($cc + $c2))}]
}

# Solve and model every corner of one candidate from the tables
# PAR gives each corner's parasitics (secgm::ota::parasitics) from a measurement run, or
# none before one.
# Returns per corner: ctx, op, ss, cc, model and figures.
proc ::secgm::ota::predict {o devs par} {
    set design [dict get $o design]
    set c [dict get $o choices]
    set out [dict create]
    foreach corner [dict get $o corners] {
        set name [dict get $corner name]
        set ctx [dict create dir [dict get $o lut] vcm [dict get $design vcm] ibias [dict get $design ibias] \
            loads [loads $design] process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd]]
        dict set ctx vcmi [vcmi_for $ctx $devs [dict get $c fwd_bias $name]]
        set op [solve $ctx $devs]
        set ss [smallsignal $ctx $devs $op]
        set xcc [dict get $devs XCC]
        set cc [mim [dict get $o lib] $corner [dict get $xcc w] [dict get $xcc l] [dict get $xcc m]]
        set m [model $ss $cc [expr {[dict exists $par $name] ? [dict get $par $name] : {}}]]
        dict set out $name [dict create corner $corner ctx $ctx op $op ss $ss cc $cc model $m figures [figures $m [dict get $ctx loads]]]
    }
    return $out
}

# Find the Miller capacitor's side (um) that puts the least UGF into 1 pF on TARGET (Hz)
# The UGF falls as Cc grows, so the side is bisected to 0.05 um, rounded down. A side
# under 5 um or over 60 um is refused.
proc ::secgm::ota::cc_side {o corners target} {
    set lib [dict get $o lib]
    set least [list apply {{lib corners side} {
        set u {}
        dict for {name r} $corners {
            set cc [::secgm::ota::mim $lib [dict get $r corner] $side $side 1]
            set m [dict replace [dict get $r model] cc $cc]
            set x [::secgm::ota::crossing $m [dict get $r ctx loads cload] 1.0]
            if {$u eq "" || [dict get $x ugf] < $u} {set u [dict get $x ugf]}
        }
        return $u
    }} $lib $corners]
    set lo 5.0
    set hi 60.0
    if {[{*}$least $lo] < $target} {
        return -code error -errorcode {SECGM OTA SIZE} "even a Cc of 5 x 5 um gives less than [format %.3g [expr {$target / 1e6}]] MHz into 1 pF"
    }
    if {[{*}$least $hi] >= $target} {return $hi}
    while {$hi - $lo > 0.05} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$least $mid] >= $target} {set lo $mid} else {set hi $mid}
    }
    return [expr {floor($lo * 20) / 20.0}]
}

# Put a Miller capacitor of SIDE (um) into every corner's prediction
# The operating point does not depend on Cc, so only the model and its figures change.
proc ::secgm::ota::with_cc {o results side} {
    dict map {name r} $results {
        set cc [mim [dict get $o lib] [dict get $r corner] $side $side 1]
        set m [dict replace [dict get $r model] cc $cc]
        dict replace $r cc $cc model $m figures [figures $m [dict get $r ctx loads]]
    }
}

# Give every constraint's figure, limit and margin at every corner of a candidate
# R holds each corner's prediction, with measured noise and cin when MEASURED is given.
# Returns a list of dicts: constraint, corner, value, limit, sense (min or max), margin
# (value less limit, or limit less value, in the constraint's unit), unit.
proc ::secgm::ota::constraints {o results measured} {
    variable pi
    set design [dict get $o design]
    set c [dict get $o choices]
    set needs [dict get $o needs]
    set out {}
    set u [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set step [::secgm::eqn::step -k1 [dict get $design k1] -u $u -fullscale [dict get $design fullscale]]
    set goal [tcl::mathfunc::max {*}[dict values [dict get $design sndr_goal]]]
    set bits [::secgm::eqn::bits -sndr $goal]
    set dv [expr {[dict get $design fullscale] * (1 + $u)}]
    dict for {name r} $results {
        set f [dict get $r figures]
        set n [dict get $r op nodes]
        set vdd [dict get $r ctx vdd]
        set currents [dict get $r op currents]
        set row [list apply {{name what value limit sense unit} {
            set margin [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
            dict create constraint $what corner $name value $value limit $limit sense $sense margin $margin unit $unit
        }} $name]
        lappend out [{*}$row "tail VDS" [expr {$vdd - [dict get $n TAIL]}] [dict get $c headroom] min V]
        lappend out [{*}$row "pair VDS" [expr {[dict get $n TAIL] - max([dict get $n N0], [dict get $n N1])}] [dict get $c pair_vds] min V]
        lappend out [{*}$row "UGF into 1 pF" [expr {[dict get $f ol ugf] / 1e6}] [expr {[dict get $needs ugf_min] * [dict get $c ugf_margin]}] min MHz]
        lappend out [{*}$row "DC gain" [expr {20 * log10([dict get $f dc_gain])}] [expr {max([dict get $needs gain_min], [dict get $needs gain_db])}] min dB]
        lappend out [{*}$row "PM, lesser phase" [expr {min([dict get $f phi1 pm], [dict get $f phi2 pm])}] [dict get $c pm_goal] min deg]
        set sr [slew $currents [dict get $r cc] [dict get $f phi2 c2]]
        if {[catch {::secgm::eqn::gbw_settle -step $step -sr $sr -beta [dict get $f phi2 beta] -phase [expr {0.5 / [dict get $design fs]}] \
                -nonoverlap [dict get $design nonoverlap] -bits $bits} need]} {
            set need inf
        }
        # gbw_settle gives a GBW; the loop's UGF is beta times it
        lappend out [{*}$row "phi2 loop UGF for settling" [expr {[dict get $f phi2 ugf] / 1e6}] \
            [expr {$need * [dict get $f phi2 beta] * [dict get $c settle_margin] / 1e6}] min MHz]
        set static [expr {[dict get $n TAIL] - [dict get $n INP]}]
        set tau [expr {1.0 / (2 * $pi * max([dict get $f phi2 ugf], 1.0))}]
        # The equation reads the kick low (secgm:eqn-peak-bias), so a measured candidate
        # takes the kick deck's simulated peak
        if {[dict exists $measured $name kick]} {
            set peak [dict get $measured $name kick peak]
        } else {
            set peak [dict get [::secgm::eqn::peak_bias -static $static -dv $dv -cs [dict get $design cs1] -cf [dict get $design cf1] \
                -cin [expr {[dict get $design cpin] + [dict get $r model cin]}] -tau_edge [dict get $c dac_edge] -tau_ota $tau] peak]
        }
        lappend out [{*}$row "peak forward bias" $peak 0.3 max V]
        set idd [expr {[dict get $currents ibias] + [dict get $currents tail] + [dict get $currents stage2]}]
        lappend out [{*}$row "current" [expr {$idd * 1e6}] [expr {[dict get $needs idd_max] * 1e6}] max uA]
        if {[dict exists $measured $name]} {
            set m [dict get $measured $name]
            set t [::secgm::eqn::inband_noise -temp [dict get $r corner temp] -cs [dict get $design cs1] \
                -osr [dict get $design osr] -sw [dict get $m sw] -beta_gbw [dict get $f phi2 ugf] -flicker [dict get $m flicker]]
            set signal [expr {([dict get $design fullscale] * $u) ** 2 / 2}]
            set qd [expr {$signal * 10 ** (-[dict get $needs qd_db] / 10.0)}]
            set sndr [expr {10 * log10($signal / ([dict get $t total] + $qd))}]
            lappend out [{*}$row "SNDR allowed by noise" $sndr [dict get $design sndr_goal $name] min dB]
            set offset [expr {[dict get $m iin] / ([dict get $design fs] * [dict get $design cs1])}]
            lappend out [{*}$row "junction offset" [expr {$offset * 1e3}] [expr {[dict get $c offset_budget] * 1e3}] max mV]
        }
    }
    return $out
}

# Give the worst row of a constraint list, the least margin relative to its limit
proc ::secgm::ota::worst {rows} {
    set best {}
    foreach r $rows {
        set rel [expr {[dict get $r limit] == 0 ? [dict get $r margin] : [dict get $r margin] / abs([dict get $r limit])}]
        if {$best eq "" || $rel < [lindex $best 0]} {set best [list $rel $r]}
    }
    return [lindex $best 1]
}

# Measure the noise, input current and input capacitance of a candidate at every corner
proc ::secgm::ota::measure_all {o devs results tag} {
    set dir [file join [dict get $o run] $tag]
    file mkdir $dir
    set cell [file join $dir sgm_ota1.spice]
    write_cell $cell $devs [list "sgm_ota1 candidate $tag of bin/secgm size ota1"]
    set out [dict create]
    set design [dict get $o design]
    set band [list 1.0 [expr {[dict get $design fs] / (2.0 * [dict get $design osr])}]]
    dict for {name r} $results {
        set meas [measure [file join $dir $name] [dict get $r corner] [dict get $o lib] [dict get $o bench] $cell $devs $band [dict get $r ctx]]
        set white [floor [dict get $meas white]]
        set sw [dict get $white sw]
        set flicker [expr {[dict get $meas inband total] - $sw * ([lindex $band 1] - [lindex $band 0])}]
        if {$flicker < 0} {
            return -code error -errorcode {SECGM OTA NOISE} "$name: the band's noise is below its white floor's part: the spectrum is not read right"
        }
        set par [parasitics $meas]
        dict set out $name [dict create sw $sw flicker $flicker par $par cin [dict get $par inn] iin [dict get $meas iin] meas $meas]
        if {[dict exists $o kick]} {
            set kdir [file join $dir $name-kick]
            set header [concat [::secgm::spice::corner_header [dict get $r corner] [dict get $o lib]] [list ".include $cell"]]
            ::secgm::spice::write_text $kdir $header [kick_deck [dict get $o kick] [dict get $r ctx] $design [dict get $o choices dac_edge]] \
                {"set ngbehavior=hsa" "set ng_nomodcheck"}
            dict set out $name kick [kick_parse [::secgm::spice::run $kdir]]
        }
    }
    return $out
}

# Size the second stage and Cc of one candidate
# XMP3's fingers rise from FROM (the bias diode's count when empty) in steps of the bias
# diode's count, up to stage2_max, until every predicted constraint holds at every corner;
# at each count Cc is the largest that keeps the least UGF into 1 pF at the
# specification's limit times the margin. XMN3 takes XMP3's current at its gm/ID. Only a
# margin or settling shortfall asks for more current; any other stops the search. Returns
# the last count's p, devices, results and rows.
proc ::secgm::ota::size_stage2 {o p par {from {}}} {
    set c [dict get $o choices]
    set needs [dict get $o needs]
    set target [expr {[dict get $needs ugf_min] * [dict get $c ugf_margin] * 1e6}]
    set last {}
    if {$from eq ""} {set from [dict get $p bias]}
    for {set m3 $from} {$m3 <= [dict get $c stage2_max]} {incr m3 [dict get $p bias]} {
        dict set p load $m3
        set i3 [expr {[dict get $o design ibias] * $m3 / double([dict get $p bias])}]
        dict set p stage2 [fingers $i3 [dict get $o idw stage2] [dict get $::secgm::char::devices nfet_01v8_lvt w]]
        set devs [cell_devices $p [dict get $c l]]
        set results [predict $o $devs $par]
        dict set p cc [cc_side $o $results $target]
        set devs [cell_devices $p [dict get $c l]]
        set results [with_cc $o $results [dict get $p cc]]
        set rows [constraints $o $results {}]
        set w [worst $rows]
        set last [list $p $devs $results $rows]
        if {[dict get $w margin] >= 0} {return $last}
        if {[dict get $w constraint] ni {"PM, lesser phase" "phi2 loop UGF for settling"}} {
            # More second-stage current mends neither headroom nor current
            return $last
        }
    }
    return $last
}

# Size OTA1
# O holds root, lut, run, design, corners, lib, bench (ota1_ac.sp) and needs (qd_db,
# gain_db, ugf_min, gain_min, pm_min, idd_max). The tail rises in tail_step fingers until
# every constraint holds at every corner. Returns a dict of devices, results (per corner),
# measured (per corner), rows, vcmi (per corner) and trail (one line per candidate tried).
# A target past reach is an error that names the binding constraint and its corner.
proc ::secgm::ota::size {o} {
    set design [dict get $o design]
    set c [choices $design [dict get $o corners]]
    dict set o choices $c
    set tt [lindex [dict get $o corners] 0]
    foreach corner [dict get $o corners] {
        if {[dict get $corner name] eq "tt"} {set tt $corner}
    }
    set ctx [dict create dir [dict get $o lut] process [dict get $tt process] temp [dict get $tt temp]]
    set fb [dict get $c fwd_bias [dict get $tt name]]
    set l [dict get $c l]
    dict set o idw [dict create \
        pair [expr {[dict get $c pair_idw] * 1e-9}] \
        mirror [density $ctx nfet_01v8_lvt [dict get $l mirror] [dict get $c gm_id mirror] 0.5 0] \
        stage2 [density $ctx nfet_01v8_lvt [dict get $l stage2] [dict get $c gm_id stage2] 0.6 0]]
    set wp [dict get $::secgm::char::devices pfet_01v8 w]
    set wn [dict get $::secgm::char::devices nfet_01v8_lvt w]
    set ibias [dict get $design ibias]
    set bias [dict get $c bias_fingers]
    set trail {}
    set best {}
    set from $bias
    for {set tail [dict get $c tail_step]} {1} {incr tail [dict get $c tail_step]} {
        set it [expr {$ibias * $tail / double($bias)}]
        if {$ibias + $it > [dict get $o needs idd_max]} break
        # The pair's fingers are a multiple of 4, so that each of the layout's four
        # common-centroid segments is even and both its end dummies sit on TAIL
        set p [dict create bias $bias tail $tail cc 20.0 \
            pair [fingers [expr {$it / 2}] [dict get $o idw pair] $wp 4] \
            mirror [fingers [expr {$it / 2}] [dict get $o idw mirror] $wn]]

        # Pair and mirror first, with a first second stage, for the input capacitance
        set tag t$tail
        if {[catch {
            # The parasitics depend on the pair and mirror alone, so a first second stage as
            # large as the tail serves to measure them
            dict set p load [expr {max($tail, $from)}]
            dict set p stage2 [fingers [expr {$ibias * [dict get $p load] / double($bias)}] [dict get $o idw stage2] $wn]
            set devs [cell_devices $p $l]
            set measured [measure_all $o $devs [predict $o $devs {}] $tag-par]
            set par [dict map {name m} $measured {dict get $m par}]
            lassign [size_stage2 $o $p $par $from] p devs results rows
            set from [dict get $p load]
            set measured [measure_all $o $devs $results $tag]
            set par [dict map {name m} $measured {dict get $m par}]
            set results [predict $o $devs $par]
            set rows [constraints $o $results $measured]
        } message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "SECGM" && [lindex $code 2] in {SOLVE SIZE}} {
                lappend trail "tail $tail fingers: $message"
                set best [expr {$best eq "" ? [dict create message $message] : $best}]
                continue
            }
            return -options $options $message
        }
        set w [worst $rows]
        lappend trail [format "tail %d fingers (%.2f uA), pair %d, mirror %d, XMP3 %d, XMN3 %d, Cc %.2f um: worst %s at %s, %.4g %s against %.4g" \
            $tail [expr {$it * 1e6}] [dict get $p pair] [dict get $p mirror] [dict get $p load] [dict get $p stage2] [dict get $p cc] \
            [dict get $w constraint] [dict get $w corner] [dict get $w value] [dict get $w unit] [dict get $w limit]]
        set found [dict create p $p devices $devs results $results measured $measured rows $rows worst $w]
        if {[dict get $w margin] >= 0} {
            dict set found trail $trail
            dict set found vcmi [dict map {name r} $results {dict get $r ctx vcmi}]
            return $found
        }

        # A candidate over the current budget ends the search; what bound the one before
        # it is then the binding constraint
        set over [lsearch -inline -all -exact -index 1 [lmap r $rows {list [dict get $r margin] [dict get $r constraint]}] current]
        if {[llength [lmap x $over {expr {[lindex $x 0] < 0 ? 1 : [continue]}}]] && $best ne "" && [dict exists $best worst]} {
            dict set best over [format "the next candidate, a tail of %d fingers, needs %.3g uA" $tail \
                [tcl::mathfunc::max {*}[lmap r $rows {expr {[dict get $r constraint] eq "current" ? [dict get $r value] : [continue]}}]]]
            break
        }
        set best $found
        if {[dict get $w constraint] in {"tail VDS" "pair VDS" current}} break
    }
    if {$best eq "" || ![dict exists $best worst]} {
        set why [expr {$best eq "" ? "no tail current fits the current budget" : [dict get $best message]}]
        return -code error -errorcode {SECGM OTA REACH} "no sizing meets the target: $why"
    }
    set w [dict get $best worst]
    set over [expr {[dict exists $best over] ? "; [dict get $best over]" : ""}]
    return -code error -errorcode {SECGM OTA REACH} [format "no sizing within %.3g uA meets the target; the binding constraint is %s at %s: %.4g %s against %s %.4g%s (tried: %s)" \
        [expr {[dict get $o needs idd_max] * 1e6}] [dict get $w constraint] [dict get $w corner] [dict get $w value] [dict get $w unit] \
        [dict get $w sense] [dict get $w limit] $over [join $trail {; }]]
}

# Write the sizing report
# SIZED is what size returns. Returns the lines: the devices, the candidates tried, every
# constraint at every corner with its margin, and the corner that binds each.
proc ::secgm::ota::size_report {sized design needs} {
    set devs [dict get $sized devices]
    set c [dict get $design ota1]
    set lines [list "## Devices" "" [row device role fingers "W/L (um)" "as, ad, ps, pd of a finger"] [row --- --- --- --- ---]]
    dict for {name d} $devs {
        set j [expr {$name in {XMP1 XMP2} ? [join [lmap {k v} [junction [dict get $d w]] {format "%s %.4g" $k $v}] {, }] : ""}]
        lappend lines [row $name [dict get $d role] [dict get $d m] "[format %g [dict get $d w]]/[format %g [dict get $d l]]" $j]
    }
    set cc [lmap {name r} [dict get $sized results] {format "%s %.1f fF" $name [expr {[dict get $r cc] * 1e15}]}]
    lappend lines "" "Cc at each corner's capacitor corner: [join $cc {, }]." \
        "Pair current density [dict get $c pair_idw] nA/um; gm/ID at tt: mirror [dict get $c gm_id mirror], second stage [dict get $c gm_id stage2] S/A." \
        "" "## Candidates, least current first" ""
    foreach t [dict get $sized trail] {lappend lines "- $t"}

    lappend lines "" "## Operating point and figures per corner" "" \
        [row corner "VCMI (V)" "forward bias (V)" "V(TAIL) (V)" "V(N0) (V)" "V(N1) (V)" "cin (fF)" "UGF 1 pF (MHz)" "DC gain (dB)" "PM phi1 (deg)" "PM phi2 (deg)" "loop UGF phi2 (MHz)" "S_w (nV/rtHz)" "flicker (uV)" "white folded (uV)" "kT/C (uV)" "total (uV)" "input current (nA)"] \
        [row --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- ---]
    dict for {name r} [dict get $sized results] {
        set n [dict get $r op nodes]
        set f [dict get $r figures]
        set m [dict get $sized measured $name]
        set t [::secgm::eqn::inband_noise -temp [dict get $r corner temp] -cs [dict get $design cs1] \
            -osr [dict get $design osr] -sw [dict get $m sw] -beta_gbw [dict get $f phi2 ugf] -flicker [dict get $m flicker]]
        lappend lines [row $name [format %.4f [dict get $n INP]] [format %.4f [expr {[dict get $n TAIL] - [dict get $n INP]}]] \
            [format %.4f [dict get $n TAIL]] [format %.4f [dict get $n N0]] [format %.4f [dict get $n N1]] \
            [format %.1f [expr {[dict get $m cin] * 1e15}]] [format %.3f [expr {[dict get $f ol ugf] / 1e6}]] \
            [format %.2f [expr {20 * log10([dict get $f dc_gain])}]] [format %.1f [dict get $f phi1 pm]] [format %.1f [dict get $f phi2 pm]] \
            [format %.3f [expr {[dict get $f phi2 ugf] / 1e6}]] [format %.1f [expr {sqrt([dict get $m sw]) * 1e9}]] \
            [format %.1f [expr {sqrt([dict get $t flicker]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t white]) * 1e6}]] \
            [format %.1f [expr {sqrt([dict get $t ktc]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t total]) * 1e6}]] \
            [format %.3g [expr {[dict get $m iin] * 1e9}]]]
    }

    lappend lines "" "## Constraints at every corner" "" [row constraint corner value limit margin unit] [row --- --- --- --- --- ---]
    set binding [dict create]
    foreach r [dict get $sized rows] {
        set what [dict get $r constraint]
        lappend lines [row $what [dict get $r corner] [format %.4g [dict get $r value]] \
            "[expr {[dict get $r sense] eq "min" ? ">=" : "<="}] [format %.4g [dict get $r limit]]" \
            [format %+.4g [dict get $r margin]] [dict get $r unit]]
        if {![dict exists $binding $what] || [dict get $r margin] < [dict get $binding $what margin]} {
            dict set binding $what $r
        }
    }
    lappend lines "" "## The corner that binds each constraint" "" [row constraint corner margin unit] [row --- --- --- ---]
    dict for {what r} $binding {
        lappend lines [row $what [dict get $r corner] [format %+.4g [dict get $r margin]] [dict get $r unit]]
    }
    set w [dict get $sized worst]
    lappend lines "" "Least margin relative to its limit: [dict get $w constraint] at [dict get $w corner], [format %.4g [dict get $w value]] [dict get $w unit] against [format %.4g [dict get $w limit]]."
    return $lines
}
