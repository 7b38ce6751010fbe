# secgm ngspice runner

namespace eval ::secgm::spice {
    namespace export write_run write_text run figures corners header raw value subckt
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
package provide secgm::spice 0.1

# Write DIR/run.sp and its .spiceinit from a deck file
proc ::secgm::spice::write_run {dir header deck {init {}}} {
    set fh [open $deck]
    set text [read $fh]
    close $fh
    return [write_text $dir $header $text $init]
}

# Write DIR/run.sp and its .spiceinit from a deck's text
# run.sp is a title line, the header lines, then the deck after its own title. The
# .spiceinit sets one thread and puts the project root on ngspice's sourcepath.
proc ::secgm::spice::write_text {dir header text {init {}}} {
    variable root
    set lines [split $text \n]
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
# An exit status other than 0, or any line holding 'error', is an error. With a command
# prefix ONLINE, each line is handed to it as ngspice prints it.
proc ::secgm::spice::run {dir {online {}}} {
    set here [pwd]
    cd $dir
    set rc [catch {
        if {![llength $online]} {
            exec ngspice -b run.sp 2>@1
        } else {
            set pipe [open {|ngspice -b run.sp 2>@1} r]
            set lines {}
            while {[gets $pipe line] >= 0} {
                lappend lines $line
                {*}$online $line
            }
            if {[catch {close $pipe} msg]} {
                error "[join $lines \n]\n$msg"
            }
            join $lines \n
        }
    } log]
    cd $here
    if {$rc} {
        return -code error -errorcode {SECGM SPICE RUN} "ngspice failed in $dir: $log"
    }
    if {[regexp -nocase -line {^.*error.*$} $log bad]} {
        return -code error -errorcode {SECGM SPICE RUN} "ngspice reported an error in $dir: $bad"
    }
    return $log
}

# Read an ngspice binary raw file into a list of plots
# Each plot is a dict of plotname, names (the vectors, sweep first) and data, a flat list
# of doubles, point by point. Files written with appendwrite hold one plot after another.
proc ::secgm::spice::raw {path} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM SPICE RAW} "no raw file $path"
    }
    set fh [open $path rb]
    set bytes [read $fh]
    close $fh

    # Search a text copy and scan the bytes
    # One value used both ways would be converted on every call, which is slow on a
    # large file.
    set text [encoding convertfrom iso8859-1 $bytes]
    set plots {}
    set at 0
    set size [string length $text]
    while {$at < $size} {
        # Read the header up to "Binary:"
        set end [string first "Binary:\n" $text $at]
        if {$end < 0} {
            return -code error -errorcode {SECGM SPICE RAW} "$path: a plot at byte $at has no 'Binary:' line"
        }
        set head [string range $text $at [expr {$end - 1}]]
        set at [expr {$end + 8}]
        set plot [dict create plotname {} names {}]
        set nvar -1; set npoint -1; set flags {}
        set invars 0
        foreach line [split $head \n] {
            if {$invars && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> i name]} {
                dict lappend plot names $name
                continue
            }
            set invars 0
            switch -regexp -matchvar m -- $line {
                {^Plotname:\s*(.*)$}       {dict set plot plotname [lindex $m 1]}
                {^Flags:\s*(.*)$}          {set flags [string trim [lindex $m 1]]}
                {^No\. Variables:\s*(\d+)} {set nvar [lindex $m 1]}
                {^No\. Points:\s*(\d+)}    {set npoint [lindex $m 1]}
                {^Variables:}              {set invars 1}
            }
        }
        if {$nvar < 1 || $npoint < 0 || [llength [dict get $plot names]] != $nvar} {
            return -code error -errorcode {SECGM SPICE RAW} "$path: garbled header before byte $at"
        }
        if {$flags ne "real"} {
            return -code error -errorcode {SECGM SPICE RAW} "$path: plot '[dict get $plot plotname]' is '$flags', not real"
        }

        # Read the points
        set count [expr {$nvar * $npoint}]
        if {$at + 8 * $count > $size} {
            return -code error -errorcode {SECGM SPICE RAW} "$path: plot '[dict get $plot plotname]' is cut short"
        }
        binary scan $bytes @${at}q$count data
        dict set plot data $data
        dict set plot points $npoint
        lappend plots $plot
        set at [expr {$at + 8 * $count}]
    }
    if {![llength $plots]} {
        return -code error -errorcode {SECGM SPICE RAW} "$path holds no plot"
    }
    return $plots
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

# Give the lines that put a corner's models, temperature and vdd in front of a deck
# res and cap stay nominal, because the decks that use this hold no resistor or capacitor
# of the kit whose value matters.
proc ::secgm::spice::header {corner lib} {
    dict with corner {
        return [list "* at $name ($process, $vdd V, $temp C)" ".lib \"$lib\" $process" ".temp $temp" ".param vdd=$vdd"]
    }
}

# Read a SPICE number
proc ::secgm::spice::value {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?} $t -> num sfx]} {
        return -code error -errorcode {SECGM SPICE NETLIST} "can't read the number '$text'"
    }
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    if {$sfx ne ""} {set num [expr {$num * [dict get $scale $sfx]}]}
    return [expr {double($num)}]
}

# Read the subcircuit of one cell
# The dict returned holds ports, order and devices, and each device holds nodes, model
# and params.
proc ::secgm::spice::subckt {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f

    # Join continuation lines, drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    # Collect the ports and devices
    set inside 0
    set ports {}
    set devices [dict create]
    set order {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] < 0} {lappend ports $w}
                }
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $head 0] eq "."} continue
        set name [lindex $words 0]
        set params [dict create]
        set rest {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend rest $w
            }
        }
        set model [lindex $rest end]
        set nodes [lrange $rest 0 end-1]
        dict set devices $name [dict create nodes $nodes model $model params $params]
        lappend order $name
    }
    if {!$inside} {return -code error -errorcode {SECGM SPICE NETLIST} "no .subckt $cell in $path"}
    return [dict create ports $ports devices $devices order $order]
}
