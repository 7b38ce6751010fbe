# .ci/need: the missing Debian packages of a list, installed with one line
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Copy .ci/need into a fresh folder, with a stand-in apt-get that logs its arguments
# APT is the stand-in's exit status. The copy writes its apt-get log under its own build/.
proc setup {name apt} {
    set dir [makeDirectory $name]
    file mkdir [file join $dir .ci] [file join $dir bin]
    file copy -force [file join $::root .ci need] [file join $dir .ci need]
    set fh [open [file join $dir bin apt-get] w]
    puts $fh "#!/bin/sh\necho \"\$*\" >> [file join $dir apt-args.txt]\nexit $apt"
    close $fh
    file attributes [file join $dir bin apt-get] -permissions 0755
    return $dir
}

# Run the copy with its bin first on PATH, and give the exit status, stdout and stderr
proc need {dir args} {
    run_in $dir [file join $dir bin]:$::env(PATH) {*}$args
}
proc run_in {dir path args} {
    set out [file join $dir stdout.txt]
    set err [file join $dir stderr.txt]
    set code 0
    if {[catch {exec env PATH=$path bash [file join $dir .ci need] {*}$args > $out 2> $err}]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "crash"}]
    }
    set texts {}
    foreach f [list $out $err] {
        set fh [open $f]
        lappend texts [string trimright [read $fh] \n]
        close $fh
        file delete $f
    }
    return [list $code {*}$texts]
}
proc args_of {dir} {
    if {![file exists [file join $dir apt-args.txt]]} {return {}}
    set fh [open [file join $dir apt-args.txt]]
    set text [string trimright [read $fh] \n]
    close $fh
    return [split $text \n]
}

test need-nothing "a list whose packages are all present installs nothing and prints nothing" -body {
    set dir [setup present 0]
    list [need $dir "make test" [file join $cases need_present.txt]] [args_of $dir]
} -result {{0 {} {}} {}}
test need-missing "a missing package is installed after one line that names it" -body {
    set dir [setup missing 0]
    list [need $dir "make test" [file join $cases need_missing.txt]] [args_of $dir]
} -result {{0 {make test: installing nokit-tools, which this machine is missing} {}} {{update -q} {install -y -q --no-install-recommends nokit-tools}}}
test need-apt-fails "a failing apt-get fails in one line that names the log" -body {
    set dir [setup fails 100]
    need $dir "make test" [file join $cases need_missing.txt]
} -result {1 {make test: installing nokit-tools, which this machine is missing} {make test: apt-get could not install nokit-tools; see build/need-apt.log}}
test need-garbled "a line without its test fails in one line with the file and line" -body {
    set dir [setup garbled 0]
    list [need $dir "make test" [file join $cases need_garbled.txt]] [args_of $dir]
} -match glob -result {{1 {} {make test: *need_garbled.txt:2 is not a package name and its test}} {}}
test need-no-list "a list that is not there fails in one line" -body {
    need [setup nolist 0] "make test" [file join $cases no_such_list.txt]
} -match glob -result {1 {} {make test: no package list *no_such_list.txt}}
test need-usage "no caller's name is a usage error" -body {
    need [setup usage 0]
} -result {1 {} {.ci/need: usage: .ci/need WHO [LIST]}}
test need-no-apt "without apt-get a missing package fails in one line" -body {
    set dir [setup noapt 0]
    file delete [file join $dir bin apt-get]
    set bin [file join $dir bin]
    foreach tool {bash id mkdir tclsh dirname} {file link -symbolic [file join $bin $tool] [auto_execok $tool]}
    run_in $dir $bin "make test" [file join $::cases need_missing.txt]
} -result {1 {} {make test: nokit-tools missing, and this machine has no apt-get to install them}}
test need-ci-list "the project's list names each package once, with a test, and .ci/run reads it" -body {
    set fh [open [file join $root .ci packages]]
    set names {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^([a-z0-9][a-z0-9.+-]*)\s+\S} $line -> name]} {error "garbled line '$line'"}
        lappend names $name
    }
    close $fh
    set fh [open [file join $root .ci run]]
    set run [read $fh]
    close $fh
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] [expr {"python3-docutils" in $names}] \
        [string match {*.ci/packages*} $run] [regexp {apt-get install[^\n]*python3-docutils} $run]
} -result {1 1 1 0}

cleanupTests
