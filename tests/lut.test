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

# Every folder that the tests make is listed in made, so that the end removes it.
set made {}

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
} {
    test range-$name "a request just off the grid fails: $args" -body {
        look pfet_01v8 {*}$args
    } -returnCodes error -errorCode {SECGM LUT RANGE} -match glob -result *
}
test range-message "the message names the axis and the grid's span" -body {
    look pfet_01v8 -l 1 -vsb 0 -vds 0.6001 -vgs 0.9
} -returnCodes error -result {VDS 0.6001 is outside the table's 0.01 to 0.6}

# Refuse a gm/ID that the curve never reaches
# Its own error code tells it from a request off the grid, so that plots.tcl can leave
# the point out and still stop on a missing table.
foreach {name gm_id} {above 100 below 0.5} {
    test range-gm-id-$name "a gm/ID $name the curve fails with its own code: $gm_id" -body {
        look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -gm_id $gm_id
    } -returnCodes error -errorCode {SECGM LUT GMID} -match glob -result "gm/ID $gm_id is $name the table's *"
}

# Look up with every option given, those in ARGS replacing the defaults
proc lookat {args} {
    set o [dict create -dir $::cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9]
    foreach {k v} $args {dict set o $k $v}
    ::secgm::lut::lookup {*}$o
}

# Run a script with PDK_ROOT set to VALUE, or unset when VALUE is empty
proc withpdk {value script} {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    if {$value ne ""} {set ::env(PDK_ROOT) $value}
    catch {uplevel 1 $script} result options
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
    return -options $options $result
}

# Make a stand-in PDK_ROOT whose one kit, sky130A, has an empty model library
# The kit check needs only the file, so these tests do not depend on the machine's kit.
lappend made pdk
set pdk [file join [temporaryDirectory] pdk]
file mkdir [file join $pdk sky130A libs.tech combined]
close [open [file join $pdk sky130A libs.tech combined sky130.lib.spice] w]

# Refuse names that are not characterised
# A device not in char.tcl's list, a process or temperature that the specification's
# corners do not name, and a kit with no model library under PDK_ROOT are unknown, not
# missing, because bin/secgm char cannot make their tables.
foreach {name args result} {
    temp      {-temp 50}                 {-temp 50 is not characterised at tt (the specification's corners pair tt with 27 C)}
    temp-hot  {-temp 85}                 {-temp 85 is not characterised at tt (the specification's corners pair tt with 27 C)}
    ss-27     {-corner ss -temp 27}      {-temp 27 is not characterised at ss (the specification's corners pair ss with -20 and 85 C)}
    corner    {-corner sf}               {-corner 'sf' is not characterised (processes of the specification's corners: tt, ss, ff)}
    device    {-device nfet_03v3_nvt}    {-device 'nfet_03v3_nvt' is not characterised (devices: pfet_01v8, nfet_01v8, nfet_01v8_lvt)}
    device-3v3 {-device pfet_3v3}        {-device 'pfet_3v3' is not characterised*}
    nokit     {-kit nokit}               {-kit 'nokit' is not characterised: no model library for kit 'nokit' (looked for */pdk/nokit/libs.tech/combined/sky130.lib.spice)}
} {
    test unknown-$name "a name that is not characterised fails as unknown: $args" -body {
        withpdk $pdk {lookat {*}$args}
    } -returnCodes error -errorCode {SECGM LUT UNKNOWN} -match glob -result $result
}

# Refuse missing tables
# A valid name with no tables keeps the advice to run bin/secgm char.
foreach {name args} {
    corner   {-corner ss -temp 85}
    folder   {-dir /nonexistent}
} {
    test missing-$name "a characterised name with no table fails as missing: $args" -body {
        lookat {*}$args
    } -returnCodes error -errorCode {SECGM LUT MISSING} -match glob -result {no tables of pfet_01v8 * (run bin/secgm char)}
}
test missing-file "reading a file that is not there fails" -body {
    ::secgm::lut::table [file join $tt pfet_01v8_l7.tbl]
} -returnCodes error -errorCode {SECGM LUT MISSING} -match glob -result {no table *}

# Look up without PDK_ROOT
# A lookup reads only tables, so it works on a machine without the kit. The kit is then
# not checked, and a kit with no tables is a missing table.
proc nopdk {script} {
    uplevel 1 [list withpdk {} $script]
}
test nopdk-lookup "without PDK_ROOT a lookup of valid names gives the same answer" -body {
    set want [lookat]
    set got [nopdk {lookat}]
    agree $got $want 0
} -result {}
test nopdk-nokit "without PDK_ROOT a kit with no tables fails as missing, naming the kit" -body {
    nopdk {lookat -kit nokit}
} -returnCodes error -errorCode {SECGM LUT MISSING} -result "no tables of pfet_01v8 for kit 'nokit', tt at 27 C in $cases (run bin/secgm char)"
test nopdk-unknown-device "without PDK_ROOT an unknown device is still unknown" -body {
    nopdk {lookat -device pfet_3v3}
} -returnCodes error -errorCode {SECGM LUT UNKNOWN} -match glob -result *

# Copy a case table with one change into the temporary folder
proc doctor {name script} {
    lappend ::made $name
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
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*line 58: gm is 'gm', not a finite plain decimal number}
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
test folder-own-device "nfet_01v8 finds its own tables, not those of nfet_01v8_lvt" -body {
    lappend ::made own
    set dir [file join [temporaryDirectory] own sky130A tt_t27]
    file mkdir $dir
    file copy -force [file join $tt nfet_01v8_l1.tbl] [file join $tt nfet_01v8_lvt_l2.tbl] $dir
    lmap f [lindex [::secgm::lut::folder [file join [temporaryDirectory] own] sky130A tt 27 nfet_01v8] 2] {file tail $f}
} -result nfet_01v8_l1.tbl

# Copy the case folder into the temporary folder
proc casecopy {name} {
    lappend ::made $name
    set dir [file join [temporaryDirectory] $name sky130A tt_t27]
    file delete -force [file join [temporaryDirectory] $name]
    file mkdir [file dirname $dir]
    file copy $::tt $dir
    return $dir
}

# Change the lines of a copied table
proc edit {path script} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set lines [apply [list lines $script] $lines]
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $path
}

# Refuse numbers that are not plain finite decimals in a row
# Each replaces gm in the 41st row, line 58. A number with a leading zero is refused
# because Tcl reads 010 as octal.
foreach {name value} {
    nan       nan
    nan-upper NaN
    inf       inf
    neg-inf   -Inf
    hex       0x10
    octal     010
    overflow  1e999
    exponent  1e
} {
    test row-$name "a row holding $value fails, naming the file and line" -body {
        ::secgm::lut::table [doctor row-$name [format {
            set i [expr {[firstrow $lines] + 40}]
            lset lines $i [lreplace [lindex $lines $i] 4 4 %s]
            return $lines
        } $value]]
    } -returnCodes error -errorCode {SECGM LUT ROW} -match glob \
        -result "*[file join row-$name sky130A tt_t27 pfet_01v8_l1.tbl] line 58: gm is '$value'*"
}
test row-nan-vsb "nan in a grid column fails, naming the file and line" -body {
    ::secgm::lut::table [doctor row-nan-vsb {
        set i [expr {[firstrow $lines] + 3}]
        lset lines $i [lreplace [lindex $lines $i] 0 0 nan]
        return $lines
    }]
} -returnCodes error -errorCode {SECGM LUT ROW} -match glob -result {*line 21: vsb is 'nan', not a finite plain decimal number}

# Refuse numbers that are not plain finite decimals in the header
foreach {name key value} {
    temp-nan    temp   nan
    w-inf       w      inf
    l-hex       l      0x1
    vsb-nan     vsb    {-0.2 nan 0.2}
    vds-inf     vds    {0.01 inf}
    l-grid-nan  l_grid {1 nan}
    temp-octal  temp   027
} {
    test header-$name "a header whose '$key' holds $value fails, naming the file and line" -body {
        ::secgm::lut::table [doctor header-$name [format {
            set i [lsearch -glob $lines "# %1$s = *"]
            lset lines $i "# %1$s = %2$s"
            return $lines
        } $key $value]]
    } -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result "*pfet_01v8_l1.tbl line *: '$key' holds '*'*"
}

# Check the header against the characterisation's grid and the file name
foreach {name key value result} {
    l-off-grid     l_grid {2}                 {*: l 1 is not on its l_grid}
    l-grid-below   l_grid {0.1 1 2}           {*: 'l_grid' holds 0.1, outside the characterisation's 0.15 to 8}
    l-grid-above   l_grid {1 2 8.001}         {*: 'l_grid' holds 8.001, outside the characterisation's 0.15 to 8}
    l-grid-falling l_grid {2 1}               {*: 'l_grid' does not rise at 1}
    vsb-below      vsb    {-0.4001 0 0.2}     {*: 'vsb' holds -0.4001, outside the characterisation's -0.4 to 1.26}
    vds-above      vds    {0.01 1.2601}       {*: 'vds' holds 1.2601, outside the characterisation's 0.01 to 1.26}
    vds-repeat     vds    {0.01 0.01}         {*: 'vds' does not rise at 0.01}
    vgs-other      vgs    {0 0.05 0.1}        {*: 'vgs' is not the characterisation's sweep, 0 to 1.275 V in 52 points}
    w-empty        w      {}                  {*: 'w' is empty}
    w-two          w      {4 2}               {*: 'w' holds 2 values, not one}
    w-zero         w      0                   {*: w is 0, not above 0}
    vsb-brace      vsb    "-0.2 \{ 0.2"      {*line 12: 'vsb' holds '\{', not a finite plain decimal number}
} {
    test header-$name "a header whose '$key' is '$value' fails" -body {
        ::secgm::lut::table [doctor header-$name [format {
            set i [lsearch -glob $lines "# %1$s = *"]
            lset lines $i "# %1$s = %2$s"
            return $lines
        } $key $value]]
    } -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result $result
}
test header-key-twice "a header that gives a key twice fails" -body {
    ::secgm::lut::table [doctor header-twice {linsert $lines 5 "# w = 2"}]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*line 10: a second 'w'}
test header-name-form "a table named with L 1.0 where char writes L 1 fails" -body {
    set dir [casecopy nameform]
    file rename [file join $dir pfet_01v8_l1.tbl] [file join $dir pfet_01v8_l1.0.tbl]
    ::secgm::lut::table [file join $dir pfet_01v8_l1.0.tbl]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*: a table of L 1.0 must be named pfet_01v8_l1.tbl}
test header-name-other "a file whose name is not DEVICE_lL.tbl fails" -body {
    set dir [casecopy nameother]
    file rename [file join $dir pfet_01v8_l1.tbl] [file join $dir pfet.tbl]
    ::secgm::lut::table [file join $dir pfet.tbl]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*: the name is not DEVICE_lL.tbl}
test header-no-l-grid "a table made before l_grid was added fails, saying so" -body {
    ::secgm::lut::table [doctor header-no-grid {lsearch -all -inline -not -glob $lines "# l_grid = *"}]
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*the header has no 'l_grid', which tables made before it was added lack (rerun bin/secgm char)}

# Refuse a table of another finger width
# The lookup asks for the characterisation's finger width unless -w says otherwise.
test width-edited "a header whose w was edited from 4 to 2 fails the lookup" -body {
    doctor width {
        set i [lsearch -glob $lines "# w = *"]
        lset lines $i "# w = 2"
        return $lines
    }
    ::secgm::lut::lookup -dir [file join [temporaryDirectory] width] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*pfet_01v8_l1.tbl: w is 2 um, not the 4 um asked for (-w)}
test width-asked "asking -w 2 reads a 2 um table, so ID/W doubles against the same rows read as 4 um" -body {
    set a [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -vgs 0.9]
    set b [::secgm::lut::lookup -dir [file join [temporaryDirectory] width] -device pfet_01v8 -corner tt -temp 27 -l 1 -vsb 0 -vds 0.6 -vgs 0.9 -w 2]
    list [near [dict get $b id_w] [expr {2 * [dict get $a id_w]}]] [near [dict get $b gm_id] [dict get $a gm_id]]
} -result {1 1}
test width-default "the default width is the characterisation's own, so -w 4 gives the same answer" -body {
    agree [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -vgs 0.9 -w 4] [look pfet_01v8 -l 1 -vsb 0 -vds 0.6 -vgs 0.9] 0
} -result {}

# Refuse a grid point whose table is gone
# The L grid comes from the tables' headers, so a deleted file is a missing table, not a
# gap to interpolate across.
test l-file-deleted "a lookup at L 1 with that L's table deleted fails" -body {
    set dir [casecopy deleted]
    file delete [file join $dir pfet_01v8_l1.tbl]
    lookat -dir [file join [temporaryDirectory] deleted] -l 1
} -returnCodes error -errorCode {SECGM LUT MISSING} -result "no table of pfet_01v8 at L 1 in [file join [temporaryDirectory] deleted sky130A tt_t27], which its characterisation's grid lists (rerun bin/secgm char)"
test l-file-deleted-between "a lookup between that L and the next fails too" -body {
    lookat -dir [file join [temporaryDirectory] deleted] -l 1.5
} -returnCodes error -errorCode {SECGM LUT MISSING} -match glob -result {no table of pfet_01v8 at L 1 in *}
test l-file-gap "a table gone from the middle of the grid is never interpolated across" -body {
    set dir [casecopy gap]
    foreach l {1 2} {
        edit [file join $dir pfet_01v8_l$l.tbl] {
            set i [lsearch -glob $lines "# l_grid = *"]
            lset lines $i "# l_grid = 1 1.5 2"
            return $lines
        }
    }
    set out {}
    foreach l {1.25 1.5 1.75} {
        catch {lookat -dir [file join [temporaryDirectory] gap] -l $l} message
        lappend out [lindex $::errorCode 2] [string match "no table of pfet_01v8 at L 1.5 in *" $message]
    }
    lappend out [dict exists [lookat -dir [file join [temporaryDirectory] gap] -l 2] gm_id]
} -result {MISSING 1 MISSING 1 MISSING 1 1}
test l-grid-disagree "tables of one device that give two L grids fail" -body {
    set dir [casecopy disagree]
    edit [file join $dir pfet_01v8_l2.tbl] {
        set i [lsearch -glob $lines "# l_grid = *"]
        lset lines $i "# l_grid = 1 2 3"
        return $lines
    }
    lookat -dir [file join [temporaryDirectory] disagree] -l 1
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {the tables of pfet_01v8 in * come from two runs: pfet_01v8_l1.tbl lists L 1 2, pfet_01v8_l2.tbl lists L 1 2 3}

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
    option  {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -width 4}
    twice   {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -l 2}
    no-value {-l 1 -vsb 0 -vds 0.6 -vgs}
    no-kit  {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -kit {}}
} {
    test usage-$name "a malformed request fails: $args" -body {
        look pfet_01v8 {*}$args
    } -returnCodes error -errorCode {SECGM LUT USAGE} -match glob -result *
}

# Refuse numbers that are not plain finite decimals
foreach {name option value} {
    word     -l     one
    nan      -l     nan
    inf      -vgs   inf
    neg-inf  -vsb   -inf
    hex      -vds   0x1
    padded   -vsb   { 0}
    empty    -temp  {}
    overflow -temp  1e999
} {
    test usage-$name "a number option that is not a plain finite decimal fails: $option '$value'" -body {
        lookat $option $value
    } -returnCodes error -errorCode {SECGM VALUE *} -match glob -result "$option *"
}
foreach {name args result} {
    l-zero     {-l 0 -vsb 0 -vds 0.6 -vgs 0.9}     {-l 0 must be above 0}
    gm-id-zero {-l 1 -vsb 0 -vds 0.6 -gm_id 0}     {-gm_id 0 must be above 0}
    w-zero     {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -w 0}  {-w 0 must be above 0}
    w-negative {-l 1 -vsb 0 -vds 0.6 -vgs 0.9 -w -4} {-w -4 must be above 0}
} {
    test usage-$name "a value that must be above 0 fails at the limit: $args" -body {
        look pfet_01v8 {*}$args
    } -returnCodes error -errorCode {SECGM VALUE RANGE} -result $result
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

# Run a script and give its exit status, its count of stderr lines and the first of them
proc cli {args} {
    set err [file join [temporaryDirectory] stderr.txt]
    set rc 0
    if {[catch {exec {*}$args 2> $err} out]} {
        set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "crash"}]
    }
    set fh [open $err]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    file delete $err
    return "exit $rc, [llength $lines] line: [lindex $lines 0]"
}

# Refuse bad inputs on the command line with one line and a non-zero exit
foreach {name args result} {
    device   {-dir CASES -device pfet_3v3}               {exit 1, 1 line: secgm: lookup: -device 'pfet_3v3' is not characterised (devices: pfet_01v8, nfet_01v8, nfet_01v8_lvt)}
    corner   {-dir CASES -device pfet_01v8 -corner sf}   {exit 1, 1 line: secgm: lookup: -corner 'sf' is not characterised (processes of the specification's corners: tt, ss, ff)}
    temp     {-dir CASES -device pfet_01v8 -temp 85}     {exit 1, 1 line: secgm: lookup: -temp 85 is not characterised at tt (the specification's corners pair tt with 27 C)}
    nokit    {-dir CASES -device pfet_01v8 -kit nokit}   {exit 1, 1 line: secgm: lookup: -kit 'nokit' is not characterised: no model library for kit 'nokit' *}
    nan      {-dir CASES -device pfet_01v8 -vgs nan}     {exit 1, 1 line: secgm: lookup: -vgs 'nan' is not a number}
    row-inf  {-dir TMP/row-inf -device pfet_01v8}        {exit 1, 1 line: secgm: lookup: *pfet_01v8_l1.tbl line 58: gm is 'inf', not a finite plain decimal number}
    row-nan  {-dir TMP/row-nan -device pfet_01v8}        {exit 1, 1 line: secgm: lookup: *pfet_01v8_l1.tbl line 58: gm is 'nan', not a finite plain decimal number}
    width    {-dir TMP/width -device pfet_01v8}          {exit 1, 1 line: secgm: lookup: *pfet_01v8_l1.tbl: w is 2 um, not the 4 um asked for (-w)}
    deleted  {-dir TMP/deleted -device pfet_01v8}        {exit 1, 1 line: secgm: lookup: no table of pfet_01v8 at L 1 in *, which its characterisation's grid lists (rerun bin/secgm char)}
} {
    test cli-refuse-$name "bin/secgm lookup refuses with one line: $args" -body {
        set o [dict create -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.9]
        foreach {k v} [string map [list CASES $cases TMP [temporaryDirectory]] $args] {dict set o $k $v}
        cli env PDK_ROOT=$pdk tclsh $secgm lookup {*}$o
    } -match glob -result $result
}
test cli-refuse-twice "bin/secgm lookup refuses an option given twice with one line" -body {
    cli tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.9 -l 2
} -result {exit 1, 1 line: secgm: lookup: option '-l' is given twice}
test cli-lookup-twice "a quantity asked twice fails" -body {
    cli tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 1 vgs gm_id vgs
} -result {exit 1, 1 line: secgm: lookup: quantity 'vgs' is asked twice}
test cli-nopdk "bin/secgm lookup works without PDK_ROOT" -body {
    exec env -u PDK_ROOT tclsh $secgm lookup -dir $cases -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 1.0 vgs
} -result {vgs = 1}

# Plot data only from whole tables
# plots.tcl stops on the first point it cannot look up, before any data file is written,
# and leaves the data files of an earlier run as they were.
set plots [file join $here .. secgm plots.tcl]
test plots-missing "plots.tcl with no tables fails with one line and writes no data file" -body {
    lappend made plots-empty plots-out
    file mkdir [file join [temporaryDirectory] plots-empty]
    set out [file join [temporaryDirectory] plots-out]
    list [cli tclsh $plots [file join [temporaryDirectory] plots-empty] $out] [glob -nocomplain -directory $out *]
} -match glob -result {{exit 1, 1 line: plots: pfet_01v8 -l 0.15 -vsb 0 -vgs 0.1: no tables of pfet_01v8 * (run bin/secgm char)} {}}
test plots-off-grid "plots.tcl on tables short of its L fails with one line and keeps the old data file" -body {
    lappend made plots-old
    set out [file join [temporaryDirectory] plots-old]
    file mkdir $out
    set fh [open [file join $out pfet_01v8_l.dat] w]
    puts $fh "# an earlier run"
    close $fh
    set result [cli tclsh $plots $cases $out]
    set fh [open [file join $out pfet_01v8_l.dat]]
    set text [read $fh]
    close $fh
    list $result [lsort [lmap f [glob -directory $out *] {file tail $f}]] $text
} -result {{exit 1, 1 line: plots: pfet_01v8 -l 0.15 -vsb 0 -vgs 0.1: L 0.15 is outside the table's 1 to 2} pfet_01v8_l.dat {# an earlier run
}}
test plots-usage "plots.tcl without its two folders fails" -body {
    cli tclsh $plots $cases
} -result {exit 1, 1 line: usage: tclsh secgm/plots.tcl LUTDIR OUTDIR}

# Remove what the tests made
foreach d [lsort -unique $made] {
    file delete -force [file join [temporaryDirectory] $d]
}
cleanupTests
