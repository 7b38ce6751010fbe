# OTA and replica sizing
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {size design vcmi mismatch} {
    source [file join $root secgm $module.tcl]
}
set lib [::secgm::char::modelfile sky130A]
set cut [file join $cases lut-ota]
set tt {name tt process tt vdd 1.2 temp 27}

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Give a relative difference
proc rel {a b} {expr {abs($a - $b) / abs($b)}}

# Fingers from a current and a density
test fingers-round-up "fingers round up to a whole count, and to the step" -body {
    list [::secgm::size::fingers 2e-6 1e-8 4] [::secgm::size::fingers 2.01e-6 1e-8 4] \
        [::secgm::size::fingers 2.01e-6 1e-8 4 2] [::secgm::size::fingers 1e-9 1e-8 4 4]
} -result {50 51 52 4}
test fingers-refuse "a current, density or width of 0 is refused" -body {
    list [failure {::secgm::size::fingers 0 1e-8 4}] [failure {::secgm::size::fingers 1e-6 0 4}] [failure {::secgm::size::fingers 1e-6 1e-8 0}]
} -match glob -result {{{SECGM SIZE USAGE} {fingers:*}} {{SECGM SIZE USAGE} {fingers:*}} {{SECGM SIZE USAGE} {fingers:*}}}

# The pair's junction geometry
# By hand for 4 um fingers and the layout's 0.29 um strips (1.16 um2, 8.58 um of outline):
# m = 56 is two segments of 28, each with 15 source strips and 14 drain strips, so a finger
# gets 30 x 1.16 / 56 = 0.6214 um2 and 30 x 8.58 / 56 = 4.596 um on its source, 0.58 um2
# and 4.29 um on its drain; this is what the extracted sgm_ota1 of the poly-dummy layout
# gives the devices on each input well (34.8 um2 and 257.4 um a side). m = 5 is segments of
# 3 and 2: 2 + 2 source and 2 + 1 drain strips; m = 1 is one finger with a strip each side.
test junction-hand "a pair of 56 fingers of 4 um gets as 0.6214, ad 0.58, ps 4.596 and pd 4.29" -body {
    dict map {k v} [::secgm::size::junction 4 56] {format %.4g $v}
} -result {as 0.6214 ad 0.58 ps 4.596 pd 4.29}
test junction-odd "odd counts: m 5 gets 4 source and 3 drain strips, m 1 one of each" -body {
    list [dict map {k v} [::secgm::size::junction 4 5] {format %.4g $v}] \
        [dict map {k v} [::secgm::size::junction 4 1] {format %.4g $v}]
} -result {{as 0.928 ad 0.696 ps 6.864 pd 5.148} {as 1.16 ad 1.16 ps 8.58 pd 8.58}}
test junction-refuse "a width of 0, a count of 0 and a count of 2.5 are refused" -body {
    list [failure {::secgm::size::junction 0 56}] [failure {::secgm::size::junction 4 0}] [failure {::secgm::size::junction 4 2.5}]
} -match glob -result {{{SECGM SIZE USAGE} {junction: finger width*}} {{SECGM SIZE USAGE} {junction: finger count*}} {{SECGM SIZE USAGE} {junction: finger count*}}}
test junction-layout-rule "the diffusion length is layout/lib.tcl's rule sd_len" -body {
    set fh [open [file join $root layout lib.tcl]]
    set text [read $fh]
    close $fh
    regexp {sd_len\s+(\d+)} $text -> nm
    expr {$nm / 1000.0 == $::secgm::size::sd_len}
} -result 1

# Size a pair by hand on the cut-down tables
# Row of pfet_01v8_l1.tbl at VSB -0.2, VDS 0.4 and VGS 0.825 V: one 4 um finger carries
# id = 64.7698 nA with gm = 1.11828 uS, so gm/ID = 17.2655 S/A and ID/W = 16.1925 nA/um.
# 2 uA a side then takes 2e-6/64.7698e-9 = 30.9 fingers, 32 as a multiple of 4 (the
# sizer's step for the pair, so that each of its four layout segments is even).
test pair-by-hand "the density lookup and finger count reproduce a hand-sized pair" -body {
    set ctx [dict create dir $cut process tt temp 27]
    set idw [::secgm::size::density $ctx pfet_01v8 1 17.265454 0.4 -0.2]
    list [expr {[rel $idw 16.19245e-9] < 1e-4}] [::secgm::size::fingers 2e-6 $idw 4 4]
} -result {1 32}

# A design for the cut-down tables
# Lengths 1 and 2 um only, because the cut holds those, and tt only. VCMI comes from the
# committed replica on the cut.
proc cut_design {args} {
    set d [::secgm::design::load]
    dict set d ota1 l {pair 1 source 2 mirror 2 stage2 1}
    dict set d sndr_goal {tt 60}
    foreach {path value} $args {dict set d {*}$path $value}
    return $d
}
proc cut_vcmi {} {
    set o [dict create lut $::cut design [::secgm::design::load] corners [list $::tt]]
    dict map {name l} [::secgm::vcmi::level $o [::secgm::vcmi::devices [file join $::root cells sgm_vcmi.spice]]] {dict get $l vcmi}
}
proc cut_size {design idd_max} {
    set run [makeDirectory size-[clock microseconds]]
    set needs [dict create which ota1 qd_db 79.7 gain_db 38.7 ugf_min 2 gain_min 40 pm_min 60 idd_max $idd_max step 0.307 dv 0.6755]
    ::secgm::size::ota [dict create which ota1 root $::root lut $::cut run $run design $design corners [list $::tt] \
        lib $::lib bench [file join $::root benches ota1_ac.sp] needs $needs vcmi [cut_vcmi] spread [cut_spread]]
}

# A spread at tt for the cut-down tables: the test case's figures, moved to tt
proc cut_spread {} {
    set s [::secgm::mismatch::read [file join $::cases mismatch_good.csv] ota1 {tt ss_cold ss_hot ff_cold ff_hot}]
    dict map {figure r} $s {dict replace $r corner tt}
}

# Fail a target past reach, naming what binds
test size-past-reach "a 95 dB goal within 2.5 uA fails, naming the noise at tt as binding" -body {
    lassign [failure {cut_size [cut_design sndr_goal {tt 95}] 2.5e-6}] code message
    list $code [regexp {binding constraint is SNDR allowed by noise at tt: [0-9.]+ dB against min 95} $message]
} -result {{SECGM SIZE REACH} 1}
test size-headroom "a tail headroom of 0.9 V fails, naming the tail VDS at tt" -body {
    lassign [failure {cut_size [cut_design {ota1 headroom} 0.9] 8e-6}] code message
    list $code [regexp {binding constraint is tail VDS at tt: [0-9.]+ V against min 0.9} $message]
} -result {{SECGM SIZE REACH} 1}
test size-choices "OTA2's noise share over 1, or none, is refused before any run" -body {
    set d [::secgm::design::load]
    list [failure {::secgm::size::choices [dict set d ota2 noise_share 1.01] [list $::tt] ota2}] \
        [failure {::secgm::size::choices [dict unset d ota2 noise_share] [list $::tt] ota2}] \
        [catch {::secgm::size::choices [::secgm::design::load] [list $::tt] ota2}]
} -match glob -result {{{SECGM SIZE DESIGN} {ota2 noise_share 1.01 must be at most 1*}} {{SECGM SIZE DESIGN} {the design's ota2 gives no noise_share}} 0}

# Refer OTA2's noise to the input
# By hand: pi / (128 sqrt(3) x 0.454545454545) = 0.0311747, so 100 uV at OTA2's input is
# 3.11747 uV at the modulator's input.
test shaped-hand "OTA2's in-band noise is shaped by |1 - z^-1| / k1 over the band" -body {
    format %.5f [expr {[::secgm::size::shaped [::secgm::design::load] 1e-8] * 1e6}]
} -result 3.11747

# Size within reach on the cut-down tables
# The pair and mirror follow their densities, and every constraint holds at tt.
test size-within-reach "a 60 dB goal is met, with the pair and mirror at their densities" -body {
    set d [cut_design]
    set s [cut_size $d 8e-6]
    set devs [dict get $s devices]
    set it [expr {0.5e-6 * [dict get $devs XMT m] / [dict get $devs XMB m]}]
    set np [::secgm::size::fingers [expr {$it / 2}] [expr {[dict get $d ota1 pair_idw] * 1e-9}] 4 4]
    list [expr {[dict get $devs XMP1 m] == $np}] [expr {[dict get $devs XMP2 m] == $np}] \
        [expr {[dict get $s worst margin] >= 0}] [expr {[dict get $devs XMT m] % 4}]
} -result {1 1 1 0}

# The nulling resistor in the written cell
# cell_devices adds XRZ at the design's length between N1 and the capacitor's plate NZ, and
# write_cell gives it l alone (its model fixes w); the analysis reads the cell back.
test write-nulling "the written cell holds XRZ N1 NZ VSS at l 5.16 with no w, and reads back" -body {
    set p {bias 4 tail 28 pair 56 mirror 6 stage2 4 load 20 cc 16.4 rz 5.16}
    set devs [::secgm::size::cell_devices $p {pair 1 source 2 mirror 4 stage2 0.58}]
    set path [makeFile {} nulling.spice]
    ::secgm::size::write_cell $path $devs {test}
    set line [lsearch -inline -regexp [split [viewFile $path] \n] {^XRZ }]
    set back [::secgm::ota::devices $path]
    list $line [dict get $back XRZ l] [dict get $back XCC w]
} -result {{XRZ N1 NZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16} 5.16 16.4}
test choices-nulling "a nulling length under 0.66 um, or none, is refused before any run" -body {
    set d [::secgm::design::load]
    list [failure {::secgm::size::choices [dict set d ota1 nulling_l 0.5] [list $::tt] ota1}] \
        [failure {::secgm::size::choices [dict unset d ota1 nulling_l] [list $::tt] ota1}]
} -match glob -result {{{SECGM SIZE DESIGN} {ota1 nulling_l 0.5 must be at least 0.66*}} {{SECGM SIZE DESIGN} {the design's ota1 gives no nulling_l}}}

# Size the replica on the cut-down tables
# XMF's count is bisected in level_step fingers. With fwd_min just over what one count
# gives, the next count is taken; with fwd_min over what level_max gives, the search
# fails, naming the bound; a fwd_max under the bias found fails too.
proc cut_vcmi_size {args} {
    set d [::secgm::design::load]
    foreach {key value} $args {dict set d vcmi $key $value}
    ::secgm::vcmi::size [dict create lut $::cut design $d corners [list $::tt]]
}
test vcmi-size-least "the least XMF count that reaches fwd_min is found, and fwd_min just past it takes the next" -body {
    set a [cut_vcmi_size]
    set fb [dict get $a levels tt fwd]
    set b [cut_vcmi_size fwd_min [expr {$fb + 1e-5}]]
    set c [cut_vcmi_size fwd_min [expr {$fb - 1e-5}]]
    list [expr {[dict get $a devices XMF m] % 16}] [expr {$fb >= 0.12}] \
        [expr {[dict get $b devices XMF m] - [dict get $a devices XMF m]}] [expr {[dict get $c devices XMF m] <= [dict get $a devices XMF m]}]
} -result {0 1 16 1}
test vcmi-size-reach "a fwd_min past level_max's reach, or a fwd_max under the bias found, fails" -body {
    list [lindex [failure {cut_vcmi_size level_max 64}] 0] [lindex [failure {cut_vcmi_size fwd_max 0.1201 fwd_min 0.12}] 0]
} -result {{SECGM VCMI REACH} {SECGM VCMI REACH}}
test vcmi-choices "a fwd_min that is not below fwd_max, or under 0.1 V, is refused" -body {
    list [failure {cut_vcmi_size fwd_min 0.16 fwd_max 0.16}] [lindex [failure {cut_vcmi_size fwd_min 0.09}] 0]
} -match glob -result {{{SECGM VCMI DESIGN} {the design's vcmi fwd_min, 0.16 V, is not below its fwd_max, 0.16 V}} {SECGM VCMI DESIGN}}


# The mismatch margins in the report, by hand
# UGF 2.3 MHz at ss_hot less the layout share 1.06 is 2.16981; its sigma is 2 % of that,
# so (2.16981 - 2) / 0.0433962 = 3.913 sigmas. PM 66 deg at ff_hot less 3 deg is 63, 6
# sigmas of 0.5 deg over 60. The current 7.5 uA at ff_hot with 2 % is (8 - 7.5) / 0.15 =
# 3.333 sigmas, and 7.5 x 1.06 = 7.95 uA at 3 sigmas.
proc report_rows {ugf pm idd} {
    set out {}
    foreach {what corner value} [list "UGF into 1 pF" ss_hot $ugf "UGF into 1 pF" tt 2.6 "PM, lesser phase" ff_hot $pm \
            "PM, lesser phase" tt 70 current ff_hot $idd current tt 7.4] {
        lappend out [dict create constraint $what corner $corner value $value margin [expr {$what eq "current" ? 8 - $value : $value}]]
    }
    return $out
}
proc margins {rows} {
    set spread [dict create ugf {corner ss_hot nominal 2.1 sigma 0.042} pm {corner ff_hot nominal 65 sigma 0.5} idd {corner ff_hot nominal 8 sigma 0.16}]
    set binding [dict create]
    foreach r $rows {
        set what [dict get $r constraint]
        if {![dict exists $binding $what] || [dict get $r margin] < [dict get $binding $what margin]} {dict set binding $what $r}
    }
    set sized [dict create rows $rows spread $spread limits {ugf 2.25532 pm 64.5 idd 7.54717}]
    set lines [::secgm::size::mismatch_report $sized {sigmas 3 ugf_layout 1.06 pm_layout 3} {ugf_min 2 pm_min 60 idd_max 8e-6} $binding]
    set out {}
    foreach line $lines {
        if {[regexp {^\| (UGF into 1 pF|PM, lesser phase|current) \|} $line]} {
            set cells [lmap x [split [string trim $line |] |] {string trim $x}]
            lappend out [lindex $cells 8] [lindex $cells 9]
        }
        if {[regexp {so ([0-9.]+) uA at 3 sigmas} $line -> high]} {lappend out $high}
    }
    return $out
}
test report-margins-hand "each row's margin in sigmas at its sigma's corner, and the current at 3 sigmas" -body {
    margins [report_rows 2.3 66 7.5]
} -result {3.91 ss_hot 6.00 ff_hot 3.33 ff_hot 7.95}
test report-weakest-order "the weakest predicted corner is found in either order of the rows" -body {
    set rows [report_rows 2.3 66 7.5]
    list [lrange [margins $rows] 1 1] [lrange [margins [lreverse $rows]] 1 1] \
        [lrange [margins [report_rows 2.7 66 7.5]] 1 1]
} -result {ss_hot ss_hot tt}

cleanupTests
