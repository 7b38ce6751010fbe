# OTA1 noise against current and full scale
# It scales cells/sgm_ota1.spice, with the design's VCMI per corner and SNDR goal.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {check spice char lut design loop spectrum eqn ota} {
    source [file join $root secgm $module.tcl]
}

proc fail {message} {
    puts stderr "ota1_tradeoff: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

# Read the options
set lut [file join $root build lut]
set run [file join $root build tradeoff]
if {[llength $argv] % 2} {fail "option '[lindex $argv end]' has no value"}
foreach {k v} $argv {
    switch -- $k {
        -lut {set lut $v}
        -run {set run $v}
        default {fail "unknown option '$k' (options: -lut FOLDER, -run FOLDER)"}
    }
}
if {![file isdirectory [file join $lut sky130A]]} {fail "-lut $lut holds no sky130A tables; run make char first"}
if {[catch {
    set design [::secgm::design::load]
    set cell [file join $root cells sgm_ota1.spice]
    set devs [::secgm::ota::devices $cell]
    set lib [::secgm::char::modelfile sky130A]
    set corners [::secgm::spice::corners [file join $root signoff dsm.limits.toml]]
} message]} {
    fail $message
}
file mkdir $run

# Find the cell's current
# IBIAS, the tail and the second stage share one pfet size, so their currents go as their
# fingers.
foreach name {XMT XMP3} {
    foreach key {w l device} {
        if {[dict get $devs $name $key] ne [dict get $devs XMB $key]} {
            fail "$name differs from XMB in $key, so the currents do not go as the fingers"
        }
    }
}
set fingers [expr {[dict get $devs XMB m] + [dict get $devs XMT m] + [dict get $devs XMP3 m]}]
set i0 [expr {[dict get $design ibias] * $fingers / [dict get $devs XMB m]}]

# Run the ideal loop once for its SNDR and x1's peak
set n 16384
set settle 1024
set osr [dict get $design osr]
set bin [::secgm::spectrum::tone $n $osr]
set u [::secgm::loop::sine [dict get $design amp_dbfs] $bin $n $settle]
set coefficients [dict replace [dict get $design loop] g [dict get $design g_drawn]]
set loop [::secgm::loop::run $coefficients $u]
set qd_db [dict get [::secgm::spectrum::sndr [lrange [dict get $loop v] $settle end] $osr $bin] sndr_db]
set x1_peak [dict get [::secgm::loop::swings $loop $settle] x1_peak_fs]
puts stderr "ota1_tradeoff: ideal loop [format %.1f $qd_db] dB, x1 peak [format %.3f $x1_peak] FS"

# Write a cell scaled by S
# Every transistor's finger count and the Miller capacitor's area grow with the current,
# so each device keeps its current density, gm/ID and the OTA its GBW. Fingers may be
# fractions here, which ngspice takes as a width multiplier.
# MIRROR_L, when given, is the mirror's gate length in place of the drawn one.
proc scaled {devs s path {mirror_l {}}} {
    set out [dict create]
    set lines [list "* sgm_ota1 scaled by [format %g $s] for design/ota1_tradeoff.tcl" \
        ".subckt sgm_ota1 INP INN OUT IBIAS VDD VSS"]
    dict for {name d} $devs {
        set nodes [dict get $::secgm::ota::topology $name nodes]
        if {$name in {XMN1 XMN2} && $mirror_l ne ""} {dict set d l $mirror_l}
        if {[dict get $d type] eq "r"} {
            # The nulling resistor keeps its length; the sweep scales the currents only
            lappend lines "$name [join $nodes] [dict get $d model] l=[format %.6g [dict get $d l]]"
        } elseif {[dict get $d type] eq "c"} {
            dict set d w [expr {[dict get $d w] * sqrt($s)}]
            dict set d l [expr {[dict get $d l] * sqrt($s)}]
            lappend lines "$name [join $nodes] [dict get $d model] w=[format %.6g [dict get $d w]] l=[format %.6g [dict get $d l]] m=[dict get $d m]"
        } else {
            dict set d m [expr {[dict get $d m] * $s}]
            lappend lines "$name [join $nodes] [dict get $d model] w=[format %g [dict get $d w]] l=[format %g [dict get $d l]] m=[format %.6g [dict get $d m]]"
        }
        dict set out $name $d
    }
    lappend lines .ends
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $out
}

# Give the noise terms at one full scale
# A larger full scale takes a smaller k1 to keep x1 inside the output range, so Cf1 grows
# and phi2's feedback factor, noise bandwidth and room change with it.
proc terms {result design fullscale x1_peak qd_db} {
    set k1 [expr {min([dict get $design k1], [dict get $design out_range] / ($x1_peak * $fullscale))}]
    set loads [dict get $result ctx loads]
    dict set loads cf1 [expr {[dict get $design cs1] / $k1}]
    set fig [::secgm::ota::figures [dict get $result model] $loads]
    set t [::secgm::eqn::inband_noise -temp [dict get $result corner temp] -cs [dict get $design cs1] \
        -osr [dict get $design osr] -sw [dict get $result noise sw] -beta_gbw [dict get $fig phi2 ugf] \
        -flicker [dict get $result noise flicker]]
    set room [::secgm::eqn::noise_room -fullscale $fullscale -amp_dbfs [dict get $design amp_dbfs] \
        -sndr [dict get $design sndr_goal [dict get $result corner name]] -margin 0 -qd_db $qd_db]
    set sndr [expr {10 * log10([dict get $room signal] / ([dict get $t total] + [dict get $room qd]))}]
    set binds [lindex [lsort -real -decreasing -stride 2 -index 1 [list flicker [dict get $t flicker] \
        white [dict get $t white] kT/C [dict get $t ktc]]] 0]
    return [dict merge $t [dict create k1 $k1 loop_ugf [dict get $fig phi2 ugf] room [dict get $room room] \
        sndr $sndr binds $binds]]
}

# Analyse every current at every corner
set band [list 1.0 [expr {[dict get $design fs] / (2.0 * $osr)}]]
set loads [dict create]
foreach key {cload cs1 cf1 cpin cpout cl_phi1} {dict set loads $key [dict get $design $key]}
set rows {}
set drawn [dict get $devs XMN1 l]
foreach {current mirror_l} [list 2e-6 $drawn 4e-6 $drawn 5.5e-6 $drawn 6e-6 $drawn 8e-6 $drawn 5.5e-6 2 5.5e-6 4 8e-6 4] {
    set s [expr {$current / $i0}]
    set tag [format %g [expr {$current * 1e6}]]
    if {$mirror_l != $drawn} {append tag -l[format %g $mirror_l]}
    set path [file join $run sgm_ota1_$tag.spice]
    set sd [scaled $devs $s $path $mirror_l]
    set ctx [dict create dir $lut vcm [dict get $design vcm] ibias [expr {[dict get $design ibias] * $s}] loads $loads]
    foreach fullscale {0.3 0.45} {
        set worst {}
        set at_tt {}
        foreach corner $corners {
            set name [dict get $corner name]
            if {![info exists results($tag,$name)]} {
                dict set ctx vcmi [dict get $design vcmi $name]
                if {[catch {::secgm::ota::corner $ctx $sd $corner $lib [file join $root benches ota1_ac.sp] \
                        $path [file join $run $tag-$name] $band} r]} {
                    fail "$tag uA at $name: $r"
                }
                set results($tag,$name) $r
                puts stderr "ota1_tradeoff: $tag uA at $name analysed"
            }
            set t [terms $results($tag,$name) $design $fullscale $x1_peak $qd_db]
            dict set t corner $name
            if {$name eq "tt"} {set at_tt $t}
            if {$worst eq "" || [dict get $t sndr] < [dict get $worst sndr]} {set worst $t}
        }
        foreach t [list $at_tt $worst] {
            lappend rows [list [format %g [expr {$current * 1e6}]] $mirror_l $fullscale $t]
        }
    }
}

# Print the table
proc uv {v2} {format %.1f [expr {sqrt($v2) * 1e6}]}
puts "| OTA1 current (uA) | mirror L (um) | full scale (V) | corner | k1 | flicker (uV) | white folded (uV) | kT/C (uV) | total (uV) | room (uV) | SNDR allowed (dB) | largest term |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row current mirror_l fullscale t
    set mark [expr {abs($current * 1e-6 - $i0) < 0.01 * $i0 && $mirror_l == $drawn && $fullscale == [dict get $design fullscale] ? " (the cell)" : ""}]
    puts "| $current$mark | [format %g $mirror_l] | $fullscale | [dict get $t corner] | [format %.3f [dict get $t k1]] | [uv [dict get $t flicker]] | [uv [dict get $t white]] | [uv [dict get $t ktc]] | [uv [dict get $t total]] | [uv [dict get $t room]] | [format %.1f [dict get $t sndr]] | [dict get $t binds] |"
}
puts ""
puts "ideal loop SNDR at [dict get $design amp_dbfs] dBFS = [format %.2f $qd_db] dB"
puts "x1 peak = [format %.3f $x1_peak] FS"
puts "the cell's current = [format %.3g [expr {$i0 * 1e6}]] uA"
