# Figures of a signoff run, as a Markdown table
if {[llength $argv] < 2} {puts stderr "usage: tclsh design/figures.tcl RUNDIR BENCH..."; exit 1}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
set corners [lmap c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {dict get $c name}]
set rundir [lindex $argv 0]
foreach bench [lrange $argv 1 end] {
    set names {}

    # Read each corner's logs, mismatch samples left out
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

    # Print one row a figure, one column a corner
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
