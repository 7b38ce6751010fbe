# Make targets on bad inputs
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]

# Copy the sources into a fresh folder
# Every entry at the top but build and .git is copied, so the copy starts with no build.
proc tree {name} {
    global root
    set dir [makeDirectory $name]
    foreach entry [glob -nocomplain -tails -directory $root * .*] {
        if {$entry in {. .. build .git}} continue
        file copy [file join $root $entry] [file join $dir $entry]
    }
    return $dir
}

# Write a file under a folder
proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Read a file
proc slurp {path} {
    set fh [open $path rb]
    set text [read $fh]
    close $fh
    return $text
}

# Run make in DIR with PDK_ROOT set to PDK, or unset when PDK is "unset"
# The parent's make flags are dropped, so a -k given to the outer make can't keep the
# inner one going. BIN goes in front of PATH. The result is the exit status and the lines
# on stderr, make's own '***' lines left out.
proc make_in {dir pdk targets {bin ""}} {
    set names {PDK_ROOT MAKEFLAGS MFLAGS MAKELEVEL PATH}
    set keep {}
    foreach v $names {
        if {[info exists ::env($v)]} {dict set keep $v $::env($v)}
    }
    try {
        foreach v {MAKEFLAGS MFLAGS MAKELEVEL} {unset -nocomplain ::env($v)}
        if {$pdk eq "unset"} {unset -nocomplain ::env(PDK_ROOT)} else {set ::env(PDK_ROOT) $pdk}
        if {$bin ne ""} {set ::env(PATH) "$bin:$::env(PATH)"}
        set code [catch {exec make --no-print-directory -C $dir {*}$targets \
            > [file join $dir make.out] 2> [file join $dir make.err]}]
    } finally {
        foreach v $names {unset -nocomplain ::env($v)}
        dict for {v x} $keep {set ::env($v) $x}
    }
    set status 0
    if {$code} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $::errorCode}]
    }
    set lines {}
    foreach line [split [slurp [file join $dir make.err]] \n] {
        if {[string trim $line] eq "" || [regexp {^make(\[\d+\])?: \*\*\*} $line]} continue
        lappend lines $line
    }
    return [list $status $lines]
}

# Check a failure: a non-zero status and exactly one line that matches PATTERN
# The result is "fails" and "one line" when both hold, and what was seen when not.
proc refused {result pattern} {
    lassign $result status lines
    set out [expr {$status != 0 ? "fails" : "status 0"}]
    if {[llength $lines] == 1 && [string match $pattern [lindex $lines 0]]} {
        lappend out "one line"
    } else {
        lappend out $lines
    }
    return $out
}

# Plant a stale cell and marks, as an earlier run would leave them
proc stale_layout {dir} {
    put [file join $dir build mag sgm_ota1.mag] "magic\ntech sky130A\n"
    put [file join $dir build mag sgm_ota1.marks] "0 0 1 1 stale\n"
}

# Make stand-ins for TOOLS in a folder for PATH
# The gnuplot draws a one-line PNG for pfet_01v8, and for anything else it fails after
# opening its PNG, as gnuplot does on a bad data file. The klayout fails the same way. The
# tclsh does nothing, and stands in for secgm/plots.tcl, whose tables a copy has not got.
proc stand_in {tools} {
    set scripts {
        gnuplot {
            png=doc/plots/loop_psd.png
            [ "$1" = -e ] && eval "$2"
            if [ "$dev" = pfet_01v8 ]; then echo "stand-in png" > "$png"; exit 0; fi
            : > "$png"
            echo "gnuplot: stand-in fails" >&2
            exit 1
        }
        klayout {
            for a in "$@"; do case "$a" in png=*) png="${a#png=}";; esac; done
            : > "$png"
            echo "klayout: stand-in fails" >&2
            exit 1
        }
        tclsh {
            exit 0
        }
        signoff {
            exit 0
        }
    }
    set bin [makeDirectory stub-[join $tools -]]
    foreach tool $tools {
        set path [file join $bin $tool]
        put $path "#!/bin/sh\n[string trim [dict get $scripts $tool]]\n"
        file attributes $path -permissions 0755
    }
    return $bin
}

# Draw the clean cell
test layout-clean "make layout draws sgm_ota1 in sky130A with its marks, through a temporary folder" -body {
    set dir [tree clean]
    stale_layout $dir
    lassign [make_in $dir $pdk layout] status
    set mag [slurp [file join $dir build mag sgm_ota1.mag]]
    list $status [regexp -line {^tech sky130A$} $mag] [regexp {<< metal1 >>} $mag] \
        [expr {[file size [file join $dir build mag sgm_ota1.marks]] > 100}] \
        [file exists [file join $dir build sgm_ota1.tmp]]
} -result {0 1 1 1 0}

# Refuse cells the generator can't draw
test layout-l-differs "a generator error fails make layout in one line and leaves no cell" -body {
    set dir [tree ldiff]
    file copy -force [file join $cases sgm_ota1_l_differs.spice] [file join $dir cells sgm_ota1.spice]
    stale_layout $dir
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_ota1: no floorplan fits (1 rows: mosarray: XMP3 differs in l,*"] [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}
test layout-m0 "a device with m=0 fails make layout with the file, line and device" -body {
    set dir [tree m0]
    file copy -force [file join $cases sgm_ota1_m0.spice] [file join $dir cells sgm_ota1.spice]
    stale_layout $dir
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_ota1: */cells/sgm_ota1.spice line 15: XMN3 m=0 is not a whole count of at least 1"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}

test layout-w-tiny "a width under 1 nm fails make layout, never drawn as metres" -body {
    set dir [tree wtiny]
    file copy -force [file join $cases sgm_ota1_w_tiny.spice] [file join $dir cells sgm_ota1.spice]
    stale_layout $dir
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_ota1: XMN3: w=0.0001 l=1 is under 1 nm: sizes are in um"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}

test layout-res-model "a nulling resistor of a model the generator does not draw fails make layout in one line" -body {
    set dir [tree resmodel]
    file copy -force [file join $cases sgm_ota1_res_model.spice] [file join $dir cells sgm_ota1.spice]
    stale_layout $dir
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_ota1: XRZ: resistor model sky130_fd_pr__res_high_po_0p35 is not drawn (sky130_fd_pr__res_xhigh_po_0p35 only)"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}
test layout-res-short "a nulling resistor too short to draw fails make layout in one line" -body {
    set dir [tree resshort]
    file copy -force [file join $cases sgm_ota1_res_short.spice] [file join $dir cells sgm_ota1.spice]
    stale_layout $dir
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_ota1: XRZ: resistor l=0.6 draws a body under 0.5 um"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}

# Draw every cell
test layout-all "make layout draws sgm_ota1, sgm_ota2 and sgm_vcmi with their ports and marks" -body {
    set dir [tree all]
    lassign [make_in $dir $pdk layout] status
    set cells {}
    foreach cell {sgm_ota1 sgm_ota2 sgm_vcmi} {
        set mag [slurp [file join $dir build mag $cell.mag]]
        lappend cells $cell [regexp -line {^tech sky130A$} $mag] [regexp -all -line {^port } $mag] \
            [expr {[file size [file join $dir build mag $cell.marks]] > 100}]
    }
    list $status $cells [regexp -line {^rlabel metal1 .* SR$} [slurp [file join $dir build mag sgm_vcmi.mag]]]
} -result {0 {sgm_ota1 1 6 1 sgm_ota2 1 6 1 sgm_vcmi 1 4 1} 1}
test layout-vcmi-m0 "a device of sgm_vcmi with m=0 fails make layout in one line naming sgm_vcmi" -body {
    set dir [tree vcmim0]
    file copy -force [file join $cases sgm_vcmi_m0.spice] [file join $dir cells sgm_vcmi.spice]
    put [file join $dir build mag sgm_vcmi.mag] "magic\ntech sky130A\n"
    put [file join $dir build mag sgm_vcmi.marks] "0 0 1 1 stale\n"
    set r [make_in $dir $pdk layout]
    list {*}[refused $r "sgm_vcmi: */cells/sgm_vcmi.spice line 9: XMF m=0 is not a whole count of at least 1"] \
        [lsort [glob -nocomplain -tails -directory [file join $dir build mag] *]]
} -result {fails {one line} {sgm_ota1.mag sgm_ota1.marks sgm_ota2.mag sgm_ota2.marks}}

# Refuse a PDK that Magic can't use
test layout-empty-pdk "PDK_ROOT on an empty folder fails make layout and leaves no cell" -body {
    set dir [tree emptypdk]
    stale_layout $dir
    set r [make_in $dir [makeDirectory pdk-empty] layout]
    list {*}[refused $r "make layout: PDK_ROOT '*pdk-empty' holds no sky130A"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}
test layout-no-rc "a sky130A with no Magic rc file fails make layout" -body {
    set dir [tree norc]
    set kit [makeDirectory pdk-norc]
    file mkdir [file join $kit sky130A]
    refused [make_in $dir $kit layout] "make layout: no Magic rc file */sky130A/libs.tech/magic/sky130A.magicrc"
} -result {fails {one line}}
test layout-minimum-tech "an rc file that loads no technology fails the generator, which checks for sky130A" -body {
    set dir [tree mintech]
    set kit [makeDirectory pdk-minimum]
    put [file join $kit sky130A libs.tech magic sky130A.magicrc] "# no technology\n"
    stale_layout $dir
    set r [make_in $dir $kit layout]
    list {*}[refused $r "sgm_ota1: Magic runs technology 'minimum', not sky130A*"] \
        [glob -nocomplain -directory [file join $dir build mag] *]
} -result {fails {one line} {}}

# Refuse a missing PDK in every target that needs it
# all runs ota1, and signoff, faults, png and check-prediction stop in their layout
# prerequisite. The copy
# holds no test files, so a make test that went on would not run this file again.
set nokit [makeDirectory pdk-nokit]
file mkdir [file join $nokit nokit]
set pdktree [tree pdk]
foreach f [glob -directory [file join $pdktree tests] *.test] {file delete $f}
foreach target {all ota1 test char layout signoff faults gmid png analyse check-prediction rebuilt} {
    set name [expr {[dict exists {all ota1 signoff layout faults layout png layout check-prediction layout} $target]
        ? [dict get {all ota1 signoff layout faults layout png layout check-prediction layout} $target] : $target}]
    test pdk-$target "make $target refuses PDK_ROOT unset, empty or with no sky130A, in one line" -body {
        list {*}[refused [make_in $pdktree unset $target] \
                     "make $name: PDK_ROOT is empty or not set, and it must name the folder that holds sky130A"] \
            {*}[refused [make_in $pdktree "" $target] \
                     "make $name: PDK_ROOT is empty or not set, and it must name the folder that holds sky130A"] \
            {*}[refused [make_in $pdktree $nokit $target] "make $name: PDK_ROOT '$nokit' holds no sky130A"]
    } -result {fails {one line} fails {one line} fails {one line}}
}
test pdk-runner "tests/all.tcl refuses an unset PDK_ROOT in one line" -body {
    # Run a copy with no test files, so a runner that went on would run nothing
    set dir [tree runner]
    foreach f [glob -directory [file join $dir tests] *.test] {file delete $f}
    set keep [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    unset -nocomplain env(PDK_ROOT)
    try {
        set code [catch {exec tclsh [file join $dir tests all.tcl] > [file join $dir all.out] 2> [file join $dir all.err]}]
    } finally {
        if {$keep ne ""} {set env(PDK_ROOT) $keep}
    }
    list $code [string trim [slurp [file join $dir all.err]]] [string trim [slurp [file join $dir all.out]]]
} -result {1 {tests/all.tcl: PDK_ROOT is empty or not set, and it must name the folder that holds sky130A} {}}

# Stop make rebuilt before the sign-off reads a stale rebuild
# With no tables it refuses in one line. On the cut-down tables, which hold lengths of 1
# and 2 um at tt alone, the sizer fails. The old build/rebuilt is gone either way.
test rebuilt-no-tables "make rebuilt without tables refuses in one line and leaves no rebuild" -body {
    set dir [tree rebuilt-none]
    put [file join $dir build rebuilt cells sgm_ota1.spice] "stale\n"
    set r [make_in $dir $pdk rebuilt]
    list {*}[refused $r "make rebuilt: no tables in build/lut; run make char first"] \
        [file exists [file join $dir build rebuilt]]
} -result {fails {one line} 0}
test rebuilt-size-fails "a failing sizer stops make rebuilt in one line and leaves no rebuild" -body {
    set dir [tree rebuilt-cut]
    file mkdir [file join $dir build]
    file copy [file join $cases lut-ota] [file join $dir build lut]
    put [file join $dir build rebuilt cells sgm_ota1.spice] "stale\n"
    set r [make_in $dir $pdk rebuilt]
    list {*}[refused $r "secgm: size: *"] [file exists [file join $dir build rebuilt]]
} -result {fails {one line} 0}

# Stop make loop at its first failing run
test loop-osr "OSR 100 fails make loop at its first run in one line and leaves no old sweep" -body {
    set dir [tree loop]
    set design [file join $dir design dsm.tcl]
    set text [slurp $design]
    if {![regsub -line {^dict set design osr 128$} $text {dict set design osr 100} text]} {error "no osr line in design/dsm.tcl"}
    put $design $text
    foreach f {table.md sweep_g.txt sweep_g0.txt psd_g.txt psd_g0.txt} {
        put [file join $dir build loop $f] "stale\n"
    }
    set r [make_in $dir $pdk loop]
    list {*}[refused $r "secgm: *OSR '100'*"] [file exists [file join $dir build loop]] \
        {*}[refused [make_in $dir $pdk loop-plots] "make loop-plots: no sweeps in build/loop*"]
} -result {fails {one line} 0 fails {one line}}

# Keep the committed plots when gnuplot fails
test loop-plots-gnuplot-fails "a failing gnuplot fails make loop-plots and leaves the old PNGs" -body {
    set dir [tree loopplots]
    foreach f {sweep_g.txt sweep_g0.txt psd_g.txt psd_g0.txt} {
        put [file join $dir build loop $f] "-6 80\n"
    }
    set r [make_in $dir $pdk loop-plots [stand_in gnuplot]]
    set same {}
    foreach f {loop_psd.png loop_sweep.png} {
        lappend same [expr {[slurp [file join $dir doc plots $f]] eq [slurp [file join $root doc plots $f]]}]
    }
    list {*}[refused $r "gnuplot: stand-in fails"] $same [glob -nocomplain -directory [file join $dir doc plots] *.tmp.png]
} -result {fails {one line} {1 1} {}}
test plots-gnuplot-fails "make plots renames a PNG that gnuplot drew, and stops at one it failed on" -body {
    set dir [tree plots]
    file mkdir [file join $dir build lut sky130A tt_t27]
    set r [make_in $dir $pdk plots [stand_in {gnuplot tclsh}]]
    set same {}
    foreach d {nfet_01v8 nfet_01v8_lvt} {
        set f [file join doc plots $d.png]
        lappend same [expr {[slurp [file join $dir $f]] eq [slurp [file join $root $f]]}]
    }
    list {*}[refused $r "gnuplot: stand-in fails"] [slurp [file join $dir doc plots pfet_01v8.png]] $same \
        [glob -nocomplain -directory [file join $dir doc plots] *.tmp.png]
} -result {fails {one line} {stand-in png
} {1 1} {}}

test png-klayout-fails "a failing klayout fails make png and leaves the old PNG" -body {
    set dir [tree png]
    set r [make_in $dir $pdk png [stand_in {klayout signoff}]]
    set f [file join doc sgm_ota1_layout.png]
    list {*}[refused $r "klayout: stand-in fails"] [expr {[slurp [file join $dir $f]] eq [slurp [file join $root $f]]}] \
        [glob -nocomplain -directory [file join $dir doc] *.tmp.png]
} -result {fails {one line} 1 {}}

# Refuse m=0 in the analysis too, before any loop or table work
test analyse-m0 "a device with m=0 fails make analyse with the file, line and device" -body {
    set dir [tree analyse]
    file copy -force [file join $cases sgm_ota1_m0.spice] [file join $dir cells sgm_ota1.spice]
    file mkdir [file join $dir build lut sky130A]
    refused [make_in $dir $pdk analyse] \
        "secgm: analyse: */cells/sgm_ota1.spice line 15: XMN3 m=0 is not a whole count of at least 1"
} -result {fails {one line}}
test analyse-no-tables "make analyse without tables fails in one line and writes no report" -body {
    set dir [tree analyse-nolut]
    list {*}[refused [make_in $dir $pdk analyse] "make analyse: no tables in build/lut; run make char first"] \
        [glob -nocomplain -directory [file join $dir build] analyse-ota1.md*]
} -result {fails {one line} {}}

cleanupTests
