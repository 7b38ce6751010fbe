# secgm prediction check

namespace eval ::secgm::predict {
    namespace export includes rows margins extracted report verdict run replica_deck replica_parse replica
    variable limit 20
}
package provide secgm::predict 0.1
foreach module {check spice char lut eqn measure ota vcmi} {
    if {![namespace exists ::secgm::$module]} {
        source [file join [file dirname [file normalize [info script]]] $module.tcl]
    }
}
namespace eval ::secgm::predict {namespace import ::secgm::ota::row}

# Check that the benches see the design file
# The benches read their bias and loads from committed includes, so those must be what
# design/dsm.tcl gives now, or the two sides of the check see two designs. The includes
# are written afresh into DIR and compared with ROOT's benches/.
proc ::secgm::predict::includes {root dir} {
    file mkdir $dir
    if {[catch {exec tclsh [file join $root design bench_inc.tcl] -out $dir 2>@1} message]} {
        return -code error -errorcode {SECGM PREDICT INCLUDES} "design/bench_inc.tcl failed: $message"
    }
    foreach f {ota1_loads.inc ota2_loads.inc} {
        set fh [open [file join $dir $f]]; set made [read $fh]; close $fh
        set fh [open [file join $root benches $f]]; set committed [read $fh]; close $fh
        if {$made ne $committed} {
            return -code error -errorcode {SECGM PREDICT INCLUDES} "benches/$f differs from what design/dsm.tcl gives; run make bench-inc"
        }
    }
}

# Build the prediction check's rows
# Each transistor's gm and gmb against ngspice's operating point, and the OTA's ugf, loop
# UGF in both phases, DC gain and in-band noise against the benches. The measured noise
# folds the same white floor and flicker over the loop bench's phi2 loop UGF, so its row
# checks the folding and the noise bandwidth, not S_w or flicker. DC gain is compared in V/V.
proc ::secgm::predict::rows {analysis design ac int} {
    set out {}
    dict for {name r} [dict get $analysis results] {
        dict for {dev d} [dict get $r ss] {
            if {![dict exists $r measured ops $dev gm] || ![dict exists $r measured ops $dev gmbs]} {
                return -code error -errorcode {SECGM PREDICT PARSE} "ngspice gave no gm and gmbs of $dev at $name"
            }
            set m [dict get $r measured ops $dev]
            lappend out [dict create corner $name item $dev figure gm predicted [dict get $d gm] measured [dict get $m gm]]
            lappend out [dict create corner $name item $dev figure gmb predicted [dict get $d gmb] measured [dict get $m gmbs]]
        }
        foreach {figure key} {ugf ugf_mhz dc_gain dc_gain_db} {
            if {![dict exists $ac $name $key]} {
                return -code error -errorcode {SECGM PREDICT BENCH} "the open-loop bench printed no $key at $name"
            }
        }
        foreach key {loop_ugf_phi1_mhz loop_ugf_phi2_mhz} {
            if {![dict exists $int $name $key]} {
                return -code error -errorcode {SECGM PREDICT BENCH} "the loop bench printed no $key at $name"
            }
        }
        set fig [dict get $r figures]
        lappend out [dict create corner $name item OTA figure ugf predicted [dict get $fig ol ugf] \
            measured [expr {[dict get $ac $name ugf_mhz] * 1e6}]]
        foreach phase {phi1 phi2} {
            lappend out [dict create corner $name item OTA figure loop_ugf_$phase predicted [dict get $fig $phase ugf] \
                measured [expr {[dict get $int $name loop_ugf_${phase}_mhz] * 1e6}]]
        }
        lappend out [dict create corner $name item OTA figure dc_gain predicted [dict get $fig dc_gain] \
            measured [expr {10 ** ([dict get $ac $name dc_gain_db] / 20.0)}]]
        set predicted [dict get [::secgm::ota::budget $r $design] total]
        set measured [dict get [::secgm::ota::budget $r $design [expr {[dict get $int $name loop_ugf_phi2_mhz] * 1e6}]] total]
        lappend out [dict create corner $name item OTA figure noise predicted [expr {sqrt($predicted)}] \
            measured [expr {sqrt($measured)}]]
    }
    return $out
}



# Put the phase margins beside the benches' figures
# They are shown, not judged: 20 % of a margin is no bound a designer uses. Returns the
# table's lines.
proc ::secgm::predict::margins {analysis ac int {which ota1}} {
    set a [::secgm::ota::integrator $which ac]
    set i [::secgm::ota::integrator $which int]
    set lines [list "## Phase margins, schematic, beside the benches (not judged)" "" \
        [row corner "1 pF predicted (deg)" "$a (deg)" "phi1 predicted (deg)" "$i phi1 (deg)" "phi2 predicted (deg)" "$i phi2 (deg)"] \
        [row --- --- --- --- --- --- ---]]
    dict for {name r} [dict get $analysis results] {
        set f [dict get $r figures]
        foreach {key bench} {pm_ol_deg ac pm_phi1_deg int pm_phi2_deg int} {
            if {![dict exists [set $bench] $name $key]} {
                return -code error -errorcode {SECGM PREDICT BENCH} "the bench printed no $key at $name"
            }
        }
        lappend lines [row $name [format %.1f [dict get $f ol pm]] [dict get $ac $name pm_ol_deg] \
            [format %.1f [dict get $f phi1 pm]] [dict get $int $name pm_phi1_deg] \
            [format %.1f [dict get $f phi2 pm]] [dict get $int $name pm_phi2_deg]]
    }
    lappend lines ""
    return $lines
}

# Put the extracted netlist's figures at tt beside the schematic's
# They are shown, not judged. The extracted noise folds the schematic's white floor and
# flicker over the extracted phi2 loop UGF. Returns the table's lines.
proc ::secgm::predict::extracted {root analysis design ac int {which ota1}} {
    set xac [::secgm::measure::simulate $root [::secgm::ota::integrator $which ac] tt 1]
    set xint [::secgm::measure::simulate $root [::secgm::ota::integrator $which int] tt 1]
    set r [dict get $analysis results tt]
    set pn [expr {sqrt([dict get [::secgm::ota::budget $r $design] total])}]
    set sn [expr {sqrt([dict get [::secgm::ota::budget $r $design [expr {[dict get $int tt loop_ugf_phi2_mhz] * 1e6}]] total])}]
    set xn [expr {sqrt([dict get [::secgm::ota::budget $r $design [expr {[dict get $xint tt loop_ugf_phi2_mhz] * 1e6}]] total])}]
    set f [dict get $r figures]
    return [list "## Extracted netlist at tt, beside the schematic (not judged)" "" \
        [row figure predicted schematic extracted] [row --- --- --- ---] \
        [row "ugf (MHz)" [format %.4g [expr {[dict get $f ol ugf] / 1e6}]] [dict get $ac tt ugf_mhz] [dict get $xac tt ugf_mhz]] \
        [row "dc gain (dB)" [format %.4g [expr {20 * log10([dict get $f dc_gain])}]] [dict get $ac tt dc_gain_db] [dict get $xac tt dc_gain_db]] \
        [row "pm 1 pF (deg)" [format %.4g [dict get $f ol pm]] [dict get $ac tt pm_ol_deg] [dict get $xac tt pm_ol_deg]] \
        [row "loop ugf phi2 (MHz)" [format %.4g [expr {[dict get $f phi2 ugf] / 1e6}]] [dict get $int tt loop_ugf_phi2_mhz] [dict get $xint tt loop_ugf_phi2_mhz]] \
        [row "pm, lesser phase (deg)" [format %.4g [expr {min([dict get $f phi1 pm], [dict get $f phi2 pm])}]] [dict get $int tt pm_deg] [dict get $xint tt pm_deg]] \
        [row "in-band noise (uV)" [format %.4g [expr {$pn * 1e6}]] [format %.4g [expr {$sn * 1e6}]] [format %.4g [expr {$xn * 1e6}]]] \
        "" "The extracted noise folds the schematic's white floor and flicker over the extracted phi2 loop UGF."]
}

# Write the prediction check's report
# Returns the lines: one row per device, figure and corner, a summary per figure, the
# lines of EXTRA, and the median and worst.
proc ::secgm::predict::report {compared extra} {
    set units {gm {uS 1e6} gmb {uS 1e6} ugf {MHz 1e-6} loop_ugf_phi1 {MHz 1e-6} loop_ugf_phi2 {MHz 1e-6}
        dc_gain {V/V 1} noise {uV 1e6} vcmi {V 1} forward_bias {V 1}}
    set lines [list "## Predicted against ngspice, schematic, every corner" "" \
        [row corner item figure unit predicted measured error] [row --- --- --- --- --- --- ---]]
    foreach r [dict get $compared rows] {
        lassign [dict get $units [dict get $r figure]] unit scale
        lappend lines [row [dict get $r corner] [dict get $r item] [dict get $r figure] $unit \
            [format %.4g [expr {[dict get $r predicted] * $scale}]] [format %.4g [expr {[dict get $r measured] * $scale}]] \
            [format %+.2f%% [dict get $r error]]]
    }
    lappend lines "" [row figure rows "median abs error" "worst abs error" "worst at"] [row --- --- --- --- ---]
    dict for {figure s} [::secgm::check::summary [dict get $compared rows]] {
        set w [dict get $s worst_row]
        lappend lines [row $figure [dict get $s rows] [format %.2f%% [dict get $s median]] \
            [format %.2f%% [dict get $s worst]] "[dict get $w item] at [dict get $w corner]"]
    }
    set w [dict get $compared worst_row]
    lappend lines "" {*}$extra "" \
        "median abs error = [format %.3f [dict get $compared median]] %" \
        "worst abs error = [format %.3f [dict get $compared worst]] % ([dict get $w figure] of [dict get $w item] at [dict get $w corner])" \
        "rows = [llength [dict get $compared rows]]"
    return $lines
}

# Give the check's verdict line
# The limit is the one the rows were compared against.
proc ::secgm::predict::verdict {compared} {
    set limit [format %g [dict get $compared limit]]
    set w [dict get $compared worst_row]
    set worst [format "worst %+.2f %% (%s of %s at %s)" [dict get $w error] [dict get $w figure] [dict get $w item] [dict get $w corner]]
    set count [llength [dict get $compared rows]]
    if {[dict get $compared pass]} {
        return "check-prediction: PASS, $count rows within $limit %, $worst"
    }
    set bad [llength [lmap r [dict get $compared rows] {expr {[dict get $r pass] ? [continue] : 1}}]]
    return "check-prediction: FAIL, $bad of $count rows outside $limit %, $worst"
}

# Hold an OTA's analysis against ngspice and the benches at every corner
# O holds which, root, cell, lut, run, design, corners and vcmi (or replica, the
# replica's devices), as for secgm::ota::analysis, and extracted (0 or 1). Returns compared (secgm::check::prediction's
# verdict and rows) and lines (the report).
proc ::secgm::predict::run {o} {
    variable limit
    set root [dict get $o root]
    set design [dict get $o design]
    set which [dict get $o which]
    includes $root [file join [dict get $o run] includes]
    if {![dict exists $o vcmi]} {set o [::secgm::vcmi::into $o]}
    set names [lmap c [dict get $o corners] {dict get $c name}]
    set analysis [::secgm::ota::analysis $o]
    set ac [::secgm::measure::simulate $root [::secgm::ota::integrator $which ac] $names]
    set int [::secgm::measure::simulate $root [::secgm::ota::integrator $which int] $names]
    set compared [::secgm::check::prediction [rows $analysis $design $ac $int] $limit]
    set extra [margins $analysis $ac $int $which]
    if {[dict get $o extracted]} {
        lappend extra {*}[extracted $root $analysis $design $ac $int $which]
    }
    return [dict create compared $compared lines [report $compared $extra]]
}

# Write the replica's operating-point deck
# DEVS are the replica's devices; the deck prints each transistor's gm and gmbs, and
# VCMI and SR, with the cell fed as the benches feed it.
proc ::secgm::predict::replica_deck {devs} {
    set lines [list "* sgm_vcmi operating point" "vdd vdd 0 {vdd}" "ib ibias 0 {ibias}" \
        "xdut vcmi ibias vdd 0 sgm_vcmi" .control op]
    dict for {name d} [::secgm::measure::transistors $devs] {
        set at "@m.xdut.[string tolower $name].m[dict get $d model]"
        foreach q {gm gmbs} {
            lappend lines "echo \"dev [string tolower $name] $q = \$&$at\[$q\]\""
        }
    }
    lappend lines {echo "node vcmi = $&v(vcmi)"} {echo "node sr = $&v(xdut.sr)"} .endc .end
    return [join $lines \n]
}

# Read the replica's operating point
# Every transistor's gm and gmbs and both nodes must be there as numbers.
proc ::secgm::predict::replica_parse {log devs} {
    set out [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^dev (\w+) (\w+) = (.*)$} $line -> name q v]} {
            dict set out ops [string toupper $name] $q [::secgm::check::number "ngspice's $q of [string toupper $name]" [string trim $v]]
        } elseif {[regexp {^node (\w+) = (.*)$} $line -> name v]} {
            dict set out nodes [string toupper $name] [::secgm::check::number "ngspice's v($name)" [string trim $v]]
        }
    }
    dict for {name d} [::secgm::measure::transistors $devs] {
        foreach q {gm gmbs} {
            if {![dict exists $out ops $name $q]} {
                return -code error -errorcode {SECGM PREDICT PARSE} "ngspice printed no $q of $name"
            }
        }
    }
    foreach node {VCMI SR} {
        if {![dict exists $out nodes $node]} {
            return -code error -errorcode {SECGM PREDICT PARSE} "ngspice printed no v($node)"
        }
    }
    return $out
}

# Hold the replica's analysis against ngspice at every corner
# O holds root, cell (sgm_vcmi's netlist), lut, run, design and corners. Each transistor's
# gm and gmb, VCMI and the replica's forward bias V(SR) - VCMI are compared. Returns
# compared and lines, as secgm::predict::run does.
proc ::secgm::predict::replica {o} {
    variable limit
    set devs [::secgm::vcmi::devices [dict get $o cell]]
    set levels [::secgm::vcmi::level $o $devs]
    set lib [::secgm::char::modelfile sky130A]
    set rows {}
    dict for {name l} $levels {
        set dir [file join [dict get $o run] vcmi $name]
        set header [concat [::secgm::spice::corner_header [dict get $l corner] $lib] \
            [list ".param ibias=[format %.6g [dict get $o design ibias]]" ".include [file normalize [dict get $o cell]]"]]
        ::secgm::spice::write_text $dir $header [replica_deck $devs] {"set ngbehavior=hsa" "set ng_nomodcheck"}
        set m [replica_parse [::secgm::spice::run $dir] $devs]
        dict for {dev d} [dict get $l ss] {
            lappend rows [dict create corner $name item $dev figure gm predicted [dict get $d gm] measured [dict get $m ops $dev gm]]
            lappend rows [dict create corner $name item $dev figure gmb predicted [dict get $d gmb] measured [dict get $m ops $dev gmbs]]
        }
        lappend rows [dict create corner $name item sgm_vcmi figure vcmi predicted [dict get $l vcmi] measured [dict get $m nodes VCMI]]
        lappend rows [dict create corner $name item sgm_vcmi figure forward_bias predicted [dict get $l fwd] \
            measured [expr {[dict get $m nodes SR] - [dict get $m nodes VCMI]}]]
    }
    set compared [::secgm::check::prediction $rows $limit]
    return [dict create compared $compared lines [report $compared {}]]
}
