# ngspice runner and readers
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. secgm spice.tcl]

# Write a deck into the temporary folder
proc deck {name text} {
    set path [file join [temporaryDirectory] $name.sp]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# Run decks
test run-figures "a deck runs with its header, and its printed figures are read" -body {
    set d [deck ok "* divider\nr1 a b 1k\nr2 b 0 {rlow}\nv1 a 0 1\n.control\nop\necho \"vb_v = \$&v(b)\"\n.endc\n.end\n"]
    set dir [file join [temporaryDirectory] ok]
    ::secgm::spice::write_run $dir {".param rlow=3k"} $d
    format %.4f [dict get [::secgm::spice::figures [::secgm::spice::run $dir]] vb_v]
} -result 0.7500
test run-error "a deck that ngspice rejects is an error" -body {
    set d [deck bad "* bad\nr1 a 0 {undefined_param}\nv1 a 0 1\n.control\nop\n.endc\n.end\n"]
    set dir [file join [temporaryDirectory] bad]
    ::secgm::spice::write_run $dir {} $d
    ::secgm::spice::run $dir
} -returnCodes error -match glob -result {ngspice*}
test missing-deck "a missing deck is an error" -body {
    ::secgm::spice::write_run [file join [temporaryDirectory] none] {} [file join [temporaryDirectory] no-such.sp]
} -returnCodes error -match glob -result {*no-such.sp*}

# Read figures
test figures-parse "only 'name = number' lines are figures" -body {
    ::secgm::spice::figures "a_db = 1.5\nb = nan\nb2 = -inf\nc = word\n  d_v=2e-3  \nnot a figure\ne = 1 2"
} -result {a_db 1.5 d_v 2e-3}

# Write a limits file into the temporary folder
proc limits {name text} {
    set path [file join [temporaryDirectory] $name.toml]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# Read corners
test corners-read "the specification's corners, in order, other tables skipped" -body {
    lmap c [::secgm::spice::corners [file join $::secgm::spice::root signoff dsm.limits.toml]] {dict get $c name}
} -result {tt ss_cold ss_hot ff_cold ff_hot}
test corners-missing-key "a corner without temp is an error" -body {
    ::secgm::spice::corners [limits k "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n\[\[spec\]\]\nname = \"x\"\n"]
} -returnCodes error -result {*has no temp} -match glob
test corners-none "a file with no corner is an error" -body {
    ::secgm::spice::corners [limits n "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {no *corner*}
cleanupTests
