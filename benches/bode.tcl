# bode.tcl: gain and phase measures of a frequency response (design review R9)
#
# Reads what ngspice's `wrdata FILE vector` writes for one complex AC vector: one line per
# frequency, "f re im", frequencies rising. From it:
#   - magnitude in dB and the phase in degrees, unwrapped from the first point on (each step
#     taken as the one within +-180 deg), so a phase past -180 keeps going down and never
#     reads as +160;
#   - every 0 dB crossing, found between neighbouring points and placed by linear
#     interpolation of the dB gain in log frequency (the phase is interpolated alike);
#   - the margin at a crossing is 180 + phase; pm is the least margin over all crossings,
#     ugf the frequency of the last crossing; the crossing count is reported;
#   - a response that never reaches 0 dB gives ugf 0 and pm -180 (a failing number, never
#     a missing one); a response below 1e-20 (exactly zero: an input wired to nothing)
#     reads as -400 dB;
#   - a response whose gain is at or above 0 dB at the last point is undecided (the sweep
#     ends before the last crossing) and is an error;
#   - a response that is nearly real negative (phase within 30 deg of 180) with |T| > 1 at
#     the first point is positive feedback at DC: pm -180 whatever its crossings say. (The
#     project's OTA loops and open-loop gains are positive at DC; a loop meant to start at
#     -180 deg, such as a double integrator, is not for this rule.)
# Every input fault (missing file, a line that is not three numbers, fewer than two points,
# frequencies not rising) is an error with errorcode {SECGM BODE ...}.
# A bench that found its amplifier dead before any AC run (its DC servo could not hold the
# output) writes FILE.fail, holding the reason, in place of FILE: measure_file then gives the
# figures of a response that never reaches 0 dB (dc_gain_db -400, ugf 0, pm -180, 0
# crossings) and prints the reason on stderr. Neither file is an error.
#
# Command line (a bench's post script; files are read from $SIGNOFF_DIR when it is set):
#   tclsh benches/bode.tcl ac FILE
#       open-loop response OUT/IN: dc_gain_db (first point), ugf_mhz, pm_ol_deg, crossings
#   tclsh benches/bode.tcl loop FILE_PHI1 FILE_PHI2
#       probe loop gains of both phase configurations (design review R2): pm_phi1_deg,
#       pm_phi2_deg, pm_deg (the lesser), loop_ugf_phi1_mhz, loop_ugf_phi2_mhz,
#       loop_ugf_mhz (the lesser), crossings_phi1, crossings_phi2, crossings (the greater)

namespace eval ::bode {
    namespace export read_file measure measure_file
}
package provide bode 1.0

# read_file PATH -> list of {f re im}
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

# measure PTS -> dict: dc_gain_db ugf_hz pm_deg crossings
proc ::bode::measure {pts} {
    set pi [expr {acos(-1)}]
    set db {}
    set ph {}
    set lf {}
    set last {}
    foreach p $pts {
        lassign $p f re im
        set mag [expr {hypot($re, $im)}]
        # an exactly zero response (an input that reaches nothing) reads as -400 dB
        set db_i [expr {$mag > 1e-20 ? 20.0 * log10($mag) : -400.0}]
        set deg [expr {$mag > 0 ? atan2($im, $re) * 180.0 / $pi : 0.0}]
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
    if {[lindex $db end] >= 0} {
        return -code error -errorcode {SECGM BODE UNDECIDED} \
            "bode: gain is [format %.2f [lindex $db end]] dB at the sweep's last point; the last 0 dB crossing lies beyond it"
    }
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
    if {$crossings == 0} {
        set pm -180.0
        set ugf 0.0
    }
    lassign [lindex $pts 0] f0 re0 im0
    if {abs(atan2($im0, $re0)) > 150.0 * $pi / 180.0 && [lindex $db 0] > 0} {
        set pm -180.0
    }
    return [dict create dc_gain_db [lindex $db 0] ugf_hz $ugf pm_deg $pm crossings $crossings]
}

# measure_file PATH -> dict as measure; PATH.fail in place of PATH is a dead amplifier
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

proc ::bode::path {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bode::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
