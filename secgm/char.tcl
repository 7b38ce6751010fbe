# secgm characterisation tables

namespace eval ::secgm::char {
    namespace export modelfile temps names narrow deck parse write corner

    # Devices, their finger widths and the widths their models bin (um)
    # The models are binned in W and L, so the sizer changes finger counts and keeps
    # these widths. pfet_01v8 and nfet_01v8_lvt keep the finger widths of sgm_ota1. The
    # kit's models bin each device from W 0.42 um up to, not including, 1010 um.
    variable devices {
        pfet_01v8     {type p w 4 wmin 0.42 wmax 1010}
        nfet_01v8     {type n w 2 wmin 0.42 wmax 1010}
        nfet_01v8_lvt {type n w 2 wmin 0.42 wmax 1010}
    }

    # Grid (um, V)
    # vsb below 0 is forward bias. vgs is swept from 0 to 1.275 V in 25 mV, so that
    # 1.26 V lies inside the grid.
    variable grid {
        l   {0.15 0.18 0.25 0.35 0.5 0.58 0.75 1 1.5 2 3 4 6 8}
        vsb {-0.4 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.1 0.2 0.4 0.7 1 1.26}
        vds {0.01 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1 1.26}
        vgs {0 1.275 0.025}
    }

    # Saved per device, in table order
    variable params {id gm gmbs gds cgg vth}
}
package provide secgm::char 0.1
foreach module {spice check} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Find the kit's model library
proc ::secgm::char::modelfile {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {SECGM CHAR KIT} "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        return -code error -errorcode {SECGM CHAR KIT} "no model library for kit '$kit' (looked for $path)"
    }
    return $path
}

# Pair each process of a limits file's corners with its temperatures, in order
proc ::secgm::char::temps {limits} {
    set out [dict create]
    foreach c [::secgm::spice::corners $limits] {
        set p [dict get $c process]
        if {[dict exists $out $p] && [dict get $c temp] in [dict get $out $p]} continue
        dict lappend out $p [dict get $c temp]
    }
    return $out
}

# Read a comma list of names, each one of KNOWN, none twice
# WHAT says what the names must be, for the message. MAP, a command prefix, turns each
# name as given into the name that is checked and returned; a refusal names it as given.
proc ::secgm::char::names {option text known what {map {}}} {
    set out {}
    foreach given [split $text ,] {
        set name [expr {[llength $map] ? [{*}$map $given] : $given}]
        if {$name ni $known} {
            return -code error -errorcode {SECGM CHAR OPTION} "$option '$given' is not $what ([join $known {, }])"
        }
        if {$name in $out} {
            return -code error -errorcode {SECGM VALUE REPEAT} "$option lists $name twice"
        }
        lappend out $name
    }
    if {![llength $out]} {
        return -code error -errorcode {SECGM CHAR OPTION} "$option is empty"
    }
    return $out
}

# Give a device's short name
# The cells name the kit's devices in full (sky130_fd_pr__pfet_01v8) and the tables by
# their short names (pfet_01v8); the options take either. Only the exact kit prefix is
# dropped, so any other name stays as given and is refused as unknown.
proc ::secgm::char::short_name {name} {
    if {[string match sky130_fd_pr__?* $name]} {
        return [string range $name [string length sky130_fd_pr__] end]
    }
    return $name
}

# Check a run's -devices, -l, -vsb, -vds and -w, and give its devices and grid
# OPTIONS holds each of them, empty where not given. Returns a dict of devices, grid, and
# narrowed, which is 1 when the grid or a width differs from the full run's.
proc ::secgm::char::narrow {options} {
    variable devices
    variable grid
    set run $devices
    set what "a characterised device by its short or full kit name"
    if {[dict get $options -devices] ne ""} {
        set run [dict create]
        foreach name [names -devices [dict get $options -devices] [dict keys $devices] $what ::secgm::char::short_name] {
            dict set run $name [dict get $devices $name]
        }
    }

    # Check each axis against the full grid's span
    # Values are written with %g, in the deck, the header and the file name, so two values
    # that %g writes alike would name one table.
    set chosen $grid
    foreach {key name unit} {l L um vsb VSB V vds VDS V} {
        set text [dict get $options -$key]
        if {$text eq ""} continue
        set full [dict get $grid $key]
        set lo [lindex $full 0]
        set hi [lindex $full end]
        set why "the characterisation's $name axis spans $lo to $hi $unit"
        set values [::secgm::check::numbers -$key $text -min $lo -why $why -max $hi -why $why]
        set written {}
        foreach x $values item [split $text ,] {
            set g [format %g $x]
            set i [lsearch -exact $written $g]
            if {$i >= 0} {
                return -code error -errorcode {SECGM VALUE REPEAT} "-$key lists [lindex [split $text ,] $i] and $item, which %g writes alike as $g, so they name one table"
            }
            lappend written $g
        }
        dict set chosen $key [lsort -real $written]
    }

    # Check each width against the span its models bin
    set seen {}
    foreach pair [split [dict get $options -w] ,] {
        if {![regexp {^([^=]*)=(.*)$} $pair -> name text]} {
            return -code error -errorcode {SECGM CHAR OPTION} "-w '$pair' is not DEVICE=W"
        }
        set given $name
        set name [short_name $name]
        if {![dict exists $devices $name]} {
            return -code error -errorcode {SECGM CHAR OPTION} "-w names '$given', which is not $what ([join [dict keys $devices] {, }])"
        }
        if {![dict exists $run $name]} {
            return -code error -errorcode {SECGM CHAR OPTION} "-w names $name, which -devices leaves out"
        }
        if {$name in $seen} {
            return -code error -errorcode {SECGM VALUE REPEAT} "-w names $name twice"
        }
        lappend seen $name
        set lo [dict get $run $name wmin]
        set hi [dict get $run $name wmax]
        set why "the kit's models bin $name from W $lo um up to, not including, $hi um"
        set w [::secgm::check::number "-w $name" $text -min $lo -why $why -below $hi -why $why]
        dict set run $name w [format %g $w]
    }

    # Tell a narrowed run from a full one
    set differs 0
    dict for {name spec} $run {
        if {[dict get $spec w] != [dict get $devices $name w]} {set differs 1}
    }
    foreach key {l vsb vds} {
        set a [dict get $chosen $key]
        set b [dict get $grid $key]
        if {[llength $a] != [llength $b]} {set differs 1; continue}
        foreach x $a y $b {
            if {$x != $y} {set differs 1}
        }
    }
    return [dict create devices $run grid $chosen narrowed $differs]
}

# List the VGS points of a grid
proc ::secgm::char::vgs_points {grid} {
    lassign [dict get $grid vgs] start stop step
    set n [expr {int(round(($stop - $start) / $step)) + 1}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [format %g [expr {$start + $i * $step}]]
    }
    return $out
}

# Name a device's instance for one L of the grid
proc ::secgm::char::instance {device index} {
    return "x${device}_$index"
}

# Write the deck for one process
# One instance per device and L sits on shared sources. A p device's gate and drain sit at
# the negated sweep values and its bulk at +vsb, an n device's bulk at -vsb. So every
# source value is a magnitude in the device's own sense, and vsb > 0 is reverse bias for
# both types. Each dc sweep is appended to char.raw.
proc ::secgm::char::deck {process temps modelfile devices grid} {
    variable params
    set lines [list "* secgm char: $process" ".lib \"$modelfile\" $process"]

    # Add the sweep sources
    lappend lines "vgs g 0 0" "vds d 0 0" "vsb sb 0 0"
    lappend lines "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebn bn 0 sb 0 -1" "ebp bp 0 sb 0 1"

    # Add the instances and their saved parameters
    set saves {}
    dict for {device spec} $devices {
        set w [dict get $spec w]
        set nodes [expr {[dict get $spec type] eq "p" ? "dp gp 0 bp" : "d g 0 bn"}]
        set i 0
        foreach l [dict get $grid l] {
            set x [instance $device $i]
            lappend lines "$x $nodes sky130_fd_pr__$device w=$w l=$l"
            foreach p $params {
                lappend saves "@m.$x.msky130_fd_pr__$device\[$p\]"
            }
            incr i
        }
    }
    foreach s $saves {lappend lines ".save $s"}

    # Sweep vgs for every temperature, vsb and vds
    lassign [dict get $grid vgs] start stop step
    lappend lines ".control" "set filetype=binary" "set appendwrite"
    lappend lines "foreach t $temps" "  option temp = \$t"
    lappend lines "  foreach v [dict get $grid vsb]" "    alter vsb dc = \$v"
    lappend lines "    foreach d [dict get $grid vds]" "      alter vds dc = \$d"
    lappend lines "      dc vgs $start $stop $step" "      write char.raw" "      destroy all" "    end" "  end"
    lappend lines "  echo \"progress $process \$t C done\"" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Read char.raw into tables
# Returns a dict keyed by device, temperature and L index, each a flat list of rows
# vsb vds vgs id gm gmbs gds cgg vth in grid order. id and vth are magnitudes.
proc ::secgm::char::parse {path temps devices grid} {
    variable params
    set plots [::secgm::spice::raw $path]
    set vgs [vgs_points $grid]
    set nvsb [llength [dict get $grid vsb]]
    set nvds [llength [dict get $grid vds]]
    set want [expr {[llength $temps] * $nvsb * $nvds}]
    if {[llength $plots] != $want} {
        return -code error -errorcode {SECGM CHAR PARSE} "$path holds [llength $plots] sweeps, not $want"
    }

    # Index the columns of the first plot
    set names [dict get [lindex $plots 0] names]
    set nvar [llength $names]
    set column [dict create]
    set i 0
    foreach name $names {
        if {[regexp {@m\.x(\w+)_(\d+)\.m\w+\[(\w+)\]} $name -> device index p]} {
            dict set column $device,$index,$p $i
        }
        incr i
    }

    # Collect the rows of every sweep
    set tables [dict create]
    set k 0
    foreach t $temps {
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                set plot [lindex $plots $k]
                incr k
                if {[dict get $plot names] ne $names || [dict get $plot points] != [llength $vgs]} {
                    return -code error -errorcode {SECGM CHAR PARSE} "$path: sweep $k at $t C, vsb $vsb, vds $vds does not match the grid"
                }
                set data [dict get $plot data]
                set j 0
                foreach v $vgs {
                    set base [expr {$j * $nvar}]
                    if {abs([lindex $data $base] - $v) > 1e-9} {
                        return -code error -errorcode {SECGM CHAR PARSE} "$path: sweep $k has vgs [lindex $data $base], not $v"
                    }
                    dict for {device spec} $devices {
                        set sign [expr {[dict get $spec type] eq "p" ? -1.0 : 1.0}]
                        set index 0
                        foreach l [dict get $grid l] {
                            set row [list $vsb $vds $v]
                            foreach p $params {
                                if {![dict exists $column $device,$index,$p]} {
                                    return -code error -errorcode {SECGM CHAR PARSE} "$path has no $p of $device at L $l"
                                }
                                set x [lindex $data [expr {$base + [dict get $column $device,$index,$p]}]]
                                if {$p in {id vth}} {set x [expr {abs($x)}]}
                                lappend row $x
                            }
                            dict lappend tables $device,$t,$index {*}$row
                            incr index
                        }
                    }
                    incr j
                }
            }
        }
    }
    return $tables
}

# Write the tables of one process into OUT
# Every table is made and checked before the first file is written, and each file is
# written through a temporary name. A device's tables at other L in the same folder are
# removed, so that a folder holds one run's L grid. Returns the files written.
proc ::secgm::char::write {out tables info devices grid temps} {
    set vgs [vgs_points $grid]
    set rows [expr {[llength [dict get $grid vsb]] * [llength [dict get $grid vds]] * [llength $vgs]}]
    set ls [lmap l [dict get $grid l] {format %g $l}]

    # Make the text of every table
    set texts [dict create]
    foreach t $temps {
        set temp [format %g $t]
        set dir [file join $out [dict get $info process]_t$temp]
        dict for {device spec} $devices {
            set i 0
            foreach l $ls {
                if {![dict exists $tables $device,$t,$i] || [llength [dict get $tables $device,$t,$i]] != 9 * $rows} {
                    return -code error -errorcode {SECGM CHAR PARSE} "table of $device at $t C, L $l is incomplete"
                }
                set lines [list "# secgm characterisation table" \
                    "# generator = secgm/char.tcl" \
                    "# command = [dict get $info command]" \
                    "# kit = [dict get $info kit]" \
                    "# model = [dict get $info model]" \
                    "# process = [dict get $info process]" \
                    "# temp = $temp" \
                    "# device = sky130_fd_pr__$device" \
                    "# w = [format %g [dict get $spec w]]" \
                    "# l = $l" \
                    "# l_grid = $ls" \
                    "# vsb = [lmap x [dict get $grid vsb] {format %g $x}]" \
                    "# vds = [lmap x [dict get $grid vds] {format %g $x}]" \
                    "# vgs = $vgs" \
                    "# columns = vsb vds vgs id gm gmbs gds cgg vth" \
                    "# units = V V V A S S S F V" \
                    "# note = one finger; voltages, id and vth are magnitudes in the device's own sense; vsb > 0 is reverse bias"]
                set body {}
                foreach {a b c d e f g h k} [dict get $tables $device,$t,$i] {
                    lappend body [format "%g %g %g %.6g %.6g %.6g %.6g %.6g %.6g" $a $b $c $d $e $f $g $h $k]
                }

                # Refuse nan and inf from the models
                set body [join $body \n]
                if {[regexp -indices {[^-+0-9.e \n]} $body at]} {
                    set row [regexp -all \n [string range $body 0 [lindex $at 0]]]
                    return -code error -errorcode {SECGM CHAR PARSE} "table of $device at $t C, L $l holds '[lindex [split $body \n] $row]' in its row [expr {$row + 1}]"
                }
                dict set texts [file join $dir ${device}_l$l.tbl] "[join $lines \n]\n$body\n"
                incr i
            }
        }
    }

    # Write every table
    dict for {path text} $texts {
        file mkdir [file dirname $path]
        set fh [open $path.tmp w]
        puts -nonewline $fh $text
        close $fh
        file rename -force $path.tmp $path
    }

    # Remove a device's tables of another grid
    foreach t $temps {
        set dir [file join $out [dict get $info process]_t[format %g $t]]
        foreach device [dict keys $devices] {
            foreach path [glob -nocomplain -directory $dir ${device}_l*.tbl] {
                if {[regexp "^${device}_l(\[^_\]+)\\.tbl\$" [file tail $path]] && ![dict exists $texts $path]} {
                    file delete $path
                }
            }
        }
    }
    return [dict keys $texts]
}

# Characterise one process at its temperatures
# The deck runs in RUNDIR; tables go to OUT only when ngspice and the parse succeed.
proc ::secgm::char::corner {process temps rundir out kit command {devices {}} {grid {}} {online {}}} {
    variable params
    if {![dict size $devices]} {set devices $::secgm::char::devices}
    if {![dict size $grid]} {set grid $::secgm::char::grid}
    set model [modelfile $kit]

    # Write and run the deck
    # appendwrite adds to an old char.raw, so that file goes first. The folder itself is
    # kept, because -run may name a folder that holds other files.
    file mkdir $rundir
    file delete [file join $rundir char.raw]
    ::secgm::spice::write_text $rundir {} [deck $process $temps $model $devices $grid] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    ::secgm::spice::run $rundir $online

    # Parse, write, and drop the raw file
    set tables [parse [file join $rundir char.raw] $temps $devices $grid]
    # Name the model file from $PDK_ROOT, so the header holds no path of this machine
    set named [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $model]
    set info [dict create process $process kit $kit model $named command $command]
    set files [write $out $tables $info $devices $grid $temps]
    file delete [file join $rundir char.raw]
    return $files
}
