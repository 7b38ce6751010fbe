# secgm design inputs

namespace eval ::secgm::design {
    namespace export load
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Inputs every design file must give, with their checks
    # c2 divides g's bound in the loop, so it must be above 0.
    variable rules {
        fs        {number -above 0}
        osr       {count -min 1}
        fs_50hz   {number -above 0}
        vcm       {number -above 0}
        fullscale {number -above 0}
        amp_dbfs  {number}
        out_range {number -above 0}
        k1        {number -above 0}
        k2        {number -above 0}
        g_drawn   {number -min 0}
        nonoverlap {number -min 0}
        ibias     {number -above 0}
        cs1       {number -above 0}
        cf1       {number -above 0}
        cs2       {number -above 0}
        cf2       {number -above 0}
        cl_phi1   {number -min 0}
        cl2_phi1  {number -min 0}
        cpin      {number -min 0}
        cpout     {number -min 0}
        cpin2     {number -min 0}
        cpout2    {number -min 0}
        cload     {number -above 0}
    }
    variable coefficients {
        a1 {number} a2 {number} b1 {number} b2 {number} b3 {number}
        c1 {number} c2 {number -above 0} g {number -min 0}
    }
}
package provide secgm::design 0.1
if {![namespace exists ::secgm::check]} {
    source [file join [file dirname [file normalize [info script]]] check.tcl]
}

# Read a design file into a dict
# The file runs in a safe interpreter, so it can set values and nothing else.
proc ::secgm::design::load {{path {}}} {
    variable root
    if {$path eq ""} {set path [file join $root design dsm.tcl]}
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SECGM DESIGN MISSING} "no design file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set safe [interp create -safe]
    try {
        $safe eval {set design [dict create]}
        $safe eval $text
        set design [$safe eval {set design}]
    } on error message {
        return -code error -errorcode {SECGM DESIGN GARBLED} "$path: $message"
    } finally {
        interp delete $safe
    }

    # Check every input
    variable rules
    variable coefficients
    if {[catch {dict size $design}]} {
        return -code error -errorcode {SECGM DESIGN GARBLED} "$path: design is not a dict"
    }
    foreach {name check} [list {*}$rules loop {}] {
        if {![dict exists $design $name]} {
            return -code error -errorcode {SECGM DESIGN MISSING} "$path gives no $name"
        }
    }
    set loop [dict get $design loop]
    if {[catch {dict size $loop}]} {
        return -code error -errorcode {SECGM DESIGN GARBLED} "$path: loop is not a dict of coefficients"
    }
    foreach {name check} $coefficients {
        if {![dict exists $loop $name]} {
            return -code error -errorcode {SECGM DESIGN MISSING} "$path gives no loop coefficient $name"
        }
        if {[catch {::secgm::check::[lindex $check 0] "loop coefficient $name" [dict get $loop $name] {*}[lrange $check 1 end]} message]} {
            return -code error -errorcode {SECGM DESIGN VALUE} "$path: $message"
        }
    }
    foreach {name check} $rules {
        if {[catch {::secgm::check::[lindex $check 0] $name [dict get $design $name] {*}[lrange $check 1 end]} message]} {
            return -code error -errorcode {SECGM DESIGN VALUE} "$path: $message"
        }
    }

    # Check the SNDR goal, one figure per corner
    if {![dict exists $design sndr_goal]} {
        return -code error -errorcode {SECGM DESIGN MISSING} "$path gives no sndr_goal"
    }
    foreach {key what bound} {sndr_goal "SNDR figures" {-min 1.76}} {
        set values [dict get $design $key]
        if {[catch {dict size $values}] || ![dict size $values]} {
            return -code error -errorcode {SECGM DESIGN GARBLED} "$path: $key is not a dict of corner names and $what"
        }
        dict for {corner value} $values {
            if {[catch {::secgm::check::number "$key of $corner" $value {*}$bound} message]} {
                return -code error -errorcode {SECGM DESIGN VALUE} "$path: $message"
            }
        }
    }

    # Check that k1 and k2 are the capacitor ratios
    foreach {k cs cf} {k1 cs1 cf1 k2 cs2 cf2} {
        set ratio [expr {[dict get $design $cs] / double([dict get $design $cf])}]
        if {abs([dict get $design $k] - $ratio) > 1e-9 * $ratio} {
            return -code error -errorcode {SECGM DESIGN VALUE} "$path: $k [dict get $design $k] is not $cs/$cf = [format %g $ratio]"
        }
    }
    return $design
}
