# Equation layer
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach module {design eqn} {
    source [file join $here .. secgm $module.tcl]
}
namespace import ::secgm::eqn::*

# Compare a number to a value within a relative tolerance
proc near {got want {tol 1e-9}} {
    if {![string is double -strict $got]} {return "'$got' is not a number"}
    if {abs($got - $want) > $tol * abs($want)} {return "$got != $want"}
    return ok
}

# Compare the keys of a dict within a relative tolerance
proc near_dict {got want {tol 1e-9}} {
    set out {}
    dict for {key value} $want {
        if {![dict exists $got $key]} {
            lappend out "no $key"
        } elseif {[set result [near [dict get $got $key] $value $tol]] ne "ok"} {
            lappend out "$key: $result"
        }
    }
    expr {[llength $out] ? [join $out "; "] : "ok"}
}

# Run a command and return its error code and message
proc refusal {args} {
    if {![catch {uplevel 1 $args} message options]} {return "no error: $message"}
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Options every procedure must refuse
# Each row is a procedure, a valid set of options, and one option of it that cannot be
# negative. The first option is dropped for the missing case, and the third option is given
# 'abc' and 'nan'.
set valid {
    bits {-sndr 60} {}
    ktc {-temp 27 -cs 0.5e-12 -osr 128} -cs
    nbw {-beta_gbw 1e6} -beta_gbw
    white_folded {-sw 1e-16 -nbw 1e6 -osr 128} -sw
    flicker {-k 1e-12 -f1 1 -f2 1000} -k
    inband_noise {-temp 27 -cs 0.5e-12 -osr 128 -sw 1e-16 -beta_gbw 1e6 -flicker 1e-10} -flicker
    noise_room {-fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300} -fullscale
    step {-k1 0.5 -u 0.5 -fullscale 0.3} -k1
    settle {-step 0.1 -sr 1e6 -beta_gbw 1e6 -time 1e-6} -time
    gbw_settle {-step 0.225 -sr 1e6 -beta 0.5 -phase 1.953e-6 -nonoverlap 50e-9 -bits 10} -nonoverlap
    gbw_need {-step 0.225 -sr 1e6 -beta 0.5 -phase 1.953e-6 -nonoverlap 50e-9 -bits 10 -spec 2e6} -spec
    leak {-gain 100 -k 0.5} -gain
    least_gain {-table {{20 70} {80 80}} -ideal 80 -cost_db 0.5} -cost_db
    ron_max {-cap 1e-12 -time 1e-6 -bits 10} -cap
    parallel {-r1 1e3 -r2 3e3} -r2
    junction_current {-area 10 -js 1e-16 -n 1 -temp 27 -vf 0.3} -area
    junction_offset {-current 7.8e-9 -fs 256e3 -cs 0.5e-12} -current
    junction_charge {-is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv 0.01 -tau 1e-7} -tau
    junction_charge_span {-is 1e-15 -n 1 -temp 27 -vf0 0.2 -ratio 0.3 -vcm 0.6 -fullscale 0.3 -levels {0.9 0.3} -tau 1e-7 -points 3} -is
    junction_charge_bound {-cs 0.5e-12 -fullscale 0.3 -bits 9} -bits
    peak_bias {-static 0.2 -dv 0.45 -cs 0.5e-12 -cf 1e-12 -cin 0.05e-12 -tau_edge 0 -tau_ota 1e-7} -cin
}

# Refuse missing, negative and garbled options
foreach {command options negative} $valid {
    puts "checking the options of $command"
    set first [lindex $options 0]
    test options-$command-valid "$command takes its valid options" -body {
        catch {$command {*}$options}
    } -result 0
    test options-$command-missing "$command without $first names it" -body {
        refusal $command {*}[lrange $options 2 end]
    } -result [list {SECGM EQN USAGE} "$command: option $first is missing"]
    test options-$command-unknown "$command refuses an unknown option" -body {
        refusal $command {*}$options -nosuch 1
    } -match glob -result [list {SECGM EQN USAGE} "$command: unknown option '-nosuch' (options: *)"]
    test options-$command-twice "$command refuses an option given twice" -body {
        refusal $command {*}$options $first [lindex $options 1]
    } -result [list {SECGM EQN USAGE} "$command: option $first is given twice"]
    test options-$command-no-value "$command refuses an option without a value" -body {
        refusal $command {*}$options $first
    } -result [list {SECGM EQN USAGE} "$command: option $first has no value"]
    set garbled [lindex $options [expr {min(4, [llength $options] - 2)}]]
    foreach text {abc nan} {
        test options-$command-$text "$command refuses $garbled '$text'" -body {
            refusal $command {*}[dict replace $options $garbled $text]
        } -result [list {SECGM VALUE TYPE} "$command: $garbled '$text' is not a number"]
    }
    if {$negative ne ""} {
        test options-$command-negative "$command refuses a negative $negative" -body {
            refusal $command {*}[dict replace $options $negative -1]
        } -match glob -result [list {SECGM VALUE RANGE} "$command: $negative -1 must be *"]
    }
}

# Refuse a temperature below absolute zero
# The junctions are taken at zero bias, because any forward bias overflows at 0.01 K.
foreach {command bias} {ktc {} junction_current {-vf 0} junction_charge {-vf0 0 -dv 0}} {
    test temp-$command "$command takes -273.14 C and refuses -273.16 C" -body {
        set options [lindex $valid [lsearch -exact $valid $command]+1]
        list [catch {$command {*}[dict replace $options -temp -273.14 {*}$bias]}] \
            [refusal $command {*}[dict replace $options -temp -273.16]]
    } -result [list 0 [list {SECGM VALUE RANGE} "$command: -temp -273.16 must be above -273.15: below absolute zero"]]
}

puts "checking the noise equations"

# Bits from SNDR
# (60 - 1.76) / 6.02 = 9.6744; (66 - 1.76) / 6.02 = 10.6711
test bits-hand "bits at 60 and 66 dB" -body {
    list [near [bits -sndr 60] 9.67442 1e-5] [near [bits -sndr 66] 10.67110 1e-5]
} -result {ok ok}
test bits-limit "1.76 dB gives 0 bits, 1.75 dB is refused" -body {
    list [bits -sndr 1.76] [refusal bits -sndr 1.75]
} -result {0.0 {{SECGM VALUE RANGE} {bits: -sndr 1.75 must be at least 1.76: below it the bit count is negative}}}

# kT/C in the band
# 2 x 1.380649e-23 x 300.15 / (0.5e-12 x 128) = 1.2950e-10 V2, 11.380 uV rms
test ktc-hand "kT/C at 27 C, 0.5 pF, OSR 128" -body {
    set power [ktc -temp 27 -cs 0.5e-12 -osr 128]
    list [near $power 1.29501e-10 1e-5] [near [expr {sqrt($power)}] 11.3798e-6 1e-5]
} -result {ok ok}
test ktc-half-cs "halving Cs doubles the power" -body {
    near [expr {[ktc -temp 27 -cs 0.25e-12 -osr 128] / [ktc -temp 27 -cs 0.5e-12 -osr 128]}] 2 1e-12
} -result ok
test ktc-osr-limit "OSR 1 is taken and 0.999 is refused" -body {
    list [near [ktc -temp 27 -cs 0.5e-12 -osr 1] [expr {128 * 1.29501e-10}] 1e-5] \
        [refusal ktc -temp 27 -cs 0.5e-12 -osr 0.999]
} -result {ok {{SECGM VALUE RANGE} {ktc: -osr 0.999 must be at least 1}}}

# Noise bandwidth and folded white noise
# pi/2 x 1 MHz = 1.5708 MHz; 1e-16 V2/Hz x 1.5708e6 Hz / 128 = 1.2272e-12 V2
test nbw-hand "NBW of a 1 MHz loop" -body {
    near [nbw -beta_gbw 1e6] 1.570796e6 1e-6
} -result ok
test nbw-double "doubling beta GBW doubles NBW" -body {
    near [expr {[nbw -beta_gbw 2e6] / [nbw -beta_gbw 1e6]}] 2 1e-12
} -result ok
test white-hand "folded white noise" -body {
    near [white_folded -sw 1e-16 -nbw [nbw -beta_gbw 1e6] -osr 128] 1.22718e-12 1e-5
} -result ok
test white-double "doubling NBW doubles the power, doubling OSR halves it" -body {
    set base [white_folded -sw 1e-16 -nbw 1e6 -osr 128]
    list [near [expr {[white_folded -sw 1e-16 -nbw 2e6 -osr 128] / $base}] 2 1e-12] \
        [near [expr {[white_folded -sw 1e-16 -nbw 1e6 -osr 256] / $base}] 0.5 1e-12]
} -result {ok ok}

# Flicker noise
# 1e-12 V2 x ln(1000 / 1) = 6.9078e-12 V2
test flicker-hand "flicker from 1 Hz to 1 kHz" -body {
    near [flicker -k 1e-12 -f1 1 -f2 1000] 6.90776e-12 1e-5
} -result ok
test flicker-double "doubling f2 adds k ln 2" -body {
    near [expr {[flicker -k 1e-12 -f1 1 -f2 2000] - [flicker -k 1e-12 -f1 1 -f2 1000]}] [expr {1e-12 * log(2)}] 1e-9
} -result ok
test flicker-limit "f2 just above f1 is taken, f2 = f1 is refused" -body {
    list [near [flicker -k 1 -f1 1000 -f2 1000.001] 1e-6 1e-5] [refusal flicker -k 1 -f1 1000 -f2 1000]
} -result {ok {{SECGM VALUE RANGE} {flicker: -f2 1000 must be above -f1 1000}}}

# In-band noise, the sum of three powers
# 1.2950e-10 + 1.2272e-12 + 1e-10 = 2.3073e-10 V2
test inband-hand "kT/C, folded white and flicker add" -body {
    near_dict [inband_noise -temp 27 -cs 0.5e-12 -osr 128 -sw 1e-16 -beta_gbw 1e6 -flicker 1e-10] \
        {ktc 1.29501e-10 white 1.22718e-12 flicker 1e-10 total 2.30728e-10} 1e-5
} -result ok

# Design review R17's white-dominated OTA
# Folded white 125 uV: S_w = (125e-6)^2 x 128 / (pi/2 x 1e6) = 1.27324e-12 V2/Hz. With
# 24 uV of flicker and 11.38 uV of kT/C the total is sqrt(15625 + 576 + 129.50) = 127.79 uV,
# and against the -6 dBFS signal of 0.011303 V2 that is 10 log10(0.011303 / 1.6331e-8)
# = 58.40 dB.
test inband-r17 "R17's 125 uV folded, 24 uV flicker and 11 uV kT/C give 128 uV, 58.4 dB" -body {
    set n [inband_noise -temp 27 -cs 0.5e-12 -osr 128 -sw 1.27324e-12 -beta_gbw 1e6 -flicker [expr {24e-6 ** 2}]]
    set signal [dict get [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300] signal]
    list [near [expr {sqrt([dict get $n white])}] 125e-6 1e-5] [near [expr {sqrt([dict get $n total])}] 127.79e-6 1e-4] \
        [near [expr {10 * log10($signal / [dict get $n total])}] 58.40 1e-3]
} -result {ok ok ok}

puts "checking the noise room"

# Design review R12's hand point
# Ps = (0.3 x 10^(-6/20))^2 / 2 = 0.150356^2 / 2 = 0.0113035 V2; room = Ps 10^(-66/10)
# = 2.8393e-9 V2, 53.285 uV. At 72 dB and no margin, 26.706 uV.
test room-r12 "53.3 uV at 60 dB plus 6 dB, 26.7 uV at 72 dB" -body {
    set r [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300]
    set s [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 72 -margin 0 -qd_db 300]
    list [near [dict get $r signal] 0.0113035 1e-5] [near [expr {sqrt([dict get $r room])}] 53.285e-6 1e-4] \
        [near [expr {sqrt([dict get $s room])}] 26.706e-6 1e-4]
} -result {ok ok ok}
test room-share "the quantization share comes off the room" -body {
    # Ps 10^(-6.6) - Ps 10^(-7) = 0.0113035 x (2.51189e-7 - 1e-7) = 1.70897e-9 V2
    near [dict get [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 70] room] 1.70897e-9 1e-4
} -result ok
test room-limit "qd_db just above 66 dB leaves room, just below leaves none" -body {
    set r [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 66.001]
    list [expr {[dict get $r room] > 0}] [refusal noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 65.999]
} -result {1 {{SECGM EQN ROOM} {noise_room: -qd_db 65.999 leaves no noise room at -sndr 60 plus -margin 6, because it must be above their sum}}}

# The OTA's own room
# 2.8393e-9 - 1.2950e-10 = 2.7098e-9 V2. kT/C fills the room at
# Cs = 2 k 300.15 / (2.8393e-9 x 128) = 22.805 fF.
test room-ota "kT/C at 27 C comes off the room" -body {
    near_dict [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300 -temp 27 -cs 0.5e-12 -osr 128] \
        {room 2.83931e-9 ktc 1.29501e-10 ota_room 2.70981e-9} 1e-5
} -result ok
test room-ota-limit "a Cs just above the kT/C limit leaves room, just below none" -body {
    set room [dict get [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300] room]
    set cs [expr {2 * 1.380649e-23 * 300.15 / ($room * 128)}]
    set r [noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300 -temp 27 -cs [expr {$cs * 1.001}] -osr 128]
    list [near $cs 22.805e-15 1e-4] [expr {[dict get $r ota_room] > 0}] \
        [lindex [refusal noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300 -temp 27 -cs [expr {$cs * 0.999}] -osr 128] 0]
} -result {ok 1 {SECGM EQN ROOM}}
test room-ota-partial "-temp without -cs and -osr is refused" -body {
    refusal noise_room -fullscale 0.3 -amp_dbfs -6 -sndr 60 -margin 6 -qd_db 300 -temp 27
} -result {{SECGM EQN USAGE} {noise_room: -temp, -cs and -osr go together, and -cs is missing}}
test room-above-fullscale "an amplitude above full scale is refused" -body {
    refusal noise_room -fullscale 0.3 -amp_dbfs 0.1 -sndr 60 -margin 6 -qd_db 300
} -result {{SECGM VALUE RANGE} {noise_room: -amp_dbfs 0.1 must be at most 0: above full scale the loop overloads}}

puts "checking settling and GBW"

# Integrator step
# 0.5 x (0.5 + 1) x 0.3 = 0.225 V, for a negative input as well
test step-hand "k1 0.5, u 0.5, FS 0.3 V" -body {
    list [near [step -k1 0.5 -u 0.5 -fullscale 0.3] 0.225] [near [step -k1 0.5 -u -0.5 -fullscale 0.3] 0.225]
} -result {ok ok}

# Linear settling
# tau = 1 / (2 pi 1e6) = 159.15 ns; 0.1 V x exp(-1 us / 159.15 ns) = 0.1 x e^(-2 pi)
# = 1.8674e-4 V
test settle-linear "a step smaller than SR tau settles linearly" -body {
    near_dict [settle -step 0.1 -sr 1e12 -beta_gbw 1e6 -time 1e-6] {error_v 1.86744e-4 linear 1} 1e-5
} -result ok
test settle-double "doubling beta GBW squares the relative error" -body {
    set one [expr {[dict get [settle -step 0.1 -sr 1e12 -beta_gbw 1e6 -time 1e-6] error_v] / 0.1}]
    set two [expr {[dict get [settle -step 0.1 -sr 1e12 -beta_gbw 2e6 -time 1e-6] error_v] / 0.1}]
    near $two [expr {$one ** 2}] 1e-9
} -result ok

# Slewing, then linear settling
# V_lin = 1e6 V/s x 159.15 ns = 0.159155 V; it slews (0.5 - 0.159155) / 1e6 = 340.85 ns,
# then 0.159155 x exp(-(1 us - 340.85 ns) / 159.15 ns) = 0.159155 x e^(-4.14159)
# = 2.5302e-3 V. At 200 ns it is still slewing, 0.5 - 0.2 = 0.3 V away.
test settle-slew "a large step slews first" -body {
    list [near_dict [settle -step 0.5 -sr 1e6 -beta_gbw 1e6 -time 1e-6] {slew_s 3.40845e-7 error_v 2.53017e-3 linear 1} 1e-5] \
        [near_dict [settle -step 0.5 -sr 1e6 -beta_gbw 1e6 -time 2e-7] {slew_s 3.40845e-7 error_v 0.3 linear 0} 1e-5]
} -result {ok ok}
test settle-continuous "the error is continuous where slewing ends" -body {
    set slew [dict get [settle -step 0.5 -sr 1e6 -beta_gbw 1e6 -time 0] slew_s]
    set before [dict get [settle -step 0.5 -sr 1e6 -beta_gbw 1e6 -time [expr {$slew * (1 - 1e-9)}]] error_v]
    set after [dict get [settle -step 0.5 -sr 1e6 -beta_gbw 1e6 -time [expr {$slew * (1 + 1e-9)}]] error_v]
    list [near $before 0.159155 1e-5] [near $after $before 1e-6]
} -result {ok ok}

# GBW from settling without slew
# t = 1.953125 us - 50 ns = 1.903125 us; beta GBW = 11 ln 2 / (2 pi 1.903125 us)
# = 7.62462 / 1.19577e-5 = 637.63 kHz, so GBW = 1.27527 MHz at beta 0.5
set gbw_options {-step 0.225 -sr 1e12 -beta 0.5 -phase 1.953125e-6 -nonoverlap 50e-9 -bits 10}
test gbw-closed "without slew the least GBW is the closed form" -body {
    set gbw [gbw_settle {*}$gbw_options]
    list [near $gbw [expr {11 * log(2) / (2 * acos(-1) * 1.903125e-6 * 0.5)}] 1e-9] [near $gbw 1.27527e6 1e-5]
} -result {ok ok}

# Check a GBW against half an LSB
# Returns 1 when the error in the phase less the non-overlap is at most step 2^-(bits+1).
proc settles {gbw options} {
    dict with options {}
    set error [dict get [settle -step ${-step} -sr ${-sr} -beta_gbw [expr {${-beta} * $gbw}] -time [expr {${-phase} - ${-nonoverlap}}]] error_v]
    expr {$error <= ${-step} * 2.0 ** (-(${-bits} + 1))}
}
test gbw-edge-linear "1e-6 above the least GBW settles, 1e-6 below does not" -body {
    set gbw [gbw_settle {*}$gbw_options]
    list [settles [expr {$gbw * (1 + 1e-6)}] $gbw_options] [settles [expr {$gbw * (1 - 1e-6)}] $gbw_options]
} -result {1 0}

# GBW with slew
# 0.5 V at 0.5 V/us slews most of the phase, so the GBW must exceed the closed form's
# 1.27527 MHz, and the bisection's answer must sit on the edge of half an LSB.
set slew_options [dict replace $gbw_options -step 0.5 -sr 0.5e6]
test gbw-slew "with slew the least GBW is above the closed form and on the edge" -body {
    set gbw [gbw_settle {*}$slew_options]
    list [expr {$gbw > 1.3e6}] [settles [expr {$gbw * (1 + 1e-6)}] $slew_options] [settles [expr {$gbw * (1 - 1e-6)}] $slew_options]
} -result {1 1 0}
test gbw-slew-limit "a slew rate just under the step less the target is refused" -body {
    # The target is 0.5 x 2^-11 = 244.14 uV; SR t must exceed 0.5 - 244.14e-6 V
    set edge [expr {(0.5 - 0.5 * 2.0 ** -11) / 1.903125e-6}]
    set options [dict replace $slew_options -sr [expr {$edge * (1 + 1e-6)}]]
    list [catch {gbw_settle {*}$options}] \
        [lindex [refusal gbw_settle {*}[dict replace $slew_options -sr [expr {$edge * (1 - 1e-6)}]]] 0]
} -result {0 {SECGM EQN SLEW}}
test gbw-nonoverlap "a non-overlap as long as the phase is refused" -body {
    refusal gbw_settle {*}[dict replace $gbw_options -nonoverlap 1.953125e-6]
} -result {{SECGM VALUE RANGE} {gbw_settle: -nonoverlap 1.95313e-06 must be below -phase 1.95313e-06}}

# GBW need
# The settling need is 1.27527 MHz; a 2 MHz specification binds, a 1 MHz one does not.
test gbw-need "the larger need binds, in either order" -body {
    set a [gbw_need {*}$gbw_options -spec 2e6]
    set b [gbw_need {*}$gbw_options -spec 1e6]
    list [dict get $a binds] [dict get $a need] [dict get $b binds] [near [dict get $b need] 1.27527e6 1e-5]
} -result {spec 2000000.0 settle ok}

puts "checking the integrator leak"

# Leak of a finite-gain integrator
# A 100, k 0.5: pole = (1 + 0.01) / (1 + 0.015) = 0.995074, scale = 1 / 1.015 = 0.985222
test leak-hand "pole and scale at 40 dB" -body {
    near_dict [leak -gain 100 -k 0.5] [dict create pole [expr {1.01 / 1.015}] scale [expr {1 / 1.015}]] 1e-12
} -result ok
test leak-double "doubling a large gain halves 1 - pole" -body {
    set one [expr {1 - [dict get [leak -gain 1e6 -k 0.5] pole]}]
    set two [expr {1 - [dict get [leak -gain 2e6 -k 0.5] pole]}]
    near [expr {$one / $two}] 2 1e-5
} -result ok

# Least gain from a table
# Against an ideal of 80 dB, 79.5 costs 0.5 dB exactly and 79.4999 costs 0.5001 dB.
test least-edge "a cost of exactly 0.5 dB qualifies, 0.5001 dB does not" -body {
    list [least_gain -table {{30 70} {40 79.5} {50 79.9}} -ideal 80 -cost_db 0.5] \
        [least_gain -table {{30 70} {40 79.4999} {50 79.9}} -ideal 80 -cost_db 0.5]
} -result {40.0 50.0}
test least-order "the table's order does not matter" -body {
    list [least_gain -table {{30 70} {40 79.6} {50 79.9}} -ideal 80 -cost_db 0.5] \
        [least_gain -table {{50 79.9} {40 79.6} {30 70}} -ideal 80 -cost_db 0.5] \
        [least_gain -table {{40 79.6} {50 79.9} {30 70}} -ideal 80 -cost_db 0.5]
} -result {40.0 40.0 40.0}
test least-nonmonotonic "a gain that qualifies below one that does not is not taken" -body {
    # Costs 10, 0.4, 2, 0.2, 0.1 dB: 30 dB qualifies, 40 dB does not, so 50 dB is the least
    list [least_gain -table {{20 70} {30 79.6} {40 78} {50 79.8} {60 79.9}} -ideal 80 -cost_db 0.5] \
        [least_gain -table {{60 79.9} {50 79.8} {40 78} {30 79.6} {20 70}} -ideal 80 -cost_db 0.5]
} -result {50.0 50.0}
test least-none "a table where even the greatest gain costs too much is an error" -body {
    refusal least_gain -table {{20 70} {80 79}} -ideal 80 -cost_db 0.5
} -result {{SECGM EQN LEAK} {least_gain: no gain costs at most 0.5 dB, because the greatest, 80 dB, costs 1.000 dB}}
test least-garbled "an empty table, a broken pair or a repeated gain is an error" -body {
    list [refusal least_gain -table {} -ideal 80 -cost_db 0.5] \
        [refusal least_gain -table {{20 70} {80}} -ideal 80 -cost_db 0.5] \
        [refusal least_gain -table {{20 70} {80 nan}} -ideal 80 -cost_db 0.5] \
        [refusal least_gain -table {{20 70} {20.0 71}} -ideal 80 -cost_db 0.5]
} -result {{{SECGM EQN USAGE} {least_gain: -table holds no {gain_db sndr_db} pairs}} {{SECGM VALUE TYPE} {least_gain: -table entry '80' is not a gain and an SNDR}} {{SECGM VALUE TYPE} {least_gain: -table SNDR 'nan' is not a number}} {{SECGM VALUE REPEAT} {least_gain: -table lists gain 20.0 dB twice}}}

# Gain from the behavioural loop
# A short record and two gains: 20 dB must cost more than 0.5 dB and 80 dB less. The hand
# points below hold k1 = 0.5 (Cs1 0.5 pF, Cf1 1 pF), so the design is set to it here,
# whatever design/dsm.tcl chooses.
set design [dict replace [::secgm::design::load] k1 0.5 cf1 1e-12]
test gain-loop "20 dB costs more than 0.5 dB in the loop, 80 dB less" -body {
    set r [gain_from_leak -design $design -n 4096 -settle 256 -from_db 20 -to_db 80 -step_db 60]
    set ideal [dict get $r ideal_db]
    lassign [lindex [dict get $r table] 0] low low_sndr
    lassign [lindex [dict get $r table] 1] high high_sndr
    list $low [expr {$ideal - $low_sndr > 0.5}] $high [expr {$ideal - $high_sndr < 0.5}] [dict get $r gain_db] [dict get $r bin]
} -result {20.0 1 80.0 1 80.0 5}
test gain-loop-design "a design without its OSR, not a dict, or with a garbled coefficient is refused" -body {
    list [refusal gain_from_leak -design [dict remove $design osr] -n 4096] \
        [refusal gain_from_leak -design {a b c} -n 4096] \
        [refusal gain_from_leak -design [dict replace $design loop [dict replace [dict get $design loop] a1 x]] -n 4096]
} -result {{{SECGM EQN DESIGN} {gain_from_leak: -design gives no osr}} {{SECGM EQN DESIGN} {gain_from_leak: -design is not a dict}} {{SECGM LOOP COEFFICIENT} {gain_from_leak: coefficient a1 'x' is not a number}}}
test gain-loop-grid "a grid that does not end on -to_db in whole steps is refused" -body {
    refusal gain_from_leak -design $design -n 4096 -from_db 20 -to_db 80 -step_db 7
} -result {{SECGM VALUE RANGE} {gain_from_leak: -to_db 80 lies 8.571 steps of -step_db 7 above -from_db 20, which is not a whole number}}
test gain-loop-record "a record length that is not a power of two is refused" -body {
    refusal gain_from_leak -design $design -n 5000
} -result {{SECGM SPECTRUM LENGTH} {gain_from_leak: -n 5000: N '5000' is not a power of two of 16 or more}}

puts "checking switches"

# Switch resistance
# 1.903125 us / (11 x ln 2 x 1 pF) = 1.903125e-6 / 7.62462e-12 = 249.60 kOhm
test ron-hand "Ron for 1 pF in 1.903 us at 10 bits" -body {
    near [ron_max -cap 1e-12 -time 1.903125e-6 -bits 10] 249603 1e-5
} -result ok
test ron-double "doubling C halves Ron" -body {
    near [expr {[ron_max -cap 2e-12 -time 1e-6 -bits 10] / [ron_max -cap 1e-12 -time 1e-6 -bits 10]}] 0.5 1e-12
} -result ok
test parallel-hand "1 kOhm and 3 kOhm in parallel give 750 Ohm, in either order" -body {
    list [near [parallel -r1 1e3 -r2 3e3] 750] [near [parallel -r1 3e3 -r2 1e3] 750]
} -result {ok ok}

puts "checking the input junctions"

# Junction current
# kT/q at 27 C = 25.8649 mV; exp(0.3 / 0.0258649) = 108958; 1e-16 A/um2 x 10 um2 x
# (108958 - 1) = 1.08957e-10 A
test junction-current-hand "10 um2 at 0.3 V and 27 C" -body {
    list [near [junction_current -area 10 -js 1e-16 -n 1 -temp 27 -vf 0.3] 1.08957e-10 1e-5] \
        [junction_current -area 10 -js 1e-16 -n 1 -temp 27 -vf 0]
} -result {ok 0.0}
test junction-current-double "doubling the area doubles the current" -body {
    near [expr {[junction_current -area 20 -js 1e-16 -n 1 -temp 27 -vf 0.3] / [junction_current -area 10 -js 1e-16 -n 1 -temp 27 -vf 0.3]}] 2 1e-12
} -result ok
test junction-current-overflow "a forward bias of 700 thermal voltages overflows" -body {
    refusal junction_current -area 10 -js 1e-16 -n 1 -temp 27 -vf 30
} -result {{SECGM EQN OVERFLOW} {junction_current: -vf 30 is 1160 thermal voltages, and exp(1160) overflows a double}}

# Junction offset
# 7.8 nA / (256 kHz x 0.5 pF) = 7.8e-9 / 1.28e-7 = 60.94 mV
test junction-offset-hand "7.8 nA into 0.5 pF at 256 kHz" -body {
    near [dict get [junction_offset -current 7.8e-9 -fs 256e3 -cs 0.5e-12] offset] 60.9375e-3 1e-12
} -result ok
test junction-offset-double "the offset is linear in the current" -body {
    near [expr {[dict get [junction_offset -current 15.6e-9 -fs 256e3 -cs 0.5e-12] offset] / [dict get [junction_offset -current 7.8e-9 -fs 256e3 -cs 0.5e-12] offset]}] 2 1e-12
} -result ok
test junction-offset-budget "a budget just over the offset passes, just under fails" -body {
    list [dict get [junction_offset -current 7.8e-9 -fs 256e3 -cs 0.5e-12 -budget [expr {60.9375e-3 * (1 + 1e-6)}]] pass] \
        [dict get [junction_offset -current 7.8e-9 -fs 256e3 -cs 0.5e-12 -budget [expr {60.9375e-3 * (1 - 1e-6)}]] pass]
} -result {1 0}

# Ein against known values
# Ein(1) = Ei(1) - gamma = 1.3179022; Ein(-1) = -(E1(1) + gamma) = -0.7965996;
# Ein(5) = Ei(5) - gamma - ln 5 = 37.998622; Ein(-10) = -(E1(10) + ln 10 + gamma)
# = -2.8798049; Ein(-40) = -(ln 40 + gamma) = -4.2660951, E1(40) being 1e-19. The series
# alone loses every digit at -40. Either side of -4 the series and the continued fraction
# must agree.
test ein-values "Ein by its series and by E1" -body {
    list [near [::secgm::eqn::ein 1] 1.31790215145 1e-10] [near [::secgm::eqn::ein -1] -0.79659959930 1e-10] \
        [near [::secgm::eqn::ein 5] 37.9986217785 1e-10] [near [::secgm::eqn::ein -10] -2.87980491486 1e-10] \
        [near [::secgm::eqn::ein -40] -4.26609511897 1e-10] \
        [near [::secgm::eqn::ein -3.99999999] [::secgm::eqn::ein -4] 1e-8] [::secgm::eqn::ein 0]
} -result {ok ok ok ok ok ok 0.0}

# Junction charge
# Is e^(0.2 / 25.8649 mV) = 1e-15 x 2278.8 = 2.2813e-12 A; with tau 100 ns and dv = kT/q,
# 2.2813e-12 x 1e-7 x Ein(1) = 2.2813e-19 x 1.3179 = 3.0065e-19 C. For a small dv the
# charge is Is e^(vf0/Vt) tau dv / Vt.
test junction-charge-hand "charge at a = 1 and at a small dv" -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set static [expr {1e-15 * exp(0.2 / $vt)}]
    list [near [junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv $vt -tau 1e-7] 3.00647e-19 1e-5] \
        [near [junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv 1e-7 -tau 1e-7] [expr {$static * 1e-7 * 1e-7 / $vt}] 1e-5]
} -result {ok ok}
test junction-charge-double "doubling tau doubles the charge" -body {
    near [expr {[junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv 0.05 -tau 2e-7] / [junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv 0.05 -tau 1e-7]}] 2 1e-12
} -result ok
test junction-charge-negative "a falling bias takes less than the static charge" -body {
    expr {[junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv -0.05 -tau 1e-7] < 0}
} -result 1

# Junction charge over the input range
# Ein rises with dv, so the most charge is at the top of the input against the lower level
# and the least at the bottom against the upper level, whichever order the levels come in.
# The static part at -fs is Is (e^(vf0/Vt) - 1) / fs.
set span_options {-is 1e-15 -n 1 -temp 27 -vf0 0.2 -ratio 0.3 -vcm 0.6 -fullscale 0.3 -tau 1e-7 -points 5}
test junction-span "min, max and span over the input range and both levels" -body {
    set high [junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv [expr {(0.9 - 0.3) * 0.3}] -tau 1e-7]
    set low [junction_charge -is 1e-15 -n 1 -temp 27 -vf0 0.2 -dv [expr {(0.3 - 0.9) * 0.3}] -tau 1e-7]
    set out {}
    foreach levels {{0.9 0.3} {0.3 0.9}} {
        set r [junction_charge_span {*}$span_options -levels $levels]
        lappend out [near_dict $r [dict create max $high min $low span [expr {$high - $low}] max_vin 0.9 max_level 0.3 min_vin 0.3 min_level 0.9] 1e-12]
    }
    set out
} -result {ok ok}
test junction-span-static "the static charge a cycle with -fs" -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    near [dict get [junction_charge_span {*}$span_options -levels {0.9 0.3} -fs 256e3] static] [expr {1e-15 * (exp(0.2 / $vt) - 1) / 256e3}] 1e-12
} -result ok
test junction-span-levels "levels that are not two numbers are refused" -body {
    list [refusal junction_charge_span {*}$span_options -levels 0.9] \
        [refusal junction_charge_span {*}$span_options -levels {0.9 abc}]
} -result {{{SECGM VALUE TYPE} {junction_charge_span: -levels '0.9' is not two DAC levels}} {{SECGM VALUE TYPE} {junction_charge_span: -levels 'abc' is not a number}}}

# Junction charge bound
# 2^-10 x 0.5 pF x 0.3 V = 1.5e-13 / 1024 = 1.4648e-16 C
test junction-bound-hand "half an LSB of Cs FS at 9 bits" -body {
    near [junction_charge_bound -cs 0.5e-12 -fullscale 0.3 -bits 9] 1.46484375e-16 1e-12
} -result ok

puts "checking the peak forward bias"

# Kick and its shape
# 0.45 V x 0.5 / (0.5 + 1 + 0.05) = 0.145161 V with an instant edge. At te = to the shape
# is e^-1, at te = to / 2 it is 0.5^(0.5 / 0.5) = 0.5, and at te = 2 to it is
# 2^(2 / -1) = 0.25.
set peak_options {-static 0.2 -dv 0.45 -cs 0.5e-12 -cf 1e-12 -cin 0.05e-12 -tau_ota 1e-7}
test peak-hand "the kick of a 0.45 V DAC step" -body {
    near_dict [peak_bias {*}$peak_options -tau_edge 0] {shape 1 kick 0.145161 peak 0.345161} 1e-5
} -result ok
test peak-shape "the shape at te = to / 2, to and 2 to" -body {
    lmap te {0.5e-7 1e-7 2e-7} {near [dict get [peak_bias {*}$peak_options -tau_edge $te] shape] [expr {$te == 1e-7 ? exp(-1) : ($te < 1e-7 ? 0.5 : 0.25)}] 1e-12}
} -result {ok ok ok}

# Shape either side of te = to
# Near te = to the shape is e^-(1 + d/2) for te/to = 1 + d, so at d = -+1e-5 it is
# e^-1 (1 +- 5e-6). The series takes over from the formula at |d| = 1e-4, where the two
# must agree.
proc shape {r} {
    dict get [peak_bias {*}$::peak_options -tau_edge [expr {$r * 1e-7}]] shape
}
test peak-shape-near "the shape near te = to" -body {
    list [near [shape 0.99999] [expr {exp(-1) * (1 + 5e-6)}] 1e-9] [near [shape 1.00001] [expr {exp(-1) * (1 - 5e-6)}] 1e-9]
} -result {ok ok}
test peak-shape-switch "the series and the formula agree where they meet" -body {
    list [near [shape 0.9999000001] [shape 0.9998999999] 1e-9] [near [shape 1.0000999999] [shape 1.0001000001] 1e-9]
} -result {ok ok}

# Hold the junction charge against design review R14
# R14 gives 7.5 nA at 0.2 V and 81 nA at 0.3 V of forward bias at 85 C, so n Vt =
# 0.1/ln(81/7.5) and Is follows. Its static charge is 7.5 nA / 256 kHz = 29.3 fC against
# the review's 29.5 fC. Its signal-dependent charges, 0.8, 2.2 and 5.4 fC at VIN 0.45, 0.6
# and 0.75 V against VREFN 0.3 V, came from a loop model with a 100 ns DAC edge; a single
# 50 ns decay here must agree within a factor of 1.5, which a factor of 2 would break.
test junction-r14 "the junction charge agrees with design review R14's figures" -body {
    set vt [expr {1.380649e-23 * 358.15 / 1.602176634e-19}]
    set n [expr {0.1 / log(81 / 7.5) / $vt}]
    set is [expr {7.5e-9 / (exp(0.2 / ($n * $vt)) - 1)}]
    set out [list [near [expr {[junction_current -area 1 -js $is -n $n -temp 85 -vf 0.2] / 256e3}] 29.5e-15 0.02]]
    foreach vin {0.45 0.6 0.75} want {0.8e-15 2.2e-15 5.4e-15} {
        set q [junction_charge -is $is -n $n -temp 85 -vf0 0.2 -dv [expr {($vin - 0.3) * 0.5 / 1.55}] -tau 50e-9]
        lappend out [expr {$q / $want > 1 / 1.5 && $q / $want < 1.5}]
    }
    set out
} -result {ok 1 1 1}

# Peak of the high-pass response to the edge, by sampling
# y(t) = to / (to - te) (e^(-t/to) - e^(-t/te)), sampled every to / 20000.
test peak-shape-sampled "the shape is the sampled peak of the filtered edge" -body {
    lmap r {0.3 3} {
        set peak 0.0
        for {set i 1} {$i < 400000} {incr i} {
            set t [expr {$i / 20000.0}]
            set peak [expr {max($peak, (exp(-$t) - exp(-$t / $r)) / (1 - $r))}]
        }
        near [dict get [peak_bias {*}$peak_options -tau_edge [expr {$r * 1e-7}]] shape] $peak 1e-6
    }
} -result {ok ok}
test peak-double "the kick is linear in the DAC step" -body {
    near [expr {[dict get [peak_bias {*}[dict replace $peak_options -dv 0.9] -tau_edge 0] kick] / [dict get [peak_bias {*}$peak_options -tau_edge 0] kick]}] 2 1e-12
} -result ok
test peak-limit "a peak just under 0.3 V passes, just over fails" -body {
    set kick [dict get [peak_bias {*}$peak_options -tau_edge 0] kick]
    list [dict get [peak_bias {*}[dict replace $peak_options -static [expr {0.3 - $kick - 1e-6}]] -tau_edge 0 -limit 0.3] pass] \
        [dict get [peak_bias {*}[dict replace $peak_options -static [expr {0.3 - $kick + 1e-6}]] -tau_edge 0 -limit 0.3] pass]
} -result {1 0}

# Gain from the loop's linear model
# The ideal NTF is (z - 1)^2 / (z^2 - 1.23 z + 0.45). In band |z - 1|^4 is about w^4 and
# the denominator about its DC value 0.22, so the power is about
# (pi/128)^5 / (5 x 0.22^2) = 3.680e-8, within the 1 % that the denominator's slope adds.
test ntf-ideal-hand "the ideal loop's in-band NTF power matches the hand integral" -body {
    set coefficients [dict replace [dict get $design loop] g 0]
    near [ntf_power $coefficients 128 {1 1} {1 1}] [expr {acos(-1) ** 5 / 128.0 ** 5 / (5 * 0.22 ** 2)}] 0.01
} -result ok
test ntf-leak-power "an integrator that leaks with pole 0.9 more than doubles the in-band power" -body {
    set coefficients [dict replace [dict get $design loop] g 0]
    expr {[ntf_power $coefficients 128 {0.9 1} {1 1}] > 2 * [ntf_power $coefficients 128 {1 1} {1 1}]}
} -result 1
test ntf-cost-order "the cost falls as the gain rises, whichever gain is asked first" -body {
    set a [lmap db {20 40 60} {ntf_cost -design $design -gain [expr {10 ** ($db / 20.0)}]}]
    set b [lreverse [lmap db {60 40 20} {ntf_cost -design $design -gain [expr {10 ** ($db / 20.0)}]}]]
    list [expr {$a eq $b}] [expr {[lindex $a 0] > [lindex $a 1] && [lindex $a 1] > [lindex $a 2]}]
} -result {1 1}
test ntf-gain-edge "the least gain costs 0.5 dB: 0.05 dB below it costs more, 0.05 dB above less" -body {
    set r [gain_from_ntf -design $design]
    set db [dict get $r gain_db]
    list [format %.1f $db] \
        [expr {[ntf_cost -design $design -gain [expr {10 ** (($db - 0.05) / 20.0)}]] > 0.5}] \
        [expr {[ntf_cost -design $design -gain [expr {10 ** (($db + 0.05) / 20.0)}]] <= 0.5}]
} -result {38.7 1 1}
# Hand model of the least gain
# In band the leaky NTF is about w (w^2 + eps^2)^(1/2) / (0.22 e1), eps = 1 - pole, so its
# power over the ideal one is (1 + 5/3 eps^2 / W^2) / e1^2 with W = pi/128. Solving that
# for 0.5 dB by bisection gives 38.96 dB; the integral's exact denominator moves it a little.
test ntf-gain-hand "the least gain lies within 0.3 dB of the hand model's 38.96 dB" -body {
    set W [expr {acos(-1) / 128}]
    set cost {{W db} {
        set A [expr {10 ** ($db / 20.0)}]
        set e1 [expr {1 / (1 + 1.5 / $A)}]
        set eps [expr {1 - (1 + 1 / $A) * $e1}]
        expr {10 * log10((1 + 5.0 / 3 * $eps ** 2 / $W ** 2) / $e1 ** 2)}
    }}
    set lo 20.0
    set hi 80.0
    while {$hi - $lo > 1e-4} {
        set mid [expr {($lo + $hi) / 2}]
        if {[apply $cost $W $mid] > 0.5} {set lo $mid} else {set hi $mid}
    }
    list [format %.2f $hi] [expr {abs([dict get [gain_from_ntf -design $design] gain_db] - $hi) < 0.3}]
} -result {38.96 1}
test ntf-monotone "the cost falls at every step of a 1 dB grid from 20 to 100 dB, for g 0 and 2e-4" -body {
    lmap g {0 2e-4} {
        set last Inf
        set falls 1
        for {set db 20} {$db <= 100} {incr db} {
            set c [ntf_cost -design $design -g $g -gain [expr {10 ** ($db / 20.0)}]]
            if {$c >= $last} {set falls 0}
            set last $c
        }
        set falls
    }
} -result {1 1}
test ntf-gain-cost "a tighter cost asks more gain" -body {
    expr {[dict get [gain_from_ntf -design $design -cost_db 0.25] gain_db] > [dict get [gain_from_ntf -design $design] gain_db]}
} -result 1

# Hold the linear model against the behavioural loop
# Where the leak costs 9 to 18 dB, well above the up to 3 dB by which one record of the
# loop scatters at high gain, both must agree within 2 dB.
test ntf-against-loop "at 10, 15 and 20 dB the linear model's cost lies within 2 dB of the loop's" -body {
    set r [gain_from_leak -design $design -from_db 10 -to_db 20 -step_db 5 -cost_db 100]
    set out {}
    foreach pair [dict get $r table] {
        lassign $pair db sndr
        set loop [expr {[dict get $r ideal_db] - $sndr}]
        set ntf [ntf_cost -design $design -gain [expr {10 ** ($db / 20.0)}]]
        lappend out [expr {abs($loop - $ntf) < 2.0}]
    }
    set out
} -result {1 1 1}
test ntf-refused "bad inputs to the linear model are refused" -body {
    list [refusal ntf_cost -gain 100] \
        [refusal ntf_cost -design $design -gain -1] \
        [refusal ntf_cost -design [dict remove $design osr] -gain 100] \
        [refusal gain_from_ntf -design $design -from_db 50 -to_db 40] \
        [refusal gain_from_ntf -design $design -from_db 0 -to_db 20]
} -match glob -result {{{SECGM EQN USAGE} *-design*} {{SECGM VALUE RANGE} *-gain*} {{SECGM EQN DESIGN} {ntf_cost: -design gives no osr}} {{SECGM VALUE RANGE} {gain_from_ntf: -to_db 40 must be above -from_db 50}} {{SECGM EQN LEAK} {gain_from_ntf: even 20 dB costs 9.129 dB, more than 0.5 dB}}}

cleanupTests
