# secgm table lookup

namespace eval ::secgm::lut {
    namespace export table lookup quantities
    variable cache [dict create]

    # Quantities a lookup returns, with their units
    variable quantities {
        id_w   A/um
        gm_id  1/V
        gmb_id 1/V
        gds_id 1/V
        ft     Hz
        vgs    V
        vth    V
        ron_w  {ohm um}
    }
    variable columns {vsb vds vgs id gm gmbs gds cgg vth}
    variable header_keys {generator kit model process temp device w l vsb vds vgs columns}
}
package provide secgm::lut 0.1

# Give the quantity names
proc ::secgm::lut::quantities {} {
    variable quantities
    return [dict keys $quantities]
}

# Read one table file
# Returns a dict of its header fields, the grid lists, and one flat list per column in
# grid order (vsb outer, then vds, then vgs).
proc ::secgm::lut::table {path} {
    variable cache
    variable columns
    variable header_keys
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file readable $path]} {
        return -code error -errorcode {SECGM LUT MISSING} "no table $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    # Read the header
    set table [dict create path $path]
    set lines [split $text \n]
    set n 0
    foreach line $lines {
        if {![string match "#*" $line]} break
        if {[regexp {^#\s*(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set table $key [string trim $value]
        }
        incr n
    }
    foreach key $header_keys {
        if {![dict exists $table $key]} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: the header has no '$key'"
        }
    }
    if {[dict get $table columns] ne $columns} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: columns are '[dict get $table columns]', not '$columns'"
    }
    foreach key {temp w l vsb vds vgs} {
        set value [dict get $table $key]
        if {![llength $value]} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: '$key' is empty"
        }
        foreach x $value {
            if {![string is double -strict $x]} {
                return -code error -errorcode {SECGM LUT HEADER} "$path: '$key' holds '$x', not a number"
            }
        }
    }

    # Read the rows in grid order
    foreach c $columns {set col($c) {}}
    set count 0
    set lineno $n
    foreach vsb [dict get $table vsb] {
        foreach vds [dict get $table vds] {
            foreach vgs [dict get $table vgs] {
                set line [lindex $lines $lineno]
                incr lineno
                if {[string trim $line] eq ""} {
                    set want [expr {[llength [dict get $table vsb]] * [llength [dict get $table vds]] * [llength [dict get $table vgs]]}]
                    return -code error -errorcode {SECGM LUT ROW} "$path: $count rows, the grid needs $want"
                }
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 9} {
                    return -code error -errorcode {SECGM LUT ROW} "$path line $lineno: [llength $fields] fields, not 9"
                }
                foreach c $columns x $fields {
                    if {![string is double -strict $x]} {
                        return -code error -errorcode {SECGM LUT ROW} "$path line $lineno: $c is '$x', not a number"
                    }
                    lappend col($c) $x
                }
                foreach c {vsb vds vgs} want [list $vsb $vds $vgs] x [lrange $fields 0 2] {
                    if {abs($x - $want) > 1e-6} {
                        return -code error -errorcode {SECGM LUT ROW} "$path line $lineno: $c is $x, the grid says $want"
                    }
                }
                incr count
            }
        }
    }
    foreach line [lrange $lines $lineno end] {
        if {[string trim $line] ne ""} {
            return -code error -errorcode {SECGM LUT ROW} "$path: rows past the end of the grid"
        }
    }
    foreach c {id gm gmbs gds cgg vth} {
        dict set table $c $col($c)
    }
    dict set cache $path $table
    return $table
}

# Find a table folder and its L values
proc ::secgm::lut::folder {dir kit process temp device} {
    set folder [file join $dir $kit ${process}_t[format %g $temp]]

    # Take only this device's files: nfet_01v8_l* also matches nfet_01v8_lvt_l*
    set ls {}
    foreach f [glob -nocomplain -directory $folder ${device}_l*.tbl] {
        if {[regexp "^${device}_l(\[0-9.\]+)\\.tbl\$" [file tail $f] -> l]} {
            lappend ls $l
        }
    }
    if {![llength $ls]} {
        return -code error -errorcode {SECGM LUT MISSING} "no tables of $device for kit '$kit', $process at [format %g $temp] C in $dir (run bin/secgm char)"
    }
    return [list $folder [lsort -real -unique $ls]]
}

# Find where X sits in a sorted list: index below and fraction
# Out of range is an error. A grid value gives fraction 0.
proc ::secgm::lut::bracket {name x grid} {
    set n [llength $grid]
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        return -code error -errorcode {SECGM LUT RANGE} "$name $x is outside the table's $lo to $hi"
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $grid $i]
        set b [lindex $grid [expr {$i + 1}]]
        if {abs($x - $a) <= 1e-9} {return [list $i 0.0]}
        if {$x < $b - 1e-9} {
            return [list $i [expr {($x - $a) / double($b - $a)}]]
        }
    }
    return [list [expr {$n - 1}] 0.0]
}

# Give the weights of a bracket: list of {index weight}, zero weights left out
proc ::secgm::lut::weights {bracket} {
    lassign $bracket i f
    if {$f == 0.0} {return [list [list $i 1.0]]}
    return [list [list $i [expr {1.0 - $f}]] [list [expr {$i + 1}] $f]]
}

# Derive the interpolated quantities of one grid row
# id, gm, gds and fT change by decades, so their logarithms are interpolated.
proc ::secgm::lut::derive {table k} {
    set w [dict get $table w]
    foreach c {id gm gmbs gds cgg vth} {set $c [lindex [dict get $table $c] $k]}
    foreach {c x} [list id $id gm $gm gds $gds cgg $cgg] {
        if {$x <= 0} {
            return -code error -errorcode {SECGM LUT VALUE} "[dict get $table path]: $c is $x in data row [expr {$k + 1}], so the quantities are not defined there"
        }
    }
    return [list [expr {log($id / $w)}] [expr {$gm / $id}] [expr {$gmbs / $id}] [expr {$gds / $id}] \
        [expr {log($gm / (2.0 * acos(-1) * $cgg))}] $vth [expr {log($gds / $w)}]]
}

# Build the curves over the VGS grid at one L, VDS and VSB
# Returns a list, one entry per VGS point: the derived values, or {} where the table
# gives no positive current.
proc ::secgm::lut::curves {dir kit device process temp l vds vsb} {
    lassign [folder $dir $kit $process $temp $device] folder ls
    set parts {}
    foreach lw [weights [bracket L $l $ls]] {
        lassign $lw li lwt
        set table [table [file join $folder ${device}_l[lindex $ls $li].tbl]]

        # Refuse a file whose header says it is another table
        foreach {key want} [list device sky130_fd_pr__$device kit $kit process $process] {
            if {[dict get $table $key] ne $want} {
                return -code error -errorcode {SECGM LUT HEADER} "[dict get $table path]: $key is '[dict get $table $key]', not '$want'"
            }
        }
        foreach {key want} [list temp $temp l [lindex $ls $li]] {
            if {abs([dict get $table $key] - $want) > 1e-9} {
                return -code error -errorcode {SECGM LUT HEADER} "[dict get $table path]: $key is [dict get $table $key], not $want"
            }
        }
        lappend parts [list $table $lwt]
    }
    set first [lindex $parts 0 0]
    set vgs [dict get $first vgs]
    set nvgs [llength $vgs]

    set out {}
    for {set i 0} {$i < $nvgs} {incr i} {
        set sum {0 0 0 0 0 0 0}
        set ok 1
        foreach part $parts {
            lassign $part table lwt
            if {[dict get $table vgs] ne $vgs} {
                return -code error -errorcode {SECGM LUT HEADER} "[dict get $table path]: its vgs grid differs from [dict get $first path]"
            }
            set nvds [llength [dict get $table vds]]
            foreach sw [weights [bracket VSB $vsb [dict get $table vsb]]] {
                lassign $sw si swt
                foreach dw [weights [bracket VDS $vds [dict get $table vds]]] {
                    lassign $dw di dwt
                    set k [expr {($si * $nvds + $di) * $nvgs + $i}]
                    if {[catch {derive $table $k} d]} {
                        set ok 0
                        continue
                    }
                    set wt [expr {$lwt * $swt * $dwt}]
                    set sum [lmap s $sum x $d {expr {$s + $wt * $x}}]
                }
            }
        }
        lappend out [expr {$ok ? $sum : {}}]
    }
    return [list $vgs $out]
}

# Turn derived values into the named quantities
proc ::secgm::lut::name {d vgs} {
    lassign $d lnid gm_id gmb_id gds_id lnft vth lngds
    return [dict create id_w [expr {exp($lnid)}] gm_id $gm_id gmb_id $gmb_id gds_id $gds_id \
        ft [expr {exp($lnft)}] vgs $vgs vth $vth ron_w [expr {exp(-$lngds)}]]
}

# Look up a device's quantities
# ARGS: -dir -kit -device -corner -temp -l -vds -vsb, and -vgs or -gm_id. Voltages are
# magnitudes in the device's own sense; vsb < 0 is forward bias. By gm/ID, the VGS is the
# one above the curve's peak, where gm/ID falls as VGS rises.
proc ::secgm::lut::lookup {args} {
    set o [dict create -dir build/lut -kit sky130A]
    foreach {k v} $args {
        if {$k ni {-dir -kit -device -corner -temp -l -vds -vsb -vgs -gm_id}} {
            return -code error -errorcode {SECGM LUT USAGE} "unknown option '$k'"
        }
        dict set o $k $v
    }
    foreach k {-device -corner -temp -l -vds -vsb} {
        if {![dict exists $o $k]} {
            return -code error -errorcode {SECGM LUT USAGE} "lookup needs $k"
        }
    }
    if {[dict exists $o -vgs] == [dict exists $o -gm_id]} {
        return -code error -errorcode {SECGM LUT USAGE} "lookup needs exactly one of -vgs and -gm_id"
    }
    foreach k {-temp -l -vds -vsb -vgs -gm_id} {
        if {[dict exists $o $k] && ![string is double -strict [dict get $o $k]]} {
            return -code error -errorcode {SECGM LUT USAGE} "$k '[dict get $o $k]' is not a number"
        }
    }
    set device [regsub {^sky130_fd_pr__} [dict get $o -device] {}]
    lassign [curves [dict get $o -dir] [dict get $o -kit] $device [dict get $o -corner] \
        [dict get $o -temp] [dict get $o -l] [dict get $o -vds] [dict get $o -vsb]] vgs curve

    # Look up by VGS
    if {[dict exists $o -vgs]} {
        set x [dict get $o -vgs]
        set d {0 0 0 0 0 0 0}
        foreach gw [weights [bracket VGS $x $vgs]] {
            lassign $gw i wt
            if {![llength [lindex $curve $i]]} {
                return -code error -errorcode {SECGM LUT VALUE} "$device has no positive current at VGS [lindex $vgs $i] here"
            }
            set d [lmap s $d y [lindex $curve $i] {expr {$s + $wt * $y}}]
        }
        return [name $d $x]
    }

    # Look up by gm/ID on the falling side of its peak
    set target [dict get $o -gm_id]
    set peak -1
    set imax 0
    for {set i 0} {$i < [llength $vgs]} {incr i} {
        set d [lindex $curve $i]
        if {[llength $d] && [lindex $d 1] > $peak} {
            set peak [lindex $d 1]
            set imax $i
        }
    }
    if {$target > $peak} {
        return -code error -errorcode {SECGM LUT RANGE} "gm/ID $target is above the table's greatest, [format %.4g $peak] at VGS [lindex $vgs $imax]"
    }
    for {set i $imax} {$i < [llength $vgs] - 1} {incr i} {
        set a [lindex $curve $i]
        set b [lindex $curve [expr {$i + 1}]]
        if {![llength $b]} break
        set ga [lindex $a 1]
        set gb [lindex $b 1]
        if {$ga >= $target && $target >= $gb} {
            set f [expr {$ga == $gb ? 0.0 : ($ga - $target) / ($ga - $gb)}]
            set d [lmap p $a q $b {expr {$p + $f * ($q - $p)}}]
            set x [expr {[lindex $vgs $i] + $f * ([lindex $vgs [expr {$i + 1}]] - [lindex $vgs $i])}]
            return [name $d $x]
        }
    }
    return -code error -errorcode {SECGM LUT RANGE} "gm/ID $target is below the table's least, [format %.4g [lindex $curve $i 1]] at VGS [lindex $vgs $i]"
}
