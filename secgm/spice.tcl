# secgm ngspice runner

namespace eval ::secgm::spice {
    namespace export write_run write_text run figures corners specs header corner_header raw value subckt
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
# An exit status other than 0, or any line holding 'error', is an error, whose first line
# gives the cause that ngspice printed. The whole output is written to DIR/ngspice.log.
# With a command prefix ONLINE, each line is handed to it as ngspice prints it.
proc ::secgm::spice::run {dir {online {}}} {
    set log [file join $dir ngspice.log]
    set here [pwd]
    if {[catch {cd $dir} message]} {
        return -code error -errorcode {SECGM SPICE RUN} "ngspice can't run in $dir: $message"
    }
    set lines {}
    set rc [catch {
        set pipe [open {|ngspice -b run.sp 2>@1} r]
        while {[gets $pipe line] >= 0} {
            lappend lines $line
            if {[llength $online]} {{*}$online $line}
        }
        close $pipe
    } status]
    if {$rc && [info exists pipe]} {catch {close $pipe}}
    cd $here
    set fh [open $log w]
    puts -nonewline $fh [join $lines \n]\n
    close $fh
    set text [join $lines \n]
    if {!$rc && ![regexp -nocase {error} $text]} {
        return $text
    }

    # Find the cause
    # ngspice names a bad netlist line first and gives the cause on the line after it. Its
    # closing remarks (fatal error, simulation interrupted, empty netlist) are no cause.
    set cause {}
    set n [llength $lines]
    for {set i 0} {$i < $n && $cause eq ""} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {[regexp {^Error on line (\d+)} $line -> number]} {
            set echo [regexp -all -inline {\S+} [lindex $lines $i+1]]
            set cause [string trim [lindex $lines $i+2]]
            if {[regexp {(?:^|\s)l=\s*(\S+)} [lindex $lines $i+1] -> l] && [regexp {(?:^|\s)w=\s*(\S+)} [lindex $lines $i+1] -> w]
                    && [string is double -strict $l] && [string is double -strict $w]} {
                append cause " for [lindex $echo 0] ([lindex $echo 5]) at w [format %g $w], l [format %g $l]"
            } else {
                append cause " (netlist line $number: [string range [join $echo] 0 79])"
            }
        } elseif {[regexp {^Netlist line no\. (\d+):} $line -> number]} {
            set cause "[string trim [lindex $lines $i+1]] (netlist line $number)"
        } elseif {[regexp -nocase {error} $line]
                && ![regexp -nocase {^(ERROR: fatal error in ngspice|Simulation interrupted due to error|Error: incomplete or empty netlist)} $line]} {
            set cause $line
        }
    }
    if {$cause eq ""} {
        set cause [expr {$rc ? [lindex [split $status \n] 0] : "a line holds 'error'"}]
    }
    set what [expr {$rc ? "failed" : "reported an error"}]
    return -code error -errorcode {SECGM SPICE RUN} "ngspice $what in $dir: $cause (whole log in $log)"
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

# Read the [[spec]] rows of a limits file
# Returns a dict of row name to its keys. Numbers stay as written.
proc ::secgm::spice::specs {path} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM SPICE SPEC} "no limits file $path"
    }
    set fh [open $path]; set text [read $fh]; close $fh
    set out [dict create]
    set in 0
    set cur {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} {
                if {![dict exists $cur name]} {
                    return -code error -errorcode {SECGM SPICE SPEC} "a \[\[spec\]\] in $path has no name"
                }
                dict set out [dict get $cur name] $cur
            }
            set in [expr {$line eq {[[spec]]}}]
            set cur [dict create]
            continue
        }
        if {$in && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> k v]} {
            dict set cur $k [string trim $v]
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

# Give the lines that load a corner's models with its own resistor and capacitor corner
# The kit's .lib sections load nominal resistors and capacitors, so this loads the same
# files one by one with the corner's res and cap ("high", "low", or nominal when absent),
# as signoff does. Every file must exist under the kit's combined models.
proc ::secgm::spice::corner_header {corner lib} {
    set dir [file dirname $lib]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    foreach {key value} [list res $res cap $cap] {
        if {$value ni {nom high low}} {
            return -code error -errorcode {SECGM SPICE CORNER} "corner [dict get $corner name]: $key '$value' is not high, low or nominal"
        }
    }
    set rescap [dict create nom typical high high low low]
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_[dict get $rescap $res]__cap_[dict get $rescap $cap].spice \
        rescap/res_[dict get $rescap $res]__cap_[dict get $rescap $cap]__lin.spice]
    set lines [list "* at [dict get $corner name] ($process, [dict get $corner vdd] V, [dict get $corner temp] C, res $res, cap $cap)" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach f $files {
        set path [file join $dir $f]
        if {![file isfile $path]} {
            return -code error -errorcode {SECGM SPICE CORNER} "corner [dict get $corner name]: the kit has no model file $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# Read a SPICE number
# Letters after the scale, as in 4um or 1pf, are units that SPICE ignores. Anything else
# after the number, such as the x10 of 0x10, is refused.
proc ::secgm::spice::value {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?[a-z]*$} $t -> num sfx]} {
        return -code error -errorcode {SECGM SPICE NETLIST} "can't read the number '$text'"
    }
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    if {$sfx ne ""} {set num [expr {$num * [dict get $scale $sfx]}]}
    return [expr {double($num)}]
}

# Read the subcircuit of one cell
# The dict returned holds ports, order and devices, and each device holds nodes, model
# and params. Sizes stay as written, but every w and l must read as a number above 0 and
# every m as a whole count of at least 1.
proc ::secgm::spice::subckt {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SECGM SPICE NETLIST} "no readable cell file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    # Join continuation lines, drop comments
    # Each line keeps the number of its first line in the file.
    set lines {}
    set numbers {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
            lappend numbers $n
        }
    }

    # Collect the ports and devices
    set inside 0
    set ended 0
    set ports {}
    set devices [dict create]
    set order {}
    foreach line $lines n $numbers {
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
            if {$inside} {
                set ended 1
                break
            }
            continue
        }
        if {!$inside || [string index $head 0] eq "."} continue
        set name [lindex $words 0]
        set where "$path line $n: $name"
        if {[dict exists $devices $name]} {
            return -code error -errorcode {SECGM SPICE NETLIST} "$where is a second device of that name"
        }
        set params [dict create]
        set rest {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend rest $w
            }
        }

        # Check the sizes
        # A device with m=0 would vanish from the layout and from any count without a word.
        foreach key {w l m} {
            if {![dict exists $params $key]} continue
            set v [dict get $params $key]
            if {[catch {value $v} x] || !($x < Inf)} {
                return -code error -errorcode {SECGM SPICE NETLIST} "$where $key=$v is not a number"
            }
            if {$key eq "m" && ($x < 1 || $x != floor($x))} {
                return -code error -errorcode {SECGM SPICE NETLIST} "$where m=$v is not a whole count of at least 1"
            }
            if {$x <= 0} {
                return -code error -errorcode {SECGM SPICE NETLIST} "$where $key=$v is not above 0"
            }
        }
        set model [lindex $rest end]
        set nodes [lrange $rest 0 end-1]
        dict set devices $name [dict create nodes $nodes model $model params $params]
        lappend order $name
    }
    if {!$inside} {return -code error -errorcode {SECGM SPICE NETLIST} "no .subckt $cell in $path"}
    if {!$ended} {return -code error -errorcode {SECGM SPICE NETLIST} "$path: .subckt $cell has no .ends"}
    return [dict create ports $ports devices $devices order $order]
}
