# ngspice runner and readers
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. secgm spice.tcl]

# Write a deck into the temporary folder
proc deck {name text} {
    return [makeFile $text $name.sp]
}

# Run decks
test run-figures "a deck runs with its header, and its printed figures are read" -body {
    set d [deck ok "* divider\nr1 a b 1k\nr2 b 0 {rlow}\nv1 a 0 1\n.control\nop\necho \"vb_v = \$&v(b)\"\n.endc\n.end\n"]
    set dir [makeDirectory ok]
    ::secgm::spice::write_run $dir {".param rlow=3k"} $d
    format %.4f [dict get [::secgm::spice::figures [::secgm::spice::run $dir]] vb_v]
} -result 0.7500
test run-error "a deck that ngspice rejects is an error" -body {
    set d [deck bad "* bad\nr1 a 0 {undefined_param}\nv1 a 0 1\n.control\nop\n.endc\n.end\n"]
    set dir [makeDirectory bad]
    ::secgm::spice::write_run $dir {} $d
    ::secgm::spice::run $dir
} -returnCodes error -match glob -result {ngspice*}
test missing-deck "a missing deck is an error" -body {
    ::secgm::spice::write_run [file join [temporaryDirectory] none] {} [file join [temporaryDirectory] no-such.sp]
} -returnCodes error -match glob -result {*no-such.sp*}

# Read figures
test figures-parse "only 'name = number' lines are figures" -body {
    ::secgm::spice::figures "a_db = 1.5\nb = nan\nb2 = -inf\nc = word\n  d_v=2e-3  \nnot a figure\ne = 1 2"
} -result {a_db 1.5 d_v 2e-3}

# Write a limits file into the temporary folder
proc limits {name text} {
    return [makeFile $text $name.toml]
}

# Read corners
test corners-read "the specification's corners, in order, other tables skipped" -body {
    lmap c [::secgm::spice::corners [file join $::secgm::spice::root signoff dsm.limits.toml]] {dict get $c name}
} -result {tt ss_cold ss_hot ff_cold ff_hot}
test corners-missing-key "a corner without temp is an error" -body {
    ::secgm::spice::corners [limits k "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n\[\[spec\]\]\nname = \"x\"\n"]
} -returnCodes error -result {*has no temp} -match glob
test corners-none "a file with no corner is an error" -body {
    ::secgm::spice::corners [limits n "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {no *corner*}
# Read raw files
test raw-read "a binary raw file of two sweeps is read back, sweep first" -body {
    set d [deck raw "* raw\nv1 a 0 0\nr1 a b 1k\nr2 b 0 3k\n.control\nset filetype=binary\nset appendwrite\ndc v1 0 2 1\nwrite out.raw v(b)\nalter r2 = 1k\ndc v1 0 2 1\nwrite out.raw v(b)\n.endc\n.end\n"]
    set dir [makeDirectory raw]
    ::secgm::spice::write_run $dir {} $d
    ::secgm::spice::run $dir
    set plots [::secgm::spice::raw [file join $dir out.raw]]
    list [llength $plots] [dict get [lindex $plots 0] points] [llength [dict get [lindex $plots 0] names]] \
        [lmap x [dict get [lindex $plots 0] data] {format %.4f $x}] [lmap x [dict get [lindex $plots 1] data] {format %.4f $x}]
} -result {2 3 2 {0.0000 0.0000 1.0000 0.7500 2.0000 1.5000} {0.0000 0.0000 1.0000 0.5000 2.0000 1.0000}}
test raw-cut-short "a raw file cut short is an error" -body {
    set fh [open [file join [temporaryDirectory] raw out.raw] rb]; set b [read $fh]; close $fh
    set fh [open [file join [temporaryDirectory] raw cut.raw] wb]; puts -nonewline $fh [string range $b 0 end-8]; close $fh
    ::secgm::spice::raw [file join [temporaryDirectory] raw cut.raw]
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result {*cut short}
test raw-no-binary "a header with no 'Binary:' line is an error" -body {
    ::secgm::spice::raw [makeFile "Title: x\nFlags: real\nNo. Variables: 1\n" text.raw]
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result {*no 'Binary:' line}
test raw-complex "a complex plot is an error" -body {
    set fh [open [file join [makeDirectory complex] c.raw] wb]
    puts -nonewline $fh "Title: x\nPlotname: AC\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n[binary format q2 {1 0}]"
    close $fh
    ::secgm::spice::raw [file join [temporaryDirectory] complex c.raw]
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result {*'complex', not real}
test raw-missing "no raw file is an error" -body {
    ::secgm::spice::raw [file join [temporaryDirectory] none.raw]
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result {no raw file *}

# Hand lines to a caller while ngspice runs
test run-online "each line is handed over as it is printed" -body {
    set d [deck online "* online\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho first line\necho second line\n.endc\n.end\n"]
    set dir [makeDirectory online]
    ::secgm::spice::write_run $dir {} $d
    set ::seen {}
    ::secgm::spice::run $dir {apply {{l} {if {[string match *line $l]} {lappend ::seen $l}}}}
    set ::seen
} -result {{first line} {second line}}
test run-online-error "a failing run with a caller is still an error" -body {
    set d [deck onbad "* bad\nr1 a 0 {undefined_param}\nv1 a 0 1\n.control\nop\n.endc\n.end\n"]
    set dir [makeDirectory onbad]
    ::secgm::spice::write_run $dir {} $d
    ::secgm::spice::run $dir {apply {{l} {}}}
} -returnCodes error -errorCode {SECGM SPICE RUN} -match glob -result {ngspice*}

# Read netlists
test value-suffixes "SPICE numbers with and without scale suffixes" -body {
    lmap t {4 0.5u 1p 2meg 3k 1e-3 -2.5m} {format %g [::secgm::spice::value $t]}
} -result {4 5e-07 1e-12 2e+06 3000 0.001 -0.0025}
test value-word "a word is not a number" -body {
    ::secgm::spice::value wide
} -returnCodes error -errorCode {SECGM SPICE NETLIST} -result {can't read the number 'wide'}
test subckt-read "the cell's devices, in order, with nodes, model and parameters" -body {
    set s [::secgm::spice::subckt [file join $::secgm::spice::root tests cases wells_pair_one.spice] sgm_ota1]
    set d [dict get $s devices XMP1]
    list [dict get $s ports] [dict get $s order] [dict get $d nodes] [dict get $d model] [dict get $d params]
} -result {{INP INN OUT IBIAS VDD VSS} {XMB XMT XMP1 XMP2 XMN1 XMN2 XMN3 XMP3 XCC} {N0 VSS TAIL INN} sky130_fd_pr__pfet_01v8 {w 4 l 1 as 0.87 ad 0.58 ps 6.435 pd 4.29 m 56}}
test subckt-continuation "continuation lines join, comments drop" -body {
    set path [makeFile "* cell\n.subckt c a b\n* note\nx1 a b a b sky130_fd_pr__nfet_01v8\n+ w=2 l=1 ; width\n.ends" cont.spice]
    dict get [::secgm::spice::subckt $path c] devices x1 params
} -result {w 2 l 1}
test subckt-missing "a cell not in the file is an error" -body {
    ::secgm::spice::subckt [file join $::secgm::spice::root cells sgm_ota1.spice] sgm_ota9
} -returnCodes error -errorCode {SECGM SPICE NETLIST} -match glob -result {no .subckt sgm_ota9 in *}
test subckt-no-file "a missing cell file is an error" -body {
    ::secgm::spice::subckt [file join [temporaryDirectory] no-such.spice] c
} -returnCodes error -errorCode {SECGM SPICE NETLIST} -match glob -result {no readable cell file *no-such.spice}

# Read SPICE numbers
test value-forms "numbers with a scale, and unit letters after it, are read" -body {
    lmap text {4 .5 5. 1e3 2.5meg 10p 4um -3m} {format %g [::secgm::spice::value $text]}
} -result {4 0.5 5 1000 2.5e+06 1e-11 4e-06 -0.003}
test value-trailing "text after the number that is not unit letters is refused" -body {
    lmap text {0x10 2x3 1.2.3 4u5 {} u} {catch {::secgm::spice::value $text}}
} -result {1 1 1 1 1 1}

# Check sizes at and past their limits
set sizes [file join $::secgm::spice::root tests cases cells_sizes.spice]
test subckt-sizes-edge "m=1, m=2.0, and w and l of 1 nm are read as written" -body {
    set s [::secgm::spice::subckt $sizes edge]
    list [dict get $s order] [dict get $s devices x1 params] [dict get $s devices x2 params]
} -result {{x1 x2} {w 0.001 l 1e-3 m 1} {w 4 l 1 m 2.0}}
foreach {cell why} {
    m_zero     {line 8: x1 m=0 is not a whole count of at least 1}
    m_negative {line 11: x1 m=-2 is not a whole count of at least 1}
    m_fraction {line 14: x1 m=2.5 is not a whole count of at least 1}
    w_zero     {line 18: x1 w=0 is not above 0}
    l_negative {line 21: x1 l=-1 is not above 0}
    w_word     {line 24: x1 w=wide is not a number}
    l_huge     {line 27: x1 l=1e999 is not a number}
    twice      {line 31: x1 is a second device of that name}
    m_hex      {line 34: x1 m=0x10 is not a number}
} {
    test subckt-sizes-$cell "cell $cell is refused with its file, line and device" -body {
        ::secgm::spice::subckt $sizes $cell
    } -returnCodes error -errorCode {SECGM SPICE NETLIST} -result "$sizes $why"
}
test subckt-no-ends "a subcircuit that runs to the end of the file is an error" -body {
    ::secgm::spice::subckt $sizes no_ends
} -returnCodes error -errorCode {SECGM SPICE NETLIST} -result "$sizes: .subckt no_ends has no .ends"

cleanupTests
