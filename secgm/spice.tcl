# secgm/spice.tcl: ngspice decks written and run, and their printed figures read.
# Shared by the design sweeps (design/corners.tcl), the report (design/figures.tcl) and the
# tests' bench runner (tests/lib/runbench.tcl). Plan step 2 grows it for the tables.
#
#   ::secgm::spice::write_run DIR HEADER DECK ?INIT?
#       DIR/run.sp = a title line, the HEADER lines, then DECK's lines after its own title;
#       DIR/.spiceinit = one thread, the project root on ngspice's sourcepath, and INIT lines.
#   ::secgm::spice::run DIR -> ngspice's output; an exit status other than 0 or a line
#       holding 'error' is an error {SECGM SPICE RUN}.
#   ::secgm::spice::corners LIMITS -> the [[corner]] tables of a limits file, a dict each
#       (name, process, vdd, temp at least; a corner lacking one is an error {SECGM SPICE
#       CORNER}), in the file's order: the corners every per-corner run and report uses.
#   ::secgm::spice::figures TEXT -> dict of every "name = number" line (nan and inf are not
#       numbers: such a line gives no figure, so a reader of that name finds it missing).

namespace eval ::secgm::spice {
    namespace export write_run run figures corners
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
package provide secgm::spice 0.1

proc ::secgm::spice::write_run {dir header deck {init {}}} {
    variable root
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    file mkdir $dir
    set out [open [file join $dir run.sp] w]
    puts $out "* [lindex $lines 0] (run by secgm)"
    puts $out [join $header \n]
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach l $init {puts $fh $l}
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
    return [file join $dir run.sp]
}

proc ::secgm::spice::run {dir} {
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    if {$rc} {
        return -code error -errorcode {SECGM SPICE RUN} "ngspice failed in $dir: $log"
    }
    if {[regexp -nocase -line {^.*error.*$} $log bad]} {
        return -code error -errorcode {SECGM SPICE RUN} "ngspice reported an error in $dir: $bad"
    }
    return $log
}

proc ::secgm::spice::figures {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]
                && ![regexp -nocase {nan|inf} $value]} {
            dict set d $name $value
        }
    }
    return $d
}

proc ::secgm::spice::corners {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set out {}
    set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} {lappend out $cur}
            set in [expr {$line eq {[[corner]]}}]
            set cur [dict create]
            continue
        }
        if {$in && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> k v]} {
            dict set cur $k $v
        }
    }
    if {$in} {lappend out $cur}
    if {![llength $out]} {
        return -code error -errorcode {SECGM SPICE CORNER} "no \[\[corner\]\] in $path"
    }
    foreach c $out {
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} {
                return -code error -errorcode {SECGM SPICE CORNER} "a corner in $path has no $k"
            }
        }
    }
    return $out
}
