# Design review table
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib rsttable.tcl]

set columns {{Failing case} Severity {Fix, or reason for none} {Covered by}}
set severities {high medium}
proc case {name} {file join $::root tests cases $name.rst}
proc check {path} {::rsttable::check_review $path $::columns $::severities}

# Check the project's table
test review-doc "doc/design_review.rst parses and holds every finding in order" -body {
    check [file join $root doc design_review.rst]
} -result {R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 S1 S2 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33}

# Read a good case with markup in a cell
test review-good "a well-formed table gives its ids" -body {
    check [case review_good]
} -result {R1 R2}
test review-cells "cell text is read without markup" -body {
    lindex [dict get [lindex [::rsttable::tables [case review_good]] 0] rows] 1 1
} -result {A <b> tag & an ampersand in the text.}

# Refuse bad inputs
test review-no-column "a table without the severity column fails" -body {
    check [case review_no_severity]
} -returnCodes error -match glob -result {*no column 'Severity'*}
test review-garbled "a table that does not parse fails" -body {
    check [case review_garbled]
} -returnCodes error -match glob -result {*does not parse*Malformed table*}
test review-severity "a severity other than high or medium fails" -body {
    check [case review_low_severity]
} -returnCodes error -match glob -result {*row 'R2' has severity 'low'*}
test review-empty-cell "an empty cell fails" -body {
    check [case review_empty_cell]
} -returnCodes error -match glob -result {*row 'R1' has an empty 'Covered by'*}
test review-no-table "a document without a table fails" -body {
    check [case review_no_table]
} -returnCodes error -match glob -result {*holds no table*}
test review-missing "a missing file fails" -body {
    check [case review_nonexistent]
} -returnCodes error -match glob -result {*no readable file*}
test review-no-tool "a missing rst2xml fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) [temporaryDirectory]
    array unset ::auto_execs
} -body {
    check [case review_good]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {*rst2xml is not on PATH*}

cleanupTests
