set usage "usage: tclsh tcl/size.tcl CELL ?-j JOBS? ?CONDITION ...?"
if {[llength $argv] < 1} {
    puts stderr $usage
    exit 2
}
set cell [lindex $argv 0]
set jobs [exec nproc]
set only {}
for {set i 1} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-j"} {
        set jobs [expr {min($jobs, [lindex $argv [incr i]])}]
    } else {
        lappend only $arg
    }
}

# input and output rails
switch -glob $cell {
    frl_lsup* { lassign {vddl vddh} in_rail out_rail }
    frl_lsdn* { lassign {vddh vddl} in_rail out_rail }
    default { puts stderr "no bench for $cell"; exit 2 }
}

# conditions
set order {}
proc corner {name args} {
    set ::setting($name) $args
    lappend ::order $name
}
proc condition {name args} {
    set changes [dict create {*}$args]
    set base [dict get $changes corner]
    dict unset changes corner
    set ::setting($name) [dict merge $::setting($base) $changes]
    lappend ::order $name
}
proc bias {args} {}
set reader [interp create]
foreach command {corner condition bias} {
    interp alias $reader $command {} $command
}
$reader eval [list source corners.tcl]
interp delete $reader
if {[llength $only]} {
    foreach name $only {
        if {![info exists setting($name)]} { puts stderr "unknown condition $name"; exit 2 }
    }
    set order $only
}

# device netlist, flattened onto the bench nets
set file [open cells/$cell/$cell.cdl]
set text [string map {"\n+" " "} [read $file]]
close $file
set devices {}
set thin_nets {}
set inside 0
foreach line [split [string tolower $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string index $line 0] eq "*"} continue
    switch -glob [lindex $words 0] {
        .subckt {
            if {[lrange $words 1 end] ne [list $cell a y vddl vddh vss iovss]} {
                puts stderr "$cell: unexpected subcircuit line: $line"
                exit 1
            }
            set inside 1
        }
        .ends { set inside 0 }
        m* {
            if {!$inside} continue
            lappend devices "x$line"
            if {[string match sg13_lv_* [lindex $words 5]]} {
                lappend thin_nets [lrange $words 1 4]
            }
        }
        default { if {$inside} { lappend devices $line } }
    }
}
set inner {}
foreach nets $thin_nets {
    set gate [lindex $nets 1]
    if {$gate ni {a y vddl vddh vss iovss} && $gate ni $inner} { lappend inner $gate }
}

# stimulus: 100 ps edges (10 to 90 %) for delay, then 20 ps edges rail to rail
set edges {{lh1 1 125} {hl1 21 125} {lh2 41 125} {hl2 61 125} {fast_lh 81 20} {fast_hl 101 20}}
set stop 121n

proc deck {name} {
    global setting cell devices thin_nets inner in_rail out_rail edges stop
    set s $setting($name)
    set vin [dict get $s $in_rail]
    set vout [dict get $s $out_rail]
    set level 0
    set wave "0 0"
    foreach edge $edges {
        lassign $edge label start ramp
        set level [expr {$level ? 0 : $vin}]
        append wave " ${start}n [expr {$vin - $level}] [expr {$start * 1000 + $ramp}]p $level"
    }

    set lines [list "$cell $name" \
        ".lib cornerMOSlv.lib mos_[dict get $s process]" \
        ".lib cornerMOShv.lib mos_[dict get $s process]" \
        ".temp [dict get $s temp]" \
        {*}$devices \
        "vddl vddl 0 [dict get $s vddl]" \
        "vddh vddh 0 [dict get $s vddh]" \
        "vss vss 0 0" \
        "viovss iovss 0 0" \
        "va a 0 dc 0 pwl($wave)" \
        "cl y 0 30f" \
        .control \
        "tran 20p $stop 0 20p"]

    foreach edge [lrange $edges 0 3] {
        lassign $edge label start
        set dir [expr {[string match lh* $label] ? "rise" : "fall"}]
        lappend lines "meas tran $label trig v(a) val=[expr {$vin / 2.0}] $dir=1 td=${start}n\
            targ v(y) val=[expr {$vout / 2.0}] $dir=1 td=${start}n"
        lappend lines "echo frl $label \$&$label"
    }

    # largest voltage across any two terminals of a thin-oxide device
    lappend lines "let lv_max = 0"
    set pairs {}
    foreach nets $thin_nets {
        foreach {one two} {0 1 0 2 0 3 1 2 1 3 2 3} {
            set p [lindex $nets $one]
            set q [lindex $nets $two]
            if {$p eq $q || [list $p $q] in $pairs || [list $q $p] in $pairs} continue
            lappend pairs [list $p $q]
            lappend lines "let pair = vecmax(abs(v($p) - v($q)))" "if pair > lv_max" "let lv_max = pair" end
        }
    }
    lappend lines "echo frl lv_max \$&lv_max"
    foreach net $inner {
        lappend lines "let peak = vecmax(v($net))" "let dip = vecmin(v($net))" \
            "echo frl ${net}_max \$&peak" "echo frl ${net}_min \$&dip"
    }
    lappend lines "write tran.raw"

    foreach {state value} [list lo 0 hi $vin] {
        lappend lines "alter va dc=$value" op \
            "let supply = -i(vddl)" "echo frl ${state}_vddl \$&supply" \
            "let supply = -i(vddh)" "echo frl ${state}_vddh \$&supply" \
            "let out = v(y)" "echo frl ${state}_y \$&out"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# run folders
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set file [open $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
set spiceinit "[read $file]\nset num_threads=1\n"
close $file

foreach name $order {
    set dir build/size/$cell/$name
    file delete -force $dir
    file mkdir $dir
    foreach {target body} [list .spiceinit $spiceinit deck.sp [deck $name]] {
        set file [open $dir/$target w]
        puts -nonewline $file $body
        close $file
    }
}

# ngspice, one process per condition
set running 0
proc launch {name} {
    set dir build/size/$::cell/$name
    set here [pwd]
    cd $dir
    set channel [open |[list ngspice -b deck.sp 2>@1] r]
    cd $here
    set log [open $dir/ngspice.log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel $log]
    incr ::running
}
proc collect {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set ::failed($name) [catch {close $channel}]
    close $log
    incr ::running -1
}
set queue $order
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        launch [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

# results
set status 0
set keys {lh1 hl1 lh2 hl2 lv_max lo_vddl lo_vddh lo_y hi_vddl hi_vddh hi_y}
foreach net $inner { lappend keys ${net}_max ${net}_min }
set heading [list condition tpLH_ps tpHL_ps mismatch_ps mismatch_% \
    Alo_IVDDL_nA Alo_IVDDH_nA Ahi_IVDDL_nA Ahi_IVDDH_nA switched lv_max_V]
foreach net $inner { lappend heading ${net}_max_V ${net}_min_V }
puts [join [lmap word $heading {format %-14s $word}] ""]

proc get {key format {scale 1}} {
    upvar value value
    if {![dict exists $value $key]} { return missing }
    return [format $format [expr {[dict get $value $key] * $scale}]]
}

foreach name $order {
    set dir build/size/$cell/$name
    if {$failed($name)} {
        puts stderr "$name: ngspice failed, see $dir/ngspice.log"
        set status 1
    }
    set value [dict create]
    set file [open $dir/ngspice.log]
    foreach line [split [read $file] \n] {
        if {[regexp {^frl (\S+) (\S+)$} $line -> key number] && [string is double -strict $number]} {
            dict set value $key $number
        }
    }
    close $file
    set missing {}
    foreach key $keys {
        if {![dict exists $value $key]} { lappend missing $key }
    }
    if {[llength $missing]} {
        puts stderr "$name: missing [join $missing {, }], see $dir/ngspice.log"
        set status 1
    }
    set vout [dict get $setting($name) $out_rail]
    set switched yes
    foreach key {lh1 hl1 lh2 hl2} {
        if {![dict exists $value $key] || [dict get $value $key] > 10e-9} { set switched no }
    }
    if {![dict exists $value lo_y] || [dict get $value lo_y] > 0.1 * $vout} { set switched no }
    if {![dict exists $value hi_y] || [dict get $value hi_y] < 0.9 * $vout} { set switched no }

    set row [list $name [get lh2 %.0f 1e12] [get hl2 %.0f 1e12]]
    if {[dict exists $value lh2] && [dict exists $value hl2]} {
        set rise [dict get $value lh2]
        set fall [dict get $value hl2]
        lappend row [format %.0f [expr {($rise - $fall) * 1e12}]] \
            [format %.1f [expr {abs($rise - $fall) / (($rise + $fall) / 2) * 100}]]
    } else {
        lappend row missing missing
    }
    foreach key {lo_vddl lo_vddh hi_vddl hi_vddh} { lappend row [get $key %.3f 1e9] }
    lappend row $switched [get lv_max %.3f]
    foreach net $inner { lappend row [get ${net}_max %.3f] [get ${net}_min %.3f] }
    puts [join [lmap word $row {format %-14s $word}] ""]
}
exit $status
