# Characterisation against ngspice
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. secgm char.tcl]
source [file join $here .. secgm lut.tcl]
set cases [file join $here cases lut]
set secgm [file join $here .. bin secgm]
set pi [expr {acos(-1)}]

# Find the kit's models
# Every ngspice test below needs them, so without them the file stops with one line.
if {[catch {::secgm::char::modelfile sky130A} lib]} {
    puts stderr "char.test: $lib"
    exit 1
}

# Points held against the operating-point deck
# One per device, each with its own L, bias sense and VDS: the p device forward biased,
# nfet_01v8 reverse biased, the lvt device at the 10 mV VDS that gives switch Ron.
set points {
    pfet_01v8     {w 4 l 1 vgs 0.85 vds 0.6  vsb -0.2}
    nfet_01v8     {w 2 l 2 vgs 0.6  vds 0.6  vsb 0.2}
    nfet_01v8_lvt {w 2 l 1 vgs 0.5  vds 0.01 vsb -0.2}
}

# Run the independent operating-point deck
# Real node voltages of each polarity, no controlled sources, one op analysis. It prints
# "DEVICE PARAM = value" lines, which are read back into a dict.
proc opdeck {} {
    set lines [list "* op deck" ".lib \"$::lib\" tt" ".temp 27"]
    set k 0
    dict for {device p} $::points {
        dict with p {
            if {$device eq "pfet_01v8"} {
                set s 1.2
                set nodes [list [expr {$s - $vds}] [expr {$s - $vgs}] $s [expr {$s + $vsb}]]
            } else {
                set s 0.3
                set nodes [list [expr {$s + $vds}] [expr {$s + $vgs}] $s [expr {$s - $vsb}]]
            }
        }
        set names {}
        foreach t {d g s b} v $nodes {
            lappend lines "v$t$k $t$k 0 $v"
            lappend names $t$k
        }
        lappend lines "x$k $names sky130_fd_pr__$device w=[dict get $p w] l=[dict get $p l]"
        incr k
    }
    lappend lines ".control" "op"
    set k 0
    dict for {device p} $::points {
        foreach q {id gm gmbs gds cgg vth} {
            lappend lines "echo \"$device $q = \$&@m.x$k.msky130_fd_pr__$device\[$q\]\""
        }
        incr k
    }
    lappend lines ".endc" ".end"
    set dir [file join [temporaryDirectory] op]
    ::secgm::spice::write_text $dir {} [join $lines \n] {"set ngbehavior=hsa" "set ng_nomodcheck"}
    set out [dict create]
    foreach {- device q v} [regexp -all -inline -line {^(\w+) (\w+) = (\S+)$} [::secgm::spice::run $dir]] {
        dict set out $device $q [expr {$q in {id vth} ? abs($v) : $v}]
    }
    return $out
}
puts "char.test: operating-point deck"
set op [opdeck]

# Compare a table's row with the deck within 1 %
proc within1 {dir} {
    set bad {}
    dict for {device p} $::points {
        dict with p {
            set fh [open [file join $dir ${device}_l$l.tbl]]
            set text [read $fh]
            close $fh
            if {![regexp -line "^$vsb $vds $vgs (.*)$" $text -> fields]} {
                lappend bad "$device: no row"
                continue
            }
        }
        foreach q {id gm gmbs gds cgg vth} x $fields {
            set y [dict get $::op $device $q]
            if {abs($x - $y) > 0.01 * abs($y)} {lappend bad "$device $q table $x deck $y"}
        }
    }
    return $bad
}

# Hold tables against the deck
test op-cut-down "the committed cut-down matches the deck within 1 %, every column" -body {
    within1 [file join $cases sky130A tt_t27]
} -result {}
test op-lookup "the lookup's ratios, fT and Ron match the deck within 1 %" -body {
    set bad {}
    dict for {device p} $points {
        set o [dict get $op $device]
        set got [::secgm::lut::lookup -dir $cases -device $device -corner tt -temp 27 \
            -l [dict get $p l] -vds [dict get $p vds] -vsb [dict get $p vsb] -vgs [dict get $p vgs]]
        set id [dict get $o id]
        set want [dict create id_w [expr {$id / [dict get $p w]}] gm_id [expr {[dict get $o gm] / $id}] \
            gmb_id [expr {[dict get $o gmbs] / $id}] gds_id [expr {[dict get $o gds] / $id}] \
            ft [expr {[dict get $o gm] / (2 * $pi * [dict get $o cgg])}] vth [dict get $o vth] \
            ron_w [expr {[dict get $p w] / [dict get $o gds]}]]
        dict for {k v} $want {
            if {abs([dict get $got $k] - $v) > 0.01 * abs($v)} {lappend bad "$device $k [dict get $got $k] != $v"}
        }
    }
    set bad
} -result {}

# Characterise a small grid now
puts "char.test: small characterisation run"
set small {l {1 2} vsb {-0.2 0.2} vds {0.01 0.6} vgs {0 1.275 0.025}}
set out [file join [temporaryDirectory] lut]
test run-small "a run writes one table per device and L, and they match the deck within 1 %" -body {
    # A file of the run folder's own survives the run
    file mkdir [file join [temporaryDirectory] run]
    close [open [file join [temporaryDirectory] run keep.txt] w]
    set files [::secgm::char::corner tt 27 [file join [temporaryDirectory] run] $out sky130A test {} $small]
    list [llength $files] [within1 [file join $out tt_t27]] [file exists [file join [temporaryDirectory] run char.raw]] \
        [file exists [file join [temporaryDirectory] run keep.txt]] [file exists [file join [temporaryDirectory] run ngspice.log]]
} -result {6 {} 0 1 1}
test run-small-header "the table's header names generator, model file, corner, temperature, width and grid" -body {
    set t [::secgm::lut::table [file join $out tt_t27 pfet_01v8_l2.tbl]]
    set numbers [lmap key {temp w l l_grid vsb vds} {lmap x [dict get $t $key] {format %g $x}}]
    list [dict get $t generator] [file tail [dict get $t model]] [dict get $t process] {*}$numbers [llength [dict get $t vgs]]
} -result {secgm/char.tcl sky130.lib.spice tt 27 4 2 {1 2} {-0.2 0.2} {0.01 0.6} 52}

# Refuse a device size with no model
# pfet_01v8 has no model bin at a 0.3 um finger (design review R10).
test run-no-model "an ngspice error fails the run, and no table is written" -body {
    set bad [file join [temporaryDirectory] bad]
    set code [catch {::secgm::char::corner tt 27 [file join [temporaryDirectory] runbad] $bad sky130A test \
        {pfet_01v8 {type p w 0.3}} {l {1} vsb {0} vds {0.6} vgs {0 1.275 0.025}}} msg]
    list $code [string match {*could not find a valid modelname*} $msg] [glob -nocomplain -directory $bad -type f *] \
        [glob -nocomplain -directory [file join $bad tt_t27] *]
} -result {1 1 {} {}}
test run-no-model-first-line "the error's first line gives ngspice's cause, the device and its size, and the log" -body {
    set log [file join [temporaryDirectory] runbad ngspice.log]
    set fh [open $log]
    set text [read $fh]
    close $fh
    list [llength [split $msg \n]] $msg [string match {*could not find a valid modelname*} $text]
} -result [list 1 "ngspice failed in [file join [temporaryDirectory] runbad]: could not find a valid modelname for m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8 (pshort_model) at w 0.3, l 1 (whole log in [file join [temporaryDirectory] runbad ngspice.log])" 1]

# Refuse a kit that is not there
test run-nokit "kit 'nokit' fails before ngspice starts" -body {
    ::secgm::char::corner tt 27 [file join [temporaryDirectory] runnokit] [file join [temporaryDirectory] nokit] nokit test
} -returnCodes error -errorCode {SECGM CHAR KIT} -match glob -result {no model library for kit 'nokit'*}
test run-nokit-cli "bin/secgm char -kit nokit fails" -body {
    exec tclsh [file join $here .. bin secgm] char -kit nokit -out [file join [temporaryDirectory] nokit]
} -returnCodes error -match glob -result {*kit 'nokit'*}
test run-unknown-corner "a process that is not a corner of the specification fails" -body {
    exec tclsh [file join $here .. bin secgm] char -corners tt,fs -out [file join [temporaryDirectory] fs]
} -returnCodes error -match glob -result {*'fs' is not a process*}

# Hold the model bins that -w allows against the kit
# The kit's models bin each device from W 0.42 um up to, not including, 1010 um. Decks
# run at once, one ngspice process each, because ngspice stops at the first size with no
# model. Returns each deck's exit status and whether it found no model.
proc decks {decks} {
    set pipes {}
    foreach {name instances} $decks {
        set dir [file join [temporaryDirectory] $name]
        set text "* $name\n.lib \"$::lib\" tt\nvg g 0 0.9\nvd d 0 0.6\n[join $instances \n]\n.control\nop\n.endc\n.end\n"
        ::secgm::spice::write_text $dir {} $text {"set ngbehavior=hsa" "set ng_nomodcheck"}
        lappend pipes $name [open [list | sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $dir] r]
    }
    set out {}
    foreach {name pipe} $pipes {
        set text [read $pipe]
        set rc [catch {close $pipe}]
        lappend out $name $rc [string match {*could not find a valid modelname*} $text]
    }
    return $out
}
test models-bin-limits "each device has a model at W 0.42 and 1009.99 um, and none at 0.4199 and 1010 um" -body {
    set ok {}
    set i 0
    foreach device {pfet_01v8 nfet_01v8 nfet_01v8_lvt} {
        foreach w {0.42 1009.99} {
            lappend ok "x[incr i] d g 0 0 sky130_fd_pr__$device w=$w l=1"
        }
    }
    decks [list wok $ok \
        wlow-pfet_01v8     {"x1 d g 0 0 sky130_fd_pr__pfet_01v8 w=0.4199 l=1"} \
        wlow-nfet_01v8     {"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.4199 l=1"} \
        wlow-nfet_01v8_lvt {"x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.4199 l=1"} \
        whigh-pfet_01v8    {"x1 d g 0 0 sky130_fd_pr__pfet_01v8 w=1010 l=1"}]
} -result {wok 0 0 wlow-pfet_01v8 1 1 wlow-nfet_01v8 1 1 wlow-nfet_01v8_lvt 1 1 whigh-pfet_01v8 1 1}
test models-bin-table "char.tcl's width limits are those the decks hold" -body {
    lmap {device spec} $::secgm::char::devices {list $device [dict get $spec wmin] [dict get $spec wmax]}
} -result {{pfet_01v8 0.42 1010} {nfet_01v8 0.42 1010} {nfet_01v8_lvt 0.42 1010}}

# Run the command line and give its exit status, its count of stderr lines and the first
proc cli {args} {
    set err [file join [temporaryDirectory] stderr.txt]
    set rc 0
    if {[catch {exec {*}$args 2> $err} out]} {
        set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "crash"}]
    }
    set fh [open $err]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    file delete $err
    return "exit $rc, [llength $lines] line: [lindex $lines 0]"
}

# Refuse bad options before any work starts
# Each case is one option just past its limit, or a list, name or number that is not
# allowed. The run's -out and -run folders must not be made.
set never [file join [temporaryDirectory] never]
foreach {name args result} {
    l-below         {-l 0.1499}                   {-l 0.1499 must be at least 0.15: the characterisation's L axis spans 0.15 to 8 um}
    l-0.1           {-l 0.1}                      {-l 0.1 must be at least 0.15: *}
    l-zero          {-l 0}                        {-l 0 must be at least 0.15: *}
    l-above         {-l 8.001}                    {-l 8.001 must be at most 8: the characterisation's L axis spans 0.15 to 8 um}
    l-100           {-l 100}                      {-l 100 must be at most 8: *}
    vsb-below       {-vsb -0.4001}                {-vsb -0.4001 must be at least -0.4: the characterisation's VSB axis spans -0.4 to 1.26 V}
    vsb-above       {-vsb 1.2601}                 {-vsb 1.2601 must be at most 1.26: *}
    vsb-minus-5     {-vsb -5}                     {-vsb -5 must be at least -0.4: *}
    vds-below       {-vds 0.0099}                 {-vds 0.0099 must be at least 0.01: the characterisation's VDS axis spans 0.01 to 1.26 V}
    vds-above       {-vds 1.2601}                 {-vds 1.2601 must be at most 1.26: *}
    vds-negative    {-vds -0.5,0}                 {-vds -0.5 must be at least 0.01: *}
    w-pfet-below    {-w pfet_01v8=0.4199}         {-w pfet_01v8 0.4199 must be at least 0.42: the kit's models bin pfet_01v8 from W 0.42 um up to, not including, 1010 um}
    w-nfet-below    {-w nfet_01v8=0.4199}         {-w nfet_01v8 0.4199 must be at least 0.42: *}
    w-lvt-below     {-w nfet_01v8_lvt=0.4199}     {-w nfet_01v8_lvt 0.4199 must be at least 0.42: *}
    w-pfet-0.1      {-w pfet_01v8=0.1}            {-w pfet_01v8 0.1 must be at least 0.42: *}
    w-pfet-top      {-w pfet_01v8=1010}           {-w pfet_01v8 1010 must be below 1010: *}
    l-repeat        {-l 1,1}                      {-l lists 1 twice}
    l-repeat-text   {-l 1,1.0}                    {-l lists 1.0 twice}
    l-alike         {-l 1.0000001,1.0000002}      {-l lists 1.0000001 and 1.0000002, which %g writes alike as 1, so they name one table}
    vsb-repeat      {-vsb 0,-0.2,0.0}             {-vsb lists 0.0 twice}
    vds-repeat      {-vds 0.6,0.60}               {-vds lists 0.60 twice}
    devices-repeat  {-devices pfet_01v8,pfet_01v8} {-devices lists pfet_01v8 twice}
    devices-unknown {-devices pfet_3v3}           {-devices 'pfet_3v3' is not a characterised device by its short or full kit name (pfet_01v8, nfet_01v8, nfet_01v8_lvt)}
    devices-nokit   {-devices sky130_fd_pr__nokit} {-devices 'sky130_fd_pr__nokit' is not a characterised device *}
    devices-prefix  {-devices nokit__pfet_01v8}   {-devices 'nokit__pfet_01v8' is not a characterised device *}
    devices-bare    {-devices sky130_fd_pr__}     {-devices 'sky130_fd_pr__' is not a characterised device *}
    devices-both    {-devices pfet_01v8,sky130_fd_pr__pfet_01v8} {-devices lists pfet_01v8 twice}
    w-nokit         {-w sky130_fd_pr__nokit=2}    {-w names 'sky130_fd_pr__nokit', which is not a characterised device *}
    corners-repeat  {-corners tt,tt}              {-corners lists tt twice}
    corners-sf      {-corners sf}                 {-corners 'sf' is not a process of the specification's corners (tt, ss, ff)}
    corners-gap     {-corners tt,,ss}             {-corners '' is not a process *}
    w-twice         {-w nfet_01v8=2,nfet_01v8=3}  {-w names nfet_01v8 twice}
    w-form          {-w pfet_01v8}                {-w 'pfet_01v8' is not DEVICE=W}
    w-left-out      {-devices pfet_01v8 -w nfet_01v8=2} {-w names nfet_01v8, which -devices leaves out}
    w-unknown       {-w pfet_3v3=2}               {-w names 'pfet_3v3', which is not a characterised device *}
    l-nan           {-l nan}                      {-l 'nan' is not a number}
    vsb-inf         {-vsb inf}                    {-vsb 'inf' is not a number}
    vds-hex         {-vds 0x1}                    {-vds '0x1' is not a number}
    l-padded        {-l { 1}}                     {-l ' 1' is not a number}
    l-gap           {-l 1,,2}                     {-l '' is not a number}
    l-overflow      {-l 1e999}                    {-l 1e999 is too large for a double}
    w-inf           {-w pfet_01v8=inf}            {-w pfet_01v8 'inf' is not a number}
    l-empty         {-l {}}                       {option '-l' needs a value}
    option-unknown  {-width 4}                    {unknown option '-width' (options: *)}
    option-twice    {-l 1 -l 2}                   {option '-l' is given twice}
    word            {tt}                          {takes no words: tt}
    kit             {-kit nokit}                  {no model library for kit 'nokit'*}
    kit-path        {-kit ../nokit}               {-kit '../nokit' is not a plain folder name}
} {
    test cli-refuse-$name "bin/secgm char refuses with one line before any work: $args" -body {
        file delete -force $never
        set r [cli tclsh $secgm char -out [file join $never out] -run [file join $never run] {*}$args]
        list $r [file exists $never]
    } -match glob -result [list "exit 1, 1 line: secgm: char: $result" 0]
}

# Keep the full tables whole
# A run narrowed in its grid or a width must not write into build/lut, whatever the path
# that names it.
foreach {name args} {
    l        {-l 1}
    vsb      {-vsb 0}
    vds      {-vds 0.6}
    w        {-w pfet_01v8=2}
    absolute {-l 1 -out ROOT/build/lut}
    dotted   {-l 1 -out ROOT/build/../build/lut}
} {
    test cli-refuse-narrowed-$name "a narrowed run into build/lut is refused: $args" -body {
        set root [file normalize [file join $here ..]]
        cli tclsh $secgm char -run [file join $never run] {*}[string map [list ROOT $root] $args]
    } -match glob -result {exit 1, 1 line: secgm: char: a run narrowed by -l, -vsb, -vds or -w must name an -out other than *, which holds the full tables}
}
test cli-refuse-narrowed-link "a narrowed run into build/lut through a link is refused" -body {
    set link [file join [temporaryDirectory] buildlink]
    file delete $link
    file link -symbolic $link [file normalize [file join $here .. build]]
    cli tclsh $secgm char -l 1 -run [file join $never run] -out [file join $link lut]
} -match glob -result {exit 1, 1 line: secgm: char: a run narrowed by -l, -vsb, -vds or -w must name an -out other than */buildlink/lut, which holds the full tables}
test cli-refuse-out-file "an -out inside a file is refused" -body {
    set file [file join [temporaryDirectory] afile]
    close [open $file w]
    cli tclsh $secgm char -out [file join $file out]
} -match glob -result {exit 1, 1 line: secgm: char: -out */afile/out: */afile is not a folder that can be written}
test cli-refuse-no-pdk "without PDK_ROOT char fails with one line" -body {
    cli env -u PDK_ROOT tclsh $secgm char -corners tt -out [file join $never out] -run [file join $never run]
} -result {exit 1, 1 line: secgm: char: PDK_ROOT is not set}

# Tell a narrowed run from a full one
proc narrow {args} {
    set o [dict create -devices {} -l {} -vsb {} -vds {} -w {}]
    foreach {k v} $args {dict set o $k $v}
    ::secgm::char::narrow $o
}
test narrow-none "a run with no option is the full run" -body {
    set r [narrow]
    list [dict get $r narrowed] [expr {[dict get $r grid] eq $::secgm::char::grid}] [dict keys [dict get $r devices]]
} -result {0 1 {pfet_01v8 nfet_01v8 nfet_01v8_lvt}}
test narrow-full-names "the kit's full device names are taken for -devices and -w" -body {
    set r [narrow -devices sky130_fd_pr__nfet_01v8_lvt,pfet_01v8 -w sky130_fd_pr__pfet_01v8=2]
    list [dict keys [dict get $r devices]] [dict get $r devices pfet_01v8 w] [dict get $r narrowed]
} -result {{nfet_01v8_lvt pfet_01v8} 2 1}
test narrow-devices "a run narrowed in devices only writes full tables" -body {
    set r [narrow -devices nfet_01v8_lvt,pfet_01v8]
    list [dict get $r narrowed] [dict keys [dict get $r devices]]
} -result {0 {nfet_01v8_lvt pfet_01v8}}
test narrow-whole-list "the whole L grid listed in another order is the full run" -body {
    dict get [narrow -l 8,6,4,3,2,1.5,1,0.75,0.58,0.5,0.35,0.25,0.18,0.15 -w pfet_01v8=4.0] narrowed
} -result 0
test narrow-l "a run narrowed in L is narrowed, its values sorted and written with %g" -body {
    set r [narrow -l 2.00,1.0]
    list [dict get $r narrowed] [dict get $r grid l]
} -result {1 {1 2}}
test narrow-limits "values at each limit are taken" -body {
    set r [narrow -l 0.15,8 -vsb -0.4,1.26 -vds 0.01,1.26 -w pfet_01v8=0.42,nfet_01v8=1009.99]
    list [dict get $r narrowed] [dict get $r grid l] [dict get $r grid vsb] [dict get $r grid vds] \
        [dict get $r devices pfet_01v8 w] [dict get $r devices nfet_01v8 w] [dict get $r devices nfet_01v8_lvt w]
} -result {1 {0.15 8} {-0.4 1.26} {0.01 1.26} 0.42 1009.99 2}

# Run a narrowed width through the command line
# -l 1.0 names the table of L 1, and the lookup reads a 2 um table only when asked for 2 um.
puts "char.test: a 2 um pfet_01v8 run"
set wide [file join [temporaryDirectory] wide]
test cli-width "char -w pfet_01v8=2 -l 1.0 writes pfet_01v8_l1.tbl of w 2 and L grid 1" -body {
    exec tclsh $secgm char -corners tt -devices pfet_01v8 -w pfet_01v8=2 -l 1.0 -vsb -0.2,0 -vds 0.6 \
        -out $wide -run [file join [temporaryDirectory] widerun]
    set t [::secgm::lut::header [file join $wide sky130A tt_t27 pfet_01v8_l1.tbl]]
    list [lmap f [glob -directory [file join $wide sky130A tt_t27] *] {file tail $f}] \
        [format %g [dict get $t w]] [format %g [dict get $t l]] [lmap x [dict get $t l_grid] {format %g $x}]
} -result {pfet_01v8_l1.tbl 2 1 1}
test cli-width-lookup "a lookup of the 2 um table with -w 2 gives the row's current over 2 um" -body {
    set q [::secgm::lut::lookup -dir $wide -device pfet_01v8 -corner tt -temp 27 -w 2 -l 1 -vds 0.6 -vsb -0.2 -vgs 0.85]
    set fh [open [file join $wide sky130A tt_t27 pfet_01v8_l1.tbl]]
    regexp -line {^-0.2 0.6 0.85 (\S+) } [read $fh] -> id
    close $fh
    expr {abs([dict get $q id_w] - $id / 2.0) <= 1e-9 * $id}
} -result 1
test cli-width-default "a lookup of the 2 um table without -w fails" -body {
    ::secgm::lut::lookup -dir $wide -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb -0.2 -vgs 0.85
} -returnCodes error -errorCode {SECGM LUT HEADER} -match glob -result {*pfet_01v8_l1.tbl: w is 2 um, not the 4 um asked for (-w)}

# Give the cause when ngspice fails in a child
# A stand-in ngspice on PATH fails at once, so that each process's child fails after its
# options are taken. The last line names the cause, and no table is written.
set fakebin [file join [temporaryDirectory] fakebin]
file mkdir $fakebin
set fh [open [file join $fakebin ngspice] w]
puts $fh "#!/bin/sh\necho 'Error: the stand-in ngspice of char.test fails'\nexit 1"
close $fh
file attributes [file join $fakebin ngspice] -permissions 0755
foreach {name corners result} {
    one tt    {exit 1, 1 line: secgm: char: tt: ngspice failed in */tt: Error: the stand-in ngspice of char.test fails (whole log in */tt/ngspice.log)}
    two tt,ss {exit 1, 1 line: secgm: char: ??: ngspice failed in */??: Error: the stand-in ngspice of char.test fails (whole log in */??/ngspice.log) (?? failed too)}
} {
    test cli-ngspice-fails-$name "a failing ngspice gives its cause on the one stderr line: -corners $corners" -body {
        file delete -force $never
        set r [cli env PATH=$fakebin:$::env(PATH) tclsh $secgm char -corners $corners -devices pfet_01v8 -l 1 -vsb 0 -vds 0.6 \
            -out [file join $never out] -run [file join $never run]]
        list $r [file exists [file join $never out]]
    } -match glob -result [list $result 0]
}

# Replace the output whole, or not at all, and one run at a time
# A stand-in ngspice runs the real one, but fails in the ss process's folder (the failing
# case) or first sleeps 3 s (the concurrent case). Each run is narrowed to one L, so it
# takes a few seconds.
set realngspice [auto_execok ngspice]
foreach {name body} [list \
    fail_ss "#!/bin/sh\nif \[ \"\$(basename \"\$(pwd)\")\" = ss \]; then echo 'Error: the stand-in ngspice fails for ss'; exit 1; fi\nexec $realngspice \"\$@\"" \
    slow "#!/bin/sh\nsleep 3\nexec $realngspice \"\$@\""] {
    set dir [file join [temporaryDirectory] ngspice-$name]
    file mkdir $dir
    set fh [open [file join $dir ngspice] w]
    puts $fh $body
    close $fh
    file attributes [file join $dir ngspice] -permissions 0755
}
proc tables_of {out} {
    lsort [lmap f [glob -nocomplain -directory $out -tails */*/*] {expr {[string match .* $f] ? [continue] : $f}}]
}
proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
proc leftovers {out} {
    lsort [glob -nocomplain -tails -directory $out .char-*]
}
set small {-devices pfet_01v8 -l 1 -vds 0.6}
test cli-stage-failing-process "a failing process leaves the old tables untouched and no new one" -body {
    set out [file join [temporaryDirectory] staged]
    file delete -force $out
    exec tclsh $secgm char -corners tt {*}$small -vsb 0 -out $out -run [file join [temporaryDirectory] staged-run0]
    set old [slurp [file join $out sky130A tt_t27 pfet_01v8_l1.tbl]]
    set r [cli env PATH=[file join [temporaryDirectory] ngspice-fail_ss]:$::env(PATH) tclsh $secgm char -corners tt,ss {*}$small \
        -vsb -0.2,0 -out $out -run [file join [temporaryDirectory] staged-run1]]
    list $r [tables_of $out] [expr {[slurp [file join $out sky130A tt_t27 pfet_01v8_l1.tbl]] eq $old}] [leftovers $out]
} -match glob -result {{exit 1, 1 line: secgm: char: ss: ngspice failed in *} sky130A/tt_t27/pfet_01v8_l1.tbl 1 {}}
test cli-stage-concurrent "a second run into the same -out while one runs is refused, and the headers are the first run's" -body {
    set out [file join [temporaryDirectory] concurrent]
    file delete -force $out
    set a [open [list | env PATH=[file join [temporaryDirectory] ngspice-slow]:$::env(PATH) tclsh $secgm char -corners tt,ss {*}$small \
        -vsb 0 -out $out -run [file join [temporaryDirectory] concurrent-a] 2>@1] r]
    for {set i 0} {$i < 100 && ![file exists [file join $out .char-lock]]} {incr i} {after 100}
    set b [cli tclsh $secgm char -corners tt {*}$small -vsb -0.2,0 -out $out -run [file join [temporaryDirectory] concurrent-b]]
    read $a
    set code [catch {close $a}]
    set commands [lsort -unique [lmap t [tables_of $out] {dict get [::secgm::lut::header [file join $out $t]] command}]]
    list $code $b [llength [tables_of $out]] $commands [leftovers $out]
} -match glob -result {0 {exit 1, 1 line: secgm: char: another char run (process *) is writing into *concurrent; run again when it has ended} 3 {{bin/secgm char -corners ?? -devices pfet_01v8 -l 1 -vds 0.6 -vsb 0 -out * -run *concurrent-a}} {}}
test cli-stage-stale-lock "the lock of an ended run is taken over with a line that says so" -body {
    set out [file join [temporaryDirectory] stale]
    file delete -force $out
    file mkdir $out
    set dead [exec sh -c {echo $$}]
    set fh [open [file join $out .char-lock] w]
    puts $fh $dead
    close $fh
    set text [exec tclsh $secgm char -corners tt {*}$small -vsb 0 -out $out -run [file join [temporaryDirectory] stale-run]]
    list [string match "*removed the lock of an ended run (process $dead) from $out*" $text] [tables_of $out] [leftovers $out]
} -result {1 sky130A/tt_t27/pfet_01v8_l1.tbl {}}
foreach dir {ngspice-fail_ss ngspice-slow staged staged-run0 staged-run1 concurrent concurrent-a concurrent-b stale stale-run} {
    file delete -force [file join [temporaryDirectory] $dir]
}

# Cover the specification and the plan's grid
test temps-of-spec "each process of the specification's corners runs at its own temperatures" -body {
    ::secgm::char::temps [file join $here .. signoff dsm.limits.toml]
} -result {tt 27 ss {-20 85} ff {-20 85}}
test grid-span "the grid reaches VDS 10 mV, VSB -0.4 to +1.26 V, VGS past 1.26 V and L 0.15 to 8 um" -body {
    set g $::secgm::char::grid
    set vgs [::secgm::char::vgs_points $g]
    list [lindex [dict get $g vds] 0] [lindex [dict get $g vds] end] [lindex [dict get $g vsb] 0] \
        [lindex [dict get $g vsb] end] [lindex $vgs 0] [expr {[lindex $vgs end] >= 1.26}] \
        [expr {[lindex $vgs 1] - [lindex $vgs 0]}] [lindex [dict get $g l] 0] [expr {[lindex [dict get $g l] end] >= 8}]
} -result {0.01 1.26 -0.4 1.26 0 1 0.025 0.15 1}

# Write a raw file of made-up sweeps
# One pfet_01v8 instance at one L, every parameter, VGS 0 to 0.05 V.
proc fakeraw {path nsweep {names {}} {vgs {0 0.025 0.05}}} {
    if {![llength $names]} {
        set names [list v(v-sweep)]
        foreach q {cgg gds gm gmbs id vth} {lappend names "@m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8\[$q\]"}
    }
    set fh [open $path wb]
    for {set s 0} {$s < $nsweep} {incr s} {
        set head "Title: fake\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: [llength $vgs]\nVariables:\n"
        set i 0
        foreach n $names {append head "\t$i\t$n\tvoltage\n"; incr i}
        puts -nonewline $fh [encoding convertto iso8859-1 "${head}Binary:\n"]
        foreach v $vgs {
            set row [list $v]
            foreach n [lrange $names 1 end] {lappend row [expr {[string match *id* $n] || [string match *vth* $n] ? -1e-6 - $s : 1e-6 + $s}]}
            puts -nonewline $fh [binary format q* $row]
        }
    }
    close $fh
    return $path
}
set fgrid {l {1} vsb {0 0.2} vds {0.6} vgs {0 0.05 0.025}}
set fdev {pfet_01v8 {type p w 4}}

# Parse raw files
test parse-fake "rows come out in grid order, id and vth as magnitudes" -body {
    set t [::secgm::char::parse [fakeraw [file join [temporaryDirectory] f.raw] 2] 27 $fdev $fgrid]
    lmap x [lrange [dict get $t pfet_01v8,27,0] 0 17] {format %g $x}
} -result {0 0.6 0 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 0 0.6 0.025 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06}
test parse-sweep-count "a raw file with a sweep short of the grid fails" -body {
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f1.raw] 1] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*holds 1 sweeps, not 2}
test parse-missing-param "a raw file without a parameter fails" -body {
    set names [list v(v-sweep)]
    foreach q {cgg gds gm id vth} {lappend names "@m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8\[$q\]"}
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f2.raw] 2 $names] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*has no gmbs of pfet_01v8*}
test parse-wrong-vgs "a sweep off the VGS grid fails" -body {
    ::secgm::char::parse [fakeraw [file join [temporaryDirectory] f3.raw] 2 {} {0 0.03 0.05}] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM CHAR PARSE} -match glob -result {*has vgs 0.03, not 0.025}
test parse-no-raw "no raw file fails" -body {
    ::secgm::char::parse [file join [temporaryDirectory] none.raw] 27 $fdev $fgrid
} -returnCodes error -errorCode {SECGM SPICE RAW} -match glob -result *
test write-incomplete "tables short of the grid are refused before any file is written" -body {
    set t [::secgm::char::parse [fakeraw [file join [temporaryDirectory] f4.raw] 2] 27 $fdev $fgrid]
    dict set t pfet_01v8,27,0 [lrange [dict get $t pfet_01v8,27,0] 0 end-9]
    set dir [file join [temporaryDirectory] partial]
    list [catch {::secgm::char::write $dir $t {process tt kit k model m command c} $fdev $fgrid 27} msg] $msg [file exists $dir]
} -result {1 {table of pfet_01v8 at 27 C, L 1 is incomplete} 0}

# Write tables
# Made-up tables of pfet_01v8 at two L, from the fake raw file.
proc fake2 {} {
    set t [::secgm::char::parse [fakeraw [file join [temporaryDirectory] f5.raw] 2] 27 $::fdev $::fgrid]
    dict set t pfet_01v8,27,1 [dict get $t pfet_01v8,27,0]
    return $t
}
set finfo {process tt kit sky130A model m command c}
test write-format "L 1.0 and 2.50 are written as 1 and 2.5 in file names and header" -body {
    set dir [file join [temporaryDirectory] fmt]
    set files [::secgm::char::write $dir [fake2] $finfo $fdev [dict replace $fgrid l {1.0 2.50}] 27]
    set fh [open [file join $dir tt_t27 pfet_01v8_l2.5.tbl]]
    set text [read $fh]
    close $fh
    list [lmap f $files {file tail $f}] [regexp -all -inline -line {^# (?:temp|l|l_grid) = .*$} $text]
} -result {{pfet_01v8_l1.tbl pfet_01v8_l2.5.tbl} {{# temp = 27} {# l = 2.5} {# l_grid = 1 2.5}}}
test write-other-grid "a run of another L grid removes the device's tables of the old one, and no other file" -body {
    set dir [file join [temporaryDirectory] regrid]
    ::secgm::char::write $dir [fake2] $finfo $fdev [dict replace $fgrid l {1 2}] 27
    foreach name {pfet_01v8_lvt_l2.tbl nfet_01v8_l2.tbl notes.txt} {close [open [file join $dir tt_t27 $name] w]}
    ::secgm::char::write $dir [fake2] $finfo $fdev [dict replace $fgrid l {1}] 27
    lsort [lmap f [glob -directory [file join $dir tt_t27] *] {file tail $f}]
} -result {nfet_01v8_l2.tbl notes.txt pfet_01v8_l1.tbl pfet_01v8_lvt_l2.tbl}
test write-inf "a table holding inf is refused before any file is written" -body {
    set t [fake2]
    dict set t pfet_01v8,27,1 [lreplace [dict get $t pfet_01v8,27,1] 13 13 Inf]
    set dir [file join [temporaryDirectory] inf]
    list [catch {::secgm::char::write $dir $t $finfo $fdev [dict replace $fgrid l {1 2}] 27} msg] $msg [file exists $dir]
} -result {1 {table of pfet_01v8 at 27 C, L 2 holds '0 0.6 0.025 1e-06 inf 1e-06 1e-06 1e-06 1e-06' in its row 2} 0}

# Remove what the runs left
foreach d {op run runbad runnokit lut bad nokit fs partial f.raw f1.raw f2.raw f3.raw f4.raw f5.raw
        fmt regrid inf never wide widerun fakebin afile buildlink wok wlow-pfet_01v8 wlow-nfet_01v8 wlow-nfet_01v8_lvt whigh-pfet_01v8} {
    file delete -force [file join [temporaryDirectory] $d]
}
cleanupTests
