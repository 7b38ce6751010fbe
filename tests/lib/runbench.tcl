# runbench.tcl: run a bench deck of benches/ outside signoff, on a stand-in for its cell,
# the way signoff does (title line, .param vdd, .temp, the cell's netlist, the deck's body,
# the project root on ngspice's sourcepath), then its post script; return the figures.
# Used by the tests only; signoff runs the benches for sign-off.

namespace eval ::runbench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# parse TEXT -> dict of every "name = number" line
proc ::runbench::figures {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set d $name $value
        }
    }
    return $d
}

# run DECK MODEL POST ?VDD? ?TEMP? -> dict with the deck's and the post script's figures,
# plus _dir (the run folder). POST is the post command's argument list after the script,
# e.g. {benches/bode.tcl ac ota1_ac.txt}, or "" for none. A failed run is an error.
proc ::runbench::run {deck model post {vdd 1.2} {temp 27}} {
    variable root
    set dir [file join [::tcltest::temporaryDirectory] run-[file rootname [file tail $deck]]-[file rootname [file tail $model]]-[clock microseconds]]
    file mkdir $dir
    set fh [open [file join $root $deck]]
    set body [split [read $fh] \n]
    close $fh
    set out [open [file join $dir run.sp] w]
    puts $out "* test run of $deck on $model"
    puts $out ".param vdd=$vdd"
    puts $out ".temp $temp"
    puts $out ".include [file join $root $model]"
    puts $out [join [lrange $body 1 end] \n]
    close $out
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init
    set here [pwd]
    cd $dir
    try {
        set log [exec ngspice -b run.sp 2>@1]
    } on error {msg} {
        cd $here
        error "ngspice failed on $deck with $model: $msg"
    }
    cd $here
    if {[regexp -line {^.*[Ee]rror.*$} $log bad]} {
        error "ngspice reported an error on $deck with $model: $bad"
    }
    set figs [figures $log]
    if {$post ne ""} {
        set env_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
        set ::env(SIGNOFF_DIR) $dir
        try {
            set plog [exec tclsh [file join $root [lindex $post 0]] {*}[lrange $post 1 end] 2>@1]
        } finally {
            if {$env_dir eq ""} {unset ::env(SIGNOFF_DIR)} else {set ::env(SIGNOFF_DIR) $env_dir}
        }
        set figs [dict merge $figs [figures $plog]]
    }
    dict set figs _dir $dir
    return $figs
}
