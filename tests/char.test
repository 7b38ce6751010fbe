# Characterisation against ngspice
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. secgm char.tcl]
source [file join $here .. secgm lut.tcl]
set cases [file join $here cases lut]
set pi [expr {acos(-1)}]

# Points held against the operating-point deck
# One per device, each with its own L, bias sense and VDS: the p device forward biased,
# nfet_01v8 reverse biased, the lvt device at the 10 mV VDS that gives switch Ron.
set points {
    pfet_01v8     {w 4 l 1 vgs 0.85 vds 0.6  vsb -0.2}
    nfet_01v8     {w 2 l 2 vgs 0.6  vds 0.6  vsb 0.2}
    nfet_01v8_lvt {w 2 l 1 vgs 0.5  vds 0.01 vsb -0.2}
}

# Run the independent operating-point deck
# Real node voltages of each polarity, no controlled sources, one op analysis. It prints
# "DEVICE PARAM = value" lines, which are read back into a dict.
proc opdeck {} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* op deck" ".lib \"$lib\" tt" ".temp 27"]
    set k 0
    dict for {device p} $::points {
        dict with p {
            if {$device eq "pfet_01v8"} {
                set s 1.2
                set nodes [list [expr {$s - $vds}] [expr {$s - $vgs}] $s [expr {$s + $vsb}]]
            } else {
                set s 0.3
                set nodes [list [expr {$s + $vds}] [expr {$s + $vgs}] $s [expr {$s - $vsb}]]
            }
        }
        set names {}
        foreach t {d g s b} v $nodes {
            lappend lines "v$t$k $t$k 0 $v"
            lappend names $t$k
        }
        lappend lines "x$k $names sky130_fd_pr__$device w=[dict get $p w] l=[dict get $p l]"
        incr k
    }
    lappend lines ".control" "op"
    set k 0
    dict for {device p} $::points {
        foreach q {id gm gmbs gds cgg vth} {
            lappend lines "echo \"$device $q = \$&@m.x$k.msky130_fd_pr__$device\[$q\]\""
        }
        incr k
    }
    lappend lines ".endc" ".end"
    set dir [file join [temporaryDirectory] op]
    ::secgm::spice::write_text $dir {} [join $lines \n] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    set out [dict create]
    foreach {- device q v} [regexp -all -inline -line {^(\w+) (\w+) = (\S+)$} [::secgm::spice::run $dir]] {
        dict set out $device $q [expr {$q in {id vth} ? abs($v) : $v}]
    }
    return $out
}
puts "char.test: operating-point deck"
set op [opdeck]

# Compare a table's row with the deck within 1 %
proc within1 {dir} {
    set bad {}
    dict for {device p} $::points {
        dict with p {
            set fh [open [file join $dir ${device}_l$l.tbl]]
            set text [read $fh]
            close $fh
            if {![regexp -line "^$vsb $vds $vgs (.*)$" $text -> fields]} {
                lappend bad "$device: no row"
                continue
            }
        }
        foreach q {id gm gmbs gds cgg vth} x $fields {
            set y [dict get $::op $device $q]
            if {abs($x - $y) > 0.01 * abs($y)} {lappend bad "$device $q table $x deck $y"}
        }
    }
    return $bad
}

# Hold tables against the deck
test op-cut-down "the committed cut-down matches the deck within 1 %, every column" -body {
    within1 [file join $cases sky130A tt_t27]
} -result {}
test op-lookup "the lookup's ratios, fT and Ron match the deck within 1 %" -body {
    set bad {}
    dict for {device p} $points {
        set o [dict get $op $device]
        set got [::secgm::lut::lookup -dir $cases -device $device -corner tt -temp 27 \
            -l [dict get $p l] -vds [dict get $p vds] -vsb [dict get $p vsb] -vgs [dict get $p vgs]]
        set id [dict get $o id]
        set want [dict create id_w [expr {$id / [dict get $p w]}] gm_id [expr {[dict get $o gm] / $id}] \
            gmb_id [expr {[dict get $o gmbs] / $id}] gds_id [expr {[dict get $o gds] / $id}] \
            ft [expr {[dict get $o gm] / (2 * $pi * [dict get $o cgg])}] vth [dict get $o vth] \
            ron_w [expr {[dict get $p w] / [dict get $o gds]}]]
        dict for {k v} $want {
            if {abs([dict get $got $k] - $v) > 0.01 * abs($v)} {lappend bad "$device $k [dict get $got $k] != $v"}
        }
    }
    set bad
} -result {}

# Characterise a small grid now
puts "char.test: small characterisation run"
set small {l {1 2} vsb {-0.2 0.2} vds {0.01 0.6} vgs {0 1.275 0.025}}
set out [file join [temporaryDirectory] lut]
test run-small "a run writes one table per device and L, and they match the deck within 1 %" -body {
    set files [::secgm::char::corner tt 27 [file join [temporaryDirectory] run] $out sky130A test {} $small]
    list [llength $files] [within1 [file join $out tt_t27]] [file exists [file join [temporaryDirectory] run char.raw]]
} -result {6 {} 0}
test run-small-header "the table's header names generator, model file, corner, temperature, width and grid" -body {
    set t [::secgm::lut::table [file join $out tt_t27 pfet_01v8_l2.tbl]]
    list [dict get $t generator] [file tail [dict get $t model]] [dict get $t process] [dict get $t temp] \
        [dict get $t w] [dict get $t l] [dict get $t vsb] [dict get $t vds] [llength [dict get $t vgs]]
} -result {secgm/char.tcl sky130.lib.spice tt 27 4 2 {-0.2 0.2} {0.01 0.6} 52}

# Refuse a device size with no model
# pfet_01v8 has no model bin at a 0.3 um finger (design review R10).
test run-no-model "an ngspice error fails the run, and no table is written" -body {
    set bad [file join [temporaryDirectory] bad]
    set code [catch {::secgm::char::corner tt 27 [file join [temporaryDirectory] runbad] $bad sky130A test \
        {pfet_01v8 {type p w 0.3}} {l {1} vsb {0} vds {0.6} vgs {0 1.275 0.025}}} msg]
    list $code [string match {*could not find a valid modelname*} $msg] [glob -nocomplain -directory $bad -type f *] \
        [glob -nocomplain -directory [file join $bad tt_t27] *]
} -result {1 1 {} {}}

# Refuse a kit that is not there
test run-nokit "kit 'nokit' fails before ngspice starts" -body {
    ::secgm::char::corner tt 27 [file join [temporaryDirectory] runnokit] [file join [temporaryDirectory] nokit] nokit test
} -returnCodes error -errorCode {SECGM CHAR KIT} -match glob -result {no model library for kit 'nokit'*}
test run-nokit-cli "bin/secgm char -kit nokit fails" -body {
    exec tclsh [file join $here .. bin secgm] char -kit nokit -out [file join [temporaryDirectory] nokit]
} -returnCodes error -match glob -result {*kit 'nokit'*}
test run-unknown-corner "a process that is not a corner of the specification fails" -body {
    exec tclsh [file join $here .. bin secgm] char -corners tt,fs -out [file join [temporaryDirectory] fs]
} -returnCodes error -match glob -result {*'fs' is not a process*}

# Cover the specification and the plan's grid
test temps-of-spec "each process of the specification's corners runs at its own temperatures" -body {
    ::secgm::char::temps [file join $here .. signoff dsm.limits.toml]
} -result {tt 27 ss {-20 85} ff {-20 85}}
test grid-span "the grid reaches VDS 10 mV, VSB -0.4 to +1.26 V, VGS past 1.26 V and L 0.15 to 8 um" -body {
    set g $::secgm::char::grid
    set vgs [::secgm::char::vgs_points $g]
    list [lindex [dict get $g vds] 0] [lindex [dict get $g vds] end] [lindex [dict get $g vsb] 0] \
        [lindex [dict get $g vsb] end] [lindex $vgs 0] [expr {[lindex $vgs end] >= 1.26}] \
        [expr {[lindex $vgs 1] - [lindex $vgs 0]}] [lindex [dict get $g l] 0] [expr {[lindex [dict get $g l] end] >= 8}]
} -result {0.01 1.26 -0.4 1.26 0 1 0.025 0.15 1}

# Write a raw file of made-up sweeps
# One pfet_01v8 instance at one L, every parameter, VGS 0 to 0.05 V.
proc fakeraw {path nsweep {names {}} {vgs {0 0.025 0.05}}} {
    if {![llength $names]} {
        set names [list v(v-sweep)]
        foreach q {cgg gds gm gmbs id vth} {lappend names "@m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8\[$q\]"}
    }
    set fh [open $path wb]
    for {set s 0} {$s < $nsweep} {incr s} {
        set head "Title: fake\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: [llength $vgs]\nVariables:\n"
        set i 0
        foreach n $names {append head "\t$i\t$n\tvoltage\n"; incr i}
        puts -nonewline $fh [encoding convertto iso8859-1 "${head}Binary:\n"]
        foreach v $vgs {
            set row [list $v]
            foreach n [lrange $names 1 end] {lappend row [expr {[string match *id* $n] || [string match *vth* $n] ? -1e-6 - $s : 1e-6 + $s}]}
            puts -nonewline $fh [binary format q* $row]
        }
    }
    close $fh
    return $path
}
set fgrid {l {1} vsb {0 0.2} vds {0.6} vgs {0 0.05 0.025}}
set fdev {pfet_01v8 {type p w 4}}

# Parse raw files
test parse-fake "rows come out in grid order, id and vth as magnitudes" -body {
    set t [::secgm::char::parse [fakeraw [file join [temporaryDirectory] f.raw] 2] 27 $fdev $fgrid]
    lmap x [lrange [dict get $t pfet_01v8,27,0] 0 17] {format %g $x}
} -result {0 0.6 0 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 0 0.6 0.025 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06}
test parse-sweep-count "a raw file with a sweep short of the grid fails" -body {
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f1.raw] 1] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*holds 1 sweeps, not 2}
test parse-missing-param "a raw file without a parameter fails" -body {
    set names [list v(v-sweep)]
    foreach q {cgg gds gm id vth} {lappend names "@m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8\[$q\]"}
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f2.raw] 2 $names] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*has no gmbs of pfet_01v8*}
test parse-wrong-vgs "a sweep off the VGS grid fails" -body {
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f3.raw] 2 {} {0 0.03 0.05}] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*has vgs 0.03, not 0.025}
test parse-no-raw "no raw file fails" -body {
    ::secgm::char::parse [file join [temporaryDirectory] none.raw] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result *
test write-incomplete "tables short of the grid are refused before any file is written" -body {
    set t [::secgm::char::parse [fakeraw [file join [temporaryDirectory] f4.raw] 2] 27 $fdev $fgrid]
    dict set t pfet_01v8,27,0 [lrange [dict get $t pfet_01v8,27,0] 0 end-9]
    set dir [file join [temporaryDirectory] partial]
    list [catch {::secgm::char::write $dir $t {process tt kit k model m command c} $fdev $fgrid 27} msg] $msg [file exists $dir]
} -result {1 {table of pfet_01v8 at 27 C, L 1 is incomplete} 0}

# Remove what the runs left
foreach d {op run runbad runnokit lut bad nokit fs partial f.raw f1.raw f2.raw f3.raw f4.raw} {
    file delete -force [file join [temporaryDirectory] $d]
}
cleanupTests
