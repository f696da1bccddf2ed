namespace eval frlevel::temps {
    namespace path ::frlevel

    variable corner tt

    # columns: figure and heading; the static currents only for a cell that has them
    variable required {
        tplh_ps {tpLH (ps)}
        tphl_ps {tpHL (ps)}
        mismatch_pct {mismatch (%)}
        jitter_total_ps {jitter (ps)}
        jitter_total_pct {jitter (%)}
        energy_fj {energy (fJ)}
    }
    variable optional {
        static_vddl_na {static VDDL (nA)}
        static_vddh_na {static VDDH (nA)}
    }
}

proc frlevel::temps {args} {
    set options [values::options temps $args [dict create \
        values [list [path build sim temps spec values.csv] [path build sim temps_kit spec values.csv]] \
        configs [list [path signoff cells.toml] [path signoff kit.toml]] \
        out [path results temperature.md]]]
    set page [temps::page [dict get $options values] [dict get $options configs]]
    write_file [dict get $options out] $page
    puts "wrote [values::shown [dict get $options out]]"
    return 0
}

# cell -> figure -> temperature -> value, every condition of the values a temperature
# of the corner; the same temperature written twice (25 and 25.0) must agree
proc frlevel::temps::by_temperature {figures} {
    variable corner
    set table [dict create]
    dict for {cell named} $figures {
        dict for {figure conditions} $named {
            dict for {where entry} $conditions {
                if {![regexp "^$corner temp=(\\S+)\$" $where -> temp] || ![finite $temp]} {
                    fail [dict get $entry file] "$cell.$figure is given at '$where', which is not\
                        $corner temp=N"
                }
                set temp [datasheet::temperature $temp]
                set value [dict get $entry value]
                if {[dict exists $table $cell $figure $temp]
                        && ![values::same [dict get $table $cell $figure $temp] $value]} {
                    fail [dict get $entry file] "$cell.$figure at $temp C is both $value and\
                        [dict get $table $cell $figure $temp]"
                }
                dict set table $cell $figure $temp $value
            }
        }
    }
    return $table
}

# the least and greatest of a column, each with the first temperature that gives it
proc frlevel::temps::spread {values temps} {
    set least [lindex $temps 0]
    set greatest [lindex $temps 0]
    foreach temp $temps {
        if {[dict get $values $temp] < [dict get $values $least]} {
            set least $temp
        }
        if {[dict get $values $temp] > [dict get $values $greatest]} {
            set greatest $temp
        }
    }
    return "[dict get $values $least] ($least C) to [dict get $values $greatest] ($greatest C)"
}

proc frlevel::temps::page {files configs} {
    variable corner
    variable required
    variable optional
    set figures [values::read $configs $files]
    set table [by_temperature $figures]
    set cells [concat [liberty::cells] [dict keys $::frlevel::kit::cells]]

    # every temperature of any cell, and each cell's columns
    set sources [join [lmap file $files {values::shown $file}] {, }]
    set temps {}
    set columns [dict create]
    foreach cell $cells {
        if {![dict exists $table $cell]} {
            fail $sources "hold no figure of $cell"
        }
        set present {}
        foreach {figure heading} [concat $required $optional] {
            if {[dict exists $table $cell $figure]} {
                lappend present $figure $heading
                lappend temps {*}[dict keys [dict get $table $cell $figure]]
            } elseif {[dict exists $required $figure]} {
                fail $sources "hold no value of $cell.$figure"
            }
        }
        dict set columns $cell $present
    }
    set temps [lsort -real -unique $temps]

    set missing {}
    foreach cell $cells {
        foreach {figure heading} [dict get $columns $cell] {
            set lacking [lmap temp $temps {expr {[dict exists $table $cell $figure $temp] ? [continue] : "$temp C"}}]
            if {[llength $lacking]} {
                lappend missing "$cell.$figure at [join $lacking {, }]"
            }
        }
    }
    if {[llength $missing]} {
        fail $sources "lack [join $missing {; }]"
    }

    set settings [dict get [corners::read] corners $corner]
    set lines [list "# Temperature" ""]
    lappend lines "Every cell was benched at $corner (process [dict get $settings process], VDDL\
        [format %.2f [dict get $settings vddl]] V, VDDH [format %.2f [dict get $settings vddh]] V) at\
        each temperature from [lindex $temps 0] C to [lindex $temps end] C. Delays are taken with a\
        [format %.0f [expr {$::frlevel::bench::ramp * 0.8 * 1e12}]] ps input and a\
        [format %.0f [expr {$::frlevel::bench::load * 1e15}]] fF load, and jitter is the larger\
        edge's peak-to-peak delay under 5% VDDH ripple plus its history spread. The last line of\
        each table gives every figure's least and greatest value over the range, with the\
        temperature at which it occurs." ""
    set kinds [dict create]
    foreach cell $cells {
        set header [list {temperature (C)} {*}[dict values [dict get $columns $cell]]]
        set rows {}
        foreach temp $temps {
            lappend rows [list $temp {*}[lmap figure [dict keys [dict get $columns $cell]] {
                dict get $table $cell $figure $temp
            }]]
        }
        lappend rows [list spread {*}[lmap figure [dict keys [dict get $columns $cell]] {
            spread [dict get $table $cell $figure] $temps
        }]]
        dict lappend kinds [join [values::netlists $figures $cell] " and "] $cell
        lappend lines "## $cell" "" [datasheet::table $header $rows] ""
    }

    lappend lines "## Run" ""
    lappend lines "The figures are signoff's values in $sources,\
        kept by the rows of [join [lmap file $configs {values::shown $file}] {, }]. Their netlist\
        column gives [join [lmap {kind names} $kinds {format "%s for %s" $kind [join $names { and }]}] {, and }].\
        [datasheet::commit]"
    return [join $lines \n]\n
}
