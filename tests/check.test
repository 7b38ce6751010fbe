# Value checks and the prediction comparison
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. secgm check.tcl]

# Run a check and give its error code and message, or 0 and the value
proc try_check {kind args} {
    if {[catch {::secgm::check::$kind {*}$args} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return [list 0 $message]
}

# Read numbers
test number-plain "plain decimals are read, an exponent too" -body {
    lmap text {-6 0.5 .5 5. 256e3 -1.5E-3 +2} {::secgm::check::number x $text}
} -result {-6.0 0.5 0.5 5.0 256000.0 -0.0015 2.0}
test number-not-decimal "nan, inf, hex, padded, empty and garbled text are refused" -body {
    lmap text {NaN nan -inf Inf 0x10 { 1} {1 } {} 1_0 1e 1.2.3 - e5 1,5} {
        lindex [try_check number -amp $text] 0
    }
} -result [lrepeat 14 {SECGM VALUE TYPE}]
test number-message "the message names the option and quotes the text" -body {
    try_check number -amp NaN
} -result {{SECGM VALUE TYPE} {-amp 'NaN' is not a number}}
test number-overflow "a decimal past the double range is refused" -body {
    try_check number -fs 1e999
} -result {{SECGM VALUE RANGE} {-fs 1e999 is too large for a double}}
test number-underflow "a nonzero decimal under the double range is refused; written zeros are zero" -body {
    list [try_check number -g 1e-400] [try_check number -g 0.0e5] [try_check number -g -0]
} -result {{{SECGM VALUE RANGE} {-g 1e-400 is too small for a double}} {0 0.0} {0 0.0}}
test number-octal "a leading zero does not make a number octal" -body {
    ::secgm::check::number x 010
} -result 10.0

# Hold numbers to their bounds, just inside and just past each
test bounds-min "-min is inclusive" -body {
    list [try_check number x 0 -min 0] [try_check number x -1e-9 -min 0]
} -result {{0 0.0} {{SECGM VALUE RANGE} {x -1e-9 must be at least 0}}}
test bounds-max "-max is inclusive" -body {
    list [try_check number x 20 -max 20] [try_check number x 20.000001 -max 20]
} -result {{0 20.0} {{SECGM VALUE RANGE} {x 20.000001 must be at most 20}}}
test bounds-above "-above is exclusive" -body {
    list [try_check number x 1e-300 -above 0] [try_check number x 0 -above 0]
} -result {{0 1e-300} {{SECGM VALUE RANGE} {x 0 must be above 0}}}
test bounds-below "-below is exclusive" -body {
    list [try_check number x 0.999 -below 1] [try_check number x 1 -below 1]
} -result {{0 0.999} {{SECGM VALUE RANGE} {x 1 must be below 1}}}
test bounds-why "each reason belongs to the bound before it" -body {
    list [lindex [try_check number g -1 -min 0 -why low -max 1 -why high] 1] \
        [lindex [try_check number g 2 -min 0 -why low -max 1 -why high] 1] \
        [lindex [try_check number g 2 -min 0 -why low -max 1] 1]
} -result {{g -1 must be at least 0: low} {g 2 must be at most 1: high} {g 2 must be at most 1}}
test bounds-usage "an unknown bound or a stray reason is an error of the caller" -body {
    list [try_check number x 1 -within 2] [try_check number x 1 -why alone]
} -result {{{SECGM CHECK USAGE} {unknown bound '-within'}} {{SECGM CHECK USAGE} {-why must follow a bound}}}

# Read counts
test count-plain "whole decimal counts, leading zeros read as decimal" -body {
    lmap text {0 16 010 99999999999999999999} {::secgm::check::count n $text}
} -result {0 16 10 99999999999999999999}
test count-not-whole "signs, fractions, exponents, hex and padding are refused" -body {
    lmap text {-1 +1 1.0 1e4 0x10 { 4} {} four} {lindex [try_check count -n $text] 0}
} -result [lrepeat 8 {SECGM VALUE TYPE}]
test count-bounds "counts just inside and just past their bounds" -body {
    list [try_check count n 16 -min 16] [try_check count n 15 -min 16] \
        [try_check count n 1048576 -max 1048576] [try_check count n 1048577 -max 1048576]
} -result {{0 16} {{SECGM VALUE RANGE} {n 15 must be at least 16}} {0 1048576} {{SECGM VALUE RANGE} {n 1048577 must be at most 1048576}}}

# Read lists
test numbers-list "a comma list is read in its order" -body {
    ::secgm::check::numbers -l 2,0.5,1
} -result {2.0 0.5 1.0}
test numbers-repeat "a value listed twice is refused, however it is written" -body {
    list [try_check numbers -l 1,2,1] [try_check numbers -l 1,1.0]
} -result {{{SECGM VALUE REPEAT} {-l lists 1 twice}} {{SECGM VALUE REPEAT} {-l lists 1.0 twice}}}
test numbers-empty "an empty list or an empty item is refused" -body {
    list [lindex [try_check numbers -l {}] 0] [lindex [try_check numbers -l 1,,2] 0] [lindex [try_check numbers -l 1,] 0]
} -result [lrepeat 3 {SECGM VALUE TYPE}]
test numbers-bounds "every item is held to the bounds" -body {
    try_check numbers -vsb -0.4,-5 -min -0.4
} -result {{SECGM VALUE RANGE} {-vsb -5 must be at least -0.4}}

# Run a script and give its error code and message
proc try_check_script {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Compare predictions with measurements
proc doctored {factors} {
    set rows {}
    foreach f $factors {
        lappend rows [dict create corner tt item XMP2 figure gmb predicted [expr {5.5e-6 * $f}] measured 5.5e-6]
    }
    return $rows
}
test prediction-edge "19.99 % off passes and 20.01 % fails, above and below" -body {
    list [dict get [::secgm::check::prediction [doctored {1.1999 0.8001}] 20] pass] \
        [dict get [::secgm::check::prediction [doctored {1.2001}] 20] pass] \
        [dict get [::secgm::check::prediction [doctored {0.7999}] 20] pass]
} -result {1 0 0}
test prediction-19 "a prediction 19 % off either way passes" -body {
    set c [::secgm::check::prediction [doctored {1.19 0.81}] 20]
    list [dict get $c pass] [format %.1f [dict get $c worst]]
} -result {1 19.0}
test prediction-21 "a prediction 21 % off fails, above and below" -body {
    list [dict get [::secgm::check::prediction [doctored {1.21}] 20] pass] \
        [dict get [::secgm::check::prediction [doctored {0.79}] 20] pass] \
        [dict get [::secgm::check::prediction [doctored {1.0 0.79}] 20] pass]
} -result {0 0 0}
test prediction-factor-2 "a factor of 2 fails either way" -body {
    list [dict get [::secgm::check::prediction [doctored {2.0}] 20] pass] \
        [dict get [::secgm::check::prediction [doctored {0.5}] 20] pass]
} -result {0 0}
test prediction-worst-both-orders "the worst row and the median are the same in both orders" -body {
    set rows [list [dict create corner tt item A figure gm predicted 1.05 measured 1.0] \
        [dict create corner ss_hot item B figure gm predicted 0.88 measured 1.0] \
        [dict create corner ff_hot item C figure gm predicted 1.02 measured 1.0]]
    set a [::secgm::check::prediction $rows 20]
    set b [::secgm::check::prediction [lreverse $rows] 20]
    list [dict get $a worst_row item] [dict get $b worst_row item] [format %.1f [dict get $a median]] [format %.1f [dict get $b median]]
} -result {B B 5.0 5.0}
test prediction-bad-rows "missing, garbled and zero measurements fail, and so does an empty list" -body {
    list [try_check_script {::secgm::check::prediction [list {corner tt item A figure gm predicted 1}] 20}] \
        [try_check_script {::secgm::check::prediction [list {corner tt item A figure gm predicted 1 measured nan}] 20}] \
        [try_check_script {::secgm::check::prediction [list {corner tt item A figure gm predicted 1 measured 0}] 20}] \
        [try_check_script {::secgm::check::prediction {} 20}]
} -result {{{SECGM CHECK PREDICTION} {a row has no measured: corner tt item A figure gm predicted 1}} {{SECGM CHECK PREDICTION} {measured gm of A at tt 'nan' is not a number}} {{SECGM CHECK PREDICTION} {measured gm of A at tt is 0, so its error is not defined}} {{SECGM CHECK PREDICTION} {no rows to compare}}}
test median-even "the median of an even count is the mean of the middle two, in any order" -body {
    list [::secgm::check::median {4 1 3 2}] [::secgm::check::median {1 2 3 4}] [::secgm::check::median {5}]
} -result {2.5 2.5 5}
test summary-both-orders "the summary's worst row is the same in both orders" -body {
    set rows [list [dict create corner tt item A figure gm predicted 1.05 measured 1.0] \
        [dict create corner ss_hot item B figure gm predicted 0.9 measured 1.0]]
    set a [::secgm::check::summary [dict get [::secgm::check::prediction $rows 20] rows]]
    set b [::secgm::check::summary [dict get [::secgm::check::prediction [lreverse $rows] 20] rows]]
    list [dict get $a gm worst_row item] [dict get $b gm worst_row item]
} -result {B B}
test summary-by-figure "the summary gives each figure's worst row" -body {
    set rows [list [dict create corner tt item A figure gm predicted 1.05 measured 1.0] \
        [dict create corner tt item A figure gmb predicted 0.9 measured 1.0] \
        [dict create corner ss_hot item B figure gm predicted 0.97 measured 1.0]]
    set s [::secgm::check::summary [dict get [::secgm::check::prediction $rows 20] rows]]
    list [dict keys $s] [dict get $s gm worst_row item] [format %.1f [dict get $s gm worst]] [dict get $s gmb rows]
} -result {{gm gmb} A 5.0 1}

cleanupTests
