# Ideal loop at -6 dBFS: both clocks, both g, both record lengths
set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {spice design} {
    source [file join $root secgm $module.tcl]
}
set design [::secgm::design::load]
set g [dict get $design loop g]

# Run each case and collect its figures
puts "| fs | band | g | N | tone bin, Hz | SNDR dB | SNR dB | x1 peak FS | x2 peak FS | loop s | FFT s |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach fs [list [dict get $design fs] [dict get $design fs_50hz]] {
    foreach gain [list $g 0] {
        foreach n {4096 65536} {
            set out [exec tclsh [file join $root bin secgm] loop -amp -6 -n $n -fs $fs -g $gain]
            set f [::secgm::spice::figures $out]
            puts [format "| %g kHz | %g Hz | %s | %d | %d, %g | %.1f | %.1f | %.2f | %.2f | %.2f | %.2f |" \
                [expr {$fs / 1e3}] [dict get $f band_hz] $gain $n [dict get $f bin] [dict get $f f_tone_hz] \
                [dict get $f sndr_db] [dict get $f snr_db] [dict get $f x1_peak_fs] [dict get $f x2_peak_fs] \
                [dict get $f loop_s] [dict get $f fft_s]]
            flush stdout
        }
    }
}
