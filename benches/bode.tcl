# Bode measures: gain, UGF and phase margin

namespace eval ::bode {
    namespace export read_file measure measure_file
}
package provide bode 1.0

# Read ngspice wrdata output of one complex vector: "f re im" a line
proc ::bode::read_file {path} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM BODE MISSING} "bode: no readable file '$path'"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set pts {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            return -code error -errorcode {SECGM BODE PARSE} \
                "bode: $path line $n: expected 'f re im', got '[string trim $line]'"
        }
        foreach w $words {
            if {![string is double -strict $w] || [string match -nocase *nan* $w] \
                    || [string match -nocase *inf* $w]} {
                return -code error -errorcode {SECGM BODE PARSE} \
                    "bode: $path line $n: '$w' is not a number"
            }
        }
        lappend pts $words
    }
    if {[llength $pts] < 2} {
        return -code error -errorcode {SECGM BODE SHORT} \
            "bode: $path holds [llength $pts] points; at least 2 are needed"
    }
    set prev -1
    foreach p $pts {
        set f [lindex $p 0]
        if {$f <= 0 || $f <= $prev} {
            return -code error -errorcode {SECGM BODE ORDER} \
                "bode: $path: frequencies must be positive and rising (got $f after $prev)"
        }
        set prev $f
    }
    return $pts
}

# Measure dc_gain_db, ugf_hz, pm_deg and crossings of a response
proc ::bode::measure {pts} {
    set pi [expr {acos(-1)}]
    set db {}
    set ph {}
    set lf {}
    set last {}
    foreach p $pts {
        lassign $p f re im
        set mag [expr {hypot($re, $im)}]

        # Read an exactly zero response (an input wired to nothing) as -400 dB
        set db_i [expr {$mag > 1e-20 ? 20.0 * log10($mag) : -400.0}]
        set deg [expr {$mag > 0 ? atan2($im, $re) * 180.0 / $pi : 0.0}]

        # Unwrap the phase, each step taken within +-180 deg
        # A phase past -180 deg then keeps going down and never reads as +160 deg.
        if {$last ne ""} {
            set step [expr {$deg - $last}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set deg [expr {$last + $step}]
        }
        set last $deg
        lappend db $db_i
        lappend ph $deg
        lappend lf [expr {log10($f)}]
    }
    set n [llength $db]

    # Refuse a sweep that ends before the last crossing
    if {[lindex $db end] >= 0} {
        return -code error -errorcode {SECGM BODE UNDECIDED} \
            "bode: gain is [format %.2f [lindex $db end]] dB at the sweep's last point; the last 0 dB crossing lies beyond it"
    }

    # Find every 0 dB crossing, interpolated in log f
    # ugf is the last crossing and pm the least margin (180 + phase) over all of them.
    set crossings 0
    set pm ""
    set ugf 0.0
    for {set i 1} {$i < $n} {incr i} {
        set g0 [lindex $db [expr {$i - 1}]]
        set g1 [lindex $db $i]
        if {($g0 >= 0) == ($g1 >= 0)} continue
        incr crossings
        set t [expr {$g0 / ($g0 - $g1)}]
        set l0 [lindex $lf [expr {$i - 1}]]
        set l1 [lindex $lf $i]
        set p0 [lindex $ph [expr {$i - 1}]]
        set p1 [lindex $ph $i]
        set ugf [expr {pow(10.0, $l0 + $t * ($l1 - $l0))}]
        set margin [expr {180.0 + $p0 + $t * ($p1 - $p0)}]
        if {$pm eq "" || $margin < $pm} {set pm $margin}
    }

    # Give a curve that never crosses a failing number, not a missing one
    if {$crossings == 0} {
        set pm -180.0
        set ugf 0.0
    }

    # Fail positive feedback at DC
    # A response within 30 deg of 180 deg above 0 dB at the first point is positive
    # feedback, whatever its crossings say. Loops meant to start at -180 deg, such as a
    # double integrator, must not use this measure.
    lassign [lindex $pts 0] f0 re0 im0
    if {abs(atan2($im0, $re0)) > 150.0 * $pi / 180.0 && [lindex $db 0] > 0} {
        set pm -180.0
    }
    return [dict create dc_gain_db [lindex $db 0] ugf_hz $ugf pm_deg $pm crossings $crossings]
}

# Measure a response file, or a bench's .fail marker
# A bench whose DC servo could not hold its output writes PATH.fail with the reason in
# place of PATH. That amplifier is dead, so it gets the figures of a curve that never
# reaches 0 dB.
proc ::bode::measure_file {path} {
    if {![file exists $path] && [file readable $path.fail]} {
        set fh [open $path.fail]
        set why [string trim [read $fh]]
        close $fh
        if {$why eq ""} {
            return -code error -errorcode {SECGM BODE PARSE} "bode: $path.fail gives no reason"
        }
        puts stderr "bode: [file tail $path]: $why"
        return [dict create dc_gain_db -400.0 ugf_hz 0.0 pm_deg -180.0 crossings 0]
    }
    return [measure [read_file $path]]
}

# Find a bench's file in its signoff run folder
proc ::bode::path {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

# Print the figures of an open-loop response or of both phases' loop gains
proc ::bode::main {argv} {
    set mode [lindex $argv 0]
    switch -- $mode {
        ac {
            if {[llength $argv] != 2} {error "usage: bode.tcl ac FILE"}
            set m [measure_file [path [lindex $argv 1]]]
            puts [format "dc_gain_db = %.4f" [dict get $m dc_gain_db]]
            puts [format "ugf_mhz = %.6f" [expr {[dict get $m ugf_hz] / 1e6}]]
            puts [format "pm_ol_deg = %.4f" [dict get $m pm_deg]]
            puts "crossings = [dict get $m crossings]"
        }
        loop {
            if {[llength $argv] != 3} {error "usage: bode.tcl loop FILE_PHI1 FILE_PHI2"}
            set m1 [measure_file [path [lindex $argv 1]]]
            set m2 [measure_file [path [lindex $argv 2]]]
            set pm1 [dict get $m1 pm_deg]
            set pm2 [dict get $m2 pm_deg]
            set u1 [expr {[dict get $m1 ugf_hz] / 1e6}]
            set u2 [expr {[dict get $m2 ugf_hz] / 1e6}]
            set c1 [dict get $m1 crossings]
            set c2 [dict get $m2 crossings]

            # Print each phase, then the lesser margin and UGF
            puts [format "pm_phi1_deg = %.4f" $pm1]
            puts [format "pm_phi2_deg = %.4f" $pm2]
            puts [format "pm_deg = %.4f" [expr {min($pm1, $pm2)}]]
            puts [format "loop_ugf_phi1_mhz = %.6f" $u1]
            puts [format "loop_ugf_phi2_mhz = %.6f" $u2]
            puts [format "loop_ugf_mhz = %.6f" [expr {min($u1, $u2)}]]
            puts "crossings_phi1 = $c1"
            puts "crossings_phi2 = $c2"
            puts "crossings = [expr {max($c1, $c2)}]"
        }
        default {
            error "usage: bode.tcl ac FILE | bode.tcl loop FILE_PHI1 FILE_PHI2"
        }
    }
}

# Run as a bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bode::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
