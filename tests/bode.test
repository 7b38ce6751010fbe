# Bode measures on synthetic responses

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bode.tcl]
set pi [expr {acos(-1)}]

# Make f re im points from {f db deg} rows
proc synth {rows} {
    set pts {}
    foreach r $rows {
        lassign $r f db deg
        set mag [expr {pow(10, $db / 20.0)}]
        set a [expr {$deg * $::pi / 180.0}]
        lappend pts [list $f [expr {$mag * cos($a)}] [expr {$mag * sin($a)}]]
    }
    return $pts
}
# Write synthetic points to a file
proc writefile {name rows} {
    return [makeFile [join [lmap p [synth $rows] {join $p " "}] \n] $name]
}
# Format one figure
proc fig {m key} {format %.3f [dict get $m $key]}

# Measure crossings and margins known by construction
# One crossing between 1e6 (+6 dB, -100 deg) and 1e7 (-14 dB, -120 deg) lies at t = 0.3.
test one-crossing "crossing placed by interpolation in log f, margin at it" -body {
    set m [::bode::measure [synth {{1 40 0} {1e6 6 -100} {1e7 -14 -120}}]]
    list [fig $m ugf_hz] [fig $m pm_deg] [dict get $m crossings] [fig $m dc_gain_db]
} -result [list [format %.3f [expr {pow(10, 6.3)}]] 74.000 1 40.000]

test peak-just-above "a peak 0.01 dB above 0 dB crosses twice" -body {
    set m [::bode::measure [synth {{1 -10 0} {10 0.01 -30} {100 -10 -60}}]]
    list [dict get $m crossings] [expr {[dict get $m ugf_hz] > 10}]
} -result {2 1}

test peak-just-below "a peak 0.01 dB below 0 dB never crosses: ugf 0, pm -180" -body {
    set m [::bode::measure [synth {{1 -10 0} {10 -0.01 -30} {100 -10 -60}}]]
    list [dict get $m crossings] [fig $m ugf_hz] [fig $m pm_deg]
} -result {0 0.000 -180.000}

# Two downward crossings with a peak between give margins 80 and 30, in both orders.
test least-margin-last "pm is the least margin when the worse crossing is the last" -body {
    set m [::bode::measure [synth {{1 20 0} {10 -20 -100} {100 20 -130} {1000 -20 -170}}]]
    list [dict get $m crossings] [fig $m pm_deg] [fig $m ugf_hz]
} -result [list 3 30.000 [format %.3f [expr {pow(10, 2.5)}]]]
test least-margin-first "pm is the least margin when the worse crossing is the first" -body {
    set m [::bode::measure [synth {{1 20 -100} {10 -20 -200} {100 20 -40} {1000 -20 -160}}]]
    list [dict get $m crossings] [fig $m pm_deg] [fig $m ugf_hz]
} -result [list 3 30.000 [format %.3f [expr {pow(10, 2.5)}]]]

test past-180 "a phase past -180 deg stays negative (a crossing at -185 is pm -5, not 175)" -body {
    # phases given wrapped, as atan2 sees them: -170 then +160 (-200)
    set m [::bode::measure [synth {{1 40 0} {10 20 -90} {100 2 -170} {1000 -2 160}}]]
    fig $m pm_deg
} -result -5.000

test just-past-limit-pm "a crossing at 60.5 deg of margin and one at 59.5 read apart" -body {
    set a [::bode::measure [synth {{1 40 0} {1e6 1 -119} {1e7 -1 -120}}]]
    set b [::bode::measure [synth {{1 40 0} {1e6 1 -120} {1e7 -1 -121}}]]
    list [fig $a pm_deg] [fig $b pm_deg]
} -result {60.500 59.500}

test positive-feedback-dc "a loop gain that is negative real above 0 dB at DC is pm -180" -body {
    set m [::bode::measure [synth {{1 40 180} {1e6 1 100} {1e7 -1 90}}]]
    fig $m pm_deg
} -result -180.000

test positive-feedback-edge "the DC rule starts just past 150 deg, and only above 0 dB" -body {
    set a [::bode::measure [synth {{1 40 149} {1e6 1 100} {1e7 -1 90}}]]
    set b [::bode::measure [synth {{1 40 151} {1e6 1 100} {1e7 -1 90}}]]
    set c [::bode::measure [synth {{1 -1 180} {1e6 -20 100} {1e7 -30 90}}]]
    list [fig $a pm_deg] [fig $b pm_deg] [fig $c pm_deg] [dict get $c crossings]
} -result {275.000 -180.000 -180.000 0}

test zero-response "an all-zero response is a dead amplifier, not an error" -body {
    set m [::bode::measure {{1 0 0} {10 0 0} {100 0 0}}]
    list [fig $m dc_gain_db] [fig $m ugf_hz] [fig $m pm_deg] [dict get $m crossings]
} -result {-400.000 0.000 -180.000 0}

test undecided "gain still above 0 dB at the sweep's end is an error" -body {
    ::bode::measure [synth {{1 40 0} {10 20 -90} {100 1 -90}}]
} -returnCodes error -match glob -result {*beyond it*}

# Refuse bad inputs
test missing-file "a missing file fails" -body {
    ::bode::read_file [file join [temporaryDirectory] no-such-file.txt]
} -returnCodes error -match glob -result {*no readable file*}

# Write a raw text file
proc rawfile {name text} {
    return [makeFile $text $name]
}
test garbled-word "a word in a number column fails" -body {
    ::bode::read_file [rawfile g1.txt "1 1 0\n10 abc 0\n"]
} -returnCodes error -match glob -result {*'abc' is not a number*}
test garbled-truncated "a truncated row fails" -body {
    ::bode::read_file [rawfile g2.txt "1 1 0\n10 0.5\n"]
} -returnCodes error -match glob -result {*line 2: expected 'f re im'*}
test garbled-nan "a nan fails" -body {
    ::bode::read_file [rawfile g3.txt "1 1 0\n10 nan 0\n"]
} -returnCodes error -match glob -result {*not a number*}
test too-short "one point is not a response" -body {
    ::bode::read_file [rawfile g4.txt "1 1 0\n"]
} -returnCodes error -match glob -result {*at least 2*}
test not-rising "frequencies that do not rise fail" -body {
    ::bode::read_file [rawfile g5.txt "10 1 0\n1 0.5 0\n"]
} -returnCodes error -match glob -result {*rising*}

# Run the command line as a post script does
proc post {args} {
    set script [file join $::root benches bode.tcl]
    if {[catch {exec tclsh $script {*}$args 2>@1} out]} {return "FAILED: $out"}
    return $out
}
set good1 [writefile l1.txt {{1 40 0} {1e6 6 -100} {1e7 -14 -120}}]
set good2 [writefile l2.txt {{1 40 0} {1e6 6 -130} {1e7 -14 -150}}]
test loop-lesser-phi2 "pm_deg is phi2's when phi2 is worse" -body {
    set f [::runbench_figs [post loop $good1 $good2]]
    list [dict get $f pm_phi1_deg] [dict get $f pm_phi2_deg] [dict get $f pm_deg]
} -setup {
    proc ::runbench_figs {t} {
        set d {}; foreach l [split $t \n] {if {[regexp {^(\w+) = (\S+)$} $l -> k v]} {dict set d $k $v}}; return $d
    }
} -result {74.0000 44.0000 44.0000}
test loop-lesser-phi1 "pm_deg is phi1's when phi1 is worse" -body {
    set f [::runbench_figs [post loop $good2 $good1]]
    list [dict get $f pm_phi1_deg] [dict get $f pm_phi2_deg] [dict get $f pm_deg]
} -result {44.0000 74.0000 44.0000}
test loop-missing "a missing phase file fails the post script" -body {
    post loop $good1 [file join [temporaryDirectory] absent.txt]
} -match glob -result {FAILED:*no readable file*}
test ac-garbled "a garbled file fails the post script" -body {
    post ac [rawfile g6.txt "1 1 0\n10 0.5 x\n"]
} -match glob -result {FAILED:*not a number*}
test fail-marker "FILE.fail in place of FILE gives a dead amplifier's figures" -body {
    set dir [makeDirectory fm]
    set fh [open [file join $dir r.txt.fail] w]; puts $fh "servo failed: test"; close $fh
    set f [::runbench_figs [post ac [file join $dir r.txt]]]
    list [dict get $f dc_gain_db] [dict get $f ugf_mhz] [dict get $f pm_ol_deg] [dict get $f crossings]
} -result {-400.0000 0.000000 -180.0000 0}
test fail-marker-empty "an empty FILE.fail (no reason) fails the post script" -body {
    set dir [makeDirectory fe]
    close [open [file join $dir r.txt.fail] w]
    post ac [file join $dir r.txt]
} -match glob -result {FAILED:*gives no reason*}
test fail-marker-loses "FILE beside a FILE.fail is measured: the marker never hides a response" -body {
    set dir [makeDirectory fb]
    set fh [open [file join $dir r.txt.fail] w]; puts $fh "stale"; close $fh
    file copy $good1 [file join $dir r.txt]
    dict get [::runbench_figs [post ac [file join $dir r.txt]]] pm_ol_deg
} -result 74.0000

test usage "a wrong mode fails the post script" -body {
    post bad
} -match glob -result {FAILED:*usage*}

cleanupTests
