namespace eval frlevel::compare {
    namespace path ::frlevel

    variable values_files {build/sim/cells/spec/values.csv build/sim/kit/spec/values.csv}
    variable config_files {signoff/cells.toml signoff/kit.toml}
    variable out_file results/comparison.md
    variable sweeps_dir results/sweep
    variable report_file build/signoff/cells/report.json

    # the array whose drawn checks the report names
    variable strip frl_strip

    # a sweep's selected set is taken for the committed cell only if its delays at tt are
    # this close to the bench's
    variable delay_agree_ps 0.5

    # kit search
    variable libraries {sg13g2_stdcell sg13g2_io}
    variable name_pattern {level|lvl|shift|translat}
    variable views {cdl cdl gds gds lef lef lib lib verilog v doc celllist}

    # figures that a missing value has named while the document is written
    variable missing {}
}

proc frlevel::compare {args} {
    set options [values::options compare $args [dict create \
        values [lmap file $compare::values_files {path $file}] \
        configs [lmap file $compare::config_files {path $file}] \
        out [path $compare::out_file] sweeps [path $compare::sweeps_dir] \
        report [path $compare::report_file]]]
    set sweeps [dict get $options sweeps]
    set values [dict get $options values]
    set configs [dict get $options configs]
    set out [dict get $options out]

    set setup [compare::setup $configs]
    set figures [compare::figures $configs $values]
    set kit [kit_dir ihp-sg13g2]
    set search [compare::search $kit]
    set search [compare::views $search]
    set run [compare::run $values $configs]

    set libraries [dict create]
    foreach corner {tt ss} {
        dict set libraries $corner [path lib [dict get $setup corners corners $corner library].lib]
    }
    set strip [compare::strip_text [dict get $options report] $setup]
    set document [compare::document $setup $figures $search $run $sweeps $libraries $strip]
    set missing [dict get $document missing]
    if {[llength $missing]} {
        puts [dict get $document text]
        fail $out "not written: the comparison needs [join $missing {, }]"
    }
    write_file $out [dict get $document text]
    puts "[values::shown $out]: [llength [dict get $setup cells]] cells, [dict get $document misses] values over a bound,\
        recommended [dict get $document recommended]"
    return 0
}

# the values files, the configurations and the commit that the document comes from
proc frlevel::compare::run {values configs} {
    return [dict merge [values::commit] [dict create values [lmap file $values {values::shown $file}] \
        configs [lmap file $configs {values::shown $file}]]]
}

# the chosen up-converter and the file that sets it, the cells of the table and their
# direction, the kit's converters, and every [[spec]] row, once however many
# configurations repeat it
proc frlevel::compare::setup {configs} {
    values::rows $configs
    set top ""
    set library {}
    set benched {}
    set down {}
    set specs [dict create]
    foreach config $configs {
        set settings [corners::read_toml $config]
        if {[dict exists $settings vars top]} {
            if {$top ne "" && $top ne [dict get $settings vars top]} {
                fail $config "names top [dict get $settings vars top], another configuration $top"
            }
            if {$top eq ""} {
                set top_config [top_file $config]
            }
            set top [dict get $settings vars top]
        }
        if {[dict exists $settings library cells]} {
            foreach cell [dict get $settings library cells] {
                if {$cell ni $library} {
                    lappend library $cell
                }
            }
        }

        # a cell whose configuration drives an input at VDDH converts down
        foreach entry [expr {[dict exists $settings cell] ? [dict get $settings cell] : {}}] {
            set name [dict get $entry name]
            if {[dict exists $entry bench] && $name ni $benched} {
                lappend benched $name
            }
            if {[dict exists $entry levels]} {
                dict for {port level} [dict get $entry levels] {
                    if {"vddh" in $level && $name ni $down} {
                        lappend down $name
                    }
                }
            }
        }

        foreach row [expr {[dict exists $settings spec] ? [dict get $settings spec] : {}}] {
            if {[dict exists $specs [dict get $row name]]} {
                continue
            }
            if {![regexp {^([$]top|\w+)\.(\w+)$} [dict get $row figure] -> owner figure]} {
                fail $config "row [dict get $row name]: figure [dict get $row figure] is not CELL.NAME"
            }
            set spec [dict create name [dict get $row name] cell $owner figure $figure \
                top [expr {$owner eq {$top}}] config $config \
                stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}] \
                unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] \
                corners [expr {[dict exists $row corners] ? [dict get $row corners] : ""}] \
                temps [expr {[dict exists $row at temp] ? [dict get $row at temp] : ""}]]
            foreach bound {max min} {
                if {[dict exists $row $bound]} {
                    dict set spec bound $bound
                    dict set spec limit [dict get $row $bound]
                }
            }
            dict set specs [dict get $spec name] $spec
        }
    }
    if {$top eq ""} {
        fail [join $configs ,] "no \[vars\] top names the chosen up-converter"
    }
    set specs [lmap spec [dict values $specs] {
        expr {[dict get $spec top] ? [dict replace $spec cell $top] : $spec}
    }]

    # the project's cells with figures, then the kit's converters benched beside them
    set owners [lsort -unique [lmap spec $specs {dict get $spec cell}]]
    set cells [lmap cell $library {expr {$cell in $owners ? $cell : [continue]}}]
    set kit [lmap cell $benched {expr {$cell in $owners && $cell ni $library ? $cell : [continue]}}]
    lappend cells {*}$kit
    if {$top ni $cells || $top in $down} {
        fail [join $configs ,] "top $top is no up-converter with figures"
    }
    # an up-converter with an isolation enable takes another converter's width set, and a
    # stronger drive of the chosen topology (named after it, _x and its strength) is built
    # after the ranking, so both are compared with the kit's level-up but not ranked
    set kinds [dict create]
    foreach cell $cells {
        set kind [expr {$cell in $down ? "down" : "up"}]
        set file [path cells $cell liberty.tcl]
        if {$kind eq "up" && [file exists $file] && [dict get [liberty::read_settings $file] enable] ne ""} {
            set kind isolation
        }
        if {$kind eq "up" && [regexp "^${top}_x\[0-9\]+\$" $cell]} {
            set kind drive
        }
        dict set kinds $cell $kind
    }
    return [dict create top $top top_config $top_config cells $cells kit $kit kinds $kinds specs $specs \
        loaded [values::loaded $configs] corners [corners::read]]
}

# the file whose own [vars] sets top, as the page names it: the configuration itself or a
# file that it includes, however deep
proc frlevel::compare::top_file {config} {
    set found [corners::origin $config top]
    if {$found eq ""} {
        fail $config "has a top, but neither it nor a file that it includes sets one"
    }
    return [values::shown $found]
}

# the figures of the values files; a condition at its corner's own temperature is the
# corner (signoff writes "ss temp=125" for a row that lists temperatures, "ss" otherwise)
proc frlevel::compare::figures {configs files} {
    set corners [dict get [corners::read] corners]
    set figures [dict create]
    dict for {cell by_figure} [values::read $configs $files] {
        dict for {figure by_where} $by_figure {
            dict for {where entry} $by_where {
                set where [place $corners $where]
                if {[dict exists $figures $cell $figure $where]} {
                    set other [dict get $figures $cell $figure $where value]
                    if {![values::same $other [dict get $entry value]]} {
                        fail [dict get $entry file] "$cell.$figure at $where is [dict get $entry value] in row\
                            [dict get $entry row] and $other in another row"
                    }
                    continue
                }
                dict set figures $cell $figure $where $entry
            }
        }
    }
    return $figures
}

proc frlevel::compare::place {corners where} {
    if {[regexp {^(\w+) temp=(\S+)$} $where -> corner temp] && [dict exists $corners $corner]
            && [string is double -strict $temp] && $temp == [dict get $corners $corner temp]} {
        return $corner
    }
    return $where
}

# the conditions that a row judges: its corners, or every corner, at its temperatures
proc frlevel::compare::wheres {setup spec} {
    set corners [dict get $setup corners corners]
    set names [dict get $spec corners]
    if {$names eq ""} {
        set names [dict keys $corners]
    }
    set wheres {}
    foreach corner $names {
        if {[dict get $spec temps] eq ""} {
            lappend wheres $corner
            continue
        }
        foreach temp [dict get $spec temps] {
            lappend wheres [place $corners "$corner temp=$temp"]
        }
    }
    return $wheres
}

proc frlevel::compare::label {where} {
    if {[regexp {^(\w+) temp=(\S+)$} $where -> corner temp]} {
        return "$corner at $temp C"
    }
    return $where
}

# one value, or "" after noting it as missing
proc frlevel::compare::value {figures cell figure where} {
    variable missing
    set value [values::get $figures $cell $figure $where]
    if {$value eq ""} {
        lappend missing "$cell.$figure at [label $where]"
    }
    return $value
}

# four significant digits, whole numbers from 10000 up
proc frlevel::compare::number {value} {
    if {$value eq ""} {
        return missing
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc frlevel::compare::bound_text {spec} {
    set unit [expr {[dict get $spec unit] eq "" ? "" : " [dict get $spec unit]"}]
    set word [expr {[dict get $spec bound] eq "max" ? "at most" : "at least"}]
    return "$word [dict get $spec limit]$unit"
}

proc frlevel::compare::over {spec value} {
    if {[dict get $spec bound] eq "max"} {
        return [expr {$value > [dict get $spec limit]}]
    }
    return [expr {$value < [dict get $spec limit]}]
}

proc frlevel::compare::netlist_text {setup figures cell} {
    set names [lmap netlist [values::netlists $figures $cell] {
        switch -- $netlist {
            layout { string cat "extracted layout" }
            schematic { expr {$cell in [dict get $setup kit] ? "kit schematic" : "schematic"} }
            default { string cat $netlist }
        }
    }]
    return [expr {[llength $names] ? [join $names " and "] : "missing"}]
}

proc frlevel::compare::join_words {words {last and}} {
    if {[llength $words] < 3} {
        return [join $words " $last "]
    }
    return "[join [lrange $words 0 end-1] {, }] $last [lindex $words end]"
}

# the whole document as text, the figures it lacked, the count of values over a bound
# and the recommended up-converter
proc frlevel::compare::document {setup figures search run sweeps {libraries {}} {strip ""}} {
    variable missing
    set missing {}
    set targets [targets $setup $figures]
    set versus [versus $setup $figures]
    set recommendation [recommend $setup $figures $sweeps]
    set sections [list \
        "# Converter comparison" \
        [introduction $setup $figures $run] \
        "## Figures" \
        [table $setup $figures] \
        "## Targets" \
        [dict get $targets text] \
        "### Against the kit" \
        [dict get $versus text] \
        "## Recommendation" \
        [dict get $recommendation text] \
        "## Stronger output" \
        [drives $setup $figures $libraries] \
        "## Strip" \
        [expr {$strip eq "" ? "No signoff report was read for the strip." : $strip}] \
        "## Published figures" \
        [paper $setup $figures] \
        "## Level shifters in the kit" \
        [kit_text $search]]
    return [dict create text [join $sections \n\n]\n missing [lsort -unique $missing] \
        misses [dict get $targets count] recommended [dict get $recommendation cell]]
}

# the stronger drives of the chosen topology against it: each at the bench's load and at
# every other load that a bench of the configurations gives it, and the load from which
# each of its edges is faster in the libraries
proc frlevel::compare::drives {setup figures libraries} {
    set top [dict get $setup top]
    set load [format %g [expr {$::frlevel::bench::load * 1e15}]]
    set lines {}
    foreach cell [dict get $setup cells] {
        if {[dict get $setup kinds $cell] ne "drive"} {
            continue
        }
        set heavy [dict filter [dict get $setup loaded] script {name entry} {expr {[dict get $entry cell] eq $cell}}]
        set header "| figure | condition | $top at $load fF | $cell at $load fF |"
        set rule "|---|---|---|---|"
        dict for {name entry} $heavy {
            append header " $cell at [dict get $entry load] fF | over $top at $load fF |"
            append rule "---|---|"
        }
        lappend lines "$cell is $top with a stronger output. Its delays at every load that a bench gives it\
            are set against those of $top at $load fF, which its target bounds to within 15% at tt and ss." "" \
            $header $rule
        foreach {figure label} {tplh_ps {tpLH (ps)} tphl_ps {tpHL (ps)} mismatch_pct {mismatch (%)}
                jitter_total_ps {jitter (ps)} energy_fj {energy (fJ)}} {
            foreach condition {tt ss} {
                set reference [value $figures $top $figure $condition]
                set row [list $label $condition [number $reference] [number [value $figures $cell $figure $condition]]]
                dict for {name entry} $heavy {
                    set ours [value $figures $name $figure $condition]
                    set ratio ""
                    if {$figure in {tplh_ps tphl_ps energy_fj} && $ours ne "" && $reference ne "" && $reference != 0} {
                        set ratio [format %.3f [expr {double($ours) / $reference}]]
                    }
                    lappend row [number $ours] $ratio
                }
                lappend lines "| [join $row { | }] |"
            }
        }
        set row [list "area (um2)" tt [number [value $figures $top converter_area_um2 tt]] \
            [number [value $figures $cell converter_area_um2 tt]] {*}[lrepeat [expr {2 * [dict size $heavy]}] ""]]
        lappend lines "| [join $row { | }] |" ""
        dict for {corner file} $libraries {
            lappend lines [crossing_text $file $top $cell $corner] ""
        }
    }
    if {![llength $lines]} {
        return "No configuration lists a stronger drive of $top."
    }
    return [string trimright [join $lines \n] \n]
}

# the load from which the stronger drive is faster on each edge of the arc A to Y at the
# datasheet's input slew; between the load points of both tables each delay is linear in
# the load, so the difference crosses zero once at most in each segment
proc frlevel::compare::crossing {file top cell} {
    set slew [lindex $::frlevel::char::point 0]
    set parsed [verilog::read_liberty $file]
    set tables [dict create]
    foreach name [list $top $cell] {
        set body [lindex [verilog::cell_group $file $parsed $name] 3]
        set pin [verilog::group $file $body pin Y "cell $name"]
        set timing [lmap group [verilog::groups [lindex $pin 3] timing] {
            expr {[verilog::attribute [lindex $group 3] related_pin] eq "A" ? $group : [continue]}
        }]
        if {[llength $timing] != 1} {
            fail $file "pin Y of $name has [llength $timing] timing groups from A"
        }
        foreach kind {cell_rise cell_fall} {
            dict set tables $name $kind [verilog::table $file $parsed [lindex $timing 0] $kind "the arc A to Y of $name"]
        }
    }
    set result [dict create]
    foreach kind {cell_rise cell_fall} {
        set first [dict get $tables $top $kind]
        set second [dict get $tables $cell $kind]
        set low [expr {max([lindex [dict get $first index_2] 0], [lindex [dict get $second index_2] 0])}]
        set high [expr {min([lindex [dict get $first index_2] end], [lindex [dict get $second index_2] end])}]
        set points [lsort -real -unique [lmap load [concat [dict get $first index_2] [dict get $second index_2]] {
            expr {$load >= $low - 1e-12 && $load <= $high + 1e-12 ? $load : [continue]}
        }]]
        set differences [lmap load $points {
            expr {[verilog::interpolate $file "$kind of $cell" $second $slew $load]
                - [verilog::interpolate $file "$kind of $top" $first $slew $load]}
        }]

        # the last load from which the difference stays below zero
        set from ""
        if {[lindex $differences end] < 0} {
            set from [lindex $points 0]
            for {set index [expr {[llength $points] - 1}]} {$index > 0} {incr index -1} {
                set before [lindex $differences $index-1]
                if {$before >= 0} {
                    set after [lindex $differences $index]
                    set left [lindex $points $index-1]
                    set right [lindex $points $index]
                    set from [expr {$left + ($right - $left) * $before / ($before - $after)}]
                    break
                }
            }
        }
        dict set result $kind [dict create from $from low $low high $high]
    }
    return $result
}

proc frlevel::compare::crossing_text {file top cell corner} {
    set slew [format %g [expr {[lindex $::frlevel::char::point 0] * 1000}]]
    set parts {}
    dict for {kind entry} [crossing $file $top $cell] {
        set edge [expr {$kind eq "cell_rise" ? "Y rising" : "Y falling"}]
        set from [dict get $entry from]
        set low [format %g [expr {[dict get $entry low] * 1000}]]
        set high [format %g [expr {[dict get $entry high] * 1000}]]
        if {$from eq ""} {
            lappend parts "on $edge at no load up to $high fF"
        } elseif {abs($from - [dict get $entry low]) < 1e-12} {
            lappend parts "on $edge at every load from $low fF"
        } else {
            lappend parts "on $edge from [format %.1f [expr {$from * 1000}]] fF"
        }
    }
    return "In [values::shown $file] ($corner, $slew ps input slew, loads from $low to $high fF, the range\
        of both grids), $cell is faster than $top [join $parts { and }]."
}

# the strip's drc and lvs items in a signoff report, with the time of each check
proc frlevel::compare::strip_text {file setup} {
    variable strip
    if {![file readable $file]} {
        fail $file "cannot be read: run signoff run signoff/cells.toml --only drc,lvs"
    }
    package require json
    if {[catch {json::json2dict [read_file $file]} report] || ![dict exists $report checks]} {
        fail $file "is no signoff report"
    }
    set lines [list "The strip's drc and lvs, from [values::shown $file]:" "" \
        "| check | item | status | text | check's time (s) |" "|---|---|---|---|---|"]
    foreach check {drc lvs} {
        if {![dict exists $report checks $check items]} {
            fail $file "has no $check check"
        }
        set items [lmap item [dict get $report checks $check items] {
            expr {[dict get $item name] eq $strip ? $item : [continue]}
        }]
        if {[llength $items] != 1} {
            fail $file "has [llength $items] $check items of $strip, not one"
        }
        set item [lindex $items 0]
        set text [string map {| /} [dict get $item text]]
        lappend lines "| $check | $strip | [dict get $item status] | $text | [dict get $report checks $check seconds] |"
    }
    return [join $lines \n]
}

proc frlevel::compare::introduction {setup figures run} {
    set groups [dict create]
    foreach cell [dict get $setup cells] {
        dict lappend groups [netlist_text $setup $figures $cell] $cell
    }
    set parts {}
    set lacking {}
    dict for {netlist cells} $groups {
        if {$netlist eq "missing"} {
            set lacking $cells
        } elseif {![llength $parts]} {
            lappend parts "The figures of [join_words $cells] were measured on the $netlist"
        } else {
            lappend parts "those of [join_words $cells] on the $netlist"
        }
    }
    set state [expr {[dict get $run changed] ? "with changes in the work tree" : "with a clean work tree"}]
    set text "This document compares the project's level converters with the kit's, from the bench figures in\
        [join_words [dict get $run values]], judged by the rows of [join_words [dict get $run configs]]. It was\
        written at commit [dict get $run commit] $state."
    if {[llength $parts]} {
        append text " [join $parts {, and }]."
    }
    if {[llength $lacking]} {
        append text " No figures were found for [join_words $lacking]."
    }
    return $text
}

# section 2: one row a cell and condition
proc frlevel::compare::table {setup figures} {
    set lines [list \
        "Conditions are tt (25 C), ss (125 C) and tt with VDDL 10% low (1.08 V). The difference is tpLH minus\
        tpHL, and the mismatch is its magnitude as a percentage of their mean. The bench runs neither the ripple\
        nor the static and energy runs with VDDL low." \
        "" \
        "| cell | condition | tpLH (ps) | tpHL (ps) | difference (ps) | mismatch (%) | jitter (ps) | jitter (%) | static VDDL (nA) | static VDDH (nA) | energy (fJ) | area (um2) | netlist |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach cell [dict get $setup cells] {
        set netlist [netlist_text $setup $figures $cell]
        set area [number [value $figures $cell converter_area_um2 tt]]
        foreach {condition label} {tt tt ss ss low "tt, VDDL low"} {
            if {$condition eq "low"} {
                set rise [value $figures $cell tplh_vddl_low_ps tt]
                set fall [value $figures $cell tphl_vddl_low_ps tt]
                set mismatch [value $figures $cell mismatch_vddl_low_pct tt]
                set others [lrepeat 5 "not run"]
            } else {
                set rise [value $figures $cell tplh_ps $condition]
                set fall [value $figures $cell tphl_ps $condition]
                set mismatch [value $figures $cell mismatch_pct $condition]
                set others [lmap figure {jitter_total_ps jitter_total_pct static_vddl_na static_vddh_na energy_fj} {
                    number [value $figures $cell $figure $condition]
                }]
            }
            set difference [expr {$rise ne "" && $fall ne "" ? $rise - $fall : ""}]
            lappend lines "| $cell | $label | [number $rise] | [number $fall] | [number $difference] |\
                [number $mismatch] | [join $others { | }] | $area | $netlist |"
        }
    }
    return [join $lines \n]
}

# section 3: the values over each bound, grouped by the figure the bound judges
proc frlevel::compare::targets {setup figures} {
    set groups [dict create]
    foreach spec [dict get $setup specs] {
        if {![dict exists $spec bound] || [dict get $spec cell] ni [dict get $setup cells]} {
            continue
        }
        set key [list [dict get $spec figure] [bound_text $spec]]
        dict lappend groups $key $spec
    }

    set misses {}
    set met {}
    set count 0
    dict for {key specs} $groups {
        lassign $key figure bound
        set found [dict create]
        foreach spec $specs {
            set kind [expr {[dict get $spec stretch] ? "stretch" : "binding"}]
            foreach where [wheres $setup $spec] {
                set value [value $figures [dict get $spec cell] $figure $where]
                if {$value eq "" || [over $spec $value]} {
                    dict lappend found [list [dict get $spec cell] $where $value] "[dict get $spec name] ($kind)"
                }
            }
        }
        if {![dict size $found]} {
            lappend met "$figure $bound"
            continue
        }
        dict for {place rows} $found {
            lassign $place cell where value
            lappend misses "| $figure | $bound | $cell | [label $where] | [number $value] | [join $rows {, }] |"
            if {$value ne ""} {
                incr count
            }
        }
    }

    set lines [list "Every row of the configurations with a bound is a target of the converter it names. A row is binding, or a stretch\
        target, as its configuration marks it. The table lists each cell and condition over a bound, or with no\
        value, and the rows that judge it."]
    if {[llength $misses]} {
        lappend lines "" "| figure | bound | cell | condition | value | rows |" "|---|---|---|---|---|---|" {*}$misses
    } else {
        lappend lines "" "No cell is over a bound."
    }
    if {[llength $met]} {
        lappend lines "" "Every cell meets [join_words $met]."
    }
    return [dict create text [join $lines \n] count $count]
}

# the kit's converter that a cell is measured against
proc frlevel::compare::reference {setup cell} {
    set kind [dict get $setup kinds $cell]
    if {$kind in {isolation drive}} {
        set kind up
    }
    foreach kit [dict get $setup kit] {
        if {[dict get $setup kinds $kit] eq $kind} {
            return $kit
        }
    }
    return ""
}

# the figures compared with the kit's converter at a corner, ss as the worse of its two
# temperatures for mismatch, as the goals take them
proc frlevel::compare::worse_of {figures cell figure wheres} {
    set worst ""
    foreach where $wheres {
        set value [value $figures $cell $figure $where]
        if {$value eq ""} {
            return ""
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc frlevel::compare::against {figures cell kit} {
    set comparisons {}
    foreach {figure condition wheres kind} {
        mismatch_pct tt {tt} target
        mismatch_pct ss {ss {ss temp=-20}} target
        jitter_total_ps tt {tt} target
        jitter_total_ps ss {ss} target
        energy_fj tt {tt} target
        energy_fj ss {ss} target
        tplh_ps tt {tt} stretch
        tphl_ps tt {tt} stretch
        converter_area_um2 tt {tt} stretch
    } {
        set ours [worse_of $figures $cell $figure $wheres]
        set theirs [worse_of $figures $kit $figure $wheres]
        set worse ""
        if {$ours ne "" && $theirs ne ""} {
            set worse [expr {$ours > $theirs ? $cell : $ours < $theirs ? $kit : "neither"}]
        }
        lappend comparisons [dict create figure $figure condition $condition kind $kind \
            ours $ours theirs $theirs worse $worse]
    }
    return $comparisons
}

proc frlevel::compare::versus {setup figures} {
    variable missing
    set lines [list "Each up-converter is compared with the kit's level-up, and each down-converter with its\
        level-down, as the goals of the configurations compute it. Mismatch at ss is the worse of 125 C and\
        -20 C on both sides. Mismatch, jitter and energy are binding for the chosen topology and stretch targets\
        for the others, and delay and area are stretch targets for every cell. Every mismatch here is that of\
        the benches' drive, a ramp of [format %.0f [expr {$::frlevel::bench::ramp * 0.8 * 1e12}]] ps (10% to\
        90%) on the input: a slower edge, from a weaker driver, moves the delays apart, and each datasheet's\
        Liberty section gives the input slews and loads over which its cell's mismatch stays within the\
        target." \
        "" \
        "| cell | kit cell | figure | condition | cell's value | kit's value | worse | kind |" \
        "|---|---|---|---|---|---|---|---|"]
    set count 0
    foreach cell [dict get $setup cells] {
        if {$cell in [dict get $setup kit]} {
            continue
        }
        set kit [reference $setup $cell]
        if {$kit eq ""} {
            lappend missing "a kit [dict get $setup kinds $cell]-converter to compare $cell with"
            continue
        }
        incr count
        foreach comparison [against $figures $cell $kit] {
            dict with comparison {
                if {$kind eq "target"} {
                    set kind [expr {$cell eq [dict get $setup top] ? "binding" : "stretch"}]
                }
                set worse [expr {$worse eq "" ? "missing" : $worse}]
                lappend lines "| $cell | $kit | $figure | $condition | [number $ours] | [number $theirs] | $worse | $kind |"
            }
        }
    }
    if {!$count} {
        set lines [list "No configuration benches a kit converter, so no cell was compared with one."]
    }
    return [dict create text [join $lines \n]]
}

# the binding targets of the chosen topology that an up-converter misses: its own binding
# rows, the rows of $top, and no worse than the kit's level-up
proc frlevel::compare::judge {setup figures cell} {
    set misses {}
    set own {}
    foreach spec [dict get $setup specs] {
        if {![dict exists $spec bound] || [dict get $spec stretch]} {
            continue
        }
        set top [dict get $spec top]
        if {$top} {
            dict set spec cell $cell
        } elseif {[dict get $spec cell] ne $cell} {
            continue
        }
        foreach where [wheres $setup $spec] {
            set value [value $figures $cell [dict get $spec figure] $where]
            set miss ""
            if {$value eq ""} {
                set miss "[dict get $spec figure] at [label $where] (missing)"
            } elseif {[over $spec $value]} {
                set unit [expr {[dict get $spec unit] eq "" ? "" : " [dict get $spec unit]"}]
                set miss "[dict get $spec figure] at [label $where] ([number $value]$unit, [bound_text $spec])"
            }
            if {$miss ne ""} {
                lappend misses $miss
                if {!$top} {
                    lappend own $miss
                }
            }
        }
    }
    set kit [reference $setup $cell]
    if {$kit eq ""} {
        lappend misses "the comparison with a kit level-up, which no configuration benches"
    } else {
        foreach comparison [against $figures $cell $kit] {
            dict with comparison {
                if {$kind ne "target"} {
                    continue
                }
                if {$worse eq ""} {
                    lappend misses "$figure at $condition against $kit (missing)"
                } elseif {$worse eq $cell} {
                    lappend misses "$figure at $condition ([number $ours] against $kit's [number $theirs])"
                }
            }
        }
    }
    set jitter [worse_of $figures $cell jitter_total_ps {tt ss}]
    set energy [value $figures $cell energy_fj tt]
    return [dict create cell $cell misses [lsort -unique $misses] own [lsort -unique $own] jitter $jitter energy $energy \
        bench_tt [value $figures $cell jitter_total_ps tt] bench_ss [value $figures $cell jitter_total_ps ss]]
}

# section 4: the study's rule over the up-converters that the configurations bench
proc frlevel::compare::recommend {setup figures sweeps} {
    set top [dict get $setup top]
    set judged {}
    foreach cell [dict get $setup cells] {
        if {$cell ni [dict get $setup kit] && [dict get $setup kinds $cell] eq "up"} {
            set entry [judge $setup $figures $cell]
            dict set entry study [study $sweeps $cell $figures]
            lappend judged $entry
        }
    }
    set order [rank $judged]

    set best [lindex $order 0]
    set cell [dict get $best cell]
    set qualified [expr {![llength [dict get $best misses]]}]
    set kit [reference $setup $cell]
    set worst [lindex [worst_mismatch $figures $cell] 0]
    set slowest [worse_of $figures $cell slowest_edge_ns {ss {ss temp=-20}}]
    set bench_mhz [ripple_mhz [lindex $::frlevel::select::ripples 0]]
    set figures_text "a study jitter of [picoseconds [dict get $best study jitter_ps]] ps (set\
        [dict get $best study set], [study_where [dict get $best study]]), a worst mismatch of [number $worst]%\
        over tt, ss at both temperatures and tt with VDDL low, a slowest edge of [number $slowest] ns at ss, a\
        bench jitter of\
        [number [value $figures $cell jitter_total_ps tt]] ps at tt and\
        [number [value $figures $cell jitter_total_ps ss]] ps at ss with the ripple at $bench_mhz MHz, against\
        [number [value $figures $kit jitter_total_ps tt]] ps and [number [value $figures $kit jitter_total_ps ss]] ps\
        for $kit, and an energy of [number [value $figures $cell energy_fj tt]] fJ at tt against\
        [number [value $figures $kit energy_fj tt]] fJ"
    if {$qualified} {
        set text "$cell is recommended for the pad-ring slices. It meets every binding target of the chosen\
            topology, with $figures_text."
    } else {
        set text "No up-converter meets every binding target of the chosen topology. The nearest is $cell,\
            which is recommended for the pad-ring slices until its miss is closed. It misses\
            [join_words [dict get $best misses]], and has $figures_text."
    }

    # the least study jitter among the cells with as many misses as the recommended one
    set peers [lmap entry $order {
        expr {[llength [dict get $entry misses]] == [llength [dict get $best misses]] ? $entry : [continue]}
    }]
    set least $best
    foreach entry $peers {
        if {[dict get $entry study jitter_ps] < [dict get $least study jitter_ps]} {
            set least $entry
        }
    }

    foreach other [lrange $order 1 end] {
        set name [dict get $other cell]
        set jitters "[picoseconds [dict get $other study jitter_ps]] ps ([number [dict get $other jitter]] ps on\
            the bench at $bench_mhz MHz)"
        set tie ""
        if {[llength [dict get $other misses]] == [llength [dict get $best misses]]} {
            set tie [tie_text $other $best $least]
        }
        if {[llength [dict get $other misses]]} {
            append text " $name, with a study jitter of $jitters, misses [join_words [dict get $other misses]].$tie"
        } elseif {$tie eq ""} {
            append text " $name also meets them, with a larger study jitter of $jitters."
        } else {
            append text " $name also meets them, with a study jitter of $jitters.$tie"
        }
    }
    set config [dict get $setup top_config]
    if {$cell eq $top} {
        append text " $cell is the top of $config."
    } else {
        append text " The top of $config is $top, not $cell."
    }

    set isolation [lmap name [dict get $setup cells] {
        expr {[dict get $setup kinds $name] eq "isolation" ? $name : [continue]}
    }]
    if {[llength $isolation]} {
        append text " [join_words $isolation]\
            [expr {[llength $isolation] == 1 ? "is an isolation cell" : "are isolation cells"}], a ranked\
            topology with an enable at that topology's selected set, and so [expr {[llength $isolation] == 1 ? "is" : "are"}]\
            compared with the kit's level-up above but not ranked."
    }
    set drives [lmap name [dict get $setup cells] {
        expr {[dict get $setup kinds $name] eq "drive" ? $name : [continue]}
    }]
    if {[llength $drives]} {
        append text " [join_words $drives] [expr {[llength $drives] == 1 ? "is a stronger drive" : "are stronger drives"}]\
            of the chosen topology, built after the ranking, and so [expr {[llength $drives] == 1 ? "is" : "are"}]\
            compared with the kit's level-up above and with $top under Stronger output, but not ranked."
    }
    set lines [list $text "" [ranking_text $order $sweeps] "" [selected_sets $order $sweeps $setup]]
    set others [lmap other [lrange $order 1 end] {dict get $other cell}]
    if {[llength $others]} {
        set studies [dict create]
        foreach entry $order {
            dict set studies [dict get $entry cell] [dict get $entry study]
        }
        lappend lines "" [losses $figures $cell $others $studies]
    }
    return [dict create text [join $lines \n] cell [expr {$qualified ? $cell : "none"}]]
}

# fewest misses of the cell's own binding rows, which bind every converter, first; among
# as many, the fewest binding misses; among as many of both, the least study jitter, ties
# inside the bound going to the lower energy, then the next in the same way
proc frlevel::compare::rank {judged} {
    set order {}
    foreach owned [lsort -integer -unique [lmap entry $judged {llength [dict get $entry own]}]] {
        set group [lmap entry $judged {expr {[llength [dict get $entry own]] == $owned ? $entry : [continue]}}]
        foreach count [lsort -integer -unique [lmap entry $group {llength [dict get $entry misses]}]] {
            set pool [lmap entry $group {expr {[llength [dict get $entry misses]] == $count ? $entry : [continue]}}]
            set pairs [lmap entry $pool {list [dict get $entry study jitter_ps] [dict get $entry study energy_fj]}]
            foreach index [select::order $pairs] {
                lappend order [lindex $pool $index]
            }
        }
    }
    return $order
}

# an up-converter with as many misses as the recommended one, tied with it on the study's
# jitter: what decided between them; "" when its jitter is more than the bound above
proc frlevel::compare::tie_text {other best least} {
    set tie $::frlevel::select::tie_ps
    set jitter [dict get $other study jitter_ps]
    if {$jitter - [dict get $best study jitter_ps] > $tie} {
        return ""
    }
    set name [dict get $other cell]
    set winner [dict get $best cell]
    set energy [dict get $other study energy_fj]
    set theirs [dict get $best study energy_fj]
    if {$energy > $theirs} {
        return " Its study jitter is within $tie ps of ${winner}'s, so the two are tied, and the tie goes to the\
            lower energy at tt in the sweep, ${winner}'s [number $theirs] fJ against [number $energy] fJ."
    }
    if {$energy == $theirs} {
        return " Its study jitter is within $tie ps of ${winner}'s, so the two are tied, and their energies at\
            tt in the sweep are equal, [number $energy] fJ, so the order of the configurations decides."
    }

    # within the bound of the recommended cell but not of the least, so its energy did not count
    return " Its study jitter is within $tie ps of ${winner}'s but more than $tie ps above the least,\
        [picoseconds [dict get $least study jitter_ps]] ps of [dict get $least cell], so its lower energy at tt in\
        the sweep, [number $energy] fJ, does not decide."
}

# the rule and each up-converter's place in it
proc frlevel::compare::ranking_text {order sweeps} {
    set ripples $::frlevel::select::ripples
    set frequencies [join_words [lmap ripple $ripples {ripple_mhz $ripple}]]
    set lines [list "The up-converters are ranked by the study's rule. The first key is the number of the\
        cell's own binding rows missed, which bind every converter, the second the number of binding targets\
        missed, those of the chosen topology included, and the third the study's jitter of the set that\
        frlevel select chose from the cell's sweep in [values::shown $sweeps]. That jitter is each edge's\
        ripple peak-to-peak plus its history spread, the worst over tt and ss and over the ripple at\
        $frequencies MHz. Jitters within\
        $::frlevel::select::tie_ps ps are tied, and a tie goes to the lower energy at tt in the sweep. The\
        bench's jitter, with the ripple at [ripple_mhz [lindex $ripples 0]] MHz only, is shown beside the\
        study's and does not rank." \
        "" \
        "| rank | cell | own rows missed | binding targets missed | selected set | study jitter (ps) | worst at |\
            bench jitter tt / ss (ps) | energy at tt, sweep (fJ) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set index 0
    foreach entry $order {
        incr index
        set study [dict get $entry study]
        lappend lines "| $index | [dict get $entry cell] | [llength [dict get $entry own]] |\
            [llength [dict get $entry misses]] | [dict get $study set] |\
            [picoseconds [dict get $study jitter_ps]] | [study_where $study] |\
            [number [dict get $entry bench_tt]] / [number [dict get $entry bench_ss]] |\
            [number [dict get $study energy_fj]] |"
    }
    return [join $lines \n]
}

# the selected set of each up-converter in the order of the ranking, and the kit's level-up
# from the sweep table of the first, at tt and ss, all from the sweep tables
proc frlevel::compare::selected_sets {order sweeps setup} {
    set ripples $::frlevel::select::ripples
    set first [dict get [lindex $order 0] cell]
    set file [file join $sweeps $first.csv]
    set kits [lmap row [dict get [select::table $file] rows] {
        expr {[dict get $row set] eq "kit" && [dict get $row status] eq "ok" ? $row : [continue]}
    }]
    if {[llength $kits] != 1} {
        fail [values::shown $file] "has [llength $kits] benched rows of the kit's level-up, not one"
    }
    set kit_row [lindex $kits 0]
    if {[catch {select::derived $kit_row} kit_derived]} {
        fail [values::shown $file] $kit_derived
    }
    set entries [lmap entry $order {
        set cell [dict get $entry cell]
        list $cell [dict get $entry study set] [dict get $entry study row] [dict get $entry study] \
            [file join $sweeps $cell.csv]
    }]
    lappend entries [list [reference $setup $first] "kit, from [file tail $file]" $kit_row $kit_derived $file]

    set frequencies [join [lmap ripple $ripples {ripple_mhz $ripple}] " / "]
    set lines [list "The selected set of each up-converter, in the order of the ranking, and the kit's level-up\
        from the sweep table of $first, at tt and ss, as the sweep benched them. The mismatch is that after\
        20 ns and after the DC start and 2 us holds, at ss the worse of 125 C and -20 C. The jitter at each\
        ripple frequency is the worse edge's peak-to-peak plus its history spread, the study's figure at that\
        frequency. The static currents are the worse input state's." \
        "" \
        "| cell | set | corner | tpLH / tpHL (ps) | mismatch (%) | jitter at $frequencies MHz (ps) |\
            static VDDL / VDDH (nA) | energy (fJ) | area (um2) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach entry $entries {
        lassign $entry cell set row derived table
        if {[catch {
            set area [select::value $row tt_converter_area_um2]
            foreach corner {tt ss} {
                set benches [expr {$corner eq "ss" ? {ss ssm20} : {tt}}]
                set mismatch [tcl::mathfunc::max {*}[lmap bench $benches {
                    select::value $row ${bench}_mismatch_history_pct
                }]]
                set delays [lmap figure {tplh_ps tphl_ps} {number [select::value $row ${corner}_$figure]}]
                set statics [lmap figure {static_vddl_na static_vddh_na} {
                    number [select::value $row ${corner}_$figure]
                }]
                set energy [select::value $row ${corner}_energy_fj]
                set jitters [lmap ripple $ripples {number [dict get $derived jitter_${corner}_${ripple}_ps]}]
                lappend lines "| $cell | $set | $corner | [join $delays { / }] | [number $mismatch] |\
                    [join $jitters { / }] | [join $statics { / }] | [number $energy] | [number $area] |"
            }
        } message]} {
            fail [values::shown $table] $message
        }
    }
    return [join $lines \n]
}

# the study's figures of an up-converter: those of the set that frlevel select chose from
# its sweep, which must be the committed cell, so its delays at tt must be the bench's
proc frlevel::compare::study {sweeps cell figures} {
    variable delay_agree_ps
    set file [file join $sweeps $cell.csv]
    set selection [file join $sweeps $cell.selection.txt]
    foreach needed [list $file $selection] {
        if {![file exists $needed]} {
            fail [values::shown $needed] "is missing, so $cell cannot be ranked by the study's jitter"
        }
    }

    set lines [regexp -all -inline -line {^selected:.*$} [read_file $selection]]
    if {[llength $lines] != 1} {
        fail [values::shown $selection] "has [llength $lines] lines 'selected: SET', not one"
    }
    if {![regexp {^selected: ([^,\s]+)} [lindex $lines 0] -> name] || $name eq "none"} {
        fail [values::shown $selection] "names no selected set: '[lindex $lines 0]'"
    }
    if {$name eq "kit"} {
        fail [values::shown $selection] "selects the kit's level-up, not a set of $cell"
    }

    set table [select::table $file]
    set rows [lmap row [dict get $table rows] {expr {[dict get $row set] eq $name ? $row : [continue]}}]
    if {[llength $rows] != 1} {
        fail [values::shown $file] "has [llength $rows] rows of set $name, which [file tail $selection] selects, not one"
    }
    set row [lindex $rows 0]
    if {[dict get $row status] ne "ok"} {
        fail [values::shown $file] "set $name, which [file tail $selection] selects, did not run\
            (status [dict get $row status])"
    }
    if {[catch {select::derived $row} derived]} {
        fail [values::shown $file] $derived
    }

    # the committed cell's delays
    foreach {column figure} {tt_tplh_ps tplh_ps tt_tphl_ps tphl_ps} {
        if {[catch {select::value $row $column} swept]} {
            fail [values::shown $file] $swept
        }
        set benched [value $figures $cell $figure tt]
        if {$benched ne "" && abs($swept - $benched) > $delay_agree_ps} {
            fail [values::shown $file] "set $name has $column $swept and the bench $cell.$figure $benched at tt,\
                more than $delay_agree_ps ps apart, so the sweep did not bench the committed cell"
        }
    }

    set corner [expr {[dict get $derived jitter_ss_ps] > [dict get $derived jitter_tt_ps] ? "ss" : "tt"}]
    return [dict merge $derived [dict create set $name corner $corner \
        ripple [dict get $derived jitter_${corner}_ripple] row $row]]
}

# a ripple run of the sweep's columns as its frequency in MHz: (n + ratio) / period
proc frlevel::compare::ripple_mhz {ripple} {
    set harmonic [expr {[regexp {_n([0-9]+)$} $ripple -> n] ? $n : 0}]
    return [format %.1f [expr {($harmonic + $::frlevel::bench::ripple_ratio) / $::frlevel::bench::period / 1e6}]]
}

proc frlevel::compare::study_where {study} {
    return "[dict get $study corner], [ripple_mhz [dict get $study ripple]] MHz"
}

proc frlevel::compare::picoseconds {value} {
    return [format %.3f $value]
}

# the largest mismatch over tt, ss at both temperatures and tt with VDDL low, and where it
# occurs (the first condition on a tie); "" when a value is missing
proc frlevel::compare::worst_mismatch {figures cell} {
    set worst ""
    set place ""
    set complete 1
    foreach {figure where} {mismatch_pct tt mismatch_pct ss mismatch_pct {ss temp=-20} mismatch_vddl_low_pct tt} {
        set value [value $figures $cell $figure $where]
        if {$value eq ""} {
            set complete 0
        } elseif {$worst eq "" || $value > $worst} {
            set worst $value
            set place [expr {$figure eq "mismatch_vddl_low_pct" ? "tt, VDDL low" : [label $where]}]
        }
    }
    return [expr {$complete ? [list $worst $place] : {{} {}}}]
}

# each up-converter that ranks below the recommended one, beside it on the figures of the
# rule and the area
proc frlevel::compare::losses {figures best others studies} {
    set lines [list "Each up-converter that ranks below $best is set beside it in the table below. The\
        difference is the cell's value less ${best}'s, so a positive difference is a loss on every figure, and\
        the worse column names the cell that loses it. The study jitter is that of the cell's selected set, and\
        the jitter at tt and at ss is the bench's. The worst mismatch is the largest of tt, ss at both\
        temperatures and tt with VDDL low, with the condition that gives it." \
        "" \
        "| cell | figure | cell's value | ${best}'s value | difference | worse |" \
        "|---|---|---|---|---|---|"]
    foreach cell $others {
        foreach {label figure where} {
            "study jitter (ps)" study {}
            "jitter at tt (ps)" jitter_total_ps tt
            "jitter at ss (ps)" jitter_total_ps ss
            "worst mismatch (%)" {} {}
            "energy at tt (fJ)" energy_fj tt
            "area (um2)" converter_area_um2 tt
        } {
            set pair {}
            foreach name [list $cell $best] {
                if {$figure eq "study"} {
                    lappend pair [dict get $studies $name jitter_ps] ""
                } elseif {$figure eq ""} {
                    lappend pair {*}[worst_mismatch $figures $name]
                } else {
                    lappend pair [value $figures $name $figure $where] ""
                }
            }
            lassign $pair ours our_place theirs their_place
            set difference missing
            set worse missing
            if {$ours ne "" && $theirs ne ""} {
                set change [expr {$ours - $theirs}]
                set difference [number $change]
                if {$change > 0} {
                    set difference +$difference
                }
                set worse [expr {$ours > $theirs ? $cell : $ours < $theirs ? $best : "neither"}]
            }
            if {$figure eq "study"} {
                set shown [list [picoseconds $ours] [picoseconds $theirs]]
            } else {
                set shown [list [placed $ours $our_place] [placed $theirs $their_place]]
            }
            lappend lines "| $cell | $label | [join $shown { | }] | $difference | $worse |"
        }
    }
    return [join $lines \n]
}

proc frlevel::compare::placed {value place} {
    return [expr {$place eq "" ? [number $value] : "[number $value] ($place)"}]
}

# section 5: the paper's figures beside the delays in FO4 measured here
proc frlevel::compare::paper {setup figures} {
    set lines [list \
        "The paper \"SLC: Split-Control Level Converter for Dense and Stable Wide-Range Voltage Conversion\"\
        (Kim, Lee, Sylvester and Blaauw) gives these figures in Table I of section III, Measurements and\
        Comparisons, for a conversion from 0.3 V to 2.5 V in 130 nm CMOS. They are context and no pass marks,\
        because the conversion here is from 1.2 V to 3.3 V in SG13G2." \
        "" \
        "| figure | SLC | SLC against the conventional DCVS |" \
        "|---|---|---|" \
        "| delay | 58.78 ns (3.37 FO4 at 25 C) | 2.3 times faster |" \
        "| static power | 724 pW | 9.9 times lower |" \
        "| energy per transition | 191 fJ | 5.9 times lower |" \
        "| area | 71.94 um2 | 35% smaller |" \
        "| delay with VDDL 10% low | 5.6% longer | the DCVS delay grows 7.7 times |" \
        "" \
        "The delays measured here at tt, in FO4 of the kit's sg13g2_inv_1 at the same VDDL and temperature, and\
        the delay change with VDDL 10% low are:" \
        "" \
        "| cell | tpLH (FO4) | tpHL (FO4) | delay change, VDDL low (%) |" \
        "|---|---|---|---|"]
    foreach cell [dict get $setup cells] {
        lappend lines "| $cell | [number [value $figures $cell tplh_fo4 tt]] | [number [value $figures $cell tphl_fo4 tt]] |\
            [number [value $figures $cell delay_change_vddl_low_pct tt]] |"
    }
    return [join $lines \n]
}

# section 6
proc frlevel::compare::kit_text {search} {
    variable name_pattern
    set lines [list "The kit's SPICE netlists were searched for level-shifting cells, by name (a subcircuit name\
        that contains [join_words [split $name_pattern |] or], in any case) and by structure, each subcircuit\
        flattened through its instances. An up-shifter is a cross-coupled PMOS pair, each gate on the other's\
        drain and both sources on one net, whose drains are pulled to ground by NMOS gated by other nets. A\
        down-shifter is a thick-oxide input inverter whose PMOS supply also feeds thin-oxide PMOS and whose\
        output drives thin-oxide gates. A cell whose only such structure lies inside one of its instances is\
        listed as holding that cell."]
    set rows {}
    foreach library [dict get $search libraries] {
        set name [dict get $library library]
        set files [join_words [lmap file [dict get $library files] {file tail $file}]]
        set cells [dict get $library cells]
        set shifters [lmap cell $cells {expr {[llength [dict get $cell kinds]] ? [dict get $cell name] : [continue]}}]
        set named [lmap cell $cells {
            expr {[dict get $cell named] && ![llength [dict get $cell kinds]] ? [dict get $cell name] : [continue]}
        }]
        set holders [lmap cell $cells {
            expr {[llength [dict get $cell holds]] && ![llength [dict get $cell kinds]] ? [dict get $cell name] : [continue]}
        }]
        set sentence "$name ([dict get $library count] subcircuits in $files)"
        if {![llength $cells]} {
            append sentence " has no level-shifting cell, by name or by structure."
        } else {
            set parts {}
            if {[llength $shifters]} {
                lappend parts "[llength $shifters] level-shifting [expr {[llength $shifters] > 1 ? "cells" : "cell"}]\
                    ([join_words $shifters])"
            } else {
                lappend parts "no level-shifting cell by structure"
            }
            if {[llength $named]} {
                lappend parts "[llength $named] more found by name only ([join_words $named])"
            }
            if {[llength $holders]} {
                lappend parts "[llength $holders] [expr {[llength $holders] > 1 ? "cells that hold" : "cell that holds"}] one"
            }
            append sentence " has [join_words $parts]."
        }
        lappend lines "" $sentence
        foreach cell $cells {
            set found {}
            if {[dict get $cell named]} {
                lappend found name
            }
            foreach kind [dict get $cell kinds] {
                lappend found "structure ($kind-shifter)"
            }
            if {[llength [dict get $cell holds]]} {
                lappend found "holds [join [dict get $cell holds] {, }]"
            }
            set views [dict get $cell views]
            lappend rows "| [dict get $cell name] | $name | [join $found {, }] | [dict get $views spice] |\
                [dict get $views cdl] | [dict get $views gds] | [dict get $views lef] | [dict get $views lib] |\
                [dict get $views verilog] | [dict get $views doc] |"
        }
    }
    if {[llength $rows]} {
        lappend lines "" "Each view names the cell as a subcircuit (spice, cdl), a GDS structure, a LEF macro, a Liberty\
            cell, a Verilog module, or a line of the cell list in the library's doc folder." \
            "" \
            "| cell | library | found by | spice | cdl | gds | lef | lib | verilog | cell list |" \
            "|---|---|---|---|---|---|---|---|---|---|" {*}$rows
    }
    return [join $lines \n]
}

# the kit search: each library's subcircuits by name and by structure; a library folder,
# a netlist or a line that cannot be read stops it
proc frlevel::compare::search {kit} {
    variable libraries
    variable name_pattern
    set result {}
    foreach library $libraries {
        set dir [file join $kit libs.ref $library]
        if {![file isdirectory $dir]} {
            fail $dir "library folder is missing"
        }
        set files [lsort [glob -nocomplain -directory [file join $dir spice] *.spi *.spice]]
        if {![llength $files]} {
            fail [file join $dir spice] "holds no .spi or .spice netlist"
        }
        set circuits [dict create]
        foreach file $files {
            if {[catch {kit::subcircuits [read_file $file]} found]} {
                fail $file $found
            }
            dict for {key circuit} $found {
                if {[dict exists $circuits $key]} {
                    fail $file "defines [dict get $circuit name] again"
                }
                dict set circuits $key [dict merge $circuit [dict create file $file]]
            }
        }
        set circuits [dict map {key circuit} $circuits {elements $circuits $circuit}]

        set kinds [dict create]
        dict for {key circuit} $circuits {
            set devices [flatten $circuits $key]
            dict set kinds $key [shapes $devices]
        }
        set cells {}
        dict for {key circuit} $circuits {
            set held [lmap name [held $circuits $kinds $key] {dict get $circuits $name name}]
            set named [regexp -nocase $name_pattern [dict get $circuit name]]
            if {$named || [llength [dict get $kinds $key]] || [llength $held]} {
                lappend cells [dict create name [dict get $circuit name] file [dict get $circuit file] \
                    named $named kinds [dict get $kinds $key] holds $held]
            }
        }

        # level shifters first, then the cells found by name, then those that hold one
        set cells [lsort -command [list apply {{a b} {
            set rank [lmap cell [list $a $b] {
                expr {[llength [dict get $cell kinds]] ? 0 : [dict get $cell named] ? 1 : 2}
            }]
            return [expr {[lindex $rank 0] - [lindex $rank 1]}]
        }}] $cells]
        lappend result [dict create library $library dir $dir files $files count [dict size $circuits] cells $cells]
    }
    return [dict create libraries $result]
}

# a subcircuit's statements as elements: instance, model or subcircuit (lower case), nets,
# and where it was read; kit devices are checked against their net counts
proc frlevel::compare::elements {circuits circuit} {
    set name [dict get $circuit name]
    set file [dict get $circuit file]
    set elements {}
    foreach entry [dict get $circuit statements] {
        lassign $entry number line words
        set where "$name line $number"
        switch -glob -- [string tolower [lindex $words 0]] {
            x* {
                set fields [extracted::instance [lrange $words 1 end]]
                set model [string tolower [dict get $fields model]]
                set nets [dict get $fields nets]
                if {[dict exists $circuits $model]} {
                    set ports [dict get $circuits $model ports]
                    if {[llength $nets] != [llength $ports]} {
                        fail $file "$where: [lindex $words 0] gives [llength $nets] nets to $model, which has\
                            [llength $ports] ports"
                    }
                } elseif {[dict exists $::frlevel::extracted::models $model]} {
                    if {[catch {extracted::device [lrange $words 1 end]} problem]} {
                        fail $file "$where: $problem: '$line'"
                    }
                } else {
                    fail $file "$where: [lindex $words 0] is an instance of '[dict get $fields model]', which is\
                        neither a subcircuit of the library nor a kit device"
                }
                lappend elements [list [lindex $words 0] $model $nets $where]
            }
            c* - r* {
                if {[llength $words] < 4} {
                    fail $file "$where: cannot read '$line'"
                }
            }
            default {
                fail $file "$where: cannot read '$line'"
            }
        }
    }
    return [dict replace $circuit elements $elements]
}

# the MOS of a subcircuit with every instance opened: path, oxide (lv, hv), type (n, p)
# and its four nets; a path names the instances it lies in, joined by /
proc frlevel::compare::flatten {circuits key {map {}} {prefix ""} {open {}}} {
    if {$key in $open} {
        fail [dict get $circuits $key file] "[dict get $circuits $key name] holds itself"
    }
    lappend open $key
    set devices {}
    foreach element [dict get $circuits $key elements] {
        lassign $element instance model nets
        set nets [lmap net $nets {
            expr {[dict exists $map $net] ? [dict get $map $net] : [string index $net end] eq "!" ? $net : "$prefix$net"}
        }]
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model -> oxide type]} {
            lappend devices [list $prefix$instance $oxide $type {*}$nets]
        } elseif {[dict exists $circuits $model]} {
            set inner [dict create]
            foreach port [dict get $circuits $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $circuits $model $inner $prefix$instance/ $open]
        }
    }
    return $devices
}

# the instance of the subcircuit that a device lies in, "" for its own devices
proc frlevel::compare::outer {path} {
    return [expr {[string first / $path] < 0 ? "" : [lindex [split $path /] 0]}]
}

# devices in the given instance first, so that a match inside one instance is found
# as such
proc frlevel::compare::nearest {devices instance} {
    set near {}
    set far {}
    foreach device $devices {
        if {[outer [lindex $device 0]] eq $instance} {
            lappend near $device
        } else {
            lappend far $device
        }
    }
    return [concat $near $far]
}

# the kinds of level shifter whose devices are not all inside one instance
proc frlevel::compare::shapes {devices} {
    set kinds {}
    foreach kind {up down} {
        foreach match [${kind}_matches $devices] {
            set instances [lsort -unique [lmap path $match {outer $path}]]
            if {[llength $instances] > 1 || [lindex $instances 0] eq ""} {
                lappend kinds $kind
                break
            }
        }
    }
    return $kinds
}

# the other of a device's channel nets, or "" when net is neither
proc frlevel::compare::across {device net} {
    lassign $device path oxide type drain gate source
    if {$drain eq $source} {
        return ""
    }
    return [expr {$drain eq $net ? $source : $source eq $net ? $drain : ""}]
}

# cross-coupled PMOS pairs on one supply, each drain pulled down by an NMOS gated by
# neither PMOS gate; each match as the paths of its devices
proc frlevel::compare::up_matches {devices} {
    set pmos [lmap device $devices {expr {[lindex $device 2] eq "p" ? $device : [continue]}}]
    set nmos [lmap device $devices {expr {[lindex $device 2] eq "n" ? $device : [continue]}}]
    set grounds [lsort -unique [lmap device $nmos {lindex $device 6}]]
    set matches {}
    for {set first 0} {$first < [llength $pmos]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $pmos]} {incr second} {
            set one [lindex $pmos $first]
            set two [lindex $pmos $second]
            set gates [list [lindex $one 4] [lindex $two 4]]
            if {[lindex $gates 0] eq [lindex $gates 1]} {
                continue
            }
            set supply [across $one [lindex $gates 1]]
            if {$supply eq "" || $supply ne [across $two [lindex $gates 0]] || $supply in $gates} {
                continue
            }
            set match [list [lindex $one 0] [lindex $two 0]]
            set candidates [nearest $nmos [outer [lindex $one 0]]]
            foreach drain $gates {
                set pull [pulldown $candidates $grounds $drain $gates [list {*}$gates $supply]]
                if {$pull eq ""} {
                    set match ""
                    break
                }
                lappend match $pull
            }
            if {$match ne ""} {
                lappend matches $match
            }
        }
    }
    return $matches
}

# an NMOS from node, gated by none of gates, with a path through NMOS channels to a net
# that is an NMOS bulk, never through a blocked net
proc frlevel::compare::pulldown {nmos grounds node gates blocked} {
    foreach device $nmos {
        set next [across $device $node]
        if {$next eq "" || [lindex $device 4] in $gates} {
            continue
        }
        set seen $blocked
        set queue [list $next]
        while {[llength $queue]} {
            set queue [lassign $queue net]
            if {$net in $grounds} {
                return [lindex $device 0]
            }
            if {$net in $seen} {
                continue
            }
            lappend seen $net
            foreach other $nmos {
                set far [across $other $net]
                if {$far ne "" && $far ni $seen} {
                    lappend queue $far
                }
            }
        }
    }
    return ""
}

# thick-oxide inverters whose PMOS supply also feeds a thin-oxide PMOS and whose output
# drives a thin-oxide gate; without the load, the RC clamp inverter of a VDD pad would count
# wherever thin-oxide logic shares its supply
proc frlevel::compare::down_matches {devices} {
    set matches {}
    foreach pmos $devices {
        lassign $pmos path oxide type drain gate source
        if {$oxide ne "hv" || $type ne "p"} {
            continue
        }
        set candidates [nearest $devices [outer $path]]
        foreach {supply output} [list $drain $source $source $drain] {
            set nmos [lmap device $candidates {
                expr {[lrange $device 1 2] eq {hv n} && [lindex $device 4] eq $gate
                    && [across $device $output] ne "" ? [lindex $device 0] : [continue]}
            }]
            set thin [lmap device $candidates {
                expr {[lrange $device 1 2] eq {lv p} && [across $device $supply] ne "" ? [lindex $device 0] : [continue]}
            }]
            set load [lmap device $candidates {
                expr {[lindex $device 1] eq "lv" && [lindex $device 4] eq $output ? [lindex $device 0] : [continue]}
            }]
            if {[llength $nmos] && [llength $thin] && [llength $load]} {
                lappend matches [list $path [lindex $nmos 0] [lindex $thin 0] [lindex $load 0]]
            }
        }
    }
    return $matches
}

# the level shifters that a subcircuit's instances hold, however deep
proc frlevel::compare::held {circuits kinds key} {
    set found {}
    foreach element [dict get $circuits $key elements] {
        set model [lindex $element 1]
        if {![dict exists $circuits $model]} {
            continue
        }
        if {[llength [dict get $kinds $model]]} {
            lappend found $model
        }
        lappend found {*}[held $circuits $kinds $model]
    }
    return [lsort -unique $found]
}

# the kit's views that name each cell found; a view folder with no file of its kind stops it
proc frlevel::compare::views {search} {
    variable views
    set libraries {}
    foreach library [dict get $search libraries] {
        set dir [dict get $library dir]
        set cells [dict get $library cells]
        if {[llength $cells]} {
            set names [dict create]
            foreach {view extension} $views {
                set files [lsort [glob -nocomplain -directory [file join $dir $view] *.$extension]]
                if {![llength $files]} {
                    fail [file join $dir $view] "holds no .$extension file, so the $view view cannot be checked"
                }
                dict set names $view [lmap file $files {view_names $view $file}]
            }
            set cells [lmap cell $cells {
                set name [dict get $cell name]
                set found [dict create spice yes]
                dict for {view lists} $names {
                    set count [llength [lmap list $lists {expr {$name in $list ? 1 : [continue]}}]]
                    if {$view eq "lib"} {
                        dict set found $view "$count of [llength $lists]"
                    } else {
                        dict set found $view [expr {$count ? "yes" : "no"}]
                    }
                }
                dict replace $cell views $found
            }]
        }
        lappend libraries [dict replace $library cells $cells]
    }
    return [dict replace $search libraries $libraries]
}

proc frlevel::compare::view_names {view file} {
    if {$view eq "gds"} {
        if {[catch {exec python3 [path python gdscells.py] $file 2>@1} text]} {
            fail $file "cannot be read: [lindex [split $text \n] end]"
        }
        return [split [string trim $text] \n]
    }
    set text [read_file $file]
    switch -- $view {
        cdl { set pattern {(?in)^\s*\.subckt\s+(\S+)} }
        lef { set pattern {(?n)^\s*MACRO\s+(\S+)} }
        lib { set pattern {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)} }
        verilog { set pattern {(?n)^\s*module\s+(\w+)} }
        doc { set pattern {(?n)^\s*(\S+)\s*$} }
    }
    return [lmap {all name} [regexp -all -inline $pattern $text] {set name}]
}
