# secgm OTA sizer

namespace eval ::secgm::size {
    namespace export junction fingers density cell_devices write_cell choices predict cc_side with_cc \
        constraints worst measure stage2 ota report idd_max write limits
    variable pi [expr {acos(-1)}]

    # Junction geometry of the input pair's fingers (um)
    # sd_len is layout/lib.tcl's source and drain length between gates. The layout splits a
    # pair device of m fingers into two segments, ceil(m/2) and floor(m/2) fingers, each one
    # diffusion of fingers in pairs that share their drain, a single finger last when the
    # count is odd, and poly dummies on field oxide at its ends: a segment of n fingers holds
    # floor(n/2) + 1 source strips and ceil(n/2) drain strips, each sd_len by w. junction
    # gives each finger its device's mean share of these strips, with each strip's whole
    # outline (2 w + 2 sd_len, gate edges included) as perimeter, as the extraction does.
    variable sd_len 0.29
}
package provide secgm::size 0.1
foreach module {check spice char lut eqn measure ota vcmi} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}
namespace eval ::secgm::size {namespace import ::secgm::ota::row}

# Give the pair's as, ad, ps and pd of a finger for a width W (um) and M fingers
proc ::secgm::size::junction {w m} {
    variable sd_len
    if {![string is double -strict $w] || $w <= 0} {
        return -code error -errorcode {SECGM SIZE USAGE} "junction: finger width '$w' is not a width above 0 um"
    }
    if {![string is integer -strict $m] || $m < 1} {
        return -code error -errorcode {SECGM SIZE USAGE} "junction: finger count '$m' is not a whole count of at least 1"
    }
    set src 0
    set drn 0
    foreach n [list [expr {($m + 1) / 2}] [expr {$m / 2}]] {
        if {$n == 0} continue
        incr src [expr {$n / 2 + 1}]
        incr drn [expr {($n + 1) / 2}]
    }
    set area [expr {$w * $sd_len}]
    set perim [expr {2.0 * ($w + $sd_len)}]
    return [dict create as [expr {$area * $src / $m}] ad [expr {$area * $drn / $m}] \
        ps [expr {$perim * $src / $m}] pd [expr {$perim * $drn / $m}]]
}

# Give the fingers of width W (um) that carry I (A) at a current density IDW (A/um)
# The count is rounded up, to a multiple of STEP.
proc ::secgm::size::fingers {i idw w {step 1}} {
    if {$i <= 0 || $idw <= 0 || $w <= 0} {
        return -code error -errorcode {SECGM SIZE USAGE} "fingers: current, density and width must be above 0"
    }
    set n [expr {int(ceil($i / ($idw * $w) / $step - 1e-9)) * $step}]
    return [expr {max($n, $step)}]
}

# Give a device's current density at a gm/ID (A/um)
# The lookup is at the sizing corner CTX, at VDS and VSB, on the falling side of gm/ID's
# peak.
proc ::secgm::size::density {ctx device l gm_id vds vsb} {
    set q [::secgm::lut::lookup -dir [dict get $ctx dir] -device $device -corner [dict get $ctx process] \
        -temp [dict get $ctx temp] -l [format %g $l] -vds $vds -vsb $vsb -gm_id $gm_id]
    return [dict get $q id_w]
}

# Make the cell's devices from finger counts
# P holds bias, tail, pair, mirror, stage2 and load (fingers), cc (the Miller MIM's side,
# um), and rz, the nulling resistor's model length (um), where the cell has one; L holds
# the design's lengths (pair, source, mirror, stage2). Widths are the tables'.
proc ::secgm::size::cell_devices {p l} {
    set wp [dict get $::secgm::char::devices pfet_01v8 w]
    set wn [dict get $::secgm::char::devices nfet_01v8_lvt w]
    set out [dict create]
    set models $::secgm::ota::models
    set topology $::secgm::ota::topology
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
            type [dict get $topology $name type] role [dict get $topology $name role] \
            w $w l [dict get $l $length] m [dict get $p $key]]
    }
    set side [dict get $p cc]
    if {[dict exists $p rz]} {
        set model sky130_fd_pr__res_xhigh_po_0p35
        dict set out XRZ [dict create model $model device [dict get $models $model device] type r \
            role [dict get $topology XRZ role] w [dict get $models $model w] l [dict get $p rz] m 1]
    }
    dict set out XCC [dict create model sky130_fd_pr__cap_mim_m3_1 device cap_mim_m3_1 type c \
        role {Miller capacitor} w $side l $side m 1]
    return $out
}

# Write the cell's netlist through a temporary name
# HEADER is a list of comment lines without the leading '* '. The pair carries as, ad, ps
# and pd from the layout's finger geometry.
proc ::secgm::size::write_cell {path devs header {cell sgm_ota1}} {
    set topology $::secgm::ota::topology
    set lines [lmap h $header {string cat "* " $h}]
    lappend lines ".subckt $cell INP INN OUT IBIAS VDD VSS"
    dict for {name d} $devs {
        set nodes [dict get $topology $name nodes]
        if {[dict get $d type] eq "r"} {
            # The resistor's model fixes its width
            lappend lines "$name [join $nodes] [dict get $d model] l=[format %g [dict get $d l]]"
            continue
        }
        set line "$name [join $nodes] [dict get $d model] w=[format %g [dict get $d w]] l=[format %g [dict get $d l]]"
        if {[dict get $d type] eq "c"} {
            append line " m=1"
        } else {
            if {$name in {XMP1 XMP2}} {
                dict for {k v} [junction [dict get $d w] [dict get $d m]] {append line " $k=[format %.4g $v]"}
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
# Returns WHICH's dict (ota1 or ota2) with every key there and checked. OTA2's choices add
# noise_share, the greatest part of the noise room, in rms, that its noise may take once
# the first integrator has shaped it.
proc ::secgm::size::choices {design corners {which ota1}} {
    if {![dict exists $design $which]} {
        return -code error -errorcode {SECGM SIZE DESIGN} "the design gives no $which sizing choices"
    }
    set c [dict get $design $which]
    if {[catch {dict size $c}]} {
        return -code error -errorcode {SECGM SIZE DESIGN} "the design's $which is not a dict"
    }
    set keys {
        bias_fingers {count -min 1} tail_step {count -min 1} ugf_layout {number -min 1 -max 2}
        pm_layout {number -min 0 -max 30} sigmas {number -min 0 -max 10} settle_margin {number -min 1} headroom {number -min 0}
        pair_vds {number -min 0} out_vds {number -min 0} dac_edge {number -min 0} offset_budget {number -above 0}
        stage2_max {count -min 1} pair_idw {number -above 0}
        nulling_l {number -min 0.66 -max 100}
    }
    if {$which eq "ota2"} {lappend keys noise_share {number -above 0 -max 1}}
    foreach {key check} $keys {
        if {![dict exists $c $key]} {
            return -code error -errorcode {SECGM SIZE DESIGN} "the design's $which gives no $key"
        }
        if {[catch {::secgm::check::[lindex $check 0] "$which $key" [dict get $c $key] {*}[lrange $check 1 end]} message]} {
            return -code error -errorcode {SECGM SIZE DESIGN} $message
        }
    }
    foreach {key parts bounds} {
        l {pair source mirror stage2} {-min 0.58 -why "the layout draws no shorter OTA gate"}
        gm_id {mirror stage2} {-above 0}
    } {
        if {![dict exists $c $key]} {
            return -code error -errorcode {SECGM SIZE DESIGN} "the design's $which gives no $key"
        }
        foreach part $parts {
            if {![dict exists $c $key $part]} {
                return -code error -errorcode {SECGM SIZE DESIGN} "the design's $which gives no $key of the $part"
            }
            if {[catch {::secgm::check::number "$which $key of the $part" [dict get $c $key $part] {*}$bounds} message]} {
                return -code error -errorcode {SECGM SIZE DESIGN} $message
            }
        }
    }
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $design sndr_goal $name]} {
            return -code error -errorcode {SECGM SIZE DESIGN} "the design gives no sndr_goal at $name"
        }
    }
    return $c
}

# Solve and model every corner of one candidate from the tables
# PAR gives each corner's parasitics (secgm::measure::parasitics) from a measurement run, or
# none before one.
# Returns per corner: ctx, op, ss, cc, model and figures.
proc ::secgm::size::predict {o devs par} {
    set design [dict get $o design]
    set c [dict get $o choices]
    set out [dict create]
    foreach corner [dict get $o corners] {
        set name [dict get $corner name]
        set ctx [dict create dir [dict get $o lut] vcm [dict get $design vcm] ibias [dict get $design ibias] \
            loads [::secgm::ota::loads $design [dict get $o which]] params [::secgm::ota::params $design [dict get $o which]] \
            process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd]]
        if {![dict exists $o vcmi $name]} {
            return -code error -errorcode {SECGM SIZE DESIGN} "no VCMI is given for corner $name"
        }
        dict set ctx vcmi [dict get $o vcmi $name]
        set op [::secgm::ota::solve $ctx $devs]
        set ss [::secgm::ota::smallsignal $ctx $devs $op]
        set xcc [dict get $devs XCC]
        set cc [::secgm::ota::mim [dict get $o lib] $corner [dict get $xcc w] [dict get $xcc l] [dict get $xcc m]]
        set m [::secgm::ota::model $ss $cc [expr {[dict exists $par $name] ? [dict get $par $name] : {}}]]
        dict set out $name [dict create corner $corner ctx $ctx op $op ss $ss cc $cc model $m figures [::secgm::ota::figures $m [dict get $ctx loads]]]
    }
    return $out
}

# Find the Miller capacitor's side (um) that puts the least UGF into 1 pF on TARGET (Hz)
# The UGF falls as Cc grows, so the side is bisected to 0.05 um, rounded down. A side
# under 5 um or over 60 um is refused.
proc ::secgm::size::cc_side {o corners target} {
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
        return -code error -errorcode {SECGM SIZE CC} "even a Cc of 5 x 5 um gives less than [format %.3g [expr {$target / 1e6}]] MHz into 1 pF"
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
proc ::secgm::size::with_cc {o results side} {
    dict map {name r} $results {
        set cc [::secgm::ota::mim [dict get $o lib] [dict get $r corner] $side $side 1]
        set m [dict replace [dict get $r model] cc $cc]
        dict replace $r cc $cc model $m figures [::secgm::ota::figures $m [dict get $r ctx loads]]
    }
}

# Give every constraint's figure, limit and margin at every corner of a candidate
# R holds each corner's prediction, with measured noise and cin when MEASURED is given.
# Returns a list of dicts: constraint, corner, value, limit, sense (min or max), margin
# (value less limit, or limit less value, in the constraint's unit), unit.
proc ::secgm::size::constraints {o results measured} {
    variable pi
    set design [dict get $o design]
    set c [dict get $o choices]
    set needs [dict get $o needs]
    set which [dict get $o which]
    set out {}
    set u [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set step [dict get $needs step]
    set goal [tcl::mathfunc::max {*}[dict values [dict get $design sndr_goal]]]
    set bits [::secgm::eqn::bits -sndr $goal]
    set dv [dict get $needs dv]
    set peak_out [expr {$which eq "ota1" ? [dict get $design out_range] : [dict get $needs x2_offset_peak_v]}]
    set lim [limits $o]
    dict for {name r} $results {
        set f [dict get $r figures]
        set n [dict get $r op nodes]
        set vdd [dict get $r ctx vdd]
        set vcm [dict get $r ctx vcm]
        set l [dict get $r ctx loads]
        set currents [dict get $r op currents]
        set row [list apply {{name what value limit sense unit} {
            set margin [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
            dict create constraint $what corner $name value $value limit $limit sense $sense margin $margin unit $unit
        }} $name]
        lappend out [{*}$row "tail VDS" [expr {$vdd - [dict get $n TAIL]}] [dict get $c headroom] min V]
        lappend out [{*}$row "pair VDS" [expr {[dict get $n TAIL] - max([dict get $n N0], [dict get $n N1])}] [dict get $c pair_vds] min V]
        set static [expr {[dict get $n TAIL] - [dict get $n INP]}]
        lappend out [{*}$row "static forward bias, least" [expr {min($static, [dict get $n TAIL] - [dict get $n INN])}] 0.1 min V]
        lappend out [{*}$row "output range, XMP3 VDS at the peak" [expr {$vdd - $vcm - $peak_out}] [dict get $c out_vds] min V]
        lappend out [{*}$row "output range, XMN3 VDS at the trough" [expr {$vcm - $peak_out}] [dict get $c out_vds] min V]
        lappend out [{*}$row "UGF into 1 pF" [expr {[dict get $f ol ugf] / 1e6}] [dict get $lim ugf] min MHz]
        lappend out [{*}$row "DC gain" [expr {20 * log10([dict get $f dc_gain])}] [expr {max([dict get $needs gain_min], [dict get $needs gain_db])}] min dB]
        lappend out [{*}$row "PM, lesser phase" [expr {min([dict get $f phi1 pm], [dict get $f phi2 pm])}] [dict get $lim pm] min deg]
        set sr [::secgm::ota::slew $currents [dict get $r cc] [dict get $f phi2 c2]]
        if {[catch {::secgm::eqn::gbw_settle -step $step -sr $sr -beta [dict get $f phi2 beta] -phase [expr {0.5 / [dict get $design fs]}] \
                -nonoverlap [dict get $design nonoverlap] -bits $bits} need]} {
            set need inf
        }
        # gbw_settle gives a GBW; the loop's UGF is beta times it
        lappend out [{*}$row "phi2 loop UGF for settling" [expr {[dict get $f phi2 ugf] / 1e6}] \
            [expr {$need * [dict get $f phi2 beta] * [dict get $c settle_margin] / 1e6}] min MHz]
        set tau [expr {1.0 / (2 * $pi * max([dict get $f phi2 ugf], 1.0))}]
        # The equation reads the kick low (secgm:eqn-peak-bias), so a measured candidate
        # takes the kick deck's simulated peak
        if {[dict exists $measured $name kick]} {
            set peak [dict get $measured $name kick peak]
        } else {
            set peak [dict get [::secgm::eqn::peak_bias -static $static -dv $dv -cs [dict get $l cs] -cf [dict get $l cf] \
                -cin [expr {[dict get $l cpin] + [dict get $r model cin]}] -tau_edge [dict get $c dac_edge] -tau_ota $tau] peak]
        }
        lappend out [{*}$row "peak forward bias" $peak 0.3 max V]
        set idd [expr {[dict get $currents ibias] + [dict get $currents tail] + [dict get $currents stage2]}]
        lappend out [{*}$row "current" [expr {$idd * 1e6}] [dict get $lim idd] max uA]
        if {[dict exists $measured $name]} {
            set m [dict get $measured $name]
            set t [::secgm::eqn::inband_noise -temp [dict get $r corner temp] -cs [dict get $l cs] \
                -osr [dict get $design osr] -sw [dict get $m sw] -beta_gbw [dict get $f phi2 ugf] -flicker [dict get $m flicker]]
            set signal [expr {([dict get $design fullscale] * $u) ** 2 / 2}]
            set qd [expr {$signal * 10 ** (-[dict get $needs qd_db] / 10.0)}]
            if {$which eq "ota1"} {
                set sndr [expr {10 * log10($signal / ([dict get $t total] + $qd))}]
                lappend out [{*}$row "SNDR allowed by noise" $sndr [dict get $design sndr_goal $name] min dB]
            } else {
                set room [::secgm::eqn::noise_room -fullscale [dict get $design fullscale] -amp_dbfs [dict get $design amp_dbfs] \
                    -sndr [dict get $design sndr_goal $name] -margin 0 -qd_db [dict get $needs qd_db]]
                lappend out [{*}$row "noise at the modulator input" [expr {[shaped $design [dict get $t total]] * 1e6}] \
                    [expr {[dict get $c noise_share] * sqrt([dict get $room room]) * 1e6}] max uV]
            }
            set offset [expr {[dict get $m iin] / ([dict get $design fs] * [dict get $l cs])}]
            lappend out [{*}$row "junction offset" [expr {$offset * 1e3}] [expr {[dict get $c offset_budget] * 1e3}] max mV]
        }
    }
    return $out
}

# Refer OTA2's in-band noise power (V2) to the modulator's input (V rms)
proc ::secgm::size::shaped {design power} {
    return [expr {sqrt($power) * [::secgm::ota::shaping $design]}]
}

# Give the limits of the rows that carry mismatch margins
# Returns ugf (UGF into 1 pF, MHz), pm (the lesser phase margin, deg) and idd (the
# current, uA). Each is the specification's limit (the project's row otaN_idd for the
# current) moved by a layout share and by the design's sigmas times the mismatch sigma of
# the figure at its weakest corner, from O's spread (secgm::mismatch::read):
#   ugf  ugf_min ugf_layout / (1 - sigmas sigma/nominal)
#   pm   pm_min + pm_layout + sigmas sigma
#   idd  idd_max / (1 + sigmas sigma/nominal)
# The UGF's and the current's sigmas scale with the figure, so a prediction at its limit
# keeps, less the layout share, exactly sigmas of its own sigma to the specification's
# limit. The current has no layout share: the extracted cells draw what the tables predict.
proc ::secgm::size::limits {o} {
    if {![dict exists $o spread]} {
        return -code error -errorcode {SECGM SIZE USAGE} "the sizer was given no mismatch spread"
    }
    set c [dict get $o choices]
    set needs [dict get $o needs]
    set k [dict get $c sigmas]
    set spread [dict get $o spread]
    set rel [dict map {figure r} $spread {expr {[dict get $r sigma] / [dict get $r nominal]}}]
    if {$k * [dict get $rel ugf] >= 1} {
        return -code error -errorcode {SECGM SIZE DESIGN} [format "%g sigmas of the UGF's spread, %.3g %% each, leave no UGF that meets its limit" $k [expr {100 * [dict get $rel ugf]}]]
    }
    return [dict create \
        ugf [expr {[dict get $needs ugf_min] * [dict get $c ugf_layout] / (1 - $k * [dict get $rel ugf])}] \
        pm [expr {[dict get $needs pm_min] + [dict get $c pm_layout] + $k * [dict get $spread pm sigma]}] \
        idd [expr {[dict get $needs idd_max] * 1e6 / (1 + $k * [dict get $rel idd])}]]
}

# Give the worst row of a constraint list, the least margin relative to its limit
proc ::secgm::size::worst {rows} {
    set best {}
    foreach r $rows {
        set rel [expr {[dict get $r limit] == 0 ? [dict get $r margin] : [dict get $r margin] / abs([dict get $r limit])}]
        if {$best eq "" || $rel < [lindex $best 0]} {set best [list $rel $r]}
    }
    return [lindex $best 1]
}

# Measure the noise, input current and input capacitance of a candidate at every corner
proc ::secgm::size::measure {o devs results tag} {
    set dir [file join [dict get $o run] $tag]
    file mkdir $dir
    set name [::secgm::ota::integrator [dict get $o which] cell]
    set cell [file join $dir $name.spice]
    write_cell $cell $devs [list "$name candidate $tag of bin/secgm size [dict get $o which]"] $name
    set out [dict create]
    set design [dict get $o design]
    set band [list 1.0 [expr {[dict get $design fs] / (2.0 * [dict get $design osr])}]]
    dict for {name r} $results {
        set meas [::secgm::measure::run [file join $dir $name] [dict get $r corner] [dict get $o lib] [dict get $o bench] $cell $devs $band [dict get $r ctx]]
        set white [::secgm::measure::floor [dict get $meas white]]
        set sw [dict get $white sw]
        set flicker [expr {[dict get $meas inband total] - $sw * ([lindex $band 1] - [lindex $band 0])}]
        if {$flicker < 0} {
            return -code error -errorcode {SECGM SIZE NOISE} "$name: the band's noise is below its white floor's part: the spectrum is not read right"
        }
        set par [::secgm::measure::parasitics $meas]
        dict set out $name [dict create sw $sw flicker $flicker par $par cin [dict get $par inn] iin [dict get $meas iin] meas $meas]
        if {[dict exists $o kick]} {
            set kdir [file join $dir $name-kick]
            set header [concat [::secgm::spice::corner_header [dict get $r corner] [dict get $o lib]] [list ".include $cell"]]
            ::secgm::spice::write_text $kdir $header [::secgm::measure::kick_deck [dict get $o kick] [dict get $r ctx] $design [dict get $o choices dac_edge]] \
                {"set ngbehavior=hsa" "set ng_nomodcheck"}
            dict set out $name kick [::secgm::measure::kick_parse [::secgm::spice::run $kdir]]
        }
    }
    return $out
}

# Size the second stage and Cc of one candidate
# XMP3's fingers rise from the bias diode's count in steps of it, up to stage2_max, until
# every predicted constraint holds at every corner; at each count Cc is the largest that
# keeps the least UGF into 1 pF at its limit (secgm::size::limits). XMN3 takes XMP3's
# current at its gm/ID. Only a phase margin or settling shortfall asks for more current;
# any other stops the search. Every tail starts again from the least count, because the
# phase margin at a fixed UGF depends on the second stage, not on the tail. Returns the
# last count's p, devices, results and rows.
proc ::secgm::size::stage2 {o p par} {
    set c [dict get $o choices]
    set target [expr {[dict get [limits $o] ugf] * 1e6}]
    set last {}
    for {set m3 [dict get $p bias]} {$m3 <= [dict get $c stage2_max]} {incr m3 [dict get $p bias]} {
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

# Size an OTA
# O holds which (ota1 or ota2), root, lut, run, design, corners, lib, bench (its open-loop
# bench), vcmi (the replica's VCMI per corner), needs (from secgm::ota::needs, with
# idd_max) and spread (the cell's mismatch spread, secgm::mismatch::read). The tail rises in tail_step fingers until every constraint holds at every
# corner. Returns a dict of devices, results (per corner), measured (per corner), rows and
# trail (one line per candidate tried). A target past reach is an error that names the
# binding constraint and its corner.
proc ::secgm::size::ota {o} {
    set design [dict get $o design]
    set c [choices $design [dict get $o corners] [dict get $o which]]
    dict set o choices $c
    set tt [lindex [dict get $o corners] 0]
    foreach corner [dict get $o corners] {
        if {[dict get $corner name] eq "tt"} {set tt $corner}
    }
    set ctx [dict create dir [dict get $o lut] process [dict get $tt process] temp [dict get $tt temp]]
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
    for {set tail [dict get $c tail_step]} {1} {incr tail [dict get $c tail_step]} {
        set it [expr {$ibias * $tail / double($bias)}]
        if {$ibias + $it > [dict get $o needs idd_max]} break
        # The pair's fingers are a multiple of 4, so that each of the layout's four
        # common-centroid segments is even and ends in source strips on TAIL
        set p [dict create bias $bias tail $tail cc 20.0 rz [dict get $c nulling_l] \
            pair [fingers [expr {$it / 2}] [dict get $o idw pair] $wp 4] \
            mirror [fingers [expr {$it / 2}] [dict get $o idw mirror] $wn]]

        # Pair and mirror first, with a first second stage, for the input capacitance
        set tag t$tail
        if {[catch {
            # The parasitics depend on the pair and mirror alone, so a first second stage as
            # large as the tail serves to measure them
            dict set p load [expr {max($tail, $bias)}]
            dict set p stage2 [fingers [expr {$ibias * [dict get $p load] / double($bias)}] [dict get $o idw stage2] $wn]
            set devs [cell_devices $p $l]
            set measured [measure $o $devs [predict $o $devs {}] $tag-par]
            set par [dict map {name m} $measured {dict get $m par}]
            lassign [stage2 $o $p $par] p devs results rows
            set measured [measure $o $devs $results $tag]
            set par [dict map {name m} $measured {dict get $m par}]
            set results [predict $o $devs $par]
            set rows [constraints $o $results $measured]
        } message options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 2] in {{SECGM OTA SOLVE} {SECGM SIZE CC}}} {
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
        set found [dict create p $p devices $devs results $results measured $measured rows $rows worst $w \
            limits [limits $o] spread [dict get $o spread]]
        if {[dict get $w margin] >= 0} {
            dict set found trail $trail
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
        return -code error -errorcode {SECGM SIZE REACH} "no sizing meets the target: $why"
    }
    set w [dict get $best worst]
    set over [expr {[dict exists $best over] ? "; [dict get $best over]" : ""}]
    return -code error -errorcode {SECGM SIZE REACH} [format "no sizing within %.3g uA meets the target; the binding constraint is %s at %s: %.4g %s against %s %.4g%s (tried: %s)" \
        [expr {[dict get $o needs idd_max] * 1e6}] [dict get $w constraint] [dict get $w corner] [dict get $w value] [dict get $w unit] \
        [dict get $w sense] [dict get $w limit] $over [join $trail {; }]]
}

# Write the sizing report
# SIZED is what size returns. Returns the lines: the devices, the candidates tried, every
# constraint at every corner with its margin, and the corner that binds each. OTA2's
# report adds its output range against a single stage's and its noise at the input.
proc ::secgm::size::report {sized design needs {which ota1}} {
    set devs [dict get $sized devices]
    set c [dict get $design $which]
    set lines [list "## Devices" "" [row device role fingers "W/L (um)" "as, ad, ps, pd of a finger"] [row --- --- --- --- ---]]
    dict for {name d} $devs {
        set j [expr {$name in {XMP1 XMP2} ? [join [lmap {k v} [junction [dict get $d w] [dict get $d m]] {format "%s %.4g" $k $v}] {, }] : ""}]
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
    set totals [dict create]
    dict for {name r} [dict get $sized results] {
        set n [dict get $r op nodes]
        set f [dict get $r figures]
        set m [dict get $sized measured $name]
        set t [::secgm::eqn::inband_noise -temp [dict get $r corner temp] -cs [dict get $r ctx loads cs] \
            -osr [dict get $design osr] -sw [dict get $m sw] -beta_gbw [dict get $f phi2 ugf] -flicker [dict get $m flicker]]
        dict set totals $name [dict get $t total]
        lappend lines [row $name [format %.4f [dict get $n INP]] [format %.4f [expr {[dict get $n TAIL] - [dict get $n INP]}]] \
            [format %.4f [dict get $n TAIL]] [format %.4f [dict get $n N0]] [format %.4f [dict get $n N1]] \
            [format %.1f [expr {[dict get $m cin] * 1e15}]] [format %.3f [expr {[dict get $f ol ugf] / 1e6}]] \
            [format %.2f [expr {20 * log10([dict get $f dc_gain])}]] [format %.1f [dict get $f phi1 pm]] [format %.1f [dict get $f phi2 pm]] \
            [format %.3f [expr {[dict get $f phi2 ugf] / 1e6}]] [format %.1f [expr {sqrt([dict get $m sw]) * 1e9}]] \
            [format %.1f [expr {sqrt([dict get $t flicker]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t white]) * 1e6}]] \
            [format %.1f [expr {sqrt([dict get $t ktc]) * 1e6}]] [format %.1f [expr {sqrt([dict get $t total]) * 1e6}]] \
            [format %.3g [expr {[dict get $m iin] * 1e9}]]]
    }

    # State OTA2's range and noise
    if {$which eq "ota2"} {
        set x2 [dict get $needs x2_offset_peak_v]
        lappend lines "" "## Output range" "" \
            "x2 peaks at [format %.4f [dict get $needs x2_peak_v]] V about VCM in the ideal loop, and at [format %.4f $x2] V with OTA1's junction offset budget, [format %g [expr {[dict get $needs offset_v] * 1e3}]] mV, at the input (design review R14)." \
            "A single stage would put OUT on the pair's drain, whose ceiling is V(TAIL) less the pair's least VDS, [format %g [dict get $c pair_vds]] V. Its DC gain would be the first stage's alone." \
            "" [row corner "x2 peak, high (V)" "single stage ceiling (V)" "single stage holds x2" "two-stage XMP3 VDS at the peak (V)" "two-stage XMN3 VDS at the trough (V)"] \
            [row --- --- --- --- --- ---]
        dict for {name r} [dict get $sized results] {
            set n [dict get $r op nodes]
            set vcm [dict get $r ctx vcm]
            set ceiling [expr {[dict get $n TAIL] - [dict get $c pair_vds]}]
            lappend lines [row $name [format %.4f [expr {$vcm + $x2}]] [format %.4f $ceiling] \
                [expr {$vcm + $x2 <= $ceiling ? "yes" : "no"}] [format %.4f [expr {[dict get $r ctx vdd] - $vcm - $x2}]] \
                [format %.4f [expr {$vcm - $x2}]]]
        }
        lappend lines "" "## Noise at the modulator's input" "" \
            "OTA2's in-band noise adds to x1, so the first integrator shapes it by |1 - z^-1| / k1 before it reaches the input: a factor of [format %.4f [shaped $design 1.0]] in rms over a white band." \
            "" [row corner "OTA2 in-band (uV)" "at the input (uV)" "share of the room (%)"] [row --- --- --- ---]
        dict for {name total} $totals {
            set room [::secgm::eqn::noise_room -fullscale [dict get $design fullscale] -amp_dbfs [dict get $design amp_dbfs] \
                -sndr [dict get $design sndr_goal $name] -margin 0 -qd_db [dict get $needs qd_db]]
            set at [shaped $design $total]
            lappend lines [row $name [format %.1f [expr {sqrt($total) * 1e6}]] [format %.2f [expr {$at * 1e6}]] \
                [format %.1f [expr {100 * $at / sqrt([dict get $room room])}]]]
        }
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
    lappend lines {*}[mismatch_report $sized $c $needs $binding]
    set w [dict get $sized worst]
    lappend lines "" "Least margin relative to its limit: [dict get $w constraint] at [dict get $w corner], [format %.4g [dict get $w value]] [dict get $w unit] against [format %.4g [dict get $w limit]]."
    return $lines
}

# Give the report's lines on the mismatch margins
# For each figure with a mismatch margin, the corner and sigma of its spread, the limit,
# the prediction there, what the layout share leaves of it, and its margin over the
# specification's limit in sigmas; then the current at its worst corner with its spread.
# BINDING is each constraint's least-margin row.
proc ::secgm::size::mismatch_report {sized c needs binding} {
    set k [dict get $c sigmas]
    set spread [dict get $sized spread]
    set lim [dict get $sized limits]
    set lines [list "" "## Mismatch margins" "" \
        "Each limit below is the specification's moved by a layout share and by [format %g $k] sigmas of mismatch, each sigma from 30 samples of the extracted cell at the figure's weakest corner (design/mismatch.csv, make mismatch). The margin in sigmas is the prediction at that corner, less the layout share, over the specification's limit." \
        "" [row figure "sigma's corner" sigma "sigma/nominal (%)" "limit" "predicted there" "less the layout share" "specification" "margin (sigmas)" "weakest predicted corner"] \
        [row --- --- --- --- --- --- --- --- --- ---]]
    foreach {figure what unit} {ugf "UGF into 1 pF" MHz pm "PM, lesser phase" deg idd current uA} {
        set s [dict get $spread $figure]
        set corner [dict get $s corner]
        set value {}
        foreach r [dict get $sized rows] {
            if {[dict get $r constraint] eq $what && [dict get $r corner] eq $corner} {set value [dict get $r value]}
        }
        set rel [expr {[dict get $s sigma] / [dict get $s nominal]}]
        set sense [expr {$figure eq "idd" ? "<=" : ">="}]
        if {$value eq ""} {
            # A run narrowed by -corners may leave out the corner of the sigma
            lappend lines [row $what $corner [format %.4g [dict get $s sigma]] [format %.2f [expr {100 * $rel}]] \
                "$sense [format %.4g [dict get $lim $figure]] $unit" "not sized at $corner" - - - [dict get $binding $what corner]]
            continue
        }
        switch -- $figure {
            ugf {
                set spec [dict get $needs ugf_min]
                set left [expr {$value / [dict get $c ugf_layout]}]
                set sig [expr {($left - $spec) / ($rel * $left)}]
                set sigma [format "%.4g MHz" [dict get $s sigma]]
            }
            pm {
                set spec [dict get $needs pm_min]
                set left [expr {$value - [dict get $c pm_layout]}]
                set sig [expr {($left - $spec) / [dict get $s sigma]}]
                set sigma [format "%.3g deg" [dict get $s sigma]]
            }
            idd {
                set spec [expr {[dict get $needs idd_max] * 1e6}]
                set left $value
                set sig [expr {($spec - $left) / ($rel * $left)}]
                set sigma [format "%.3g uA" [dict get $s sigma]]
            }
        }
        lappend lines [row $what $corner $sigma [format %.2f [expr {100 * $rel}]] "$sense [format %.4g [dict get $lim $figure]] $unit" \
            [format "%.4g %s" $value $unit] [format "%.4g %s" $left $unit] "$sense [format %g $spec] $unit" [format %.2f $sig] \
            [dict get $binding $what corner]]
    }
    set rel [expr {[dict get $spread idd sigma] / [dict get $spread idd nominal]}]
    set worst [dict get $binding current]
    set high [expr {[dict get $worst value] * (1 + $k * $rel)}]
    lappend lines "" [format "The current is greatest at %s: %.4g uA predicted, with a mismatch sigma of %.3g uA (%.2f %%), so %.4g uA at %g sigmas, against the budget of %g uA." \
        [dict get $worst corner] [dict get $worst value] [expr {$rel * [dict get $worst value]}] [expr {100 * $rel}] $high $k \
        [format %g [expr {[dict get $needs idd_max] * 1e6}]]]
    return $lines
}

# Read an OTA's current budget from the project's rows (A)
# CONFIG is signoff/dsm.toml, whose row WHICH_idd bounds the OTA's current.
proc ::secgm::size::idd_max {config {which ota1}} {
    set rows [::secgm::spice::specs $config]
    if {![dict exists $rows ${which}_idd max]} {
        return -code error -errorcode {SECGM SIZE SPEC} "[file tail $config] has no row ${which}_idd with a max"
    }
    return [expr {[::secgm::check::number "${which}_idd max" [dict get $rows ${which}_idd max] -above 0] * 1e-6}]
}

# Write the sized cell through a temporary name
# COMMAND names what made it in the file's first line. It names no output path, so the
# file is the same wherever it is written.
proc ::secgm::size::write {sized cell command {which ota1}} {
    set name [::secgm::ota::integrator $which cell]
    set what [expr {$which eq "ota1" ? "first" : "second"}]
    write_cell $cell [dict get $sized devices] [list \
        "$name: $what-integrator bulk-driven OTA, generated by $command (make size); do not edit" \
        "Sized by secgm from design/dsm.tcl and the tables of make char; as, ad, ps and pd of the pair" \
        "follow the layout's finger geometry. TAIL, N0 and N1 are labelled in the layout's top cell," \
        "so benches can still probe them in a fault copy whose LVS fails. Keep the names."] $name
}
