# Test runner
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

# Check the PDK
# Several test files run ngspice on the kit's models, so no file runs without it.
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
if {$pdk eq ""} {
    puts stderr "tests/all.tcl: PDK_ROOT is empty or not set, and it must name the folder that holds sky130A"
    exit 1
}
if {![file isdirectory [file join $pdk sky130A]]} {
    puts stderr "tests/all.tcl: PDK_ROOT '$pdk' holds no sky130A"
    exit 1
}

# Run each test file in its own tclsh and temporary folder
foreach f [lsort [glob -directory $here *.test]] {
    set name [file rootname [file tail $f]]
    puts "== $name"
    flush stdout
    set tmp [file join $root build test $name]
    file delete -force $tmp
    file mkdir $tmp
    set code [catch {exec tclsh $f -tmpdir $tmp -verbose e 2>@1} out]
    puts $out

    # Count a crash, or a file with no tcltest summary, as one failure
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed $fl
        if {$fl == 0 && $code != 0} {incr failed}
    } else {
        puts "$name: no tcltest summary (crashed?)"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
