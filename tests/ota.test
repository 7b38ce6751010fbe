# OTA analysis
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach module {ota} {
    source [file join $root secgm $module.tcl]
}
set lib [::secgm::char::modelfile sky130A]
set cut [file join $cases lut-ota]
set cell [file join $cases sgm_ota1_first_cut.spice]
set devs [::secgm::ota::devices $cell]
set tt {name tt process tt vdd 1.2 temp 27}
set ctx_tt {vcmi 0.639 vcm 0.6 ibias 0.5e-6 loads {cload 1e-12 cs 0.5e-12 cf 1e-12 cpin 0.05e-12 cpout 0.05e-12 cl_phi1 0.35e-12}}

# Give the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Read the ngspice case's figures
proc measured {} {
    ::secgm::measure::parse [::tcltest::viewFile [file join $::cases ota1_op.out]] $::devs [file join $::cases ota1_white.txt] 0.6
}

# Read the cell against the topology
test devices-first-cut "the first cut's devices, fingers and sizes are read" -body {
    list [dict keys $devs] [dict get $devs XMP1 m] [dict get $devs XMP1 w] [dict get $devs XMP1 l] \
        [dict get $devs XMP1 device] [dict get $devs XCC w] [dict get $devs XMN3 device]
} -result {{XMB XMT XMP1 XMP2 XMN1 XMN2 XMN3 XMP3 XCC} 12.0 4.0 1.0 pfet_01v8 11.0 nfet_01v8_lvt}
test devices-missing "a cell without XMN2 is refused, naming the device and its role" -body {
    failure {::secgm::ota::devices [file join $cases sgm_ota1_no_xmn2.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*sgm_ota1_no_xmn2.spice: sgm_ota1 has no device XMN2 (mirror)}}
test devices-nodes "a device on the wrong nodes is refused with both node lists" -body {
    failure {::secgm::ota::devices [file join $cases sgm_ota1_nodes.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*XMN2 (mirror) joins N0 N0 VSS VSS, not N1 N0 VSS VSS}}
test devices-extra "a device the analysis does not know is refused" -body {
    failure {::secgm::ota::devices [file join $cases sgm_ota1_extra.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*sgm_ota1 holds XMX, which the two-stage analysis does not know}}
test devices-unknown-parameter "a device parameter the analysis does not use is refused" -body {
    set text [string map {{XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6} {XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6 nf=2}} [viewFile $cell]]
    failure {::secgm::ota::devices [makeFile $text nf.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*nf.spice: XMN3 gives nf, which the two-stage analysis does not take into account (w, l and m only)}}
test devices-nulling "a nulling resistor between N1 and the capacitor's plate NZ is read with its model's width" -body {
    set d [::secgm::ota::devices [file join $cases sgm_ota1_nulling.spice]]
    list [dict keys $d] [dict get $d XRZ type] [dict get $d XRZ w] [dict get $d XRZ l] [dict get $d XRZ m]
} -result {{XMB XMT XMP1 XMP2 XMN1 XMN2 XMN3 XMP3 XRZ XCC} r 0.35 5.16 1}
test devices-nulling-plate "without the resistor, a capacitor on NZ is refused: NZ is N1 then" -body {
    set text [string map {{XRZ N1 NZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16} {}} [viewFile [file join $cases sgm_ota1_nulling.spice]]]
    failure {::secgm::ota::devices [makeFile $text noxrz.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*XCC (Miller capacitor) joins NZ OUT, not N1 OUT}}
test devices-nulling-width "a width on the resistor is refused: its model fixes it" -body {
    set text [string map {{l=5.16} {w=0.35 l=5.16}} [viewFile [file join $cases sgm_ota1_nulling.spice]]]
    failure {::secgm::ota::devices [makeFile $text xrzw.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*XRZ gives w, which the two-stage analysis does not take into account (l and m only)}}
test devices-nulling-model "a resistor of another model is refused" -body {
    set text [string map {{res_xhigh_po_0p35} {res_high_po_0p35}} [viewFile [file join $cases sgm_ota1_nulling.spice]]]
    failure {::secgm::ota::devices [makeFile $text xrzm.spice]}
} -match glob -result {{SECGM OTA TOPOLOGY} {*XRZ (nulling resistor) is a sky130_fd_pr__res_high_po_0p35, which the two-stage analysis does not take there}}
test devices-no-file "a missing cell file is refused" -body {
    failure {::secgm::ota::devices [file join $cases no-such.spice]}
} -match glob -result {{SECGM SPICE NETLIST} {no readable cell file *no-such.spice}}

# Give the Miller capacitor at each capacitor corner
# The kit's model is ca (w + dw)(l + dw): nominal 2e-15 x 11.15^2 = 248.645 fF, high
# 2.23e-15 x 11.245^2 = 2.23e-15 x 126.450 = 281.984 fF, low 1.78e-15 x 11.055^2 =
# 1.78e-15 x 122.213 = 217.539 fF.
test mim-corners "the MIM value follows the corner's capacitor parameters" -body {
    lmap cap {{} high low} {
        set c [dict create name x process tt vdd 1.2 temp 27]
        if {$cap ne ""} {dict set c cap $cap}
        format %.3f [expr {[::secgm::ota::mim $lib $c 11 11 1] * 1e15}]
    }
} -result {248.645 281.984 217.539}
test mim-twice "two capacitors in parallel give twice the value" -body {
    expr {[::secgm::ota::mim $lib $tt 11 11 2] / [::secgm::ota::mim $lib $tt 11 11 1]}
} -result 2.0
test mim-no-parameters "a capacitor corner with no parameter file is refused" -body {
    failure {::secgm::ota::mim $lib [dict merge $tt {cap nokit}] 11 11 1}
} -match glob -result {{SECGM OTA MODEL} {no capacitor parameters *parameters_cap_nokit.spice}}

# Hand models of the small-signal response
# One dominant pole: gm1/Cc = 2 pi 1 MHz x 1 pF, second stage fast and stiff, mirror pole
# far out. DC gain = gm1/g1 x gm2/g2 = 6.2832e-6/1e-9 x 1/1e-6 = 6.2832e9; the UGF is
# 1 MHz and the margin 90 deg.
set pole {gm1 6.283185307e-6 g1 1e-9 c1 1e-18 gm2 1.0 g2 1e-6 cc 1e-12 wm 1e15 cin 0.0 cff 0.0}
test response-dc "the DC gain of the hand model is gm1/g1 gm2/g2, positive" -body {
    lassign [::secgm::ota::response $pole 1e-12 0.0] re im
    list [format %.5g $re] [expr {abs($im) < 1e-9}]
} -result {6.2832e+09 1}
test crossing-one-pole "one dominant pole crosses once at gm1/(2 pi Cc) with 90 deg" -body {
    set x [::secgm::ota::crossing $pole 1e-12 1.0]
    list [format %.4f [expr {[dict get $x ugf] / 1e6}]] [format %.1f [dict get $x pm]] [dict get $x crossings]
} -result {1.0000 90.0 1}
# The Miller zero and the nulling resistor
# With gm2 = 2 pi 2 MHz x Cc the right half-plane zero sits at 2 MHz. By hand, the one-pole
# gain crosses where u^2 = 1 + (u/2)^2 (u in MHz), u = 1.1547, and the margin is
# 90 - atan(1.1547/2) = 60.0 deg; Rz = 1/gm2 takes the zero away: 1 MHz and 90 deg.
set zero [dict create gm1 6.283185307e-6 g1 1e-9 c1 1e-18 gm2 [expr {2 * acos(-1) * 2e6 * 1e-12}] g2 1e-9 cc 1e-12 wm 1e15 cin 0.0 cff 0.0]
test crossing-miller-zero "the right half-plane zero at 2 MHz gives 1.15 MHz and 60.0 deg" -body {
    set x [::secgm::ota::crossing $zero 1e-18 1.0]
    list [format %.2f [expr {[dict get $x ugf] / 1e6}]] [format %.1f [dict get $x pm]]
} -result {1.15 60.0}
test crossing-nulling "Rz = 1/gm2 in series with Cc takes the zero away: 1.000 MHz and 90 deg" -body {
    set x [::secgm::ota::crossing [dict replace $zero rz [expr {1.0 / [dict get $zero gm2]}]] 1e-18 1.0]
    list [format %.3f [expr {[dict get $x ugf] / 1e6}]] [format %.1f [dict get $x pm]]
} -result {1.000 90.0}
test response-rz-zero "a model with rz 0 gives the response of one without rz" -body {
    expr {[::secgm::ota::response [dict replace $pole rz 0.0] 1e-12 3e6] eq [::secgm::ota::response $pole 1e-12 3e6]}
} -result 1
test crossing-beta "a feedback factor of 0.5 halves the loop's crossing" -body {
    set x [::secgm::ota::crossing $pole 1e-12 0.5]
    format %.4f [expr {[dict get $x ugf] / 1e6}]
} -result 0.5000
# The feed-forward through the pair's drain junction
# With cff = gm1/(2 pi 1 MHz), the first stage's numerator at 1 MHz is gm1 - j gm1, so the
# gain's magnitude there is sqrt(2) times the one without it, and at DC it is unchanged.
test response-feedforward "a feed-forward cff makes the numerator gm1 - s cff" -body {
    set ff [dict replace $pole cff [expr {6.283185307e-6 / (2 * acos(-1) * 1e6)}]]
    lassign [::secgm::ota::response $pole 1e-12 1e6] a b
    lassign [::secgm::ota::response $ff 1e-12 1e6] c d
    lassign [::secgm::ota::response $ff 1e-12 0.0] e
    list [format %.5f [expr {hypot($c, $d) / hypot($a, $b)}]] [format %.5g $e]
} -result {1.41421 6.2832e+09}
test crossing-dead "a dead amplifier never crosses: ugf 0 and pm -180" -body {
    set x [::secgm::ota::crossing [dict replace $pole gm1 1e-30] 1e-12 1.0]
    list [dict get $x ugf] [dict get $x pm] [dict get $x crossings]
} -result {0.0 -180.0 0}

# Two poles at the same frequency, each 1 MHz: the loop gain 10 (1 + s/p)^-2 crosses where
# (1 + x^2) = 10, x = 3, at 3 MHz, with a margin of 180 - 2 atan(3) = 36.87 deg. The
# mirror's pole-zero pair is used as a plain pole by a zero far out: a model whose
# mirror pole is p and whose second-stage pole is p gives this when Cc is tiny.
test crossing-two-poles "two equal poles give the hand margin of 36.87 deg" -body {
    set w [expr {2 * acos(-1) * 1e6}]
    # Stage 1: gm1 10e-6, g1 1e-6, c1 g1/w; stage 2 gain 1 with its pole at w; no Cc
    set m [dict create gm1 10e-6 g1 1e-6 c1 [expr {1e-6 / $w}] gm2 1e-6 g2 1e-6 cc 1e-30 wm 1e30 cin 0.0 cff 0.0]
    set x [::secgm::ota::crossing $m [expr {1e-6 / $w}] 1.0]
    list [format %.4f [expr {[dict get $x ugf] / 1e6}]] [format %.2f [dict get $x pm]]
} -result {3.0000 36.87}

# Three crossings: |T| = (f1/f) (1 + (f/f2)^2) / (1 + (f/f3)^2) with f1 1 kHz, f2 2 kHz,
# f3 100 kHz falls through 0 dB near 1 kHz, rises through it again, and falls through it
# near 4 MHz. The crossings are found here by a plain scan of |T| at 2000 points a decade,
# and the margins from the phase -90 + 2 atan(f/f2) - 2 atan(f/f3).
proc bumpy {f} {
    set s [list 0.0 [expr {$f / 1e3}]]
    set a [::secgm::ota::cdiv {1.0 0.0} $s]
    set z [::secgm::ota::cadd {1.0 0.0} [list 0.0 [expr {$f / 2e3}]]]
    set p [::secgm::ota::cadd {1.0 0.0} [list 0.0 [expr {$f / 1e5}]]]
    return [::secgm::ota::cmul $a [::secgm::ota::cdiv [::secgm::ota::cmul $z $z] [::secgm::ota::cmul $p $p]]]
}
test crossing-three "three crossings: ugf is the last downward one, pm the least margin" -body {
    set found {}
    set before {}
    for {set i 0} {$i <= 16000} {incr i} {
        set f [expr {10 ** ($i / 2000.0)}]
        lassign [bumpy $f] re im
        set above [expr {hypot($re, $im) >= 1}]
        if {$before ne "" && $above != $before} {lappend found $f}
        set before $above
    }
    set margins [lmap f $found {expr {90 + 2 * atan($f / 2e3) * 180 / acos(-1) - 2 * atan($f / 1e5) * 180 / acos(-1)}}]
    set x [::secgm::ota::crossings bumpy 1.0]
    list [llength $found] [dict get $x crossings] \
        [expr {abs([dict get $x ugf] / [lindex $found end] - 1) < 2e-3}] \
        [expr {abs([dict get $x pm] - [tcl::mathfunc::min {*}$margins]) < 0.1}]
} -result {3 3 1 1}

# Give the phases' feedback factors and loads
# phi1: beta = 1/(1 + 0.05) = 0.95238, load 0.35 + 0.05 + 1 x 0.05/1.05 = 0.44762 pF.
# phi2: beta = 1/(1 + 0.55) = 0.64516, load 0.05 + 1 x 0.55/1.55 = 0.40484 pF. With one
# dominant pole the loop crosses at beta GBW.
test figures-phases "each phase's feedback factor, load and loop UGF follow the hand values" -body {
    set loads {cload 1e-12 cs 0.5e-12 cf 1e-12 cpin 0.05e-12 cpout 0.05e-12 cl_phi1 0.35e-12}
    set f [::secgm::ota::figures $pole $loads]
    list [format %.5f [dict get $f phi1 beta]] [format %.5f [expr {[dict get $f phi1 c2] * 1e12}]] \
        [format %.5f [dict get $f phi2 beta]] [format %.5f [expr {[dict get $f phi2 c2] * 1e12}]] \
        [format %.4f [expr {[dict get $f phi2 ugf] / 1e6}]] [format %.4f [expr {[dict get $f gbw] / 1e6}]]
} -result {0.95238 0.44762 0.64516 0.40484 0.6452 1.0000}

# The pair's input capacitance on INN counts with cpin
# cin 0.45 pF: phi1 beta = 1/(1 + 0.5) = 0.66667; phi2 beta = 1/(1 + 1) = 0.5.
test figures-cin "the model's cin lowers both phases' feedback factor as cpin would" -body {
    set loads {cload 1e-12 cs 0.5e-12 cf 1e-12 cpin 0.05e-12 cpout 0.05e-12 cl_phi1 0.35e-12}
    set f [::secgm::ota::figures [dict replace $pole cin 0.45e-12] $loads]
    list [format %.5f [dict get $f phi1 beta]] [format %.5f [dict get $f phi2 beta]]
} -result {0.66667 0.50000}

# Add the noise terms of one corner
# kT/C 2 x 1.380649e-23 x 300.15 / (0.5e-12 x 128) = 1.2950e-10, white
# 4e-14 x pi/2 x 2e6 / 128 = 9.8175e-10, flicker 5e-9: 6.1112e-9 V2 in all.
test budget-hand "a corner's noise terms add up to the hand total" -body {
    set result {corner {temp 27} ctx {loads {cs 0.5e-12}} figures {phi2 {ugf 3e6}} noise {sw 4e-14 flicker 5e-9}}
    set t [::secgm::ota::budget $result {osr 128} 2e6]
    list [format %.4e [dict get $t ktc]] [format %.4e [dict get $t white]] [format %.4e [dict get $t total]]
} -result {1.2950e-10 9.8175e-10 6.1112e-09}
test budget-predicted "without a loop UGF the budget folds over the predicted phi2 loop" -body {
    set result {corner {temp 27} ctx {loads {cs 0.5e-12}} figures {phi2 {ugf 2e6}} noise {sw 4e-14 flicker 5e-9}}
    format %.4e [dict get [::secgm::ota::budget $result {osr 128}] white]
} -result 9.8175e-10

# Pick the binding corner
test binds-both-orders "the least and the greatest are found in both orders" -body {
    set a {tt 3.1 ss_hot 2.6 ff_hot 3.3}
    set b {ff_hot 3.3 ss_hot 2.6 tt 3.1}
    list [::secgm::ota::binds $a] [::secgm::ota::binds $b] [::secgm::ota::binds $a 1] [::secgm::ota::binds $b 1]
} -result {{ss_hot 2.6} {ss_hot 2.6} {ff_hot 3.3} {ff_hot 3.3}}

# Solve the first cut at tt on the cut-down tables
# The reference is ngspice's operating point of the same netlist in the ota1_ac bench,
# kept in tests/cases/ota1_op.out. The cut-down tables hold VDS 0.01, 0.2, 0.4 ... 1.26 V,
# so the lookup interpolates more coarsely than on the full tables.
test solve-tt "the solved nodes lie within 2 mV and every gm and gmb within 2 % of ngspice's" -body {
    set ctx [dict create dir $cut process tt temp 27 vdd 1.2 vcm 0.6 vcmi 0.639 ibias 0.5e-6]
    set op [::secgm::ota::solve $ctx $devs]
    set ss [::secgm::ota::smallsignal $ctx $devs $op]
    set m [measured]
    set out {}
    foreach node {TAIL N0 N1 INN} {
        set d [expr {abs([dict get $op nodes $node] - [dict get $m nodes $node])}]
        if {$d > 2e-3} {lappend out "$node off by [format %.4f $d] V"}
    }
    dict for {dev d} $ss {
        foreach {q r} {gm gm gmb gmbs} {
            set e [expr {abs([dict get $d $q] / [dict get $m ops $dev $r] - 1)}]
            if {$e > 0.02} {lappend out "$dev $q off by [format %.2f [expr {100 * $e}]] %"}
        }
    }
    set out
} -result {}
test solve-no-current "an IBIAS the bias diode can't carry is refused" -body {
    set ctx [dict create dir $cut process tt temp 27 vdd 1.2 vcm 0.6 vcmi 0.639 ibias 1.0]
    failure {::secgm::ota::solve $ctx $devs}
} -match glob -result {{SECGM OTA SOLVE} {XMB at IBIAS has no solution between *}}
test solve-missing-tables "a corner without tables is refused" -body {
    set ctx [dict create dir $cut process ss temp -20 vdd 1.14 vcm 0.6 vcmi 0.749 ibias 0.5e-6]
    lindex [failure {::secgm::ota::solve $ctx $devs}] 0
} -result {SECGM LUT MISSING}

# Refuse bad command lines before any work
proc secgm {args} {
    set code [catch {exec tclsh [file join $::root bin secgm] {*}$args 2>@1} out]
    return [list $code [lindex [split $out \n] 0]]
}
test cli-name "check names its cell" -body {
    secgm check ota3
} -result {1 {secgm: check: name the cell, ota1 or ota2 or vcmi, not 'ota3'}}
test cli-name-size "size names its cell, and analyse takes no replica in place of an OTA" -body {
    list [secgm size ota1 ota2] [secgm analyse vcmi]
} -result {{1 {secgm: size: name the cell, ota1 or ota2 or vcmi, not 'ota1 ota2'}} {1 {secgm: analyse: name the cell, ota1 or ota2, not 'vcmi'}}}
test cli-option "an unknown option is refused" -body {
    secgm check ota1 -corners tt
} -result {1 {secgm: check: unknown option '-corners' (options: -lut, -cell, -vcmi, -run, -extracted)}}
test cli-vcmi "a replica cell that is not sgm_vcmi's topology is refused before any run" -body {
    secgm analyse ota1 -lut $cut -vcmi $cell
} -match glob -result {1 {secgm: analyse: no .subckt sgm_vcmi in *sgm_ota1_first_cut.spice}}
test cli-extracted "-extracted takes 0 or 1" -body {
    secgm check ota1 -lut $cut -extracted 2
} -result {1 {secgm: check: -extracted 2 must be at most 1: it is 0 or 1}}
test cli-no-tables "a folder with no tables is refused" -body {
    secgm analyse ota1 -lut [makeDirectory empty-lut]
} -match glob -result {1 {secgm: analyse: -lut */empty-lut holds no sky130A tables; run make char first}}
test cli-cell "a cell that is not the two-stage OTA is refused before any run" -body {
    secgm analyse ota1 -lut $cut -cell [file join $cases sgm_ota1_no_xmn2.spice]
} -match glob -result {1 {secgm: analyse: *has no device XMN2 (mirror)}}
test cli-corner "an unknown corner is refused" -body {
    secgm analyse ota1 -lut $cut -corners tt,nokit
} -match glob -result {1 {secgm: analyse: -corners 'nokit' is not a corner of the specification*}}

# Hold the peak forward bias equation against a transient
# The first cut's cell, VCMI and loads stand in for the deck's includes, and its 0.3 V full
# scale for the deck's step: the Cs1 plate steps from VIN 0.75 V to VREFN 0.3 V in 2 ns at tt. The
# equation's kick with OUT held is 0.45 x 0.5/1.55 = 0.145 V before the edge's shaping, and
# with OUT free to follow INN through Cf1 into cpout it is 0.45 x 0.5/(0.5 + 0.05 +
# 1 x 0.05/1.05) = 0.376 V. The simulated kick lies between the two, so the equation, which
# holds OUT, reads low: the pending row secgm:eqn-peak-bias lists it.
test kick-between-bounds "the simulated DAC kick lies between the OUT-held and OUT-free bounds" -body {
    set dir [makeDirectory kick-tt]
    set text [string map [list ".include cells/sgm_ota1.spice" ".include $cell" \
        ".include cells/sgm_vcmi.spice" "" "ibv ibv 0 {ibias}" "" "xvcmi vcmi ibv vddv 0 sgm_vcmi" "vvcmi vcmi 0 0.639" \
        ".include benches/ota1_loads.inc" ".param vcm=0.6 ibias=0.5u cload=1p cs1=0.5p cf1=1p cl_phi1=0.35p cpin=0.05p cpout=0.05p" \
        ".param vin=0.825 vref=0.15 tedge=2n" ".param vin=0.75 vref=0.3 tedge=2n"] \
        [viewFile [file join $root design ota1_kick.sp]]]
    foreach line {".param vin=0.75 vref=0.3 tedge=2n" "vvcmi vcmi 0 0.639"} {
        if {[string first $line $text] < 0} {error "design/ota1_kick.sp has no line to replace with '$line'"}
    }
    ::secgm::spice::write_text $dir [::secgm::spice::header $tt $lib] $text {"set ngbehavior=hsa" "set ng_nomodcheck"}
    set log [::secgm::spice::run $dir]
    foreach name {vbs_fwd_peak_v vbs_fwd_static_v} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name]} {error "ngspice printed no $name"}
    }
    set kick [expr {$vbs_fwd_peak_v - $vbs_fwd_static_v}]
    set held [dict get [::secgm::eqn::peak_bias -static 0 -dv 0.45 -cs 0.5e-12 -cf 1e-12 -cin 0.05e-12 -tau_edge 0 -tau_ota 1e-7] kick]
    set free [expr {0.45 * 0.5 / (0.5 + 0.05 + 1 * 0.05 / 1.05)}]
    list [format %.3f $held] [expr {$held < $kick && $kick < $free}] [format %.3f $free]
} -result {0.145 1 0.376}

# Analyse at tt on the cut-down tables
test analyse-tt "analyse prints the report at tt with every section" -body {
    set run [makeDirectory analyse-run]
    set code [catch {exec tclsh [file join $root bin secgm] analyse ota1 -lut $cut -cell $cell -corners tt -run $run 2>@1} out]
    list $code [regexp -all -line {^## } $out] [regexp -line {^\| tt \| XMP2 \| pair, INP \|} $out] \
        [regexp -line {^\| in-band noise \| tt \|} $out]
} -result {0 7 1 1}

test analyse-ota2-tt "analyse ota2 refers the second integrator's noise to the modulator's input" -body {
    set run [makeDirectory analyse-run-2]
    set code [catch {exec tclsh [file join $root bin secgm] analyse ota2 -lut $cut -cell [file join $cases sgm_ota2_first_cut.spice] \
        -corners tt -run $run 2>@1} out]
    list $code [regexp -line {^a factor of 0.0312 in rms over a white band} $out] [regexp -line {^kT/C is 2kT/\(Cs OSR\) with Cs 0.25 pF} $out] \
        [regexp -line {^\| tt \| [0-9.]+ \| [0-9]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| 36.5 \|} $out]
} -result {0 1 1 1}

cleanupTests
