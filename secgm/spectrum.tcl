# secgm coherent spectrum and SNDR

package require math::fourier

namespace eval ::secgm::spectrum {
    namespace export check length tone power psd sndr readbits writebits writepsd peak dr
}
package provide secgm::spectrum 0.1

# Check that a record length is a power of two
proc ::secgm::spectrum::length {n} {
    if {![string is integer -strict $n] || $n < 16 || ($n & ($n - 1)) != 0} {
        return -code error -errorcode {SECGM SPECTRUM LENGTH} "N '$n' is not a power of two of 16 or more"
    }
}

# Check a record length, OSR and tone bin
# N must be a power of two and the band edge N / (2 OSR) a whole bin. The tone must be an
# odd whole bin: a whole number of cycles makes it coherent, and an odd count shares no
# factor with N, so no sample repeats. It must clear the DC bins 0 and 1 with its own
# bins K-1 to K+1, and its third harmonic must lie inside the band.
proc ::secgm::spectrum::check {n osr bin} {
    length $n
    if {![string is integer -strict $osr] || $osr < 1 || $n % (2 * $osr) != 0} {
        return -code error -errorcode {SECGM SPECTRUM BAND} "OSR '$osr' does not put the band edge N/(2 OSR) on a whole bin of N $n"
    }
    set band [expr {$n / (2 * $osr)}]
    if {![string is double -strict $bin]} {
        return -code error -errorcode {SECGM SPECTRUM COHERENT} "tone bin '$bin' is not a number"
    }
    if {$bin != round($bin)} {
        return -code error -errorcode {SECGM SPECTRUM COHERENT} "tone bin $bin is not coherent: N $n samples must hold a whole number of cycles"
    }
    set bin [expr {round($bin)}]
    if {$bin % 2 == 0} {
        return -code error -errorcode {SECGM SPECTRUM COHERENT} "tone bin $bin is even: it shares a factor with N $n, so the samples repeat; take an odd bin"
    }
    if {$bin < 3 || 3 * $bin > $band} {
        return -code error -errorcode {SECGM SPECTRUM BAND} "tone bin $bin: its bins [expr {$bin - 1}] to [expr {$bin + 1}] must clear the DC bins 0 and 1, and its third harmonic [expr {3 * $bin}] must lie in the band up to bin $band"
    }
    return $bin
}

# Choose the tone bin: the highest odd bin whose third harmonic is in the band
proc ::secgm::spectrum::tone {n osr} {
    check $n $osr 3
    set band [expr {$n / (2 * $osr)}]
    set bin [expr {$band / 3}]
    if {$bin % 2 == 0} {incr bin -1}
    return $bin
}

# Power in each bin 0 to N/2 of a Hann-windowed record
# The window is periodic, w[i] = 0.5 - 0.5 cos(2 pi i / N), so a coherent tone falls
# exactly in three bins. The FFT is tcllib's math::fourier::dft.
proc ::secgm::spectrum::power {samples} {
    set n [llength $samples]
    length $n
    set pi [expr {acos(-1)}]
    set windowed {}
    set i 0
    foreach x $samples {
        if {![string is double -strict $x]} {
            return -code error -errorcode {SECGM SPECTRUM GARBLED} "sample $i is '$x', not a number"
        }
        lappend windowed [expr {$x * (0.5 - 0.5 * cos(2 * $pi * $i / $n))}]
        incr i
    }
    set out {}
    foreach bin [lrange [::math::fourier::dft $windowed] 0 [expr {$n / 2}]] {
        lassign $bin re im
        lappend out [expr {$re * $re + $im * $im}]
    }
    return $out
}

# Spectrum in dB, a full-scale tone's centre bin at 0 dB
# A sine of amplitude 1 under the Hann window gives N/4 in its centre bin.
proc ::secgm::spectrum::psd {samples} {
    set n [llength $samples]
    set reference [expr {($n / 4.0) ** 2}]
    set out {}
    foreach p [power $samples] {
        lappend out [expr {$p > 0 ? 10 * log10($p / $reference) : -400.0}]
    }
    return $out
}

# SNDR and SNR of a record over the band 0 to fs/(2 OSR)
# Signal is bins K-1 to K+1. Noise and distortion are every other bin from 2 to N/(2 OSR)
# inclusive; bins 0 and 1 hold DC and its window leakage and are left out. SNR leaves out
# the second and third harmonics' bins as well. signal_dbfs and noise_dbfs are relative
# to the three-bin power of a sine of amplitude 1, 3 N^2 / 32.
# Rounding in the FFT leaves about -320 dB of the record's whole power in every bin, so a
# signal or noise below -250 dB of it counts as none, and the figure is undefined.
proc ::secgm::spectrum::sndr {samples osr bin} {
    set n [llength $samples]
    set bin [check $n $osr $bin]
    set band [expr {$n / (2 * $osr)}]
    set p [power $samples]
    set total 0.0
    foreach x $p {set total [expr {$total + $x}]}
    set floor [expr {1e-25 * $total}]
    set signal 0.0
    set noise 0.0
    set harmonics 0.0
    for {set k 2} {$k <= $band} {incr k} {
        if {abs($k - $bin) <= 1} {
            set signal [expr {$signal + [lindex $p $k]}]
        } else {
            set noise [expr {$noise + [lindex $p $k]}]
            if {abs($k - 2 * $bin) <= 1 || abs($k - 3 * $bin) <= 1} {
                set harmonics [expr {$harmonics + [lindex $p $k]}]
            }
        }
    }
    if {$signal <= $floor || $noise - $harmonics <= $floor} {
        return -code error -errorcode {SECGM SPECTRUM UNDECIDED} "SNDR or SNR is undefined: the band holds signal power [format %.3g $signal] and noise power [format %.3g $noise], of which harmonics [format %.3g $harmonics], against a floor of [format %.3g $floor] (-250 dB of the record's power)"
    }
    set fullscale [expr {3.0 * $n * $n / 32}]
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
        snr_db [expr {10 * log10($signal / ($noise - $harmonics))}] \
        signal_dbfs [expr {10 * log10($signal / $fullscale)}] \
        noise_dbfs [expr {10 * log10($noise / $fullscale)}] \
        band_bins $band noise_bins [expr {$band - 4}]]
}

# Read a bitstream file
# Lines starting with # are header lines, "# key = value" among them kept in a dict.
# Every other line must be +1, 1 or -1. A header that gives n (and settle) must match the
# count of bits, so a cut file is refused.
proc ::secgm::spectrum::readbits {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {SECGM SPECTRUM MISSING} "no bitstream file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set header [dict create]
    set bits {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        if {[string match "#*" $line]} {
            if {[regexp {^#\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {dict set header $key $value}
            continue
        }
        switch -- [string trim $line] {
            1 - +1 {lappend bits 1}
            -1 {lappend bits -1}
            default {
                return -code error -errorcode {SECGM SPECTRUM GARBLED} "$path line $lineno: '$line' is not +1 or -1"
            }
        }
    }
    if {![llength $bits]} {
        return -code error -errorcode {SECGM SPECTRUM GARBLED} "$path holds no bits"
    }

    # Hold the header's length against the bits
    foreach key {n settle} {
        if {[dict exists $header $key] && ![regexp {^[0-9]+$} [dict get $header $key]]} {
            return -code error -errorcode {SECGM SPECTRUM GARBLED} "$path: header $key '[dict get $header $key]' is not a whole count"
        }
    }
    if {[dict exists $header n]} {
        set settle [expr {[dict exists $header settle] ? [scan [dict get $header settle] %lld] : 0}]
        set want [expr {[scan [dict get $header n] %lld] + $settle}]
        if {$want != [llength $bits]} {
            return -code error -errorcode {SECGM SPECTRUM GARBLED} "$path holds [llength $bits] bits, but its header's n and settle give $want"
        }
    }
    return [dict create header $header bits $bits]
}

# Write a bitstream file, header lines first
# The file is written under a temporary name and renamed once complete.
proc ::secgm::spectrum::writebits {path bits header} {
    set fh [open $path.tmp w]
    foreach line $header {puts $fh "# $line"}
    puts $fh [join $bits \n]
    close $fh
    file rename -force $path.tmp $path
}

# Write a spectrum file: frequency and dB a bin, header lines first
# The file is written under a temporary name and renamed once complete.
proc ::secgm::spectrum::writepsd {path bits fs header} {
    set n [llength $bits]
    set fh [open $path.tmp w]
    foreach line $header {puts $fh "# $line"}
    puts $fh "# f_hz db (a full-scale tone's centre bin at 0 dB)"
    set k 0
    foreach db [psd $bits] {
        puts $fh [format "%.6g %.3f" [expr {double($fs) * $k / $n}] $db]
        incr k
    }
    close $fh
    file rename -force $path.tmp $path
}

# Check a sweep of {amplitude sndr} pairs
proc ::secgm::spectrum::points {sweep} {
    if {![llength $sweep]} {
        return -code error -errorcode {SECGM SPECTRUM SWEEP} "the sweep is empty"
    }
    foreach point $sweep {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            return -code error -errorcode {SECGM SPECTRUM SWEEP} "sweep point '$point' is not an amplitude and an SNDR"
        }
    }
    return [lsort -real -index 0 $sweep]
}

# Greatest SNDR of a sweep and its amplitude, in any order
proc ::secgm::spectrum::peak {sweep} {
    set best {}
    foreach point [points $sweep] {
        if {$best eq "" || [lindex $point 1] > [lindex $best 1]} {set best $point}
    }
    return [dict create amp_dbfs [lindex $best 0] sndr_db [lindex $best 1]]
}

# Dynamic range of a sweep in dB
# The input range from full scale (0 dBFS) down to where SNDR crosses 0 dB. The crossing
# is taken above the highest-amplitude point at or below 0 dB, interpolated linearly to
# the next point up, so a lucky point at a lower amplitude cannot stretch it.
proc ::secgm::spectrum::dr {sweep} {
    set sorted [points $sweep]
    set low -1
    for {set i 0} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 1] <= 0} {set low $i}
    }
    if {$low < 0} {
        return -code error -errorcode {SECGM SPECTRUM SWEEP} "SNDR never falls to 0 dB in the sweep: start it at a lower amplitude"
    }
    if {$low == [llength $sorted] - 1} {
        return -code error -errorcode {SECGM SPECTRUM SWEEP} "SNDR is at or below 0 dB at the sweep's highest amplitude"
    }
    lassign [lindex $sorted $low] a0 s0
    lassign [lindex $sorted $low+1] a1 s1
    return [expr {-(double($a0) + (0 - $s0) * ($a1 - $a0) / double($s1 - $s0))}]
}
