# frlevel select CELL: the set of a sweep table that the study adopts, and with -adopt its
# CDL and recipe in cells/CELL once signoff's drc passes on its layout

namespace eval frlevel::select {
    namespace path ::frlevel

    variable mismatch_target 5.0
    variable mismatch_margin 2.0

    # jitters closer than the step-halving bound are tied; the bound of tests/test_step.py
    variable tie_ps 0.5

    # ripple runs, as the sweep's columns name them, and the corners of the jitter figure
    variable ripples {jitter jitter_n6 jitter_n24}
    variable corners {tt ss}

    # the sweep's benches of each corner and temperature that a spec row can name
    variable benches {tt {tt {}} ss {ss 125 ssm20 -20}}

    # figures no worse than the kit's level-up, at tt and ss, binding for the chosen topology:
    # the study's jitter figure, and the bench's own (its ripple frequency and the history
    # of the same bench), which the goals of the signoff configuration judge
    variable versus_kit {mismatch_pct jitter bench_jitter energy_fj}
}

# the rows of a sweep table; a row that the sweep marked ok must give every column that
# the rule reads as a number
proc frlevel::select::table {file} {
    package require csv
    if {![file readable $file]} {
        fail $file "cannot be read"
    }
    set lines {}
    set number 0
    foreach line [split [read_file $file] \n] {
        incr number
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend lines [list $number $line]
        }
    }
    if {![llength $lines]} {
        fail $file "has no header"
    }
    set header [csv::split [lindex $lines 0 1]]
    foreach column {set variant status committed} {
        if {$column ni $header} {
            fail $file "has no column $column"
        }
    }
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        set values [csv::split $line]
        if {[llength $values] != [llength $header]} {
            fail $file "line $number has [llength $values] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach column $header value $values {
            dict set row $column $value
        }
        if {[dict get $row status] ni {ok failed}} {
            fail $file "line $number: status '[dict get $row status]' is neither ok nor failed"
        }
        lappend rows $row
    }
    return [dict create file $file header $header rows $rows]
}

# a column of an ok row as a number
proc frlevel::select::value {row column} {
    if {![dict exists $row $column]} {
        return -code error -errorcode {FRLEVEL select} "set [dict get $row set]: the table has no column $column"
    }
    set value [dict get $row $column]
    if {![finite $value]} {
        return -code error -errorcode {FRLEVEL select} "set [dict get $row set]: $column is '$value', not a number"
    }
    return $value
}

# worst mismatch over the four conditions, each edge's history spread at a corner (ss
# takes the larger of its two temperatures), the worse edge's jitter at each corner and
# ripple run, and the jitter figure of each corner with the ripple run that gives it
proc frlevel::select::derived {row} {
    variable ripples
    variable corners
    set worst [value $row tt_mismatch_vddl_low_pct]
    foreach bench {tt ss ssm20} {
        set worst [expr {max($worst, [value $row ${bench}_mismatch_history_pct])}]
    }
    set figures [dict create worst_mismatch_pct $worst energy_fj [value $row tt_energy_fj]]
    set jitter 0.0
    foreach corner $corners {
        set benches [expr {$corner eq "ss" ? {ss ssm20} : {tt}}]
        foreach edge {lh hl} {
            set history($edge) [tcl::mathfunc::max {*}[lmap bench $benches {value $row ${bench}_history_${edge}_ps}]]
        }
        set worst_here 0.0
        dict set figures jitter_${corner}_ripple [lindex $ripples 0]
        foreach ripple $ripples {
            set rise [expr {[value $row ${corner}_${ripple}_rise_ps] + $history(lh)}]
            set fall [expr {[value $row ${corner}_${ripple}_fall_ps] + $history(hl)}]
            dict set figures jitter_${corner}_${ripple}_ps [expr {max($rise, $fall)}]
            if {max($rise, $fall) > $worst_here} {
                set worst_here [expr {max($rise, $fall)}]
                dict set figures jitter_${corner}_ripple $ripple
            }
        }
        dict set figures jitter_${corner}_ps $worst_here
        set jitter [expr {max($jitter, $worst_here)}]
        dict set figures bench_jitter_${corner}_ps [expr {max(
            [value $row ${corner}_jitter_rise_ps] + [value $row ${corner}_history_lh_ps],
            [value $row ${corner}_jitter_fall_ps] + [value $row ${corner}_history_hl_ps])}]
    }
    dict set figures jitter_ps $jitter
    return $figures
}

# the binding spec rows of the configuration that judge the cell, each at the sweep's
# benches; a mismatch row is left to the mismatch step of the rule
proc frlevel::select::gates {config cell} {
    variable benches
    set settings [corners::read_toml $config]
    set gates {}
    set left {}
    set all_corners [lmap corner [dict get [corners::read_toml [path signoff frlevel.limits.toml]] corner] {
        dict get $corner name
    }]
    foreach row [expr {[dict exists $settings spec] ? [dict get $settings spec] : {}}] {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        if {![regexp {^([$]top|\w+)\.(\w+)$} [dict get $row figure] -> owner figure]} {
            continue
        }
        if {$owner ne $cell && $owner ne {$top}} {
            continue
        }
        if {[string match mismatch* $figure]} {
            continue
        }
        set corners [expr {[dict exists $row corners] ? [dict get $row corners] : $all_corners}]
        set temps [expr {[dict exists $row at temp] ? [dict get $row at temp] : {}}]
        foreach corner $corners {
            if {![dict exists $benches $corner]} {
                lappend left "[dict get $row name] at $corner"
                continue
            }
            set here [dict get $benches $corner]
            if {![llength $temps]} {
                set temps_here [list [lindex $here 1]]
            } else {
                set temps_here $temps
            }
            foreach temp $temps_here {
                set bench ""
                foreach {name value} $here {
                    if {$value eq $temp || ($value eq "" && $temp eq "")} {
                        set bench $name
                    }
                }
                if {$bench eq ""} {
                    lappend left "[dict get $row name] at $corner $temp C"
                    continue
                }
                set gate [dict create name [dict get $row name] column ${bench}_$figure \
                    top [expr {$owner eq {$top}}]]
                foreach bound {min max} {
                    if {[dict exists $row $bound]} {
                        dict set gate $bound [dict get $row $bound]
                    }
                }
                lappend gates $gate
            }
        }
    }
    return [dict create gates $gates left $left]
}

# the gates a set misses: first those binding for every converter, then those binding for
# the chosen topology (its own rows and the kit's level-up)
proc frlevel::select::misses {row gates kit} {
    variable versus_kit
    variable corners
    set own {}
    set chosen {}
    foreach gate $gates {
        set value [value $row [dict get $gate column]]
        set miss ""
        if {[dict exists $gate max] && $value > [dict get $gate max]} {
            set miss "[dict get $gate name]: [dict get $gate column] $value > [dict get $gate max]"
        }
        if {[dict exists $gate min] && $value < [dict get $gate min]} {
            set miss "[dict get $gate name]: [dict get $gate column] $value < [dict get $gate min]"
        }
        if {$miss ne ""} {
            if {[dict get $gate top]} {
                lappend chosen $miss
            } else {
                lappend own $miss
            }
        }
    }
    set ours [derived $row]
    set theirs [derived $kit]
    foreach corner $corners {
        foreach figure $versus_kit {
            if {$figure in {jitter bench_jitter}} {
                set mine [dict get $ours ${figure}_${corner}_ps]
                set kits [dict get $theirs ${figure}_${corner}_ps]
                set label ${figure}_${corner}_ps
            } else {
                set mine [value $row ${corner}_$figure]
                set kits [value $kit ${corner}_$figure]
                set label ${corner}_$figure
            }
            if {$mine > $kits} {
                lappend chosen "versus kit: $label [format %.3f $mine] > [format %.3f $kits]"
            }
        }
    }
    return [dict create own $own chosen $chosen]
}

# the order in which sets are adopted: within the gate and the mismatch step, the least
# jitter, ties inside the bound going to the lower energy, then the next in the same way
proc frlevel::select::rank {table gates} {
    variable mismatch_target
    variable mismatch_margin
    variable tie_ps
    set rows [dict get $table rows]
    set kit [lmap row $rows {expr {[dict get $row set] eq "kit" ? $row : [continue]}}]
    if {[llength $kit] != 1} {
        fail [dict get $table file] "has [llength $kit] rows of the kit's level-up, not one"
    }
    set kit [lindex $kit 0]
    if {[dict get $kit status] ne "ok"} {
        fail [dict get $table file] "the kit's level-up failed, so no set can be judged against it"
    }

    set sets {}
    set failed {}
    foreach row $rows {
        if {[dict get $row set] eq "kit"} {
            continue
        }
        if {[dict get $row status] ne "ok"} {
            lappend failed [dict get $row set]
            continue
        }
        set entry [dict merge [derived $row] [misses $row $gates $kit]]
        dict set entry set [dict get $row set]
        lappend sets $entry
    }
    if {![llength $sets]} {
        fail [dict get $table file] "has no set that ran"
    }

    # every binding row, or failing that the rows binding for every converter
    set gated [lmap entry $sets {expr {![llength [dict get $entry own]] && ![llength [dict get $entry chosen]] ? $entry : [continue]}}]
    set tier all
    if {![llength $gated]} {
        set tier own
        set gated [lmap entry $sets {expr {![llength [dict get $entry own]] ? $entry : [continue]}}]
    }
    if {![llength $gated]} {
        return [dict create tier none order {} sets $sets failed $failed met 0 limit ""]
    }

    # mismatch step
    set least [tcl::mathfunc::min {*}[lmap entry $gated {dict get $entry worst_mismatch_pct}]]
    set met [expr {$least <= $mismatch_target}]
    set limit [expr {$met ? $mismatch_target : $least + $mismatch_margin}]
    set pool [lmap entry $gated {expr {[dict get $entry worst_mismatch_pct] <= $limit ? $entry : [continue]}}]

    set order [lmap index [order [lmap entry $pool {list [dict get $entry jitter_ps] [dict get $entry energy_fj]}]] {
        dict get [lindex $pool $index] set
    }]
    return [dict create tier $tier order $order sets $sets failed $failed met $met limit $limit]
}

# the rule's order of a list of {jitter energy} pairs, as their indices: the least jitter,
# jitters within the bound of the least going to the lower energy, then the next alike;
# equal energies keep the list's order
proc frlevel::select::order {pairs} {
    variable tie_ps
    set left [lsearch -all $pairs *]
    set order {}
    while {[llength $left]} {
        set lowest [tcl::mathfunc::min {*}[lmap index $left {lindex $pairs $index 0}]]
        set best ""
        foreach index $left {
            lassign [lindex $pairs $index] jitter energy
            if {$jitter - $lowest > $tie_ps} {
                continue
            }
            if {$best eq "" || $energy < [lindex $pairs $best 1]} {
                set best $index
            }
        }
        lappend order $best
        set left [lsearch -all -inline -not -exact $left $best]
    }
    return $order
}

proc frlevel::select {cell args} {
    set file [path results sweep $cell.csv]
    set adopt 0
    set figures ""
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        switch -- $word {
            -table { set file [file normalize [lindex $args [incr index]]] }
            -adopt { set adopt 1 }
            -figures { set figures [file normalize [lindex $args [incr index]]] }
            default { fail $word "is no option of frlevel select" }
        }
    }
    set config [size::config $cell]
    set table [select::table $file]
    set found [select::gates $config $cell]
    set ranking [select::rank $table [dict get $found gates]]
    set report [select::report $cell $table $found $ranking $config]
    puts $report
    if {$figures ne ""} {
        select::figures $figures $table $ranking
    }
    if {[dict get $ranking tier] eq "none" || ![llength [dict get $ranking order]]} {
        return 1
    }
    if {!$adopt} {
        return 0
    }
    foreach name [dict get $ranking order] {
        set tree [path build sweep $cell $name tree]
        if {![file isdirectory $tree]} {
            fail $tree "is missing: run frlevel sweep $cell again before adopting"
        }
        set result [select::drc $tree $cell]
        puts "$name: signoff drc [expr {$result eq "" ? "passes" : "fails: $result"}]"
        if {$result eq ""} {
            select::adopt $cell $tree
            puts "$name adopted: cells/$cell/$cell.cdl and layout.tcl are the set's"
            return 0
        }
    }
    puts "no set passes signoff drc"
    return 1
}

# the rule's answer, written beside the table
proc frlevel::select::report {cell table found ranking {config ""}} {
    variable mismatch_target
    set comment [lindex [split [read_file [dict get $table file]] \n] 0]
    set lines [list "selection of $cell from [file tail [dict get $table file]] ([string trimleft $comment {# }])"]
    if {$config eq ""} {
        set config [size::config $cell]
    }
    lappend lines "gates: [llength [dict get $found gates]] of the binding spec rows of signoff/[file tail $config]\
        at the sweep's benches, and mismatch, jitter (the study's figure and the bench's own) and energy against the kit's level-up at tt and ss"
    if {[llength [dict get $found left]]} {
        lappend lines "not run in the sweep, so not judged here: [join [lsort -unique [dict get $found left]] {, }]"
    }
    set sets [dict get $ranking sets]
    lappend lines "sets: [expr {[llength $sets] + [llength [dict get $ranking failed]]}],\
        [llength [dict get $ranking failed]] failed[expr {[llength [dict get $ranking failed]] ? " ([join [dict get $ranking failed] {, }])" : ""}]"
    switch -- [dict get $ranking tier] {
        all { lappend lines "every binding row: [llength [lmap entry $sets {expr {![llength [dict get $entry own]] && ![llength [dict get $entry chosen]] ? 1 : [continue]}}]] sets meet them all" }
        own - none {
            set counts [dict create]
            foreach entry $sets {
                foreach miss [concat [dict get $entry own] [dict get $entry chosen]] {
                    regsub { [-0-9.e+]+ [<>] [-0-9.e+]+$} $miss {} key
                    dict incr counts $key
                }
            }
            set listed [lmap {key count} [lsort -stride 2 -index 1 -integer -decreasing $counts] {format "%s (%d sets)" $key $count}]
            lappend lines "miss: no set meets every binding row; missed rows: [join $listed {, }]"
            if {[dict get $ranking tier] eq "own"} {
                lappend lines "the choice is made among the sets that meet the rows binding for every converter,\
                    so $cell cannot be the chosen topology"
            }
        }
    }
    if {[dict get $ranking tier] ne "none"} {
        if {[dict get $ranking met]} {
            lappend lines "mismatch: sets at most $mismatch_target% worst mismatch"
        } else {
            lappend lines "miss: no gated set reaches $mismatch_target% worst mismatch; the choice is made among\
                the sets at most [format %.3f [dict get $ranking limit]]%, 2 points above the least"
        }
        set index 0
        foreach name [dict get $ranking order] {
            incr index
            set entry [lindex [lmap entry $sets {expr {[dict get $entry set] eq $name ? $entry : [continue]}}] 0]
            lappend lines [format "%2d. %-10s jitter %8.3f ps (tt %8.3f, ss %8.3f)  energy %8.3f fJ  worst mismatch %7.3f%%" \
                $index $name [dict get $entry jitter_ps] [dict get $entry jitter_tt_ps] [dict get $entry jitter_ss_ps] \
                [dict get $entry energy_fj] [dict get $entry worst_mismatch_pct]]
        }
        if {[llength [dict get $ranking order]]} {
            lappend lines "selected: [lindex [dict get $ranking order] 0], if signoff drc passes on it"
        }
    } else {
        lappend lines "selected: none"
    }
    set text [join $lines \n]
    write_file [file rootname [dict get $table file]].selection.txt "# written by frlevel select $cell\n$text\n"
    return $text
}

# signoff's drc on the cell of a set's tree, through a configuration of that cell alone;
# an empty answer is a pass
proc frlevel::select::drc {tree cell} {
    set config signoff/drc_$cell.toml
    write_file [file join $tree $config] [join [list \
        "include = \"signoff/frlevel.limits.toml\"" \
        {[library]} \
        "cells = \[\"$cell\"\]" \
        "layout = \"build/gds/{cell}.gds\"" \
        "schematic = \"cells/{cell}/{cell}.cdl\"" \
        "lef = \[\"build/lef/{cell}.lef\"\]" \
        "row = false" \
        "joined = \[\"VDDL\", \"VDDH\", \"VSS\", \"IOVSS\"\]" \
        "bias = {VDDL = \"vdd\", VDDH = \"vddh\", IOVSS = \"0\"}"] \n]\n
    set here [pwd]
    cd $tree
    set failed [catch {exec signoff run $config --only drc 2>@1} output]
    cd $here
    set last [lindex [split [string trim $output] \n] end]
    if {$failed || ![string match "SIGNOFF PARTIAL*" $last]} {
        return [string trim $last]
    }
    set report [file join $tree build signoff drc_$cell report.json]
    package require json
    if {[catch {json::json2dict [read_file $report]} answer]} {
        return "no report at $report"
    }
    if {![dict exists $answer checks drc status]} {
        return "the report has no drc check"
    }
    set status [dict get $answer checks drc status]
    return [expr {$status eq "pass" ? "" : "drc $status"}]
}

# the set's CDL and recipe into the project
proc frlevel::select::adopt {cell tree} {
    foreach file [list $cell.cdl layout.tcl] {
        file copy -force [file join $tree cells $cell $file] [path cells $cell $file]
    }
}

# each set's figures as the rule sees them, for the plots of the front
proc frlevel::select::figures {file table ranking} {
    package require csv
    set order [dict get $ranking order]
    set lines [list "# written by frlevel select from [file tail [dict get $table file]]" \
        [csv::join {set variant jitter_ps jitter_tt_ps jitter_ss_ps worst_mismatch_pct energy_fj gated rank}]]
    foreach entry [dict get $ranking sets] {
        set row [lindex [lmap row [dict get $table rows] {expr {[dict get $row set] eq [dict get $entry set] ? $row : [continue]}}] 0]
        set gated [expr {[dict get $ranking tier] eq "all" ? ![llength [dict get $entry own]] && ![llength [dict get $entry chosen]]
            : ![llength [dict get $entry own]]}]
        set rank [lsearch $order [dict get $entry set]]
        lappend lines [csv::join [list [dict get $entry set] [dict get $row variant] \
            {*}[lmap key {jitter_ps jitter_tt_ps jitter_ss_ps worst_mismatch_pct energy_fj} {format %.3f [dict get $entry $key]}] \
            $gated [expr {$rank < 0 ? "" : $rank + 1}]]]
    }
    foreach row [dict get $table rows] {
        if {[dict get $row set] eq "kit"} {
            set kit [derived $row]
            lappend lines [csv::join [list kit kit \
                {*}[lmap key {jitter_ps jitter_tt_ps jitter_ss_ps worst_mismatch_pct energy_fj} {format %.3f [dict get $kit $key]}] \
                "" ""]]
        }
    }
    file mkdir [file dirname $file]
    write_file $file [join $lines \n]\n
}
