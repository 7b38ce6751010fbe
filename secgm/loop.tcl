# secgm behavioural CIFF loop

namespace eval ::secgm::loop {
    namespace export sine run swings gains point
    variable keys {a1 a2 b1 b2 b3 c1 c2 g}
}
package provide secgm::loop 0.1
foreach module {check spectrum} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Make a sine input in full-scale units
# SETTLE + N samples, AMP_DBFS relative to a full-scale amplitude of 1, BIN cycles in N
# samples, starting at phase 0.
proc ::secgm::loop::sine {amp_dbfs bin n settle} {
    set amp_dbfs [::secgm::check::number amplitude $amp_dbfs]
    set bin [::secgm::check::number bin $bin]
    if {![regexp {^[0-9]+$} $n] || $n < 1 || ![regexp {^[0-9]+$} $settle]} {
        return -code error -errorcode {SECGM LOOP USAGE} "n '$n' and settle '$settle' must be counts"
    }
    set n [scan $n %lld]
    set settle [scan $settle %lld]
    set amp [expr {10 ** ($amp_dbfs / 20.0)}]
    set w [expr {2 * acos(-1) * $bin / $n}]
    set u {}
    for {set i 0} {$i < $settle + $n} {incr i} {
        lappend u [expr {$amp * sin($w * $i)}]
    }
    return $u
}

# Run the loop on an input list
# Delaying integrators on the phase table: v[n] is decided from y[n] and acts in the same
# cycle. With -delay 1 the DAC takes v[n-1] instead, the extra cycle of loop delay that
# design review R6 warns against; it is kept only to show that cost. States start at 0.
# -leak1 and -leak2 give each integrator's pole and scale, x[n+1] = pole x[n] + scale
# (inputs), as an OTA of finite gain makes them. The default {1 1} is the ideal integrator.
# Returns a dict of v, x1, x2 and y, one value per input sample.
proc ::secgm::loop::run {coefficients u args} {
    variable keys
    set delay 0
    set leak1 {1 1}
    set leak2 {1 1}
    foreach {k value} $args {
        switch -- $k {
            -delay {set delay $value}
            -leak1 {set leak1 $value}
            -leak2 {set leak2 $value}
            default {return -code error -errorcode {SECGM LOOP USAGE} "unknown option '$k'"}
        }
    }
    if {$delay ni {0 1}} {
        return -code error -errorcode {SECGM LOOP USAGE} "-delay is 0 or 1, not '$delay'"
    }
    lassign [leak -leak1 $leak1] p1 e1
    lassign [leak -leak2 $leak2] p2 e2
    foreach k $keys {
        if {![dict exists $coefficients $k]} {
            return -code error -errorcode {SECGM LOOP COEFFICIENT} "no coefficient $k"
        }
        if {[catch {::secgm::check::number "coefficient $k" [dict get $coefficients $k]} value]} {
            return -code error -errorcode {SECGM LOOP COEFFICIENT} $value
        }
        set $k $value
    }

    # Fold each integrator's scale into its input coefficients
    # With the default scale 1 every product and sum is the one the ideal loop forms, so
    # the ideal loop's results do not move by a bit.
    set b1 [expr {$e1 * $b1}]
    set c1 [expr {$e1 * $c1}]
    set g [expr {$e1 * $g}]
    set c2 [expr {$e2 * $c2}]
    set b2 [expr {$e2 * $b2}]

    # Step the two integrators
    # With -delay 1 the DAC holds +1 before the first decision. Tcl raises an error where a
    # state would become NaN, which only a loop that has blown up reaches.
    set x1 0.0
    set x2 0.0
    set last 1
    set vs {}
    set x1s {}
    set x2s {}
    set ys {}
    set i 0
    set code [catch {
        foreach un $u {
            set y [expr {$a1 * $x1 + $a2 * $x2 + $b3 * $un}]
            set v [expr {$y >= 0 ? 1 : -1}]
            set dac [expr {$delay ? $last : $v}]
            lappend vs $v
            lappend x1s $x1
            lappend x2s $x2
            lappend ys $y
            set next [expr {$p1 * $x1 + $b1 * $un - $c1 * $dac - $g * $x2}]
            set x2 [expr {$p2 * $x2 + $c2 * $x1 + $b2 * $un}]
            set x1 $next
            set last $v
            incr i
        }
    }]
    if {$code} {
        return -code error -errorcode {SECGM LOOP UNSTABLE} "the states overflow at sample $i: the loop is unstable"
    }
    return [dict create v $vs x1 $x1s x2 $x2s y $ys]
}

# Read an integrator's pole and scale
# The pole must lie above 0 and at most 1, because above 1 the integrator grows on its own.
proc ::secgm::loop::leak {name value} {
    if {[catch {llength $value} count] || $count != 2} {
        return -code error -errorcode {SECGM LOOP USAGE} "$name '$value' is not a pole and a scale"
    }
    lassign $value pole scale
    if {[catch {
        list [::secgm::check::number "$name pole" $pole -above 0 -max 1] \
            [::secgm::check::number "$name scale" $scale -above 0]
    } out]} {
        return -code error -errorcode {SECGM LOOP USAGE} $out
    }
    return $out
}

# Peak and rms of the states in full-scale units
# Peaks are taken over the whole run, start-up included; rms over the N samples after
# SETTLE, the part the spectrum sees. A state that is no longer finite is an error.
proc ::secgm::loop::swings {result settle} {
    set out [dict create]
    foreach name {x1 x2} {
        set values [dict get $result $name]
        if {[llength $values] <= $settle} {
            return -code error -errorcode {SECGM LOOP USAGE} "settle $settle leaves no samples of [llength $values]"
        }
        set peak 0.0
        foreach x $values {
            if {abs($x) > $peak} {set peak [expr {abs(double($x))}]}
        }
        set sum 0.0
        foreach x [lrange $values $settle end] {
            set sum [expr {$sum + $x * $x}]
        }
        if {$peak == Inf || $sum == Inf} {
            return -code error -errorcode {SECGM LOOP UNSTABLE} "state $name overflows: the loop is unstable"
        }
        dict set out ${name}_peak_fs $peak
        dict set out ${name}_rms_fs [expr {sqrt($sum / ([llength $values] - $settle))}]
    }
    return $out
}

# Largest integrator gains that keep the peaks inside the output range
# Integrator 1 swings k1 x1 FS about VCM and integrator 2 swings k1 k2 x2 FS, so
# k1 <= RANGE / (x1 FS) and k2 <= RANGE / (k1 x2 FS), for the chosen K1 or else the
# largest.
proc ::secgm::loop::gains {x1_peak_fs x2_peak_fs fullscale range {k1 {}}} {
    set inputs [list x1_peak_fs $x1_peak_fs x2_peak_fs $x2_peak_fs fullscale $fullscale out_range $range]
    if {$k1 ne ""} {lappend inputs k1 $k1}
    foreach {name x} $inputs {
        if {![string is double -strict $x] || $x <= 0} {
            return -code error -errorcode {SECGM LOOP USAGE} "$name must be a positive number, not '$x'"
        }
    }
    set k1_max [expr {$range / ($x1_peak_fs * $fullscale)}]
    if {$k1 eq ""} {set k1 $k1_max}
    return [dict create k1_max $k1_max k2_max [expr {$range / ($k1 * $x2_peak_fs * $fullscale)}]]
}

# Run the loop on a sine and measure it
# AMP is in dBFS, BIN the tone's cycles in N samples after SETTLE. Returns the figures
# (spectrum::sndr's and the swings, with loop_s and fft_s, the seconds each part took) and
# the whole bitstream.
proc ::secgm::loop::point {coefficients amp bin n settle osr delay} {
    set t0 [clock milliseconds]
    set u [sine $amp $bin $n $settle]
    set result [run $coefficients $u -delay $delay]
    set t1 [clock milliseconds]
    set bits [lrange [dict get $result v] $settle end]
    set figures [::secgm::spectrum::sndr $bits $osr $bin]
    set t2 [clock milliseconds]
    set figures [dict merge $figures [swings $result $settle]]
    dict set figures loop_s [expr {($t1 - $t0) / 1000.0}]
    dict set figures fft_s [expr {($t2 - $t1) / 1000.0}]
    return [list $figures [dict get $result v]]
}
