# OTA benches on stand-in amplifiers

package require tcltest
source [file join [file dirname [info script]] lib designfile.tcl]
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib runbench.tcl]

set root $::runbench::root
set pi [expr {acos(-1)}]

# Stand-ins' numbers, as in tests/cases/amp_*.spice
# The expected figures are computed here from these poles (magnitude by formula, 0 dB
# point by bisection), not by the code under test.
set models {
    stable   {a 1000 poles {3e3 9e6 1e15} vos 0.01  rinp 1e9 rinn 2e9}
    unstable {a 1000 poles {3e3 5e5 1e6}  vos -0.01 rinp 2e9 rinn 1e9}
    dead     {a 0.5  poles {3e3 9e6 1e15} vos 0.01  rinp 1e9 rinn 2e9}
}

# Bench constants at tt
# The loads come from the design inputs, which the benches' includes follow
# (bench-inc-current); VCMI from the stand-in replica, and the stand-ins' tail sits at
# 0.85 V.
source [file join $root secgm design.tcl]
set design [::secgm::design::load]
set loads [dict create \
    ota1 [list cf [dict get $design cf1] cs [dict get $design cs1] cpin [dict get $design cpin]] \
    ota2 [list cf [dict get $design cf2] cs [dict get $design cs2] cpin [dict get $design cpin2]]]
set vcmi_tt 0.639; set vtail 0.85
set replica tests/cases/vcmi_standin.spice

# Compute gain and phase of k*A(s) at f
proc gain {m k f} {
    set g [expr {$k * [dict get $m a]}]
    foreach p [dict get $m poles] {set g [expr {$g / hypot(1.0, $f / $p)}]}
    return $g
}
proc phase {m f} {
    set ph 0.0
    foreach p [dict get $m poles] {set ph [expr {$ph - atan($f / $p) * 180.0 / $::pi}]}
    return $ph
}

# Find ugf_hz and pm_deg of k*A(s) by bisection on log f
proc expect {m k} {
    if {[gain $m $k 1.0] <= 1.0} {return {0.0 -180.0}}
    set lo 0.0; set hi 9.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[gain $m $k [expr {pow(10, $mid)}]] > 1.0} {set lo $mid} else {set hi $mid}
    }
    set f [expr {pow(10, $lo)}]
    return [list $f [expr {180.0 + [phase $m $f]}]]
}

# Compare within a relative or an absolute tolerance
proc near {got want rel abs} {
    expr {abs($got - $want) <= max($abs, $rel * abs($want))}
}

foreach {name m} $models {
  foreach ota {ota1 ota2} {
    set cases [list tests/cases/amp_$name.spice $replica]
    if {$ota eq "ota2"} {lappend cases tests/cases/amp_as_ota2.spice}
    # Run the open-loop bench
    test ${ota}_ac-$name "${ota}_ac prints the open-loop figures of the $name amplifier" -body {
        set r [::runbench::run benches/${ota}_ac.sp $cases [list benches/bode.tcl ac ${ota}_ac.txt]]
        lassign [expect $m 1.0] ugf pm
        set vinn [expr {$vcmi_tt + [dict get $m vos]}]
        set fp [expr {$vtail - $vcmi_tt}]
        set fn [expr {$vtail - $vinn}]
        set ip [expr {$vcmi_tt / [dict get $m rinp] * 1e9}]
        set in [expr {$vinn / [dict get $m rinn] * 1e9}]
        set bad {}
        foreach {fig want rel abs} [list \
                dc_gain_db [expr {20 * log10([dict get $m a])}] 0 0.05 \
                ugf_mhz [expr {$ugf / 1e6}] 0.01 1e-9 \
                pm_ol_deg $pm 0 0.5 \
                crossings [expr {$ugf > 0 ? 1 : 0}] 0 0 \
                vbs_fwd_v [expr {max($fp, $fn)}] 0 0.5e-3 \
                vbs_fwd_min_v [expr {min($fp, $fn)}] 0 0.5e-3 \
                iin_na [expr {max($ip, $in)}] 0.01 0 \
                idd_ua 1.2 0.01 0 \
                vout_v 0.6 0 1e-3] {
            if {![dict exists $r $fig]} {lappend bad "$fig missing"; continue}
            if {![near [dict get $r $fig] $want $rel $abs]} {
                lappend bad "$fig [dict get $r $fig] want $want"
            }
        }
        set bad
    } -result {}

    # Run the loop bench
    test ${ota}_int-$name "${ota}_int prints both phases' loop-gain figures of the $name amplifier" -body {
        set r [::runbench::run benches/${ota}_int.sp $cases \
                   [list benches/bode.tcl loop ${ota}_int_phi1.txt ${ota}_int_phi2.txt]]
        dict with loads $ota {}
        set b1 [expr {$cf / ($cf + $cpin)}]
        set b2 [expr {$cf / ($cf + $cs + $cpin)}]
        lassign [expect $m $b1] u1 pm1
        lassign [expect $m $b2] u2 pm2
        set bad {}
        foreach {fig want rel abs} [list \
                pm_phi1_deg $pm1 0 0.5 \
                pm_phi2_deg $pm2 0 0.5 \
                pm_deg [expr {min($pm1, $pm2)}] 0 0.5 \
                loop_ugf_phi1_mhz [expr {$u1 / 1e6}] 0.01 1e-9 \
                loop_ugf_phi2_mhz [expr {$u2 / 1e6}] 0.01 1e-9 \
                loop_ugf_mhz [expr {min($u1, $u2) / 1e6}] 0.01 1e-9 \
                crossings [expr {$u1 > 0 ? 1 : 0}] 0 0 \
                vout_v 0.6 0 1e-3] {
            if {![dict exists $r $fig]} {lappend bad "$fig missing"; continue}
            if {![near [dict get $r $fig] $want $rel $abs]} {
                lappend bad "$fig [dict get $r $fig] want $want"
            }
        }
        set bad
    } -result {}
  }
}

# Run both benches on an amplifier whose inputs reach nothing
# The servo can't hold OUT, so both benches must print a dead amplifier's figures.
test ota1_ac-disconnected "ota1_ac prints failing figures when the servo can't hold OUT" -body {
    set r [::runbench::run benches/ota1_ac.sp [list tests/cases/amp_disconnected.spice $replica] {benches/bode.tcl ac ota1_ac.txt}]
    list [dict get $r dc_gain_db] [dict get $r ugf_mhz] [dict get $r pm_ol_deg] [dict get $r crossings] \
        [expr {abs([dict get $r vout_v] - 0.6) > 0.01}]
} -result {-400.0000 0.000000 -180.0000 0 1}
test ota1_int-disconnected "ota1_int prints failing figures when the servo can't hold OUT" -body {
    set r [::runbench::run benches/ota1_int.sp [list tests/cases/amp_disconnected.spice $replica] \
               {benches/bode.tcl loop ota1_int_phi1.txt ota1_int_phi2.txt}]
    list [dict get $r pm_deg] [dict get $r pm_phi1_deg] [dict get $r pm_phi2_deg] [dict get $r loop_ugf_mhz]
} -result {-180.0000 -180.0000 -180.0000 0.000000}

# Check the stand-ins' classes
# The stable one must pass the OTA1 limits and the others fail them, so that a case
# can't drift into the other class.
test cases-classes "stable passes, unstable and dead fail the OTA1 limits" -body {
    set out {}
    foreach name {stable unstable dead} {
        set m [dict get $models $name]
        lassign [expect $m 1.0] ugf pm
        dict with loads ota1 {}
        lassign [expect $m [expr {$cf / ($cf + $cpin)}]] u1 pm1
        lappend out $name [expr {[gain $m 1.0 1.0] >= 100 && $ugf >= 2e6 && $pm1 >= 60}]
    }
    set out
} -result {stable 1 unstable 0 dead 0}

# Run the replica's benches on stand-ins
# The replica's stand-in holds VCMI at 0.639 V through 1 kOhm and SR at 0.78 V. With
# offsets of +10 mV and -20 mV and TAILs of 0.85 and 0.86 V, the four wells sit at
# 0.85 - 0.639 = 0.211, 0.85 - 0.649 = 0.201, 0.86 - 0.639 = 0.221 and 0.86 - 0.619 =
# 0.241 V, so the greatest is 0.241 V and the least 0.201 V, whichever OTA has which.
foreach order {ab ba} {
    test vcmi-wells-$order "vcmi prints the greatest and least of the four wells ($order)" -body {
        set r [::runbench::run benches/vcmi.sp [list $replica tests/cases/vcmi_otas_$order.spice] ""]
        list [format %.4f [dict get $r vbs_fwd_max_v]] [format %.4f [dict get $r vbs_fwd_min_v]] \
            [format %.4f [dict get $r vbs_fwd_rep_v]] [format %.4f [dict get $r vcmi_v]] [format %.3f [dict get $r idd_ua]]
    } -result {0.2410 0.2010 0.1410 0.6390 1.000}
}

# Hold the load bench's figures against hand values on the stand-ins
# VCMI's only resistance is the stand-in's 1 kOhm, so zout is 1 kOhm at both frequencies
# (the OTAs' inputs add 1 and 2 GOhm). Its noise into Cs1 and Cs2, 0.75 pF, is
# sqrt(kT/C) = 74.3 uV at 27 C, less the 1.3 % of the band above 10 GHz (the pole is at
# 212 MHz), and the in-band part sqrt(2/128) of that. During the 10 ns edges the
# capacitors draw 0.5 pF x 0.675 V + 0.25 pF x 0.3 V over 10 ns, 41.25 uA, so VCMI dips
# 41.25 mV and recovers in nanoseconds.
test vcmi-load-hand "vcmi_load's impedance, noise and dip follow the stand-in's 1 kOhm" -body {
    set r [::runbench::run benches/vcmi_load.sp [list $replica tests/cases/vcmi_otas_ab.spice] ""]
    set bad {}
    foreach {fig want rel abs} {
        zout_1k_kohm 1.0 0.01 0 zout_256k_kohm 1.0 0.01 0 vn_white_uv 73.8 0.02 0
        vn_inband_uv 9.22 0.02 0 dip_mv 41.25 0.02 0 settle_uv 0 0 1
    } {
        if {![dict exists $r $fig]} {lappend bad "$fig missing"; continue}
        if {![near [dict get $r $fig] $want $rel $abs]} {lappend bad "$fig [dict get $r $fig] want $want"}
    }
    set bad
} -result {}

# Keep the bench includes in step with the design inputs
test bench-inc-current "the committed includes equal those design/bench_inc.tcl writes from design/dsm.tcl" -body {
    set dir [makeDirectory bench-inc]
    exec tclsh [file join $root design bench_inc.tcl] -out $dir
    lmap f {ota1_loads.inc ota2_loads.inc} {
        expr {[viewFile [file join $dir $f]] eq [viewFile [file join $root benches $f]]}
    }
} -result {1 1}
test bench-inc-no-load "a design without the second integrator's loads writes nothing" -body {
    set dir [makeDirectory bench-inc-bad]
    set text [::designfile::text]
    regsub -line {^dict set design cpout2 .*$} $text {} text
    set design [makeFile $text design-no-load.tcl]
    list [catch {exec tclsh [file join $root design bench_inc.tcl] -out $dir -design $design 2>@1} out] \
        [lindex [split $out \n] 0] [glob -nocomplain -directory $dir *]
} -match glob -result {1 {bench_inc: *design-no-load.tcl gives no cpout2} {}}

# Remove the bench runs
foreach dir [glob -nocomplain -directory [temporaryDirectory] -type d run-*] {
    file delete -force $dir
}
cleanupTests
