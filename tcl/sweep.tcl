# frlevel sweep CELL: every width set of cells/CELL/sweep.tcl built, extracted and benched
# in a copy of the project tree of its own, with the kit's level-up in the same run;
# one row a set in results/sweep/CELL.csv

namespace eval frlevel::sweep {
    namespace path ::frlevel

    # the benches of a set: name, frlevel bench options
    variable benches {
        tt {-corner tt -ripple 0,6,24}
        ss {-corner ss -ripple 0,6,24}
        ssm20 {-corner ss -temp -20 -only history,high_start}
    }

    # the figures a row keeps from each bench
    variable common {tplh_ps tphl_ps mismatch_pct mismatch_history_pct history_lh_ps history_hl_ps
        slowest_edge_ns lv_transient_max_v lv_dc_max_v meas_numpy_excess}
    variable rippled {jitter_rise_ps jitter_fall_ps jitter_n6_rise_ps jitter_n6_fall_ps
        jitter_n24_rise_ps jitter_n24_fall_ps jitter_tplh_mean_ps jitter_tphl_mean_ps jitter_floor_ps
        energy_fj static_vddl_na static_vddh_na powerseq_vddl_off_ua powerseq_vddh_off_ua}
    variable typical {mismatch_vddl_low_pct delay_change_vddl_low_pct converter_area_um2}
    variable paired {pair_tplh_low_ps pair_tplh_high_ps pair_tphl_low_ps pair_tphl_high_ps pair_rise_ps
        pair_fall_ps pair_rise_slope_ps_per_v pair_fall_slope_ps_per_v static_rise_ps static_fall_ps}

    # what a set's tree needs of the project
    variable tree {frlevel tcl python cells template signoff corners.tcl lef lib verilog}

    variable kit_cell sg13g2_LevelUp
}

# the figures of each bench, as named in the table
proc frlevel::sweep::columns {} {
    variable benches
    variable common
    variable rippled
    variable typical
    variable paired
    set columns {}
    foreach bench [dict keys $benches] {
        set names $common
        if {$bench in {tt ss}} {
            lappend names {*}$rippled {*}$paired
        }
        if {$bench eq "tt"} {
            lappend names {*}$typical
        }
        foreach name $names {
            lappend columns ${bench}_$name
        }
    }
    return $columns
}

# variants and sets of cells/CELL/sweep.tcl: a variant is a CDL and a layout recipe, base
# being the cell's own; each grid gives every combination of its widths on one variant
proc frlevel::sweep::load {cell {file ""}} {
    if {$file eq ""} {
        set file [path cells $cell sweep.tcl]
    }
    variable current [dict create cell $cell file $file variants {} sets {} load ""]
    dict set current variants base [dict create cdl [path cells $cell $cell.cdl] \
        layout [path cells $cell layout.tcl]]
    set child [interp create -safe]
    $child alias variant frlevel::sweep::variant
    $child alias grid frlevel::sweep::grid
    $child alias load frlevel::sweep::bench_load
    set failed [catch {$child eval [read_file $file]} message]
    interp delete $child
    if {$failed} {
        fail $file $message
    }
    set sets [dict get $current sets]
    if {![llength $sets]} {
        fail $file "lists no set"
    }
    return $current
}

proc frlevel::sweep::variant {name args} {
    variable current
    if {$name eq "base" || $name eq "kit" || [dict exists $current variants $name]} {
        return -code error "variant $name is given twice or is a reserved name"
    }
    if {![regexp {^[a-z][a-z0-9]*$} $name]} {
        return -code error "variant '$name' is not a lower-case word"
    }
    if {[lsort [dict keys $args]] ne {cdl layout} || [llength $args] != 4} {
        return -code error "variant $name needs cdl FILE and layout FILE"
    }
    set folder [path cells [dict get $current cell]]
    set variant [dict create]
    foreach key {cdl layout} {
        set file [file join $folder [dict get $args $key]]
        if {![file readable $file]} {
            return -code error "variant $name: $file cannot be read"
        }
        dict set variant $key $file
    }
    dict set current variants $name $variant
}

# load FF: the load on Y of every bench of the cell's sets, in fF, instead of the bench's own
proc frlevel::sweep::bench_load {args} {
    variable current
    if {[llength $args] != 1} {
        return -code error "load takes one value, the load on Y in fF"
    }
    set value [lindex $args 0]
    if {[dict get $current load] ne ""} {
        return -code error "load is given twice"
    }
    if {![finite $value] || $value <= 0 || $value > 1000} {
        return -code error "load takes the load on Y in fF, above 0 and at most 1000, not '$value'"
    }
    dict set current load $value
}

# grid VARIANT DEVICES WIDTHS ...: DEVICES is a device or several joined by commas, which
# take the same width
proc frlevel::sweep::grid {name args} {
    variable current
    if {![dict exists $current variants $name]} {
        return -code error "grid on variant $name, which is not given before it"
    }
    if {![llength $args] || [llength $args] % 2} {
        return -code error "grid $name: devices and widths must come in pairs"
    }
    set circuit [cdl::read [dict get $current variants $name cdl] [dict get $current cell]]
    set combinations {{}}
    foreach {devices widths} $args {
        foreach device [split $devices ,] {
            if {![dict exists $circuit devices $device]} {
                return -code error "grid $name: no device $device in [dict get $current variants $name cdl]"
            }
        }
        if {![llength $widths]} {
            return -code error "grid $name: $devices has no width"
        }
        foreach width $widths {
            if {![finite $width] || $width <= 0} {
                return -code error "grid $name: $devices width '$width' is not a positive number"
            }
        }
        set next {}
        foreach combination $combinations {
            foreach width $widths {
                set entry $combination
                foreach device [split $devices ,] {
                    dict set entry $device $width
                }
                lappend next $entry
            }
        }
        set combinations $next
    }
    set number [llength [lmap entry [dict get $current sets] {
        expr {[dict get $entry variant] eq $name ? 1 : [continue]}
    }]]
    foreach combination $combinations {
        incr number
        dict lappend current sets [dict create name [format %s-%02d $name $number] \
            variant $name widths $combination]
    }
}

# the CDL of a set: the variant's, with the set's total widths
proc frlevel::sweep::sized_cdl {file widths} {
    set lines {}
    set done {}
    foreach line [split [read_file $file] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $widths $name]} {
            if {![regsub {\mw=[0-9.eE+-]+u\M} $line "w=[dict get $widths $name]u" line]} {
                fail $file "$name has no width as w=...u"
            }
            lappend done $name
        }
        lappend lines $line
    }
    foreach name [dict keys $widths] {
        if {$name ni $done} {
            fail $file "has no device line $name"
        }
    }
    return [join $lines \n]
}

# the set whose widths the committed CDL has
proc frlevel::sweep::committed {sweep} {
    set cell [dict get $sweep cell]
    set circuit [cdl::read [path cells $cell $cell.cdl] $cell]
    foreach entry [dict get $sweep sets] {
        if {[dict get $entry variant] ne "base"} {
            continue
        }
        set same 1
        dict for {device width} [dict get $entry widths] {
            if {abs([dict get $circuit devices $device w] - $width) > 1e-9} {
                set same 0
            }
        }
        if {$same} {
            return [dict get $entry name]
        }
    }
    fail [dict get $sweep file] "has no set with the committed sizes of [path cells $cell $cell.cdl]"
}

proc frlevel::sweep {cell args} {
    variable sweep::benches
    variable sweep::kit_cell
    set jobs [exec nproc]
    set names {}
    set only {}
    set chosen_benches [dict keys $benches]
    set out [path results sweep $cell.csv]
    set root [path build sweep $cell]
    set kit 1
    set keep 0
    set list ""
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        set value [lindex $args [incr index]]
        if {$index >= [llength $args]} {
            fail $word "needs a value"
        }
        switch -- $word {
            -j { set jobs [job_count $value] }
            -sets { set names [split $value ,] }
            -only { set only $value }
            -benches {
                set chosen_benches [split $value ,]
                foreach bench $chosen_benches {
                    if {![dict exists $benches $bench]} {
                        fail -benches "knows [join [dict keys $benches] {, }], not $bench"
                    }
                }
            }
            -kit { set kit [sweep::boolean -kit $value] }
            -keep { set keep [sweep::boolean -keep $value] }
            -out { set out [file normalize $value] }
            -file { set list [file normalize $value] }
            -dir { set root [file normalize $value] }
            default { fail $word "is no option of frlevel sweep" }
        }
    }

    set sweep [sweep::load $cell $list]
    set committed [sweep::committed $sweep]
    set sets [dict get $sweep sets]
    if {[llength $names]} {
        foreach name $names {
            if {$name ni [lmap entry $sets {dict get $entry name}]} {
                fail [dict get $sweep file] "has no set $name"
            }
        }
        set sets [lmap entry $sets {expr {[dict get $entry name] in $names ? $entry : [continue]}}]
    }
    if {$kit} {
        lappend sets [dict create name kit variant kit widths {}]
    }

    # rows of the table that this run does not make, kept where the set is unchanged
    set kept {}
    set earlier ""
    if {$keep} {
        if {![llength $names]} {
            fail -keep "needs -sets, the sets to run again"
        }
        lassign [sweep::earlier $out $sweep [lmap entry $sets {dict get $entry name}]] kept earlier
    }

    # a tree, a script and a folder for each set
    set started [clock milliseconds]
    set commit [sweep::run_name]
    foreach entry $sets {
        file delete -force [file join $root [dict get $entry name]]
    }
    set scripts {}
    foreach entry $sets {
        set folder [file join $root [dict get $entry name]]
        sweep::prepare $sweep $entry $folder
        set script [sweep::script $cell $entry $folder $chosen_benches $only [dict get $sweep load]]
        write_file [file join $folder run.sh] $script
        lappend scripts $folder
    }
    sweep::run $scripts $jobs

    # one row a set
    set rows {}
    foreach entry $sets folder $scripts {
        set row [sweep::row $entry $folder $chosen_benches]
        dict set row committed [expr {[dict get $entry name] eq $committed}]
        lappend rows $row
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set rows [sweep::order $sweep [concat $kept $rows]]
    set failures [llength [lmap row $rows {expr {[dict get $row status] eq "ok" ? [continue] : 1}}]]
    set note "[llength $sets] sets at $commit on $jobs workers in [format %.0f $seconds] s"
    if {[dict get $sweep load] ne ""} {
        append note "; Y loaded by [dict get $sweep load] fF"
    }
    if {[llength $kept]} {
        append note "; [llength $kept] rows kept from $earlier"
    }
    sweep::write $out $sweep $rows $note
    puts "sweep of $cell: [llength $rows] rows, $failures failed, [format %.0f $seconds] s on $jobs workers; $out"
    return [expr {$failures ? 1 : 0}]
}

proc frlevel::sweep::boolean {option value} {
    if {![string is boolean -strict $value]} {
        fail $option "takes a boolean, not '$value'"
    }
    return [string is true -strict $value]
}

# the project tree of one set, its CDL and recipe those of the set
proc frlevel::sweep::prepare {sweep entry folder} {
    variable tree
    set cell [dict get $sweep cell]
    set copy [file join $folder tree]
    file mkdir $copy
    foreach item $tree {
        if {[file exists [path $item]]} {
            file copy [path $item] [file join $copy $item]
        }
    }
    if {[dict get $entry variant] eq "kit"} {
        return
    }
    set variant [dict get $sweep variants [dict get $entry variant]]
    set cdl [sized_cdl [dict get $variant cdl] [dict get $entry widths]]
    write_file [file join $copy cells $cell $cell.cdl] [string trimright $cdl \n]\n
    file copy -force [dict get $variant layout] [file join $copy cells $cell layout.tcl]
}

# the steps of a set, each logged; the first that fails names itself in "failed"
proc frlevel::sweep::script {cell entry folder chosen only {load ""}} {
    variable benches
    variable kit_cell
    set lines [list "#!/bin/sh" "# written by frlevel sweep" "cd [list [file join $folder tree]] || exit 1" \
        "export PDK=ihp-sg13g2" \
        {step() { name=$1; shift; if ! "$@" > "../$name.log" 2>&1; then echo "$name" > ../failed; exit 1; fi; }}]
    if {[dict get $entry variant] eq "kit"} {
        set target $kit_cell
        set netlist build/kit/$kit_cell.spice
        lappend lines "step kit ./frlevel kit $kit_cell"
    } else {
        set target $cell
        set netlist build/extracted/$cell.spice
        set config [file join signoff [file tail [size::config $cell]]]
        lappend lines "step build ./frlevel build $cell" \
            "step extract signoff extract $config $cell"
    }
    lappend lines "step checksum sha256sum $netlist"
    foreach bench $chosen {
        set options [dict get $benches $bench]
        if {$only ne ""} {
            set position [lsearch $options -only]
            if {$position >= 0} {
                set options [lreplace $options $position [expr {$position + 1}]]
            }
            lappend options -only $only
        }
        if {$load ne "" && [dict get $entry variant] ne "kit"} {
            lappend options -load $load
        }
        lappend lines "step $bench ./frlevel bench $target $options -netlist $netlist -dir ../bench/$bench"
    }
    lappend lines "step checksum_after sha256sum $netlist" "echo done > ../done"
    return [join $lines \n]\n
}

# the scripts, up to jobs at once
proc frlevel::sweep::run {folders jobs} {
    variable running 0
    set queue $folders
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list sh [file join $folder run.sh] 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list frlevel::sweep::finished $channel]
            incr running
        }
        vwait frlevel::sweep::running
    }
}

proc frlevel::sweep::finished {channel} {
    variable running
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
}

# a set's row: its widths, the checksum of the netlist benched and the figures of each
# bench; a set that failed keeps the step and the last line of its log
proc frlevel::sweep::row {entry folder chosen} {
    set row [dict create set [dict get $entry name] variant [dict get $entry variant] \
        status ok message "" checksum "" widths [dict get $entry widths] figures {}]
    set failed [file join $folder failed]
    if {[file exists $failed] || ![file exists [file join $folder done]]} {
        set step [expr {[file exists $failed] ? [string trim [read_file $failed]] : "script"}]
        set log [file join $folder $step.log]
        set last ""
        if {[file exists $log]} {
            set lines [lmap line [split [read_file $log] \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
            set last [lindex $lines end]
        }
        dict set row status failed
        dict set row message "$step failed: [string range [string trim $last] 0 300]"
        return $row
    }
    set before [lindex [read_file [file join $folder checksum.log]] 0]
    set after [lindex [read_file [file join $folder checksum_after.log]] 0]
    if {$before ne $after || ![regexp {^[0-9a-f]{64}$} $before]} {
        dict set row status failed
        dict set row message "the netlist changed while it was benched ($before, $after)"
        return $row
    }
    dict set row checksum $before
    set figures [dict create]
    foreach bench $chosen {
        foreach line [split [read_file [file join $folder $bench.log]] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [finite $value]} {
                dict set figures ${bench}_$name $value
            }
        }
    }
    dict set row figures $figures
    return $row
}

# the table: a comment line naming the run, then a header and one line a set
proc frlevel::sweep::write {file sweep rows note} {
    package require csv
    set widths {}
    foreach row $rows {
        foreach device [dict keys [dict get $row widths]] {
            if {"w_$device" ni $widths} {
                lappend widths w_$device
            }
        }
    }
    set columns [columns]
    set header [list set variant status committed checksum {*}$widths {*}$columns message]
    foreach row $rows {
        if {[dict exists $row header] && [dict get $row header] ne $header} {
            fail $file "the kept rows have other columns than this run writes"
        }
    }
    set lines [list "# written by frlevel sweep [dict get $sweep cell] from [file tail [dict get $sweep file]]: $note; not edited by hand" \
        [csv::join $header]]
    foreach row $rows {
        if {[dict exists $row line]} {
            lappend lines [dict get $row line]
            continue
        }
        set values [list [dict get $row set] [dict get $row variant] [dict get $row status] \
            [dict get $row committed] [dict get $row checksum]]
        foreach column $widths {
            set device [string range $column 2 end]
            lappend values [expr {[dict exists $row widths $device] ? [dict get $row widths $device] : ""}]
        }
        foreach column $columns {
            lappend values [expr {[dict exists $row figures $column] ? [dict get $row figures $column] : ""}]
        }
        lappend values [dict get $row message]
        lappend lines [csv::join $values]
    }
    file mkdir [file dirname $file]
    write_file $file [join $lines \n]\n
}

# the commit of the parts of the tree that a set copies, with a mark where they differ
# from it
proc frlevel::sweep::run_name {} {
    variable tree
    set here [pwd]
    cd [path]
    set failed [catch {
        set commit [exec git rev-parse --short HEAD]
        set changes [exec git status --porcelain --untracked-files=no -- {*}$tree]
    }]
    cd $here
    if {$failed} {
        return "an unknown commit"
    }
    return [expr {$changes eq "" ? "commit $commit" : "commit $commit with changes"}]
}

# the rows of an earlier table for the sets this run does not make, each as it was
# written; a set whose variant or widths differ from the sweep file's is not kept
proc frlevel::sweep::earlier {file sweep names} {
    package require csv
    if {![file readable $file]} {
        fail $file "cannot be read, so no row can be kept"
    }
    set text [read_file $file]
    set lines [split $text \n]
    set comment [lindex $lines 0]
    if {![regexp {^# written by frlevel sweep \S+ from \S+: (.*); not edited by hand$} $comment -> earlier]} {
        fail $file "does not begin with the sweep's comment line"
    }
    set earlier_load [expr {[regexp {; Y loaded by (\S+) fF} $earlier -> value] ? $value : ""}]
    if {$earlier_load ne [dict get $sweep load]} {
        fail $file "was benched with [expr {$earlier_load eq "" ? "the bench's own load" : "$earlier_load fF"}] on Y,\
            and this sweep with [expr {[dict get $sweep load] eq "" ? "the bench's own" : "[dict get $sweep load] fF"}],\
            so no row can be kept"
    }
    set header [csv::split [lindex $lines 1]]
    if {$header ne [list set variant status committed checksum {*}[lsearch -all -inline $header w_*] {*}[columns] message]} {
        fail $file "has other columns than this sweep writes"
    }
    set defined [dict create]
    foreach entry [dict get $sweep sets] {
        dict set defined [dict get $entry name] $entry
    }
    dict set defined kit [dict create name kit variant kit widths {}]
    set kept {}
    foreach line [lrange $lines 2 end] {
        if {$line eq ""} {
            continue
        }
        set row [dict create]
        foreach column $header value [csv::split $line] {
            dict set row $column $value
        }
        set name [dict get $row set]
        if {$name in $names || ![dict exists $defined $name]} {
            continue
        }
        set entry [dict get $defined $name]
        set same [expr {[dict get $row variant] eq [dict get $entry variant]}]
        foreach column [lsearch -all -inline $header w_*] {
            set device [string range $column 2 end]
            set want [expr {[dict exists $entry widths $device] ? [dict get $entry widths $device] : ""}]
            if {$want ne "" && ($want ne [dict get $row $column])} {
                set same 0
            }
        }
        if {$same} {
            lappend kept [dict create set $name status [dict get $row status] line $line \
                widths [dict get $entry widths] header $header]
        }
    }
    return [list $kept $earlier]
}

# rows in the order of the sweep file, the kit's last
proc frlevel::sweep::order {sweep rows} {
    set order [concat [lmap entry [dict get $sweep sets] {dict get $entry name}] kit]
    return [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [dict get $a set]] - [lsearch $order [dict get $b set]]}
    }} $order] $rows]
}
