# Coherent spectrum, SNDR and peak search
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set secgm [file join $root bin secgm]
source [file join $root secgm spectrum.tcl]
set pi [expr {acos(-1)}]

# Sum sines {amplitude bin} over N samples, plus an offset
proc tones {n offset args} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x $offset
        foreach {amp bin} $args {
            set x [expr {$x + $amp * sin(2 * $::pi * $bin * $i / $n + 0.3 * $bin)}]
        }
        lappend out $x
    }
    return $out
}

# Gaussian noise of standard deviation SIGMA, seeded
proc gauss {n sigma seed} {
    expr {srand($seed)}
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * $::pi * rand())}]
    }
    return $out
}

# The hand cases: each is {samples osr bin sndr_db snr_db}
# 1. N 8192, OSR 128, so the band ends at bin 32. A sine of 0.5 at bin 5, its third
#    harmonic of 0.005 at bin 15, and a tone of 0.005 at bin 31 whose upper bin is the
#    band's last: SNDR = 10 log10(0.25 / (2 x 0.005^2)) = 36.990 dB, and SNR, without the
#    harmonic, 40 dB. A DC offset of 0.2 falls in bins 0 and 1 and a tone of 0.3 at bin 34
#    in bins 33 to 35, all outside.
# 2. A sine of 0.5 at bin 1001 plus seeded Gaussian noise, N 65536, OSR 1. Each bin of
#    the Hann-windowed noise holds P 3N/8 for a noise of mean power P, and the sine's
#    three bins hold 3 A^2 N^2 / 32, so over M = N/2 - 3 noise bins
#    SNDR = 10 log10(A^2 N / (4 M P)), with P the noise's mean square (about 1e-4).
proc handcases {} {
    set n 65536
    set m [expr {$n / 2 - 3}]
    set noise [gauss $n 0.01 1]
    set sum 0.0
    foreach x $noise {set sum [expr {$sum + $x * $x}]}
    set power [expr {$sum / $n}]
    set sine [tones $n 0 0.5 1001]
    return [list \
        [list [tones 8192 0.2 0.5 5 0.005 15 0.005 31 0.3 34] 128 5 [expr {10 * log10(5000)}] 40.0] \
        [list [lmap a $sine b $noise {expr {$a + $b}}] 1 1001 [expr {10 * log10(0.25 * $n / (4 * $m * $power))}] {}]]
}
set cases [handcases]

# Measure the hand cases in an interpreter that has sourced SOURCE
# Returns each figure less its hand value, in dB.
proc errors {source} {
    set i [interp create]
    try {
        $i eval [list source $source]
        set out {}
        foreach c $::cases {
            lassign $c samples osr bin sndr snr
            set got [$i eval [list ::secgm::spectrum::sndr $samples $osr $bin]]
            lappend out [expr {[dict get $got sndr_db] - $sndr}]
            if {$snr ne ""} {lappend out [expr {[dict get $got snr_db] - $snr}]}
        }
        return $out
    } finally {
        interp delete $i
    }
}

# Apply a planted bug to a copy of spectrum.tcl
proc planted {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir [file join $dir secgm]
    file copy [file join $::root secgm spectrum.tcl] [file join $dir secgm spectrum.tcl]
    exec patch -s -p1 -d $dir -i [file join $::root tests faults $name.patch]
    return [file join $dir secgm spectrum.tcl]
}

# Hold SNDR against the hand calculations
test hand-sndr "SNDR and SNR of known tones, and SNDR of known white noise, within 0.1 dB" -body {
    set bad {}
    foreach e [errors [file join $root secgm spectrum.tcl]] {
        if {abs($e) > 0.1} {lappend bad [format %.3f $e]}
    }
    set bad
} -result {}
test hand-signal-dbfs "a 0.5 sine reads -6.02 dBFS" -body {
    format %.2f [dict get [::secgm::spectrum::sndr [lindex $cases 0 0] 128 5] signal_dbfs]
} -result -6.02
foreach name {spectrum_noise_doubled spectrum_swapped} {
    test hand-planted-$name "planted bug $name moves every hand figure by more than 0.1 dB" -body {
        set caught 0
        set copy [planted $name]
        foreach e [errors $copy] {
            if {abs($e) > 0.1} {incr caught}
        }
        file delete -force [file dirname [file dirname $copy]]
        set caught
    } -result 3
}
test hand-noise-factor-2 "a factor of 2 in the noise moves SNDR by 3 dB" -body {
    lassign [lindex $cases 1] samples osr bin
    set a [dict get [::secgm::spectrum::sndr $samples $osr $bin] sndr_db]
    set louder [lmap x $samples s [tones 65536 0 0.5 1001] {expr {$s + sqrt(2) * ($x - $s)}}]
    set b [dict get [::secgm::spectrum::sndr $louder $osr $bin] sndr_db]
    format %.2f [expr {$a - $b}]
} -result 3.01

# Check the record and the tone
test check-length "an N that is not a power of two is an error" -body {
    set out {}
    foreach n {4095 4097 6144 8 x} {
        catch {::secgm::spectrum::check $n 1 3} message
        lappend out [string match "N '$n' is not a power of two*" $message]
    }
    set out
} -result {1 1 1 1 1}
test check-not-coherent "a tone at a fractional bin is not coherent" -body {
    ::secgm::spectrum::check 4096 128 4.5
} -returnCodes error -result {tone bin 4.5 is not coherent: N 4096 samples must hold a whole number of cycles}
test check-even "an even tone bin is an error" -body {
    ::secgm::spectrum::check 4096 128 4
} -returnCodes error -match glob -result {tone bin 4 is even*}
test check-garbled-bin "a tone bin that is not a number is an error" -body {
    ::secgm::spectrum::check 4096 128 five
} -returnCodes error -result {tone bin 'five' is not a number}
test check-band-limits "bins 3 and 5 fit a band of 16 bins; 1 and 7 do not" -body {
    set out {}
    foreach bin {1 3 5 7} {
        lappend out [catch {::secgm::spectrum::check 4096 128 $bin}]
    }
    set out
} -result {1 0 0 1}
test check-band-edge "an OSR that puts the band edge between bins is an error" -body {
    ::secgm::spectrum::check 4096 3 5
} -returnCodes error -match glob -result {OSR '3' does not put*}
test tone-choice "the default tone is the highest odd bin whose third harmonic is in band" -body {
    list [::secgm::spectrum::tone 4096 128] [::secgm::spectrum::tone 16384 128] [::secgm::spectrum::tone 65536 128]
} -result {5 21 85}
test tone-none "a band too narrow for any tone is an error" -body {
    ::secgm::spectrum::tone 1024 128
} -returnCodes error -match glob -result {tone bin 3:*}
test sndr-garbled-sample "a sample that is not a number is an error" -body {
    ::secgm::spectrum::sndr [lreplace [lrepeat 64 1] 7 7 x] 2 3
} -returnCodes error -result {sample 7 is 'x', not a number}
test sndr-no-noise "a record with no noise in the band is undecided, an error" -body {
    ::secgm::spectrum::sndr [lrepeat 64 0.0] 2 3
} -returnCodes error -match glob -result {SNDR or SNR is undefined*}

# Refuse records with no tone or no noise
# A constant or alternating bitstream leaves only FFT rounding, about -320 dB of the
# record's power, in the band.
test sndr-no-tone "all +1, all -1 and alternating bits are undefined, never a figure" -body {
    set alternate {}
    for {set i 0} {$i < 4096} {incr i} {lappend alternate [expr {$i % 2 ? 1 : -1}]}
    lmap bits [list [lrepeat 4096 1] [lrepeat 4096 -1] $alternate] {
        list [catch {::secgm::spectrum::sndr $bits 128 5} message] [string match {SNDR or SNR is undefined*} $message]
    }
} -result {{1 1} {1 1} {1 1}}

# Hold the floor, -250 dB of the record's power, from both sides
# N 4096, OSR 128: DC 1 puts 5 N^2 / 16 in bins 0 and 1, and a sine of amplitude A at
# bin 5 puts 3 A^2 N^2 / 32 in bins 4 to 6, 0.3 A^2 of the record. The floor 1e-25 is
# then met at A = 5.8e-13. Each case has a second tone of 0.01 at bin 13, clear of the
# harmonics' bins, so only the small tone decides. A tone twice above is measured, and
# one twice below is none.
proc floorcase {signal noise} {
    set out {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend out [expr {1 + $signal * sin(2 * $::pi * 5 * $i / 4096) + $noise * sin(2 * $::pi * 13 * $i / 4096)}]
    }
    return $out
}
test sndr-floor-signal "a signal twice above the floor is measured; twice below it, none" -body {
    set above [dict get [::secgm::spectrum::sndr [floorcase 1.15e-12 0.01] 128 5] sndr_db]
    set below [catch {::secgm::spectrum::sndr [floorcase 2.9e-13 0.01] 128 5} message]
    list [format %.1f $above] $below [string match {SNDR or SNR is undefined*} $message]
} -result {-198.8 1 1}
test sndr-floor-noise "noise twice above the floor is measured; twice below it, none" -body {
    set above [dict get [::secgm::spectrum::sndr [floorcase 0.01 1.15e-12] 128 5] sndr_db]
    set below [catch {::secgm::spectrum::sndr [floorcase 0.01 2.9e-13] 128 5} message]
    list [format %.1f $above] $below [string match {SNDR or SNR is undefined*} $message]
} -result {198.8 1 1}

# Find the peak
set sweeps {
    middle {{-40 40.5} {-20 61.2} {-8 74.9} {-6 75.1} {-3 72.0} {0 30.0}}
    low    {{-40 95.0} {-20 61.2} {-8 74.9} {-6 75.1} {-3 72.0} {0 30.0}}
    high   {{-40 40.5} {-20 61.2} {-8 74.9} {-6 75.1} {-3 72.0} {0 80.0}}
}
foreach {name sweep} $sweeps {
    test peak-$name "the peak is found in ascending and descending order ($name)" -body {
        list [::secgm::spectrum::peak $sweep] [::secgm::spectrum::peak [lreverse $sweep]]
    } -result [lrepeat 2 [dict get {middle {amp_dbfs -6 sndr_db 75.1} low {amp_dbfs -40 sndr_db 95.0} high {amp_dbfs 0 sndr_db 80.0}} $name]]
}
test peak-shuffled "the peak is found in a shuffled sweep" -body {
    ::secgm::spectrum::peak {{-3 72.0} {-40 40.5} {-6 75.1} {0 30.0} {-20 61.2} {-8 74.9}}
} -result {amp_dbfs -6 sndr_db 75.1}
test peak-garbled "an empty sweep or a garbled point is an error" -body {
    list [catch {::secgm::spectrum::peak {}} a] $a [catch {::secgm::spectrum::peak {{-6 75} {-3 n/a}}} b] $b
} -result {1 {the sweep is empty} 1 {sweep point '-3 n/a' is not an amplitude and an SNDR}}

# Find the dynamic range
test dr-hand-values "SNDR -5 dB at -100 dBFS and +5 dB at -90 dBFS cross 0 dB at -95 dBFS" -body {
    set sweep {{-110 -15} {-100 -5} {-90 5} {-80 15}}
    list [::secgm::spectrum::dr $sweep] [::secgm::spectrum::dr [lreverse $sweep]]
} -result {95.0 95.0}
test dr-dip "a dip below 0 dB above the first crossing sets the range" -body {
    set sweep {{-110 -10} {-100 5} {-90 -1} {-80 9} {-70 19}}
    list [::secgm::spectrum::dr $sweep] [::secgm::spectrum::dr [lreverse $sweep]]
} -result {89.0 89.0}
test dr-no-crossing "a sweep that never reaches 0 dB, or never leaves it, is an error" -body {
    list [catch {::secgm::spectrum::dr {{-60 20} {-40 40}}} a] $a [catch {::secgm::spectrum::dr {{-60 -20} {-40 0}}} b] $b
} -result {1 {SNDR never falls to 0 dB in the sweep: start it at a lower amplitude} 1 {SNDR is at or below 0 dB at the sweep's highest amplitude}}

# Read bitstream files
test read-roundtrip "a written bitstream reads back with its header" -body {
    set path [file join [temporaryDirectory] bits.txt]
    ::secgm::spectrum::writebits $path {1 -1 -1 1} {"made by: a test" "bin = 5" "osr = 128"}
    set r [::secgm::spectrum::readbits $path]
    file delete $path
    list [dict get $r bits] [dict get $r header]
} -result {{1 -1 -1 1} {bin 5 osr 128}}
test read-missing "a missing bitstream file is an error" -body {
    ::secgm::spectrum::readbits [file join [temporaryDirectory] no-such.txt]
} -returnCodes error -match glob -result {no bitstream file*no-such.txt}
test read-folder "a folder in place of a bitstream file is an error naming it" -body {
    ::secgm::spectrum::readbits [temporaryDirectory]
} -returnCodes error -result "no bitstream file [temporaryDirectory]"
test read-garbled "a line that is not +1 or -1 is an error naming the line" -body {
    set out {}
    foreach bad {0 0.5 1e0 x {+1 -1}} {
        set path [makeFile "# bin = 5\n1\n-1\n$bad\n1" garbled.txt]
        catch {::secgm::spectrum::readbits $path} message
        lappend out [string match "*garbled.txt line 4: '$bad' is not +1 or -1" $message]
    }
    set out
} -result {1 1 1 1 1}
test read-empty "a file with no bits is an error" -body {
    ::secgm::spectrum::readbits [makeFile "# bin = 5" empty.txt]
} -returnCodes error -match glob -result {*empty.txt holds no bits}

# Hold the header's length against the bits
test read-header-length "n and settle of the header must give the count of bits" -body {
    set out {}
    foreach {n settle bits} {4 2 6  4 2 5  4 2 7  4 {} 4  4 {} 3  4 {} 6} {
        set text "# n = $n\n"
        if {$settle ne ""} {append text "# settle = $settle\n"}
        append text [join [lrepeat $bits 1] \n]
        set path [makeFile $text length.txt]
        lappend out [catch {::secgm::spectrum::readbits $path} message]
    }
    list $out $message
} -result {{0 1 1 0 1 1} {*length.txt holds 6 bits, but its header's n and settle give 4}} -match glob
test read-header-garbled "a header n or settle that is not a whole count is an error" -body {
    lmap header {{n = 4.5} {n = -4} {settle = x}} {
        catch {::secgm::spectrum::readbits [makeFile "# $header\n1\n-1\n1\n1" count.txt]} message
        string match "*count.txt: header * is not a whole count" $message
    }
} -result {1 1 1}

# Write through a temporary name
test write-no-folder "a write into a missing folder fails and leaves nothing" -body {
    set dir [file join [temporaryDirectory] no-such]
    list [catch {::secgm::spectrum::writebits [file join $dir bits.txt] {1 -1} {}}] [file exists $dir]
} -result {1 0}
test write-no-temporary "a written file leaves no temporary file beside it" -body {
    set dir [file join [temporaryDirectory] written]
    file mkdir $dir
    ::secgm::spectrum::writebits [file join $dir bits.txt] {1 -1} {"made by: a test"}
    set files [lsort [glob -tails -directory $dir *]]
    file delete -force $dir
    set files
} -result bits.txt

# Write a spectrum file
# A full-scale sine at bin 2 of 16 samples, fs 16 kHz: bin k lies at k fs/N = k kHz, the
# tone's bin at 0 dB and, under the Hann window, each neighbour at half the amplitude,
# 20 log10(0.5) = -6.021 dB. Bins 0 to N/2 are written.
test writepsd-hand "the spectrum file gives k fs/N and the Hann tone's hand levels" -body {
    set bits {}
    for {set i 0} {$i < 16} {incr i} {lappend bits [expr {sin(2 * acos(-1) * 2 * $i / 16)}]}
    set path [file join [temporaryDirectory] psd.txt]
    ::secgm::spectrum::writepsd $path $bits 16e3 {"made by: a test"}
    set lines [split [string trim [viewFile $path]] \n]
    file delete $path
    list [lindex $lines 0] [llength $lines] [lrange $lines 3 5]
} -result {{# made by: a test} 11 {{1000 -6.021} {2000 0.000} {3000 -6.021}}}
test writepsd-no-folder "a spectrum written into a missing folder fails and leaves nothing" -body {
    set dir [file join [temporaryDirectory] no-such-psd]
    list [catch {::secgm::spectrum::writepsd [file join $dir psd.txt] {1 -1 1 -1} 4 {}}] [file exists $dir]
} -result {1 0}

# Run the command line
test cli-loop "secgm loop writes the bitstream and prints sndr_db; secgm sndr reads it back" -body {
    set path [file join [temporaryDirectory] loop.txt]
    set out [exec tclsh $secgm loop -amp -6 -n 16384 -bin 11 -settle 1024 -out $path]
    regexp {sndr_db = (\S+)} $out -> a
    set back [exec tclsh $secgm sndr -in $path]
    regexp {sndr_db = (\S+)} $back -> b
    set r [::secgm::spectrum::readbits $path]
    file delete $path
    list [expr {$a > 70}] [expr {$a == $b}] [llength [dict get $r bits]] [dict get $r header settle]
} -result {1 1 17408 1024}
test cli-bad-n "secgm loop with an N that is not a power of two fails with the reason" -body {
    exec tclsh $secgm loop -n 5000
} -returnCodes error -match glob -result {secgm: loop: N '5000' is not a power of two*}
test cli-bad-bin "secgm loop with a tone bin that is not coherent fails with the reason" -body {
    exec tclsh $secgm loop -n 4096 -bin 4.5
} -returnCodes error -result {secgm: loop: tone bin 4.5 is not coherent: N 4096 samples must hold a whole number of cycles}
test cli-sndr-missing "secgm sndr on a missing file fails" -body {
    exec tclsh $secgm sndr -in [file join [temporaryDirectory] no-such.txt]
} -returnCodes error -match glob -result {secgm: sndr: no bitstream file*}
test cli-sndr-no-bin "secgm sndr on a file with no tone bin fails" -body {
    exec tclsh $secgm sndr -in [makeFile "1\n-1" nobin.txt]
} -returnCodes error -match glob -result {secgm: sndr: *nobin.txt: no bin in its header; give -bin}
test cli-sweep "secgm sweep prints the peak and the dynamic range" -body {
    set out [exec tclsh $secgm sweep -n 4096 -from -120 -to 0 -step 20]
    list [regexp -line {^peak_sndr_db = \S+$} $out] [regexp -line {^peak_amp_dbfs = \S+$} $out] [regexp -line {^dr_db = \S+$} $out]
} -result {1 1 1}
test cli-sweep-no-amp "secgm sweep refuses -amp" -body {
    exec tclsh $secgm sweep -amp -6
} -returnCodes error -match glob -result {secgm: sweep: unknown option '-amp'*}
test cli-sweep-no-dr "secgm sweep that never reaches 0 dB writes its table, exits 0 and notes that it gives no dynamic range" -body {
    set path [file join [temporaryDirectory] top.txt]
    set err [file join [temporaryDirectory] top.err]
    set code [catch {exec tclsh $secgm sweep -n 4096 -from -4 -to 0 -step 2 -out $path 2> $err} out]
    set rows [llength [lsearch -all -inline -not [split [string trim [read [set fh [open $path]]]] \n] #*]]
    close $fh
    set note [string trim [read [set fh [open $err]]]]
    close $fh
    file delete $path $err
    list $code $rows [regexp -line {^dr_db} $out] $note
} -result {0 3 0 {secgm: sweep: note: no dynamic range: SNDR never falls to 0 dB in the sweep: start it at a lower amplitude}}

cleanupTests
