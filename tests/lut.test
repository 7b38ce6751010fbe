# Table lookup
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. secgm lut.tcl]

# The cut-down tables
# Made by: bin/secgm char -corners tt -l 1,2 -vsb -0.2,0,0.2 -vds 0.01,0.6 -out tests/cases/lut -run build/char-cut
set cases [file join $here cases lut]
set tt [file join $cases sky130A tt_t27]
set pi [expr {acos(-1)}]

# Read one row of a case table by its grid values
# A plain text match, so the expected values do not come from the code under test.
proc row {device l vsb vds vgs {dir {}}} {
    if {$dir eq ""} {set dir $::tt}
    set fh [open [file join $dir ${device}_l$l.tbl]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[string match "$vsb $vds $vgs *" $line]} {return [lrange $line 3 end]}
    }
    error "no row $vsb $vds $vgs in $device L $l"
}

# Look up in the case tables
proc look {device args} {
    ::secgm::lut::lookup -dir $::cases -device $device -corner tt -temp 27 {*}$args
}

# Compare two numbers to a relative tolerance
proc near {a b {tol 1e-9}} {
    expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}
}

# Compute the quantities of one row from its fields alone, for a finger width w
proc fromrow {fields w} {
    lassign $fields id gm gmbs gds cgg vth
    return [dict create id_w [expr {$id / $w}] gm_id [expr {$gm / $id}] gmb_id [expr {$gmbs / $id}] \
        gds_id [expr {$gds / $id}] ft [expr {$gm / (2 * $::pi * $cgg)}] vth $vth ron_w [expr {$w / $gds}]]
}

# Compare every quantity of a lookup with the one computed from the rows
proc agree {got want {tol 1e-9}} {
    set bad {}
    dict for {k v} $want {
        if {![near [dict get $got $k] $v $tol]} {lappend bad "$k [dict get $got $k] != $v"}
    }
    return $bad
}

# Look up at grid points
test grid-point-each-device "at a grid point every quantity is the one computed from the row" -body {
    set bad {}
    foreach {device w l vsb vds vgs} {
        pfet_01v8     4 1 -0.2 0.6  0.85
        nfet_01v8     2 2  0.2 0.6  0.6
        nfet_01v8_lvt 2 1    0 0.01 0.5
    } {
        set got [look $device -l $l -vsb $vsb -vds $vds -vgs $vgs]
        lappend bad {*}[agree $got [fromrow [row $device $l $vsb $vds $vgs] $w]]
        if {[dict get $got vgs] != $vgs} {lappend bad "vgs [dict get $got vgs]"}
    }
    set bad
} -result {}
test grid-point-top-and-bottom "the grid's end points are inside it" -body {
    set a [look pfet_01v8 -l 2 -vsb 0.2 -vds 0.01 -vgs 1.275]
    set b [look pfet_01v8 -l 1 -vsb -0.2 -vds 0.6 -vgs 0]
    concat [agree $a [fromrow [row pfet_01v8 2 0.2 0.01 1.275] 4]] [agree $b [fromrow [row pfet_01v8 1 -0.2 0.6 0] 4]]
} -result {}

# Interpolate between grid points
# Ratios are linear and ID/W, fT and Ron are geometric between the two rows.
proc halfway {r1 r2 w} {
    set a [fromrow $r1 $w]
    set b [fromrow $r2 $w]
    set out [dict create]
    foreach k {gm_id gmb_id gds_id vth} {dict set out $k [expr {([dict get $a $k] + [dict get $b $k]) / 2}]}
    foreach k {id_w ft ron_w} {dict set out $k [expr {sqrt([dict get $a $k] * [dict get $b $k])}]}
    return $out
}
test between-vgs "halfway between two VGS points" -body {
    agree [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -vgs 0.8625] \
        [halfway [row pfet_01v8 1 0 0.6 0.85] [row pfet_01v8 1 0 0.6 0.875] 4]
} -result {}
test between-vsb "halfway between two VSB points, forward side" -body {
    agree [look pfet_01v8 -l 1 -vsb -0.1 -vds 0.6 -vgs 0.9] \
        [halfway [row pfet_01v8 1 -0.2 0.6 0.9] [row pfet_01v8 1 0 0.6 0.9] 4]
} -result {}
test between-vds "halfway between two VDS points" -body {
    agree [look nfet_01v8_lvt -l 2 -vsb 0.2 -vds 0.305 -vgs 0.7] \
        [halfway [row nfet_01v8_lvt 2 0.2 0.01 0.7] [row nfet_01v8_lvt 2 0.2 0.6 0.7] 2]
} -result {}
test between-l "halfway between two L" -body {
    agree [look nfet_01v8 -l 1.5 -vsb 0 -vds 0.6 -vgs 0.7] \
        [halfway [row nfet_01v8 1 0 0.6 0.7] [row nfet_01v8 2 0 0.6 0.7] 2]
} -result {}
test between-unequal "a quarter of the way weighs the near row three times" -body {
    set a [fromrow [row pfet_01v8 2 0 0.6 1] 4]
    set b [fromrow [row pfet_01v8 2 0 0.6 1.025] 4]
    set got [look pfet_01v8 -l 2 -vsb 0 -vds 0.6 -vgs 1.00625]
    list [near [dict get $got gm_id] [expr {0.75 * [dict get $a gm_id] + 0.25 * [dict get $b gm_id]}]] \
         [near [dict get $got id_w] [expr {[dict get $a id_w] ** 0.75 * [dict get $b id_w] ** 0.25}]]
} -result {1 1}
test between-all "off the grid in every axis, each quantity lies within its 16 neighbours" -body {
    set got [look pfet_01v8 -l 1.3 -vsb -0.05 -vds 0.4 -vgs 0.91]
    set bad {}
    foreach k {id_w gm_id gmb_id gds_id ft vth ron_w} {
        set lo Inf; set hi -Inf
        foreach l {1 2} {foreach vsb {-0.2 0} {foreach vds {0.01 0.6} {foreach vgs {0.9 0.925} {
            set x [dict get [fromrow [row pfet_01v8 $l $vsb $vds $vgs] 4] $k]
            set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]
        }}}}
        set x [dict get $got $k]
        if {$x < $lo * (1 - 1e-9) || $x > $hi * (1 + 1e-9)} {lappend bad "$k $x outside $lo $hi"}
    }
    set bad
} -result {}

# Look up by gm/ID
test gm-id-round-trip "by gm/ID gives back the VGS that gave that gm/ID" -body {
    set a [look nfet_01v8_lvt -l 1 -vsb 0 -vds 0.6 -vgs 0.4375]
    set b [look nfet_01v8_lvt -l 1 -vsb 0 -vds 0.6 -gm_id [dict get $a gm_id]]
    list [near [dict get $b vgs] 0.4375 1e-6] [near [dict get $b id_w] [dict get $a id_w] 1e-6]
} -result {1 1}
test gm-id-falling-side "by gm/ID the answer lies above the peak, and a higher gm/ID gives a lower VGS" -body {
    set hi [dict get [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -gm_id 20] vgs]
    set lo [dict get [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -gm_id 10] vgs]
    set peak 0; set vpeak 0
    foreach vgs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {
        set g [dict get [fromrow [row pfet_01v8 1 0 0.6 $vgs] 4] gm_id]
        if {$g > $peak} {set peak $g; set vpeak $vgs}
    }
    list [expr {$hi < $lo}] [expr {$hi > $vpeak}]
} -result {1 1}

# Refuse requests off the grid
# Each value lies just past a limit of the cut-down grid.
foreach {name args} {
    vgs-above   {-l 1 -vsb 0 -vds 0.6 -vgs 1.2751}
    vgs-below   {-l 1 -vsb 0 -vds 0.6 -vgs -0.0001}
    vsb-forward {-l 1 -vsb -0.2001 -vds 0.6 -vgs 0.9}
    vsb-reverse {-l 1 -vsb 0.2001 -vds 0.6 -vgs 0.9}
    vds-above   {-l 1 -vsb 0 -vds 0.6001 -vgs 0.9}
    vds-below   {-l 1 -vsb 0 -vds 0.0099 -vgs 0.9}
    l-below     {-l 0.999 -vsb 0 -vds 0.6 -vgs 0.9}
    l-above     {-l 2.001 -vsb 0 -vds 0.6 -vgs 0.9}
    gm-id-above {-l 1 -vsb 0 -vds 0.6 -gm_id 100}
    gm-id-below {-l 1 -vsb 0 -vds 0.6 -gm_id 0.5}
} {
    test range-$name "a request just off the grid fails: $args" -body {
        look pfet_01v8 {*}$args
    } -returnCodes error -errorCode {SECGM LUT RANGE} -match glob -result *
}
test range-message "the message names the axis and the grid's span" -body {
    look pfet_01v8 -l 1 -vsb 0 -vds 0.6001 -vgs 0.9
} -returnCodes error -result {VDS 0.6001 is outside the table's 0.01 to 0.6}

# Refuse missing tables
foreach {name args} {
    temp     {-temp 50}
    corner   {-corner ss}
    device   {-device nfet_03v3_nvt}
    folder   {-dir /nonexistent}
    nokit    {-kit nokit}
} {
    test missing-$name "a table that is not there fails: $args" -body {
        ::secgm::lut::lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9 {*}$args
    } -returnCodes error -errorCode {SECGM LUT MISSING} -match glob -result *
}
test missing-nokit-message "the message names the kit" -body {
    look pfet_01v8 -kit nokit -l 1 -vsb 0 -vds 0.6 -vgs 0.9
} -returnCodes error -match glob -result {*kit 'nokit'*}
test missing-file "reading a file that is not there fails" -body {
    ::secgm::lut::table [file join $tt pfet_01v8_l7.tbl]
} -returnCodes error -errorCode {SECGM LUT MISSING} -match glob -result {no table *}

# Copy a case table with one change into the temporary folder
proc doctor {name script} {
    set dir [file join [temporaryDirectory] $name sky130A tt_t27]
    file mkdir $dir
    set fh [open [file join $::tt pfet_01v8_l1.tbl]]
    set lines [split [read $fh] \n]
    close $fh
    set lines [apply [list lines $script] $lines]
    set fh [open [file join $dir pfet_01v8_l1.tbl] w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return [file join $dir pfet_01v8_l1.tbl]
}
proc firstrow {lines} {
    for {set i 0} {[string match "#*" [lindex $lines $i]]} {incr i} {}
    return $i
}

# Refuse garbled tables
test garbled-word "a word in a number column fails, naming the line" -body {
    ::secgm::lut::table [doctor word {
        set i [expr {[firstrow $lines] + 40}]
        lset lines $i [lreplace [lindex $lines $i] 4 4 gm]
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*line 57: gm is 'gm', not a number}
test garbled-short-row "a row with a field missing fails" -body {
    ::secgm::lut::table [doctor short {
        set i [expr {[firstrow $lines] + 100}]
        lset lines $i [lrange [lindex $lines $i] 0 end-1]
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*8 fields, not 9}
test garbled-truncated "a file cut short fails" -body {
    ::secgm::lut::table [doctor cut {lrange $lines 0 end-20}]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*rows, the grid needs 312}
test garbled-extra "rows past the grid fail" -body {
    ::secgm::lut::table [doctor extra {linsert $lines end-1 [lindex $lines end-1]}]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*past the end*}
test garbled-order "rows out of grid order fail" -body {
    ::secgm::lut::table [doctor order {
        set i [expr {[firstrow $lines] + 10}]
        set a [lindex $lines $i]
        lset lines $i [lindex $lines [expr {$i + 1}]]
        lset lines [expr {$i + 1}] $a
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*vgs is *, the grid says *}
test garbled-no-width "a header without the finger width fails" -body {
    ::secgm::lut::table [doctor now {lsearch -all -inline -not -glob $lines "# w = *"}]
} -returnCodes error -errorCode {SECGM LUT HEADER} -result {*the header has no 'w'} -match glob
test garbled-header-number "a grid list holding a word fails" -body {
    ::secgm::lut::table [doctor gridword {
        set i [lsearch -glob $lines "# vds = *"]
        lset lines $i "# vds = 0.01 0.6x"
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*'vds' holds '0.6x'*}
test garbled-columns "other columns fail" -body {
    ::secgm::lut::table [doctor cols {
        set i [lsearch -glob $lines "# columns = *"]
        lset lines $i "# columns = vsb vds vgs id gmbs gm gds cgg vth"
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*columns are*}
test garbled-lookup "a lookup through a garbled table fails, never answers" -body {
    doctor lookword {
        set i [expr {[firstrow $lines] + 40}]
        lset lines $i [lreplace [lindex $lines $i] 4 4 gm]
        return $lines
    }
    ::secgm::lut::lookup -dir [file join [temporaryDirectory] lookword] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result *

# Refuse a file that is another table
test header-other-device "a file whose header names another device fails" -body {
    doctor otherdev {
        set i [lsearch -glob $lines "# device = *"]
        lset lines $i "# device = sky130_fd_pr__nfet_01v8"
        return $lines
    }
    ::secgm::lut::lookup -dir [file join [temporaryDirectory] otherdev] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*device is 'sky130_fd_pr__nfet_01v8', not 'sky130_fd_pr__pfet_01v8'}
test header-other-l "a file whose header names another L fails" -body {
    doctor otherl {
        set i [lsearch -glob $lines "# l = *"]
        lset lines $i "# l = 2"
        return $lines
    }
    ::secgm::lut::lookup -dir [file join [temporaryDirectory] otherl] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*l is 2, not 1}
test folder-own-device "nfet_01v8 finds its own L, not those of nfet_01v8_lvt" -body {
    set dir [file join [temporaryDirectory] own sky130A tt_t27]
    file mkdir $dir
    file copy -force [file join $tt nfet_01v8_l1.tbl] [file join $tt nfet_01v8_lvt_l2.tbl] $dir
    lindex [::secgm::lut::folder [file join [temporaryDirectory] own] sky130A tt 27 nfet_01v8] 1
} -result 1

# Take the lowest VGS on a bump
test gm-id-bump "where gm/ID rises again above its peak, the lowest VGS is returned" -body {
    doctor bump {
        # gm/ID 17.6 at VGS 0.95, between 17.377 at 0.925 and 17.125 at 0.975
        set i [lsearch -glob $lines "0 0.6 0.95 *"]
        set r [lindex $lines $i]
        lset lines $i [lreplace $r 4 4 [expr {17.6 * [lindex $r 3]}]]
        return $lines
    }
    set got [::secgm::lut::lookup -dir [file join [temporaryDirectory] bump] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -gm_id 17.5]
    expr {[dict get $got vgs] > 0.875 && [dict get $got vgs] < 0.9}
} -result 1

# Refuse points with no current
test value-zero-id "a zero current on the way fails, never answers" -body {
    set path [doctor zero {
        set i [lsearch -glob $lines "0 0.6 0.9 *"]
        lset lines $i [lreplace [lindex $lines $i] 3 3 0]
        return $lines
    }]
    ::secgm::lut::lookup -dir [file join [temporaryDirectory] zero] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.91
} -returnCodes error -errorCode {SECGM LUT VALUE} -match glob -result *

# Refuse bad requests
foreach {name args} {
    both    {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -gm_id 10}
    neither {-l 1 -vsb 0 -vds 0.6}
    no-l    {-vsb 0 -vds 0.6 -vgs 0.9}
    word    {-l one -vsb 0 -vds 0.6 -vgs 0.9}
    option  {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -w 4}
} {
    test usage-$name "a malformed request fails: $args" -body {
        look pfet_01v8 {*}$args
    } -returnCodes error -errorCode {SECGM LUT USAGE} -match glob -result *
}

# Run the command line
set secgm [file join $here .. bin secgm]
test cli-lookup "bin/secgm lookup prints one line per quantity asked" -body {
    set out [exec tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 1.0 gm_id vgs]
    set want [dict get [fromrow [row pfet_01v8 1 0 0.6 1] 4] gm_id]
    list [regexp {^gm_id = (\S+)\nvgs = 1$} $out -> g] [near $g $want 1e-5]
} -result {1 1}
test cli-lookup-all "with no quantity, every quantity is printed" -body {
    set out [exec tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -gm_id 15]
    regexp -all -inline -line {^\w+(?= = )} $out
} -result {id_w gm_id gmb_id gds_id ft vgs vth ron_w}
test cli-lookup-unknown "an unknown quantity fails" -body {
    exec tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 1 gain
} -returnCodes error -match glob -result {*unknown quantity 'gain'*}
test cli-lookup-missing "a lookup with no table fails" -body {
    exec tclsh $secgm lookup -dir [temporaryDirectory] -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 1
} -returnCodes error -match glob -result {*no tables of pfet_01v8*}

# Remove the doctored copies
foreach d {word short cut extra order now gridword cols lookword zero bump otherdev otherl own} {
    file delete -force [file join [temporaryDirectory] $d]
}
cleanupTests
