# sgm_ota2 layout generator (Magic, SKY130)

# Read the library and the OTA generator
# Magic prints an error raised at the top level of its script and still exits 0, so a
# failure ends here in a one-line message and exit status 1.
set ::sgm_layout [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $::sgm_layout lib.tcl]
    source [file join $::sgm_layout ota.tcl]
} message]} {
    puts stderr "sgm_ota2: [lindex [split [string trim $message] \n] 0]"
    exit 1
}

# Draw the cell from cells/sgm_ota2.spice
::sgm::lay::generate sgm_ota2 ::sgm::ota::draw
quit -noprompt
