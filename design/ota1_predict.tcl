# sgm_ota1 devices: gm and gmb from the tables against ngspice
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root secgm spice.tcl]
source [file join $root secgm char.tcl]
source [file join $root secgm lut.tcl]
set lut [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build lut]}]
if {[catch {::secgm::char::modelfile sky130A} lib]} {puts stderr "ota1_predict: $lib"; exit 1}

# Read the transistors of the cell
# The reader refuses m=0 and any m that is not a whole count, so m is exact here.
set devices {}
if {[catch {::secgm::spice::subckt [file join $root cells sgm_ota1.spice] sgm_ota1} sch]} {
    puts stderr "ota1_predict: $sch"
    exit 1
}
foreach name [dict get $sch order] {
    set d [dict get $sch devices $name]
    if {![regexp {^sky130_fd_pr__([np]fet\w*)$} [dict get $d model] -> model]} continue
    set p [dict get $d params]
    set m [expr {[dict exists $p m] ? int([::secgm::spice::value [dict get $p m]]) : 1}]
    lappend devices [string tolower $name] [dict create model $model m $m \
        w [format %g [::secgm::spice::value [dict get $p w]]] l [format %g [::secgm::spice::value [dict get $p l]]]]
}
if {![llength $devices]} {puts stderr "ota1_predict: no transistors in cells/sgm_ota1.spice"; exit 1}

# Build the deck from the ota1_ac bench
# The bench's circuit is kept and its control block is replaced by an operating point
# that prints each device's current, gm, gmbs and terminal voltages.
set fh [open [file join $root benches ota1_ac.sp]]
set bench [split [read $fh] \n]
close $fh
set cut [lsearch -exact $bench .control]
if {$cut < 0} {puts stderr "ota1_predict: benches/ota1_ac.sp has no .control"; exit 1}
set lines [lrange $bench 0 [expr {$cut - 1}]]
lappend lines ".control" "op"
dict for {name d} $devices {
    foreach q {id gm gmbs vgs vds vbs} {
        lappend lines "echo \"dev $name $q = \$&@m.xdut.$name.msky130_fd_pr__[dict get $d model]\[$q\]\""
    }
}
lappend lines ".endc" ".end"

# Predict each device at every corner
puts "| corner | device | model | L (um) | fingers | VGS (V) | VDS (V) | VSB (V) | ID (uA) | gm table (uS) | gm ngspice (uS) | error | gmb table (uS) | gmb ngspice (uS) | error |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set worst {gm 0 gmb 0}
set status 0
foreach c [::secgm::spice::corners [file join $root signoff dsm.limits.toml]] {
    set cn [dict get $c name]
    set dir [file join $root build design ota1_predict-$cn]
    set header [concat [::secgm::spice::header $c $lib] [list ".include cells/sgm_ota1.spice"]]
    ::secgm::spice::write_text $dir $header [join $lines \n] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    if {[catch {::secgm::spice::run $dir} log]} {
        puts stderr "ota1_predict: $cn: $log"
        set status 1
        continue
    }
    set op [dict create]
    foreach {- name q v} [regexp -all -inline -line {^dev (\w+) (\w+) = (\S+)$} $log] {
        dict set op $name $q $v
    }

    # Look up by the device's own VGS, VDS and VSB
    # ngspice gives a p device's vgs, vds and vbs in the n device's sense, so for both types
    # vgs and vds are the magnitudes and vbs > 0 is forward bias.
    dict for {name d} $devices {
        if {![dict exists $op $name gmbs]} {
            puts stderr "ota1_predict: $cn: ngspice printed no operating point of $name"
            set status 1
            continue
        }
        set o [dict get $op $name]
        set vgs [dict get $o vgs]
        set vds [dict get $o vds]
        set vsb [expr {-[dict get $o vbs]}]
        if {[catch {::secgm::lut::lookup -dir $lut -device [dict get $d model] -corner [dict get $c process] \
                -temp [dict get $c temp] -l [dict get $d l] -vds $vds -vsb $vsb -vgs $vgs} q]} {
            puts stderr "ota1_predict: $cn $name: $q"
            set status 1
            continue
        }
        set id [expr {[dict get $q id_w] * [dict get $d w] * [dict get $d m]}]
        set row [list $cn [string toupper $name] [dict get $d model] [dict get $d l] [dict get $d m] \
            [format %.3f $vgs] [format %.3f $vds] [format %.3f $vsb] [format %.3f [expr {abs([dict get $o id]) * 1e6}]]]
        foreach {k col} {gm gm gmb gmbs} {
            set table [expr {[dict get $q ${k}_id] * $id}]
            set sim [dict get $o $col]
            set err [expr {100.0 * ($table - $sim) / $sim}]
            dict set worst $k [expr {max([dict get $worst $k], abs($err))}]
            lappend row [format %.3f [expr {$table * 1e6}]] [format %.3f [expr {$sim * 1e6}]] [format %+.2f%% $err]
        }
        puts "| [join $row { | }] |"
    }
}
# Print the worst errors only when every device was predicted
if {$status} {
    puts stderr "ota1_predict: failed"
    exit 1
}
puts ""
puts "gm_worst_pct = [format %.2f [dict get $worst gm]]"
puts "gmb_worst_pct = [format %.2f [dict get $worst gmb]]"
