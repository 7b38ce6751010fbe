# Input wells: the pair's common-source diffusion in an extracted OTA against the sized cell
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set secgm [file join $root bin secgm]
source [file join $root secgm wells.tcl]
set sized [file join $cases wells_sized.spice]

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Run bin/secgm wells on a case against the sized case
# Returns the exit status and the error line; a refusal must print exactly one line on
# stderr.
proc wells {args} {
    set err [file join [temporaryDirectory] stderr.txt]
    set status 0
    if {[catch {exec tclsh $::secgm wells {*}$args >/dev/null 2>$err}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set fh [open $err]
    set text [string trimright [read $fh] \n]
    close $fh
    file delete $err
    if {[llength [split $text \n]] > 1} {return [list $status "more than one error line: $text"]}
    return [list $status $text]
}
proc against {case} {
    wells ota1 -cell $::sized -extracted [file join $::cases wells_$case.spice]
}

# Read the sized pair
# By hand: 10 fingers of as 1 um2 and ps 5 um on each input.
test sized-hand "the sized case gives 10 um2 and 50 um of TAIL diffusion a side" -body {
    ::secgm::wells::sized $sized sgm_ota1
} -result {net TAIL INN {area 10.0 perim 50.0} INP {area 10.0 perim 50.0}}
test extracted-hand "each input sums its devices' terminals on tail, m times, and skips wiring and other bulks" -body {
    ::secgm::wells::extracted [file join $cases wells_good.spice] sgm_ota1 TAIL
} -result {INN {area 10.0 perim 50.0} INP {area 10.0 perim 50.0}}
test extracted-dummy "a dummy with drain and source on tail counts both" -body {
    dict get [::secgm::wells::extracted [file join $cases wells_dummy_both.spice] sgm_ota1 TAIL] INN
} -result {area 10.0 perim 50.0}

# Pass inside the bound, fail just past it each way
test pass-good "an extraction as sized passes" -body {against good} -result {0 {}}
test pass-inside "10.99 and 10.01 um2 pass, inside 10 % of the sized and of each other" -body {against area_inside} -result {0 {}}
test fail-area-over "INN area 11.01 um2, 10.1 % over, fails" -body {against area_over} \
    -match glob -result {1 {secgm: wells: sgm_ota1: INN: TAIL diffusion area 11.01 um2 extracted, 10.00 sized, +10.1 %, beyond 10 %*}}
test fail-area-under "INN area 8.99 um2, 10.1 % under, fails" -body {against area_under} \
    -match glob -result {1 {secgm: wells: sgm_ota1: INN: TAIL diffusion area 8.99 um2 extracted, 10.00 sized, -10.1 %, beyond 10 %*}}
test fail-perim-over "INP perimeter 55.06 um, 10.1 % over, fails" -body {against perim_over} \
    -match glob -result {1 {secgm: wells: sgm_ota1: INP: TAIL diffusion perimeter 55.06 um extracted, 50.00 sized, +10.1 %, beyond 10 %*}}
test fail-perim-under "INN perimeter 44.94 um, 10.1 % under, fails" -body {against perim_under} \
    -match glob -result {1 {secgm: wells: sgm_ota1: INN: TAIL diffusion perimeter 44.94 um extracted, 50.00 sized, -10.1 %, beyond 10 %*}}

# The two wells against each other, in both orders
test fail-unequal-inn "INN 10.1 % above INP fails, though each is inside 10 % of the sized" -body {against unequal_inn} \
    -result {1 {secgm: wells: sgm_ota1: INN 10.46 against INP 9.50 um2 of TAIL area, the larger 10.1 % above the smaller, beyond 10 %}}
test fail-unequal-inp "INP 10.1 % above INN fails the same way" -body {against unequal_inp} \
    -result {1 {secgm: wells: sgm_ota1: INN 9.50 against INP 10.46 um2 of TAIL area, the larger 10.1 % above the smaller, beyond 10 %}}
test pass-unequal-inside "INN 9.9 % above INP passes" -body {against unequal_inside} -result {0 {}}

# The layout of 3945b74: a dummy carrying the whole node
test fail-node-total "a dummy on INN with the tail node's whole diffusion fails" -body {against node_total} \
    -match glob -result {1 {secgm: wells: sgm_ota1: INN: TAIL diffusion area 105.12 um2 extracted, 10.00 sized, +951.2 %*}}

# Missing and garbled inputs
test fail-missing "a missing extracted netlist fails and says how to make one" -body {
    wells ota1 -cell $sized -extracted [file join $cases wells_no_such.spice]
} -match glob -result {1 {secgm: wells: -extracted *wells_no_such.spice is no file; run signoff extract signoff/dsm.toml sgm_ota1}}
test fail-missing-cell "a missing sized cell fails" -body {
    wells ota1 -cell [file join $cases wells_no_such.spice] -extracted [file join $cases wells_good.spice]
} -match glob -result {1 {secgm: wells: -cell *wells_no_such.spice is no file}}
test fail-nopair "an extraction with no device on INN or INP fails" -body {against nopair} \
    -match glob -result {1 {secgm: wells: *wells_nopair.spice: no device with bulk INN, so no pair device was extracted}}
test fail-garbled "a line cut short fails with its device" -body {against garbled} \
    -match glob -result {1 {secgm: wells: *wells_garbled.spice: X2: 'VSS' is no transistor, MIM capacitor or poly resistor of the kit}}
test fail-garbled-value "an as that is no number fails with its device" -body {against garbled_value} \
    -match glob -result {1 {secgm: wells: *wells_garbled_value.spice: X3 as=2,5 is not a number of at least 0}}
test fail-no-subckt "a netlist without the cell's subcircuit fails" -body {
    wells ota2 -cell $sized -extracted [file join $cases wells_good.spice]
} -match glob -result {1 {secgm: wells: no .subckt sgm_ota2 in *wells_sized.spice}}
test fail-sized-nopair "a sized cell with no pair device fails" -body {
    wells ota1 -cell [file join $cases wells_nopair.spice] -extracted [file join $cases wells_good.spice]
} -match glob -result {1 {secgm: wells: *wells_nopair.spice: no pair device with bulk INN}}

# Options
test fail-word "the cell must be named" -body {wells -cell $sized} \
    -result {1 {secgm: wells: name the cell, ota1 or ota2, not ''}}
test fail-option "an unknown option fails before any work" -body {wells ota1 -tol 0.2} \
    -result {1 {secgm: wells: unknown option '-tol' (options: -cell, -extracted)}}

# Layout measurement (layout/wells.py, KLayout) on the drawn test case
# By hand (tests/cases/wells_layout_case.py): INN 1.5 x 4 um of TAIL diffusion, 6 um2 and
# 11 um of outline; INP 2 x 4 um, 8 um2 and 12 um; N0's strip is not counted as TAIL.
proc layout_case {variant} {
    set gds [file join [temporaryDirectory] wells_$variant.gds]
    exec klayout -b -r [file join $::cases wells_layout_case.py] -rd out=$gds -rd variant=$variant
    return $gds
}
proc measure {gds {net TAIL}} {
    set status 0
    if {[catch {exec klayout -b -r [file join $::root layout wells.py] -rd gds=$gds -rd net=$net 2>@1} out]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    return [list $status [regsub -all { at [0-9. -]+\n} [string trimright $out \n]\n \n]]
}
test layout-hand "the layout case measures 6 um2, 11 um on INN and 8 um2, 12 um on INP" -body {
    measure [layout_case plain]
} -result {0 {well INN area_um2 6.0000 perim_um 11.000
well INP area_um2 8.0000 perim_um 12.000
wells: ok
}}
test layout-other-net "another net's diffusion is its own: N0 has 6 um2 in INN only" -body {
    measure [layout_case plain] N0
} -result {0 {well INN area_um2 6.0000 perim_um 11.000
wells: ok
}}
test layout-nolabel "a layout with no label of the net fails" -body {
    measure [layout_case nolabel]
} -match glob -result {1 {wells: error: *wells_nolabel.gds: no label TAIL on any metal, li or well tap*}}
test layout-notap "a well with the net's diffusion and no tap fails" -body {
    measure [layout_case notap]
} -match glob -result {1 {wells: error: *wells_notap.gds: an n-well at * holds TAIL diffusion but has no labelled tap*}}
foreach v {plain nolabel notap} {file delete [file join [temporaryDirectory] wells_$v.gds]}
test layout-missing "a missing layout fails" -body {
    measure [file join [temporaryDirectory] no_such.gds]
} -match glob -result {1 {wells: error: *no_such.gds: cannot be read*}}
test layout-garbled "a file that is no GDS fails" -body {
    measure [makeFile "not a layout" garbled.gds]
} -match glob -result {1 {wells: error: *garbled.gds: cannot be read*}}

# design/corners.tcl -cell names the netlist's devices on INN for the junction deck
# The deck sums each named device's junction currents; a pair split in two, the second
# with drain and source swapped as an extraction writes it, must draw what one device of
# the same fingers draws (ss_hot, where the current is about 1.2 nA).
proc junction {case} {
    set out [exec tclsh [file join $::root design corners.tcl] -cell [file join $::cases $case.spice] \
        -corners ss_hot design/ota1_junction.sp 2>@1]
    if {![regexp {ij_static_pa = (\S+)} $out -> pa]} {error "no ij_static_pa in: $out"}
    return $pa
}
test corners-split "a pair split in two on INN, one reversed, draws the one device's junction current" -body {
    set one [junction wells_pair_one]
    set split [junction wells_pair_split]
    list [expr {$one > 100}] [expr {abs($split / $one - 1) < 1e-3}]
} -result {1 1}
test corners-no-inn "a netlist with no device on INN is refused before any run" -body {
    set status 0
    if {[catch {exec tclsh [file join $root design corners.tcl] -cell [file join $cases wells_nopair.spice] design/ota1_junction.sp 2>@1} out]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $status [llength [split [string trim $out] \n]] [string match "*has no device whose bulk is INN*" $out]
} -result {1 1 1}

cleanupTests
