# Bench runner for tests

source [file join [file dirname [file normalize [info script]]] .. .. secgm spice.tcl]

namespace eval ::runbench {
    variable root $::secgm::spice::root
}

# Run a bench deck on stand-in cells, then its post script, as signoff does
# MODELS lists the stand-ins' files, included in order. POST is the post command's words,
# e.g. {benches/bode.tcl ac ota1_ac.txt}, or "" for none. The figures come back in a dict,
# with the run folder as _dir.
proc ::runbench::run {deck models post {vdd 1.2} {temp 27}} {
    variable root
    set dir [file join [::tcltest::temporaryDirectory] run-[file rootname [file tail $deck]]-[file rootname [file tail [lindex $models 0]]]-[clock microseconds]]
    set header [list ".param vdd=$vdd" ".temp $temp"]
    foreach model $models {lappend header ".include [file join $root $model]"}
    ::secgm::spice::write_run $dir $header [file join $root $deck]
    set figs [::secgm::spice::figures [::secgm::spice::run $dir]]
    if {$post ne ""} {

        # Point the post script at the run folder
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
