# secgm OTA measurement decks and readers

namespace eval ::secgm::measure {
    namespace export levels deck parse whiteread floor run kick_deck kick_parse parasitics simulate transistors

    # Band in which the white floor of the input noise is sought (Hz)
    # Below it flicker noise still rises. It ends at 1 MHz, under the phi2 loop UGF at every
    # corner, because above the open-loop UGF the input-referred density of the resized
    # cell falls (125.8 nV/rtHz at 10 MHz against 164.4 at 1 MHz at tt): the pair's drain
    # junction feeds INP forward to N1, so the referred gain falls slower than the output
    # noise. That fall is no lower noise in the loop, and a band to 10 MHz read it as the
    # floor.
    variable white_band {1e4 1e6}
}
package provide secgm::measure 0.1
foreach module {check spice} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}

# Give the transistors of a cell's devices
# ngspice reports an operating point and noise for these alone; the MIM and the nulling
# resistor have none.
proc ::secgm::measure::transistors {devs} {
    return [dict filter $devs script {name d} {expr {[dict get $d type] in {n p}}}]
}

# Put CTX's VCMI, bias and loads in place of a deck's replica and loads include
# LINES is the deck's lines; PATH names it in an error. The replica's three lines (its
# supply vddv, its bias source ibv and the instance xvcmi) give way to an ideal VCMI at
# CTX's vcmi, and the line '.include benches/otaN_loads.inc' to CTX's params (the bench
# parameters). A deck without them is refused. Returns the lines.
proc ::secgm::measure::levels {lines ctx path} {
    set params [list vcm=[format %.6g [dict get $ctx vcm]] ibias=[format %.6g [dict get $ctx ibias]]]
    dict for {key value} [dict get $ctx params] {lappend params $key=[format %.6g $value]}
    foreach {pattern line} [list {^xvcmi\s} "vvcmi vcmi 0 [format %.6g [dict get $ctx vcmi]]" \
            {^vddv\s} "" {^ibv\s} "" {^\.include benches/ota[0-9]_loads\.inc$} ".param [join $params]"] {
        set i [lsearch -regexp $lines $pattern]
        if {$i < 0} {
            return -code error -errorcode {SECGM MEASURE DECK} "$path has no line that matches '$pattern'"
        }
        lset lines $i $line
    }
    return $lines
}

# Make the measurement deck from an OTA's open-loop bench
# The bench's circuit is kept and its control block replaced: an operating point that
# prints each device's figures and node voltages, then .noise referred to INP, once over
# the white band and once over the signal band. The bench's VCMI table and its bias and
# load parameters give way to the analysis's own CTX (vcmi, vcm, ibias, loads), so that
# ngspice and the tables see the same design.
proc ::secgm::measure::deck {bench devs band ctx} {
    variable white_band
    set fh [open $bench]
    set lines [split [read $fh] \n]
    close $fh
    set cut [lsearch -exact $lines .control]
    if {$cut < 0} {
        return -code error -errorcode {SECGM MEASURE DECK} "$bench has no .control"
    }
    set out [lrange $lines 0 [expr {$cut - 1}]]

    # Put the analysis's own levels in place of the bench's includes
    set out [levels $out $ctx $bench]

    # Measure the nulling resistor alone
    # A copy of it with 1 mV across gives its resistance at the corner's model and
    # temperature; the cell's own one carries no current at the operating point.
    if {[dict exists $devs XRZ]} {
        set rz [dict get $devs XRZ]
        lappend out "vrzt rzt 0 1m" "xrzt rzt 0 0 [dict get $rz model] l=[format %g [dict get $rz l]] mult=[dict get $rz m]"
    }
    lappend out .control "set sqrnoise" op
    if {[dict exists $devs XRZ]} {lappend out "let rzval = -1m/i(vrzt)" "echo \"rz = \$&rzval\""}
    dict for {name d} [transistors $devs] {
        set at "@m.xdut.[string tolower $name].m[dict get $d model]"
        foreach q {id gm gmbs gds vgs vds vbs} {
            lappend out "echo \"dev [string tolower $name] $q = \$&$at\[$q\]\""
        }
        foreach q [expr {$name in {XMP1 XMP2} ? {cdd capbd cbb capbs} : {cdd capbd}}] {
            lappend out "echo \"dev [string tolower $name] $q = \$&$at\[$q\]\""
        }
    }
    foreach node {tail n0 n1} {
        lappend out "echo \"node $node = \$&v(xdut.$node)\""
    }
    lappend out "echo \"node inn = \$&v(inn)\"" "echo \"node out = \$&v(out)\"" \
        "echo \"input inn = \$&i(vmn)\"" "echo \"input inp = \$&i(vmp)\""
    lassign $white_band f1 f2
    lappend out "noise v(out) vin dec 10 $f1 $f2 1" "setplot noise1" \
        "wrdata noise_white.txt inoise_spectrum onoise_spectrum [join [lmap {name d} [transistors $devs] {
            string cat onoise.m.xdut.[string tolower $name].m[dict get $d model]
        }]]" \
        "noise v(out) vin dec 20 [lindex $band 0] [lindex $band 1] 1" \
        "print all" .endc .end
    return [join $out \n]
}

# Read the measurement run's output
# Every device's seven figures and every node must be there as numbers (and the nulling
# resistor's resistance where the cell has one), OUT within 10 mV
# of VCM, and the band's noise run must give a total above 0 and each device's share. Returns a dict of
# ops, nodes, inband (V2), device shares of it, and the white spectrum's rows.
proc ::secgm::measure::parse {log devs white vcm} {
    set ops [dict create]
    set nodes [dict create]
    set inband [dict create]
    set inputs [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^dev (\w+) (\w+) = (.*)$} $line -> name q v]} {
            dict set ops [string toupper $name] $q [::secgm::check::number "ngspice's $q of [string toupper $name]" [string trim $v]]
        } elseif {[regexp {^input (\w+) = (.*)$} $line -> name v]} {
            dict set inputs [string toupper $name] [::secgm::check::number "ngspice's current into $name" [string trim $v]]
        } elseif {[regexp {^rz = (.*)$} $line -> v]} {
            set rz [::secgm::check::number "ngspice's nulling resistor" [string trim $v] -above 0]
        } elseif {[regexp {^node (\w+) = (.*)$} $line -> name v]} {
            dict set nodes [string toupper $name] [::secgm::check::number "ngspice's v($name)" [string trim $v]]
        } elseif {[regexp {^inoise_total(?:\.m\.xdut\.(\w+)\.m(sky130_fd_pr__\w+))? = (\S+)$} $line -> name model v]} {
            set key [expr {$name eq "" ? "total" : [string toupper $name]}]
            dict set inband $key [::secgm::check::number "ngspice's in-band noise of $key" $v -min 0]
        }
    }
    dict for {name d} [transistors $devs] {
        foreach q [concat {id gm gmbs gds vgs vds vbs cdd capbd} [expr {$name in {XMP1 XMP2} ? {cbb capbs} : {}}]] {
            if {![dict exists $ops $name $q]} {
                return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no $q of $name"
            }
        }
        if {![dict exists $inband $name]} {
            return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no in-band noise of $name"
        }
    }
    foreach node {TAIL N0 N1 INN OUT} {
        if {![dict exists $nodes $node]} {
            return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no v($node)"
        }
    }
    if {![dict exists $inband total]} {
        return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no in-band noise total"
    }
    foreach name {INN INP} {
        if {![dict exists $inputs $name]} {
            return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no current into $name"
        }
    }
    if {[dict get $inband total] <= 0} {
        return -code error -errorcode {SECGM MEASURE PARSE} "ngspice's in-band noise total is [dict get $inband total], so there is no noise to share"
    }

    # Refuse an operating point where the servo lost OUT
    # The benches allow 10 mV; a railed OTA's noise and gm mean nothing.
    if {abs([dict get $nodes OUT] - $vcm) > 0.01} {
        return -code error -errorcode {SECGM MEASURE SERVO} "ngspice holds OUT at [dict get $nodes OUT] V, not VCM [format %g $vcm] V: the servo lost it"
    }
    set iin [expr {max(abs([dict get $inputs INN]), abs([dict get $inputs INP]))}]
    set out [dict create ops $ops nodes $nodes inband $inband iin $iin white [whiteread $white $devs]]
    if {[dict exists $devs XRZ]} {
        if {![info exists rz]} {
            return -code error -errorcode {SECGM MEASURE PARSE} "ngspice printed no resistance of the nulling resistor"
        }
        dict set out rz $rz
    }
    return $out
}

# Read the white band's spectra written by wrdata
# wrdata writes a frequency and a value for each vector on every row, and lines that start
# with * are comments. Returns a list of
# rows: frequency, input density, output density and a dict of each device's output
# density (V2/Hz).
proc ::secgm::measure::whiteread {path devs} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM MEASURE PARSE} "ngspice wrote no noise spectrum $path"
    }
    set names [dict keys [transistors $devs]]
    set fh [open $path]
    set rows {}
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        if {[llength $words] != 2 * (2 + [llength $names])} {
            close $fh
            return -code error -errorcode {SECGM MEASURE PARSE} "$path line $n has [llength $words] columns, not [expr {2 * (2 + [llength $names])}]"
        }
        set values {}
        foreach {f v} $words {
            if {[catch {::secgm::check::number "$path line $n" $v} x] || [catch {::secgm::check::number "$path line $n" $f} fx]} {
                close $fh
                return -code error -errorcode {SECGM MEASURE PARSE} "$path line $n: '$line' does not read as numbers"
            }
            lappend values $x
        }
        set shares [dict create]
        foreach name $names v [lrange $values 2 end] {dict set shares $name $v}
        lappend rows [list $fx [lindex $values 0] [lindex $values 1] $shares]
    }
    close $fh
    if {![llength $rows]} {
        return -code error -errorcode {SECGM MEASURE PARSE} "$path holds no spectrum"
    }
    return $rows
}

# Find the white floor: the least input density in the white band
# Returns the frequency, the density (V2/Hz) and each device's share of the output density
# there.
proc ::secgm::measure::floor {rows} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [lindex $row 1] < [lindex $best 1]} {set best $row}
    }
    lassign $best f sin sout devices
    set shares [dict create]
    dict for {name v} $devices {
        dict set shares $name [expr {$sout > 0 ? $v / $sout : 0.0}]
    }
    return [dict create f $f sw $sin shares $shares]
}

# Run the measurement deck at one corner
proc ::secgm::measure::run {dir corner lib bench cell devs band ctx} {
    set header [concat [::secgm::spice::corner_header $corner $lib] [list ".include $cell"]]
    ::secgm::spice::write_text $dir $header [deck $bench $devs $band $ctx] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    file delete [file join $dir noise_white.txt]
    set log [::secgm::spice::run $dir]
    return [parse $log $devs [file join $dir noise_white.txt] [dict get $ctx vcm]]
}

# Write the DAC kick deck of a candidate at one corner
# KICK is design/ota1_kick.sp: its includes give way to the corner's VCMI and the design's
# loads, and its step to the design's largest downward step at its signal level (VIN at
# VCM + u FS to VREFN at VCM - FS) in the design's DAC edge time.
proc ::secgm::measure::kick_deck {kick ctx design edge} {
    set fh [open $kick]
    set lines [levels [split [read $fh] \n] $ctx $kick]
    close $fh
    set u [expr {10 ** ([dict get $design amp_dbfs] / 20.0)}]
    set fs [dict get $design fullscale]
    set vcm [dict get $design vcm]
    set step [format ".param vin=%.6g vref=%.6g tedge=%.6g" [expr {$vcm + $u * $fs}] [expr {$vcm - $fs}] $edge]

    # The cells come from the run's header, and the step from the design
    foreach cell {sgm_ota1 sgm_vcmi} {
        set i [lsearch -exact $lines ".include cells/$cell.spice"]
        if {$i < 0} {
            return -code error -errorcode {SECGM MEASURE DECK} "$kick has no line '.include cells/$cell.spice'"
        }
        set lines [lreplace $lines $i $i]
    }
    set i [lsearch -regexp $lines {^\.param vin=}]
    if {$i < 0} {
        return -code error -errorcode {SECGM MEASURE DECK} "$kick has no '.param vin=' line"
    }
    lset lines $i $step
    return [join $lines \n]
}

# Read the kick run's peak forward bias (V)
proc ::secgm::measure::kick_parse {log} {
    foreach name {vbs_fwd_static_v vbs_fwd_peak_v} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v]} {
            return -code error -errorcode {SECGM MEASURE PARSE} "the kick run printed no $name"
        }
        dict set out $name [::secgm::check::number "the kick run's $name" $v]
    }
    return [dict create static [dict get $out vbs_fwd_static_v] peak [dict get $out vbs_fwd_peak_v]]
}

# Give the capacitances the tables lack from ngspice's operating point (F), and Rz (ohm)
# The tables hold cgg only. inn is XMP1's bulk capacitance cbb with its junction
# capacitances capbs and capbd; n0 and n1 are the drain capacitance cdd and drain junction
# capbd of the pair device and the mirror device on that node. All of it counts to AC
# ground.
proc ::secgm::measure::parasitics {meas} {
    set ops [dict get $meas ops]
    set inn 0.0
    foreach q {cbb capbs capbd} {
        set inn [expr {$inn + abs([dict get $ops XMP1 $q])}]
    }
    set out [dict create inn $inn]
    foreach {node devs} {n0 {XMP1 XMN1} n1 {XMP2 XMN2}} {
        set c 0.0
        foreach d $devs {
            foreach q {cdd capbd} {set c [expr {$c + abs([dict get $ops $d $q])}]}
        }
        dict set out $node $c
    }

    # The input's feed-forward into N1 through the pair's bulk-drain capacitance
    set ff 0.0
    foreach d {XMP1 XMP2} {
        set ff [expr {$ff + 0.5 * abs([dict get $ops $d capbd])}]
    }
    dict set out ff $ff
    if {[dict exists $meas rz]} {dict set out rz [dict get $meas rz]}
    return $out
}

# Run one bench through signoff sim and read each corner's figures
# signoff prints a line "BENCH CORNER: name=value, ..." for every corner it runs. One
# corner runs alone; a list runs every corner of the specification at once. A failed run,
# an unreadable figure, or a named corner with no line is an error. EXTRACTED runs the
# bench on the extracted netlist.
proc ::secgm::measure::simulate {root bench corners {extracted 0}} {
    set command [list signoff sim signoff/dsm.toml $bench --samples 0]
    if {!$extracted} {lappend command --schematic}
    if {[llength $corners] == 1} {lappend command --corner [lindex $corners 0]}
    set here [pwd]
    cd $root
    set code [catch {exec {*}$command 2>@1} text]
    cd $here
    if {$code} {
        set first [lsearch -inline -regexp [split $text \n] {\S}]
        return -code error -errorcode {SECGM MEASURE SIGNOFF} "[join $command] failed: $first"
    }
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\w+): (.*)\$" $line -> corner rest]} continue
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]
                    || [catch {::secgm::check::number "$bench $key at $corner" $value} x]} {
                return -code error -errorcode {SECGM MEASURE SIGNOFF} "[join $command]: can't read '[string trim $pair]' at $corner"
            }
            dict set out $corner $key $x
        }
    }
    foreach name $corners {
        if {![dict exists $out $name]} {
            return -code error -errorcode {SECGM MEASURE SIGNOFF} "[join $command] printed no figures at $name"
        }
    }
    return $out
}
