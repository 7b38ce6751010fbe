# secgm ngspice runner

namespace eval ::secgm::spice {
    namespace export write_run run figures corners
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
package provide secgm::spice 0.1

# Write DIR/run.sp and its .spiceinit
# run.sp is a title line, the header lines, then the deck after its own title. The
# .spiceinit sets one thread and puts the project root on ngspice's sourcepath.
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

# Run ngspice on DIR/run.sp and return its output
# An exit status other than 0, or any line holding 'error', is an error.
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

# Read every "name = number" line into a dict
# nan and inf are not numbers, so a reader of such a name finds it missing.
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

# Read the [[corner]] tables of a limits file, in order
# Every corner must give name, process, vdd and temp.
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
