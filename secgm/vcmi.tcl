# secgm VCMI replica

namespace eval ::secgm::vcmi {
    namespace export devices solve smallsignal level into size write report
    variable pi [expr {acos(-1)}]

    # The replica that makes VCMI
    # XMF's gate sits at VSS as the input pair's gates do, so its source tracks the pair's
    # source over process and temperature. It runs at a far lower current density than
    # the pair, so VCMI sits below the pair's source by the forward bias. Its well is on
    # SR, the source of XMR, a copy of the input device at the pair's density whose well
    # is VCMI, so XMF's well sits the forward bias above its source.
    variable topology {
        XMB {nodes {IBIAS IBIAS VDD VDD} type p role {bias diode}}
        XMT {nodes {SR IBIAS VDD VDD} type p role {replica tail}}
        XMR {nodes {VSS VSS SR VCMI} type p role {input device replica}}
        XMS {nodes {VCMI IBIAS VDD VDD} type p role {level source}}
        XMF {nodes {VSS VSS VCMI SR} type p role {level device}}
        XCD {nodes {VCMI VSS} type c role {decoupling capacitor}}
    }
    variable ports {VCMI IBIAS VDD VSS}
}
package provide secgm::vcmi 0.1
foreach module {check spice char lut ota} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Read the cell's devices and check them against the topology
# Returns a dict of device name (upper case) to model, device, type, role, w, l and m.
proc ::secgm::vcmi::devices {path {cell sgm_vcmi}} {
    variable topology
    variable ports
    return [::secgm::ota::read_topology $path $cell $ports $topology {} {SECGM VCMI TOPOLOGY} "the replica's analysis"]
}

# Solve the replica's operating point at one corner
# CTX holds dir, process, temp, vdd and ibias. The bias diode sets the sources' VSG. At a
# trial VCMI, SR is where XMR carries XMT's current with its well at VCMI; VCMI is then
# where XMF, its well on SR, carries XMS's current. Returns nodes (VCMI, SR, IBIAS),
# each device's vgs, vds and vsb as magnitudes in its own sense, and the currents.
proc ::secgm::vcmi::solve {ctx devs} {
    set vdd [dict get $ctx vdd]
    set vsgb [::secgm::ota::bisect "XMB at IBIAS" [list ::secgm::ota::miss $ctx [dict get $devs XMB] [dict get $ctx ibias] {} 0] 0.01 $vdd]
    set replica [::secgm::ota::grid $ctx [dict get $devs XMR]]
    set source [::secgm::ota::grid $ctx [dict get $devs XMT]]

    # SR at a trial VCMI
    set sr_at [list apply {{ctx devs vsgb replica source v} {
        set vdd [dict get $ctx vdd]
        set fn [list apply {{ctx devs vsgb v sr} {
            set it [::secgm::ota::current $ctx [dict get $devs XMT] $vsgb [expr {[dict get $ctx vdd] - $sr}] 0]
            expr {[::secgm::ota::current $ctx [dict get $devs XMR] $sr $sr [expr {$v - $sr}]] - $it}
        }} $ctx $devs $vsgb $v]
        set lo [expr {max($v - [dict get $replica vsb_max], [dict get $replica vds_min])}]
        set hi [expr {min($v - [dict get $replica vsb_min], $vdd - [dict get $source vds_min])}]
        ::secgm::ota::bisect "V(SR) at VCMI [format %.4g $v] V" $fn $lo $hi
    }} $ctx $devs $vsgb $replica $source]

    # VCMI where XMF carries XMS's current
    # Where XMR can't carry the tail's current even at the tables' greatest forward bias,
    # that bias stands in for SR, and XMF's well is held on its table's grid, so the
    # bracket's ends still have their signs
    set level_grid [::secgm::ota::grid $ctx [dict get $devs XMF]]
    set fn [list apply {{ctx devs vsgb sr_at replica level_grid v} {
        if {[catch {{*}$sr_at $v} sr options]} {
            if {[lrange [dict get $options -errorcode] 0 2] ne {SECGM OTA SOLVE}} {return -options $options $sr}
            set sr [expr {$v - [dict get $replica vsb_min]}]
        }
        set vsb [expr {min(max($sr - $v, [dict get $level_grid vsb_min]), [dict get $level_grid vsb_max])}]
        set is [::secgm::ota::current $ctx [dict get $devs XMS] $vsgb [expr {[dict get $ctx vdd] - $v}] 0]
        expr {[::secgm::ota::current $ctx [dict get $devs XMF] $v $v $vsb] - $is}
    }} $ctx $devs $vsgb $sr_at $replica $level_grid]
    set level [grid_level $ctx $devs]
    set v [::secgm::ota::bisect "VCMI" $fn [lindex $level 0] [lindex $level 1]]
    set sr [{*}$sr_at $v]
    set it [::secgm::ota::current $ctx [dict get $devs XMT] $vsgb [expr {$vdd - $sr}] 0]
    set is [::secgm::ota::current $ctx [dict get $devs XMS] $vsgb [expr {$vdd - $v}] 0]
    set ops [dict create \
        XMB [list vgs $vsgb vds $vsgb vsb 0.0] \
        XMT [list vgs $vsgb vds [expr {$vdd - $sr}] vsb 0.0] \
        XMR [list vgs $sr vds $sr vsb [expr {$v - $sr}]] \
        XMS [list vgs $vsgb vds [expr {$vdd - $v}] vsb 0.0] \
        XMF [list vgs $v vds $v vsb [expr {$sr - $v}]]]
    return [dict create ops $ops nodes [dict create VCMI $v SR $sr IBIAS [expr {$vdd - $vsgb}]] \
        currents [dict create ibias [dict get $ctx ibias] tail $it level $is]]
}

# Give the VCMI range the tables hold for XMF and XMS
proc ::secgm::vcmi::grid_level {ctx devs} {
    set vdd [dict get $ctx vdd]
    set level [::secgm::ota::grid $ctx [dict get $devs XMF]]
    set source [::secgm::ota::grid $ctx [dict get $devs XMS]]
    return [list [expr {max([dict get $level vds_min], 0.05)}] [expr {$vdd - [dict get $source vds_min]}]]
}

# Give each transistor's small-signal figures at its operating point
proc ::secgm::vcmi::smallsignal {ctx devs op} {
    variable pi
    set out [dict create]
    dict for {name o} [dict get $op ops] {
        set q [::secgm::ota::at $ctx [dict get $devs $name] [dict get $o vgs] [dict get $o vds] [dict get $o vsb]]
        set id [dict get $q id]
        set gm [expr {[dict get $q gm_id] * $id}]
        dict set out $name [dict merge $o [dict create id $id gm $gm gmb [expr {[dict get $q gmb_id] * $id}] \
            gds [expr {[dict get $q gds_id] * $id}]]]
    }
    return $out
}

# Give VCMI and the replica's forward bias at every corner
# O holds lut, design (for ibias) and corners. Returns per corner ctx, op, ss, vcmi,
# forward bias (V(SR) - VCMI) and the output resistance 1/(gm + gmb + gds) of XMF with
# XMS's gds beside it.
proc ::secgm::vcmi::level {o devs} {
    set out [dict create]
    foreach corner [dict get $o corners] {
        set ctx [dict create dir [dict get $o lut] process [dict get $corner process] temp [dict get $corner temp] \
            vdd [dict get $corner vdd] ibias [dict get $o design ibias]]
        if {[catch {solve $ctx $devs} op options]} {
            return -options $options "[dict get $corner name]: $op"
        }
        set ss [smallsignal $ctx $devs $op]
        set n [dict get $op nodes]
        set g [expr {[dict get $ss XMF gm] + [dict get $ss XMF gmb] + [dict get $ss XMF gds] + [dict get $ss XMS gds]}]
        dict set out [dict get $corner name] [dict create corner $corner ctx $ctx op $op ss $ss vcmi [dict get $n VCMI] \
            fwd [expr {[dict get $n SR] - [dict get $n VCMI]}] rout [expr {1.0 / $g}]]
    }
    return $out
}

# Put the replica's VCMI at every corner into an OTA command's options
# O holds lut, design, corners and replica (the replica's devices). Returns O with vcmi
# (per corner) and levels (from secgm::vcmi::level) added.
proc ::secgm::vcmi::into {o} {
    if {[catch {level $o [dict get $o replica]} levels options]} {
        return -options $options "sgm_vcmi: $levels"
    }
    dict set o vcmi [dict map {name l} $levels {dict get $l vcmi}]
    dict set o levels $levels
    return $o
}

# Check the replica's sizing choices of the design
proc ::secgm::vcmi::choices {design} {
    if {![dict exists $design vcmi]} {
        return -code error -errorcode {SECGM VCMI DESIGN} "the design gives no vcmi sizing choices"
    }
    set c [dict get $design vcmi]
    if {[catch {dict size $c}]} {
        return -code error -errorcode {SECGM VCMI DESIGN} "the design's vcmi is not a dict"
    }
    foreach {key check} {
        bias_fingers {count -min 1} tail_fingers {count -min 1} source_fingers {count -min 1}
        level_step {count -min 1} level_max {count -min 1} pair_idw {number -above 0}
        fwd_min {number -min 0.1 -max 0.3} fwd_max {number -min 0.1 -max 0.3} decoupling {number -min 5 -max 200}
    } {
        if {![dict exists $c $key]} {
            return -code error -errorcode {SECGM VCMI DESIGN} "the design's vcmi gives no $key"
        }
        if {[catch {::secgm::check::[lindex $check 0] "vcmi $key" [dict get $c $key] {*}[lrange $check 1 end]} message]} {
            return -code error -errorcode {SECGM VCMI DESIGN} $message
        }
    }
    if {[dict get $c fwd_min] >= [dict get $c fwd_max]} {
        return -code error -errorcode {SECGM VCMI DESIGN} "the design's vcmi fwd_min, [dict get $c fwd_min] V, is not below its fwd_max, [dict get $c fwd_max] V"
    }
    foreach part {replica source} {
        if {![dict exists $c l $part]} {
            return -code error -errorcode {SECGM VCMI DESIGN} "the design's vcmi gives no l of the $part"
        }
        if {[catch {::secgm::check::number "vcmi l of the $part" [dict get $c l $part] -min 0.58 -why "the layout draws no shorter OTA gate"} message]} {
            return -code error -errorcode {SECGM VCMI DESIGN} $message
        }
    }
    return $c
}

# Make the replica's devices
# The replica XMR carries the tail's current at the pair's density, and the level device
# XMF has COUNT fingers of the input device's size.
proc ::secgm::vcmi::cell_devices {c ibias count} {
    set wp [dict get $::secgm::char::devices pfet_01v8 w]
    set model sky130_fd_pr__pfet_01v8
    set it [expr {$ibias * [dict get $c tail_fingers] / double([dict get $c bias_fingers])}]
    set replica [expr {max(1, int(round($it / ([dict get $c pair_idw] * 1e-9 * $wp))))}]
    set ls [dict get $c l source]
    set lr [dict get $c l replica]
    set out [dict create]
    foreach {name l m} [list XMB $ls [dict get $c bias_fingers] XMT $ls [dict get $c tail_fingers] XMR $lr $replica \
            XMS $ls [dict get $c source_fingers] XMF $lr $count] {
        dict set out $name [dict create model $model device pfet_01v8 type p \
            role [dict get $::secgm::vcmi::topology $name role] w $wp l $l m $m]
    }
    set side [dict get $c decoupling]
    dict set out XCD [dict create model sky130_fd_pr__cap_mim_m3_1 device cap_mim_m3_1 type c \
        role {decoupling capacitor} w $side l $side m 1]
    return $out
}

# Size the replica
# XMF takes the fewest fingers, a multiple of level_step up to level_max, whose forward
# bias reaches fwd_min at every corner; the bias rises with the count, so the count is
# bisected. The bias must then stay at or under fwd_max at every corner. Returns
# devices, levels (per corner, from secgm::vcmi::level), trail and choices.
proc ::secgm::vcmi::size {o} {
    set c [choices [dict get $o design]]
    set ibias [dict get $o design ibias]
    set step [dict get $c level_step]
    set trail {}
    set tried [dict create]
    set try [list apply {{o c ibias count} {
        set devs [::secgm::vcmi::cell_devices $c $ibias $count]
        set levels [::secgm::vcmi::level $o $devs]
        set fwd [dict map {name l} $levels {dict get $l fwd}]
        list $devs $levels [::secgm::ota::binds $fwd] [::secgm::ota::binds $fwd 1]
    }} $o $c $ibias]

    # Bisect the count in steps
    set lo 0
    set hi [expr {[dict get $c level_max] / $step}]
    if {$hi < 1} {
        return -code error -errorcode {SECGM VCMI DESIGN} "the design's vcmi level_max is under one level_step"
    }
    while {$hi - $lo > 1 || ![dict exists $tried $hi]} {
        set mid [expr {$hi - $lo > 1 ? ($lo + $hi) / 2 : $hi}]
        set count [expr {$mid * $step}]
        lassign [{*}$try $count] devs levels low high
        dict set tried $mid [list $devs $levels $low $high]
        lappend trail [format "XMF %d fingers: forward bias %.4f V at %s to %.4f V at %s" $count [lindex $low 1] [lindex $low 0] [lindex $high 1] [lindex $high 0]]
        if {[lindex $low 1] >= [dict get $c fwd_min]} {
            set hi $mid
        } elseif {$mid == $hi} {
            return -code error -errorcode {SECGM VCMI REACH} "no XMF up to [dict get $c level_max] fingers gives fwd_min [dict get $c fwd_min] V at every corner (tried: [join $trail {; }])"
        } else {
            set lo $mid
        }
    }
    lassign [dict get $tried $hi] devs levels low high
    if {[lindex $high 1] > [dict get $c fwd_max]} {
        return -code error -errorcode {SECGM VCMI REACH} [format "XMF of %d fingers gives %.4f V of forward bias at %s, over fwd_max %g V, where %.4f V at %s first reaches fwd_min %g V (tried: %s)" \
            [expr {$hi * $step}] [lindex $high 1] [lindex $high 0] [dict get $c fwd_max] [lindex $low 1] [lindex $low 0] [dict get $c fwd_min] [join $trail {; }]]
    }
    return [dict create devices $devs levels $levels trail $trail choices $c]
}

# Write the sizing report of the replica
proc ::secgm::vcmi::report {sized} {
    set row ::secgm::ota::row
    set lines [list "## sgm_vcmi devices" "" [$row device role fingers "W/L (um)"] [$row --- --- --- ---]]
    dict for {name d} [dict get $sized devices] {
        lappend lines [$row $name [dict get $d role] [dict get $d m] "[format %g [dict get $d w]]/[format %g [dict get $d l]]"]
    }
    lappend lines "" "## sgm_vcmi candidates, in the order tried" ""
    foreach t [dict get $sized trail] {lappend lines "- $t"}
    lappend lines "" "## sgm_vcmi at every corner, from the tables" "" \
        [$row corner "VCMI (V)" "V(SR) (V)" "forward bias (V)" "replica current (nA)" "level current (nA)" "output resistance (kOhm)"] \
        [$row --- --- --- --- --- --- ---]
    dict for {name l} [dict get $sized levels] {
        set n [dict get $l op nodes]
        set i [dict get $l op currents]
        lappend lines [$row $name [format %.4f [dict get $n VCMI]] [format %.4f [dict get $n SR]] [format %.4f [dict get $l fwd]] \
            [format %.1f [expr {[dict get $i tail] * 1e9}]] [format %.1f [expr {[dict get $i level] * 1e9}]] \
            [format %.0f [expr {[dict get $l rout] / 1e3}]]]
    }
    return $lines
}

# Write the replica's netlist through a temporary name
proc ::secgm::vcmi::write {path devs header} {
    variable topology
    set lines [lmap h $header {string cat "* " $h}]
    lappend lines ".subckt sgm_vcmi VCMI IBIAS VDD VSS"
    dict for {name d} $devs {
        lappend lines "$name [join [dict get $topology $name nodes]] [dict get $d model] w=[format %g [dict get $d w]] l=[format %g [dict get $d l]] m=[dict get $d m]"
    }
    lappend lines .ends
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
}
