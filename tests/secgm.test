# Command line: loop, sweep and sndr refuse bad inputs
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set secgm [file join $root bin secgm]

# Run bin/secgm and give its exit status, its output and its error lines
proc run {args} {
    set out [file join [temporaryDirectory] stdout.txt]
    set err [file join [temporaryDirectory] stderr.txt]
    set status 0
    if {[catch {exec tclsh $::secgm {*}$args >$out 2>$err}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set texts {}
    foreach path [list $out $err] {
        set fh [open $path]
        lappend texts [string trimright [read $fh] \n]
        close $fh
        file delete $path
    }
    return [list $status {*}$texts]
}

# Give the status and the error line of a refused run
# A refusal prints nothing on stdout and exactly one line on stderr.
proc refused {args} {
    lassign [run {*}$args] status out err
    if {$out ne "" || [llength [split $err \n]] != 1} {
        return [list $status "stdout '$out', stderr '$err'"]
    }
    return [list $status $err]
}

# Write a bitstream file of the loop, N 4096
puts "secgm.test: a 4096-cycle bitstream"
set bits [file join [temporaryDirectory] bits.txt]
lassign [run loop -n 4096 -out $bits] status
if {$status} {error "bin/secgm loop -n 4096 failed"}
set fh [open $bits]
set lines [split [string trimright [read $fh] \n] \n]
close $fh
set header [lsearch -all -inline -glob $lines #*]
set body [lsearch -all -inline -not -glob $lines #*]

# Refuse a bitstream whose header does not match its bits
test sndr-header-n "a file cut short, or grown, against its header's n is refused" -body {
    set short [makeFile [join [concat $header [lrange $body 0 end-1]] \n] short.txt]
    set long [makeFile [join [concat $header $body 1] \n] long.txt]
    list [refused sndr -in $short] [refused sndr -in $long]
} -match glob -result {{1 {secgm: sndr: *short.txt holds 5119 bits, but its header's n and settle give 5120}} {1 {secgm: sndr: *long.txt holds 5121 bits, but its header's n and settle give 5120}}}

# Refuse a record with no tone
test sndr-all-plus "a record of all +1 bits has no SNDR" -body {
    set path [makeFile [join [concat $header [lrepeat [llength $body] 1]] \n] plus.txt]
    refused sndr -in $path
} -match glob -result {1 {secgm: sndr: *plus.txt: SNDR or SNR is undefined: *}}

# Refuse a clock that is not positive
test fs-not-positive "loop -fs 0 and -fs -256e3, and sndr -fs 0 -psd, are refused and write nothing" -body {
    set psd [file join [temporaryDirectory] psd.txt]
    list [refused loop -fs 0 -n 4096 -psd $psd] [refused loop -fs -256e3 -n 4096] \
        [refused sndr -in $bits -fs 0 -psd $psd] [file exists $psd]
} -result {{1 {secgm: loop: -fs 0 must be above 0}} {1 {secgm: loop: -fs -256e3 must be above 0}} {1 {secgm: sndr: -fs 0 must be above 0}} 0}
test fs-without-psd "sndr -fs without -psd is refused, because it would be ignored" -body {
    refused sndr -in $bits -fs 256e3
} -result {1 {secgm: sndr: -fs sets only the spectrum's frequencies; give it with -psd}}

# Refuse gains and g of the wrong sign before any figure is printed
test gains-sign "-k2 0, -k2 -1, -g -0.5 and -k1 0 are refused before the loop runs" -body {
    list [refused loop -k2 0] [refused loop -k2 -1] [refused loop -g -0.5] [refused loop -k1 0]
} -result {{1 {secgm: loop: -k2 0 must be above 0}} {1 {secgm: loop: -k2 -1 must be above 0}} {1 {secgm: loop: -g -0.5 must be at least 0: a negative g makes the resonator's zeros real}} {1 {secgm: loop: -k1 0 must be above 0}}}

# Refuse values that are not finite, and a g past the band
# At OSR 128 the bound is tan(pi/128)^2 / c2 = 6.026e-4 with c2 = 1.
test not-finite "-amp NaN, -amp -inf, -g 10 and sweep -from -inf name the option and the cause" -body {
    list [refused loop -amp NaN] [refused loop -amp -inf] [refused loop -g 10] [refused sweep -from -inf]
} -result {{1 {secgm: loop: -amp 'NaN' is not a number}} {1 {secgm: loop: -amp '-inf' is not a number}} {1 {secgm: loop: -g 10 must be at most 0.0006026: a larger g puts the resonator's zero above the band edge at OSR 128}} {1 {secgm: sweep: -from '-inf' is not a number}}}
test g-band-edge "g just inside the band runs, and just past it is refused" -body {
    list [lindex [run loop -n 4096 -g 0.0006] 0] [refused loop -n 4096 -g 0.00061]
} -result {0 {1 {secgm: loop: -g 0.00061 must be at most 0.0006026: a larger g puts the resonator's zero above the band edge at OSR 128}}}
test amp-bounds "-amp -300 runs, -amp -301 and +21 are refused" -body {
    list [lindex [run loop -n 4096 -amp -300] 0] [refused loop -amp -301] [refused loop -amp 21]
} -result {0 {1 {secgm: loop: -amp -301 must be at least -300}} {1 {secgm: loop: -amp 21 must be at most 20}}}

# Hold the sweep to whole steps that end on -to
test sweep-step-written "-step 2 and -step 2.0 are the same, and half a step short is refused" -body {
    list [refused sweep -from -5 -to 0 -step 2] [refused sweep -from -5 -to 0 -step 2.0]
} -result [lrepeat 2 {1 {secgm: sweep: -to 0 lies 2.5 steps of -step 2 above -from -5, but the sweep must end on -to in whole steps}}]
test sweep-step-large "-step 40 over 5 dB and -step 300 over 120 dB are refused" -body {
    list [refused sweep -from -5 -to 0 -step 40] [refused sweep -step 300]
} -result {{1 {secgm: sweep: -to 0 lies 0.125 steps of -step 40 above -from -5, but the sweep must end on -to in whole steps}} {1 {secgm: sweep: -to 0 lies 0.4 steps of -step 300 above -from -120, but the sweep must end on -to in whole steps}}}
test sweep-ends-on-to "a sweep in whole steps ends exactly on -to" -body {
    lassign [run sweep -n 4096 -from -120 -to -60 -step 20] status out
    list $status [lmap line [lsearch -all -inline -regexp [split $out \n] {^-?[0-9]}] {lindex $line 0}]
} -result {0 {-120.00 -100.00 -80.00 -60.00}}
test sweep-points "one point, a step of 0 and more than 1001 points are refused" -body {
    list [refused sweep -from 0 -to 0 -step 2] [refused sweep -step 0] [refused sweep -step 0.1]
} -result {{1 {secgm: sweep: -to 0 must lie at least one -step above -from 0}} {1 {secgm: sweep: -step 0 must be above 0}} {1 {secgm: sweep: -120 to 0 dBFS in steps of 0.1 dB is 1201 points, more than 1001}}}

# Give every amplitude of a fine sweep its own row
# -step 0.001 needs 3 decimals, so the eleven rows from -6 to -5.99 read apart and the peak
# names one of them. The sweep never reaches 0 dB of SNDR: it writes its table, exits 0 and
# notes that it gives no dynamic range.
test sweep-fine-step "a 0.001 dB step prints three decimals, and the peak names its row" -body {
    set path [file join [temporaryDirectory] fine.txt]
    lassign [run sweep -from -6 -to -5.99 -step 0.001 -n 4096 -out $path] status out err
    set amps [lmap line [lsearch -all -inline -regexp [split $out \n] {^-?[0-9]}] {lindex $line 0}]
    regexp -line {^peak_amp_dbfs = (\S+)$} $out -> peak
    set fh [open $path]
    set rows [lsearch -all -inline -regexp [split [read $fh] \n] {^-?[0-9]}]
    close $fh
    file delete $path
    list $status [llength $amps] [llength [lsort -unique $amps]] [lindex $amps 0] [lindex $amps end] \
        [expr {$peak in $amps}] [llength $rows] [regexp -line {^dr_db} $out] $err
} -result {0 11 11 -6.000 -5.990 1 11 0 {secgm: sweep: note: no dynamic range: SNDR never falls to 0 dB in the sweep: start it at a lower amplitude}}
test sweep-nine-decimals "nine decimals are printed, and ten are refused before any run" -body {
    lassign [run sweep -from -6 -to -5.999999999 -step 0.000000001 -n 4096] status out
    list $status [lmap line [lsearch -all -inline -regexp [split $out \n] {^-?[0-9]}] {lindex $line 0}] \
        [refused sweep -from -6 -to -5.9999999999 -step 0.0000000001 -n 4096]
} -result {0 {-6.000000000 -5.999999999} {1 {secgm: sweep: -to -5.9999999999 needs more than 9 decimals; the table gives amplitudes to at most 9}}}
test sweep-all-under-zero "a sweep whose SNDR is under 0 dB at its top exits 0 with a note" -body {
    lassign [run sweep -from -250 -to -200 -step 25 -n 4096] status out err
    list $status [regexp -line {^dr_db} $out] $err
} -result {0 0 {secgm: sweep: note: no dynamic range: SNDR is at or below 0 dB at the sweep's highest amplitude}}

# Warn of overload, and run
test overload-loop "loop -amp 3 runs, exits 0 and says that the input overloads the loop" -body {
    lassign [run loop -n 4096 -amp 3] status out err
    list $status $err [regexp -line {^sndr_db = } $out]
} -result {0 {secgm: loop: note: -amp 3 dBFS is above full scale, so the input overloads the loop} 1}
test overload-sweep "sweep -to 10 runs, exits 0 and says that the input overloads the loop" -body {
    lassign [run sweep -n 4096 -from -140 -to 10 -step 50] status out err
    list $status $err [regexp -line {^dr_db = } $out]
} -result {0 {secgm: sweep: note: -to 10 dBFS is above full scale, so the input overloads the loop} 1}

# Refuse options given wrongly
test option-twice "an option given twice is refused" -body {
    refused loop -amp -6 -amp -3
} -result {1 {secgm: loop: option '-amp' is given twice}}
test option-no-value "an option with no value, an empty one, or another option as its value, is refused" -body {
    list [refused loop -n] [refused loop -out -n 4096] [refused loop -out {}]
} -result {{1 {secgm: loop: option '-n' needs a value}} {1 {secgm: loop: option '-out' needs a value}} {1 {secgm: loop: option '-out' needs a value}}}
test option-unknown "an unknown option is refused in one line that lists the options" -body {
    refused sndr -in $bits -gain 3
} -result {1 {secgm: sndr: unknown option '-gain' (options: -in, -bin, -osr, -settle, -psd, -fs)}}
test option-counts "counts must be whole, decimal and inside their bounds" -body {
    list [refused loop -n 1e4] [refused loop -n 010] [refused loop -n 2097152] [refused loop -settle -1] \
        [refused loop -delay 2] [refused loop -osr 0]
} -result {{1 {secgm: loop: -n '1e4' is not a whole count}} {1 {secgm: loop: -n 010 must be at least 16}} {1 {secgm: loop: -n 2097152 must be at most 1048576: the FFT of 1048576 samples already takes 40 s in Tcl}} {1 {secgm: loop: -settle '-1' is not a whole count}} {1 {secgm: loop: -delay 2 must be at most 1: 0 is the phase table's loop, 1 adds a cycle of delay}} {1 {secgm: loop: -osr 0 must be at least 1}}}
test option-bin "a tone bin of nan is refused as not a number" -body {
    refused loop -bin nan
} -result {1 {secgm: loop: -bin 'nan' is not a number}}
test option-outputs "an output into a missing folder, onto a folder, or twice onto one file is refused" -body {
    set dir [temporaryDirectory]
    list [refused loop -out [file join $dir no-such x.txt]] [refused loop -out $dir] \
        [refused loop -out [file join $dir a.txt] -psd [file join $dir a.txt]]
} -match glob -result {{1 {secgm: loop: -out */no-such/x.txt: there is no folder */no-such}} {1 {secgm: loop: -out * is a folder, not a file}} {1 {secgm: loop: -psd and -out name the same file */a.txt}}}
test option-words "a stray word, no command and an unknown command are refused" -body {
    list [refused loop 4096] [refused] [refused bogus]
} -result {{1 {secgm: loop: unexpected words: 4096}} {1 {secgm: no command given; 'bin/secgm help' lists the commands}} {1 {secgm: unknown command 'bogus'; 'bin/secgm help' lists the commands}}}
test option-design "a missing design file, or one with a bad input, is refused naming the file" -body {
    set bad [makeFile "dict set design osr 0" bad-design.tcl]
    list [refused loop -design [file join [temporaryDirectory] no-such.tcl]] [refused loop -design $bad]
} -match glob -result {{1 {secgm: loop: no design file */no-such.tcl}} {1 {secgm: loop: */bad-design.tcl gives no fs}}}
test sndr-settle "a settle that leaves under 16 bits is refused" -body {
    refused sndr -in $bits -settle 5105
} -match glob -result {1 {secgm: sndr: settle 5105 leaves fewer than 16 of the 5120 bits in *bits.txt}}
test sndr-header-value "a header value of the wrong kind is refused naming the file and the key" -body {
    set lines [lmap line $header {expr {[string match "# osr = *" $line] ? "# osr = 0x80" : $line}}]
    set path [makeFile [join [concat $lines $body] \n] hex.txt]
    refused sndr -in $path
} -match glob -result {1 {secgm: sndr: *hex.txt: header osr '0x80' is not a whole count}}

file delete $bits
cleanupTests
