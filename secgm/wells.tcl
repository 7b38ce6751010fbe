# secgm input wells: the pair's common-source diffusion in the extracted OTA
#
# A bulk-driven pair's n-wells are the OTA's inputs, and every p+ diffusion on the common
# source inside them is a junction that the input forward-biases. The sizer gives the pair
# devices as and ps for the diffusion that the layout draws for their fingers (junction in
# size.tcl); this check holds signoff's extracted netlist to that, input by input: the
# common-source diffusion on the devices whose bulk is INN, and on those whose bulk is
# INP, each within 10 % of the sized device's m x as (area) and m x ps (perimeter), and the
# two inputs within 10 % of each other (the larger at most 10 % above the smaller).

namespace eval ::secgm::wells {
    namespace export sized extracted judge
    # The bound of each comparison, as a fraction
    variable bound 0.10
    # Models whose lines are transistors (d g s b) and models that hold no junction here
    variable mos {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
    variable passive {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
    variable inputs {INN INP}
}
package provide secgm::wells 0.1
if {![namespace exists ::secgm::spice]} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}

# Read one device parameter as a number of at least 0
proc ::secgm::wells::param {where params key {default ""}} {
    if {![dict exists $params $key]} {
        if {$default ne ""} {return $default}
        return -code error -errorcode {SECGM WELLS GARBLED} "$where has no $key"
    }
    set v [dict get $params $key]
    if {[catch {::secgm::spice::value $v} x] || !($x >= 0) || !($x < Inf)} {
        return -code error -errorcode {SECGM WELLS GARBLED} "$where $key=$v is not a number of at least 0"
    }
    return $x
}

# Read a cell's transistors
# Returns a list of dicts {name model d g s b as ad ps pd m}. Every X or M line must be a
# transistor of the kit with four nodes, a MIM capacitor or a poly resistor of the kit; C
# and R lines (the wiring), the MIM and the resistors are skipped; anything else is refused
# with the file, the device and the cause.
proc ::secgm::wells::devices {path cell} {
    variable mos
    variable passive
    if {[catch {::secgm::spice::subckt $path $cell} sub]} {
        return -code error -errorcode {SECGM WELLS MISSING} $sub
    }
    set out {}
    foreach name [dict get $sub order] {
        set dev [dict get $sub devices $name]
        set model [dict get $dev model]
        set where "$path: $name"
        # Wiring capacitors and resistors of the extraction hold no junction
        if {[string toupper [string index $name 0]] in {C R}} continue
        if {[string toupper [string index $name 0]] ni {X M}} {
            return -code error -errorcode {SECGM WELLS GARBLED} "$where is no transistor, capacitor or resistor"
        }
        if {$model in $passive || [string match sky130_fd_pr__res_* $model]} continue
        if {$model ni $mos} {
            return -code error -errorcode {SECGM WELLS GARBLED} "$where: '$model' is no transistor, MIM capacitor or poly resistor of the kit"
        }
        set nodes [dict get $dev nodes]
        if {[llength $nodes] != 4} {
            return -code error -errorcode {SECGM WELLS GARBLED} "$where has [llength $nodes] nodes, not the 4 of a transistor (d g s b)"
        }
        set params [dict get $dev params]
        set d [dict create name $name model $model]
        foreach key {d g s b} node $nodes {dict set d $key [string toupper $node]}
        foreach key {as ad ps pd} {dict set d $key [param $where $params $key 0]}
        dict set d m [param $where $params m 1]
        lappend out $d
    }
    return $out
}

# Give the sized pair's common-source diffusion on each input
# The pair devices are the transistors whose bulk is INN or INP; each input must have one,
# on the same source net. Returns {net TAIL INN {area A perim P} INP {...}} in um2 and um.
proc ::secgm::wells::sized {path cell} {
    variable inputs
    set pair [dict create]
    foreach d [devices $path $cell] {
        set b [dict get $d b]
        if {$b ni $inputs} continue
        if {[dict exists $pair $b]} {
            return -code error -errorcode {SECGM WELLS GARBLED} "$path: [dict get $pair $b name] and [dict get $d name] both have bulk $b; the sized cell has one pair device a side"
        }
        dict set pair $b $d
    }
    foreach b $inputs {
        if {![dict exists $pair $b]} {
            return -code error -errorcode {SECGM WELLS NOPAIR} "$path: no pair device with bulk $b"
        }
    }
    set net [dict get $pair INN s]
    if {[dict get $pair INP s] ne $net} {
        return -code error -errorcode {SECGM WELLS GARBLED} "$path: the pair's sources differ ([dict get $pair INN s], [dict get $pair INP s])"
    }
    set out [dict create net $net]
    foreach b $inputs {
        set d [dict get $pair $b]
        set m [dict get $d m]
        if {[dict get $d as] <= 0 || [dict get $d ps] <= 0} {
            return -code error -errorcode {SECGM WELLS GARBLED} "$path: [dict get $d name] gives no as and ps, so there is no sized diffusion to compare"
        }
        dict set out $b [dict create area [expr {$m * [dict get $d as]}] perim [expr {$m * [dict get $d ps]}]]
    }
    return $out
}

# Give the extracted netlist's diffusion on NET of the devices whose bulk is each input
# A terminal on NET adds its area and perimeter (a device with drain and source both on
# NET adds both). Each input must have at least one device.
proc ::secgm::wells::extracted {path cell net} {
    variable inputs
    set out [dict create]
    set count [dict create]
    foreach b $inputs {
        dict set out $b [dict create area 0.0 perim 0.0]
        dict set count $b 0
    }
    foreach d [devices $path $cell] {
        set b [dict get $d b]
        if {$b ni $inputs} continue
        dict incr count $b
        set m [dict get $d m]
        foreach {node a p} {s as ps d ad pd} {
            if {[dict get $d $node] ne $net} continue
            dict set out $b area [expr {[dict get $out $b area] + $m * [dict get $d $a]}]
            dict set out $b perim [expr {[dict get $out $b perim] + $m * [dict get $d $p]}]
        }
    }
    foreach b $inputs {
        if {[dict get $count $b] == 0} {
            return -code error -errorcode {SECGM WELLS NOPAIR} "$path: no device with bulk $b, so no pair device was extracted"
        }
    }
    return $out
}

# Judge the extracted diffusion against the sized
# Returns {ok 0|1 lines {...} failures {...}}: a line for each input and quantity, one for
# the two inputs, and a failure for each comparison over the bound.
proc ::secgm::wells::judge {sized extracted} {
    variable bound
    variable inputs
    set lines {}
    set failures {}
    set net [dict get $sized net]
    foreach b $inputs {
        foreach {q unit} {area um2 perim um} {
            set s [dict get $sized $b $q]
            set e [dict get $extracted $b $q]
            set dev [expr {($e - $s) / $s}]
            set text [format "%s: %s diffusion %s %.2f %s extracted, %.2f sized, %+.1f %%" $b $net \
                [expr {$q eq "area" ? "area" : "perimeter"}] $e $unit $s [expr {100 * $dev}]]
            lappend lines $text
            if {abs($dev) > $bound} {lappend failures "$text, beyond [format %g [expr {100 * $bound}]] %"}
        }
    }
    foreach {q unit} {area um2 perim um} {
        set a [dict get $extracted INN $q]
        set c [dict get $extracted INP $q]
        set lo [expr {min($a, $c)}]
        set hi [expr {max($a, $c)}]
        if {$lo <= 0} {
            set text [format "INN %.2f and INP %.2f %s of %s %s: an input with none" $a $c $unit $net [expr {$q eq "area" ? "area" : "perimeter"}]]
            lappend lines $text
            lappend failures $text
            continue
        }
        set r [expr {$hi / $lo - 1}]
        set text [format "INN %.2f against INP %.2f %s of %s %s, the larger %.1f %% above the smaller" \
            $a $c $unit $net [expr {$q eq "area" ? "area" : "perimeter"}] [expr {100 * $r}]]
        lappend lines $text
        if {$r > $bound} {lappend failures "$text, beyond [format %g [expr {100 * $bound}]] %"}
    }
    return [dict create ok [expr {[llength $failures] == 0}] lines $lines failures $failures]
}
