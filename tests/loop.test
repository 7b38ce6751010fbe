# Behavioural CIFF loop and design inputs
package require tcltest
source [file join [file dirname [info script]] lib designfile.tcl]
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach module {design loop spectrum} {
    source [file join $here .. secgm $module.tcl]
}

# Compare lists of numbers to an absolute tolerance
proc same {got want {tol 1e-12}} {
    if {[llength $got] != [llength $want]} {return "[llength $got] values, not [llength $want]"}
    foreach a $got b $want {
        if {abs($a - $b) > $tol} {return "$got != $want"}
    }
    return ok
}

set table1 {a1 0.77 a2 0.22 b1 1 b2 0 b3 1 c1 1 c2 1 g 0.0002}

# Read the design inputs
test design-table1 "design/dsm.tcl holds the coefficients of the paper's Table I" -body {
    dict get [::secgm::design::load] loop
} -result $table1
test design-missing "a missing design file, or a folder in its place, is an error" -body {
    list [catch {::secgm::design::load [file join [temporaryDirectory] no-such.tcl]} a] $a \
        [catch {::secgm::design::load [temporaryDirectory]} b] $b
} -match glob -result {1 {no design file*no-such.tcl} 1 {no design file *}}
test design-garbled "a design file that does more than set values is an error" -body {
    ::secgm::design::load [makeFile "dict set design fs 1\nexec rm -rf /tmp/x" garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: invalid command name "exec"}

# Copy design/dsm.tcl with one line changed
# PATTERN picks the line; an empty LINE drops it.
proc design_with {pattern line} {
    set lines [split [::designfile::text] \n]
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} {error "no line $pattern in design/dsm.tcl"}
    set lines [expr {$line eq "" ? [lreplace $lines $i $i] : [lreplace $lines $i $i $line]}]
    return [makeFile [join $lines \n] design.tcl]
}

# Refuse design inputs of the wrong kind
# Each is one line of design/dsm.tcl changed, just past its rule.
foreach {name pattern line message} {
    osr-zero   {^dict set design osr}   {dict set design osr 0}        {*design.tcl: osr 0 must be at least 1}
    osr-frac   {^dict set design osr}   {dict set design osr 128.5}    {*design.tcl: osr '128.5' is not a whole count}
    fs-zero    {^dict set design fs }   {dict set design fs 0}         {*design.tcl: fs 0 must be above 0}
    fs-nan     {^dict set design fs }   {dict set design fs NaN}       {*design.tcl: fs 'NaN' is not a number}
    fullscale  {fullscale}              {dict set design fullscale -0.3} {*design.tcl: fullscale -0.3 must be above 0}
    k2-zero    {^dict set design k2}    {dict set design k2 0}         {*design.tcl: k2 0 must be above 0}
    g-drawn    {g_drawn}                {dict set design g_drawn -1}   {*design.tcl: g_drawn -1 must be at least 0}
    no-k1      {^dict set design k1}    {}                             {*design.tcl gives no k1}
    no-loop    {^dict set design loop}  {}                             {*design.tcl gives no loop}
    c2-zero    {^dict set design loop}  {dict set design loop {a1 0.77 a2 0.22 b1 1 b2 0 b3 1 c1 1 c2 0 g 0.0002}} {*design.tcl: loop coefficient c2 0 must be above 0}
    g-negative {^dict set design loop}  {dict set design loop {a1 0.77 a2 0.22 b1 1 b2 0 b3 1 c1 1 c2 1 g -0.0002}} {*design.tcl: loop coefficient g -0.0002 must be at least 0}
    no-b3      {^dict set design loop}  {dict set design loop {a1 0.77 a2 0.22 b1 1 b2 0 c1 1 c2 1 g 0.0002}} {*design.tcl gives no loop coefficient b3}
    a1-inf     {^dict set design loop}  {dict set design loop {a1 Inf a2 0.22 b1 1 b2 0 b3 1 c1 1 c2 1 g 0.0002}} {*design.tcl: loop coefficient a1 'Inf' is not a number}
    loop-odd   {^dict set design loop}  {dict set design loop {a1 0.77 a2}} {*design.tcl: loop is not a dict of coefficients}
} {
    test design-value-$name "a design file with a bad input is refused: $line" -body {
        ::secgm::design::load [design_with $pattern $line]
    } -returnCodes error -match glob -result $message
}
test design-value-ok "the unchanged design file passes its checks" -body {
    dict get [::secgm::design::load [design_with {^dict set design osr} {dict set design osr 128}]] osr
} -result 128

# Step the loop from rest against hand-calculated values
# u = 0.5 from rest. n 0: y 0.5, v +1. n 1: x1 -0.5, y 0.115, v +1. n 2: x1 -1, x2 -0.5,
# y -0.38, v -1. n 3: x1 -1 + 0.5 + 1 + 0.0002 x 0.5 = 0.5001, x2 -1.5,
# y 0.77 x 0.5001 - 0.33 + 0.5 = 0.555077, v +1.
test loop-hand-steps "four steps of Table I's loop from rest" -body {
    set r [::secgm::loop::run $table1 {0.5 0.5 0.5 0.5}]
    list [dict get $r v] [same [dict get $r x1] {0 -0.5 -1.0 0.5001}] \
        [same [dict get $r x2] {0 0 -0.5 -1.5}] [same [dict get $r y] {0.5 0.115 -0.38 0.555077}]
} -result {{1 1 -1 1} ok ok ok}
test loop-delay-hand-steps "with one cycle of loop delay the DAC takes the previous decision" -body {
    # n 2 still applies v[1] = +1: x1[3] = -1 + 0.5 - 1 + 0.0001 = -1.4999
    set r [::secgm::loop::run $table1 {0.5 0.5 0.5 0.5} -delay 1]
    list [dict get $r v] [same [dict get $r x1] {0 -0.5 -1.0 -1.4999}]
} -result {{1 1 -1 -1} ok}
test loop-zero-is-plus "y = 0 decides +1" -body {
    lindex [dict get [::secgm::loop::run $table1 {0 0}] v] 0
} -result 1
test loop-b2 "b2 feeds the input into the second integrator" -body {
    set r [::secgm::loop::run {a1 1 a2 1 b1 1 b2 1 b3 0 c1 1 c2 1 g 0} {0.5 0.5}]
    same [dict get $r x2] {0 0.5}
} -result ok
test loop-dc-mean "a DC input comes out as the bits' mean (g = 0)" -body {
    set u [lrepeat 4096 0.3]
    set v [dict get [::secgm::loop::run [dict replace $table1 g 0] $u] v]
    set sum 0
    foreach b $v {incr sum $b}
    expr {abs($sum / 4096.0 - 0.3) < 1e-3}
} -result 1
test loop-missing-coefficient "a missing coefficient is an error" -body {
    ::secgm::loop::run [dict remove $table1 c2] {0.1}
} -returnCodes error -result {no coefficient c2}
test loop-garbled-coefficient "a coefficient that is not a number is an error" -body {
    ::secgm::loop::run [dict replace $table1 a1 x] {0.1}
} -returnCodes error -result {coefficient a1 'x' is not a number}
test loop-bad-delay "a delay other than 0 or 1 is an error" -body {
    ::secgm::loop::run $table1 {0.1} -delay 2
} -returnCodes error -result {-delay is 0 or 1, not '2'}
test loop-nan-coefficient "a coefficient of nan or inf is an error" -body {
    list [catch {::secgm::loop::run [dict replace $table1 a1 nan] {0.1}} a] $a \
        [catch {::secgm::loop::run [dict replace $table1 g Inf] {0.1}} b] $b
} -result {1 {coefficient a1 'nan' is not a number} 1 {coefficient g 'Inf' is not a number}}

# Step the ideal loop as it was stepped before leaky integrators
proc ideal_run {coefficients u} {
    dict with coefficients {}
    set x1 0.0
    set x2 0.0
    set out [dict create v {} x1 {} x2 {} y {}]
    foreach un $u {
        set y [expr {$a1 * $x1 + $a2 * $x2 + $b3 * $un}]
        set v [expr {$y >= 0 ? 1 : -1}]
        dict lappend out v $v
        dict lappend out x1 $x1
        dict lappend out x2 $x2
        dict lappend out y $y
        set next [expr {$x1 + $b1 * $un - $c1 * $v - $g * $x2}]
        set x2 [expr {$x2 + $c2 * $x1 + $b2 * $un}]
        set x1 $next
    }
    return $out
}

# Leave the ideal loop exactly as it was
# The coefficients are given as doubles, as the loop reads them.
test leak-default-exact "without -leak1 and -leak2, or with {1 1}, the states match the ideal loop to the bit" -body {
    set coefficients [dict map {k value} $table1 {expr {double($value)}}]
    set u [::secgm::loop::sine -6 5 4096 256]
    set want [ideal_run $coefficients $u]
    list [expr {[::secgm::loop::run $table1 $u] eq $want}] \
        [expr {[::secgm::loop::run $table1 $u -leak1 {1 1} -leak2 {1.0 1.0}] eq $want}]
} -result {1 1}

# Step a leaky loop against hand-calculated values
# u = 0.5, -leak1 {0.5 0.8}, -leak2 {0.9 0.5}. n 0: y 0.5, v +1; x1 = 0.8 (0.5 - 1) = -0.4,
# x2 0. n 1: y = 0.77 x -0.4 + 0.5 = 0.192, v +1; x1 = 0.5 x -0.4 + 0.8 x -0.5 = -0.6,
# x2 = 0.5 x -0.4 = -0.2. n 2: y = -0.462 - 0.044 + 0.5 = -0.006, v -1;
# x1 = -0.3 + 0.8 (0.5 + 1 + 0.0002 x 0.2) = 0.900032, x2 = 0.9 x -0.2 + 0.5 x -0.6 = -0.48.
# n 3: y = 0.77 x 0.900032 - 0.22 x 0.48 + 0.5 = 1.08742464, v +1.
test leak-hand-steps "four steps of a loop with both integrators leaky" -body {
    set r [::secgm::loop::run $table1 {0.5 0.5 0.5 0.5} -leak1 {0.5 0.8} -leak2 {0.9 0.5}]
    list [dict get $r v] [same [dict get $r x1] {0 -0.4 -0.6 0.900032}] \
        [same [dict get $r x2] {0 0 -0.2 -0.48}] [same [dict get $r y] {0.5 0.192 -0.006 1.08742464}]
} -result {{1 1 -1 1} ok ok ok}
test leak-pole-decay "with no input a leaky state decays by its pole each step" -body {
    # c2 = 1 feeds x1 into x2, so x1 is held at 0 by c1 = 0 and x2 starts from b2 u = 1
    set r [::secgm::loop::run {a1 0 a2 1 b1 0 b2 1 b3 0 c1 0 c2 1 g 0} {1 0 0 0} -leak2 {0.5 1}]
    same [dict get $r x2] {0 1 0.5 0.25}
} -result ok

# Refuse a bad leak
foreach {name leak message} {
    pole-above  {1.000001 1} {-leak1 pole 1.000001 must be at most 1}
    pole-zero   {0 1}        {-leak1 pole 0 must be above 0}
    pole-nan    {nan 1}      {-leak1 pole 'nan' is not a number}
    scale-zero  {0.5 0}      {-leak1 scale 0 must be above 0}
    one-number  {0.5}        {-leak1 '0.5' is not a pole and a scale}
    three       {0.5 1 1}    {-leak1 '0.5 1 1' is not a pole and a scale}
} {
    test leak-bad-$name "a bad -leak1 is refused: $leak" -body {
        ::secgm::loop::run $table1 {0.1} -leak1 $leak
    } -returnCodes error -errorCode {SECGM LOOP USAGE} -result $message
}
test leak-bad-garbled "a -leak1 that is not a list is refused" -body {
    ::secgm::loop::run $table1 {0.1} -leak1 "\{0.5"
} -returnCodes error -errorCode {SECGM LOOP USAGE} -result "-leak1 '\{0.5' is not a pole and a scale"
test leak-bad-leak2 "a bad -leak2 is refused, naming it" -body {
    ::secgm::loop::run $table1 {0.1} -leak2 {1.5 1}
} -returnCodes error -errorCode {SECGM LOOP USAGE} -result {-leak2 pole 1.5 must be at most 1}

# Stop a loop that blows up
# c2 = 1e308 takes x2 to -1e308 at sample 2; at sample 5 y = a1 x1 + a2 x2 meets +Inf
# and -Inf, which Tcl refuses. c1 = 1e308 keeps every state finite but squares past the
# double range, so the swings refuse the rms.
test loop-unstable-overflow "states that overflow stop the loop, naming the sample" -body {
    ::secgm::loop::run [dict replace $table1 c2 1e308 g 0] [lrepeat 10 0.1]
} -returnCodes error -errorCode {SECGM LOOP UNSTABLE} -result {the states overflow at sample 5: the loop is unstable}
test loop-unstable-swings "states too large to square are refused by the swings" -body {
    set r [::secgm::loop::run [dict replace $table1 c1 1e308 g 0] {0.1 0.1 0.1}]
    ::secgm::loop::swings $r 0
} -returnCodes error -errorCode {SECGM LOOP UNSTABLE} -result {state x1 overflows: the loop is unstable}

# Make the input
test sine-points "the sine reaches its amplitude at a quarter period" -body {
    set u [::secgm::loop::sine [expr {20 * log10(0.5)}] 1 16 0]
    same [lrange $u 0 4] [list 0 [expr {0.5 * sin(acos(-1) / 8)}] [expr {0.5 * sqrt(0.5)}] [expr {0.5 * sin(3 * acos(-1) / 8)}] 0.5] 1e-12
} -result ok
test sine-length "the sine holds settle + N samples" -body {
    llength [::secgm::loop::sine -6 5 64 10]
} -result 74
test sine-bad-count "a record length that is not a count is an error" -body {
    ::secgm::loop::sine -6 5 64.5 0
} -returnCodes error -result {n '64.5' and settle '0' must be counts}
test sine-not-finite "an amplitude or bin of nan or inf is an error" -body {
    lmap args {{NaN 5 64 0} {-inf 5 64 0} {-6 inf 64 0}} {
        catch {::secgm::loop::sine {*}$args} message
        set message
    }
} -result {{amplitude 'NaN' is not a number} {amplitude '-inf' is not a number} {bin 'inf' is not a number}}

# Measure the swings
test swings-hand-values "peak over the whole run, rms after settling" -body {
    set s [::secgm::loop::swings {x1 {0 -3 1 2} x2 {4 0 -1 1}} 2]
    list [dict get $s x1_peak_fs] [same [dict get $s x1_rms_fs] [expr {sqrt(2.5)}]] \
        [dict get $s x2_peak_fs] [same [dict get $s x2_rms_fs] 1]
} -result {3.0 ok 4.0 ok}
test swings-either-order "the peak is the greatest magnitude wherever it lies" -body {
    set a [::secgm::loop::swings {x1 {-5 1 2 3} x2 {1 2 3 7}} 0]
    set b [::secgm::loop::swings {x1 {3 2 1 -5} x2 {7 3 2 1}} 0]
    list [dict get $a x1_peak_fs] [dict get $b x1_peak_fs] [dict get $a x2_peak_fs] [dict get $b x2_peak_fs]
} -result {5.0 5.0 7.0 7.0}
test swings-no-samples "a settle that leaves no samples is an error" -body {
    ::secgm::loop::swings {x1 {1 2} x2 {1 2}} 2
} -returnCodes error -result {settle 2 leaves no samples of 2}

# Choose integrator gains
# x1 1.5 FS and x2 2.5 FS of 0.3 V into +-0.3 V: k1 <= 0.3 / 0.45 = 0.6667, then
# k2 <= 0.3 / (0.6667 x 0.75) = 0.6, or 0.3 / (0.5 x 0.75) = 0.8 with k1 0.5.
test gains-hand-values "largest k1, and k2 at the largest and at a chosen k1" -body {
    set a [::secgm::loop::gains 1.5 2.5 0.3 0.3]
    set b [::secgm::loop::gains 1.5 2.5 0.3 0.3 0.5]
    list [same [dict values $a] {0.666666666667 0.6} 1e-9] [same [dict values $b] {0.666666666667 0.8} 1e-9]
} -result {ok ok}
test gains-bad-input "a zero, negative or garbled input is an error" -body {
    set out {}
    foreach args {{0 2.5 0.3 0.3} {1.5 -1 0.3 0.3} {1.5 2.5 x 0.3} {1.5 2.5 0.3 0.3 0}} {
        lappend out [catch {::secgm::loop::gains {*}$args}]
    }
    set out
} -result {1 1 1 1}

# Review R6: no extra loop delay
# The paper's loop at -6 dBFS (g = 0) keeps x1 near 1.4 and x2 near 2.4 full scales; one
# cycle of delay roughly triples x1, multiplies x2 about five times and costs SNDR.
test review-r6-swings "the phase-table loop keeps its swings; one cycle of delay does not" -body {
    set coefficients [dict replace $table1 g 0]
    set u [::secgm::loop::sine -6 5 4096 256]
    set out {}
    foreach delay {0 1} {
        set r [::secgm::loop::run $coefficients $u -delay $delay]
        set s [::secgm::loop::swings $r 256]
        dict set out $delay [list [dict get $s x1_peak_fs] [dict get $s x2_peak_fs] \
            [dict get [::secgm::spectrum::sndr [lrange [dict get $r v] 256 end] 128 5] sndr_db]]
    }
    lassign [dict get $out 0] x1 x2 sndr
    lassign [dict get $out 1] x1d x2d sndrd
    list [expr {$x1 < 1.5 && $x2 < 2.6}] [expr {$x1d > 3 && $x2d > 10}] [expr {$sndr > $sndrd + 5}]
} -result {1 1 1}

cleanupTests
