# OTA1 sizing
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {size design} {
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
# By hand for a 4 um finger and the layout's 0.29 um diffusion: a half diffusion is
# 4 x 0.145 = 0.58 um2 and 4 + 0.29 = 4.29 um of perimeter, which is what Magic extracted
# for each finger of the first cut; the source side is one and a half of these, as the
# first cut's INP device extracted 10.44 um2 of TAIL diffusion over 12 fingers (0.87 each).
test junction-hand "a 4 um pair finger gets as 0.87, ad 0.58, ps 6.435 and pd 4.29" -body {
    dict map {k v} [::secgm::size::junction 4] {format %.4g $v}
} -result {as 0.87 ad 0.58 ps 6.435 pd 4.29}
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
# Lengths 1 and 2 um only, because the cut holds those, and tt only.
proc cut_design {args} {
    set d [::secgm::design::load]
    dict set d ota1 l {pair 1 source 2 mirror 2 stage2 1}
    dict set d ota1 fwd_bias {tt 0.2}
    dict set d sndr_goal {tt 60}
    foreach {path value} $args {dict set d {*}$path $value}
    return $d
}
proc cut_size {design idd_max} {
    set run [makeDirectory size-[clock microseconds]]
    set needs [dict create qd_db 79.7 gain_db 38.7 ugf_min 2 gain_min 40 pm_min 60 idd_max $idd_max]
    ::secgm::size::ota1 [dict create root $::root lut $::cut run $run design $design corners [list $::tt] \
        lib $::lib bench [file join $::root benches ota1_ac.sp] needs $needs]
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
test size-choices "a forward bias outside 0.1 to 0.3 V is refused before any run" -body {
    failure {cut_size [cut_design {ota1 fwd_bias} {tt 0.35}] 8e-6}
} -match glob -result {{SECGM SIZE DESIGN} {ota1 fwd_bias at tt 0.35 must be at most 0.3*}}

# Size within reach on the cut-down tables
# The pair and mirror follow their densities, and every constraint holds at tt.
test size-within-reach "a 60 dB goal is met, with the pair and mirror at their densities" -body {
    set d [cut_design]
    set s [cut_size $d 8e-6]
    set devs [dict get $s devices]
    set it [expr {0.5e-6 * [dict get $devs XMT m] / [dict get $devs XMB m]}]
    set np [::secgm::size::fingers [expr {$it / 2}] [expr {[dict get $d ota1 pair_idw] * 1e-9}] 4 2]
    list [expr {[dict get $devs XMP1 m] == $np}] [expr {[dict get $devs XMP2 m] == $np}] \
        [expr {[dict get $s worst margin] >= 0}] [expr {[dict get $devs XMT m] % 4}]
} -result {1 1 1 0}

cleanupTests
