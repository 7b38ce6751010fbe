# figures.tcl RUNDIR BENCH... : a Markdown table of every figure the benches printed at each
# corner of a signoff run (RUNDIR/spec/BENCH/CORNER/{run.log,post.log}), one row a figure,
# one column a corner of the specification (signoff/dsm.limits.toml), for the project's reports. Mismatch samples are left out. A bench
# folder with no corner, or a corner whose logs hold no figure, is an error.
if {[llength $argv] < 2} {puts stderr "usage: tclsh design/figures.tcl RUNDIR BENCH..."; exit 1}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
set corners [lmap c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {dict get $c name}]
set rundir [lindex $argv 0]
foreach bench [lrange $argv 1 end] {
    set names {}
    foreach c $corners {
        set dir [file join $rundir spec $bench $c]
        if {![file isdirectory $dir]} {puts stderr "figures.tcl: no run folder $dir"; exit 1}
        set n 0
        foreach f {run.log post.log} {
            set path [file join $dir $f]
            if {![file readable $path]} continue
            set fh [open $path]; set text [read $fh]; close $fh
            dict for {k v} [::secgm::spice::figures $text] {
                if {$k ni $names} {lappend names $k}
                set val($bench,$k,$c) $v
                incr n
            }
        }
        if {!$n} {puts stderr "figures.tcl: no figure in $dir"; exit 1}
    }
    puts "| $bench | [join $corners { | }] |"
    puts "|---|[string repeat ---| [llength $corners]]"
    foreach k $names {
        set row "| $k |"
        foreach c $corners {
            append row " " [expr {[info exists val($bench,$k,$c)] ? [format %.4g $val($bench,$k,$c)] : "-"}] " |"
        }
        puts $row
    }
    puts ""
}
