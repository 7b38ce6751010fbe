# OTA measurement decks and readers
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {measure ota design} {
    source [file join $root secgm $module.tcl]
}
set lib [::secgm::char::modelfile sky130A]
set cut [file join $cases lut-ota]
set cell [file join $cases sgm_ota1_first_cut.spice]
set devs [::secgm::ota::devices $cell]
set tt {name tt process tt vdd 1.2 temp 27}
set ctx_tt {vcmi 0.639 vcm 0.6 ibias 0.5e-6 loads {cload 1e-12 cs 0.5e-12 cf 1e-12 cpin 0.05e-12 cpout 0.05e-12 cl_phi1 0.35e-12}
    params {cload 1e-12 cs1 0.5e-12 cf1 1e-12 cpin 0.05e-12 cpout 0.05e-12 cl_phi1 0.35e-12}}

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Read the ngspice case's figures
proc measured {} {
    ::secgm::measure::parse [::tcltest::viewFile [file join $::cases ota1_op.out]] $::devs [file join $::cases ota1_white.txt] 0.6
}

# Make a stand-in for a tool in a folder for PATH
proc stand_in {tool body} {
    set bin [makeDirectory stub-$tool]
    set path [file join $bin $tool]
    set fh [open $path w]
    puts $fh "#!/bin/sh\n$body"
    close $fh
    file attributes $path -permissions 0755
    return $bin
}

# Run SCRIPT with BIN in front of PATH
proc with_path {bin script} {
    set keep $::env(PATH)
    set ::env(PATH) "$bin:$keep"
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $keep
    }
}


# Read ngspice's output
test parse-good "the case's operating point, nodes and in-band noise are read" -body {
    set m [measured]
    list [dict keys [dict get $m ops]] [dict get $m ops XMN3 gm] [dict get $m nodes TAIL] \
        [dict get $m inband total] [llength [dict get $m white]]
} -result {{XMB XMT XMP1 XMP2 XMN1 XMN2 XMN3 XMP3} 6.39803e-5 0.838815 5.566021e-9 6}
test parse-garbled "a garbled value fails, naming the device and figure" -body {
    failure {::secgm::measure::parse [viewFile [file join $cases ota1_op_garbled.out]] $devs [file join $cases ota1_white.txt] 0.6}
} -match glob -result {{SECGM VALUE TYPE} {ngspice's gm of XMN3 '6.39e-05x' is not a number}}
test parse-missing-device "output with no lines of XMN2 fails" -body {
    failure {::secgm::measure::parse [viewFile [file join $cases ota1_op_no_xmn2.out]] $devs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM MEASURE PARSE} {ngspice printed no id of XMN2}}
test parse-no-noise "output without the band's noise fails" -body {
    set text [join [lsearch -all -inline -not -regexp [split [viewFile [file join $cases ota1_op.out]] \n] {^inoise_total =}] \n]
    failure {::secgm::measure::parse $text $devs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM MEASURE PARSE} {ngspice printed no in-band noise total}}
# The nulling resistor's resistance
# A cell with XRZ needs ngspice's 'rz =' line: it is read as the model's resistance, and a
# run that printed none, or printed 0, fails.
set ndevs [::secgm::ota::devices [file join $cases sgm_ota1_nulling.spice]]
test parse-rz "the nulling resistor's resistance is read and handed to the model's parasitics" -body {
    set m [::secgm::measure::parse "[viewFile [file join $cases ota1_op.out]]\nrz = 28612.5" $ndevs [file join $cases ota1_white.txt] 0.6]
    list [dict get $m rz] [dict get [::secgm::measure::parasitics $m] rz]
} -result {28612.5 28612.5}
test parse-rz-missing "a cell with XRZ whose run printed no resistance fails" -body {
    failure {::secgm::measure::parse [viewFile [file join $cases ota1_op.out]] $ndevs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM MEASURE PARSE} {ngspice printed no resistance of the nulling resistor}}
test parse-rz-zero "a resistance of 0 fails" -body {
    failure {::secgm::measure::parse "[viewFile [file join $cases ota1_op.out]]\nrz = 0" $ndevs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM VALUE RANGE} {ngspice's nulling resistor 0 must be above 0}}
test deck-rz "the deck measures a copy of XRZ with 1 mV across it" -body {
    set ctx [dict create vcmi 0.64 vcm 0.6 ibias 0.5e-6 params {cload 1e-12}]
    set text [::secgm::measure::deck [file join $root benches ota1_ac.sp] $ndevs {1 1000} $ctx]
    list [regexp -line {^xrzt rzt 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=5.16 mult=1$} $text] [regexp -line {^let rzval = -1m/i\(vrzt\)$} $text]
} -result {1 1}
test parse-servo "an operating point with OUT away from VCM fails" -body {
    set text [regsub -line {^node out = .*$} [viewFile [file join $cases ota1_op.out]] {node out = 1.15}]
    failure {::secgm::measure::parse $text $devs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM MEASURE SERVO} {ngspice holds OUT at 1.15 V, not VCM 0.6 V: the servo lost it}}
test parse-servo-edge "OUT 9 mV from VCM passes, 11 mV fails" -body {
    list [catch {::secgm::measure::parse [regsub -line {^node out = .*$} [viewFile [file join $cases ota1_op.out]] {node out = 0.609}] $devs [file join $cases ota1_white.txt] 0.6}] \
        [catch {::secgm::measure::parse [regsub -line {^node out = .*$} [viewFile [file join $cases ota1_op.out]] {node out = 0.611}] $devs [file join $cases ota1_white.txt] 0.6}]
} -result {0 1}
test parse-zero-noise "a band noise total of 0 fails" -body {
    set text [regsub -line {^inoise_total = .*$} [viewFile [file join $cases ota1_op.out]] {inoise_total = 0}]
    failure {::secgm::measure::parse $text $devs [file join $cases ota1_white.txt] 0.6}
} -result {{SECGM MEASURE PARSE} {ngspice's in-band noise total is 0.0, so there is no noise to share}}
test white-short "a spectrum row with a column missing fails, naming its line" -body {
    failure {::secgm::measure::whiteread [file join $cases ota1_white_short.txt] $devs}
} -match glob -result {{SECGM MEASURE PARSE} {*ota1_white_short.txt line 4 has 18 columns, not 20}}
test white-missing "a missing spectrum file fails" -body {
    failure {::secgm::measure::whiteread [file join $cases no-such.txt] $devs}
} -match glob -result {{SECGM MEASURE PARSE} {ngspice wrote no noise spectrum *no-such.txt}}

# Find the white floor
# The least input density wins, whichever order the rows come in.
test floor-both-orders "the least density is found in both orders" -body {
    set rows {{1e4 3e-14 6e-14 {A 3e-14 B 3e-14}} {1e5 2e-14 4e-14 {A 1e-14 B 3e-14}} {1e6 2.5e-14 5e-14 {A 2e-14 B 3e-14}}}
    set a [::secgm::measure::floor $rows]
    set b [::secgm::measure::floor [lreverse $rows]]
    list [dict get $a f] [dict get $a sw] [dict get $a shares] [expr {$a eq $b}]
} -result {1e5 2e-14 {A 0.25 B 0.75} 1}

# Make the measurement deck
test deck-levels "the deck takes VCMI, IBIAS and the loads from the analysis, not the bench's replica and includes" -body {
    set ctx [dict replace $ctx_tt vcmi 0.6 ibias 1e-6]
    set text [::secgm::measure::deck [file join $root benches ota1_ac.sp] $devs {1.0 1000.0} $ctx]
    list [regexp -line {^vvcmi vcmi 0 0.6$} $text] [regexp -line {^\.param vcm=0.6 ibias=1e-06 cload=1e-12 cs1=5e-13 } $text] \
        [regexp {\.include benches/} $text] [regexp -line {^noise v\(out\) vin dec 20 1.0 1000.0 1$} $text] \
        [regexp -line {^(xvcmi|ibv|vddv)\s} $text]
} -result {1 1 0 1 0}
test deck-levels-ota2 "an ota2 bench takes the second integrator's parameters" -body {
    set ctx [dict replace $ctx_tt params {cload 1e-12 cs2 0.25e-12 cf2 0.5e-12}]
    set text [::secgm::measure::deck [file join $root benches ota2_ac.sp] $devs {1.0 1000.0} $ctx]
    regexp -line -inline {^\.param vcm=.*$} $text
} -result {{.param vcm=0.6 ibias=5e-07 cload=1e-12 cs2=2.5e-13 cf2=5e-13}}
test deck-no-replica "a bench without the replica's instance is refused" -body {
    set bench [makeFile "* no vcmi\n.include benches/ota1_loads.inc\nvddv vddv 0 1.2\nibv ibv 0 0.5u\nxdut inp inn out ibias vdd 0 sgm_ota1\n.control\nop\n.endc\n.end" no-vcmi.sp]
    failure {::secgm::measure::deck $bench $devs {1.0 1000.0} $ctx_tt}
} -match glob -result {{SECGM MEASURE DECK} {*no-vcmi.sp has no line that matches '^xvcmi*'}}
test deck-no-loads "a bench without its loads include is refused" -body {
    set bench [makeFile "* no loads\nvddv vddv 0 1.2\nibv ibv 0 0.5u\nxvcmi vcmi ibv vddv 0 sgm_vcmi\nxdut inp inn out ibias vdd 0 sgm_ota1\n.control\nop\n.endc\n.end" no-loads.sp]
    failure {::secgm::measure::deck $bench $devs {1.0 1000.0} $ctx_tt}
} -match glob -result {{SECGM MEASURE DECK} {*no-loads.sp has no line that matches *loads*}}

# Run ngspice for the measurement
test measure-tt "the measurement deck runs at tt and agrees with the case" -body {
    set dir [makeDirectory measure-tt]
    set m [::secgm::measure::run $dir $tt $lib [file join $root benches ota1_ac.sp] $cell $devs {1.0 1000.0} $ctx_tt]
    set ref [measured]
    list [expr {abs([dict get $m nodes TAIL] - [dict get $ref nodes TAIL]) < 1e-5}] \
        [expr {abs([dict get $m inband total] / [dict get $ref inband total] - 1) < 1e-3}]
} -result {1 1}
test measure-failed-run "a failed ngspice run fails the measurement" -body {
    set bin [stand_in ngspice {echo "stand-in ngspice fails" >&2; exit 1}]
    set dir [makeDirectory measure-failed]
    lindex [with_path $bin {failure {::secgm::measure::run $dir $tt $lib [file join $root benches ota1_ac.sp] $cell $devs {1.0 1000.0} $ctx_tt}}] 0
} -result {SECGM SPICE RUN}
test measure-garbled-run "an ngspice that prints garbled figures fails the measurement" -body {
    set bin [stand_in ngspice {echo "dev xmb id = 1.2.3"; exit 0}]
    set dir [makeDirectory measure-garbled]
    with_path $bin {failure {::secgm::measure::run $dir $tt $lib [file join $root benches ota1_ac.sp] $cell $devs {1.0 1000.0} $ctx_tt}}
} -result {{SECGM VALUE TYPE} {ngspice's id of XMB '1.2.3' is not a number}}

# Read signoff sim's figures
test simulate-garbled "a figure that is not a number fails" -body {
    set bin [stand_in signoff {echo "ota1_ac tt: ugf_mhz=3.1, dc_gain_db=abc"; exit 0}]
    with_path $bin {failure {::secgm::measure::simulate $root ota1_ac tt}}
} -result {{SECGM MEASURE SIGNOFF} {signoff sim signoff/dsm.toml ota1_ac --samples 0 --schematic --corner tt: can't read 'dc_gain_db=abc' at tt}}
test simulate-failed "a failed signoff sim fails, with its first line" -body {
    set bin [stand_in signoff {echo "signoff: no bench ota1_ac"; exit 2}]
    with_path $bin {failure {::secgm::measure::simulate $root ota1_ac tt}}
} -result {{SECGM MEASURE SIGNOFF} {signoff sim signoff/dsm.toml ota1_ac --samples 0 --schematic --corner tt failed: signoff: no bench ota1_ac}}
test simulate-missing-corner "a corner with no figures fails" -body {
    set bin [stand_in signoff {echo "ota1_ac tt: ugf_mhz=3.1"; exit 0}]
    with_path $bin {failure {::secgm::measure::simulate $root ota1_ac {tt ss_hot}}}
} -result {{SECGM MEASURE SIGNOFF} {signoff sim signoff/dsm.toml ota1_ac --samples 0 --schematic printed no figures at ss_hot}}

# The DAC kick deck that the sizer runs for the peak forward bias
# By hand for the design at -6 dBFS (u = 0.501187) and 0.45 V of full scale about 0.6 V:
# VIN 0.6 + 0.501187 x 0.45 = 0.825534 V steps to VREFN 0.6 - 0.45 = 0.15 V.
set kctx {vcm 0.6 vcmi 0.636 ibias 5e-07 loads {cs 5e-13 cf 1.1e-12} params {cs1 5e-13 cf1 1.1e-12}}
test kick-deck-hand "the kick deck takes the design's step, the corner's VCMI and the loads" -body {
    set text [::secgm::measure::kick_deck [file join $root design ota1_kick.sp] $kctx [::secgm::design::load] 100e-9]
    list [regexp -line -inline {^\.param vin=.*$} $text] [regexp -line -inline {^vvcmi .*$} $text] \
        [regexp -line -inline {^\.param vcm=.*$} $text] [regexp -all {\.include} $text] [regexp -all -line {^(xvcmi|ibv|vddv)\s} $text]
} -result {{{.param vin=0.825534 vref=0.15 tedge=1e-07}} {{vvcmi vcmi 0 0.636}} {{.param vcm=0.6 ibias=5e-07 cs1=5e-13 cf1=1.1e-12}} 0 0}
test kick-deck-no-step "a kick deck without its step line is refused" -body {
    set path [makeFile [string map {".param vin=" "* vin="} [viewFile [file join $root design ota1_kick.sp]]] kick-nostep.sp]
    failure {::secgm::measure::kick_deck $path $kctx [::secgm::design::load] 100e-9}
} -match glob -result {{SECGM MEASURE DECK} {*kick-nostep.sp has no '.param vin=' line}}
test kick-parse "the kick run's peak is read; a missing or garbled figure fails" -body {
    list [::secgm::measure::kick_parse "vbs_fwd_static_v    =  1.6e-01\nvbs_fwd_peak_v      =  2.886e-01 at=  1.1e-06"] \
        [failure {::secgm::measure::kick_parse "vbs_fwd_static_v = 0.16"}] \
        [failure {::secgm::measure::kick_parse "vbs_fwd_static_v = 0.16\nvbs_fwd_peak_v = nan"}]
} -match glob -result {{static 0.16 peak 0.2886} {{SECGM MEASURE PARSE} {the kick run printed no vbs_fwd_peak_v}} {{SECGM * *} *}}

cleanupTests
