# Measure the OTAs' mismatch spread for the sizer's margins (make mismatch)
#
# usage: tclsh design/mismatch.tcl [-out design/mismatch.csv] [-run build/mismatch] [-j 2]
#
# For each OTA and each figure of the sizer's margins (UGF into 1 pF, the integrator's
# phase margin and the current), the extracted cell is run at every corner of the
# specification without mismatch, and the corner where the figure is weakest (least UGF
# and phase margin, greatest current) is taken. At each such corner, signoff sim runs the
# four OTA benches over 30 mismatch samples with its fixed seeds, and the spread of each
# figure's _mc row there goes into the output: nominal, mean, sigma, least and greatest.
# The layouts must be built (make layout). The output is written only when every run and
# every row was read, through a temporary name.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm mismatch.tcl]
source [file join $root secgm spice.tcl]

proc fail {message} {
    puts stderr "mismatch: [lindex [split $message \n] 0]"
    exit 1
}

# Read the options and check every path before any run
set out [file join $root design mismatch.csv]
set run [file join $root build mismatch]
set jobs 2
if {[llength $argv] % 2} {fail "option '[lindex $argv end]' has no value"}
foreach {k v} $argv {
    switch -- $k {
        -out {set out $v}
        -run {set run $v}
        -j {
            if {[catch {::secgm::check::count "-j" $v -min 1} jobs]} {fail $jobs}
        }
        default {fail "unknown option '$k' (options: -out FILE, -run FOLDER, -j COUNT)"}
    }
}
set out [file normalize $out]
set run [file normalize $run]
if {[file isdirectory $out]} {fail "-out $out is a folder, not a file"}
set dir [file dirname [file normalize $out]]
if {![file isdirectory $dir] || ![file writable $dir]} {fail "-out $out: $dir is not a folder that can be written"}
set path [file normalize $run]
while {![file exists $path]} {set path [file dirname $path]}
if {![file isdirectory $path] || ![file writable $path]} {fail "-run $run: $path is not a folder that can be written"}
if {[file normalize $out] eq [file normalize $run]} {fail "-out and -run name the same path"}
if {[auto_execok signoff] eq ""} {fail "no signoff command on PATH"}
foreach cell {sgm_ota1 sgm_ota2 sgm_vcmi} {
    if {![file isfile [file join $root build mag $cell.mag]]} {fail "no layout build/mag/$cell.mag; run make layout first"}
}

set config signoff/dsm.toml
set benches {ota1_ac ota1_int ota2_ac ota2_int}
set corners [lmap c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {dict get $c name}]

# Run signoff sim at one corner into its own folder and read its values
# The log, beside the run's folder (which signoff wants new), keeps what it printed. A run that exits non-zero while it printed every row
# judged (a missed row exits non-zero too) is read on; one that printed no values fails.
proc sim {tag corner samples} {
    global root run config benches jobs
    set dir [file join $run $tag]
    set log [file join $run $tag.log]
    file delete -force $dir $log
    file mkdir $run
    set cmd [list signoff sim $config {*}$benches --corner $corner --samples $samples -j $jobs --out $dir]
    puts "mismatch: [join $cmd] (log $log)"
    flush stdout
    set code [catch {exec {*}$cmd >& $log} message]
    if {[catch {::secgm::mismatch::samples [file join $dir spec values.csv]} values]} {
        fail "[join $cmd] gave no values ($values); see $log"
    }
    if {$code} {
        set fh [open $log]
        set text [read $fh]
        close $fh
        if {![regexp {\nrow } $text]} {fail "[join $cmd] failed: $message; see $log"}
    }
    return $values
}

# Find the weakest corner of every figure
cd $root
set nominal [dict create]
foreach corner $corners {
    set values [sim nominal-$corner $corner 0]
    foreach which {ota1 ota2} {
        dict for {figure f} $::secgm::mismatch::figures {
            set row ${which}_[dict get $f row]
            if {![dict exists $values $row $corner]} {fail "the run at $corner printed no row $row"}
            dict set nominal $which $figure $corner [dict get $values $row $corner]
        }
    }
}
set at [dict create]
foreach which {ota1 ota2} {
    dict for {figure f} $::secgm::mismatch::figures {
        set corner [::secgm::mismatch::weakest [dict get $nominal $which $figure] [dict get $f sense]]
        dict lappend at $corner [list $which $figure]
    }
}

# Run the samples at each weakest corner and take each figure's spread
set rows {}
dict for {corner wanted} $at {
    set values [sim samples-$corner $corner 30]
    foreach item $wanted {
        lassign $item which figure
        set row ${which}_[dict get $::secgm::mismatch::figures $figure row]_mc
        set list {}
        for {set i 1} {$i <= 30} {incr i} {
            if {![dict exists $values $row "$corner sample $i"]} {fail "the samples at $corner lack $row sample $i"}
            lappend list [dict get $values $row "$corner sample $i"]
        }
        set s [::secgm::mismatch::stats $list]
        lappend rows [dict merge $s [dict create cell $which figure $figure corner $corner \
            nominal [dict get $nominal $which $figure $corner]]]
    }
}
set rows [lsort -command {apply {{a b} {
    set x [string compare [dict get $a cell] [dict get $b cell]]
    expr {$x ? $x : [string compare [dict get $a figure] [dict get $b figure]]}
}}} $rows]

# Write the spread
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {set commit unknown}
if {![catch {exec git -C $root status --porcelain --untracked-files=no} dirty] && $dirty ne ""} {append commit " with uncommitted changes"}
::secgm::mismatch::write $out $rows [list \
    "Mismatch spread of sgm_ota1 and sgm_ota2 at each figure's weakest corner, for the sizer's margins." \
    "Generated by tclsh design/mismatch.tcl (make mismatch); do not edit. Run on commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]," \
    "from signoff sim $config [join $benches] on the extracted cells: each corner without mismatch, then" \
    "--samples 30 at each figure's weakest corner. sigma is the 30 samples' (n - 1); figures are" \
    "ugf (UGF into 1 pF, MHz), pm (the integrator's lesser phase margin, deg) and idd (the current, uA)."]
puts "mismatch: wrote $out"
