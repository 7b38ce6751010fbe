# SNDR of behavioural bitstreams, Tcl against numpy
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set secgm [file join $here .. bin secgm]
set xcheck [file join $here xcheck_fft.py]

# Run numpy's SNDR on files, returning its lines
proc numpy {args} {
    exec python3 $::xcheck {*}$args
}

# Bitstreams: a poor one near 40 dB, two at -6 dBFS, one overloaded
set runs {
    poor     {-amp -46 -n 16384 -bin 11 -settle 1024}
    example  {-amp -6 -n 16384 -bin 11 -settle 1024}
    g0_4096  {-amp -6 -n 4096 -settle 256 -g 0}
    overload {-amp 0 -n 4096 -settle 256}
}
test tcl-against-numpy "Tcl and numpy agree on SNDR within 1 dB on four bitstreams" -body {
    set bad {}
    foreach {name options} $runs {
        set path [file join [temporaryDirectory] $name.txt]
        regexp {sndr_db = (\S+)} [exec tclsh $secgm loop {*}$options -out $path] -> tcl
        regexp {sndr_db = (\S+)} [numpy $path] -> py
        puts [format "%-9s Tcl %8.3f dB  numpy %8.3f dB" $name $tcl $py]
        if {abs($tcl - $py) > 1} {lappend bad $name}
        file delete $path
    }
    set bad
} -result {}
test poor-is-poor "the poor bitstream lies between 35 and 45 dB" -body {
    set path [file join [temporaryDirectory] poor.txt]
    exec tclsh $secgm loop {*}[dict get $runs poor] -out $path
    regexp {sndr_db = (\S+)} [numpy $path] -> py
    file delete $path
    expr {$py > 35 && $py < 45}
} -result 1

# Refuse bad files
test numpy-missing "numpy's check fails on a missing file" -body {
    numpy [file join [temporaryDirectory] no-such.txt]
} -returnCodes error -match glob -result {*xcheck_fft: *no-such.txt*}
test numpy-garbled "numpy's check fails on a line that is not +1 or -1" -body {
    numpy [makeFile "# bin = 5\n# osr = 128\n1\n0.5\n-1" garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 4: '0.5' is not +1 or -1}
test numpy-length "numpy's check fails when N is not a power of two" -body {
    numpy [makeFile "# bin = 3\n# osr = 1\n[join [lrepeat 40 "1\n-1"] \n]" short.txt]
} -returnCodes error -match glob -result {*N 80 is not a power of two}
test numpy-no-bin "numpy's check fails on a file with no tone bin" -body {
    numpy [makeFile "# osr = 128\n1\n-1" nobin.txt]
} -returnCodes error -match glob -result {*no 'bin' in its header}
test numpy-even-bin "numpy's check fails on an even tone bin" -body {
    numpy [makeFile "# bin = 4\n# osr = 1\n[join [lrepeat 32 "1\n-1"] \n]" even.txt]
} -returnCodes error -match glob -result {*tone bin 4 and OSR 1 do not fit N 64}

cleanupTests
