# frlevel liberty CORNER: one library of every converter, from its characterisation

namespace eval frlevel::liberty {
    namespace path ::frlevel

    # supply ports of a converter: pg_type, voltage_map name and the corner's setting
    variable supplies {
        VDDL {primary_power VDDL vddl}
        VDDH {primary_power VDDH vddh}
        VSS {primary_ground VSS 0}
        IOVSS {primary_ground VSS 0}
    }

    variable keys {cell corner process temp vddl vddh netlist input output input_rail output_rail
        function slews_ns loads_pf cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns
        rise_energy_pj fall_energy_pj capacitance_pf leakage_pw}

    # a cell with an isolation enable has these too, for the enable's arc
    variable enable_keys {enable enable_cell_rise_ns enable_cell_fall_ns enable_rise_transition_ns
        enable_fall_transition_ns enable_rise_energy_pj enable_fall_energy_pj enable_capacitance_pf}
    variable grid 6
}

# a decimal number as JSON writes it; no octal, hex, NaN or infinity
proc frlevel::liberty::number {file what text} {
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text]
        || !([string is double -strict $text] && abs($text) < 1e30)} {
        fail $file "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# the statements of cells/CELL/liberty.tcl, one a line, # starting a comment
proc frlevel::liberty::read_settings {file} {
    set text [read_file $file]
    set settings [dict create pins {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "line $number"
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set statement [lindex $words 0]
        set arguments [lrange $words 1 end]
        if {$statement ne "pin" && [dict exists $settings $statement]} {
            fail $file "$where: $statement is stated twice"
        }
        switch -- $statement {
            pin {
                if {[llength $arguments] != 4} {
                    fail $file "$where: pin takes a name, a direction, a power pin and a ground pin"
                }
                lassign $arguments name direction power ground
                if {$direction ni {input output}} {
                    fail $file "$where: pin $name: the direction is input or output, not '$direction'"
                }
                if {[dict exists $settings pins $name]} {
                    fail $file "$where: pin $name is stated twice"
                }
                dict set settings pins $name [dict create direction $direction power $power ground $ground]
            }
            enable {
                if {[llength $arguments] != 1} {
                    fail $file "$where: enable takes the name of one input pin"
                }
                dict set settings $statement [lindex $arguments 0]
            }
            level_shifter_type {
                if {[llength $arguments] != 1 || $arguments ni {LH HL}} {
                    fail $file "$where: level_shifter_type is LH or HL, not '$arguments'"
                }
                dict set settings $statement $arguments
            }
            loads {
                variable grid
                if {[llength $arguments] != $grid} {
                    fail $file "$where: loads takes $grid loads on the output in pF"
                }
                set values [lmap text $arguments {number $file "$where: loads" $text}]
                foreach value $values previous [concat 0 [lrange $values 0 end-1]] {
                    if {$value <= $previous} {
                        fail $file "$where: loads must rise from above 0, not [join $arguments { }]"
                    }
                }
                dict set settings $statement $values
            }
            input_voltage_range - output_voltage_range {
                if {[llength $arguments] != 2} {
                    fail $file "$where: $statement takes a lowest and a highest voltage"
                }
                lassign $arguments low high
                set low [number $file "$where: $statement" $low]
                set high [number $file "$where: $statement" $high]
                if {$low >= $high} {
                    fail $file "$where: $statement runs from $low down to $high V"
                }
                dict set settings $statement [list $low $high]
            }
            default {
                fail $file "$where: unknown statement '$statement'"
            }
        }
    }

    foreach statement {level_shifter_type input_voltage_range output_voltage_range} {
        if {![dict exists $settings $statement]} {
            fail $file "states no $statement"
        }
    }
    # the characterisation's loads, where the cell states its own
    if {![dict exists $settings loads]} {
        dict set settings loads {}
    }
    # an isolation enable is an input on the data input's rails, and not the data input
    set enable [expr {[dict exists $settings enable] ? [dict get $settings enable] : ""}]
    dict set settings enable $enable
    if {$enable ne ""} {
        if {![dict exists $settings pins $enable] || [dict get $settings pins $enable direction] ne "input"} {
            fail $file "enable $enable is not an input pin stated here"
        }
    }
    foreach direction {input output} {
        set names {}
        dict for {name pin} [dict get $settings pins] {
            if {[dict get $pin direction] eq $direction && $name ne $enable} {
                lappend names $name
            }
        }
        if {[llength $names] != 1} {
            fail $file "states [llength $names] ${direction}s[expr {$enable ne "" && $direction eq "input" ? " besides the enable" : ""}];\
                a converter has exactly one"
        }
        set pin [dict get $settings pins $names]
        dict set settings $direction $names
        dict set settings ${direction}_rail [dict get $pin power]
        dict set settings ${direction}_ground [dict get $pin ground]
    }
    if {$enable ne ""} {
        foreach key {power ground} {
            if {[dict get $settings pins $enable $key] ne [dict get $settings pins [dict get $settings input] $key]} {
                fail $file "enable $enable: its $key pin [dict get $settings pins $enable $key] is not that of\
                    the input [dict get $settings input]"
            }
        }
    }
    return $settings
}

# pins, rails, type and ranges of a converter, checked against its CDL and every corner
proc frlevel::liberty::cell_settings {cell} {
    set file [path cells $cell liberty.tcl]
    if {![file exists $file]} {
        fail $file "is missing: the cell has no Liberty settings"
    }
    set settings [read_settings $file]
    set ports [dict get [cdl::read [path cells $cell $cell.cdl] $cell] ports]

    variable supplies
    dict for {name pin} [dict get $settings pins] {
        if {$name ni $ports} {
            fail $file "pin $name is not a port of $cell"
        }
        if {[dict exists $supplies $name]} {
            fail $file "pin $name is a supply"
        }
        foreach {key kind} {power primary_power ground primary_ground} {
            set rail [dict get $pin $key]
            if {$rail ni $ports || ![dict exists $supplies $rail]
                    || [lindex [dict get $supplies $rail] 0] ne $kind} {
                fail $file "pin $name: $rail is not a $kind port of $cell"
            }
        }
    }
    set rails {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend rails $port
        } elseif {![dict exists $settings pins $port]} {
            fail $file "port $port of $cell is neither a pin here nor a supply"
        }
    }
    dict set settings ports $ports
    dict set settings supplies $rails

    check_corners $file $cell $settings [corners::read]
    return $settings
}

# every corner's input and output rail within the ranges, and on the side that the type says
proc frlevel::liberty::check_corners {file cell settings corners} {
    variable supplies
    set input_rail [dict get $settings input_rail]
    set output_rail [dict get $settings output_rail]
    set type [dict get $settings level_shifter_type]
    dict for {name corner} [dict get $corners corners] {
        set input [dict get $corner [lindex [dict get $supplies $input_rail] 2]]
        set output [dict get $corner [lindex [dict get $supplies $output_rail] 2]]
        foreach {range voltage rail} [list input_voltage_range $input $input_rail \
                output_voltage_range $output $output_rail] {
            lassign [dict get $settings $range] low high
            if {$voltage < $low - 1e-9 || $voltage > $high + 1e-9} {
                fail $file "cell $cell, corner $name: $range $low to $high V does not hold $rail at $voltage V"
            }
        }
        if {$type eq "LH" && !($input < $output)} {
            fail $file "cell $cell, corner $name: level_shifter_type LH, but the input rail\
                $input_rail ($input V) is not below the output rail $output_rail ($output V)"
        }
        if {$type eq "HL" && !($input > $output)} {
            fail $file "cell $cell, corner $name: level_shifter_type HL, but the input rail\
                $input_rail ($input V) is not above the output rail $output_rail ($output V)"
        }
    }
}

# an object of the JSON with exactly the given keys
proc frlevel::liberty::object {file what value keys} {
    if {[catch {dict keys $value} present]
            || [lsort $present] ne [lsort $keys] || [dict size $value] != [llength $keys]} {
        fail $file "$what must hold exactly [join $keys {, }]"
    }
    return $value
}

proc frlevel::liberty::vector {file what value} {
    variable grid
    if {[catch {llength $value} count] || $count != $grid} {
        fail $file "$what must hold $grid numbers"
    }
    set numbers {}
    foreach text $value {
        set number [number $file $what $text]
        if {$number <= 0 || ([llength $numbers] && $number <= [lindex $numbers end])} {
            fail $file "$what must rise from above zero"
        }
        lappend numbers $number
    }
    return $numbers
}

proc frlevel::liberty::table {file what value {positive 0}} {
    variable grid
    if {[catch {llength $value} count] || $count != $grid} {
        fail $file "$what must have $grid rows, one for each slew"
    }
    set rows {}
    set index 0
    foreach row $value {
        incr index
        if {[catch {llength $row} count] || $count != $grid} {
            fail $file "$what: row $index must have $grid values, one for each load"
        }
        set numbers {}
        foreach text $row {
            set number [number $file "$what, row $index" $text]
            if {$positive && $number <= 0} {
                fail $file "$what, row $index: $text is not above zero"
            }
            lappend numbers $number
        }
        lappend rows $numbers
    }
    return $rows
}

# build/char/CORNER/CELL.json, checked against corners.tcl and the cell's settings
proc frlevel::liberty::read_char {file cell name corner settings} {
    package require json
    if {![file exists $file]} {
        fail $file "is missing: run frlevel char $cell $name"
    }
    set text [read_file $file]
    if {![json::validate $text] || [string index [string trim $text] 0] ne "\{"
            || [catch {json::json2dict $text} data]} {
        fail $file "is not a JSON object"
    }

    variable keys
    variable enable_keys
    set enable [dict get $settings enable]
    set wanted [concat $keys [expr {$enable ne "" ? $enable_keys : {}}]]
    foreach key $wanted {
        if {![dict exists $data $key]} {
            fail $file "has no $key"
        }
    }
    foreach key [dict keys $data] {
        if {$key ni $wanted} {
            fail $file "has the unknown key $key"
        }
    }

    foreach {key expected} [list cell $cell corner $name process [dict get $corner process]] {
        if {[dict get $data $key] ne $expected} {
            fail $file "$key is '[dict get $data $key]', but corners.tcl gives '$expected'"
        }
    }
    foreach key {temp vddl vddh} {
        set value [number $file $key [dict get $data $key]]
        if {abs($value - [dict get $corner $key]) > 1e-6} {
            fail $file "$key is $value, but corner $name of corners.tcl has [dict get $corner $key]"
        }
    }
    foreach key {input output input_rail output_rail} {
        if {[dict get $data $key] ne [dict get $settings $key]} {
            fail $file "$key is '[dict get $data $key]', but the cell's liberty.tcl gives '[dict get $settings $key]'"
        }
    }
    set input [dict get $settings input]
    if {$enable ne ""} {
        if {[dict get $data enable] ne $enable} {
            fail $file "enable is '[dict get $data enable]', but the cell's liberty.tcl gives '$enable'"
        }
        if {[dict get $data function] ne "$input & $enable"} {
            fail $file "function '[dict get $data function]' is not '$input & $enable'"
        }
    } elseif {[dict get $data function] ni [list $input !$input]} {
        fail $file "function '[dict get $data function]' is neither $input nor !$input"
    }

    set char [dict create function [dict get $data function] netlist [dict get $data netlist]]
    dict set char slews [vector $file slews_ns [dict get $data slews_ns]]
    dict set char loads [vector $file loads_pf [dict get $data loads_pf]]

    variable supplies
    set powers [lmap rail [dict get $settings supplies] {
        expr {[lindex [dict get $supplies $rail] 0] eq "primary_power" ? $rail : [continue]}
    }]
    foreach prefix [expr {$enable ne "" ? {"" enable_} : {""}}] {
        foreach key {cell_rise_ns cell_fall_ns} {
            dict set char $prefix$key [table $file $prefix$key [dict get $data $prefix$key]]
        }
        foreach key {rise_transition_ns fall_transition_ns} {
            dict set char $prefix$key [table $file $prefix$key [dict get $data $prefix$key] 1]
        }
        foreach key {rise_energy_pj fall_energy_pj} {
            set energies [object $file $prefix$key [dict get $data $prefix$key] $powers]
            foreach rail $powers {
                dict set char $prefix$key $rail [table $file "$prefix$key $rail" [dict get $energies $rail]]
            }
        }
        set key ${prefix}capacitance_pf
        set capacitance [object $file $key [dict get $data $key] {rise fall}]
        foreach edge {rise fall} {
            set value [number $file "$key $edge" [dict get $capacitance $edge]]
            if {$value <= 0} {
                fail $file "$key $edge: $value is not above zero"
            }
            dict set char ${prefix}capacitance $edge $value
        }
    }
    set states [expr {$enable ne "" ? {low high low_disabled high_disabled} : {low high}}]
    set leakage [object $file leakage_pw [dict get $data leakage_pw] $states]
    foreach state $states {
        set currents [object $file "leakage_pw $state" [dict get $leakage $state] $powers]
        foreach rail $powers {
            dict set char leakage $state $rail [number $file "leakage_pw $state $rail" [dict get $currents $rail]]
        }
    }
    dict set char powers $powers
    return $char
}

proc frlevel::liberty::figure {value} {
    set text [format %.6g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc frlevel::liberty::row {values} {
    return [join [lmap value $values {figure $value}] ", "]
}

# a table group, indented by the given prefix
proc frlevel::liberty::table_text {prefix kind template char key} {
    set text "$prefix$kind ($template) \{\n"
    append text "$prefix  index_1 (\"[row [dict get $char slews]]\");\n"
    append text "$prefix  index_2 (\"[row [dict get $char loads]]\");\n"
    append text "$prefix  values ( \\\n"
    set rows [lmap values [dict get $char {*}$key] {format {%s    "%s"} $prefix [row $values]}]
    append text [join $rows ", \\\n"] " \\\n"
    append text "$prefix  );\n"
    append text "$prefix\}\n"
    return $text
}

# the table templates' name for a characterisation grid: the first grid of the library is
# delay_template_6x6, a second one of the same size delay_template_6x6_2
proc frlevel::liberty::template {kind grids grid} {
    set index [lsearch -exact $grids $grid]
    lassign $grid slews loads
    set name ${kind}_template_[llength $slews]x[llength $loads]
    return [expr {$index > 0 ? "${name}_[expr {$index + 1}]" : $name}]
}

# the library's header, with a delay and an energy template for each grid; the templates
# carry the grid as index_1 and index_2, without which yosys's abc crashes on the library
proc frlevel::liberty::header {name corner grids} {
    set voltage [figure [dict get $corner vddl]]
    set temperature [figure [dict get $corner temp]]
    set text "library ($name) \{\n"
    foreach line [list \
            "delay_model : table_lookup;" \
            "time_unit : \"1ns\";" \
            "voltage_unit : \"1V\";" \
            "current_unit : \"1uA\";" \
            "pulling_resistance_unit : \"1kohm\";" \
            "leakage_power_unit : \"1pW\";" \
            "capacitive_load_unit (1, pf);" \
            "nom_process : 1;" \
            "nom_temperature : $temperature;" \
            "nom_voltage : $voltage;" \
            "operating_conditions ($name) \{" \
            "  process : 1;" \
            "  temperature : $temperature;" \
            "  voltage : $voltage;" \
            "\}" \
            "default_operating_conditions : $name;" \
            "voltage_map (VDDL, [figure [dict get $corner vddl]]);" \
            "voltage_map (VDDH, [figure [dict get $corner vddh]]);" \
            "voltage_map (VSS, 0);" \
            "input_threshold_pct_rise : 50;" \
            "input_threshold_pct_fall : 50;" \
            "output_threshold_pct_rise : 50;" \
            "output_threshold_pct_fall : 50;" \
            "slew_lower_threshold_pct_rise : 10;" \
            "slew_lower_threshold_pct_fall : 10;" \
            "slew_upper_threshold_pct_rise : 90;" \
            "slew_upper_threshold_pct_fall : 90;" \
            "slew_derate_from_library : 1;"] {
        append text "  $line\n"
    }
    foreach grid $grids {
        lassign $grid slews loads
        foreach {group kind variable} {lu_table_template delay input_net_transition
                power_lut_template energy input_transition_time} {
            append text "  $group ([template $kind $grids $grid]) \{\n"
            append text "    variable_1 : $variable;\n"
            append text "    variable_2 : total_output_net_capacitance;\n"
            append text "    index_1 (\"[row $slews]\");\n"
            append text "    index_2 (\"[row $loads]\");\n"
            append text "  \}\n"
        }
    }
    return $text
}

# the cell's group; templates names the delay and energy templates of its grid
proc frlevel::liberty::cell_text {cell settings char area templates} {
    variable supplies
    set input [dict get $settings input]
    set enable [dict get $settings enable]
    set output [dict get $settings output]
    set powers [dict get $char powers]
    set low [dict get $settings input_voltage_range]
    set high [dict get $settings output_voltage_range]

    set text "  cell ($cell) \{\n"
    append text "    area : [figure $area];\n"
    append text "    is_level_shifter : true;\n"
    append text "    level_shifter_type : [dict get $settings level_shifter_type];\n"
    if {$enable ne ""} {
        append text "    is_isolation_cell : true;\n"
    }
    append text "    input_voltage_range ([figure [lindex $low 0]], [figure [lindex $low 1]]);\n"
    append text "    output_voltage_range ([figure [lindex $high 0]], [figure [lindex $high 1]]);\n"
    foreach rail [dict get $settings supplies] {
        lassign [dict get $supplies $rail] kind voltage
        append text "    pg_pin ($rail) \{\n"
        append text "      pg_type : $kind;\n"
        append text "      voltage_name : $voltage;\n"
        append text "    \}\n"
    }

    # leakage: the mean of the input states, then each state on each supply
    if {$enable eq ""} {
        set states [list low !$input high $input]
    } else {
        set states [list low "!$input & $enable" high "$input & $enable" \
            low_disabled "!$input & !$enable" high_disabled "$input & !$enable"]
    }
    set total 0.0
    foreach {state when} $states {
        foreach rail $powers {
            set total [expr {$total + [dict get $char leakage $state $rail] / ([llength $states] / 2.0)}]
        }
    }
    append text "    cell_leakage_power : [figure $total];\n"
    foreach {state when} $states {
        foreach rail $powers {
            append text "    leakage_power () \{\n"
            append text "      when : \"$when\";\n"
            append text "      related_pg_pin : $rail;\n"
            append text "      value : [figure [dict get $char leakage $state $rail]];\n"
            append text "    \}\n"
        }
    }

    # the data input, and the enable
    set inputs [list $input ""]
    if {$enable ne ""} {
        lappend inputs $enable enable_
    }
    foreach {pin prefix} $inputs {
        set rise [dict get $char ${prefix}capacitance rise]
        set fall [dict get $char ${prefix}capacitance fall]
        append text "    pin ($pin) \{\n"
        append text "      direction : input;\n"
        append text "      related_power_pin : [dict get $settings input_rail];\n"
        append text "      related_ground_pin : [dict get $settings input_ground];\n"
        append text "      input_signal_level : [dict get $settings input_rail];\n"
        if {$prefix eq ""} {
            append text "      level_shifter_data_pin : true;\n"
            if {$enable ne ""} {
                append text "      isolation_cell_data_pin : true;\n"
            }
        } else {
            append text "      level_shifter_enable_pin : true;\n"
            append text "      isolation_cell_enable_pin : true;\n"
        }
        append text "      capacitance : [figure [expr {($rise + $fall) / 2.0}]];\n"
        append text "      rise_capacitance : [figure $rise];\n"
        append text "      fall_capacitance : [figure $fall];\n"
        append text "    \}\n"
    }

    set function [dict get $char function]
    append text "    pin ($output) \{\n"
    append text "      direction : output;\n"
    append text "      function : \"$function\";\n"
    append text "      related_power_pin : [dict get $settings output_rail];\n"
    append text "      related_ground_pin : [dict get $settings output_ground];\n"
    append text "      output_signal_level : [dict get $settings output_rail];\n"
    foreach {pin prefix} $inputs {
        set sense [expr {$function eq "!$input" ? "negative_unate" : "positive_unate"}]
        append text "      timing () \{\n"
        append text "        related_pin : \"$pin\";\n"
        append text "        timing_sense : $sense;\n"
        append text "        timing_type : combinational;\n"
        foreach {kind key} {cell_rise cell_rise_ns cell_fall cell_fall_ns
                rise_transition rise_transition_ns fall_transition fall_transition_ns} {
            append text [table_text "        " $kind [dict get $templates delay] $char $prefix$key]
        }
        append text "      \}\n"
    }
    foreach {pin prefix} $inputs {
        foreach rail $powers {
            append text "      internal_power () \{\n"
            append text "        related_pin : \"$pin\";\n"
            append text "        related_pg_pin : $rail;\n"
            foreach {kind key} {rise_power rise_energy_pj fall_power fall_energy_pj} {
                append text [table_text "        " $kind [dict get $templates energy] $char \
                    [list $prefix$key $rail]]
            }
            append text "      \}\n"
        }
    }
    append text "    \}\n"
    append text "  \}\n"
    return $text
}

proc frlevel::liberty::cells {} {
    set cells {}
    foreach file [lsort [glob -nocomplain [path cells * liberty.tcl]]] {
        lappend cells [file tail [file dirname $file]]
    }
    return $cells
}

proc frlevel::liberty::library_file {corner} {
    set corners [corners::read]
    if {![dict exists $corners corners $corner]} {
        fail [path corners.tcl] "has no corner $corner"
    }
    if {![dict exists $corners corners $corner library]} {
        fail [path corners.tcl] "corner $corner names no library"
    }
    set name [dict get $corners corners $corner library]
    return [path build lib $name.lib]
}

proc frlevel::liberty {name} {
    set corners [corners::read]
    set target [liberty::library_file $name]
    file delete -force $target
    set corner [dict get $corners corners $name]
    set library [dict get $corner library]

    set cells [liberty::cells]
    if {[llength $cells] == 0} {
        fail [path cells] "no cell has a liberty.tcl"
    }
    set text "/* written by frlevel: frlevel liberty $name */\n"
    set grids {}
    set entries {}
    foreach cell $cells {
        set settings [liberty::cell_settings $cell]
        set char [liberty::read_char [path build char $name $cell.json] $cell $name $corner $settings]
        set lef [path build lef $cell.lef]
        if {![file exists $lef]} {
            fail $lef "is missing: run frlevel build $cell"
        }
        set macro [template::read_macro $lef $cell]
        set area [expr {[dict get $macro width] * [dict get $macro height]}]
        set grid [list [dict get $char slews] [dict get $char loads]]
        if {$grid ni $grids} {
            lappend grids $grid
        }
        lappend entries $cell $settings $char $area $grid
    }
    append text [liberty::header $library $corner $grids]
    foreach {cell settings char area grid} $entries {
        set templates [dict create delay [liberty::template delay $grids $grid] \
            energy [liberty::template energy $grids $grid]]
        append text [liberty::cell_text $cell $settings $char $area $templates]
    }
    append text "\}\n"

    write_file $target $text
    puts "wrote [file join build lib [file tail $target]] ([join $cells {, }])"
}
