# Ideal loop at -6 dBFS: both clocks, both g, both record lengths
set root [file dirname [file dirname [file normalize [info script]]]]
foreach module {spice design} {
    source [file join $root secgm $module.tcl]
}

# Stop with one line
proc fail {message} {
    puts stderr [lindex [split [string trim $message] \n] 0]
    exit 1
}

# Run bin/secgm and return its output
# The first line that the command writes on stderr is its reason, so that line alone is
# given when the command fails. stderr goes to a file, which no amount of output fills.
proc secgm {args} {
    global root
    close [file tempfile errpath]
    set code [catch {exec tclsh [file join $root bin secgm] {*}$args 2> $errpath} out]
    set fh [open $errpath]
    set err [string trim [read $fh]]
    close $fh
    file delete $errpath
    if {$code} {
        if {$err eq ""} {set err "loop_table: secgm $args failed: $out"}
        fail $err
    }
    return $out
}

# Read the design
if {[catch {::secgm::design::load} design]} {fail "loop_table: $design"}
foreach key {{loop g} fs fs_50hz} {
    if {![dict exists $design {*}$key]} {fail "loop_table: the design file sets no '$key'"}
}
set g [dict get $design loop g]

# Run each case and collect its figures
puts "| fs | band | g | N | tone bin, Hz | SNDR dB | SNR dB | x1 peak FS | x2 peak FS | loop s | FFT s |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach fs [list [dict get $design fs] [dict get $design fs_50hz]] {
    foreach gain [list $g 0] {
        foreach n {4096 65536} {
            set f [::secgm::spice::figures [secgm loop -amp -6 -n $n -fs $fs -g $gain]]
            foreach key {band_hz bin f_tone_hz sndr_db snr_db x1_peak_fs x2_peak_fs loop_s fft_s} {
                if {![dict exists $f $key]} {fail "loop_table: secgm loop -n $n -fs $fs -g $gain printed no $key"}
            }
            puts [format "| %g kHz | %g Hz | %s | %d | %d, %g | %.1f | %.1f | %.2f | %.2f | %.2f | %.2f |" \
                [expr {$fs / 1e3}] [dict get $f band_hz] $gain $n [dict get $f bin] [dict get $f f_tone_hz] \
                [dict get $f sndr_db] [dict get $f snr_db] [dict get $f x1_peak_fs] [dict get $f x2_peak_fs] \
                [dict get $f loop_s] [dict get $f fft_s]]
            flush stdout
        }
    }
}
