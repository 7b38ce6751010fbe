# Report table of a signoff run
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# Make a run folder with the same logs at every corner
proc fakerun {name corners {text "a_db = 1.5\nb_mhz = 2"}} {
    set dir [makeDirectory $name]
    foreach c $corners {
        file mkdir [file join $dir spec ota1_ac $c]
        set fh [open [file join $dir spec ota1_ac $c run.log] w]; puts $fh $text; close $fh
    }
    return $dir
}

# Print the table, or the failure
proc table {dir} {
    if {[catch {exec tclsh [file join $::root design figures.tcl] $dir ota1_ac 2>@1} out]} {return "FAILED: $out"}
    return $out
}

# Check the table and its refusals
test table "one row a figure, one column a corner" -body {
    set t [table [fakerun ok {tt ss_cold ss_hot ff_cold ff_hot}]]
    lrange [split $t \n] 0 3
} -result {{| ota1_ac | tt | ss_cold | ss_hot | ff_cold | ff_hot |} |---|---|---|---|---|---| {| a_db | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 |} {| b_mhz | 2 | 2 | 2 | 2 | 2 |}}
test missing-corner "a corner's missing run folder fails" -body {
    table [fakerun short {tt ss_cold ss_hot ff_cold}]
} -match glob -result {FAILED:*no run folder*ff_hot*}
test no-figures "a corner whose logs hold no figure fails" -body {
    table [fakerun empty {tt ss_cold ss_hot ff_cold ff_hot} "ngspice said nothing useful"]
} -match glob -result {FAILED:*no figure*}
cleanupTests
