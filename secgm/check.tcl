# secgm checks

namespace eval ::secgm::check {
    namespace export number count numbers prediction median summary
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

# Compare predictions with measurements
# ROWS is a list of dicts, each with corner, item, figure, predicted and measured. Each
# row's error is (predicted - measured)/measured in percent, and a row passes when its
# error is within LIMIT percent either way. Returns rows (each with its error), the median
# and worst absolute error, the worst row, and pass (1 when every row passes).
proc ::secgm::check::prediction {rows limit} {
    set limit [number "the limit" $limit -above 0]
    if {![llength $rows]} {
        return -code error -errorcode {SECGM CHECK PREDICTION} "no rows to compare"
    }
    set out {}
    set errors {}
    set worst {}
    set pass 1
    foreach row $rows {
        foreach key {corner item figure predicted measured} {
            if {![dict exists $row $key]} {
                return -code error -errorcode {SECGM CHECK PREDICTION} "a row has no $key: $row"
            }
        }
        set where "[dict get $row figure] of [dict get $row item] at [dict get $row corner]"
        foreach key {predicted measured} {
            if {[catch {number "$key $where" [dict get $row $key]} x]} {
                return -code error -errorcode {SECGM CHECK PREDICTION} $x
            }
            set $key $x
        }
        if {$measured == 0} {
            return -code error -errorcode {SECGM CHECK PREDICTION} "measured $where is 0, so its error is not defined"
        }
        set error [expr {100.0 * ($predicted - $measured) / $measured}]
        dict set row error $error
        dict set row pass [expr {abs($error) <= $limit}]
        if {![dict get $row pass]} {set pass 0}
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {set worst $row}
        lappend errors [expr {abs($error)}]
        lappend out $row
    }
    return [dict create rows $out median [median $errors] worst [expr {abs([dict get $worst error])}] \
        worst_row $worst pass $pass limit $limit]
}

# Give the median of a list of numbers
proc ::secgm::check::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {!$n} {
        return -code error -errorcode {SECGM CHECK PREDICTION} "no values for a median"
    }
    if {$n % 2} {return [lindex $s [expr {$n / 2}]]}
    return [expr {0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}]
}

# Summarise compared rows by figure
# Returns a dict of figure to rows, median, worst and the worst row, in the order the
# figures first appear.
proc ::secgm::check::summary {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [dict get $row figure] $row
    }
    set out [dict create]
    dict for {figure list} $groups {
        set worst {}
        set errors {}
        foreach row $list {
            lappend errors [expr {abs([dict get $row error])}]
            if {$worst eq "" || abs([dict get $row error]) > abs([dict get $worst error])} {set worst $row}
        }
        dict set out $figure [dict create rows [llength $list] median [median $errors] \
            worst [expr {abs([dict get $worst error])}] worst_row $worst]
    }
    return $out
}
