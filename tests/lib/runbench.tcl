# runbench.tcl: run a bench deck of benches/ outside signoff, on a stand-in for its cell,
# the way signoff does (title line, .param vdd, .temp, the cell's netlist, the deck's body,
# the project root on ngspice's sourcepath), then its post script; return the figures.
# Used by the tests only; signoff runs the benches for sign-off.

source [file join [file dirname [file normalize [info script]]] .. .. secgm spice.tcl]

namespace eval ::runbench {
    variable root $::secgm::spice::root
}

# run DECK MODEL POST ?VDD? ?TEMP? -> dict with the deck's and the post script's figures,
# plus _dir (the run folder). POST is the post command's argument list after the script,
# e.g. {benches/bode.tcl ac ota1_ac.txt}, or "" for none. A failed run is an error.
proc ::runbench::run {deck model post {vdd 1.2} {temp 27}} {
    variable root
    set dir [file join [::tcltest::temporaryDirectory] run-[file rootname [file tail $deck]]-[file rootname [file tail $model]]-[clock microseconds]]
    set header [list ".param vdd=$vdd" ".temp $temp" ".include [file join $root $model]"]
    ::secgm::spice::write_run $dir $header [file join $root $deck]
    set figs [::secgm::spice::figures [::secgm::spice::run $dir]]
    if {$post ne ""} {
        set env_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
        set ::env(SIGNOFF_DIR) $dir
        try {
            set plog [exec tclsh [file join $root [lindex $post 0]] {*}[lrange $post 1 end] 2>@1]
        } finally {
            if {$env_dir eq ""} {unset ::env(SIGNOFF_DIR)} else {set ::env(SIGNOFF_DIR) $env_dir}
        }
        set figs [dict merge $figs [::secgm::spice::figures $plog]]
    }
    dict set figs _dir $dir
    return $figs
}
