# secgm value checks

namespace eval ::secgm::check {
    namespace export number count numbers
}
package provide secgm::check 0.1

# Check a value against its bounds
# BOUNDS are -min X and -max X (inclusive) and -above X and -below X (exclusive), each
# optionally followed by -why TEXT, the reason that the message gives for that bound.
proc ::secgm::check::bounds {name text x bounds} {
    set rules {}
    foreach {k value} $bounds {
        switch -- $k {
            -min - -max - -above - -below {lappend rules [list $k $value ""]}
            -why {
                if {![llength $rules]} {
                    return -code error -errorcode {SECGM CHECK USAGE} "-why must follow a bound"
                }
                lset rules end 2 ": $value"
            }
            default {return -code error -errorcode {SECGM CHECK USAGE} "unknown bound '$k'"}
        }
    }
    foreach rule $rules {
        lassign $rule k limit why
        switch -- $k {
            -min   {set bad [expr {$x < $limit}];  set rule "at least $limit"}
            -max   {set bad [expr {$x > $limit}];  set rule "at most $limit"}
            -above {set bad [expr {$x <= $limit}]; set rule "above $limit"}
            -below {set bad [expr {$x >= $limit}]; set rule "below $limit"}
        }
        if {$bad} {
            return -code error -errorcode {SECGM VALUE RANGE} "$name $text must be $rule$why"
        }
    }
}

# Read a plain decimal number that is finite and inside BOUNDS
# Tcl's own parser also takes hex, nan, inf, padded text and overflow to Inf. None of these
# is a value a user means, so the text must be decimal digits with an optional exponent.
proc ::secgm::check::number {name text args} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return -code error -errorcode {SECGM VALUE TYPE} "$name '$text' is not a number"
    }
    set x [scan $text %g]
    if {abs($x) == Inf} {
        return -code error -errorcode {SECGM VALUE RANGE} "$name $text is too large for a double"
    }
    if {$x == 0 && [regexp {^[-+]?[0-9.]*[1-9]} $text]} {
        return -code error -errorcode {SECGM VALUE RANGE} "$name $text is too small for a double"
    }
    bounds $name $text $x $args
    return $x
}

# Read a whole count inside BOUNDS
# The digits are read as decimal, so 010 is ten, not eight.
proc ::secgm::check::count {name text args} {
    if {![regexp {^[0-9]+$} $text]} {
        return -code error -errorcode {SECGM VALUE TYPE} "$name '$text' is not a whole count"
    }
    set x [scan $text %lld]
    bounds $name $text $x $args
    return $x
}

# Read a comma-separated list of numbers, each inside BOUNDS, none listed twice
proc ::secgm::check::numbers {name text args} {
    set out {}
    foreach item [split $text ,] {
        set x [number $name $item {*}$args]
        foreach y $out {
            if {$x == $y} {
                return -code error -errorcode {SECGM VALUE REPEAT} "$name lists $item twice"
            }
        }
        lappend out $x
    }
    if {![llength $out]} {
        return -code error -errorcode {SECGM VALUE TYPE} "$name is empty"
    }
    return $out
}
