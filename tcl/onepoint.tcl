# frlevel onepoint CELL CORNER: figures of the characterisation that signoff does not
# simulate again, checked at one table point, and the Liberty timing of the arc at the
# grid's heaviest load (doc/characterisation.rst)

namespace eval frlevel::onepoint {
    namespace path ::frlevel

    # table point: input slew (10 to 90%) in ns and load in pF
    variable slew 0.1
    variable load 0.03
    variable tolerance 0.05

    # input capacitance over the hand figure from gate areas and wiring
    variable band {0.6 1.4}

    # toggle run: period and maximum step, in s
    variable period 10e-9
    variable step 5e-12

    # timing run: A high for width, the characterisation's settle time. The Liberty's
    # delays and transitions agree with this run within 0.1%, so 1% still fails the
    # neighbouring slew row of frl_lsup_dcvs (1.3 to 3.6% away at tt) as well as a swapped edge
    variable width 20e-9
    variable timing_tolerance 0.01

    # the second timing run is made at the grid's fastest slew and lightest load, where the
    # input edge couples most onto Y, with the characterisation's own step: its 10 ps
    # reads the fastest output edges up to 1.2% slow against 5 ps (frl_lsup_dcvs_x4's
    # falling edge at 2 fF, 87.7 against 86.6 ps), so this run checks how the tables read
    # an edge, and the run at the heaviest load how far the step moves it

    # leakage run: supplies and A ramp up over the first ns; the current is averaged
    # over the second half, whose two quarters must agree within settle
    variable hold 1e-6
    variable settle 0.01

    # a supply that no device draws from, as VDDH passes through frl_lsdn, gives leakage
    # and energy of 1e-25 or less (W, J), ngspice's rounding; figures both within this of
    # zero agree, and any figure that a device draws is ten orders of magnitude above it
    variable nil 1e-21

    variable epsilon0 8.854e-12
    variable oxide_permittivity 3.9
}

proc frlevel::onepoint {cell corner args} {
    set jobs [exec nproc]
    set file [path build char $corner $cell.json]
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        if {$word eq "-j"} {
            set jobs [job_count [lindex $args [incr index]]]
        } elseif {$word eq "-json"} {
            set file [file normalize [lindex $args [incr index]]]
        } else {
            fail $word "is no option of frlevel onepoint"
        }
    }
    return [onepoint::check $cell $corner $file $jobs]
}

# the characterisation at the table point and the Liberty timing at the heaviest load
# against the second simulation, and the input capacitance against the hand figure;
# prints a table and returns 1 if any row fails
proc frlevel::onepoint::check {cell corner file {jobs 2} {out stdout}} {
    variable slew
    variable load
    set char [read_char $file $cell $corner]
    set values [dict get [corners::read] corners $corner]
    set rails [list [dict get $char input_rail] [dict get $char output_rail]]
    if {[list [dict get $char input] [dict get $char output]] ne {A Y}} {
        fail $file "input and output are not A and Y"
    }

    set heaviest [dict get $char heaviest]
    set lightest [dict get $char lightest]
    set light_slew [dict get $char fastest]
    set library [liberty::library_file $corner]
    dict set char library $library
    dict set char timing [read_library $library $cell $corner $heaviest]
    dict set char timing_light [read_library $library $cell $corner $lightest $light_slew]

    set netlist [extracted::read [path [dict get $char netlist]] $cell]
    if {[lsort [dict get $netlist ports]] ne [lsort {A Y VDDL VDDH VSS IOVSS}]} {
        fail [path [dict get $char netlist]] "ports of $cell are not A Y VDDL VDDH VSS IOVSS"
    }
    set kit [dict get [template::read [path template pad_slice.tcl]] kit]
    set hand [hand [path cells $cell $cell.cdl] $cell A $netlist $kit [dict get $values process]]

    set folder [path build onepoint $corner $cell]
    set second [simulate $netlist $kit $values $rails $folder $jobs [list [dict get $char function] $heaviest] \
        [list [dict get $char function] $lightest $light_slew [expr {$::frlevel::char::step_ps * 1e-12}]]]

    puts $out "one-point check of $cell at $corner: slew $slew ns, load $load pF"
    puts $out "netlist: [dict get $char netlist], characterisation: [string map [list [path]/ {}] $file]"
    return [report $char $second $hand $out]
}

# reading the characterisation

# the characterisation as the Liberty writer reads and checks it, at the table point, in
# volts, watts, joules and farads
proc frlevel::onepoint::read_char {file cell corner} {
    variable slew
    variable load
    set settings [corners::read]
    if {![dict exists $settings corners $corner]} {
        fail [path corners.tcl] "has no corner $corner"
    }
    set cell_settings [liberty::cell_settings $cell]
    set tables [liberty::read_char $file $cell $corner [dict get $settings corners $corner] $cell_settings]

    set char [dict create function [dict get $tables function] netlist [dict get $tables netlist]]
    foreach key {input output input_rail output_rail} {
        dict set char $key [dict get $cell_settings $key]
    }
    set row [grid_index $file slews_ns [dict get $tables slews] $slew]
    set column [grid_index $file loads_pf [dict get $tables loads] $load]
    dict set char heaviest [lindex [dict get $tables loads] end]
    dict set char lightest [lindex [dict get $tables loads] 0]
    dict set char fastest [lindex [dict get $tables slews] 0]
    foreach supply {VDDL VDDH} {
        set sum 0.0
        foreach edge {rise fall} {
            set sum [expr {$sum + [lindex [dict get $tables ${edge}_energy_pj $supply] $row $column] * 1e-12}]
        }
        dict set char energy $supply $sum
        foreach state {low high} {
            dict set char leakage $state $supply [expr {[dict get $tables leakage $state $supply] * 1e-12}]
        }
    }
    foreach edge {rise fall} {
        dict set char capacitance $edge [expr {[dict get $tables capacitance $edge] * 1e-12}]
    }
    return $char
}

proc frlevel::onepoint::grid_index {file key values wanted} {
    set index [lsearch -exact -real $values $wanted]
    if {$index < 0} {
        fail $file "$key has no point at $wanted"
    }
    return $index
}

# the Liberty's cell_rise, cell_fall, rise_transition and fall_transition of the arc A to
# Y at the given load (pF) and slew (ns, the table point's by default), in s; both must be
# points of the tables
proc frlevel::onepoint::read_library {file cell corner load {slew ""}} {
    if {$slew eq ""} {
        set slew [set [namespace current]::slew]
    }
    if {![file exists $file]} {
        fail $file "is missing: run frlevel liberty $corner"
    }
    set parsed [verilog::read_liberty $file]
    set group [verilog::cell_group $file $parsed $cell]
    set pin [verilog::group $file [lindex $group 3] pin Y "cell $cell"]
    set timing [lmap group [verilog::groups [lindex $pin 3] timing] {
        expr {[verilog::attribute [lindex $group 3] related_pin] eq "A" ? $group : [continue]}
    }]
    if {[llength $timing] != 1} {
        fail $file "pin Y of $cell has [llength $timing] timing groups from A"
    }

    set arc "the arc A to Y of $cell"
    set figures [dict create]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set table [verilog::table $file $parsed [lindex $timing 0] $kind $arc]
        set row [table_index $file "$kind of $arc" index_1 [dict get $table index_1] $slew ns]
        set column [table_index $file "$kind of $arc" index_2 [dict get $table index_2] $load pF]
        dict set figures $kind [expr {[lindex [dict get $table values] $row $column] * 1e-9}]
    }
    return $figures
}

proc frlevel::onepoint::table_index {file what key values wanted unit} {
    set index [lsearch -exact [lmap value $values {expr {abs($value - $wanted) < 1e-9}}] 1]
    if {$index < 0} {
        fail $file "$what: $key has no point at $wanted $unit"
    }
    return $index
}

# hand figure of the input capacitance

# oxide thickness of a kit device at a process corner, in m: the model card's toxo times
# the corner's factor
proc frlevel::onepoint::oxide {kit model process} {
    if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model -> thickness type]} {
        fail $model "is not a kit transistor"
    }
    set models [file join [kit_dir $kit] libs.tech ngspice models]
    set card sg13g2_${thickness}_${type}_psp
    set file [file join $models sg13g2_mos${thickness}_parm.lib]
    set base ""
    foreach entry [cdl::lines $file] {
        lassign $entry number line words
        if {[string tolower [lindex $words 0]] eq ".model" && [lindex $words 1] eq $card} {
            if {![regexp {\mtoxo\s*=\s*'?\s*([0-9.eE+-]+)\s*\*\s*(\w+)\s*'} $line -> base factor_name]
                || ![finite $base]} {
                fail $file "line $number: cannot read toxo of $card"
            }
            break
        }
    }
    if {$base eq ""} {
        fail $file "has no model $card"
    }

    set file [file join $models cornerMOS${thickness}.lib]
    set inside 0
    foreach entry [cdl::lines $file] {
        lassign $entry number line words
        set head [string tolower [lindex $words 0]]
        if {$head eq ".lib"} {
            set inside [expr {[lindex $words 1] eq "mos_$process"}]
        } elseif {$head eq ".endl"} {
            set inside 0
        } elseif {$inside && $head eq ".param" && [regexp {^\S+\s+(\w+)\s*=\s*(\S+)} $line -> name value]
                && $name eq $factor_name} {
            if {![finite $value]} {
                fail $file "line $number: $name is not a number: '$value'"
            }
            return [expr {$base * $value}]
        }
    }
    fail $file "section mos_$process has no $factor_name"
}

# every gate on the net, as W L m times the oxide capacitance per area, and the net's
# wiring capacitance in the extracted netlist
proc frlevel::onepoint::hand {cdl cell net netlist kit process} {
    variable epsilon0
    variable oxide_permittivity
    set devices {}
    set gates 0.0
    dict for {name device} [dict get [cdl::read $cdl $cell] devices] {
        if {[dict get $device g] ne $net} {
            continue
        }
        set model [dict get $device model]
        set tox [oxide $kit $model $process]
        set cox [expr {$oxide_permittivity * $epsilon0 / $tox}]
        set area [expr {[dict get $device w] * [dict get $device l] * [dict get $device m]}]
        set capacitance [expr {$area * 1e-12 * $cox}]
        lappend devices [dict create name $name model $model area $area tox $tox cox $cox capacitance $capacitance]
        set gates [expr {$gates + $capacitance}]
    }
    if {![llength $devices]} {
        fail $cdl "$cell has no gate on $net"
    }
    set totals [dict get [extracted::wiring $netlist] totals]
    if {![dict exists $totals $net]} {
        fail $net "has no wiring capacitance in the extracted netlist"
    }
    set wiring [dict get $totals $net]
    return [dict create devices $devices gates $gates wiring $wiring total [expr {$gates + $wiring}]]
}

# the second simulation

# the runs of the check; the timing run takes Y's function of A and the load in pF, and is
# left out without them
proc frlevel::onepoint::simulate {netlist kit values rails folder jobs {timing {}} {light {}}} {
    set elements [dict get [size::extracted_elements $netlist] lines]
    set decks [list \
        leakage_low [leakage_deck $elements $values $rails 0] \
        leakage_high [leakage_deck $elements $values $rails 1] \
        toggle [toggle_deck $elements $values $rails]]
    if {[llength $timing]} {
        lappend decks timing [timing_deck $elements $values $rails {*}$timing]
    }
    if {[llength $light]} {
        lappend decks timing_light [timing_deck $elements $values $rails {*}$light]
    }
    set folders [dict create]
    foreach {name body} $decks {
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        write_file [file join $run .spiceinit] [size::spiceinit $kit]
        write_file [file join $run deck.sp] $body
        dict set folders $name $run
    }
    set failed [size::simulate [dict values $folders] $jobs]
    foreach run $failed {
        fail [file join $run ngspice.log] "ngspice failed"
    }
    set result [measure $folders $values $rails]
    if {[dict exists $folders timing]} {
        dict set result timing [timing_figures [dict get $folders timing]]
    }
    if {[dict exists $folders timing_light]} {
        dict set result timing_light [timing_figures [dict get $folders timing_light]]
    }
    return $result
}

proc frlevel::onepoint::header {title elements values {output_load ""}} {
    variable load
    if {$output_load eq ""} {
        set output_load $load
    }
    return [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".lib cornerMOShv.lib mos_[dict get $values process]" \
        ".temp [dict get $values temp]" \
        {*}$elements \
        "cl y 0 [format %g [expr {$output_load * 1e-12}]]" \
        "vss vss 0 0" \
        "viovss iovss 0 0"]
}

# the supplies and A rise together from 0, and the cell settles into the state that A
# holds; gear integration, because trapezoidal ringing puts nA of noise on a pA current
proc frlevel::onepoint::leakage_deck {elements values rails high} {
    variable hold
    set in [dict get $values [string tolower [lindex $rails 0]]]
    set state [expr {$high ? "high" : "low"}]
    set lines [header "one-point leakage, A $state" $elements $values]
    foreach supply {vddl vddh} {
        lappend lines "$supply $supply 0 pwl(0 0 1n [dict get $values $supply])"
    }
    set half [expr {$hold / 2}]
    set quarter [expr {$hold * 3 / 4}]
    lappend lines "va a 0 pwl(0 0 1n [expr {$high ? $in : 0}])" \
        .option\ method=gear .control "tran 5n [format %g $hold] 0 5n"
    foreach supply {vddl vddh} {
        lappend lines \
            "meas tran first_$supply integ i($supply) from=[format %g $half] to=[format %g $quarter]" \
            "meas tran second_$supply integ i($supply) from=[format %g $quarter] to=[format %g $hold]" \
            "echo frl first_$supply \$&first_$supply" "echo frl second_$supply \$&second_$supply"
    }
    lappend lines "meas tran y_end find v(y) at=[format %g $hold]" "echo frl y_end \$&y_end" .endc .end
    return [join $lines \n]\n
}

# A toggles from a settled low; the second period is measured, one ns before its rising
# edge to one ns before the next period's
proc frlevel::onepoint::toggle_deck {elements values rails} {
    variable slew
    variable period
    variable step
    set in [dict get $values [string tolower [lindex $rails 0]]]
    set ramp [expr {$slew * 1e-9 / 0.8}]
    set start [expr {$period + 1e-9}]
    set middle [expr {$start + $period / 2}]
    set stop [expr {$start + $period}]
    set lines [header "one-point energy, A toggled" $elements $values]
    foreach supply {vddl vddh} {
        lappend lines "$supply $supply 0 [dict get $values $supply]"
    }
    lappend lines [format "va a 0 pulse(0 %g 2n %g %g %g %g)" $in $ramp $ramp [expr {$period / 2 - $ramp}] $period] \
        .control [format "tran %g %g 0 %g" $step [expr {$stop + 1e-9}] $step]
    foreach supply {vddl vddh} {
        lappend lines "meas tran charge_$supply integ i($supply) from=[format %g $start] to=[format %g $stop]" \
            "echo frl charge_$supply \$&charge_$supply"
    }
    lappend lines \
        "meas tran charge_rise integ i(va) from=[format %g $start] to=[format %g $middle]" \
        "meas tran charge_fall integ i(va) from=[format %g $middle] to=[format %g $stop]" \
        "meas tran y_rise find v(y) at=[format %g $middle]" \
        "meas tran y_fall find v(y) at=[format %g $stop]"
    foreach key {charge_rise charge_fall y_rise y_fall} {
        lappend lines "echo frl $key \$&$key"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# A rises from the operating point with A low, as every edge of the characterisation
# starts from an operating point, and falls after width; Y and the latch have settled by
# then, so the falling edge starts from the same state as the characterisation's
proc frlevel::onepoint::timing_deck {elements values rails function load {slew ""} {step ""}} {
    if {$slew eq ""} {
        set slew [set [namespace current]::slew]
    }
    if {$step eq ""} {
        set step [set [namespace current]::step]
    }
    variable width
    set in [dict get $values [string tolower [lindex $rails 0]]]
    set out [dict get $values [string tolower [lindex $rails 1]]]
    set ramp [expr {$slew * 1e-9 / 0.8}]
    set start 1e-9
    set stop [expr {$start + 2 * ($ramp + $width)}]
    set lines [header "one-point timing, A pulsed" $elements $values $load]
    foreach supply {vddl vddh} {
        lappend lines "$supply $supply 0 [dict get $values $supply]"
    }
    lappend lines [format "va a 0 dc 0 pulse(0 %g %g %g %g %g 1)" $in $start $ramp $ramp $width] \
        .control [format "tran %g %g 0 %g" $step $stop $step]

    # Y rises on the rising edge of A, or on its falling edge when Y is !A
    lassign [expr {$function eq "!A" ? {fall rise} : {rise fall}}] rising falling
    set half_in [format %g [expr {$in / 2.0}]]
    set half_out [format %g [expr {$out / 2.0}]]
    set low [format %g [expr {0.1 * $out}]]
    set high [format %g [expr {0.9 * $out}]]
    # each transition from the 10% and 90% crossings nearest the edge's 50% crossing, in
    # its own direction, so that a bump coupled onto Y before the edge is not counted
    lappend lines \
        "meas tran cell_rise trig v(a) val=$half_in $rising=1 targ v(y) val=$half_out rise=1" \
        "meas tran cell_fall trig v(a) val=$half_in $falling=1 targ v(y) val=$half_out fall=1" \
        "meas tran middle_rise when v(y)=$half_out rise=1" \
        "meas tran middle_fall when v(y)=$half_out fall=1" \
        "meas tran rise_low when v(y)=$low rise=last to=\$&middle_rise" \
        "meas tran rise_high when v(y)=$high rise=1 td=\$&middle_rise" \
        "meas tran fall_high when v(y)=$high fall=last to=\$&middle_fall" \
        "meas tran fall_low when v(y)=$low fall=1 td=\$&middle_fall" \
        "let rise_transition = rise_high - rise_low" \
        "let fall_transition = fall_low - fall_high"
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        lappend lines "echo frl $key \$&$key"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# figures of the three runs: a supply current is -i(source); energies less leakage and,
# on the output's rail, less C V^2 of the load
proc frlevel::onepoint::measure {folders values rails} {
    variable hold
    variable settle
    variable period
    variable load
    lassign $rails in_rail out_rail
    set in [dict get $values [string tolower $in_rail]]
    set out [dict get $values [string tolower $out_rail]]
    set result [dict create]

    set levels {}
    foreach state {low high} {
        set folder [dict get $folders leakage_$state]
        set figures [figures $folder {first_vddl second_vddl first_vddh second_vddh y_end}]
        foreach supply {VDDL VDDH} {
            set name [string tolower $supply]
            set first [expr {-[dict get $figures first_$name] / ($hold / 4)}]
            set second [expr {-[dict get $figures second_$name] / ($hold / 4)}]
            if {abs($first - $second) > $settle * max(abs($first), abs($second)) + 1e-15} {
                fail [file join $folder ngspice.log] [format "%s has not settled: %.4g A, then %.4g A" \
                    $supply $first $second]
            }
            dict set result leakage $state $supply [expr {($first + $second) / 2 * [dict get $values $name]}]
        }
        lappend levels [level [dict get $figures y_end] $out]
    }
    dict set result function [logic {*}$levels]

    set folder [dict get $folders toggle]
    set figures [figures $folder {charge_vddl charge_vddh charge_rise charge_fall y_rise y_fall}]
    dict set result toggled [logic [level [dict get $figures y_fall] $out] [level [dict get $figures y_rise] $out]]
    foreach supply {VDDL VDDH} {
        set name [string tolower $supply]
        set voltage [dict get $values $name]
        set leakage [expr {([dict get $result leakage low $supply] + [dict get $result leakage high $supply]) / 2}]
        set energy [expr {-[dict get $figures charge_$name] * $voltage - $leakage * $period}]
        if {$supply eq $out_rail} {
            set energy [expr {$energy - $load * 1e-12 * $out * $out}]
        }
        dict set result energy $supply $energy
    }
    dict set result capacitance rise [expr {-[dict get $figures charge_rise] / $in}]
    dict set result capacitance fall [expr {[dict get $figures charge_fall] / $in}]
    return $result
}

proc frlevel::onepoint::timing_figures {folder} {
    set keys {cell_rise cell_fall rise_transition fall_transition}
    set figures [figures $folder $keys]
    return [dict filter $figures script {key value} {expr {$key in $keys}}]
}

# the wanted figures of a run's log, each a finite number
proc frlevel::onepoint::figures {folder keys} {
    set figures [size::figures $folder]
    set missing [lmap key $keys {expr {[dict exists $figures $key] ? [continue] : $key}}]
    if {[llength $missing]} {
        fail [file join $folder ngspice.log] "gives no number for [join $missing {, }]"
    }
    return $figures
}

proc frlevel::onepoint::level {voltage rail} {
    if {$voltage < 0.1 * $rail} {
        return 0
    }
    if {$voltage > 0.9 * $rail} {
        return 1
    }
    return x
}

# Y's function of A from Y with A low and with A high
proc frlevel::onepoint::logic {low high} {
    switch -- "$low$high" {
        01 { return A }
        10 { return !A }
        default { return none }
    }
}

# comparison and report

# a row of figure, supply, characterisation, second run, difference and verdict; the
# difference is taken over the second run's figure
proc frlevel::onepoint::row {label supply theirs ours tolerance} {
    variable nil
    if {abs($theirs) <= $nil && abs($ours) <= $nil} {
        return [list $label $supply $theirs $ours 0.0 pass]
    }
    set difference [expr {$ours == 0 ? "" : ($theirs - $ours) / abs($ours)}]
    set verdict [expr {$difference ne "" && abs($difference) <= $tolerance ? "pass" : "fail"}]
    return [list $label $supply $theirs $ours $difference $verdict]
}

proc frlevel::onepoint::compare {char second} {
    variable tolerance
    set rows {}
    foreach {label key} {"leakage, A low" {leakage low} "leakage, A high" {leakage high} "energy, rise + fall" energy} {
        foreach supply {VDDL VDDH} {
            lappend rows [row $label $supply [dict get $char {*}$key $supply] [dict get $second {*}$key $supply] $tolerance]
        }
    }
    return $rows
}

# the Liberty's timing figures against the timing run's
proc frlevel::onepoint::compare_timing {library second} {
    variable timing_tolerance
    return [lmap kind {cell_rise cell_fall rise_transition fall_transition} {
        row $kind "" [dict get $library $kind] [dict get $second $kind] $timing_tolerance
    }]
}

# the row whose difference is largest in magnitude, or the first that has none
proc frlevel::onepoint::worst {rows} {
    set worst {}
    foreach row $rows {
        set difference [lindex $row 4]
        if {$difference eq ""} {
            return $row
        }
        if {$worst eq "" || abs($difference) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# the input capacitance of each edge over the hand figure, from the characterisation and
# from the second run
proc frlevel::onepoint::ratios {char second hand} {
    variable band
    lassign $band low high
    set rows {}
    foreach {source figures} [list characterisation $char "second run" $second] {
        foreach edge {rise fall} {
            set value [dict get $figures capacitance $edge]
            set ratio [expr {$value / [dict get $hand total]}]
            lappend rows [list $source $edge $value $ratio [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]]
        }
    }
    return $rows
}

proc frlevel::onepoint::report {char second hand out} {
    variable slew
    variable tolerance
    variable timing_tolerance
    variable band
    set status 0
    puts $out [format "%-20s %-6s %14s %14s %11s  %s" figure supply characterisation "second run" difference verdict]
    set rows [compare $char $second]
    foreach row $rows {
        lassign $row label supply theirs ours difference verdict
        set unit [expr {[string match energy* $label] ? "fJ" : "pW"}]
        set scale [expr {$unit eq "fJ" ? 1e15 : 1e12}]
        puts $out [format "%-20s %-6s %11.3f %s %11.3f %s %10s  %s" $label $supply [expr {$theirs * $scale}] $unit \
            [expr {$ours * $scale}] $unit [percent $difference] $verdict]
        if {$verdict ne "pass"} {
            set status 1
        }
    }
    lassign [worst $rows] label supply theirs ours difference
    puts $out "largest difference: [percent $difference] ($label, $supply), limit [format %g [expr {$tolerance * 100}]]%"

    foreach {label key} {function function "Y toggled as" toggled} {
        set verdict [expr {[dict get $second $key] eq [dict get $char function] ? "pass" : "fail"}]
        puts $out [format "%-20s %-6s %14s %14s %11s  %s" $label "" [dict get $char function] [dict get $second $key] "" $verdict]
        if {$verdict ne "pass"} {
            set status 1
        }
    }

    foreach {key point_slew load note} [list timing $slew [dict get $char heaviest] "the grid's heaviest" \
            timing_light [dict get $char fastest] [dict get $char lightest] "the grid's fastest slew and lightest load"] {
        puts $out "Liberty [string map [list [path]/ {}] [dict get $char library]], A to Y at slew $point_slew ns,\
            load $load pF ($note):"
        set rows [compare_timing [dict get $char $key] [dict get $second $key]]
        foreach row $rows {
            lassign $row label supply theirs ours difference verdict
            puts $out [format "%-20s %-6s %11.4f ns %11.4f ns %10s  %s" $label "" [expr {$theirs * 1e9}] \
                [expr {$ours * 1e9}] [percent $difference] $verdict]
            if {$verdict ne "pass"} {
                set status 1
            }
        }
        lassign [worst $rows] label supply theirs ours difference
        puts $out "largest difference: [percent $difference] ($label), limit [format %g [expr {$timing_tolerance * 100}]]%"
    }

    puts $out "input capacitance of A by hand (fF):"
    foreach device [dict get $hand devices] {
        puts $out [format "  %-4s %-13s %6.3f um2 x %6.3f fF/um2 (tox %.4g nm) = %6.3f" [dict get $device name] \
            [dict get $device model] [dict get $device area] [expr {[dict get $device cox] * 1e3}] \
            [expr {[dict get $device tox] * 1e9}] [expr {[dict get $device capacitance] * 1e15}]]
    }
    puts $out [format "  wiring %.3f, total %.3f" [expr {[dict get $hand wiring] * 1e15}] [expr {[dict get $hand total] * 1e15}]]
    foreach row [ratios $char $second $hand] {
        lassign $row source edge value ratio verdict
        puts $out [format "  %-16s %-4s %7.3f fF, %.3f of the hand figure (band %s to %s)  %s" \
            $source $edge [expr {$value * 1e15}] $ratio {*}$band $verdict]
        if {$verdict ne "pass"} {
            set status 1
        }
    }
    return $status
}

proc frlevel::onepoint::percent {difference} {
    if {$difference eq ""} {
        return "no figure"
    }
    return [format %+.2f%% [expr {$difference * 100}]]
}
