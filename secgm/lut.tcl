# secgm table lookup

namespace eval ::secgm::lut {
    namespace export table header lookup quantities
    variable cache [dict create]
    variable headers [dict create]
    variable known [dict create]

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
    variable header_keys {generator kit model process temp device w l l_grid vsb vds vgs columns}
}
package provide secgm::lut 0.1
foreach module {check char} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Give the quantity names
proc ::secgm::lut::quantities {} {
    variable quantities
    return [dict keys $quantities]
}

# Check one number of a table
# Tcl would read a number with a leading zero, such as 010, as octal, and char never
# writes one, so it is refused with nan, inf, hex and overflow. Returns the cause, or
# nothing for a good number.
proc ::secgm::lut::bad {text} {
    if {[catch {::secgm::check::number x $text}]} {
        return "'$text', not a finite plain decimal number"
    }
    if {[regexp {^[-+]?0[0-9]} $text]} {
        return "'$text', a number with a leading zero"
    }
    return {}
}

# Read a table's header and check it against its file name and the characterisation's grid
# Returns a dict of its fields, with temp, w, l, l_grid, vsb, vds and vgs as numbers, and
# lines, the count of header lines.
proc ::secgm::lut::header {path} {
    variable headers
    variable columns
    variable header_keys
    if {[dict exists $headers $path]} {
        return [dict get $headers $path]
    }
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SECGM LUT MISSING} "no table $path"
    }

    # Read the lines that start with #
    set h [dict create path $path]
    set fh [open $path]
    set n 0
    while {[gets $fh line] >= 0 && [string match "#*" $line]} {
        incr n
        if {![regexp {^#\s*(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[dict exists $h $key]} {
            close $fh
            return -code error -errorcode {SECGM LUT HEADER} "$path line $n: a second '$key'"
        }
        dict set h $key [string trim $value]
        dict set h line,$key $n
    }
    close $fh
    dict set h lines $n
    foreach key $header_keys {
        if {![dict exists $h $key] && $key eq "l_grid"} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: the header has no 'l_grid', which tables made before it was added lack (rerun bin/secgm char)"
        }
        if {![dict exists $h $key]} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: the header has no '$key'"
        }
    }
    if {[dict get $h columns] ne $columns} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: columns are '[dict get $h columns]', not '$columns'"
    }

    # Read the numbers
    foreach key {temp w l l_grid vsb vds vgs} {
        set where "$path line [dict get $h line,$key]"
        set value [regexp -all -inline {\S+} [dict get $h $key]]
        if {![llength $value]} {
            return -code error -errorcode {SECGM LUT HEADER} "$where: '$key' is empty"
        }
        if {$key in {temp w l} && [llength $value] != 1} {
            return -code error -errorcode {SECGM LUT HEADER} "$where: '$key' holds [llength $value] values, not one"
        }
        set numbers {}
        foreach x $value {
            set cause [bad $x]
            if {$cause ne ""} {
                return -code error -errorcode {SECGM LUT HEADER} "$where: '$key' holds $cause"
            }
            lappend numbers [scan $x %g]
        }
        dict set h $key $numbers
    }
    foreach key {w l} {
        if {[dict get $h $key] <= 0} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: $key is [format %g [dict get $h $key]], not above 0"
        }
    }

    # Check the grid against the characterisation's
    # The lists rise strictly and lie within the full grid's span, L lies on its own
    # L grid, and VGS is the characterisation's own sweep, which no run narrows.
    set full $::secgm::char::grid
    foreach {key axis} {l_grid l vsb vsb vds vds} {
        set lo [lindex [dict get $full $axis] 0]
        set hi [lindex [dict get $full $axis] end]
        set last {}
        foreach x [dict get $h $key] {
            if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
                return -code error -errorcode {SECGM LUT HEADER} "$path: '$key' holds [format %g $x], outside the characterisation's $lo to $hi"
            }
            if {$last ne "" && $x <= $last} {
                return -code error -errorcode {SECGM LUT HEADER} "$path: '$key' does not rise at [format %g $x]"
            }
            set last $x
        }
    }
    set vgs [::secgm::char::vgs_points $full]
    set same [expr {[llength $vgs] == [llength [dict get $h vgs]]}]
    foreach x $vgs y [dict get $h vgs] {
        if {$same && abs($x - $y) > 1e-9} {set same 0}
    }
    if {!$same} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: 'vgs' is not the characterisation's sweep, [lindex $vgs 0] to [lindex $vgs end] V in [llength $vgs] points"
    }
    set l [dict get $h l]
    set on 0
    foreach x [dict get $h l_grid] {
        if {abs($x - $l) <= 1e-9} {set on 1}
    }
    if {!$on} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: l [format %g $l] is not on its l_grid"
    }

    # Check the header against the file name
    set tail [file tail $path]
    if {![regexp {^(.+)_l([^_]+)\.tbl$} $tail -> device text]} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: the name is not DEVICE_lL.tbl"
    }
    if {[dict get $h device] ne "sky130_fd_pr__$device"} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: device is '[dict get $h device]', not 'sky130_fd_pr__$device'"
    }
    if {[bad $text] ne "" || abs([scan $text %g] - $l) > 1e-9} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: l is [format %g $l], not $text"
    }
    if {$text ne [format %g $l]} {
        return -code error -errorcode {SECGM LUT HEADER} "$path: a table of L $text must be named ${device}_l[format %g $l].tbl"
    }
    dict set headers $path $h
    return $h
}

# Read one table file
# Returns its header dict, and one flat list per column in grid order (vsb outer, then
# vds, then vgs).
proc ::secgm::lut::table {path} {
    variable cache
    variable columns
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    set table [header $path]
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set n [dict get $table lines]

    # Find a bad number fast
    # Only digits, signs, points, e, E and blanks may appear, and no number starts with a
    # zero digit followed by another digit. The line that breaks this is then read field
    # by field for the message.
    set body [join [lrange $lines $n end] \n]
    if {[regexp -indices {[^-+0-9.eE \t\n]} $body at] || [regexp -indices {(?:^|\s)[-+]?0[0-9]} $body at]} {
        set i [expr {$n + [regexp -all \n [string range $body 0 [lindex $at 1]]]}]
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        foreach c $columns x $fields {
            set cause [bad $x]
            if {$cause ne ""} {
                if {$c eq ""} {set c "a field past the ninth"}
                return -code error -errorcode {SECGM LUT ROW} "$path line [expr {$i + 1}]: $c is $cause"
            }
        }
        return -code error -errorcode {SECGM LUT ROW} "$path line [expr {$i + 1}]: '[lindex $lines $i]' is not a row of numbers"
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
                        return -code error -errorcode {SECGM LUT ROW} "$path line $lineno: $c is '$x', not a finite plain decimal number"
                    }
                    lappend col($c) $x
                }
                foreach c {vsb vds vgs} want [list $vsb $vds $vgs] x [lrange $fields 0 2] {
                    if {abs($x - $want) > 1e-6} {
                        return -code error -errorcode {SECGM LUT ROW} "$path line $lineno: $c is $x, the grid says [format %g $want]"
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

    # Refuse numbers too large for a double
    foreach c {id gm gmbs gds cgg vth} {
        if {abs([tcl::mathfunc::max {*}$col($c)]) == Inf || abs([tcl::mathfunc::min {*}$col($c)]) == Inf} {
            set k [lsearch -exact -real $col($c) Inf]
            if {$k < 0} {set k [lsearch -exact -real $col($c) -Inf]}
            return -code error -errorcode {SECGM LUT ROW} "$path line [expr {$n + $k + 1}]: $c is '[lindex $col($c) $k]', too large for a double"
        }
        dict set table $c $col($c)
    }
    dict set cache $path $table
    return $table
}

# Find a device's table folder and the L grid of its tables
# Every table of the device found there must give the same L grid. Returns the folder,
# the grid, and the files found.
proc ::secgm::lut::folder {dir kit process temp device} {
    set folder [file join $dir $kit ${process}_t[format %g $temp]]

    # Take only this device's files: nfet_01v8_l* also matches nfet_01v8_lvt_l*
    set files {}
    foreach f [lsort [glob -nocomplain -directory $folder ${device}_l*.tbl]] {
        if {[regexp "^${device}_l(\[^_\]+)\\.tbl\$" [file tail $f]]} {
            lappend files $f
        }
    }
    if {![llength $files]} {
        return -code error -errorcode {SECGM LUT MISSING} "no tables of $device for kit '$kit', $process at [format %g $temp] C in $dir (run bin/secgm char)"
    }
    set first [lindex $files 0]
    set grid [dict get [header $first] l_grid]
    foreach f [lrange $files 1 end] {
        set other [dict get [header $f] l_grid]
        set same [expr {[llength $other] == [llength $grid]}]
        foreach x $grid y $other {
            if {$same && abs($x - $y) > 1e-9} {set same 0}
        }
        if {!$same} {
            return -code error -errorcode {SECGM LUT HEADER} "the tables of $device in $folder come from two runs: [file tail $first] lists L [lmap x $grid {format %g $x}], [file tail $f] lists L [lmap x $other {format %g $x}]"
        }
    }
    return [list $folder $grid $files]
}

# Find where X sits in a sorted list: index below and fraction
# Out of range is an error. A grid value gives fraction 0.
proc ::secgm::lut::bracket {name x grid} {
    set n [llength $grid]
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        return -code error -errorcode {SECGM LUT RANGE} "$name [format %g $x] is outside the table's [format %g $lo] to [format %g $hi]"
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
# gives no positive current. Every table that brackets L on the grid must be there.
proc ::secgm::lut::curves {dir kit device process temp w l vds vsb {only {}}} {
    lassign [folder $dir $kit $process $temp $device] folder ls
    set parts {}
    foreach lw [weights [bracket L $l $ls]] {
        lassign $lw li lwt
        set at [format %g [lindex $ls $li]]
        set path [file join $folder ${device}_l$at.tbl]
        if {![file exists $path]} {
            return -code error -errorcode {SECGM LUT MISSING} "no table of $device at L $at in $folder, which its characterisation's grid lists (rerun bin/secgm char)"
        }
        set table [table $path]

        # Refuse a file whose header says it is another table
        foreach {key want} [list kit $kit process $process] {
            if {[dict get $table $key] ne $want} {
                return -code error -errorcode {SECGM LUT HEADER} "$path: $key is '[dict get $table $key]', not '$want'"
            }
        }
        if {abs([dict get $table temp] - $temp) > 1e-9} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: temp is [format %g [dict get $table temp]], not [format %g $temp]"
        }
        if {abs([dict get $table w] - $w) > 1e-9} {
            return -code error -errorcode {SECGM LUT HEADER} "$path: w is [format %g [dict get $table w]] um, not the [format %g $w] um asked for (-w)"
        }
        lappend parts [list $table $lwt]
    }
    set first [lindex $parts 0 0]
    set vgs [dict get $first vgs]
    set nvgs [llength $vgs]
    foreach part $parts {
        foreach key {vsb vds} {
            if {[dict get [lindex $part 0] $key] ne [dict get $first $key]} {
                return -code error -errorcode {SECGM LUT HEADER} "[dict get [lindex $part 0] path]: its $key grid differs from [dict get $first path]"
            }
        }
    }

    set out {}
    for {set i 0} {$i < $nvgs} {incr i} {
        if {[llength $only] && $i ni $only} {
            lappend out {}
            continue
        }
        set sum {0 0 0 0 0 0 0}
        set ok 1
        foreach part $parts {
            lassign $part table lwt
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

# Check that a lookup names a characterised device, process, temperature and kit
# The names come from char.tcl's devices and the specification's corners. The kit must
# have a model library under $PDK_ROOT. Without PDK_ROOT the kit is not checked and the
# tables alone are read, so that a lookup still works on a machine without the kit.
proc ::secgm::lut::known {kit device process temp} {
    variable known
    if {![dict exists $known temps]} {
        dict set known temps [::secgm::char::temps [file join $::secgm::spice::root signoff dsm.limits.toml]]
    }
    set temps [dict get $known temps]
    set devices [dict keys $::secgm::char::devices]
    if {$device ni $devices} {
        return -code error -errorcode {SECGM LUT UNKNOWN} "-device '$device' is not characterised (devices: [join $devices {, }])"
    }
    if {![dict exists $temps $process]} {
        return -code error -errorcode {SECGM LUT UNKNOWN} "-corner '$process' is not characterised (processes of the specification's corners: [join [dict keys $temps] {, }])"
    }
    set at [dict get $temps $process]
    set on 0
    foreach t $at {
        if {$t == $temp} {set on 1}
    }
    if {!$on} {
        return -code error -errorcode {SECGM LUT UNKNOWN} "-temp [format %g $temp] is not characterised at $process (the specification's corners pair $process with [join $at { and }] C)"
    }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
            && [catch {::secgm::char::modelfile $kit} message]} {
        return -code error -errorcode {SECGM LUT UNKNOWN} "-kit '$kit' is not characterised: $message"
    }
}

# Look up a device's quantities
# ARGS: -dir -kit -device -corner -temp -w -l -vds -vsb, and -vgs or -gm_id. Voltages are
# magnitudes in the device's own sense; vsb < 0 is forward bias. -w is the tables' finger
# width, by default the characterisation's own for the device. By gm/ID, the VGS is the
# one above the curve's peak, where gm/ID falls as VGS rises.
proc ::secgm::lut::lookup {args} {
    set options {-dir -kit -device -corner -temp -w -l -vds -vsb -vgs -gm_id}
    set o [dict create -dir build/lut -kit sky130A]
    set seen {}
    if {[llength $args] % 2} {
        return -code error -errorcode {SECGM LUT USAGE} "option '[lindex $args end]' has no value"
    }
    foreach {k v} $args {
        if {$k ni $options} {
            return -code error -errorcode {SECGM LUT USAGE} "unknown option '$k' (options: [join $options {, }])"
        }
        if {$k in $seen} {
            return -code error -errorcode {SECGM LUT USAGE} "option '$k' is given twice"
        }
        lappend seen $k
        dict set o $k $v
    }
    foreach k {-device -corner -temp -l -vds -vsb} {
        if {![dict exists $o $k]} {
            return -code error -errorcode {SECGM LUT USAGE} "lookup needs $k"
        }
    }
    foreach k {-dir -kit -device -corner} {
        if {[dict get $o $k] eq ""} {
            return -code error -errorcode {SECGM LUT USAGE} "$k is empty"
        }
    }
    if {[dict exists $o -vgs] == [dict exists $o -gm_id]} {
        return -code error -errorcode {SECGM LUT USAGE} "lookup needs exactly one of -vgs and -gm_id"
    }

    # Read the numbers
    foreach {k bounds} {-temp {} -l {-above 0} -vds {} -vsb {} -vgs {} -gm_id {-above 0} -w {-above 0}} {
        if {[dict exists $o $k]} {
            dict set o $k [::secgm::check::number $k [dict get $o $k] {*}$bounds]
        }
    }

    # Check the names
    set device [regsub {^sky130_fd_pr__} [dict get $o -device] {}]
    known [dict get $o -kit] $device [dict get $o -corner] [dict get $o -temp]
    if {![dict exists $o -w]} {
        dict set o -w [dict get $::secgm::char::devices $device w]
    }
    set args [list [dict get $o -dir] [dict get $o -kit] $device [dict get $o -corner] [dict get $o -temp] \
        [dict get $o -w] [dict get $o -l] [dict get $o -vds] [dict get $o -vsb]]

    # Look up by VGS
    # Only the two curve points about VGS are built.
    if {[dict exists $o -vgs]} {
        set x [dict get $o -vgs]
        lassign [folder [dict get $o -dir] [dict get $o -kit] [dict get $o -corner] [dict get $o -temp] $device] folder ls files
        set grid [dict get [header [lindex $files 0]] vgs]
        set at [weights [bracket VGS $x $grid]]
        lassign [curves {*}$args [lmap gw $at {lindex $gw 0}]] vgs curve
        set d {0 0 0 0 0 0 0}
        foreach gw $at {
            lassign $gw i wt
            if {![llength [lindex $curve $i]]} {
                return -code error -errorcode {SECGM LUT VALUE} "$device has no positive current at VGS [format %g [lindex $vgs $i]] here"
            }
            set d [lmap s $d y [lindex $curve $i] {expr {$s + $wt * $y}}]
        }
        return [name $d $x]
    }

    lassign [curves {*}$args] vgs curve

    # Look up by gm/ID on the falling side of its peak
    # A gm/ID that the curve never reaches has its own error code, so that a caller can tell
    # it from a request off the grid.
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
        return -code error -errorcode {SECGM LUT GMID} "gm/ID [format %g $target] is above the table's greatest, [format %.4g $peak] at VGS [format %g [lindex $vgs $imax]]"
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
    return -code error -errorcode {SECGM LUT GMID} "gm/ID [format %g $target] is below the table's least, [format %.4g [lindex $curve $i 1]] at VGS [format %g [lindex $vgs $i]]"
}
