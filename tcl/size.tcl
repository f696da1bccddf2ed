# frlevel size CELL: delays, static currents and thin-oxide stress at every corner and
# study condition on the extracted netlist (or the CDL), one single-threaded ngspice run each

namespace eval frlevel::size {
    namespace path ::frlevel

    # 125 ps rail to rail (100 ps from 10 to 90%) for the delays, then 20 ps edges; lh1
    # starts from the DC state with A low, lh2 after 20 ns low
    variable edges {{lh1 1 125} {hl1 21 125} {lh2 41 125} {hl2 61 125} {fast_lh 81 20} {fast_hl 101 20}}
    variable stop 121n

    # with -history, a rising edge after A was held low for 2 us, which takes the run
    # from 121 ns to 2.121 us
    variable history_edge {lh_2us 2101.02 125}
    variable history_stop 2121n

    # the windows of the second 125 ps rising and falling edges, for the charge from the
    # output supply, and the load on Y
    variable windows {{q_rise 41 60.9} {q_fall 61 80.9}}
    variable load 30e-15
}

proc frlevel::size {cell args} {
    set jobs [exec nproc]
    set only {}
    set netlist extracted
    set history 0
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        if {$word eq "-j"} {
            set jobs [job_count [lindex $args [incr index]]]
        } elseif {$word eq "-schematic"} {
            set netlist schematic
        } elseif {$word eq "-history"} {
            set history 1
        } else {
            lappend only $word
        }
    }

    # the down-converter takes A at VDDH; every other cell takes it at VDDL
    set rails [expr {[string match frl_lsdn* $cell] ? {vddh vddl} : {vddl vddh}}]
    if {![kit::known $cell]} {
        set cdl [path cells $cell $cell.cdl]
        if {[cdl::ports $cdl $cell] ne {A Y VDDL VDDH VSS IOVSS}} {
            fail $cdl "ports are not A Y VDDL VDDH VSS IOVSS, so the sizing bench cannot drive it"
        }
    }

    # the corners, then the study conditions
    set settings [corners::read]
    set conditions [dict merge [dict get $settings corners] [dict get $settings conditions]]
    foreach name $only {
        if {![dict exists $conditions $name]} {
            fail [path corners.tcl] "has no corner or condition $name"
        }
    }
    if {[llength $only]} {
        set conditions [dict filter $conditions script {name values} {expr {$name in $only}}]
    }

    set slice [template::read [path template pad_slice.tcl]]
    set times {}
    set from_kit [kit::known $cell]
    set map [expr {$from_kit ? [dict get $kit::cells $cell ports] : {}}]
    if {$netlist eq "schematic" && $from_kit} {
        set source [dict get $slice netlist]
        set circuit [size::kit_elements $source $cell $map]
    } elseif {$netlist eq "schematic"} {
        set source [path cells $cell $cell.cdl]
        set circuit [size::cdl_elements $source $cell]
    } else {
        if {$from_kit} {
            set config [size::kit_config $cell $slice]
        } else {
            set config [size::config $cell]
            set start [clock milliseconds]
            build $cell
            lappend times build [expr {[clock milliseconds] - $start}]
        }
        set start [clock milliseconds]
        set source [size::extract $config $cell]
        lappend times extraction [expr {[clock milliseconds] - $start}]
        set parsed [extracted::read $source $cell]
        set ports [lmap port [dict get $parsed ports] {expr {[dict exists $map $port] ? [dict get $map $port] : $port}}]
        set wanted [expr {$from_kit ? [dict values $map] : {A Y VDDL VDDH VSS IOVSS}}]
        if {[lsort $ports] ne [lsort $wanted]} {
            fail $source "ports of $cell are not [join $wanted]"
        }
        set circuit [size::extracted_elements $parsed $map]
        set supplies [lmap port [dict get $parsed ports] mapped $ports {
            expr {$mapped in {VDDL VDDH VSS IOVSS} ? $port : [continue]}
        }]
        puts [extracted::report $parsed $supplies]
    }

    # inner nets that drive a thin-oxide gate
    set inner {}
    foreach nets [dict get $circuit thin] {
        set gate [lindex $nets 1]
        if {$gate ni {a y vddl vddh vss iovss} && $gate ni $inner} {
            lappend inner $gate
        }
    }

    set spiceinit [size::spiceinit [dict get $slice kit]]
    set folders {}
    dict for {name values} $conditions {
        set folder [path build size $cell $netlist $name]
        dict set folders $name $folder
        file delete -force $folder
        write_file [file join $folder .spiceinit] $spiceinit
        write_file [file join $folder deck.sp] [size::deck "$cell $netlist $name" $values $rails \
            [dict get $circuit lines] [dict get $circuit thin] $inner $history]
    }
    set start [clock milliseconds]
    set failed [size::simulate [dict values $folders] $jobs]
    lappend times simulation [expr {[clock milliseconds] - $start}]
    puts "netlist: [string map [list [path]/ {} [pdk_root] {$PDK_ROOT}] $source] ($netlist)"
    set status [size::report $conditions $folders $rails $inner $failed stdout $history]
    puts "wall time: [join [lmap {step ms} $times {format "%s %.1f s" $step [expr {$ms / 1000.0}]}] {, }]"
    return $status
}

# the signoff configuration that lists the cell
proc frlevel::size::config {cell} {
    foreach file [lsort [glob -nocomplain [path signoff *.toml]]] {
        set settings [corners::read_toml $file]
        if {[dict exists $settings library cells] && $cell in [dict get $settings library cells]} {
            return $file
        }
    }
    fail [path signoff] "no configuration lists $cell"
}

# a kit cell is extracted from the kit's GDS and netlist through a configuration of its own
proc frlevel::size::kit_config {cell slice} {
    foreach key {gds netlist} {
        if {![dict exists $slice $key]} {
            fail [dict get $slice file] "names no kit $key, so $cell cannot be extracted"
        }
    }
    set folder [path build size $cell]
    file mkdir $folder
    set config [file join $folder signoff.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/frlevel.limits.toml\""
    puts $channel {[library]}
    puts $channel "cells = \[\"$cell\"\]"
    puts $channel "layout = \"[dict get $slice gds]\""
    puts $channel "schematic = \"[dict get $slice netlist]\""
    puts $channel "row = false"
    close $channel
    return $config
}

# signoff's extraction of the cell
proc frlevel::size::extract {config cell} {
    if {[auto_execok signoff] eq ""} {
        fail signoff "is not on PATH"
    }
    set netlist [path build extracted $cell.spice]
    file delete -force $netlist
    set here [pwd]
    cd [path]
    set failed [catch {exec signoff extract [string map [list [path]/ {}] $config] $cell 2>@1} output]
    cd $here
    if {$failed} {
        regsub {\n?child process exited abnormally$} $output {} output
        set tail [join [lrange [split [string trim $output] \n] end-9 end] \n]
        fail "signoff extract" "failed on $cell:\n$tail"
    }
    return $netlist
}

# transistors of the CDL on lower-case nets, as ngspice names them
proc frlevel::size::cdl_elements {cdl cell} {
    set circuit [cdl::read $cdl $cell]
    set lines {}
    set thin {}
    dict for {name device} [dict get $circuit devices] {
        set nets [string tolower [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]]
        lappend lines [format "x%s %s %s w=%gu l=%gu ng=%d m=1" [string tolower $name] $nets \
            [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nf]]
        if {[string match sg13_lv_* [dict get $device model]]} {
            lappend thin $nets
        }
    }
    return [dict create lines $lines thin $thin]
}

# the extracted transistors and wiring, flattened into the bench with names of their own
proc frlevel::size::extracted_elements {netlist {map {}}} {
    set lines {}
    set thin {}
    dict for {name words} [dict get $netlist devices] {
        set device [extracted::device $words]
        set nets [lmap net [dict get $device nets] {bench_net $map $net}]
        set model [dict get $device model]
        lappend lines [join [list [dut_name $name] {*}$nets $model {*}[dict get $device parameters]]]
        if {[string match sg13_lv_* $model]} {
            lappend thin $nets
        }
    }
    foreach kind {capacitors resistors} {
        foreach element [dict get $netlist $kind] {
            lassign $element name a b value
            lappend lines "[dut_name $name] [bench_net $map $a] [bench_net $map $b] $value"
        }
    }
    return [dict create lines $lines thin $thin]
}

# a net as the bench names it: a cell's own nets in lower case; a kit cell's ports as
# ours, and its inner nets apart from the bench's
proc frlevel::size::bench_net {map net} {
    if {![llength $map]} {
        return [string tolower $net]
    }
    if {[dict exists $map $net]} {
        return [string tolower [dict get $map $net]]
    }
    return "k_[string tolower $net]"
}

proc frlevel::size::dut_name {name} {
    return [string tolower "[string index $name 0]dut_[string range $name 1 end]"]
}

# a kit cell's transistors from the kit netlist, its ports renamed to the bench's
proc frlevel::size::kit_elements {file cell ports} {
    set inside 0
    set lines {}
    set thin {}
    foreach entry [cdl::lines $file] {
        lassign $entry number line words
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            foreach port [lrange $words 2 end] {
                if {![dict exists $ports $port]} {
                    fail $file "port $port of $cell has no place in the bench"
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            break
        }
        set model [lindex $words 5]
        if {![string match x* $head] || ![string match sg13_* $model]} {
            fail $file "$cell: cannot bench '$line'"
        }
        set nets [lmap net [lrange $words 1 4] {bench_net $ports $net}]
        lappend lines [join [list [dut_name [lindex $words 0]] {*}$nets {*}[lrange $words 5 end]]]
        if {[string match sg13_lv_* $model]} {
            lappend thin $nets
        }
    }
    if {!$inside} {
        fail $file "has no subcircuit $cell"
    }
    return [dict create lines $lines thin $thin]
}

proc frlevel::size::deck {title values rails elements thin inner {history 0}} {
    variable edges
    variable stop
    variable history_edge
    variable history_stop
    variable windows
    variable load

    # the namespace's lists stay as they are for the next deck
    set driven $edges
    set measured [lrange $edges 0 3]
    set end $stop
    if {$history} {
        lappend driven $history_edge
        lappend measured $history_edge
        set end $history_stop
    }
    lassign $rails in_rail out_rail
    set vin [dict get $values $in_rail]
    set vout [dict get $values $out_rail]
    set level 0
    set wave "0 0"
    foreach edge $driven {
        lassign $edge label start ramp
        set level [expr {$level ? 0 : $vin}]
        append wave " ${start}n [expr {$vin - $level}] [expr {$start * 1000 + $ramp}]p $level"
    }

    set lines [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".lib cornerMOShv.lib mos_[dict get $values process]" \
        ".temp [dict get $values temp]" \
        {*}$elements \
        "vddl vddl 0 [dict get $values vddl]" \
        "vddh vddh 0 [dict get $values vddh]" \
        "vss vss 0 0" \
        "viovss iovss 0 0" \
        "va a 0 dc 0 pwl($wave)" \
        "cl y 0 $load" \
        .control \
        "tran 20p $end 0 20p"]

    foreach edge $measured {
        lassign $edge label start
        set sense [expr {[string match lh* $label] ? "rise" : "fall"}]
        lappend lines "meas tran $label trig v(a) val=[expr {$vin / 2.0}] $sense=1 td=${start}n\
            targ v(y) val=[expr {$vout / 2.0}] $sense=1 td=${start}n"
        lappend lines "echo frl $label \$&$label"
    }

    # charge drawn from the output supply over each window
    foreach window $windows {
        lassign $window label from to
        lappend lines "meas tran $label integ i($out_rail) from=${from}n to=${to}n" \
            "echo frl $label \$&$label"
    }

    # largest voltage between any two terminals of a thin-oxide device
    lappend lines "let lv_max = 0"
    set pairs {}
    foreach nets $thin {
        foreach {one two} {0 1 0 2 0 3 1 2 1 3 2 3} {
            set p [lindex $nets $one]
            set q [lindex $nets $two]
            if {$p eq $q || [list $p $q] in $pairs || [list $q $p] in $pairs} {
                continue
            }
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

# the kit's .spiceinit with one thread a run; PDK names the kit for the model paths
proc frlevel::size::spiceinit {kit} {
    set ::env(PDK) $kit
    return "[read_file [file join [kit_dir $kit] libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
}

# ngspice in each folder, up to jobs at once; returns the folders whose run failed
proc frlevel::size::simulate {folders jobs} {
    variable running 0
    variable failed {}
    if {[auto_execok ngspice] eq ""} {
        fail ngspice "is not on PATH"
    }
    set queue $folders
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set here [pwd]
            cd $folder
            set channel [open |[list ngspice -b deck.sp 2>@1] r]
            cd $here
            set log [open [file join $folder ngspice.log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list frlevel::size::collect $folder $channel $log]
            incr running
        }
        vwait frlevel::size::running
    }
    return $failed
}

proc frlevel::size::collect {folder channel log} {
    variable running
    variable failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $folder
    }
    close $log
    incr running -1
}

# one row a condition; a figure that a run did not give is printed as missing and fails
proc frlevel::size::report {conditions folders rails inner failed {out stdout} {history 0}} {
    variable load
    set out_rail [lindex $rails 1]
    set status 0
    set keys {lh1 hl1 lh2 hl2 q_rise q_fall lv_max lo_vddl lo_vddh lo_y hi_vddl hi_vddh hi_y}
    set heading {condition tpLH_ps tpHL_ps mismatch_ps mismatch_% Alo_IVDDL_nA Alo_IVDDH_nA
        Ahi_IVDDL_nA Ahi_IVDDH_nA switched lv_max_V Qfall_fC Qrise_over_fC}
    set held {lh1 lh2}
    if {$history} {
        lappend keys lh_2us
        lappend held lh_2us
        lappend heading tpLH_DC_ps tpLH_2us_ps history_ps
    }
    foreach net $inner {
        lappend keys ${net}_max ${net}_min
        lappend heading ${net}_max_V ${net}_min_V
    }
    puts $out [join [lmap word $heading {format %-14s $word}] ""]

    dict for {name values} $conditions {
        set folder [dict get $folders $name]
        if {$folder in $failed} {
            puts stderr "$name: ngspice failed, see $folder/ngspice.log"
            set status 1
        }
        set figures [figures $folder]
        set missing [lmap key $keys {expr {[dict exists $figures $key] ? [continue] : $key}}]
        if {[llength $missing]} {
            puts stderr "$name: missing [join $missing {, }], see $folder/ngspice.log"
            set status 1
        }

        set vout [dict get $values $out_rail]
        set switched yes
        foreach key [list hl1 hl2 {*}$held] {
            if {![dict exists $figures $key] || [dict get $figures $key] > 10e-9} {
                set switched no
            }
        }
        if {![dict exists $figures lo_y] || [dict get $figures lo_y] > 0.1 * $vout} {
            set switched no
        }
        if {![dict exists $figures hi_y] || [dict get $figures hi_y] < 0.9 * $vout} {
            set switched no
        }

        set row [list $name [figure $figures lh2 %.0f 1e12] [figure $figures hl2 %.0f 1e12]]
        if {[dict exists $figures lh2] && [dict exists $figures hl2]} {
            set rise [dict get $figures lh2]
            set fall [dict get $figures hl2]
            lappend row [format %.0f [expr {($rise - $fall) * 1e12}]] \
                [format %.1f [expr {abs($rise - $fall) / (($rise + $fall) / 2) * 100}]]
        } else {
            lappend row missing missing
        }
        foreach key {lo_vddl lo_vddh hi_vddl hi_vddh} {
            lappend row [figure $figures $key %.3f 1e9]
        }
        lappend row $switched [figure $figures lv_max %.3f]

        # charge from the output supply: all of it on the falling edge, and beyond the
        # load's C times V on the rising edge
        lappend row [figure $figures q_fall %.1f -1e15]
        if {[dict exists $figures q_rise]} {
            lappend row [format %.1f [expr {(-[dict get $figures q_rise] - $load * $vout) * 1e15}]]
        } else {
            lappend row missing
        }

        # spread of tpLH over the three times A was held low: from the DC state, 20 ns, 2 us
        if {$history} {
            lappend row [figure $figures lh1 %.0f 1e12] [figure $figures lh_2us %.0f 1e12]
            if {[llength [lmap key $held {expr {[dict exists $figures $key] ? $key : [continue]}}]] == 3} {
                set delays [lmap key $held {dict get $figures $key}]
                lappend row [format %.0f [expr {([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) * 1e12}]]
            } else {
                lappend row missing
            }
        }
        foreach net $inner {
            lappend row [figure $figures ${net}_max %.3f] [figure $figures ${net}_min %.3f]
        }
        puts $out [join [lmap word $row {format %-14s $word}] ""]
    }
    return $status
}

# the "frl KEY NUMBER" lines of a run's log; a line whose number is garbled is left out
proc frlevel::size::figures {folder} {
    set figures [dict create]
    set log [file join $folder ngspice.log]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp {^frl (\S+) (\S+)$} $line -> key number] && [finite $number]} {
            dict set figures $key $number
        }
    }
    return $figures
}

proc frlevel::size::figure {figures key format {scale 1}} {
    if {![dict exists $figures $key]} {
        return missing
    }
    set number [expr {[dict get $figures $key] * $scale}]
    return [format $format [expr {$number == 0 ? 0.0 : $number}]]
}
