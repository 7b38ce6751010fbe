# Mismatch spread: signoff's values, the statistics, the weakest corner and the spread file
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {mismatch size design} {
    source [file join $root secgm $module.tcl]
}
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set good [file join $cases mismatch_good.csv]

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Write a copy of the good spread file with one edit, and give its path
proc edited {from to} {
    set fh [open $::good]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} {error "the good case holds no '$from'"}
    set path [makeFile {} spread-[clock microseconds].csv]
    set fh [open $path w]
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
    return $path
}

# Read signoff's values
test samples-read "signoff's values are read by row and place" -body {
    set v [::secgm::mismatch::samples [file join $cases mismatch_values.csv]]
    list [dict get $v ota1_ugf ss_hot] [dict keys [dict get $v ota1_ugf_mc]] [dict get $v ota1_idd ss_hot]
} -result {2.089359 {{ss_hot sample 1} {ss_hot sample 2} {ss_hot sample 3}} 7.92338}
test samples-missing "a run that wrote no values file fails" -body {
    failure {::secgm::mismatch::samples [file join $cases no_such_values.csv]}
} -match glob -result {{SECGM MISMATCH MISSING} {no values file *no_such_values.csv: the run wrote none}}
test samples-garbled "a line of four fields fails with its line" -body {
    failure {::secgm::mismatch::samples [file join $cases mismatch_values_garbled.csv]}
} -match glob -result {{SECGM MISMATCH GARBLED} {*mismatch_values_garbled.csv:3: 4 fields, not 5}}
test samples-text "a value that is not a number fails with its line" -body {
    failure {::secgm::mismatch::samples [file join $cases mismatch_values_text.csv]}
} -match glob -result {{SECGM MISMATCH GARBLED} {*mismatch_values_text.csv:2: ota1_ugf at ss_hot 'nan' is not a number}}
test samples-header "a file with another header is not signoff's values" -body {
    failure {::secgm::mismatch::samples $good}
} -match glob -result {{SECGM MISMATCH GARBLED} {*mismatch_good.csv:1: the header is not row,where,value,unit,netlist}}

# Statistics by hand
# 1, 2, 3, 4: mean 2.5, squares about it 2.25 + 0.25 + 0.25 + 2.25 = 5, sigma sqrt(5/3)
test stats-hand "mean, sample sigma, least and greatest of four values by hand" -body {
    set s [::secgm::mismatch::stats {3 1 4 2}]
    list [dict get $s samples] [dict get $s mean] [format %.6f [dict get $s sigma]] [dict get $s least] [dict get $s greatest]
} -result {4 2.5 1.290994 1 4}
test stats-one "one value gives no sigma" -body {
    failure {::secgm::mismatch::stats {2.0}}
} -result {{SECGM MISMATCH SAMPLES} {1 values give no sigma}}

# The weakest corner, in both orders
test weakest-min "the least value's corner, whichever comes first" -body {
    list [::secgm::mismatch::weakest {ss_hot 2.09 ff_hot 2.6} min] [::secgm::mismatch::weakest {ff_hot 2.6 ss_hot 2.09} min]
} -result {ss_hot ss_hot}
test weakest-max "the greatest value's corner, whichever comes first" -body {
    list [::secgm::mismatch::weakest {tt 7.91 ff_hot 7.95} max] [::secgm::mismatch::weakest {ff_hot 7.95 tt 7.91} max]
} -result {ff_hot ff_hot}
test weakest-refuse "an unknown sense, or no corner, fails" -body {
    list [failure {::secgm::mismatch::weakest {tt 1} least}] [failure {::secgm::mismatch::weakest {} min}]
} -result {{{SECGM MISMATCH USAGE} {sense 'least' is neither min nor max}} {{SECGM MISMATCH MISSING} {no corner has a value}}}

# Read the spread file
test read-good "one cell's three figures are read, the other cell's left" -body {
    set s [::secgm::mismatch::read $good ota1 $corners]
    list [lsort [dict keys $s]] [dict get $s ugf corner] [dict get $s ugf sigma] [dict get $s idd nominal] [dict get $s pm samples]
} -result {{idd pm ugf} ss_hot 0.042 8.0 30}
test read-samples-29 "29 samples, one short of 30, are refused with the line" -body {
    failure {::secgm::mismatch::read [edited ota1,ugf,ss_hot,30 ota1,ugf,ss_hot,29] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH VALUE} {*:5: ota1 ugf samples 29 must be at least 30: the margins take sigma from 30 samples}}
test read-sigma-negative "a negative sigma is refused" -body {
    failure {::secgm::mismatch::read [edited 65.1,0.5,64 65.1,-0.5,64] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH VALUE} {*:4: ota1 pm sigma -0.5 must be at least 0}}
test read-corner "a corner the specification does not name is refused" -body {
    failure {::secgm::mismatch::read [edited ota2,pm,ff_hot ota2,pm,nokit_hot] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH GARBLED} {*:7: corner 'nokit_hot' is not a corner of the specification}}
test read-twice "a figure given twice is refused" -body {
    failure {::secgm::mismatch::read [edited ota1,pm,ff_hot ota1,ugf,ff_hot] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH GARBLED} {*:5: ota1 ugf is given twice}}
test read-figure-missing "a cell without one of its figures is refused" -body {
    failure {::secgm::mismatch::read [edited ota2,idd ota1,idd] ota2 $::corners}
} -match glob -result {{SECGM MISMATCH MISSING} {* gives no ota2 idd}}
test read-mean-outside "a mean outside the least and greatest is refused" -body {
    failure {::secgm::mismatch::read [edited 2.1,2.1,0.042,2.02 2.1,2.3,0.042,2.02] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH VALUE} {*:5: ota1 ugf: the mean is not between the least and the greatest}}
test read-text "a value that is not a number is refused with its line" -body {
    failure {::secgm::mismatch::read [edited 3.5,3.5,0.07 3.5,x,0.07] ota2 $::corners}
} -match glob -result {{SECGM MISMATCH VALUE} {*:6: ota2 idd mean 'x' is not a number}}
test read-short "a line short of a field is refused" -body {
    failure {::secgm::mismatch::read [edited 64,66 64] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH GARBLED} {*:4: 8 fields, not 9}}
test read-no-columns "a file without its column line is refused" -body {
    failure {::secgm::mismatch::read [edited cell,figure,corner,samples,nominal,mean,sigma,least,greatest\n {}] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH GARBLED} {*: the columns are not cell,figure,corner,samples,nominal,mean,sigma,least,greatest}}
test read-missing "no spread file fails and names make mismatch" -body {
    failure {::secgm::mismatch::read [file join $cases no_such_spread.csv] ota1 $::corners}
} -match glob -result {{SECGM MISMATCH MISSING} {no mismatch spread file *no_such_spread.csv; make mismatch writes it}}
test read-cell "a cell that is neither OTA is refused" -body {
    failure {::secgm::mismatch::read [edited ota2,ugf ota3,ugf] ota2 $::corners}
} -match glob -result {{SECGM MISMATCH GARBLED} {*:8: cell 'ota3' is neither ota1 nor ota2}}

# Write and read back
test write-read "a written spread reads back the same" -body {
    set path [makeFile {} spread-written.csv]
    set rows {}
    foreach which {ota1 ota2} {
        foreach {figure corner} {idd ff_hot pm ff_hot ugf ss_hot} {
            set s [dict replace [::secgm::mismatch::stats {1.9 2.0 2.1}] samples 30]
            lappend rows [dict merge $s [dict create cell $which figure $figure corner $corner nominal 2.0]]
        }
    }
    ::secgm::mismatch::write $path $rows {"made by the test"}
    set s [::secgm::mismatch::read $path ota1 $::corners]
    list [dict get $s ugf sigma] [dict get $s pm mean] [file exists $path.tmp]
} -result {0.1 2.0 0}

# The sizer's limits from the spread, by hand
# ugf: 2 x 1.06 / (1 - 3 x 0.042/2.1) = 2.12 / 0.94 = 2.25532 MHz
# pm: 60 + 4 + 3 x 0.5 = 65.5 deg
# idd: 8 / (1 + 3 x 0.16/8) = 8 / 1.06 = 7.54717 uA
proc limits_of {design} {
    set c [::secgm::size::choices $design [list {name tt process tt vdd 1.2 temp 27}] ota1]
    set needs [dict create ugf_min 2 pm_min 60 idd_max 8e-6]
    ::secgm::size::limits [dict create choices $c needs $needs spread [::secgm::mismatch::read $::good ota1 $::corners]]
}
test limits-hand "UGF, phase margin and current limits by hand" -body {
    set d [::secgm::design::load]
    dict set d ota1 ugf_layout 1.06
    dict set d ota1 pm_layout 4
    dict set d ota1 sigmas 3
    set l [limits_of $d]
    list [format %.5f [dict get $l ugf]] [format %.4f [dict get $l pm]] [format %.5f [dict get $l idd]]
} -result {2.25532 65.5000 7.54717}
test limits-no-sigmas "with 0 sigmas the limits are the specification's with the layout share" -body {
    set d [::secgm::design::load]
    dict set d ota1 ugf_layout 1.06
    dict set d ota1 pm_layout 4
    dict set d ota1 sigmas 0
    set l [limits_of $d]
    list [format %.4f [dict get $l ugf]] [format %.4f [dict get $l pm]] [format %.5f [dict get $l idd]]
} -result {2.1200 64.0000 8.00000}
test limits-refuse "sigmas past 10 or a layout share under 1 are refused before any run" -body {
    set d [::secgm::design::load]
    list [failure {::secgm::size::choices [dict set d ota1 sigmas 10.5] [list {name tt}] ota1}] \
        [failure {::secgm::size::choices [dict set d ota1 ugf_layout 0.99] [list {name tt}] ota1}]
} -match glob -result {{{SECGM SIZE DESIGN} {ota1 sigmas 10.5 must be at most 10}} {{SECGM SIZE DESIGN} {ota1 ugf_layout 0.99 must be at least 1}}}
test limits-sigmas-past "sigmas that take the whole UGF fail, and one per cent short of it does not" -body {
    set d [::secgm::design::load]
    dict set d ota1 ugf_layout 1.06
    set c [::secgm::size::choices [dict set d ota1 sigmas 10] [list {name tt}] ota1]
    set spread [::secgm::mismatch::read $::good ota1 $::corners]
    set needs [dict create ugf_min 2 pm_min 60 idd_max 8e-6]
    # 0.2101/2.1 is just over 10 %, so 10 sigmas take all of it; 0.2079/2.1 is 9.9 %, which leaves
    # 1 % and a limit of 2 x 1.06 / 0.01 = 212 MHz
    dict set spread ugf sigma 0.2101
    set past [failure {::secgm::size::limits [dict create choices $c needs $needs spread $spread]}]
    dict set spread ugf sigma 0.2079
    set short [format %.1f [dict get [::secgm::size::limits [dict create choices $c needs $needs spread $spread]] ugf]]
    list $past $short
} -result {{{SECGM SIZE DESIGN} {10 sigmas of the UGF's spread, 10 % each, leave no UGF that meets its limit}} 212.0}
test limits-no-spread "a sizer given no spread fails" -body {
    failure {::secgm::size::limits [dict create choices {} needs {}]}
} -result {{SECGM SIZE USAGE} {the sizer was given no mismatch spread}}

# The generator's options are checked before any run
proc generator {args} {
    set code [catch {exec tclsh [file join $::root design mismatch.tcl] {*}$args 2>@1} out]
    list $code [lindex [split $out \n] 0]
}
test generator-options "a bad count, an unknown option, a folder as output or a lone option stop it at once" -body {
    list [generator -j 0] [generator -seeds 3] [generator -out [file join $root design]] [generator -j]
} -match glob -result {{1 {mismatch: -j 0 must be at least 1}} {1 {mismatch: unknown option '-seeds' (options: -out FILE, -run FOLDER, -j COUNT)}} {1 {mismatch: -out */design is a folder, not a file}} {1 {mismatch: option '-j' has no value}}}

cleanupTests
