# frlevel char CELL CORNER: delay, slew and energy tables, pin capacitance and leakage of
# the extracted netlist, one single-threaded ngspice run for each input slew and edge

namespace eval frlevel::char {
    namespace path ::frlevel

    # 10% to 90% input slews in ns and loads in pF; a cell whose liberty.tcl states loads
    # takes those instead
    variable slews {0.02 0.05 0.1 0.2 0.5 1.0}
    variable default_loads {0.002 0.005 0.01 0.03 0.06 0.1}
    variable loads $default_loads

    # the datasheet point, where the pin capacitance is taken
    variable point {0.1 0.03}

    # the input ramp starts after a settled DC state and the output has this long to settle
    variable start_ns 0.2
    variable settle_ns 20

    # a 20 ps step read the fastest output slew (95 ps at ff) 4.6% high against a 2 ps
    # step; 10 ps reads it 1.0% high
    variable step_ps 10
}

proc frlevel::char {cell corner args} {
    set jobs [exec nproc]
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        if {$word eq "-j"} {
            set jobs [job_count [lindex $args [incr index]]]
        } else {
            fail $word "is not an option of frlevel char"
        }
    }

    set settings [corners::read]
    if {![dict exists $settings corners $corner]} {
        fail [path corners.tcl] "has no corner $corner"
    }
    set values [dict get $settings corners $corner]
    set pins [char::pins $cell]
    set char::loads [char::loads_of $cell]

    set source [path build extracted $cell.spice]
    set parsed [extracted::read $source $cell]
    set wanted [lsort [concat A Y VDDL VDDH VSS IOVSS [expr {[dict exists $pins enable] ? "EN" : ""}]]]
    if {[lsort [dict get $parsed ports]] ne $wanted} {
        fail $source "ports of $cell are not [join $wanted { }]"
    }
    set circuit [size::extracted_elements $parsed]

    set slice [template::read [path template pad_slice.tcl]]
    set kit [dict get $slice kit]
    set spiceinit [size::spiceinit $kit]

    # a folder for the DC states and one for each slew and edge
    set top [path build char $corner $cell]
    file delete -force $top
    set decks [dict create states [char::states_deck "$cell $corner states" $values $pins \
        [dict get $circuit lines]]]
    foreach driven [char::driven $pins] {
        set prefix [expr {$driven eq "enable" ? "enable_" : ""}]
        set name [dict get $pins $driven name]
        foreach slew $char::slews {
            foreach edge {rise fall} {
                dict set decks $prefix${edge}_$slew [char::edge_deck "$cell $corner $name $edge $slew ns" \
                    $values $pins [dict get $circuit lines] $edge $slew $driven]
            }
        }
    }
    set folders {}
    dict for {name body} $decks {
        set folder [file join $top $name]
        file mkdir $folder
        write_file [file join $folder .spiceinit] $spiceinit
        write_file [file join $folder deck.sp] $body
        lappend folders $folder
    }

    set start [clock milliseconds]
    set failed [size::simulate $folders $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach folder $failed {
        fail [file join $folder ngspice.log] "ngspice failed"
    }

    set results [dict create]
    foreach folder $folders {
        dict set results [file tail $folder] [char::figures [file join $folder ngspice.log]]
    }
    set tables [char::tables $results $values $pins]
    set file [path build char $corner $cell.json]
    write_file $file "[char::json $cell $corner $values $pins \
        [string map [list [path]/ {}] $source] $tables]\n"
    puts [format "characterised %s at %s: %d runs of ngspice, %.1f s, %s" $cell $corner \
        [llength $folders] $seconds [string map [list [path]/ {}] $file]]
    return 0
}

# input and output pins and the supply of each, from the cell's Liberty settings; an
# isolation enable, where the cell has one, on the input's rail
proc frlevel::char::pins {cell} {
    set settings [liberty::cell_settings $cell]
    set pins [dict create \
        input [dict create name [dict get $settings input] rail [dict get $settings input_rail]] \
        output [dict create name [dict get $settings output] rail [dict get $settings output_rail]]]
    if {[dict get $settings enable] ne ""} {
        dict set pins enable [dict create name [dict get $settings enable] rail [dict get $settings input_rail]]
    }
    return $pins
}

# the loads of the cell's grid: its own where its liberty.tcl states them; every grid
# holds the datasheet point's load, where the pin capacitance is taken
proc frlevel::char::loads_of {cell} {
    return [grid_loads [path cells $cell liberty.tcl] [dict get [liberty::cell_settings $cell] loads]]
}

proc frlevel::char::grid_loads {file loads} {
    variable default_loads
    variable point
    if {![llength $loads]} {
        set loads $default_loads
    }
    if {![llength [lmap load $loads {expr {abs($load - [lindex $point 1]) < 1e-12 ? 1 : [continue]}}]]} {
        fail $file "loads do not hold the datasheet point's [lindex $point 1] pF"
    }
    return $loads
}

# the inputs whose edges are characterised: the data input, and the enable
proc frlevel::char::driven {pins} {
    return [expr {[dict exists $pins enable] ? {input enable} : {input}}]
}

# supplies, input sources and load around the extracted cell; an enable is held at the
# given source, high unless one is given
proc frlevel::char::circuit {title values pins elements source {enable ""}} {
    set lines [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".lib cornerMOShv.lib mos_[dict get $values process]" \
        ".temp [dict get $values temp]" \
        {*}$elements \
        "vvddl vddl 0 [dict get $values vddl]" \
        "vvddh vddh 0 [dict get $values vddh]" \
        "vvss vss 0 0" \
        "viovss iovss 0 0" \
        "vin [string tolower [dict get $pins input name]] 0 $source"]
    if {[dict exists $pins enable]} {
        if {$enable eq ""} {
            set enable "dc [rail $values $pins input]"
        }
        lappend lines "ven [string tolower [dict get $pins enable name]] 0 $enable"
    }
    lappend lines "cload [string tolower [dict get $pins output name]] 0 2f"
    return $lines
}

proc frlevel::char::rail {values pins direction} {
    return [dict get $values [string tolower [dict get $pins $direction rail]]]
}

# the DC states: the input low and high, with the enable high, and again with it low
# (_disabled) where the cell has one: name, input level, enable level
proc frlevel::char::states {values pins} {
    set vin [rail $values $pins input]
    set states [list [list low 0 $vin] [list high $vin $vin]]
    if {[dict exists $pins enable]} {
        lappend states [list low_disabled 0 0] [list high_disabled $vin 0]
    }
    return $states
}

# output level and supply currents in each DC state
proc frlevel::char::states_deck {title values pins elements} {
    set output [string tolower [dict get $pins output name]]
    set lines [circuit $title $values $pins $elements "dc 0"]
    lappend lines .control
    foreach state [states $values $pins] {
        lassign $state name level enable
        lappend lines "alter vin dc=$level"
        if {[dict exists $pins enable]} {
            lappend lines "alter ven dc=$enable"
        }
        lappend lines op
        foreach supply {vddl vddh} {
            lappend lines "let current = -i(v$supply)" "echo frl ${name}_$supply \$&current"
        }
        lappend lines "let level = v($output)" "echo frl ${name}_output \$&level"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# one edge of the driven input (the data input, or the enable with the data input held
# high) from a DC state at every load: delay, output slew, charge from each supply and
# from the driven input's source
proc frlevel::char::edge_deck {title values pins elements edge slew {driven input}} {
    variable loads
    variable start_ns
    variable settle_ns
    variable step_ps
    set vin [rail $values $pins input]
    set vout [rail $values $pins output]
    set input [string tolower [dict get $pins $driven name]]
    set output [string tolower [dict get $pins output name]]

    # a straight ramp whose 10% to 90% time is the slew
    set ramp [expr {$slew / 0.8}]
    lassign [expr {$edge eq "rise" ? [list 0 $vin] : [list $vin 0]}] from to
    set stop [expr {$start_ns + $ramp + $settle_ns}]
    set source [format "dc %g pulse(%g %g %gn %gn %gn 1 2)" $from $from $to $start_ns $ramp $ramp]
    if {$driven eq "enable"} {
        set lines [circuit $title $values $pins $elements "dc $vin" $source]
        set charge i(ven)
    } else {
        set lines [circuit $title $values $pins $elements $source]
        set charge i(vin)
    }
    lappend lines .control "foreach load [lmap load $loads {format %gp $load}]" "alter cload \$load" \
        "tran ${step_ps}p ${stop}n 0 ${step_ps}p" \
        "meas tran delay trig v($input) val=[expr {$vin / 2.0}] cross=1 targ v($output) val=[expr {$vout / 2.0}] cross=1" \
        {*}[edge_levels $output $vout] \
        "meas tran settled find v($output) at=[expr {$stop - 0.1}]n" \
        "meas tran q_vddl integ i(vvddl) from=0 to=${stop}n" \
        "meas tran q_vddh integ i(vvddh) from=0 to=${stop}n" \
        "meas tran q_input integ $charge from=0 to=${stop}n" \
        "echo frl \$load delay \$&delay low \$&low high \$&high settled \$&settled q_vddl \$&q_vddl q_vddh \$&q_vddh q_input \$&q_input" \
        end .endc .end
    return [join $lines \n]\n
}

# the times of the output's 10% (low) and 90% (high) crossings nearest its first 50%
# crossing, in the edge's own direction: the last crossing before it and the first after.
# A bump that the input edge couples onto a lightly loaded output before the edge itself
# can cross 10% and fall back (frl_lsdn at ss, 0.02 ns and 2 fF), and a first crossing
# after time 0 would start the transition there. The output's level at time 0, below or
# above its middle, gives the edge's direction
proc frlevel::char::edge_levels {output vout} {
    set half [expr {$vout / 2.0}]
    set low [expr {0.1 * $vout}]
    set high [expr {0.9 * $vout}]
    return [list \
        "meas tran middle when v($output)=$half cross=1" \
        "if v($output)\[0\] < $half" \
        "meas tran low when v($output)=$low rise=last to=\$&middle" \
        "meas tran high when v($output)=$high rise=1 td=\$&middle" \
        else \
        "meas tran high when v($output)=$high fall=last to=\$&middle" \
        "meas tran low when v($output)=$low fall=1 td=\$&middle" \
        end]
}

# the frl lines of a run: states give key value pairs, edges one line per load
proc frlevel::char::figures {log} {
    set figures [dict create]
    set count 0
    foreach line [split [read_file $log] \n] {
        if {![string match "frl *" $line]} {
            continue
        }
        incr count
        set words [lrange $line 1 end]
        if {[llength $words] % 2 == 1} {
            set load [lindex $words 0]
            set words [lrange $words 1 end]
        } else {
            set load ""
        }
        foreach {key value} $words {
            if {![finite $value]} {
                fail $log "cannot read $key '$value' in '$line'"
            }
            if {$load eq ""} {
                dict set figures $key $value
            } else {
                dict set figures $load $key $value
            }
        }
    }
    if {!$count} {
        fail $log "has no figures"
    }
    return $figures
}

# tables from the runs: rows by slew, columns by load; with an enable, a second set
# of tables for its arc, each key prefixed enable_
proc frlevel::char::tables {results values pins} {
    set vout [rail $values $pins output]

    # function and leakage from the DC states
    set states [dict get $results states]
    set names [lmap state [states $values $pins] {lindex $state 0}]
    foreach name $names {
        foreach key [list ${name}_output ${name}_vddl ${name}_vddh] {
            if {![dict exists $states $key]} {
                fail states "has no $key"
            }
        }
    }
    set low [dict get $states low_output]
    set high [dict get $states high_output]
    set input_name [dict get $pins input name]
    if {$low < 0.1 * $vout && $high > 0.9 * $vout} {
        set function $input_name
    } elseif {$low > 0.9 * $vout && $high < 0.1 * $vout} {
        set function "!$input_name"
    } else {
        fail states "output is [format %.3f $low] V with the input low and [format %.3f $high] V with it high, which is no logic level"
    }

    # an enable clamps the output low: the function is the AND of input and enable
    if {[dict exists $pins enable]} {
        if {$function ne $input_name} {
            fail states "output is [format %.3f $low] V with the input low and [format %.3f $high] V with it high\
                and the enable high: an isolation cell's output follows its input"
        }
        foreach name {low_disabled high_disabled} {
            set level [dict get $states ${name}_output]
            if {!($level < 0.1 * $vout)} {
                fail states "output is [format %.3f $level] V in state $name, with the enable low, not low"
            }
        }
        set function "$input_name & [dict get $pins enable name]"
    }

    set leakage [dict create]
    set current [dict create]
    foreach name $names {
        foreach supply {vddl vddh} {
            set amps [dict get $states ${name}_$supply]
            dict set current $name $supply $amps
            dict set leakage $name [string toupper $supply] [expr {$amps * [dict get $values $supply] * 1e12}]
        }
    }

    set tables [dict create function $function leakage_pw $leakage]
    set tables [dict merge $tables [arc_tables $results $values $pins $current input "" \
        [expr {$function eq "!$input_name"}]]]
    if {[dict exists $pins enable]} {
        set tables [dict merge $tables [arc_tables $results $values $pins $current enable enable_ 0]]
    }
    return $tables
}

# delay, transition and energy tables and the capacitance of one driven input, from the
# runs named PREFIX(rise|fall)_SLEW; the states before and after each edge give the
# leakage that the energy leaves out: the data input moves between low and high, the
# enable between high_disabled and high
proc frlevel::char::arc_tables {results values pins current driven prefix inverting} {
    variable slews
    variable loads
    variable point
    variable start_ns
    variable settle_ns
    set vin [rail $values $pins input]
    set vout [rail $values $pins output]
    set output_supply [string tolower [dict get $pins output rail]]
    set tables [dict create]
    foreach edge {rise fall} {
        if {$driven eq "enable"} {
            set initial [expr {$edge eq "rise" ? "high_disabled" : "high"}]
            set final [expr {$edge eq "rise" ? "high" : "high_disabled"}]
        } else {
            set initial [expr {$edge eq "rise" ? "low" : "high"}]
            set final [expr {$edge eq "rise" ? "high" : "low"}]
        }
        set output_edge [expr {($edge eq "rise") != $inverting ? "rise" : "fall"}]
        set delays {}
        set transitions {}
        set energy [dict create VDDL {} VDDH {}]
        foreach slew $slews {
            set run $prefix${edge}_$slew
            if {![dict exists $results $run]} {
                fail $run "did not run"
            }
            set ramp [expr {$slew / 0.8}]
            set middle [expr {($start_ns + $ramp / 2) * 1e-9}]
            set stop [expr {($start_ns + $ramp + $settle_ns) * 1e-9}]
            set delay_row {}
            set transition_row {}
            set energy_row [dict create VDDL {} VDDH {}]
            foreach load $loads {
                set key [format %gp $load]
                foreach figure {delay low high settled q_vddl q_vddh q_input} {
                    if {![dict exists $results $run $key $figure]} {
                        fail $run "has no $figure at [format %g $load] pF"
                    }
                }
                set run_figures [dict get $results $run $key]
                set final_level [dict get $run_figures settled]
                if {abs($final_level - ($output_edge eq "rise" ? $vout : 0)) > 0.1 * $vout} {
                    fail $run "output ends at [format %.3f $final_level] V at [format %g $load] pF"
                }
                lappend delay_row [expr {[dict get $run_figures delay] * 1e9}]
                lappend transition_row [expr {abs([dict get $run_figures high] - [dict get $run_figures low]) * 1e9}]
                foreach supply {vddl vddh} {
                    set volts [dict get $values $supply]
                    set joules [expr {-[dict get $run_figures q_$supply] * $volts \
                        - [dict get $current $initial $supply] * $volts * $middle \
                        - [dict get $current $final $supply] * $volts * ($stop - $middle)}]
                    if {$supply eq $output_supply && $output_edge eq "rise"} {
                        set joules [expr {$joules - $load * 1e-12 * $volts * $volts}]
                    }
                    dict lappend energy_row [string toupper $supply] [expr {$joules * 1e12}]
                }
                if {$slew == [lindex $point 0] && $load == [lindex $point 1]} {
                    dict set tables ${prefix}capacitance_pf $edge [expr {abs([dict get $run_figures q_input]) / $vin * 1e12}]
                }
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            foreach supply {VDDL VDDH} {
                dict lappend energy $supply [dict get $energy_row $supply]
            }
        }
        dict set tables ${prefix}cell_${output_edge}_ns $delays
        dict set tables ${prefix}${output_edge}_transition_ns $transitions
        dict set tables ${prefix}${output_edge}_energy_pj $energy
    }
    return $tables
}

proc frlevel::char::json {cell corner values pins netlist tables} {
    variable slews
    variable loads
    package require json::write
    json::write indented true
    set number {apply {{value} {format %.6g $value}}}
    set table [list apply {{number rows} {
        json::write array {*}[lmap row $rows {json::write array {*}[lmap value $row {{*}$number $value}]}]
    }} $number]
    set fields [list \
        cell [json::write string $cell] \
        corner [json::write string $corner] \
        process [json::write string [dict get $values process]] \
        temp [{*}$number [dict get $values temp]] \
        vddl [{*}$number [dict get $values vddl]] \
        vddh [{*}$number [dict get $values vddh]] \
        netlist [json::write string $netlist] \
        input [json::write string [dict get $pins input name]] \
        output [json::write string [dict get $pins output name]] \
        input_rail [json::write string [dict get $pins input rail]] \
        output_rail [json::write string [dict get $pins output rail]] \
        function [json::write string [dict get $tables function]] \
        slews_ns [json::write array {*}[lmap value $slews {{*}$number $value}]] \
        loads_pf [json::write array {*}[lmap value $loads {{*}$number $value}]]]
    set prefixes {""}
    if {[dict exists $pins enable]} {
        lappend fields enable [json::write string [dict get $pins enable name]]
        lappend prefixes enable_
    }
    foreach prefix $prefixes {
        foreach key {cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns} {
            lappend fields $prefix$key [{*}$table [dict get $tables $prefix$key]]
        }
        foreach key {rise_energy_pj fall_energy_pj} {
            lappend fields $prefix$key [json::write object \
                VDDL [{*}$table [dict get $tables $prefix$key VDDL]] \
                VDDH [{*}$table [dict get $tables $prefix$key VDDH]]]
        }
        lappend fields ${prefix}capacitance_pf [json::write object \
            rise [{*}$number [dict get $tables ${prefix}capacitance_pf rise]] \
            fall [{*}$number [dict get $tables ${prefix}capacitance_pf fall]]]
    }
    set states {}
    dict for {state leakage} [dict get $tables leakage_pw] {
        lappend states $state [json::write object \
            VDDL [{*}$number [dict get $leakage VDDL]] \
            VDDH [{*}$number [dict get $leakage VDDH]]]
    }
    lappend fields leakage_pw [json::write object {*}$states]
    return [json::write object {*}$fields]
}
