# secgm mismatch spread of the OTAs, for the sizer's margins
#
# The sizer's margins on UGF, phase margin and current are a layout share plus a stated
# number of mismatch sigmas. Each sigma is measured on the extracted cell by a 30-sample
# run of signoff sim at the corner where the figure is weakest (design/mismatch.tcl, make
# mismatch), and kept in design/mismatch.csv, which this file reads and writes.

namespace eval ::secgm::mismatch {
    namespace export samples stats weakest read write figures
    # Each figure of the sizer's margins: the row that judges it, whether it is a least
    # (min) or greatest (max) bound, and its unit
    variable figures {
        ugf {row ugf sense min unit MHz}
        pm  {row pm sense min unit deg}
        idd {row idd sense max unit uA}
    }
    variable columns {cell figure corner samples nominal mean sigma least greatest}
}
package provide secgm::mismatch 0.1
if {![namespace exists ::secgm::check]} {
    source [file join [file dirname [file normalize [info script]]] check.tcl]
}
package require csv

# Read the figures of a signoff sim run from its values.csv
# Returns a dict of row name to where ("ss_hot" or "ss_hot sample 12") to value. A line
# that is not five fields, or whose value is not a number, fails with the file and line.
proc ::secgm::mismatch::samples {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {SECGM MISMATCH MISSING} "no values file $path: the run wrote none"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        return -code error -errorcode {SECGM MISMATCH GARBLED} "$path:1: the header is not row,where,value,unit,netlist"
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} continue
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$path:$n: [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {[catch {::secgm::check::number "$path:$n: $row at $where" $value} x]} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} $x
        }
        if {[dict exists $out $row $where]} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$path:$n: $row at $where is given twice"
        }
        dict set out $row $where $x
    }
    return $out
}

# Give the count, mean, sigma (of the sample, n - 1), least and greatest of VALUES
proc ::secgm::mismatch::stats {values} {
    set n [llength $values]
    if {$n < 2} {
        return -code error -errorcode {SECGM MISMATCH SAMPLES} "$n values give no sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach x $values {set sum [expr {$sum + ($x - $mean) ** 2}]}
    return [dict create samples $n mean $mean sigma [expr {sqrt($sum / ($n - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# Give the corner where a figure is weakest
# VALUES is a dict of corner to value; SENSE min gives the corner of the least value, max
# that of the greatest. A tie keeps the corner given first.
proc ::secgm::mismatch::weakest {values sense} {
    if {$sense ni {min max}} {
        return -code error -errorcode {SECGM MISMATCH USAGE} "sense '$sense' is neither min nor max"
    }
    if {![dict size $values]} {
        return -code error -errorcode {SECGM MISMATCH MISSING} "no corner has a value"
    }
    set best {}
    dict for {corner x} $values {
        if {$best eq "" || ($sense eq "min" ? $x < [lindex $best 1] : $x > [lindex $best 1])} {
            set best [list $corner $x]
        }
    }
    return [lindex $best 0]
}

# Read the spread file and give one cell's figures
# Returns a dict of figure (ugf, pm, idd) to corner, samples, nominal, mean, sigma, least
# and greatest. CORNERS are the specification's corner names. Every value is checked as it
# is read; a refusal names the file, the line and the cause.
proc ::secgm::mismatch::read {path cell corners} {
    variable figures
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SECGM MISMATCH MISSING} "no mismatch spread file $path; make mismatch writes it"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh
    set out [dict create]
    set header 0
    set n 0
    foreach line $lines {
        incr n
        set where "$path:$n"
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [::csv::split $line]
        if {!$header} {
            if {$fields ne $columns} {
                return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: the columns are not [join $columns ,]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields c figure corner samples nominal mean sigma least greatest
        if {$c ni {ota1 ota2}} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: cell '$c' is neither ota1 nor ota2"
        }
        if {![dict exists $figures $figure]} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: figure '$figure' is none of [join [dict keys $figures] {, }]"
        }
        if {$corner ni $corners} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: corner '$corner' is not a corner of the specification"
        }
        if {$c ne $cell} continue
        if {[dict exists $out $figure]} {
            return -code error -errorcode {SECGM MISMATCH GARBLED} "$where: $cell $figure is given twice"
        }
        set what "$where: $cell $figure"
        if {[catch {
            set row [dict create corner $corner \
                samples [::secgm::check::count "$what samples" $samples -min 30 -why "the margins take sigma from 30 samples"]]
            foreach key {nominal mean least greatest} {
                dict set row $key [::secgm::check::number "$what $key" [set $key] -above 0]
            }
            dict set row sigma [::secgm::check::number "$what sigma" $sigma -min 0]
        } message]} {
            return -code error -errorcode {SECGM MISMATCH VALUE} $message
        }
        if {[dict get $row least] > [dict get $row mean] || [dict get $row mean] > [dict get $row greatest]} {
            return -code error -errorcode {SECGM MISMATCH VALUE} "$what: the mean is not between the least and the greatest"
        }
        dict set out $figure $row
    }
    if {!$header} {
        return -code error -errorcode {SECGM MISMATCH GARBLED} "$path has no column line"
    }
    foreach figure [dict keys $figures] {
        if {![dict exists $out $figure]} {
            return -code error -errorcode {SECGM MISMATCH MISSING} "$path gives no $cell $figure"
        }
    }
    return $out
}

# Write the spread file through a temporary name
# ROWS is a list of dicts with every column; HEADER, lines that go first as comments.
proc ::secgm::mismatch::write {path rows header} {
    variable columns
    set lines [lmap h $header {string cat "# " $h}]
    lappend lines [join $columns ,]
    foreach r $rows {
        set fields {}
        foreach k $columns {
            if {![dict exists $r $k]} {
                return -code error -errorcode {SECGM MISMATCH USAGE} "a row has no $k"
            }
            set v [dict get $r $k]
            lappend fields [expr {$k in {nominal mean sigma least greatest} ? [format %.6g $v] : $v}]
        }
        lappend lines [join $fields ,]
    }
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
}
