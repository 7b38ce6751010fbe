# secgm equation layer

namespace eval ::secgm::eqn {
    namespace export bits ktc nbw white_folded flicker inband_noise noise_room step settle \
        gbw_settle gbw_need leak least_gain gain_from_leak ron_max parallel junction_current \
        junction_offset junction_charge junction_charge_span junction_charge_bound peak_bias \
        ntf_power ntf_cost gain_from_ntf
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable euler 0.57721566490153286

    # Temperature bound in Celsius
    variable celsius {-above -273.15 -why "below absolute zero"}
}
package provide secgm::eqn 0.1
if {![namespace exists ::secgm::check]} {
    source [file join [file dirname [file normalize [info script]]] check.tcl]
}
if {![namespace exists ::secgm::loop]} {
    source [file join [file dirname [file normalize [info script]]] loop.tcl]
}
if {![namespace exists ::secgm::spectrum]} {
    source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
}

# Read a procedure's options into the caller's variables
# Each row of TABLE is a name, a kind (number, count or text) and the bounds of a number or
# count, then an optional default. An empty default leaves an option out unless it is given.
# Each option sets the caller's variable of the same name without the dash.
proc ::secgm::eqn::options {command table argv} {
    set names [lmap row $table {lindex $row 0}]
    if {[llength $argv] % 2} {
        return -code error -errorcode {SECGM EQN USAGE} "$command: option [lindex $argv end] has no value"
    }
    set given [dict create]
    foreach {name value} $argv {
        if {$name ni $names} {
            return -code error -errorcode {SECGM EQN USAGE} "$command: unknown option '$name' (options: [join $names {, }])"
        }
        if {[dict exists $given $name]} {
            return -code error -errorcode {SECGM EQN USAGE} "$command: option $name is given twice"
        }
        dict set given $name $value
    }

    # Check each value
    foreach row $table {
        lassign $row name kind bounds
        if {[dict exists $given $name]} {
            set text [dict get $given $name]
        } elseif {[llength $row] > 3} {
            set text [lindex $row 3]
            if {$text eq ""} continue
        } else {
            return -code error -errorcode {SECGM EQN USAGE} "$command: option $name is missing"
        }
        if {$kind eq "text"} {
            set value $text
        } elseif {[catch {::secgm::check::$kind $name $text {*}$bounds} value detail]} {
            return -code error -errorcode [dict get $detail -errorcode] "$command: $value"
        }
        uplevel 1 [list set [string range $name 1 end] $value]
    }
}

# Refuse a value against another option
proc ::secgm::eqn::refuse {message} {
    return -code error -errorcode {SECGM VALUE RANGE} $message
}

# Thermal voltage n kT/q at TEMP Celsius
proc ::secgm::eqn::thermal {n temp} {
    variable boltzmann
    variable electron
    return [expr {$n * $boltzmann * ($temp + 273.15) / $electron}]
}

# Check that exp(A) stays inside a double
proc ::secgm::eqn::exponent {command a what} {
    if {$a > 700} {
        return -code error -errorcode {SECGM EQN OVERFLOW} "$command: $what is [format %.4g $a] thermal voltages, and exp([format %.4g $a]) overflows a double"
    }
    return $a
}

# Number of bits from an SNDR
# Returns a number.
proc ::secgm::eqn::bits {args} {
    options bits {
        {-sndr number {-min 1.76 -why "below it the bit count is negative"}}
    } $args
    return [expr {($sndr - 1.76) / 6.02}]
}

# In-band kT/C power 2kT/(Cs OSR)
# Returns a number in V2.
proc ::secgm::eqn::ktc {args} {
    variable boltzmann
    variable celsius
    options ktc [list \
        [list -temp number $celsius] \
        {-cs number {-above 0}} \
        {-osr number {-min 1}}] $args
    return [expr {2 * $boltzmann * ($temp + 273.15) / ($cs * $osr)}]
}

# Noise bandwidth of a first-order closed loop
# Returns a number in Hz.
proc ::secgm::eqn::nbw {args} {
    options nbw {
        {-beta_gbw number {-above 0}}
    } $args
    return [expr {acos(-1) / 2 * $beta_gbw}]
}

# In-band share of sampled white noise
# The density is one-sided and input-referred. Sampling folds S_w NBW into 0 to fs/2, and
# 1/OSR of it lies in the band. Returns a number in V2.
proc ::secgm::eqn::white_folded {args} {
    options white_folded {
        {-sw number {-min 0}}
        {-nbw number {-above 0}}
        {-osr number {-min 1}}
    } $args
    return [expr {$sw * $nbw / $osr}]
}

# Flicker noise from f1 to f2, K ln(f2/f1)
# K is the density times frequency, in V2. Returns a number in V2.
proc ::secgm::eqn::flicker {args} {
    options flicker {
        {-k number {-min 0}}
        {-f1 number {-above 0}}
        {-f2 number {-above 0}}
    } $args
    if {$f2 <= $f1} {
        refuse "flicker: -f2 [format %g $f2] must be above -f1 [format %g $f1]"
    }
    return [expr {$k * log($f2 / $f1)}]
}

# In-band noise at the modulator's input
# -flicker is the flicker power already integrated over the band. Returns a dict of ktc,
# white, flicker and total, each in V2.
proc ::secgm::eqn::inband_noise {args} {
    variable celsius
    options inband_noise [list \
        [list -temp number $celsius] \
        {-cs number {-above 0}} \
        {-osr number {-min 1}} \
        {-sw number {-min 0}} \
        {-beta_gbw number {-above 0}} \
        {-flicker number {-min 0}}] $args
    set thermal [ktc -temp $temp -cs $cs -osr $osr]
    set white [white_folded -sw $sw -nbw [nbw -beta_gbw $beta_gbw] -osr $osr]
    return [dict create ktc $thermal white $white flicker $flicker \
        total [expr {$thermal + $white + $flicker}]]
}

# Noise room at the target SNDR plus its margin
# -qd_db is the ideal loop's signal to quantization and distortion ratio, whose share is
# taken from the room first. With -temp, -cs and -osr the kT/C power at that temperature is
# taken too, which leaves the OTA's own room. Returns a dict of signal, total, qd and room,
# and then ktc and ota_room, each in V2.
proc ::secgm::eqn::noise_room {args} {
    variable celsius
    options noise_room [list \
        {-fullscale number {-above 0}} \
        {-amp_dbfs number {-max 0 -why "above full scale the loop overloads"}} \
        {-sndr number {}} \
        {-margin number {-min 0}} \
        {-qd_db number {}} \
        [list -temp number $celsius {}] \
        {-cs number {-above 0} {}} \
        {-osr number {-min 1} {}}] $args
    set given [lmap name {temp cs osr} {info exists $name}]
    if {1 in $given && 0 in $given} {
        set missing [lindex {-temp -cs -osr} [lsearch $given 0]]
        return -code error -errorcode {SECGM EQN USAGE} "noise_room: -temp, -cs and -osr go together, and $missing is missing"
    }

    # Take the quantization share from the room
    set signal [expr {($fullscale * 10 ** ($amp_dbfs / 20.0)) ** 2 / 2}]
    set total [expr {$signal * 10 ** (-($sndr + $margin) / 10.0)}]
    set qd [expr {$signal * 10 ** (-$qd_db / 10.0)}]
    set room [expr {$total - $qd}]
    if {$room <= 0} {
        return -code error -errorcode {SECGM EQN ROOM} "noise_room: -qd_db [format %g $qd_db] leaves no noise room at -sndr [format %g $sndr] plus -margin [format %g $margin], because it must be above their sum"
    }
    set out [dict create signal $signal total $total qd $qd room $room]
    if {0 in $given} {return $out}

    # Take kT/C at the corner's temperature
    set power [ktc -temp $temp -cs $cs -osr $osr]
    if {$power >= $room} {
        return -code error -errorcode {SECGM EQN ROOM} "noise_room: kT/C of [format %.4g $power] V2 at [format %g $temp] C fills the room of [format %.4g $room] V2"
    }
    return [dict merge $out [dict create ktc $power ota_room [expr {$room - $power}]]]
}

# Largest integrator step k1 (|u| + 1) FS
# -u is the input in full-scale units. Returns a number in V.
proc ::secgm::eqn::step {args} {
    options step {
        {-k1 number {-above 0}}
        {-u number {}}
        {-fullscale number {-above 0}}
    } $args
    return [expr {$k1 * (abs($u) + 1) * $fullscale}]
}

# Slew, then settle linearly
# Returns a list of the slewing time, the error left at TIME and 1 if it reached the linear
# part.
proc ::secgm::eqn::settling {step sr beta_gbw time} {
    set tau [expr {1 / (2 * acos(-1) * $beta_gbw)}]
    set linear [expr {$sr * $tau}]
    if {$step <= $linear} {
        return [list 0.0 [expr {$step * exp(-$time / $tau)}] 1]
    }
    set slew [expr {($step - $linear) / $sr}]
    if {$time < $slew} {
        return [list $slew [expr {$step - $sr * $time}] 0]
    }
    return [list $slew [expr {$linear * exp(-($time - $slew) / $tau)}] 1]
}

# Settling error of one step
# Returns a dict of slew_s, error_v and linear.
proc ::secgm::eqn::settle {args} {
    options settle {
        {-step number {-min 0}}
        {-sr number {-above 0}}
        {-beta_gbw number {-above 0}}
        {-time number {-min 0}}
    } $args
    lassign [settling $step $sr $beta_gbw $time] slew error linear
    return [dict create slew_s $slew error_v $error linear $linear]
}

# Options of the GBW from settling
proc ::secgm::eqn::settle_table {} {
    return {
        {-step number {-above 0}}
        {-sr number {-above 0}}
        {-beta number {-above 0 -max 1}}
        {-phase number {-above 0}}
        {-nonoverlap number {-min 0}}
        {-bits number {-min 0}}
    }
}

# Least GBW that settles a step to half an LSB
# The error falls as GBW rises, and the linear closed form (bits + 1) ln 2 / (2 pi beta t)
# is its floor, because slewing only adds. The search doubles from that floor and then
# bisects. Returns a number in Hz.
proc ::secgm::eqn::gbw_settle {args} {
    options gbw_settle [settle_table] $args
    return [least_gbw gbw_settle $step $sr $beta $phase $nonoverlap $bits]
}

# Search the GBW
proc ::secgm::eqn::least_gbw {command step sr beta phase nonoverlap bits} {
    if {$nonoverlap >= $phase} {
        refuse "$command: -nonoverlap [format %g $nonoverlap] must be below -phase [format %g $phase]"
    }
    set time [expr {$phase - $nonoverlap}]
    set target [expr {$step * 2.0 ** (-($bits + 1))}]
    if {$sr * $time <= $step - $target} {
        return -code error -errorcode {SECGM EQN SLEW} "$command: slewing at -sr [format %g $sr] V/s covers [format %.4g [expr {$sr * $time}]] V of the [format %.4g $step] V step in [format %.4g $time] s, which leaves more than the [format %.4g $target] V target at any GBW"
    }

    # Bracket and bisect
    set low [expr {($bits + 1) * log(2) / (2 * acos(-1) * $time * $beta)}]
    if {[lindex [settling $step $sr [expr {$beta * $low}] $time] 1] <= $target} {
        return $low
    }
    set high [expr {2 * $low}]
    while {[lindex [settling $step $sr [expr {$beta * $high}] $time] 1] > $target} {
        if {$high > 1e300} {
            return -code error -errorcode {SECGM EQN SLEW} "$command: no GBW up to 1e300 Hz settles the [format %.4g $step] V step to [format %.4g $target] V"
        }
        set low $high
        set high [expr {2 * $high}]
    }
    while {$high - $low > 1e-12 * $high} {
        set middle [expr {($low + $high) / 2}]
        if {$middle <= $low || $middle >= $high} break
        if {[lindex [settling $step $sr [expr {$beta * $middle}] $time] 1] <= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# GBW need from settling and from the specification
# Returns a dict of settle, spec and need in Hz, and binds, which names the larger. At a
# tie the specification binds.
proc ::secgm::eqn::gbw_need {args} {
    options gbw_need [list {*}[settle_table] {-spec number {-min 0}}] $args
    set settle [least_gbw gbw_need $step $sr $beta $phase $nonoverlap $bits]
    set binds [expr {$settle > $spec ? "settle" : "spec"}]
    return [dict create settle $settle spec $spec need [expr {max($settle, $spec)}] binds $binds]
}

# Leak of an SC integrator with an OTA of finite gain
# Charge conservation with the OTA's input at -vout/A gives
# x[n+1] = pole x[n] + scale (inputs). Returns a dict of pole and scale.
proc ::secgm::eqn::leak {args} {
    options leak {
        {-gain number {-above 0}}
        {-k number {-above 0}}
    } $args
    set scale [expr {1 / (1 + (1 + $k) / $gain)}]
    return [dict create pole [expr {(1 + 1 / $gain) * $scale}] scale $scale]
}

# Least gain whose leak, and every greater gain's, costs at most COST_DB
# -table is a list of {gain_db sndr_db} pairs in any order, and the cost of a gain is
# -ideal less its SNDR. Returns a number in dB.
proc ::secgm::eqn::least_gain {args} {
    options least_gain {
        {-table text {}}
        {-ideal number {}}
        {-cost_db number {-min 0}}
    } $args
    if {[catch {llength $table} count] || $count == 0} {
        return -code error -errorcode {SECGM EQN USAGE} "least_gain: -table holds no {gain_db sndr_db} pairs"
    }

    # Check the pairs
    set pairs {}
    foreach pair $table {
        if {[catch {llength $pair} count] || $count != 2} {
            return -code error -errorcode {SECGM VALUE TYPE} "least_gain: -table entry '$pair' is not a gain and an SNDR"
        }
        if {[catch {
            list [::secgm::check::number "-table gain" [lindex $pair 0]] \
                [::secgm::check::number "-table SNDR" [lindex $pair 1]]
        } values detail]} {
            return -code error -errorcode [dict get $detail -errorcode] "least_gain: $values"
        }
        foreach other $pairs {
            if {[lindex $other 0] == [lindex $values 0]} {
                return -code error -errorcode {SECGM VALUE REPEAT} "least_gain: -table lists gain [lindex $pair 0] dB twice"
            }
        }
        lappend pairs $values
    }

    # Walk down from the greatest gain
    set least {}
    foreach pair [lsort -real -decreasing -index 0 $pairs] {
        lassign $pair gain sndr
        if {$ideal - $sndr > $cost_db} break
        set least $gain
    }
    if {$least eq ""} {
        lassign [lindex [lsort -real -decreasing -index 0 $pairs] 0] gain sndr
        return -code error -errorcode {SECGM EQN LEAK} "least_gain: no gain costs at most [format %g $cost_db] dB, because the greatest, [format %g $gain] dB, costs [format %.3f [expr {$ideal - $sndr}]] dB"
    }
    return $least
}

# Read one input of a design dict
proc ::secgm::eqn::design_value {design key kind args} {
    if {![dict exists $design {*}$key]} {
        return -code error -errorcode {SECGM EQN DESIGN} "gain_from_leak: -design gives no [join $key { }]"
    }
    if {[catch {::secgm::check::$kind "-design [join $key { }]" [dict get $design {*}$key] {*}$args} value detail]} {
        return -code error -errorcode [dict get $detail -errorcode] "gain_from_leak: $value"
    }
    return $value
}

# Least OTA1 gain whose leak costs at most COST_DB in the loop
# The first integrator leaks as an OTA of each gain on the grid makes it, the second is
# ideal. g defaults to the drawn circuit's g_drawn, because the sized OTA serves that loop.
# The tone, record and settle are those of bin/secgm loop. Returns a dict of gain_db,
# ideal_db, table (a list of {gain_db sndr_db}), bin, n and settle.
proc ::secgm::eqn::gain_from_leak {args} {
    options gain_from_leak {
        {-design text {}}
        {-k1 number {-above 0} {}}
        {-g number {-min 0} {}}
        {-n count {-min 16 -max 1048576} 16384}
        {-settle count {-max 1048576} 1024}
        {-cost_db number {-above 0} 0.5}
        {-from_db number {-min 0} 20}
        {-to_db number {-max 300} 80}
        {-step_db number {-above 0} 1}
    } $args
    if {[catch {dict size $design}]} {
        return -code error -errorcode {SECGM EQN DESIGN} "gain_from_leak: -design is not a dict"
    }
    set osr [design_value $design osr count -min 1]
    set amp [design_value $design amp_dbfs number -min -300 -max 0]
    if {![info exists k1]} {set k1 [design_value $design k1 number -above 0]}
    if {![info exists g]} {set g [design_value $design g_drawn number -min 0]}
    if {![dict exists $design loop] || [catch {dict replace [dict get $design loop] g $g} coefficients]} {
        return -code error -errorcode {SECGM EQN DESIGN} "gain_from_leak: -design gives no loop coefficients"
    }

    # Lay out the grid
    set steps [expr {($to_db - $from_db) / $step_db}]
    set count [expr {round($steps)}]
    if {abs($steps - $count) > 1e-9 * max(1.0, abs($steps))} {
        refuse "gain_from_leak: -to_db [format %g $to_db] lies [format %.4g $steps] steps of -step_db [format %g $step_db] above -from_db [format %g $from_db], which is not a whole number"
    }
    if {$count < 1} {
        refuse "gain_from_leak: -to_db [format %g $to_db] must lie at least one -step_db above -from_db [format %g $from_db]"
    }
    if {$count > 1000} {
        refuse "gain_from_leak: -from_db [format %g $from_db] to -to_db [format %g $to_db] in steps of [format %g $step_db] dB is [expr {$count + 1}] gains, more than 1001"
    }

    # Choose the tone
    if {[catch {::secgm::spectrum::tone $n $osr} bin detail]} {
        return -code error -errorcode [dict get $detail -errorcode] "gain_from_leak: -n $n: $bin"
    }
    set u [::secgm::loop::sine $amp $bin $n $settle]

    # Run the ideal loop, then each gain
    set ideal [sndr $coefficients $u $settle $osr $bin {1 1}]
    set table {}
    for {set i 0} {$i <= $count} {incr i} {
        set gain [expr {$i == $count ? $to_db : $from_db + $i * $step_db}]
        set leak [leak -gain [expr {10 ** ($gain / 20.0)}] -k $k1]
        lappend table [list $gain [sndr $coefficients $u $settle $osr $bin [dict values $leak]]]
    }
    set least [least_gain -table $table -ideal $ideal -cost_db $cost_db]
    return [dict create gain_db $least ideal_db $ideal table $table bin $bin n $n settle $settle]
}

# SNDR of one loop run with a leaky first integrator
proc ::secgm::eqn::sndr {coefficients u settle osr bin leak} {
    if {[catch {
        set result [::secgm::loop::run $coefficients $u -leak1 $leak]
        ::secgm::spectrum::sndr [lrange [dict get $result v] $settle end] $osr $bin
    } figures detail]} {
        return -code error -errorcode [dict get $detail -errorcode] "gain_from_leak: $figures"
    }
    return [dict get $figures sndr_db]
}

# Largest switch resistance that settles C to half an LSB
# Returns a number in ohms.
proc ::secgm::eqn::ron_max {args} {
    options ron_max {
        {-cap number {-above 0}}
        {-time number {-above 0}}
        {-bits number {-min 0}}
    } $args
    return [expr {$time / (($bits + 1) * log(2) * $cap)}]
}

# Two resistances in parallel
# Returns a number in ohms.
proc ::secgm::eqn::parallel {args} {
    options parallel {
        {-r1 number {-above 0}}
        {-r2 number {-above 0}}
    } $args
    return [expr {$r1 * $r2 / ($r1 + $r2)}]
}

# Diode current Js A (exp(vf / (n kT/q)) - 1)
# Returns a number in A.
proc ::secgm::eqn::junction_current {args} {
    variable celsius
    options junction_current [list \
        {-area number {-min 0}} \
        {-js number {-min 0}} \
        {-n number {-above 0}} \
        [list -temp number $celsius] \
        {-vf number {}}] $args
    set a [exponent junction_current [expr {$vf / [thermal $n $temp]}] "-vf [format %g $vf]"]
    return [expr {$js * $area * (exp($a) - 1)}]
}

# Offset from a junction current drawn off Cs each cycle
# Returns a dict of offset (V), and with -budget also budget and pass (1 when the offset
# is at most the budget).
proc ::secgm::eqn::junction_offset {args} {
    options junction_offset {
        {-current number {-min 0}}
        {-fs number {-above 0}}
        {-cs number {-above 0}}
        {-budget number {-above 0} {}}
    } $args
    set offset [expr {$current / ($fs * $cs)}]
    set out [dict create offset $offset]
    if {[info exists budget]} {
        dict set out budget $budget
        dict set out pass [expr {$offset <= $budget}]
    }
    return $out
}

# Ein(a), the integral of (e^(a x) - 1)/x from 0 to 1
# The power series sum a^k/(k k!) cancels badly for large negative a, so below -4 the
# identity Ein(a) = -(gamma + ln(-a) + E1(-a)) is used, with E1 from its continued
# fraction.
proc ::secgm::eqn::ein {a} {
    variable euler
    if {$a > 700} {
        return -code error -errorcode {SECGM EQN OVERFLOW} "Ein([format %g $a]) overflows a double"
    }
    if {$a > -4} {
        set sum 0.0
        set term 1.0
        for {set k 1} {1} {incr k} {
            set term [expr {$term * $a / $k}]
            set add [expr {$term / $k}]
            set sum [expr {$sum + $add}]
            if {$k > abs($a) && abs($add) <= 1e-17 * abs($sum)} break
        }
        return $sum
    }

    # Sum E1's continued fraction by Lentz's method
    set z [expr {-double($a)}]
    set b [expr {$z + 1}]
    set c 1e300
    set d [expr {1 / $b}]
    set h $d
    for {set i 1} {$i < 1000} {incr i} {
        set an [expr {-$i * $i}]
        set b [expr {$b + 2}]
        set d [expr {1 / ($an * $d + $b)}]
        set c [expr {$b + $an / $c}]
        set delta [expr {$c * $d}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1) < 1e-15} break
    }
    return [expr {-($euler + log($z) + $h * exp(-$z))}]
}

# Charge a junction takes above its static current after a bias jump
# The forward bias jumps from vf0 by dv and decays back with tau. Returns a number in C.
proc ::secgm::eqn::junction_charge {args} {
    variable celsius
    options junction_charge [list \
        {-is number {-min 0}} \
        {-n number {-above 0}} \
        [list -temp number $celsius] \
        {-vf0 number {}} \
        {-dv number {}} \
        {-tau number {-min 0}}] $args
    return [charge junction_charge $is $n $temp $vf0 $dv $tau]
}

# Charge above the static current
proc ::secgm::eqn::charge {command is n temp vf0 dv tau} {
    set vt [thermal $n $temp]
    set static [exponent $command [expr {$vf0 / $vt}] "-vf0 [format %g $vf0]"]
    set kick [exponent $command [expr {$dv / $vt}] "-dv [format %g $dv]"]
    return [expr {$is * exp($static) * $tau * [ein $kick]}]
}

# Junction charge over the input range and both DAC levels
# The kick on the forward bias is dv = (VIN - VREF) ratio, because the bias rises when
# INN falls. VIN runs from vcm - FS to vcm + FS in -points steps. Returns a dict of min and
# max (C) with the VIN and level of each, span (max - min, the signal-dependent part), and
# with -fs the static charge a cycle, the static current over fs.
proc ::secgm::eqn::junction_charge_span {args} {
    variable celsius
    options junction_charge_span [list \
        {-is number {-min 0}} \
        {-n number {-above 0}} \
        [list -temp number $celsius] \
        {-vf0 number {}} \
        {-ratio number {-above 0 -max 1}} \
        {-vcm number {}} \
        {-fullscale number {-above 0}} \
        {-levels text {}} \
        {-tau number {-min 0}} \
        {-points count {-min 2 -max 100000}} \
        {-fs number {-above 0} {}}] $args
    if {[catch {llength $levels} count] || $count != 2} {
        return -code error -errorcode {SECGM VALUE TYPE} "junction_charge_span: -levels '$levels' is not two DAC levels"
    }
    if {[catch {lmap level $levels {::secgm::check::number -levels $level}} levels detail]} {
        return -code error -errorcode [dict get $detail -errorcode] "junction_charge_span: $levels"
    }

    # Sweep the input at each level
    set low {}
    set high {}
    for {set i 0} {$i < $points} {incr i} {
        set vin [expr {$vcm - $fullscale + 2.0 * $fullscale * $i / ($points - 1)}]
        foreach level $levels {
            set q [charge junction_charge_span $is $n $temp $vf0 [expr {($vin - $level) * $ratio}] $tau]
            if {$low eq "" || $q < [lindex $low 0]} {set low [list $q $vin $level]}
            if {$high eq "" || $q > [lindex $high 0]} {set high [list $q $vin $level]}
        }
    }
    set out [dict create min [lindex $low 0] min_vin [lindex $low 1] min_level [lindex $low 2] \
        max [lindex $high 0] max_vin [lindex $high 1] max_level [lindex $high 2] \
        span [expr {[lindex $high 0] - [lindex $low 0]}]]
    if {[info exists fs]} {
        set a [exponent junction_charge_span [expr {$vf0 / [thermal $n $temp]}] "-vf0 [format %g $vf0]"]
        dict set out static [expr {$is * (exp($a) - 1) / $fs}]
    }
    return $out
}

# Bound on the signal-dependent junction charge, half an LSB of Cs FS
# Returns a number in C.
proc ::secgm::eqn::junction_charge_bound {args} {
    options junction_charge_bound {
        {-cs number {-above 0}}
        {-fullscale number {-above 0}}
        {-bits number {-min 0}}
    } $args
    return [expr {2.0 ** (-($bits + 1)) * $cs * $fullscale}]
}

# Peak forward bias under the DAC kick
# The kick is a first-order high-pass (tau_ota) of an exponential DAC edge (tau_edge),
# whose peak is (te/to)^(te/(to - te)) of the step. Within 1e-4 of te = to the exponent
# is taken from its series, because the formula divides 0 by 0 there. Returns a dict of
# shape, kick and peak (V), and with -limit also limit and pass (1 when the peak is at most
# the limit).
proc ::secgm::eqn::peak_bias {args} {
    options peak_bias {
        {-static number {}}
        {-dv number {-min 0}}
        {-cs number {-above 0}}
        {-cf number {-above 0}}
        {-cin number {-min 0}}
        {-tau_edge number {-min 0}}
        {-tau_ota number {-above 0}}
        {-limit number {} {}}
    } $args
    set r [expr {$tau_edge / $tau_ota}]
    set d [expr {$r - 1}]
    if {$r == 0} {
        set shape 1.0
    } elseif {abs($d) < 1e-4} {
        set shape [expr {exp(-(1 + $d / 2 - $d * $d / 6))}]
    } else {
        set shape [expr {$r ** ($r / (1 - $r))}]
    }
    set kick [expr {$dv * $cs / ($cs + $cf + $cin) * $shape}]
    set out [dict create shape $shape kick $kick peak [expr {$static + $kick}]]
    if {[info exists limit]} {
        dict set out limit $limit
        dict set out pass [expr {$static + $kick <= $limit}]
    }
    return $out
}

# Complex arithmetic on {re im} pairs
proc ::secgm::eqn::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::secgm::eqn::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::secgm::eqn::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# In-band power of the loop's noise transfer with leaky integrators
# The quantizer is a gain of 1 with an added error, so NTF = 1/(1 + L), where
# L = e1 c1 (a1 (z - p2) + a2 e2 c2) / ((z - p1)(z - p2) + e1 e2 g c2) and each LEAK is a
# {pole scale} pair. NTF is taken as that fraction's denominator over the sum, which stays
# finite at DC where an ideal integrator's pole sits. The power is the integral of |NTF|^2 over 0 to pi/OSR, by Simpson's
# rule on POINTS intervals. Returns a number, in units of the error's density.
proc ::secgm::eqn::ntf_power {coefficients osr leak1 leak2 {points 400}} {
    foreach k {a1 a2 c1 c2 g} {set $k [dict get $coefficients $k]}
    lassign $leak1 p1 e1
    lassign $leak2 p2 e2
    set edge [expr {acos(-1) / $osr}]
    set sum 0.0
    for {set i 0} {$i <= $points} {incr i} {
        set w [expr {$edge * $i / $points}]
        set z [list [expr {cos($w)}] [expr {sin($w)}]]
        set a [cadd $z [list [expr {-$p1}] 0.0]]
        set b [cadd $z [list [expr {-$p2}] 0.0]]
        set head [cadd [cmul $a $b] [list [expr {$e1 * $e2 * $g * $c2}] 0.0]]
        set loop_part [cmul [list [expr {$e1 * $c1}] 0.0] [cadd [cmul [list $a1 0.0] $b] [list [expr {$a2 * $e2 * $c2}] 0.0]]]
        set ntf [cdiv $head [cadd $head $loop_part]]
        set power [expr {[lindex $ntf 0] ** 2 + [lindex $ntf 1] ** 2}]
        set weight [expr {$i == 0 || $i == $points ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $power}]
    }
    return [expr {$sum * $edge / (3.0 * $points)}]
}

# Cost of an OTA's finite gain in the loop's linear model
# The -integrator (1 or 2) leaks as an OTA of -gain (V/V) makes it, with its own Cs/Cf,
# and the other is ideal. Returns the rise of the in-band quantization noise in dB.
proc ::secgm::eqn::ntf_cost {args} {
    options ntf_cost {
        {-design text {}}
        {-gain number {-above 0}}
        {-k1 number {-above 0} {}}
        {-g number {-min 0} {}}
        {-integrator count {-min 1 -max 2} 1}
    } $args
    lassign [ntf_inputs ntf_cost $design [expr {[info exists k1] ? $k1 : ""}] [expr {[info exists g] ? $g : ""}]] coefficients osr k1
    if {$integrator == 1} {
        set leaks [list [dict values [leak -gain $gain -k $k1]] {1 1}]
    } else {
        if {![dict exists $design k2] || [catch {::secgm::check::number "-design k2" [dict get $design k2] -above 0} k2]} {
            return -code error -errorcode {SECGM EQN DESIGN} "ntf_cost: -design gives no k2 above 0"
        }
        set leaks [list {1 1} [dict values [leak -gain $gain -k $k2]]]
    }
    return [expr {10 * log10([ntf_power $coefficients $osr {*}$leaks] \
        / [ntf_power $coefficients $osr {1 1} {1 1}])}]
}

# Read the design's loop for the linear model
proc ::secgm::eqn::ntf_inputs {command design k1 g} {
    if {[catch {dict size $design}]} {
        return -code error -errorcode {SECGM EQN DESIGN} "$command: -design is not a dict"
    }
    set checks {osr {count -min 1} k1 {number -above 0} g_drawn {number -min 0}}
    dict for {key check} $checks {
        if {![dict exists $design $key]} {
            return -code error -errorcode {SECGM EQN DESIGN} "$command: -design gives no $key"
        }
        if {[catch {::secgm::check::[lindex $check 0] "-design $key" [dict get $design $key] {*}[lrange $check 1 end]} value detail]} {
            return -code error -errorcode [dict get $detail -errorcode] "$command: $value"
        }
        set read($key) $value
    }
    if {$k1 eq ""} {set k1 $read(k1)}
    if {$g eq ""} {set g $read(g_drawn)}
    if {![dict exists $design loop] || [catch {dict replace [dict get $design loop] g $g} coefficients]} {
        return -code error -errorcode {SECGM EQN DESIGN} "$command: -design gives no loop coefficients"
    }
    foreach k {a1 a2 c1 c2} {
        if {![dict exists $coefficients $k]} {
            return -code error -errorcode {SECGM EQN DESIGN} "$command: -design gives no loop coefficient $k"
        }
        if {[catch {::secgm::check::number "-design coefficient $k" [dict get $coefficients $k]} value detail]} {
            return -code error -errorcode [dict get $detail -errorcode] "$command: $value"
        }
    }
    return [list $coefficients $read(osr) $k1]
}

# Least gain of an integrator's OTA whose leak costs at most -cost_db in the loop's linear model
# The gain is found by bisection on dB between -from_db and -to_db, to 0.01 dB, which
# takes the cost to fall as the gain rises. That holds for g = 0, 2e-4 and 6e-4; with a
# larger g the cost can dip just below 0 dB at high gain, which the bisection passes over.
# Returns a dict of gain_db and cost_db at that gain.
proc ::secgm::eqn::gain_from_ntf {args} {
    options gain_from_ntf {
        {-design text {}}
        {-k1 number {-above 0} {}}
        {-g number {-min 0} {}}
        {-cost_db number {-above 0} 0.5}
        {-from_db number {-min 0} 0}
        {-to_db number {-max 300} 160}
        {-integrator count {-min 1 -max 2} 1}
    } $args
    if {$to_db <= $from_db} {
        refuse "gain_from_ntf: -to_db [format %g $to_db] must be above -from_db [format %g $from_db]"
    }
    set extra [list -integrator $integrator]
    if {[info exists k1]} {lappend extra -k1 $k1}
    if {[info exists g]} {lappend extra -g $g}
    set cost [list apply {{design extra db} {
        ::secgm::eqn::ntf_cost -design $design -gain [expr {10 ** ($db / 20.0)}] {*}$extra
    }} $design $extra]
    if {[{*}$cost $to_db] > $cost_db} {
        return -code error -errorcode {SECGM EQN LEAK} "gain_from_ntf: even [format %g $to_db] dB costs [format %.3f [{*}$cost $to_db]] dB, more than [format %g $cost_db] dB"
    }
    if {[{*}$cost $from_db] <= $cost_db} {
        return [dict create gain_db $from_db cost_db [{*}$cost $from_db]]
    }
    set lo $from_db
    set hi $to_db
    while {$hi - $lo > 0.01} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$cost $mid] > $cost_db} {set lo $mid} else {set hi $mid}
    }
    return [dict create gain_db $hi cost_db [{*}$cost $hi]]
}
